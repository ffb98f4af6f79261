kind = "analog"
kit = "sky130"

# the coil q left out of the conditions
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {f_rf = 915e6, rs_ohm = 50, sens_vo = 1.0, sens_rl = 1e6}
