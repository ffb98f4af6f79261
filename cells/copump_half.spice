* copump_half: one diode-connected stage device in four fingers and its coupling capacitor
* fingers are separate instances because nf is read differently without ngbehavior=hsa
* each finger carries the area and perimeter of its drawn strips in layout/copump_half.mag, 0.31 um outer and 0.33 um inner by 2.5 um, an inner strip split between two fingers
.subckt copump_half lower upper far VSS
XM1 lower lower upper VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 ad=0.4125 as=0.775 pd=2.83 ps=5.62
XM2 lower lower upper VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 ad=0.4125 as=0.4125 pd=2.83 ps=2.83
XM3 lower lower upper VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 ad=0.4125 as=0.4125 pd=2.83 ps=2.83
XM4 lower lower upper VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 ad=0.4125 as=0.775 pd=2.83 ps=5.62
XC1 upper far sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends
