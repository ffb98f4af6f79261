kind = "analog"
kit = "sky130"

# the second corner carries no params
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {coil_q = 50, f_rf = 915e6, rs_ohm = 50}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40

[[spec]]
name = "sensitivity"
figure = "sens.pin_dbm"
max = -14.0
