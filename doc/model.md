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
| overdrive, band, overdrives | V | largest peak overdrive of the low-power answer, the band 2nVT, and every device's |
| nodes | V | DC level of n1 to n(N-1) and OUT |
| vsb_outside, vsb_max | 1, V | devices whose source lies above the fitted range of the body-effect table, and its top |
| reverse_outside, reverse_max | 1, V | devices whose peak reverse voltage lies beyond the reverse table, and its top |
| low, high | | each set's converged flag, iterations and residual, with va and vo when it converged or the reason when not |
| parasitics | | with -parasitics: the file, the RF amplitude of n1 to n(N-1) per volt at RF, each device's swing over Va, and the network's part of cin in F |

## Device law and constants

The constants of a device of width W and length L come from its parameter file: α = is0·W/L (the paper's I_S·W/L with Vc = 0), β = mu_cox·W/L, the slope factor n and VT, the constant-current threshold vth, the saturation pair (mu_cox, vth_sat) with lambda_sat, and the tables vth_vsb, reverse and cedge (doc/characterisation.md). Device k sits between node k-1 (gate and drain) and node k (source), and over one period it sees v(θ) = a·cos θ − s_k between them, where a is its swing and s_k = V_k − V_(k-1) its DC step. Until extracted capacitance is given every device swings by the full Va.

In the single form every device has vth. In the stage form device k has vth + Δ_k, with Δ_k = vth_vsb(V_k) − vth read from the characterised table at its source level by linear interpolation, because the body effect of the substrate-body chain lowers the upper stages' steps and nfet_01v8_lvt at L = 0.15 um follows no square-root law (doc/characterisation.md). The shift scales the weak-inversion current by exp(−Δ_k/nVT) and moves vth_sat by Δ_k.

## Low-power set

Below threshold the paper's law (4) with Vgs = Vds = v, the reverse factor taken at n = 1 and λ_sub left out, gives i(v) = α·(exp(v/nVT) − 1). Its mean over the period is α·exp(−s/nVT)·I0(x) − α with x = a/nVT, and setting it to the load current I_L = Vo/RL gives the first line of (6) for one device,

    s_k = nVT·ln( α_k·I0(x) / (I_L + α_k) ).

The power the source delivers to the device is the mean of a·cos θ·i, which is a·α·exp(−s/nVT)·I1(x). With the charge line this becomes a·(I_L + α)·I1(x)/I0(x), so for the chain

    Pin = Σ_k a·(I_L + α_k)·I1(x)/I0(x),   which is N·Va·(I_L + α)·I1(x)/I0(x) in the single form.

The second line of (6) as printed, N·(I_L + α·Va·I1/I0), adds a current to a power. A worked value for the tests: nfet_01v8_lvt at tt (α = 6.2733e-14 × 10/0.15 = 4.1822e-12 A, nVT = 1.59984 × 25.8649 mV = 41.380 mV) at Va = 0.66 V, I_L = 1 uA and N = 8 has x = 15.950 and I1/I0 = 1 − 1/(2x) − 1/(8x²) − ... = 0.96813, so Pin = 8 × 0.66 V × 1.0000042 uA × 0.96813 = 5.1117 uW. The printed line gives 8.0000e-6 for the same point, 1.565 times as much.

The paper's (7) to (10) follow from the printed line. With the corrected line and I1/I0 ≈ 1 for x > 5, (8) becomes Va = Pin/(N·(I_L + α)), and with I0(x) ≈ exp(x)/√(2πx) the first line gives the closed form

    Vo = N·nVT·( x − ln(2πx)/2 − ln(1 + I_L/α) ),   x = Pin/(N·(I_L + α)·nVT),

which replaces (10). It is used only as the solver's starting point, with I_L taken from a Vo of 30% efficiency, and as a cross-check in the tests. The Bessel functions are computed in scaled form, e^-x·I0(x) and e^-x·I1(x), from the Abramowitz and Stegun polynomials 9.8.1 to 9.8.4, so ln I0(x) = x + ln(e^-x·I0(x)) stays finite up to x = 1,000 and beyond. They agree with mpmath within 6e-7 of their value at x = 0.1 to 700 (the Python checks).

## High-power set

Above threshold the device conducts by the square law (11), with the channel-length term of the fit, i = (β/2)·(v − vth_sat)²·(1 + λ_sat·v), while v is above both vth_sat and zero. In the reverse part of the period (v < 0) it carries the characterised reverse current of the diode-connected device at reverse voltage −v, read log-linearly from the reverse table, scaled by W, straight to zero below its first point and continued along its last segment beyond 5 V. This replaces the weak-inversion leakage of the paper, which underestimates the nfet_01v8_lvt reverse current by up to 1,000 times at 5 V and describes nfet_03v3_nvt not at all (doc/characterisation.md). The weak-inversion forward conduction just below threshold is left out, as in the paper. The charge balance of device k sets the mean of i over the period to I_L, and its power is the mean of a·cos θ·i. Both means are taken by 20-point Gauss-Legendre quadrature over the conducting window and over the reverse part, with cos θ − cos θ0 written as a product of sines so that the window keeps its digits as it closes.

The same balance, taken with the parabolic approximation of the cosine at the peak (v − vth ≈ Vov − a·θ²/2) and without the channel-length term, gives the mean current (4β/15π)·Vov^(5/2)·√(2/a), so Vov = (15π·I·√(2a)/(8β))^(2/5) as in (13). The exponent 2/3 in (28) is therefore a misprint. The power of one device comes out as I·(s + vth + (6/7)·Vov), and summed over the chain as I·Vo + N·I·(vth + (6/7)·Vov). The printed (12) instead multiplies the output term by N and counts the conduction loss of one device only. The printed (12) and (13) are kept as -high printed for comparison, in the single form, with vth_sat as their threshold.

## Solver

Both sets are solved in the unknowns ln Va and ln Vo. For a trial pair the chain is walked from ground: each device's step follows from its charge line given I_L and the level below it (a fixed point in the low-power stage form, which contracts by the slope of vth(Vsb), and a Newton search kept inside a shrinking bracket in the high-power set), and the power is summed on the way. The two residuals are the top level against Vo, in units of N·nVT, and ln Pin of the walk against ln Pin. Damped Newton iteration with a forward-difference Jacobian (step 1e-6) solves them to a residual norm below 1e-9. A step that does not lower the norm is halved, at most 20 times, and a trial point at which a device has no forward window, or where the arithmetic overflows, counts as a step that failed to lower it. The count is 50 iterations by default. A set that ends over its count, stalls or ends above its tolerance is reported as not converged with its last residual and is never returned.

The low-power set starts from the closed form above. The high-power set starts from the low-power answer and, if that fails, from the closed form. If both fail, the solver scans Va over a log grid (1 mV to 10 V, twelve points a decade), finds Vo at each by bisection on the walk, and starts again from the first rise of the power through Pin. The scan was needed for nfet_03v3_nvt, whose low-power power line in the stage form folds back with rising Va at N = 4 into 1 MΩ.

## Regime

Through the first line of (12) the paper's high-power test reduces to Vov > Vc, which always holds at Vc = 0, so the low-power answer decides. Its peak overdrive is a − s_k − vth_k on the device where it is largest. Below −2nVT the low-power answer is returned. Above +2nVT the high-power answer is returned, and it must have converged, or the point has no answer. Inside the band the high-power answer is returned if it converged, and the low-power answer otherwise, and the point is flagged boundary, which every table marks. A set that did not converge is never a candidate, and a low-power set that does not converge leaves the point without an answer. In the low-power stage form every device has the same peak overdrive against its own threshold, because the weak-inversion law fixes its peak current.

The band first returned the low-power answer. The first agree run on the extracted chain (doc/agree.md) showed that answer 6.8 to 30.3% below ngspice in Vo at all seven boundary points, while the high-power set, solved at the same points behind the same section, lay 5.5 to 9.3% above it. The schematic chain of the second review, driven by an ideal source, agrees with this: at its three points inside the band (Va = 0.66, 0.72 and 0.80 V) the low-power set is 7 to 9% low and the high-power set 2% high. The band therefore returns the high-power answer. Why the low-power set falls short near zero peak overdrive was not examined beyond these runs.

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
| L1 (nH) | 136.3 | 117.9 | 138.1 |
| C1 (fF) | 174.9 | 207.1 | 169.9 |
| R1 (Ω) | 0 | 13.56 | 15.88 |
| Va (V) | 1.120 | 0.946 | 0.957 |
| Vo (V) | 3.583 | 2.470 | 2.539 |
| power into the rectifier (uW) | 31.62 | 18.42 | 19.16 |
| power in the coil (uW) | 0 | 13.20 | 11.54 |
| power reflected (uW) | 0 | 0 | 0.92 |
| PCE (%) | 40.6 | 19.3 | 20.4 |

The optimum coil is 17% larger than the matched one and delivers 0.17 dB more power, although it reflects 2.9% of Pav. All three answers lie inside the boundary band and are the high-power set's.

## Independent checks

tests/python solves both sets again in Python with its own parameter reader, its own quadrature of the device law (checked against mpmath.quad to 1e-9) and bisection on a scalar reduction: for each Va the step or Vo that closes the charge line, then Va from the power. At five points in the single form (-20 dBm into 300 kΩ, -15 and -8 dBm into 1 MΩ, -12 and -5 dBm into 300 kΩ) and at two in the stage form it agrees with the tool's Va and Vo within 0.1% for both sets. The Bessel functions are compared with mpmath, and the power line with the worked value above.

tests/python/test_match.py checks the match with complex arithmetic of its own at -15 dBm into 1 MΩ with Q = 50, -20 dBm into 1 MΩ with Q = 10 and -5 dBm into 300 kΩ with Q = 100. The lossless C1 in series with L1 ∥ Rin ∥ Cin presents Rs within 0.1% in real and imaginary part, and the matched answer with its loss resistor within 0.5%, with the coil's power and the rectifier's adding up to Pav within 0.5%. With the optimum's Rin and Cin held fixed, a brute-force search over L1 (4,001 points over 0.5 to 2 times the tool's L1, then 60 golden-section steps) finds the most power within 1% of the tool's L1, and that power is at least the matched answer's. Planted errors are caught by the same checks: L1 doubled, the sign of the susceptance of Cin flipped, the loss resistor placed in parallel with L1, and the matched L1 offered as the optimum.

## Limits of the model

| item | effect |
|---|---|
| λ_sub is left out of the low-power set, as in (6) | at 0.3 to 0.5 V the weak-inversion current of the diode-connected device is larger than the law by the factor (1 + λ_sub·v) |
| weak-inversion forward current is left out of the high-power set | the two sets do not meet at the regime boundary |
| the square-law pair was fitted at the rated Vds | it overstates the current just above threshold |
| the reverse table ends at 5 V | beyond it the last segment is extrapolated and the point says how many devices lie there |
| the extracted network leaves out the devices' own capacitance | the node amplitudes are solved from the wiring and MIM capacitors only, and the devices' junction and gate capacitance, about 1% of a coupler at each node, is then taken at those amplitudes |
| Vc = 0 | threshold compensation is not modelled |

## The two sets

Over -20 to -5 dBm for N = 8 (nfet_01v8_lvt, tt, lossless match) the peak overdrive of the low-power answer rises from 44 to 172 mV, so the band of ±83 mV covers -20 to -16 dBm and the high-power set holds from -15 dBm up, into both 300 kΩ and 1 MΩ. Outside the band the two sets differ in Vo by at most 10.8% (300 kΩ at -15 dBm, just above the band), and by 1.8 to 10.8% elsewhere. Inside the band they differ by up to 14.2%. The two sets therefore never differ by more than 15% at a point of -20 to -5 dBm outside the band, so outside it a tool with an inverted regime test moves Vo by less than the 15% of the model_vo row. Inside the band, which the high-power set answers, the inverted test returns the low-power answer, and on the extracted chain behind the match that answer lay up to 30% below ngspice, so the agree bench catches regime_swap through the boundary points (doc/agree.md, Fault). The table at the end of this page gives every point.

## Paper's cases

Both devices at tt, W = 10 um in the fingers of the parameter file at the minimum length, stage form, lossless match so that Pin is the available power. These are model figures only. They are not pass marks, and the proof against ngspice is the agree bench. The tables are printed by `tclsh doc/model_cases.tcl`, run on 2026-12-24.

### nfet_01v8_lvt, tt, L = 0.15 um

| N | RL (kOhm) | Pav (dBm) | Va (V) | Vo (V) | regime | Rin (kOhm) | Cin (fF) | PCE (%) |
|---|---|---|---|---|---|---|---|---|
| 4 | 300 | -20 | 0.831 | 0.920 | high (boundary) | 34.5 | 28.5 | 28.2 |
| 4 | 300 | -19 | 0.887 | 1.084 | high (boundary) | 31.3 | 28.0 | 31.1 |
| 4 | 300 | -18 | 0.951 | 1.273 | high | 28.5 | 27.4 | 34.1 |
| 4 | 300 | -17 | 1.023 | 1.490 | high | 26.2 | 26.9 | 37.1 |
| 4 | 300 | -16 | 1.103 | 1.740 | high | 24.2 | 26.3 | 40.2 |
| 4 | 300 | -15 | 1.193 | 2.024 | high | 22.5 | 26.4 | 43.2 |
| 4 | 300 | -14 | 1.293 | 2.351 | high | 21 | 26.5 | 46.3 |
| 4 | 300 | -13 | 1.406 | 2.722 | high | 19.7 | 26.2 | 49.3 |
| 4 | 300 | -12 | 1.531 | 3.146 | high | 18.6 | 26.0 | 52.3 |
| 4 | 300 | -11 | 1.670 | 3.628 | high | 17.6 | 25.7 | 55.2 |
| 4 | 300 | -10 | 1.826 | 4.177 | high | 16.7 | 25.3 | 58.2 |
| 4 | 300 | -9 | 1.999 | 4.801 | high | 15.9 | 24.9 | 61.0 |
| 4 | 300 | -8 | 2.193 | 5.508 | high | 15.2 | 24.5 | 63.8 |
| 4 | 300 | -7 | 2.408 | 6.312 | high | 14.5 | 24.2 | 66.6 |
| 4 | 300 | -6 | 2.648 | 7.223 | high | 14 | 23.8 | 69.2 |
| 4 | 300 | -5 | 2.916 | 8.253 | high | 13.4 | 23.4 | 71.8 |
| 4 | 1000 | -20 | 1.174 | 2.155 | high (boundary) | 68.9 | 25.5 | 46.5 |
| 4 | 1000 | -19 | 1.274 | 2.498 | high (boundary) | 64.5 | 25.0 | 49.6 |
| 4 | 1000 | -18 | 1.387 | 2.890 | high (boundary) | 60.7 | 24.4 | 52.7 |
| 4 | 1000 | -17 | 1.512 | 3.336 | high | 57.3 | 23.9 | 55.8 |
| 4 | 1000 | -16 | 1.653 | 3.842 | high | 54.4 | 23.4 | 58.8 |
| 4 | 1000 | -15 | 1.809 | 4.418 | high | 51.7 | 22.9 | 61.7 |
| 4 | 1000 | -14 | 1.984 | 5.071 | high | 49.4 | 22.7 | 64.6 |
| 4 | 1000 | -13 | 2.178 | 5.812 | high | 47.3 | 22.7 | 67.4 |
| 4 | 1000 | -12 | 2.395 | 6.652 | high | 45.4 | 22.6 | 70.1 |
| 4 | 1000 | -11 | 2.636 | 7.603 | high | 43.8 | 22.3 | 72.8 |
| 4 | 1000 | -10 | 2.906 | 8.677 | high | 42.2 | 22.1 | 75.3 |
| 4 | 1000 | -9 | 3.206 | 9.885 | high | 40.8 | 21.8 | 77.6 |
| 4 | 1000 | -8 | 3.539 | 11.232 | high | 39.5 | 21.6 | 79.6 |
| 4 | 1000 | -7 | 3.900 | 12.698 | high | 38.1 | 21.3 | 80.8 |
| 4 | 1000 | -6 | 4.266 | 14.189 | high | 36.2 | 21.1 | 80.1 |
| 4 | 1000 | -5 | 4.592 | 15.508 | high | 33.3 | 20.9 | 76.1 |
| 8 | 300 | -20 | 0.637 | 0.600 | high (boundary) | 20.3 | 59.2 | 12.0 |
| 8 | 300 | -19 | 0.666 | 0.724 | high (boundary) | 17.6 | 58.2 | 13.9 |
| 8 | 300 | -18 | 0.698 | 0.869 | high (boundary) | 15.4 | 57.1 | 15.9 |
| 8 | 300 | -17 | 0.735 | 1.039 | high (boundary) | 13.5 | 56.0 | 18.0 |
| 8 | 300 | -16 | 0.777 | 1.239 | high (boundary) | 12 | 54.9 | 20.4 |
| 8 | 300 | -15 | 0.823 | 1.472 | high | 10.7 | 53.7 | 22.8 |
| 8 | 300 | -14 | 0.876 | 1.743 | high | 9.63 | 52.6 | 25.4 |
| 8 | 300 | -13 | 0.934 | 2.058 | high | 8.7 | 51.4 | 28.2 |
| 8 | 300 | -12 | 0.999 | 2.423 | high | 7.9 | 52.5 | 31.0 |
| 8 | 300 | -11 | 1.071 | 2.845 | high | 7.22 | 52.4 | 34.0 |
| 8 | 300 | -10 | 1.151 | 3.332 | high | 6.63 | 52.0 | 37.0 |
| 8 | 300 | -9 | 1.241 | 3.892 | high | 6.11 | 51.5 | 40.1 |
| 8 | 300 | -8 | 1.339 | 4.538 | high | 5.66 | 50.9 | 43.3 |
| 8 | 300 | -7 | 1.449 | 5.279 | high | 5.26 | 50.3 | 46.6 |
| 8 | 300 | -6 | 1.571 | 6.129 | high | 4.91 | 49.6 | 49.9 |
| 8 | 300 | -5 | 1.706 | 7.104 | high | 4.6 | 49.0 | 53.2 |
| 8 | 1000 | -20 | 0.797 | 1.591 | high (boundary) | 31.7 | 53.2 | 25.3 |
| 8 | 1000 | -19 | 0.848 | 1.883 | high (boundary) | 28.6 | 52.0 | 28.2 |
| 8 | 1000 | -18 | 0.905 | 2.221 | high (boundary) | 25.9 | 50.9 | 31.1 |
| 8 | 1000 | -17 | 0.969 | 2.612 | high (boundary) | 23.5 | 49.8 | 34.2 |
| 8 | 1000 | -16 | 1.040 | 3.063 | high (boundary) | 21.6 | 48.6 | 37.3 |
| 8 | 1000 | -15 | 1.120 | 3.583 | high | 19.8 | 47.5 | 40.6 |
| 8 | 1000 | -14 | 1.208 | 4.182 | high | 18.3 | 46.5 | 43.9 |
| 8 | 1000 | -13 | 1.306 | 4.869 | high | 17 | 45.4 | 47.3 |
| 8 | 1000 | -12 | 1.415 | 5.657 | high | 15.9 | 44.4 | 50.7 |
| 8 | 1000 | -11 | 1.536 | 6.560 | high | 14.8 | 45.3 | 54.2 |
| 8 | 1000 | -10 | 1.670 | 7.593 | high | 13.9 | 45.2 | 57.7 |
| 8 | 1000 | -9 | 1.819 | 8.773 | high | 13.1 | 44.9 | 61.1 |
| 8 | 1000 | -8 | 1.986 | 10.115 | high | 12.4 | 44.5 | 64.6 |
| 8 | 1000 | -7 | 2.173 | 11.637 | high | 11.8 | 44.1 | 67.9 |
| 8 | 1000 | -6 | 2.382 | 13.361 | high | 11.3 | 43.6 | 71.1 |
| 8 | 1000 | -5 | 2.616 | 15.309 | high | 10.8 | 43.2 | 74.1 |
| 12 | 300 | -20 | 0.578 | 0.440 | high (boundary) | 16.7 | 90.7 | 6.5 |
| 12 | 300 | -19 | 0.599 | 0.536 | high (boundary) | 14.2 | 89.2 | 7.6 |
| 12 | 300 | -18 | 0.621 | 0.651 | high (boundary) | 12.2 | 87.7 | 8.9 |
| 12 | 300 | -17 | 0.647 | 0.787 | high (boundary) | 10.5 | 86.1 | 10.4 |
| 12 | 300 | -16 | 0.676 | 0.950 | high (boundary) | 9.09 | 84.4 | 12.0 |
| 12 | 300 | -15 | 0.708 | 1.142 | high (boundary) | 7.93 | 82.7 | 13.7 |
| 12 | 300 | -14 | 0.744 | 1.369 | high | 6.95 | 80.9 | 15.7 |
| 12 | 300 | -13 | 0.785 | 1.635 | high | 6.14 | 79.1 | 17.8 |
| 12 | 300 | -12 | 0.829 | 1.948 | high | 5.45 | 77.3 | 20.1 |
| 12 | 300 | -11 | 0.879 | 2.314 | high | 4.87 | 77.5 | 22.5 |
| 12 | 300 | -10 | 0.935 | 2.742 | high | 4.37 | 78.2 | 25.1 |
| 12 | 300 | -9 | 0.996 | 3.241 | high | 3.94 | 77.9 | 27.8 |
| 12 | 300 | -8 | 1.063 | 3.822 | high | 3.57 | 77.3 | 30.7 |
| 12 | 300 | -7 | 1.138 | 4.496 | high | 3.25 | 76.6 | 33.8 |
| 12 | 300 | -6 | 1.221 | 5.278 | high | 2.97 | 75.8 | 37.0 |
| 12 | 300 | -5 | 1.312 | 6.184 | high | 2.72 | 74.9 | 40.3 |
| 12 | 1000 | -20 | 0.680 | 1.243 | high (boundary) | 23.1 | 81.8 | 15.5 |
| 12 | 1000 | -19 | 0.715 | 1.490 | high (boundary) | 20.3 | 80.0 | 17.6 |
| 12 | 1000 | -18 | 0.754 | 1.779 | high (boundary) | 17.9 | 78.2 | 20.0 |
| 12 | 1000 | -17 | 0.798 | 2.119 | high (boundary) | 15.9 | 76.4 | 22.5 |
| 12 | 1000 | -16 | 0.846 | 2.515 | high (boundary) | 14.2 | 74.7 | 25.2 |
| 12 | 1000 | -15 | 0.900 | 2.979 | high (boundary) | 12.8 | 73.0 | 28.1 |
| 12 | 1000 | -14 | 0.959 | 3.518 | high (boundary) | 11.5 | 71.3 | 31.1 |
| 12 | 1000 | -13 | 1.025 | 4.145 | high | 10.5 | 69.7 | 34.3 |
| 12 | 1000 | -12 | 1.098 | 4.873 | high | 9.55 | 68.1 | 37.6 |
| 12 | 1000 | -11 | 1.178 | 5.715 | high | 8.74 | 66.6 | 41.1 |
| 12 | 1000 | -10 | 1.267 | 6.690 | high | 8.03 | 67.3 | 44.8 |
| 12 | 1000 | -9 | 1.366 | 7.814 | high | 7.41 | 67.7 | 48.5 |
| 12 | 1000 | -8 | 1.475 | 9.108 | high | 6.86 | 67.5 | 52.3 |
| 12 | 1000 | -7 | 1.597 | 10.592 | high | 6.39 | 67.1 | 56.2 |
| 12 | 1000 | -6 | 1.733 | 12.284 | high | 5.98 | 66.6 | 60.1 |
| 12 | 1000 | -5 | 1.886 | 14.211 | high | 5.62 | 66.0 | 63.9 |

### nfet_03v3_nvt, tt, L = 0.5 um

| N | RL (kOhm) | Pav (dBm) | Va (V) | Vo (V) | regime | Rin (kOhm) | Cin (fF) | PCE (%) |
|---|---|---|---|---|---|---|---|---|
| 4 | 300 | -20 | 0.080 | 0.243 | high | 0.321 | 58.4 | 2.0 |
| 4 | 300 | -19 | 0.092 | 0.263 | high | 0.334 | 58.3 | 1.8 |
| 4 | 300 | -18 | 0.105 | 0.284 | high | 0.349 | 55.8 | 1.7 |
| 4 | 300 | -17 | 0.121 | 0.305 | high | 0.365 | 51.7 | 1.6 |
| 4 | 300 | -16 | 0.138 | 0.327 | high | 0.381 | 49.5 | 1.4 |
| 4 | 300 | -15 | 0.159 | 0.349 | high | 0.398 | 47.9 | 1.3 |
| 4 | 300 | -14 | 0.183 | 0.378 | high | 0.423 | 46.6 | 1.2 |
| 4 | 300 | -13 | 0.214 | 0.417 | high | 0.455 | 45.3 | 1.2 |
| 4 | 300 | -12 | 0.249 | 0.465 | high | 0.49 | 44.2 | 1.1 |
| 4 | 300 | -11 | 0.289 | 0.522 | high | 0.526 | 43.2 | 1.1 |
| 4 | 300 | -10 | 0.334 | 0.587 | high | 0.558 | 42.4 | 1.1 |
| 4 | 300 | -9 | 0.386 | 0.664 | high | 0.59 | 41.6 | 1.2 |
| 4 | 300 | -8 | 0.444 | 0.759 | high | 0.623 | 40.8 | 1.2 |
| 4 | 300 | -7 | 0.510 | 0.867 | high | 0.652 | 40.1 | 1.3 |
| 4 | 300 | -6 | 0.584 | 0.996 | high | 0.679 | 39.4 | 1.3 |
| 4 | 300 | -5 | 0.667 | 1.147 | high | 0.703 | 38.8 | 1.4 |
| 4 | 1000 | -20 | 0.081 | 0.246 | high | 0.325 | 58.4 | 0.6 |
| 4 | 1000 | -19 | 0.092 | 0.267 | high | 0.337 | 58.3 | 0.6 |
| 4 | 1000 | -18 | 0.106 | 0.288 | high | 0.352 | 55.3 | 0.5 |
| 4 | 1000 | -17 | 0.121 | 0.310 | high | 0.367 | 51.4 | 0.5 |
| 4 | 1000 | -16 | 0.139 | 0.332 | high | 0.384 | 49.3 | 0.4 |
| 4 | 1000 | -15 | 0.159 | 0.355 | high | 0.401 | 47.8 | 0.4 |
| 4 | 1000 | -14 | 0.184 | 0.385 | high | 0.426 | 46.4 | 0.4 |
| 4 | 1000 | -13 | 0.214 | 0.426 | high | 0.459 | 45.1 | 0.4 |
| 4 | 1000 | -12 | 0.250 | 0.476 | high | 0.495 | 44.0 | 0.4 |
| 4 | 1000 | -11 | 0.290 | 0.534 | high | 0.531 | 43.1 | 0.4 |
| 4 | 1000 | -10 | 0.336 | 0.601 | high | 0.564 | 42.2 | 0.4 |
| 4 | 1000 | -9 | 0.388 | 0.681 | high | 0.597 | 41.4 | 0.4 |
| 4 | 1000 | -8 | 0.447 | 0.779 | high | 0.631 | 40.7 | 0.4 |
| 4 | 1000 | -7 | 0.513 | 0.890 | high | 0.66 | 40.0 | 0.4 |
| 4 | 1000 | -6 | 0.588 | 1.023 | high | 0.688 | 39.3 | 0.4 |
| 4 | 1000 | -5 | 0.671 | 1.178 | high | 0.713 | 38.6 | 0.4 |
| 8 | 300 | -20 | 0.054 | 0.362 | high | 0.144 | 116.1 | 4.4 |
| 8 | 300 | -19 | 0.061 | 0.397 | high | 0.149 | 115.9 | 4.2 |
| 8 | 300 | -18 | 0.070 | 0.433 | high | 0.154 | 115.8 | 3.9 |
| 8 | 300 | -17 | 0.080 | 0.470 | high | 0.161 | 115.6 | 3.7 |
| 8 | 300 | -16 | 0.092 | 0.508 | high | 0.168 | 113.0 | 3.4 |
| 8 | 300 | -15 | 0.105 | 0.546 | high | 0.176 | 106.5 | 3.1 |
| 8 | 300 | -14 | 0.121 | 0.584 | high | 0.184 | 99.8 | 2.9 |
| 8 | 300 | -13 | 0.139 | 0.623 | high | 0.193 | 95.9 | 2.6 |
| 8 | 300 | -12 | 0.160 | 0.662 | high | 0.202 | 93.1 | 2.3 |
| 8 | 300 | -11 | 0.184 | 0.712 | high | 0.214 | 90.6 | 2.1 |
| 8 | 300 | -10 | 0.215 | 0.781 | high | 0.23 | 88.2 | 2.0 |
| 8 | 300 | -9 | 0.250 | 0.867 | high | 0.248 | 86.1 | 2.0 |
| 8 | 300 | -8 | 0.290 | 0.968 | high | 0.266 | 84.1 | 2.0 |
| 8 | 300 | -7 | 0.336 | 1.085 | high | 0.282 | 82.4 | 2.0 |
| 8 | 300 | -6 | 0.387 | 1.225 | high | 0.298 | 80.9 | 2.0 |
| 8 | 300 | -5 | 0.446 | 1.396 | high | 0.314 | 79.3 | 2.1 |
| 8 | 1000 | -20 | 0.054 | 0.370 | high | 0.148 | 116.1 | 1.4 |
| 8 | 1000 | -19 | 0.062 | 0.407 | high | 0.152 | 115.9 | 1.3 |
| 8 | 1000 | -18 | 0.071 | 0.444 | high | 0.158 | 115.7 | 1.2 |
| 8 | 1000 | -17 | 0.081 | 0.483 | high | 0.164 | 115.5 | 1.2 |
| 8 | 1000 | -16 | 0.093 | 0.522 | high | 0.171 | 112.1 | 1.1 |
| 8 | 1000 | -15 | 0.106 | 0.562 | high | 0.179 | 104.9 | 1.0 |
| 8 | 1000 | -14 | 0.122 | 0.603 | high | 0.187 | 98.9 | 0.9 |
| 8 | 1000 | -13 | 0.140 | 0.643 | high | 0.196 | 95.2 | 0.8 |
| 8 | 1000 | -12 | 0.161 | 0.684 | high | 0.205 | 92.5 | 0.7 |
| 8 | 1000 | -11 | 0.186 | 0.739 | high | 0.217 | 89.9 | 0.7 |
| 8 | 1000 | -10 | 0.216 | 0.813 | high | 0.234 | 87.5 | 0.7 |
| 8 | 1000 | -9 | 0.252 | 0.904 | high | 0.253 | 85.4 | 0.6 |
| 8 | 1000 | -8 | 0.293 | 1.012 | high | 0.271 | 83.5 | 0.6 |
| 8 | 1000 | -7 | 0.339 | 1.135 | high | 0.288 | 81.8 | 0.6 |
| 8 | 1000 | -6 | 0.391 | 1.284 | high | 0.304 | 80.2 | 0.7 |
| 8 | 1000 | -5 | 0.451 | 1.465 | high | 0.321 | 78.7 | 0.7 |
| 12 | 300 | -20 | 0.043 | 0.449 | high | 0.0904 | 173.6 | 6.7 |
| 12 | 300 | -19 | 0.048 | 0.494 | high | 0.0929 | 173.3 | 6.5 |
| 12 | 300 | -18 | 0.055 | 0.542 | high | 0.0958 | 173.0 | 6.2 |
| 12 | 300 | -17 | 0.063 | 0.593 | high | 0.0994 | 172.6 | 5.9 |
| 12 | 300 | -16 | 0.072 | 0.644 | high | 0.104 | 172.3 | 5.5 |
| 12 | 300 | -15 | 0.083 | 0.696 | high | 0.108 | 169.2 | 5.1 |
| 12 | 300 | -14 | 0.095 | 0.748 | high | 0.114 | 161.3 | 4.7 |
| 12 | 300 | -13 | 0.109 | 0.801 | high | 0.12 | 151.8 | 4.3 |
| 12 | 300 | -12 | 0.126 | 0.853 | high | 0.126 | 144.2 | 3.8 |
| 12 | 300 | -11 | 0.145 | 0.905 | high | 0.132 | 139.4 | 3.4 |
| 12 | 300 | -10 | 0.166 | 0.958 | high | 0.138 | 135.7 | 3.1 |
| 12 | 300 | -9 | 0.192 | 1.029 | high | 0.147 | 132.2 | 2.8 |
| 12 | 300 | -8 | 0.224 | 1.127 | high | 0.158 | 128.9 | 2.7 |
| 12 | 300 | -7 | 0.261 | 1.249 | high | 0.17 | 125.8 | 2.6 |
| 12 | 300 | -6 | 0.302 | 1.393 | high | 0.182 | 123.1 | 2.6 |
| 12 | 300 | -5 | 0.349 | 1.559 | high | 0.193 | 120.7 | 2.6 |
| 12 | 1000 | -20 | 0.043 | 0.464 | high | 0.0944 | 173.5 | 2.1 |
| 12 | 1000 | -19 | 0.049 | 0.511 | high | 0.0967 | 173.2 | 2.1 |
| 12 | 1000 | -18 | 0.056 | 0.562 | high | 0.0995 | 172.8 | 2.0 |
| 12 | 1000 | -17 | 0.064 | 0.615 | high | 0.103 | 172.5 | 1.9 |
| 12 | 1000 | -16 | 0.073 | 0.669 | high | 0.107 | 172.2 | 1.8 |
| 12 | 1000 | -15 | 0.084 | 0.725 | high | 0.111 | 167.1 | 1.7 |
| 12 | 1000 | -14 | 0.096 | 0.781 | high | 0.117 | 158.7 | 1.5 |
| 12 | 1000 | -13 | 0.111 | 0.837 | high | 0.122 | 149.0 | 1.4 |
| 12 | 1000 | -12 | 0.127 | 0.892 | high | 0.128 | 142.3 | 1.3 |
| 12 | 1000 | -11 | 0.146 | 0.948 | high | 0.134 | 137.8 | 1.1 |
| 12 | 1000 | -10 | 0.168 | 1.006 | high | 0.141 | 134.2 | 1.0 |
| 12 | 1000 | -9 | 0.194 | 1.087 | high | 0.15 | 130.7 | 0.9 |
| 12 | 1000 | -8 | 0.227 | 1.195 | high | 0.162 | 127.4 | 0.9 |
| 12 | 1000 | -7 | 0.264 | 1.328 | high | 0.175 | 124.4 | 0.9 |
| 12 | 1000 | -6 | 0.306 | 1.484 | high | 0.187 | 121.7 | 0.9 |
| 12 | 1000 | -5 | 0.354 | 1.664 | high | 0.198 | 119.3 | 0.9 |

### The two sets, nfet_01v8_lvt, N = 8

| RL (kOhm) | Pav (dBm) | peak overdrive (mV) | band | low-power Vo (V) | high-power Vo (V) | difference (%) |
|---|---|---|---|---|---|---|
| 300 | -20 | 47.9 | inside | 0.526 | 0.6 | 14.2 |
| 300 | -19 | 56.6 | inside | 0.636 | 0.724 | 13.7 |
| 300 | -18 | 65.2 | inside | 0.768 | 0.869 | 13.1 |
| 300 | -17 | 73.8 | inside | 0.924 | 1.039 | 12.4 |
| 300 | -16 | 82.3 | inside | 1.11 | 1.239 | 11.7 |
| 300 | -15 | 90.8 | outside | 1.328 | 1.472 | 10.8 |
| 300 | -14 | 99.2 | outside | 1.585 | 1.743 | 10.0 |
| 300 | -13 | 107.6 | outside | 1.886 | 2.058 | 9.1 |
| 300 | -12 | 115.8 | outside | 2.238 | 2.423 | 8.3 |
| 300 | -11 | 124.1 | outside | 2.648 | 2.845 | 7.4 |
| 300 | -10 | 132.3 | outside | 3.125 | 3.332 | 6.6 |
| 300 | -9 | 140.4 | outside | 3.679 | 3.892 | 5.8 |
| 300 | -8 | 148.5 | outside | 4.321 | 4.538 | 5.0 |
| 300 | -7 | 156.5 | outside | 5.061 | 5.279 | 4.3 |
| 300 | -6 | 164.5 | outside | 5.916 | 6.129 | 3.6 |
| 300 | -5 | 172.4 | outside | 6.9 | 7.104 | 2.9 |
| 1000 | -20 | 43.8 | inside | 1.446 | 1.591 | 10.1 |
| 1000 | -19 | 52.2 | inside | 1.719 | 1.883 | 9.6 |
| 1000 | -18 | 60.4 | inside | 2.038 | 2.221 | 9.0 |
| 1000 | -17 | 68.6 | inside | 2.409 | 2.612 | 8.4 |
| 1000 | -16 | 76.8 | inside | 2.841 | 3.063 | 7.8 |
| 1000 | -15 | 84.9 | outside | 3.343 | 3.583 | 7.2 |
| 1000 | -14 | 93.0 | outside | 3.923 | 4.182 | 6.6 |
| 1000 | -13 | 101.0 | outside | 4.595 | 4.869 | 6.0 |
| 1000 | -12 | 109.0 | outside | 5.368 | 5.657 | 5.4 |
| 1000 | -11 | 116.9 | outside | 6.259 | 6.56 | 4.8 |
| 1000 | -10 | 124.8 | outside | 7.284 | 7.593 | 4.3 |
| 1000 | -9 | 132.6 | outside | 8.457 | 8.773 | 3.7 |
| 1000 | -8 | 140.5 | outside | 9.801 | 10.115 | 3.2 |
| 1000 | -7 | 148.2 | outside | 11.329 | 11.637 | 2.7 |
| 1000 | -6 | 155.9 | outside | 13.065 | 13.361 | 2.3 |
| 1000 | -5 | 163.6 | outside | 15.034 | 15.309 | 1.8 |

Largest difference outside the band: 10.8% (300 kOhm at -15 dBm).
