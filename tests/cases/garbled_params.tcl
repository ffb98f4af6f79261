# test case: a parameter file cut off inside a table
device nfet_01v8_lvt
process tt
vth_vsb {{0 0.585} {0.25
