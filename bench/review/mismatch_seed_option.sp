* mismatch draw across reset with a seed option in the deck

.option seed=11
.param vgate=0.45
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
vd d 0 0.9
vg g 0 {vgate}

.control
set num_threads=1

* draw made while loading
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]

* two plain resets
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]

* same seed before each reset
setseed 11
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
setseed 11
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]

* same seed, parameter changed and put back
setseed 11
alterparam vgate=0.5
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
setseed 11
alterparam vgate=0.45
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]

* other seeds
setseed 12
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
setseed 13
reset
op
print -i(vd) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
.endc

.end
