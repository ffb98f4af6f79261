* capacitors of a made-up four-device chain for the parasitics tests, one of them from RF to an even node
.subckt copump_n4 RF OUT VSS
X1 n1 RF sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X3 n3 RF sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
C1 RF VSS 80f
C2 RF n2 20f
C3 n1 VSS 10f
C4 n1 n2 3f
C5 n2 n3 3f
C6 n3 OUT 3f
C7 n3 VSS 8f
.ends
