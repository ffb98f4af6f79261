* copump_nvt_n4: four-stage nfet_03v3_nvt chain of copump_nvt_half, a hand-written schematic with no layout
.subckt copump_nvt_n4 RF OUT VSS
X1 VSS n1 RF VSS copump_nvt_half
X2 n1 n2 VSS VSS copump_nvt_half
X3 n2 n3 RF VSS copump_nvt_half
X4 n3 OUT VSS VSS copump_nvt_half
XCS1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
XCS2 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
XCS3 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
XCS4 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
.ends
