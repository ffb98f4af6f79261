* copump_nvt_half: one diode-connected nfet_03v3_nvt stage device in four fingers and its coupling capacitor, hand-written
* fingers are separate instances because nf is read differently without ngbehavior=hsa
* there is no layout yet, so each finger carries the junction area and perimeter of the nvt parameter file
.subckt copump_nvt_half lower upper far VSS
XM1 lower lower upper VSS sky130_fd_pr__nfet_03v3_nvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM2 lower lower upper VSS sky130_fd_pr__nfet_03v3_nvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM3 lower lower upper VSS sky130_fd_pr__nfet_03v3_nvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4 lower lower upper VSS sky130_fd_pr__nfet_03v3_nvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC1 upper far sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends
