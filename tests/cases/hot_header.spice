* the level-1 stand-in, set to run at 85 C
.option scale=1u
.temp 85
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
m1 d g s b standin w={w} l={l} as={as} ad={ad} ps={ps} pd={pd}
.ends
.model standin nmos level=1 vto=0.45 kp=2e-4 gamma=0.5 phi=0.7 lambda=0.05
