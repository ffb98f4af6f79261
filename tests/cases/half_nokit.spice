* the leaf with a model that no kit here defines, so that ngspice fails on loading
.subckt copump_half lower upper far VSS
XM1 lower lower upper VSS nokit_nfet W=2.5 L=0.15
XM2 lower lower upper VSS nokit_nfet W=2.5 L=0.15
XM3 lower lower upper VSS nokit_nfet W=2.5 L=0.15
XM4 lower lower upper VSS nokit_nfet W=2.5 L=0.15
XC1 upper far sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends
