* N = 8 Dickson chain, nfet_01v8_lvt W = 10 um L = 0.15 um, ideal 1 pF couplers

* nf=4 is read as four 2.5 um fingers only with ngbehavior=hsa, which the
* .spiceinit in this folder sets. Run from here, or the current comes out 32% high.
xm1 0 0 n1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xm2 n1 n1 n2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xm3 n2 n2 n3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xm4 n3 n3 n4 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xm5 n4 n4 n5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xm6 n5 n5 n6 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xm7 n6 n6 n7 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xm8 n7 n7 out 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4

cc1 rf n1 1p
cc3 rf n3 1p
cc5 rf n5 1p
cc7 rf n7 1p
cg2 n2 0 1p
cg4 n4 0 1p
cg6 n6 0 1p

cs out 0 5p
rl out 0 1meg
