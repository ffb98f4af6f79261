* the n8 chain with its third node renamed, so that the node the engine seeds is missing
.subckt copump_n8 RF OUT VSS
X1 VSS n1 RF VSS copump_half
X2 n1 n2 VSS VSS copump_half
X3 n2 m3 RF VSS copump_half
X4 m3 n4 VSS VSS copump_half
X5 n4 n5 RF VSS copump_half
X6 n5 n6 VSS VSS copump_half
X7 n6 n7 RF VSS copump_half
X8 n7 OUT VSS VSS copump_half
XCS1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
XCS2 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
XCS3 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
XCS4 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0
.ends
