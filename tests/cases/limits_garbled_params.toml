kind = "analog"
kit = "sky130"

# a comma lost between two params entries
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {coil_q = 50, f_rf = 915e6 rs_ohm = 50, sens_vo = 1.0}
