* behavioural stand-in for the kit device: the weak-inversion law with is0 1e-13 A,
* n 1.4 and lambda_sub 0.3 /V, and a threshold shift of 0.5 (sqrt(0.7 + vsb) - sqrt(0.7)), held at
* vsb = -0.69 V below that, which newton steps of the reverse sweep can reach
* the current is held under 1 mA per square so that the sweeps above threshold converge
.option scale=1u
.temp 27
.param vt = {8.617333262e-5 * (27 + 273.15)}
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
.param ratio = {w / l}
bweak d s i = {1e-13 * ratio} * exp((v(g,s) - 0.5 * (sqrt(max(0.7 + v(s,b), 0.01)) - sqrt(0.7))) / (1.4 * vt)) * (1 - exp(-v(d,s) / vt)) * (1 + 0.3 * v(d,s)) / (1 + {1e-13 / 1e-3} * exp((v(g,s) - 0.5 * (sqrt(max(0.7 + v(s,b), 0.01)) - sqrt(0.7))) / (1.4 * vt)))
.ends
