kind = "analog"
kit = "sky130"

# a coil Q written with a leading zero, which expr would read as octal
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {coil_q = 050, f_rf = 915e6, rs_ohm = 50}
