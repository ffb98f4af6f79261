* nf = 4 against four 2.5 um instances, nfet_01v8_lvt at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xa d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xb1 d g sb 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
xb2 d g sb 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
xb3 d g sb 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
xb4 d g sb 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
vsb sb 0 0
vd d 0 0.9
vg g 0 0.45

.control
set num_threads=1
op
let fingers = i(vsb)
let nf4 = -i(vd) - i(vsb)
print nf4 fingers
.endc
.end
