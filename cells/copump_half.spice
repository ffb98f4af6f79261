* copump_half: one diode-connected stage device and its coupling capacitor
.subckt copump_half lower upper far VSS
XM1 lower lower upper VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=4
XC1 upper far sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends
