# Rectifier model

`copump solve` predicts the operating point of a Dickson chain of N diode-connected devices from the power that reaches it. It solves the power-based equations of "Systematic Co-Design of Matching Networks and Rectifiers for CMOS Radio Frequency Energy Harvesters" (Karami and Moez, Section II) with the device parameters of `copump characterise`, and returns the input amplitude Va, the output voltage Vo, the regime, the input resistance Rin = Va²/(2·Pin), the input capacitance Cin of Section III-A and the DC level of every chain node. `copump sweep` repeats the solve over a list of values of one option.

    bin/copump solve -device nfet_01v8_lvt -corner tt -pav -15 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6 -json

## Commands

| option | default | range | meaning |
|---|---|---|---|
| -device | required | nfet_01v8_lvt, nfet_03v3_nvt | device, short or full kit name |
| -corner | | a committed corner | reads device/params/DEVICE_CORNER.tcl |
| -params | | a readable file | a parameter file of `copump characterise` instead of -corner |
| -pav | required | -40 to +10 dBm | available power; with a lossless match all of it reaches the rectifier |
| -rl | required | above 0 Ω | load resistance |
| -n | required | even, 2 to 24 | devices in the chain |
| -w | required | the device's model range | whole device width in metres |
| -l | required | the length of the parameter file | channel length in metres |
| -f | f_rf of the locked limits | 1 MHz to 100 GHz | frequency, used for Qin = 2π·f·Rin·Cin and by the match |
| -rs | rs_ohm of the locked limits | above 0 Ω | source resistance |
| -l1, -c1 | none | above 0 | a given L-section in front of the chain (see Match) |
| -q | none | above 0 | coil Q of that L-section; without it the coil is lossless |
| -parasitics | none | a readable flat netlist | the capacitors of an extracted chain, which load its nodes and RF (see Parasitics) |
| -form | stage | stage, single | threshold from each device's source level, or one threshold |
| -high | derived | derived, printed | the high-power set derived below, or (12) and (13) as printed (single form only) |
| -iterations | 50 | 1 to 1000 | Newton iterations for each set |
| -json | off | | print JSON instead of tables |

Exactly one of -corner and -params is given. Every number is matched against a plain decimal pattern before it is read, so nan, 010 and 0x10 are refused, and every refusal names the option and exits 2 before any work. A missing or garbled parameter file, a file of the other device, and a length other than the file's fail the same way, because the parameters are per square only at the length they were fitted at. The frequency comes from SIGNOFF_F_RF under signoff and otherwise from the f_rf parameter of the corners in signoff/rectifier.limits.toml. A point without an answer exits 1 with the reason and prints nothing on stdout. `copump sweep` takes the options of solve with one of -pav, -rl, -n, -w, -l or -f given as a list, checks every value first, prints every point, lists the points without an answer and then exits 1 if there are any.

| JSON key | unit | meaning |
|---|---|---|
| va, vo | V | input amplitude and output voltage of the chosen set |
| pin, pav_dbm | W, dBm | power into the rectifier and available power |
| rin, cin | Ω, F | Va²/(2·Pin) and the input capacitance of (18) or (19) |
| q_in, pout, pce | 1, W, 1 | 2π·f·Rin·Cin, Vo²/RL and Pout over the available power |
| regime, boundary | | low or high, and 1 inside the boundary band |
| overdrive, band, overdrives | V | largest peak overdrive of the low-power answer, the band 2n'VT, and every device's |
| nodes | V | DC level of n1 to n(N-1) and OUT |
| vsb_outside, vsb_max | 1, V | devices whose source lies above the fitted range of the body-effect table, and its top |
| reverse_outside, reverse_max | 1, V | devices whose peak reverse voltage lies beyond the reverse table, and its top |
| low, high | | each set's converged flag, iterations and residual, with va and vo when it converged or the reason when not |
| parasitics | | with -parasitics: the file, the RF amplitude of n1 to n(N-1) per volt at RF, each device's swing over Va, and the network's part of cin in F |

## Device law and constants

Device k sits between node k-1 (gate and drain) and node k (source), so it is diode-connected and conducts with Vgs = Vds = v. Over one period it sees v(θ) = a·cos θ − s_k, where a is its swing and s_k = V_k − V_(k-1) its DC step. Until extracted capacitance is given every device swings by the full Va.

The law is fitted in that bias. `copump characterise` sweeps the diode-connected device with its source at 20 levels from -0.6 to 11 V against the body at VSS, and fits at every level the EKV interpolation, which is continuous from weak through moderate to strong inversion,

    i(v) = (W/L)·is·(F(uf) − F(ur))·exp(λ·vfit·tanh(v/vfit)),
    F(u) = q²/(1 + 2θ·n·VT·q),   q = ln(1 + exp(u/2)),   uf = (v − vt0)/(n·VT),   ur = uf − v/VT,

with vt0, n, is, θ and λ of the level from the diode table of the parameter file and vfit = diode_vfit, the top of the fit window (doc/characterisation.md, Diode-connected law). Deep below vt0, F(u) → exp(u), and the law becomes the weak-inversion law (4) of the paper with Vgs = Vds, is·(W/L)·exp((v − vt0)/(n·VT))·(1 − exp(−v/VT)). Above it, F(u) → (u/2)² and the law becomes the square law (β/2n)·(v − vt0)² with the mobility term θ. The λ term takes up the drain and barrier-lowering effects of the diode connection, held by the tanh to the window of the fit so that the current keeps rising past it. Between levels ln i is interpolated linearly in the source level, and outside the table the end row is held. The law has no piecewise joins, and its current and slope are continuous across the levels (tests/law.test).

The law replaces the square law fitted at the rated drain voltage, which is kept in the parameter file as mu_cox_rated, vth_sat_rated and lambda_sat_rated for the printed comparison form only. At Vds = 1.8 V barrier lowering put the start of that square law 148 mV below the constant-current threshold, so where the chain's devices conduct, 60 to 120 mV above its start, it gave 4 to 5.7 times the kit device's current (Design review of the architecture, R15). tests/law.test finds 4.0 to 5.2 times at its weak points for nfet_01v8_lvt at tt and ss_cold.

The constant-current threshold vth and its table vth_vsb against the source level keep their meaning. They set the peak overdrive of the regime rule and the conducting fraction of (19), and the stage form takes vth_k = vth_vsb(V_k) at each device's DC source level. In the single form every device has vth and the law of the level at 0 V.

## Low-power set

The low-power set keeps the paper's exponential law, on the same fit. At a source level V the law's weak-inversion limit gives α(V) = (W/L)·is·exp(−vt0/(n·VT)) and the slope factor n'(V) = 1/(1/n + λ·VT), both interpolated linearly between the levels, ln α and 1/n' alike, as ln i is. With the reverse factor taken at n = 1 the law becomes i(v) = α·(exp(v/n'VT) − 1). Device k takes α_k and n'_k at its DC source level V_k in the stage form and at 0 V in the single form. Its mean over the period is α·exp(−s/n'VT)·I0(x) − α with x = a/n'VT, and setting it to the load current I_L = Vo/RL gives the first line of (6) for one device,

    s_k = n'_k·VT·ln( α_k·I0(x_k) / (I_L + α_k) ),

a fixed point in s_k because α_k and n'_k follow V_k = V_(k-1) + s_k. It contracts by the slope of the law against the source level, and bisection takes over where it does not settle in 60 passes.

The power the source delivers to the device is the mean of a·cos θ·i, which is a·α·exp(−s/n'VT)·I1(x). With the charge line this becomes a·(I_L + α)·I1(x)/I0(x), so for the chain

    Pin = Σ_k a·(I_L + α_k)·I1(x_k)/I0(x_k),   which is N·Va·(I_L + α)·I1(x)/I0(x) in the single form.

The second line of (6) as printed, N·(I_L + α·Va·I1/I0), adds a current to a power. A worked value for the tests: nfet_01v8_lvt at tt, whose row at 0 V holds vt0 = 0.689555 V, n = 1.42069, is = 9.95469e-6 A and λ = -0.899215 /V, with VT = 25.8649 mV, has α = 4.7012e-12 A and n' = 1.46924 (n'VT = 38.002 mV). At Va = 0.66 V, I_L = 1 uA and N = 8, x = 17.368 and I1/I0 = 0.97077, so Pin = 8 × 0.66 V × 1.0000047 uA × 0.97077 = 5.1257 uW. The printed line gives 8.0000e-6 W for the same point, 1.561 times as much.

The paper's (7) to (10) follow from the printed line. With the corrected line and I1/I0 ≈ 1 for x > 5, (8) becomes Va = Pin/(N·(I_L + α)), and with I0(x) ≈ exp(x)/√(2πx) the first line gives the closed form

    Vo = N·n'VT·( x − ln(2πx)/2 − ln(1 + I_L/α) ),   x = Pin/(N·(I_L + α)·n'VT),

which replaces (10). It is used only as the solver's starting point, with α and n' of the level at 0 V and I_L taken from a Vo of 30% efficiency, and as a cross-check in the tests. The Bessel functions are computed in scaled form, e^-x·I0(x) and e^-x·I1(x), from the Abramowitz and Stegun polynomials 9.8.1 to 9.8.4, so ln I0(x) = x + ln(e^-x·I0(x)) stays finite up to x = 1,000 and beyond. They agree with mpmath within 6e-7 of their value at x = 0.1 to 700 (the Python checks).

## High-power set

The high-power set takes the whole law of the diode-connected device, with the body effect at each device's source level at each instant. The source of device k sits at V_k + g_k·a·cos θ while the device sees v(θ) = a·cos θ − s_k, where g_k = a_k/(a_(k-1) − a_k) follows from the RF amplitudes a of its two nodes. With ideal couplers g_k = −1 for an odd device, whose source follows RF, and 0 for an even one, so an odd device conducts while its source has swung a·Va below its DC level. At -20 dBm that puts the source 0.4 to 0.55 V below VSS, where the forward-biased body gives 1.9 to 8.3 times the current at the DC level. In the reverse part of the period (v < 0) the device carries the characterised reverse current of the diode-connected device at reverse voltage −v, read log-linearly from the reverse table, scaled by W, straight to zero below its first point and continued along its last segment beyond 5 V. This replaces the weak-inversion leakage of the paper, which underestimates the nfet_01v8_lvt reverse current by up to 1,000 times at 5 V and describes nfet_03v3_nvt not at all (doc/characterisation.md).

The charge balance of device k sets the mean of i over the period to I_L, and its power is the mean of a·cos θ·i. The forward mean is taken by 20-point Gauss-Legendre quadrature over the part of the period where v > 0, cut where the current has fallen e^25 below its peak so that the nodes lie where a weak-inversion current is, with v written as a product of sines near its zero so that it keeps its digits. The reverse mean is taken by the same rule over the reverse part. Each step is a Newton search on ln of the forward current over the load and reverse currents, with the analytic slope in the step (through both v and the source level), kept inside a bracket that bisection shrinks.

The same balance, taken with the square law, the parabolic approximation of the cosine at the peak (v − vth ≈ Vov − a·θ²/2) and no channel-length term, gives the mean current (4β/15π)·Vov^(5/2)·√(2/a), so Vov = (15π·I·√(2a)/(8β))^(2/5) as in (13). The exponent 2/3 in (28) is therefore a misprint. The power of one device comes out as I·(s + vth + (6/7)·Vov), and summed over the chain as I·Vo + N·I·(vth + (6/7)·Vov). The printed (12) instead multiplies the output term by N and counts the conduction loss of one device only. The printed (12) and (13) are kept as -high printed for comparison, in the single form, with the square law of the rated drain voltage (mu_cox_rated, vth_sat_rated).

## Solver

Both sets are solved in the unknowns ln Va and ln Vo. For a trial pair the chain is walked from ground: each device's step follows from its charge line given I_L and the level below it (a fixed point in the low-power set, which contracts by the slope of the law against the source level, and a Newton search kept inside a shrinking bracket in the high-power set), and the power is summed on the way. The two residuals are the top level against Vo, in units of N·n'VT with n' of the level at 0 V, and ln Pin of the walk against ln Pin. Damped Newton iteration with a forward-difference Jacobian (step 1e-6) solves them to a residual norm below 1e-9. A step that does not lower the norm is halved, at most 20 times, and a trial point at which a device has no forward window, or where the arithmetic overflows, counts as a step that failed to lower it. The count is 50 iterations by default. A set that ends over its count, stalls or ends above its tolerance is reported as not converged with its last residual and is never returned.

The low-power set starts from the closed form above. The high-power set starts from the low-power answer and, if that fails, from the closed form. If both fail, the solver scans Va over a log grid (1 mV to 10 V, twelve points a decade), finds Vo at each by bisection on the walk, and starts again from the first rise of the power through Pin. The scan was needed for nfet_03v3_nvt, whose low-power power line in the stage form folds back with rising Va at N = 4 into 1 MΩ.

## Regime

Through the first line of (12) the paper's high-power test reduces to Vov > Vc, which always holds at Vc = 0, so the low-power answer decides. Its peak overdrive is a − s_k − vth_k on the device where it is largest, with vth_k the constant-current threshold at the device's DC source level. The band is ±4n'VT with n' of the law at 0 V (±152 mV for nfet_01v8_lvt at tt). Below the band the low-power answer is returned. Above it the high-power answer is returned, and it must have converged, or the point has no answer. Inside the band the high-power answer is returned if it converged, and the low-power answer otherwise, and the point is flagged boundary, which every table marks. A set that did not converge is never a candidate, and a low-power set that does not converge leaves the point without an answer.

The rule follows from the two laws. Well below the band every device's peak forward voltage stays far under its threshold, the law reduces to its exponential limit, and the low-power set's Bessel form of the charge line holds. Nearer to threshold the moderate-inversion part of the law carries the current, and the odd devices draw much of it while their sources swing below VSS, which only the high-power set takes at each instant. The high-power set's reverse branch is the characterised table, straight to zero below 0.25 V, so a chain that is nearly off, whose devices carry mostly reverse and leakage current, is better answered by the low-power set, whose law is symmetric about v = 0.

The rule was set on the laws of the device-law landing, from runs of the agree bench on the extracted copump_n8, with both sets solved behind each point's section and tuned C1 (`copump solve` with the run's parameter file, -l1, -c1, -q 50 and -parasitics). The runs were `signoff run signoff/rectifier.toml` at tt on the working tree (whose agree figures equal those of the clean-clone run of .ci/run at commit 0bed261), `signoff sim signoff/rectifier.toml agree --corner ss_cold` and `--corner ff_hot` with the first band of ±2n'VT, and `tclsh bench/agree.tcl -pav "-30 -25" -recheck no` on the tt header and extraction, all on 2026-12-24.

| corner | points | peak overdrive (n'VT) | low-power set against ngspice (Vo) | high-power set against ngspice (Vo) |
|---|---|---|---|---|
| tt | 14 agree points | -1.6 to +6.5 | -10.0 to +2.4% | -0.2 to +2.2% |
| ss_cold | 12 agree points | -1.2 to +4.8 | -9.7 to +2.9% | -0.7 to +2.0% |
| ss_cold | -20 dBm into 300 kΩ and 1 MΩ | -2.2 and -2.4 | -24.7 and -19.5% | -4.2 and -1.0% |
| ff_hot | 14 agree points | -1.2 to +7.6 | -3.0 to +2.0% | -0.4 to +2.7% |
| tt | -25 dBm into 300 kΩ and 1 MΩ, not settled in 8 steps | -4.9 and -5.0 | -1.3 and -7.1% | +85 and +65% |

With the first band of ±2n'VT the two ss_cold points at -20 dBm lay just below it and took the low-power answer, 20 to 25% below ngspice, where the high-power set was within 4.2%. At -25 dBm at tt the chain behind the match is nearly off (Vo of 6 and 21 mV), and the high-power set lies 65 to 85% above ngspice. The band was therefore widened to ±4n'VT, which puts its lower edge between these two groups. Those two tt points did not settle, so they weigh less than the settled ones. Every other point lies inside both bands or above them, where both rules return the high-power answer. model_vo is judged on the agree points at tt that informed the rule, so it is no independent validation of it, and the ss_cold points that moved the band are the ones the row does not gate.

## Input capacitance

Each node carries the source junction of the device below it and the drain junction of the device above it, both at the node's DC level, and each device's gate overlap joins its two nodes. With ideal couplers the odd nodes follow RF (amplitude a_k = 1), the even nodes stay at VSS (a_k = 0) and every device swings by Va (r_k = 1). Cin is therefore

    Cin = Σ_k 2·a_k²·Cj(V_k) + Σ_k r_k²·( W·cov + f_k·(2/3)·W·L·cox ) + C_net,
    Cj(V) = W·E·cj/(1 + V/pbj)^mj + 2·(W + F·E)·cjsw/(1 + V/pbsw)^mjsw + W·cedge(V),

which is (18) with f_k = 0 at low power and (19) at high power, with the junctions of (14) taken at their reverse bias and the fitted edge table added. F is the finger count of the parameter file scaled to W, and E its extension. The conducting fraction is f_k = acos((s_k + vth_k)/a)/π, which is (1/π)·acos((Vo/N + Vth)/Va') in the single form, and it is 0 where the argument is 1 or more. A capacitor between two nodes whose amplitudes differ by Δa takes Δa² of its value from RF, so a_k and r_k enter squared. With -parasitics, a_k, r_k and C_net come from the extracted network below; without it C_net = 0.

## Parasitics

`copump solve -parasitics FILE` and `copump match -parasitics FILE` read every capacitor of a flat extracted netlist of the chain and place it between its two nets. The kit's MIM capacitors (sky130_fd_pr__cap_mim_m3_1, such as the couplers and Cs) are taken at the kit's nominal area capacitance with its width offset, C = ca·(W + dw)·(L + dw), with ca and dw read from the kit's parameters_cap_nom.spice under $PDK_ROOT. The chain's own devices are passed over, because the model carries their capacitance. The nets must be RF, OUT, VSS and n1 to n(N-1), and every one of them must carry a capacitor. A netlist that cannot be read, a line that is neither a capacitor nor a chain device, a capacitor value that does not parse, a nested subcircuit, and a capacitor on any other net fail with the line.

RF is driven with unit amplitude and OUT and VSS are held at AC ground, and the RF amplitude a_k of every chain node follows from charge balance at each node, one unknown a node (math::linearalgebra). Device k joins node k-1 to node k, so it swings by r_k·Va with r_k = |a_k − a_(k-1)|, and the low- and high-power sets take that swing device by device. The network's part of Cin is the charge per volt that RF gives it: a capacitor from RF to a node of amplitude a counts (1 − a) times, and one from RF to OUT or VSS counts whole. There is no table by node parity, so a capacitor from RF to an even node or between two chain nodes is counted where it lies. tests/parasitics.test compares the amplitudes and C_net of a four-device network that includes a capacitor from RF to n2 with an ngspice AC run of the same capacitors, within 0.1%.

On the extracted copump_n8 of the signoff run of the engine's landing (commit 2e2f971, build/signoff/rectifier/netlists/copump_n8.spice, Magic's extraction with 30 wiring capacitors beside the 12 MIM instances), at -14 dBm into 1 MΩ with a lossless match:

| node | RF amplitude (per volt at RF) | device below it | device swing (of Va) |
|---|---|---|---|
| n1 | 0.9887 | 1 | 0.9887 |
| n2 | 0.0054 | 2 | 0.9833 |
| n3 | 0.9887 | 3 | 0.9833 |
| n4 | 0.0050 | 4 | 0.9837 |
| n5 | 0.9888 | 5 | 0.9838 |
| n6 | 0.0054 | 6 | 0.9834 |
| n7 | 0.9887 | 7 | 0.9833 |
| OUT | 0 | 8 | 0.9887 |

Cin is 172.3 fF with the network against 46.5 fF without it. The network gives 127.1 fF of it: the 79.4 fF from RF to VSS, mostly the couplers' bottom plates, counts whole, and each of the four RF couplers (999 fF with 42.5 fF of wiring beside it) counts 1.1% of its value, because its node follows RF to 98.9%. Command: `bin/copump solve -device nfet_01v8_lvt -corner tt -pav -14 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6 -parasitics FILE`, run on 2026-12-24. The agree bench measures Cin on the same extraction in ngspice and compares it point by point (doc/agree.md).

## Match

`copump match` sizes the L-section of the paper's Fig. 8 for the solved rectifier: C1 in series from a source of available power Pav behind Rs, and L1 from RF to ground with its series loss resistor R1 = ωL1/Q. It takes the options of solve except -l1, -c1 and -high, and adds -q and -printed. Without -q the coil is lossless. With -q the tool reports two lossy answers and prints them beside the lossless one. No Q is assumed: `make match` and every bench read coil_q, f_rf and rs_ohm from SIGNOFF_COIL_Q, SIGNOFF_F_RF and SIGNOFF_RS_OHM under signoff and from the corners' params in signoff/rectifier.limits.toml otherwise, and pass them on.

    bin/copump match -device nfet_01v8_lvt -corner tt -pav -15 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6 -q 50

| answer | condition |
|---|---|
| lossless | (22) to (24) from the solved Rin and Cin with all of Pav in the rectifier: Q = √(Rin/Rs − 1), L1 = Rin/(ω(Q + ωRinCin)), C1 = (1 − L1Cinω²)(Q² + 1)/(L1ω²Q²) |
| matched | the input presents Rs exactly. The coil's parallel form (26), R_P = R1(1 + Q²) and L_P = L1(1 + Q²)/Q², takes Va²/(2R_P) of Pav, and R'in ∥ R_P must give L_P through (23). Va, Vo and L1 are solved together in the solver's own sets, which are (27) and (28) with the corrected power line and the rederived high-power set |
| optimum | the L1 that puts the most power into the rectifier, with C1 set at each L1 to cancel the reactance seen from the source. This is the default lossy answer and the one that benches place |

The matched answer is solved by the same damped Newton iteration in ln Va, ln Vo and ln L1, from the lossless answer with L1 = L_lossless·Q²/(1 + Q²). A trial point where (R'in ∥ R_P)/Rs − 1, the square of the match Q, is zero or below is a rejected step and is never evaluated further. The power balance of this answer is written as (Prect + Va²/(2R_P))/Pav − 1 and not as a ratio of logarithms, because at Q = 10 and -20 dBm nearly all of Pav goes into the coil (9.999 of 10 uW), where the logarithm of the small remainder loses its digits. The regime rule of solve picks the set. -printed solves the matched answer from (27) and (28) as printed instead, with the exponent 2/3 of (28), for comparison only.

For the optimum the shunt at RF has the admittance Y = 1/Rin + jωCin + 1/(R1 + jωL1) = G + jB. C1 = 1/(ω·Im(1/Y)) cancels the reactance, which needs B < 0, and the source then sees Re(1/Y) = G/(G² + B²). The network takes Pav·4Rs·Re/(Rs + Re)² from the source, and the rectifier receives the share (1/Rin)/G of it. The rectifier is solved at every trial L1 for the power it then receives, and a golden-section search of 30 steps over ln L1, from 0.5 to 4 times the matched L1, finds the most power. An answer at either end of that span fails the command. A larger L1 raises the coil's parallel resistance QωL1, so the optimum lies above the matched L1 and its input is not exactly Rs.

`copump solve` with -l1, -c1 and optionally -q places the rectifier behind a given L-section with the same network and a fixed C1, so that a match set at one corner or power can be predicted at another. It adds the section's powers and the magnitude of the reflection coefficient at the source to its answer.

| JSON key of match | unit | meaning |
|---|---|---|
| l1, c1, r1 | H, F, Ω | the answer's coil, its series loss resistor and the series capacitor |
| va, vo, rin, cin, regime, boundary, nodes | | the rectifier behind that answer, as in solve |
| p_rect, p_coil, p_reflected | W | power into the rectifier, lost in R1, and reflected to the source |
| pout, pce | W, 1 | Vo²/RL and Pout over Pav |
| pav, pav_dbm, f, rs, q | | the conditions used |
| lossless, matched | | the same keys for the lossless answer, and for the matched answer when -q is given |

At -15 dBm into 1 MΩ (nfet_01v8_lvt, tt, N = 8, W = 10 um, Q = 50, `bin/copump match -device nfet_01v8_lvt -corner tt -pav -15 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6 -q 50`, run on 2026-12-24) the three answers are as follows.

| quantity | lossless | matched | optimum |
|---|---|---|---|
| L1 (nH) | 137.7 | 119.5 | 140.2 |
| C1 (fF) | 170.5 | 202.6 | 165.4 |
| R1 (Ω) | 0 | 13.73 | 16.12 |
| Va (V) | 1.148 | 0.967 | 0.979 |
| Vo (V) | 3.509 | 2.379 | 2.449 |
| power into the rectifier (uW) | 31.62 | 18.01 | 18.78 |
| power in the coil (uW) | 0 | 13.61 | 11.88 |
| power reflected (uW) | 0 | 0 | 0.96 |
| PCE (%) | 38.9 | 17.9 | 19.0 |

The optimum coil is 17% larger than the matched one and delivers 0.18 dB more power, although it reflects 3.0% of Pav. All three answers lie inside the boundary band and are the high-power set's. The answers were recomputed with the laws of the device-law landing, and the command took 9.6 s on a shared machine.

## Independent checks

tests/python solves both sets again in Python with its own parameter reader, its own evaluation of the diode-connected law and its weak-inversion limit, its own quadrature of the period (split at v = 0, at the reverse table's points and where the source crosses a level of the table, and checked against mpmath.quad to 1e-9 for odd and even devices) and bisection on a scalar reduction: for each Va the step or Vo that closes the charge line, then Va from the power. At five points in the single form (-20 dBm into 300 kΩ, -15 and -8 dBm into 1 MΩ, -12 and -5 dBm into 300 kΩ) and at two in the stage form it agrees with the tool's Va and Vo within 0.1% for both sets, and with the node levels where the tool's regime is the set's. It also holds the law continuous across a level of the table and its weak-inversion limit, with the drain term 1 − exp(−v/VT), within 1% at 20 mV. A case that compares the law at 20 mV with α·exp(v/n'VT) alone, the paper's form without the drain term, is kept as a listed miss: the law lies at 0.538 of it there, which is that drain term. The Bessel functions are compared with mpmath, and the power line with the worked value above.

tests/python/test_match.py checks the match with complex arithmetic of its own at -15 dBm into 1 MΩ with Q = 50, -20 dBm into 1 MΩ with Q = 10 and -5 dBm into 300 kΩ with Q = 100. The lossless C1 in series with L1 ∥ Rin ∥ Cin presents Rs within 0.1% in real and imaginary part, and the matched answer with its loss resistor within 0.5%, with the coil's power and the rectifier's adding up to Pav within 0.5%. With the optimum's Rin and Cin held fixed, a brute-force search over L1 (4,001 points over 0.5 to 2 times the tool's L1, then 60 golden-section steps) finds the most power within 1% of the tool's L1, and that power is at least the matched answer's. Planted errors are caught by the same checks: L1 doubled, the sign of the susceptance of Cin flipped, the loss resistor placed in parallel with L1, and the matched L1 offered as the optimum.

## Limits of the model

| item | effect |
|---|---|
| λ_sub is left out of the low-power set, as in (6) | the weak-inversion limit of the law carries the diode connection's λ only as the slope factor n', so the low-power set keeps the paper's form |
| the low-power set takes the body effect at the DC source level | below the band it misses the forward-biased body of the odd devices, which the high-power set takes at each instant |
| the law is held at its end rows outside -0.6 to 11 V of source level | a device beyond them takes the end row's law, and the point counts the devices above the top (vsb_outside) |
| the law's fit is poorer at 6 V and more of source level for nfet_01v8_lvt | the kit's short device departs from the EKV form there (doc/characterisation.md, Diode-connected law) |
| the reverse branch is a table at VSS with no body effect, straight to zero below 0.25 V | the high-power set overstates Vo of a chain that is nearly off (a few tens of millivolts), where reverse and leakage currents dominate; such points lie below the band, where the low-power set answers |
| the reverse table ends at 5 V | beyond it the last segment is extrapolated and the point says how many devices lie there |
| the extracted network leaves out the devices' own capacitance | the node amplitudes are solved from the wiring and MIM capacitors only, and the devices' junction and gate capacitance, about 1% of a coupler at each node, is then taken at those amplitudes |
| a device whose threshold lies below zero (nfet_03v3_nvt at low source levels) | its forward law is the same EKV fit, but no law of its own through v = 0 is built, and its chains are not compared with ngspice |
| Vc = 0 | threshold compensation is not modelled |

## The two sets

Over -20 to -5 dBm for N = 8 (nfet_01v8_lvt, tt, lossless match) the peak overdrive of the low-power answer rises from -12 to 258 mV, so the band of ±152 mV covers -20 to -7 dBm into 300 kΩ and -20 to -10 dBm into 1 MΩ, and the high-power set holds above. With both laws on one fit the two sets differ in Vo by at most 3.3% over these points (300 kΩ at -20 dBm, inside the band) and by at most 1.4% outside it. A tool with an inverted regime test therefore moves Vo by a few percent at these points, far less than the 15% of the model_vo row, and the agree bench no longer catches regime_swap (doc/agree.md, Fault). The table at the end of this page gives every point.

## Paper's cases

Both devices at tt, W = 10 um in the fingers of the parameter file at the minimum length, stage form, lossless match so that Pin is the available power. These are model figures only. They are not pass marks, and the proof against ngspice is the agree bench. The tables are printed by `tclsh doc/model_cases.tcl`, run on 2026-12-24 with the laws and the regime band of the device-law landing, in 107 s on a shared machine. The nfet_03v3_nvt rows are figures for a device whose threshold lies below zero at low source levels, whose own law (triode forward and reverse through v = 0) is not built yet, and no ngspice run backs them.

### nfet_01v8_lvt, tt, L = 0.15 um

| N | RL (kOhm) | Pav (dBm) | Va (V) | Vo (V) | regime | Rin (kOhm) | Cin (fF) | PCE (%) |
|---|---|---|---|---|---|---|---|---|
| 4 | 300 | -20 | 0.852 | 0.903 | high (boundary) | 36.3 | 29.1 | 27.2 |
| 4 | 300 | -19 | 0.907 | 1.066 | high (boundary) | 32.7 | 28.8 | 30.1 |
| 4 | 300 | -18 | 0.969 | 1.254 | high (boundary) | 29.7 | 28.3 | 33.1 |
| 4 | 300 | -17 | 1.040 | 1.470 | high (boundary) | 27.1 | 27.9 | 36.1 |
| 4 | 300 | -16 | 1.118 | 1.719 | high (boundary) | 24.9 | 27.4 | 39.2 |
| 4 | 300 | -15 | 1.206 | 2.005 | high (boundary) | 23 | 27.0 | 42.4 |
| 4 | 300 | -14 | 1.304 | 2.331 | high (boundary) | 21.4 | 26.7 | 45.5 |
| 4 | 300 | -13 | 1.415 | 2.704 | high (boundary) | 20 | 26.3 | 48.6 |
| 4 | 300 | -12 | 1.538 | 3.128 | high (boundary) | 18.7 | 25.8 | 51.7 |
| 4 | 300 | -11 | 1.676 | 3.611 | high (boundary) | 17.7 | 25.4 | 54.7 |
| 4 | 300 | -10 | 1.831 | 4.159 | high (boundary) | 16.8 | 25.0 | 57.7 |
| 4 | 300 | -9 | 2.005 | 4.780 | high (boundary) | 16 | 24.6 | 60.5 |
| 4 | 300 | -8 | 2.200 | 5.482 | high | 15.3 | 24.2 | 63.2 |
| 4 | 300 | -7 | 2.419 | 6.275 | high | 14.7 | 23.8 | 65.8 |
| 4 | 300 | -6 | 2.665 | 7.168 | high | 14.1 | 23.5 | 68.2 |
| 4 | 300 | -5 | 2.942 | 8.173 | high | 13.7 | 23.2 | 70.4 |
| 4 | 1000 | -20 | 1.189 | 2.140 | high (boundary) | 70.7 | 25.9 | 45.8 |
| 4 | 1000 | -19 | 1.289 | 2.481 | high (boundary) | 66 | 25.4 | 48.9 |
| 4 | 1000 | -18 | 1.402 | 2.871 | high (boundary) | 62 | 25.0 | 52.0 |
| 4 | 1000 | -17 | 1.527 | 3.315 | high (boundary) | 58.4 | 24.6 | 55.1 |
| 4 | 1000 | -16 | 1.667 | 3.819 | high (boundary) | 55.3 | 24.3 | 58.1 |
| 4 | 1000 | -15 | 1.825 | 4.391 | high (boundary) | 52.6 | 24.1 | 61.0 |
| 4 | 1000 | -14 | 2.001 | 5.039 | high (boundary) | 50.3 | 23.7 | 63.8 |
| 4 | 1000 | -13 | 2.198 | 5.772 | high (boundary) | 48.2 | 23.4 | 66.5 |
| 4 | 1000 | -12 | 2.419 | 6.600 | high (boundary) | 46.4 | 23.1 | 69.0 |
| 4 | 1000 | -11 | 2.668 | 7.533 | high (boundary) | 44.8 | 22.8 | 71.4 |
| 4 | 1000 | -10 | 2.947 | 8.581 | high | 43.4 | 22.5 | 73.6 |
| 4 | 1000 | -9 | 3.261 | 9.753 | high | 42.2 | 22.3 | 75.6 |
| 4 | 1000 | -8 | 3.629 | 11.014 | high | 41.5 | 22.2 | 76.5 |
| 4 | 1000 | -7 | 4.005 | 12.416 | high | 40.2 | 21.9 | 77.3 |
| 4 | 1000 | -6 | 4.385 | 13.824 | high | 38.3 | 21.7 | 76.1 |
| 4 | 1000 | -5 | 4.720 | 15.053 | high | 35.2 | 21.6 | 71.7 |
| 8 | 300 | -20 | 0.665 | 0.582 | high (boundary) | 22.1 | 59.3 | 11.3 |
| 8 | 300 | -19 | 0.694 | 0.700 | high (boundary) | 19.1 | 59.0 | 13.0 |
| 8 | 300 | -18 | 0.727 | 0.841 | high (boundary) | 16.7 | 58.4 | 14.9 |
| 8 | 300 | -17 | 0.764 | 1.006 | high (boundary) | 14.6 | 57.7 | 16.9 |
| 8 | 300 | -16 | 0.805 | 1.201 | high (boundary) | 12.9 | 56.8 | 19.2 |
| 8 | 300 | -15 | 0.851 | 1.430 | high (boundary) | 11.4 | 55.9 | 21.5 |
| 8 | 300 | -14 | 0.902 | 1.696 | high (boundary) | 10.2 | 55.2 | 24.1 |
| 8 | 300 | -13 | 0.959 | 2.006 | high (boundary) | 9.18 | 54.7 | 26.8 |
| 8 | 300 | -12 | 1.023 | 2.367 | high (boundary) | 8.29 | 54.0 | 29.6 |
| 8 | 300 | -11 | 1.094 | 2.784 | high (boundary) | 7.53 | 53.4 | 32.5 |
| 8 | 300 | -10 | 1.173 | 3.266 | high (boundary) | 6.88 | 52.6 | 35.6 |
| 8 | 300 | -9 | 1.261 | 3.821 | high (boundary) | 6.32 | 51.9 | 38.7 |
| 8 | 300 | -8 | 1.360 | 4.459 | high (boundary) | 5.84 | 51.1 | 41.8 |
| 8 | 300 | -7 | 1.471 | 5.188 | high (boundary) | 5.42 | 50.4 | 45.0 |
| 8 | 300 | -6 | 1.596 | 6.020 | high | 5.07 | 49.8 | 48.1 |
| 8 | 300 | -5 | 1.736 | 6.966 | high | 4.77 | 49.3 | 51.1 |
| 8 | 1000 | -20 | 0.822 | 1.558 | high (boundary) | 33.8 | 52.7 | 24.3 |
| 8 | 1000 | -19 | 0.874 | 1.842 | high (boundary) | 30.3 | 52.0 | 27.0 |
| 8 | 1000 | -18 | 0.932 | 2.173 | high (boundary) | 27.4 | 51.6 | 29.8 |
| 8 | 1000 | -17 | 0.997 | 2.555 | high (boundary) | 24.9 | 50.9 | 32.7 |
| 8 | 1000 | -16 | 1.068 | 2.998 | high (boundary) | 22.7 | 50.1 | 35.8 |
| 8 | 1000 | -15 | 1.148 | 3.509 | high (boundary) | 20.9 | 49.5 | 38.9 |
| 8 | 1000 | -14 | 1.238 | 4.096 | high (boundary) | 19.2 | 49.1 | 42.1 |
| 8 | 1000 | -13 | 1.337 | 4.770 | high (boundary) | 17.8 | 48.5 | 45.4 |
| 8 | 1000 | -12 | 1.449 | 5.541 | high (boundary) | 16.6 | 48.1 | 48.7 |
| 8 | 1000 | -11 | 1.574 | 6.422 | high (boundary) | 15.6 | 47.7 | 51.9 |
| 8 | 1000 | -10 | 1.714 | 7.423 | high (boundary) | 14.7 | 47.2 | 55.1 |
| 8 | 1000 | -9 | 1.873 | 8.559 | high | 13.9 | 46.8 | 58.2 |
| 8 | 1000 | -8 | 2.052 | 9.840 | high | 13.3 | 46.4 | 61.1 |
| 8 | 1000 | -7 | 2.264 | 11.256 | high | 12.8 | 46.1 | 63.5 |
| 8 | 1000 | -6 | 2.493 | 12.871 | high | 12.4 | 45.8 | 66.0 |
| 8 | 1000 | -5 | 2.765 | 14.637 | high | 12.1 | 45.6 | 67.7 |
| 12 | 300 | -20 | 0.606 | 0.426 | high (boundary) | 18.4 | 89.6 | 6.1 |
| 12 | 300 | -19 | 0.628 | 0.518 | high (boundary) | 15.7 | 88.3 | 7.1 |
| 12 | 300 | -18 | 0.652 | 0.627 | high (boundary) | 13.4 | 88.4 | 8.3 |
| 12 | 300 | -17 | 0.679 | 0.758 | high (boundary) | 11.5 | 87.7 | 9.6 |
| 12 | 300 | -16 | 0.708 | 0.913 | high (boundary) | 9.98 | 86.7 | 11.1 |
| 12 | 300 | -15 | 0.740 | 1.099 | high (boundary) | 8.67 | 85.5 | 12.7 |
| 12 | 300 | -14 | 0.776 | 1.318 | high (boundary) | 7.57 | 84.2 | 14.5 |
| 12 | 300 | -13 | 0.816 | 1.577 | high (boundary) | 6.64 | 83.1 | 16.5 |
| 12 | 300 | -12 | 0.860 | 1.882 | high (boundary) | 5.86 | 82.3 | 18.7 |
| 12 | 300 | -11 | 0.909 | 2.240 | high (boundary) | 5.2 | 81.5 | 21.1 |
| 12 | 300 | -10 | 0.963 | 2.659 | high (boundary) | 4.64 | 80.7 | 23.6 |
| 12 | 300 | -9 | 1.024 | 3.149 | high (boundary) | 4.16 | 79.7 | 26.3 |
| 12 | 300 | -8 | 1.091 | 3.718 | high (boundary) | 3.75 | 78.6 | 29.1 |
| 12 | 300 | -7 | 1.166 | 4.379 | high (boundary) | 3.41 | 77.6 | 32.0 |
| 12 | 300 | -6 | 1.249 | 5.143 | high (boundary) | 3.11 | 76.7 | 35.1 |
| 12 | 300 | -5 | 1.344 | 6.021 | high | 2.85 | 75.9 | 38.2 |
| 12 | 1000 | -20 | 0.707 | 1.212 | high (boundary) | 25 | 81.1 | 14.7 |
| 12 | 1000 | -19 | 0.744 | 1.449 | high (boundary) | 22 | 79.4 | 16.7 |
| 12 | 1000 | -18 | 0.784 | 1.728 | high (boundary) | 19.4 | 77.8 | 18.8 |
| 12 | 1000 | -17 | 0.829 | 2.056 | high (boundary) | 17.2 | 77.2 | 21.2 |
| 12 | 1000 | -16 | 0.878 | 2.441 | high (boundary) | 15.3 | 76.3 | 23.7 |
| 12 | 1000 | -15 | 0.933 | 2.890 | high (boundary) | 13.8 | 75.2 | 26.4 |
| 12 | 1000 | -14 | 0.993 | 3.414 | high (boundary) | 12.4 | 74.5 | 29.3 |
| 12 | 1000 | -13 | 1.061 | 4.024 | high (boundary) | 11.2 | 73.9 | 32.3 |
| 12 | 1000 | -12 | 1.135 | 4.730 | high (boundary) | 10.2 | 73.3 | 35.5 |
| 12 | 1000 | -11 | 1.219 | 5.546 | high (boundary) | 9.35 | 72.6 | 38.7 |
| 12 | 1000 | -10 | 1.312 | 6.487 | high (boundary) | 8.61 | 72.0 | 42.1 |
| 12 | 1000 | -9 | 1.418 | 7.564 | high (boundary) | 7.98 | 71.5 | 45.4 |
| 12 | 1000 | -8 | 1.537 | 8.793 | high | 7.45 | 71.0 | 48.8 |
| 12 | 1000 | -7 | 1.673 | 10.185 | high | 7.01 | 70.6 | 52.0 |
| 12 | 1000 | -6 | 1.832 | 11.737 | high | 6.68 | 70.3 | 54.8 |
| 12 | 1000 | -5 | 2.016 | 13.459 | high | 6.42 | 70.2 | 57.3 |

### nfet_03v3_nvt, tt, L = 0.5 um

| N | RL (kOhm) | Pav (dBm) | Va (V) | Vo (V) | regime | Rin (kOhm) | Cin (fF) | PCE (%) |
|---|---|---|---|---|---|---|---|---|
| 4 | 300 | -20 | 0.099 | 0.131 | high | 0.49 | 58.7 | 0.6 |
| 4 | 300 | -19 | 0.111 | 0.149 | high | 0.487 | 58.6 | 0.6 |
| 4 | 300 | -18 | 0.124 | 0.169 | high | 0.484 | 58.6 | 0.6 |
| 4 | 300 | -17 | 0.138 | 0.192 | high | 0.48 | 55.1 | 0.6 |
| 4 | 300 | -16 | 0.155 | 0.219 | high | 0.477 | 51.9 | 0.6 |
| 4 | 300 | -15 | 0.173 | 0.248 | high | 0.473 | 49.8 | 0.7 |
| 4 | 300 | -14 | 0.194 | 0.285 | high | 0.473 | 48.2 | 0.7 |
| 4 | 300 | -13 | 0.221 | 0.336 | high | 0.485 | 46.6 | 0.8 |
| 4 | 300 | -12 | 0.252 | 0.401 | high | 0.502 | 45.1 | 0.8 |
| 4 | 300 | -11 | 0.288 | 0.478 | high | 0.52 | 43.7 | 1.0 |
| 4 | 300 | -10 | 0.328 | 0.566 | high | 0.538 | 42.6 | 1.1 |
| 4 | 300 | -9 | 0.374 | 0.669 | high | 0.557 | 41.5 | 1.2 |
| 4 | 300 | -8 | 0.428 | 0.791 | high | 0.578 | 40.4 | 1.3 |
| 4 | 300 | -7 | 0.488 | 0.930 | high | 0.598 | 39.5 | 1.4 |
| 4 | 300 | -6 | 0.557 | 1.089 | high | 0.617 | 38.6 | 1.6 |
| 4 | 300 | -5 | 0.634 | 1.271 | high | 0.636 | 37.8 | 1.7 |
| 4 | 1000 | -20 | 0.099 | 0.134 | high | 0.493 | 58.7 | 0.2 |
| 4 | 1000 | -19 | 0.111 | 0.152 | high | 0.489 | 58.6 | 0.2 |
| 4 | 1000 | -18 | 0.124 | 0.172 | high | 0.486 | 58.6 | 0.2 |
| 4 | 1000 | -17 | 0.139 | 0.196 | high | 0.483 | 54.8 | 0.2 |
| 4 | 1000 | -16 | 0.155 | 0.222 | high | 0.48 | 51.7 | 0.2 |
| 4 | 1000 | -15 | 0.174 | 0.252 | high | 0.476 | 49.7 | 0.2 |
| 4 | 1000 | -14 | 0.195 | 0.290 | high | 0.477 | 48.0 | 0.2 |
| 4 | 1000 | -13 | 0.221 | 0.343 | high | 0.489 | 46.4 | 0.2 |
| 4 | 1000 | -12 | 0.253 | 0.409 | high | 0.507 | 44.9 | 0.3 |
| 4 | 1000 | -11 | 0.289 | 0.488 | high | 0.526 | 43.6 | 0.3 |
| 4 | 1000 | -10 | 0.330 | 0.578 | high | 0.545 | 42.4 | 0.3 |
| 4 | 1000 | -9 | 0.377 | 0.684 | high | 0.564 | 41.3 | 0.4 |
| 4 | 1000 | -8 | 0.431 | 0.810 | high | 0.586 | 40.3 | 0.4 |
| 4 | 1000 | -7 | 0.492 | 0.952 | high | 0.607 | 39.3 | 0.5 |
| 4 | 1000 | -6 | 0.562 | 1.116 | high | 0.628 | 38.5 | 0.5 |
| 4 | 1000 | -5 | 0.640 | 1.302 | high | 0.648 | 37.7 | 0.5 |
| 8 | 300 | -20 | 0.071 | 0.172 | high | 0.25 | 117.1 | 1.0 |
| 8 | 300 | -19 | 0.079 | 0.195 | high | 0.249 | 117.0 | 1.0 |
| 8 | 300 | -18 | 0.089 | 0.221 | high | 0.248 | 116.8 | 1.0 |
| 8 | 300 | -17 | 0.099 | 0.250 | high | 0.246 | 116.7 | 1.0 |
| 8 | 300 | -16 | 0.111 | 0.283 | high | 0.245 | 116.5 | 1.1 |
| 8 | 300 | -15 | 0.124 | 0.321 | high | 0.244 | 115.5 | 1.1 |
| 8 | 300 | -14 | 0.139 | 0.364 | high | 0.242 | 107.2 | 1.1 |
| 8 | 300 | -13 | 0.155 | 0.413 | high | 0.241 | 101.4 | 1.1 |
| 8 | 300 | -12 | 0.174 | 0.468 | high | 0.239 | 97.5 | 1.2 |
| 8 | 300 | -11 | 0.195 | 0.534 | high | 0.239 | 94.3 | 1.2 |
| 8 | 300 | -10 | 0.221 | 0.628 | high | 0.244 | 91.0 | 1.3 |
| 8 | 300 | -9 | 0.252 | 0.745 | high | 0.253 | 88.0 | 1.5 |
| 8 | 300 | -8 | 0.288 | 0.885 | high | 0.262 | 85.3 | 1.6 |
| 8 | 300 | -7 | 0.329 | 1.046 | high | 0.272 | 82.9 | 1.8 |
| 8 | 300 | -6 | 0.376 | 1.231 | high | 0.281 | 80.6 | 2.0 |
| 8 | 300 | -5 | 0.429 | 1.451 | high | 0.291 | 78.6 | 2.2 |
| 8 | 1000 | -20 | 0.071 | 0.178 | high | 0.252 | 117.1 | 0.3 |
| 8 | 1000 | -19 | 0.080 | 0.202 | high | 0.251 | 116.9 | 0.3 |
| 8 | 1000 | -18 | 0.089 | 0.228 | high | 0.25 | 116.8 | 0.3 |
| 8 | 1000 | -17 | 0.100 | 0.258 | high | 0.249 | 116.6 | 0.3 |
| 8 | 1000 | -16 | 0.111 | 0.293 | high | 0.247 | 116.4 | 0.3 |
| 8 | 1000 | -15 | 0.125 | 0.332 | high | 0.246 | 114.9 | 0.3 |
| 8 | 1000 | -14 | 0.140 | 0.376 | high | 0.245 | 106.2 | 0.4 |
| 8 | 1000 | -13 | 0.156 | 0.426 | high | 0.243 | 100.8 | 0.4 |
| 8 | 1000 | -12 | 0.175 | 0.483 | high | 0.242 | 97.0 | 0.4 |
| 8 | 1000 | -11 | 0.196 | 0.553 | high | 0.242 | 93.8 | 0.4 |
| 8 | 1000 | -10 | 0.223 | 0.651 | high | 0.249 | 90.5 | 0.4 |
| 8 | 1000 | -9 | 0.255 | 0.774 | high | 0.258 | 87.5 | 0.5 |
| 8 | 1000 | -8 | 0.291 | 0.921 | high | 0.268 | 84.8 | 0.5 |
| 8 | 1000 | -7 | 0.333 | 1.089 | high | 0.278 | 82.3 | 0.6 |
| 8 | 1000 | -6 | 0.380 | 1.284 | high | 0.288 | 80.1 | 0.7 |
| 8 | 1000 | -5 | 0.435 | 1.515 | high | 0.3 | 78.0 | 0.7 |
| 12 | 300 | -20 | 0.058 | 0.199 | high | 0.169 | 175.4 | 1.3 |
| 12 | 300 | -19 | 0.065 | 0.225 | high | 0.168 | 175.2 | 1.3 |
| 12 | 300 | -18 | 0.073 | 0.255 | high | 0.167 | 174.9 | 1.4 |
| 12 | 300 | -17 | 0.081 | 0.288 | high | 0.166 | 174.7 | 1.4 |
| 12 | 300 | -16 | 0.091 | 0.326 | high | 0.166 | 174.4 | 1.4 |
| 12 | 300 | -15 | 0.102 | 0.369 | high | 0.165 | 174.0 | 1.4 |
| 12 | 300 | -14 | 0.114 | 0.417 | high | 0.164 | 173.7 | 1.5 |
| 12 | 300 | -13 | 0.128 | 0.472 | high | 0.163 | 166.5 | 1.5 |
| 12 | 300 | -12 | 0.143 | 0.534 | high | 0.162 | 155.0 | 1.5 |
| 12 | 300 | -11 | 0.160 | 0.605 | high | 0.162 | 147.9 | 1.5 |
| 12 | 300 | -10 | 0.179 | 0.684 | high | 0.161 | 142.5 | 1.6 |
| 12 | 300 | -9 | 0.201 | 0.782 | high | 0.161 | 137.8 | 1.6 |
| 12 | 300 | -8 | 0.229 | 0.918 | high | 0.165 | 133.1 | 1.8 |
| 12 | 300 | -7 | 0.262 | 1.086 | high | 0.171 | 128.6 | 2.0 |
| 12 | 300 | -6 | 0.299 | 1.285 | high | 0.178 | 124.7 | 2.2 |
| 12 | 300 | -5 | 0.341 | 1.512 | high | 0.184 | 121.1 | 2.4 |
| 12 | 1000 | -20 | 0.058 | 0.210 | high | 0.171 | 175.3 | 0.4 |
| 12 | 1000 | -19 | 0.065 | 0.237 | high | 0.17 | 175.1 | 0.4 |
| 12 | 1000 | -18 | 0.073 | 0.268 | high | 0.169 | 174.8 | 0.5 |
| 12 | 1000 | -17 | 0.082 | 0.302 | high | 0.169 | 174.5 | 0.5 |
| 12 | 1000 | -16 | 0.092 | 0.342 | high | 0.168 | 174.2 | 0.5 |
| 12 | 1000 | -15 | 0.103 | 0.387 | high | 0.167 | 173.9 | 0.5 |
| 12 | 1000 | -14 | 0.115 | 0.437 | high | 0.166 | 173.5 | 0.5 |
| 12 | 1000 | -13 | 0.129 | 0.494 | high | 0.166 | 164.5 | 0.5 |
| 12 | 1000 | -12 | 0.144 | 0.559 | high | 0.165 | 153.4 | 0.5 |
| 12 | 1000 | -11 | 0.161 | 0.633 | high | 0.164 | 146.6 | 0.5 |
| 12 | 1000 | -10 | 0.181 | 0.715 | high | 0.163 | 141.4 | 0.5 |
| 12 | 1000 | -9 | 0.204 | 0.821 | high | 0.165 | 136.6 | 0.5 |
| 12 | 1000 | -8 | 0.232 | 0.967 | high | 0.17 | 131.9 | 0.6 |
| 12 | 1000 | -7 | 0.265 | 1.147 | high | 0.176 | 127.5 | 0.7 |
| 12 | 1000 | -6 | 0.304 | 1.359 | high | 0.184 | 123.5 | 0.7 |
| 12 | 1000 | -5 | 0.347 | 1.600 | high | 0.19 | 119.9 | 0.8 |

### The two sets, nfet_01v8_lvt, N = 8

| RL (kOhm) | Pav (dBm) | peak overdrive (mV) | band | low-power Vo (V) | high-power Vo (V) | difference (%) |
|---|---|---|---|---|---|---|
| 300 | -20 | -6.1 | inside | 0.563 | 0.582 | 3.3 |
| 300 | -19 | 1.5 | inside | 0.68 | 0.7 | 3.0 |
| 300 | -18 | 9.0 | inside | 0.819 | 0.841 | 2.6 |
| 300 | -17 | 16.4 | inside | 0.984 | 1.006 | 2.3 |
| 300 | -16 | 23.5 | inside | 1.178 | 1.201 | 2.0 |
| 300 | -15 | 30.5 | inside | 1.406 | 1.43 | 1.7 |
| 300 | -14 | 37.2 | inside | 1.673 | 1.696 | 1.4 |
| 300 | -13 | 44.2 | inside | 1.984 | 2.006 | 1.1 |
| 300 | -12 | 53.1 | inside | 2.346 | 2.367 | 0.9 |
| 300 | -11 | 65.8 | inside | 2.765 | 2.784 | 0.7 |
| 300 | -10 | 80.9 | inside | 3.249 | 3.266 | 0.5 |
| 300 | -9 | 99.0 | inside | 3.807 | 3.821 | 0.4 |
| 300 | -8 | 120.0 | inside | 4.449 | 4.459 | 0.2 |
| 300 | -7 | 143.6 | inside | 5.185 | 5.188 | 0.1 |
| 300 | -6 | 166.8 | outside | 6.03 | 6.02 | 0.2 |
| 300 | -5 | 194.2 | outside | 6.999 | 6.966 | 0.5 |
| 1000 | -20 | -11.7 | inside | 1.523 | 1.558 | 2.3 |
| 1000 | -19 | -4.7 | inside | 1.806 | 1.842 | 2.0 |
| 1000 | -18 | 2.2 | inside | 2.135 | 2.173 | 1.8 |
| 1000 | -17 | 9.0 | inside | 2.517 | 2.555 | 1.5 |
| 1000 | -16 | 19.4 | inside | 2.959 | 2.998 | 1.3 |
| 1000 | -15 | 31.4 | inside | 3.469 | 3.509 | 1.2 |
| 1000 | -14 | 45.7 | inside | 4.056 | 4.096 | 1.0 |
| 1000 | -13 | 60.8 | inside | 4.732 | 4.77 | 0.8 |
| 1000 | -12 | 75.6 | inside | 5.509 | 5.541 | 0.6 |
| 1000 | -11 | 90.0 | inside | 6.401 | 6.422 | 0.3 |
| 1000 | -10 | 116.9 | inside | 7.42 | 7.423 | 0.0 |
| 1000 | -9 | 176.7 | outside | 8.568 | 8.559 | 0.1 |
| 1000 | -8 | 258.3 | outside | 9.848 | 9.84 | 0.1 |
| 1000 | -7 | 251.8 | outside | 11.103 | 11.256 | 1.4 |
| 1000 | -6 | 252.3 | outside | 12.716 | 12.871 | 1.2 |
| 1000 | -5 | 241.9 | outside | 14.467 | 14.637 | 1.2 |

Largest difference outside the band: 1.4% (1000 kOhm at -7 dBm).
