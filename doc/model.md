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

Exactly one of -corner and -params is given. Every number is matched against a plain decimal pattern before it is read, so nan, 010 and 0x10 are refused, and every refusal names the option and exits 2 before any work. A missing or garbled parameter file, a file of the other device, and a length other than the file's fail the same way, because the parameters are per square only at the length they were fitted at. The frequency comes from SIGNOFF_F_RF under signoff and otherwise from the f_rf parameter of the corners in signoff/rectifier.limits.toml. A point without an answer exits 1 with the reason and prints nothing on stdout. `copump sweep` takes the options of solve with one of -pav, -rl, -n, -w, -l or -f given as a list, checks every value first, prints every point, lists the points without an answer and then exits 1 if there are any. Sweep refuses -q without -l1 and -c1, as solve does. It stars a row inside the boundary band and explains the star in a footnote, which is left out when no row is starred.

The tables of solve, sweep and match print in the same engineering units, with the unit in the column heading or the unit column: powers in µW (uW) and the drive in dBm, Rin in kΩ (kohm), Cin and C1 in fF, L1 in nH, R1 in Ω, node levels and device voltages in V. The swept value of sweep is printed in dBm, kΩ, µm or MHz. The JSON keeps SI units.

| JSON key | unit | meaning |
|---|---|---|
| va, vo | V | input amplitude and output voltage of the chosen set |
| pin, pav_dbm | W, dBm | power into the rectifier and available power |
| rin, cin | Ω, F | Va²/(2·Pin) and the input capacitance of (18) or (19) |
| q_in, pout, pce | 1, W, 1 | 2π·f·Rin·Cin, Vo²/RL and Pout over the available power |
| regime, boundary | | low or high, and 1 inside the boundary band |
| overdrive, band, overdrives | V | largest peak overdrive of the low-power answer, the band 2n'VT, and every device's |
| nodes | V | DC level of n1 to n(N-1) and OUT |
| vsb_outside, vsb_max, vsb_min | 1, V, V | devices whose source swings above the top of the body-effect table or below the law's lowest source level over the period, and those two limits |
| reverse_outside, reverse_max | 1, V | devices whose peak reverse voltage lies beyond the reverse table, and its top |
| native, law_changes | 1 | devices on the native law at their DC source level, and devices whose source swings across the level where their threshold crosses zero |
| laws | | each device's law over the period: triode, diode or both |
| low, high | | each set's converged flag, iterations and residual, with va and vo when it converged or the reason when not; the low set carries withheld instead when a device's threshold lies below zero |
| parasitics | | with -parasitics: the file, the RF amplitude of n1 to n(N-1) per volt at RF, each device's swing over Va, and the network's part of cin in F |
| rating, rated_max, over_rating | V, V, 1 | the device's rating, the largest peak of \|Vds\|, \|Vgs\| and \|Vgd\| over the devices, and 1 when it is above the rating |
| rated_device, rated_pair, rated_sense | | the device (1 to N), the pair (Vds, Vgs or Vgd) and forward or reverse for rated_max |
| vgb_peak, vgb_device, vsb_peak, vsb_device | V, , V, | the largest peak \|Vgb\| and \|Vsb\| and their devices, not rated |
| breakdown, over_breakdown | V, 1 | the source junction's breakdown, and 1 when vsb_peak is above it |
| vds_forward, vds_reverse, vgs_peaks, vgd_peaks, vgb_peaks, vsb_peaks, vsb_troughs | V | per device: peak forward and reverse Vds, peak \|Vgs\|, \|Vgd\|, \|Vgb\| and \|Vsb\|, and the lowest Vsb |

## Device law and constants

Device k sits between node k-1 (gate and drain) and node k (source), so it is diode-connected and conducts with Vgs = Vds = v. Over one period it sees v(θ) = a·cos θ − s_k, where a is its swing and s_k = V_k − V_(k-1) its DC step. Until extracted capacitance is given every device swings by the full Va.

The law is fitted in that bias. `copump characterise` sweeps the diode-connected device with its source at 20 levels from -0.6 to 11 V against the body at VSS, and fits at every level the EKV interpolation, which is continuous from weak through moderate to strong inversion,

    i(v) = (W/L)·is·(F(uf) − F(ur))·exp(λ·vfit·tanh(v/vfit)),
    F(u) = q²/(1 + 2θ·n·VT·q),   q = ln(1 + exp(u/2)),   uf = (v − vt0)/(n·VT),   ur = uf − v/VT,

with vt0, n, is, θ and λ of the level from the diode table of the parameter file and vfit = diode_vfit, the top of the fit window (doc/characterisation.md, Diode-connected law). Deep below vt0, F(u) → exp(u), and the law becomes the weak-inversion law (4) of the paper with Vgs = Vds, is·(W/L)·exp((v − vt0)/(n·VT))·(1 − exp(−v/VT)). Above it, F(u) → (u/2)² and the law becomes the square law (β/2n)·(v − vt0)² with the mobility term θ. The λ term takes up the drain and barrier-lowering effects of the diode connection, held by the tanh to the window of the fit so that the current keeps rising past it. Between levels ln i is interpolated linearly in the source level, and outside the table the end row is held. The law has no piecewise joins, and its current and slope are continuous across the levels (tests/law.test).

The law replaces the square law fitted at the rated drain voltage, which is kept in the parameter file as mu_cox_rated, vth_sat_rated and lambda_sat_rated for the printed comparison form only. At Vds = 1.8 V barrier lowering put the start of that square law 148 mV below the constant-current threshold, so where the chain's devices conduct, 60 to 120 mV above its start, it gave 4 to 5.7 times the kit device's current (Design review of the architecture, R15). tests/law.test finds 4.0 to 5.2 times at its weak points for nfet_01v8_lvt at tt and ss_cold.

In reverse (v < 0) the gate and drain lie below the source terminal of the forward direction, so the lower node becomes the source and the device conducts at Vgs' = 0 with its body at VSS. `copump characterise` sweeps this branch at the same 20 source levels, holding the upper node at the level and taking the gate and drain below it on a log grid of reverse voltage from 1 mV, ten points a decade and forty from 1 V, up to 7.5 V or until the gate lies 25 mV below the lowest level (-0.6 V), as far as a chain node swings below VSS (doc/characterisation.md, Sweeps). At one level the law reads ln|i| linearly in ln|v| between grid points and straight on past both ends, so below 1 mV it falls to zero along the first segment's power law and is never interpolated linearly to zero. Between levels ln|i| is linear in the source level, as in forward. The drain junction's current is taken off as in the forward sweep, and currents under 1e-15 A, the deck's abstol, are held there because the subtraction leaves only noise below it.

### Native device

nfet_03v3_nvt has its constant-current threshold below zero at low source levels (-0.19 V at 0 V at tt), and diode-connected it never meets the saturation condition, which with Vgs = Vds needs the threshold at or above zero. A device whose threshold lies below zero at its source level takes the native law, decided at each quadrature point from the device's instantaneous source level. The level where the threshold crosses zero is found on vth_vsb, straight on past its ends: 0.68 V at ss_cold, 2.77 V at tt and 5.47 V at ff_hot for nfet_03v3_nvt. nfet_01v8_lvt has none.

About v = 0 the native law is the triode law

    i(v) = β·(v²/2 − Vth·v)  for v ≥ Vth,   i(v) = −β·Vth²/2  below,

which is zero at v = 0 with slope β·|Vth|, triode in reverse up to |v| = |Vth| and saturated beyond. Its Vth and β are fitted at every diode level whose threshold lies below zero, on the sweep's points within 25 mV of v = 0 (forward 5 to 25 mV, reverse 1 to 20 mV), as a line of i/v against v so that every point weighs by its relative error. Reverse points past |Vth| leave the fit and it is made again. At 0 V at tt the fit gives Vth = -0.117 V and β = 6.77 mA/V² for W = 10 um, 1.26 kΩ about v = 0. This is the one place where the threshold is not the constant-current one, which with the rated square law's β would make each device about 9 kΩ.

Outside ±25 mV the triode law leaves the kit device: at 0 V at tt it gives 2.7 times the kit's current at +1 V, because the bulk charge and the fall of mobility bend the diode-connected native device over, and 45% too little at -0.2 V, because barrier lowering keeps the reverse current rising past |Vth|. Beyond the window the native law is therefore the level's forward law or its reverse table, with the gap to the triode law at the window's edge fading as exp(−(|v| − 25 mV)/25 mV). The current is continuous at the edges, its slope is not. Between native levels ln|i| is linear in the source level and held at the end rows, so the law of the last native level holds up to the crossing. tests/law.test holds the law within 1.3 to 3.1% of the kit at 0 and 1 V of source level at ±20 mV, ±0.2 V and +1 V.

Where a device's source swings across the crossing within the period, its law changes form there and the current steps by the difference between the held native law and the ordinary one. No point is refused for it. The point counts such devices (law_changes), and the node table names each device's law over the period: triode, diode or both.

The constant-current threshold vth and its table vth_vsb against the source level keep their meaning. They set the peak overdrive of the regime rule and the conducting fraction of (19), and the stage form takes vth_k = vth_vsb(V_k) at each device's DC source level. In the single form every device has vth and the law of the level at 0 V.

## Low-power set

The low-power set keeps the paper's exponential law, on the same fit. At a source level V the law's weak-inversion limit gives α(V) = (W/L)·is·exp(−vt0/(n·VT)) and the slope factor n'(V) = 1/(1/n + λ·VT), both interpolated linearly between the levels, ln α and 1/n' alike, as ln i is. With the reverse factor taken at n = 1 the law becomes i(v) = α·(exp(v/n'VT) − 1). Device k takes α_k and n'_k at its DC source level V_k in the stage form and at 0 V in the single form. Its mean over the period is α·exp(−s/n'VT)·I0(x) − α with x = a/n'VT, and setting it to the load current I_L = Vo/RL gives the first line of (6) for one device,

    s_k = n'_k·VT·ln( α_k·I0(x_k) / (I_L + α_k) ),

a fixed point in s_k because α_k and n'_k follow V_k = V_(k-1) + s_k. It contracts by the slope of the law against the source level, and bisection takes over where it does not settle in 60 passes.

The exponential law has no meaning for a device whose threshold lies below zero. No low-power answer is returned for a chain with such a device at its DC source level in that answer, and the set is reported as withheld. A chain whose first device is native at 0 V needs no low-power answer at all, and its high-power set starts from the closed form or the scan.

The power the source delivers to the device is the mean of a·cos θ·i, which is a·α·exp(−s/n'VT)·I1(x). With the charge line this becomes a·(I_L + α)·I1(x)/I0(x), so for the chain

    Pin = Σ_k a·(I_L + α_k)·I1(x_k)/I0(x_k),   which is N·Va·(I_L + α)·I1(x)/I0(x) in the single form.

The second line of (6) as printed, N·(I_L + α·Va·I1/I0), adds a current to a power. A worked value for the tests: nfet_01v8_lvt at tt, whose row at 0 V holds vt0 = 0.689555 V, n = 1.42069, is = 9.95469e-6 A and λ = -0.899215 /V, with VT = 25.8649 mV, has α = 4.7012e-12 A and n' = 1.46924 (n'VT = 38.002 mV). At Va = 0.66 V, I_L = 1 uA and N = 8, x = 17.368 and I1/I0 = 0.97077, so Pin = 8 × 0.66 V × 1.0000047 uA × 0.97077 = 5.1257 uW. The printed line gives 8.0000e-6 W for the same point, 1.561 times as much.

The paper's (7) to (10) follow from the printed line. With the corrected line and I1/I0 ≈ 1 for x > 5, (8) becomes Va = Pin/(N·(I_L + α)), and with I0(x) ≈ exp(x)/√(2πx) the first line gives the closed form

    Vo = N·n'VT·( x − ln(2πx)/2 − ln(1 + I_L/α) ),   x = Pin/(N·(I_L + α)·n'VT),

which replaces (10). It is used only as the solver's starting point, with α and n' of the level at 0 V and I_L taken from a Vo of 30% efficiency, and as a cross-check in the tests. The Bessel functions are computed in scaled form, e^-x·I0(x) and e^-x·I1(x), from the Abramowitz and Stegun polynomials 9.8.1 to 9.8.4, so ln I0(x) = x + ln(e^-x·I0(x)) stays finite up to x = 1,000 and beyond. They agree with mpmath within 6e-7 of their value at x = 0.1 to 700 (the Python checks).

## High-power set

The high-power set takes the whole law of the diode-connected device, with the body effect at each device's source level at each instant. The source of device k sits at V_k + g_k·a·cos θ while the device sees v(θ) = a·cos θ − s_k, where g_k = a_k/(a_(k-1) − a_k) follows from the RF amplitudes a of its two nodes. With ideal couplers g_k = −1 for an odd device, whose source follows RF, and 0 for an even one, so an odd device conducts while its source has swung a·Va below its DC level. At -20 dBm that puts the source 0.4 to 0.55 V below VSS, where the forward-biased body gives 1.9 to 8.3 times the current at the DC level. In the reverse part of the period (v < 0) the device carries the reverse branch of the same law, scaled by W, with the upper node's level at each instant, V_k + g_k·a·cos θ. This replaces the weak-inversion leakage of the paper, which underestimates the nfet_01v8_lvt reverse current by up to 1,000 times at 5 V and describes nfet_03v3_nvt not at all (doc/characterisation.md).

The charge balance of device k sets the mean of i over the period to I_L, and its power is the mean of a·cos θ·i. The forward mean is taken by 20-point Gauss-Legendre quadrature over the part of the period where v > 0, cut where the current has fallen e^25 below its peak so that the nodes lie where a weak-inversion current is, with v written as a product of sines near its zero so that it keeps its digits. The reverse mean is taken by the same rule over the reverse part. Each step is a Newton search on ln of the forward current over the load and reverse currents, with the analytic slope in the step (through both v and the source level), kept inside a bracket that bisection shrinks.

The same balance, taken with the square law, the parabolic approximation of the cosine at the peak (v − vth ≈ Vov − a·θ²/2) and no channel-length term, gives the mean current (4β/15π)·Vov^(5/2)·√(2/a), so Vov = (15π·I·√(2a)/(8β))^(2/5) as in (13). The exponent 2/3 in (28) is therefore a misprint. The power of one device comes out as I·(s + vth + (6/7)·Vov), and summed over the chain as I·Vo + N·I·(vth + (6/7)·Vov). The printed (12) instead multiplies the output term by N and counts the conduction loss of one device only. The printed (12) and (13) are kept as -high printed for comparison, in the single form, with the square law of the rated drain voltage (mu_cox_rated, vth_sat_rated).

## Solver

Both sets are solved in the unknowns ln Va and ln Vo. For a trial pair the chain is walked from ground: each device's step follows from its charge line given I_L and the level below it (a fixed point in the low-power set, which contracts by the slope of the law against the source level, and a Newton search kept inside a shrinking bracket in the high-power set), and the power is summed on the way. The two residuals are the top level against Vo, in units of N·n'VT with n' of the level at 0 V, and ln Pin of the walk against ln Pin. Damped Newton iteration with a forward-difference Jacobian (step 1e-6) solves them to a residual norm below 1e-9. In the high-power set, and in the high-power set of the matched answer, the Jacobian is taken by differences at the first iteration and after a step that does not descend within two halvings, and is otherwise updated by Broyden's rule, because each of its walks costs two quadratures a device and a search. Each device's step in a high-power walk starts from its step in the walk before, without the check at the bracket's foot, and falls back to the bracketed search when that Newton search does not settle within six tries. A step that does not lower the norm is halved, at most 20 times, and a trial point at which a device has no forward window, or where the arithmetic overflows, counts as a step that failed to lower it. The count is 50 iterations by default. A set that ends over its count, stalls or ends above its tolerance is reported as not converged with its last residual and is never returned.

The low-power set starts from the closed form above. The high-power set starts from the low-power answer and, if that fails, from the closed form. If both fail, the solver scans Va over a log grid (1 mV to 10 V, twelve points a decade), finds Vo at each by 24 halvings of ln Vo between 1 µV and 1 kV on the walk, skipping a Va whose walk already fails at 1 µV, and starts again from the first rise of the power through Pin. The walks of the scan depend on neither the drive nor the match, so they are kept for the last chain, and the trial coils of one `copump match` share them. The scan was needed for nfet_03v3_nvt, whose low-power power line in the stage form folds back with rising Va at N = 4 into 1 MΩ.

## Regime

Through the first line of (12) the paper's high-power test reduces to Vov > Vc, which always holds at Vc = 0, so the low-power answer decides. Its peak overdrive is a − s_k − vth_k on the device where it is largest, with vth_k the constant-current threshold at the device's DC source level. The band is ±4n'VT with n' of the law at 0 V (±152 mV for nfet_01v8_lvt at tt). Below the band the low-power answer is returned. Above it the high-power answer is returned, and it must have converged, or the point has no answer. Inside the band the high-power answer is returned if it converged, and the low-power answer otherwise, and the point is flagged boundary, which every table marks. A set that did not converge is never a candidate, and a low-power set that does not converge leaves the point without an answer. A chain with a device on the native law takes the high-power answer whatever its overdrive, as the Low-power set section says, so the regime rule does not act on it.

The rule follows from the two laws. Well below the band every device's peak forward voltage stays far under its threshold, the law reduces to its exponential limit, and the low-power set's Bessel form of the charge line holds. Nearer to threshold the moderate-inversion part of the law carries the current, and the odd devices draw much of it while their sources swing below VSS, which only the high-power set takes at each instant. At the device-law landing the high-power set's reverse branch was a table at VSS that ran straight to zero below 0.25 V, so a chain that is nearly off, whose devices carry mostly reverse and leakage current, was better answered by the low-power set, whose law is symmetric about v = 0. The native-law landing replaced that table with the branch from 1 mV above. The runs below were made before it and have not been repeated for the band.

The rule was set on the laws of the device-law landing, from runs of the agree bench on the extracted copump_n8, with both sets solved behind each point's section and tuned C1 (`copump solve` with the run's parameter file, -l1, -c1, -q 50 and -parasitics). The runs were `signoff run signoff/rectifier.toml` at tt on the working tree (whose agree figures equal those of the clean-clone run of .ci/run at commit 0bed261), `signoff sim signoff/rectifier.toml agree --corner ss_cold` and `--corner ff_hot` with the first band of ±2n'VT, and `tclsh bench/agree.tcl -pav "-30 -25" -recheck no` on the tt header and extraction, all on 2026-12-24.

| corner | points | peak overdrive (n'VT) | low-power set against ngspice (Vo) | high-power set against ngspice (Vo) |
|---|---|---|---|---|
| tt | 14 agree points | -1.6 to +6.5 | -10.0 to +2.4% | -0.2 to +2.2% |
| ss_cold | 12 agree points | -1.2 to +4.8 | -9.7 to +2.9% | -0.7 to +2.0% |
| ss_cold | -20 dBm into 300 kΩ and 1 MΩ | -2.2 and -2.4 | -24.7 and -19.5% | -4.2 and -1.0% |
| ff_hot | 14 agree points | -1.2 to +7.6 | -3.0 to +2.0% | -0.4 to +2.7% |
| tt | -25 dBm into 300 kΩ and 1 MΩ, not settled in 8 steps | -4.9 and -5.0 | -1.3 and -7.1% | +85 and +65% |

With the first band of ±2n'VT the two ss_cold points at -20 dBm lay just below it and took the low-power answer, 20 to 25% below ngspice, where the high-power set was within 4.2%. At -25 dBm at tt the chain behind the match is nearly off (Vo of 6 and 21 mV), and the high-power set lies 65 to 85% above ngspice. The band was therefore widened to ±4n'VT, which puts its lower edge between these two groups. Those two tt points did not settle, so they weigh less than the settled ones. Every other point lies inside both bands or above them, where both rules return the high-power answer. model_vo is judged on the agree points at tt that informed the rule, so it is no independent validation of it, and the ss_cold points that moved the band are the ones the row does not gate.

## Device voltages

Device k has its gate and drain on node k-1 and its source on node k, and the body of every device is the substrate at VSS. Node j sits at its level V_j with an RF amplitude A_j·Va, all in phase, so the peak of |x − y| between two nodes over the period is

    |V_x − V_y| + |A_x − A_y|·Va.

The amplitudes are those of the solver. The source of device k moves by g_k·r_k·Va and its gate and drain by (1 + g_k)·r_k·Va, so the drain swings by r_k·Va against the source, as in both sets. With ideal couplers A_j is 1 at the odd nodes and 0 at the even ones, VSS and OUT. The peak forward Vds (drain above source) is therefore r_k·Va − s_k and the peak reverse Vds is s_k + r_k·Va. Vgs of the diode connection follows Vds, and Vgd is zero, because gate and drain share a node.

The rating of the device table (1.8 V for nfet_01v8_lvt and 3.3 V for nfet_03v3_nvt) applies to |Vds|, |Vgs| and |Vgd|, the voltages across the gate oxide and the channel. The largest of them over the devices is printed with its device and its sense, and flagged when it is above the rating. An answer over the rating is still printed and exits 0, because a sweep runs through powers where some points pass it. The table shows the flag, and one line on stderr names the device, the voltage and the rating. With -json only the over_rating key carries the flag, because the benches read the JSON with stderr merged.

The upper devices' |Vgb| and |Vsb| pass the rating as soon as Vo does, so they are printed apart and not rated. The peak |Vsb| is held against the breakdown of the source junction (11.9 V and 12.69 V), and the source's swing against the fitted range of the law. Vsb outside fit counts the devices whose source rises above vsb_max (11 V) or falls below the law's lowest source level (-0.6 V) at any instant of the period. At -10 dBm into 1 MΩ (N = 8, tt) the largest is the peak reverse Vds of device 1, 2.82 V against the 1.8 V rating of nfet_01v8_lvt, and the source of device 1 falls to 0.61 V below VSS, just past the lowest level, so the point counts one device outside the fit.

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


### Per-leaf table

A chain that is not drawn has no extraction, so `-leaf FILE` (solve and match) builds its capacitors from the per-leaf table design/leaf_parasitics.tcl, which `make leaf-parasitics` writes from the extraction of copump_n8 (design/build_leaf.tcl, generated). The tiler places the leaves in two rows that turn at node N/2, and the table holds one value a class of that floorplan, the median over the chain where a class occurs more than once, with capacitors between the same two nets added first.

| class | nets | copump_n8 (fF) |
|---|---|---|
| coupler_rf, coupler_vss | each odd node to RF, each even node to VSS, the MIM coupler with its wiring | 1041.55, 1047.91 |
| odd_vss, first_vss, even_rf | each odd node to VSS (node 1 apart), each even node to RF | 6.32, 9.04, 0.17 |
| fold_coupler_rf, fold_coupler_vss, fold_odd_vss, fold_even_rf | the same at nodes N/2 and N/2 + 1, where the rows turn | 1041.59, 1049.20, 6.78, 0.31 |
| adjacent, fold_adjacent | node k to node k + 1 (OUT as node N), and across the turn | 2.72, 2.31 |
| facing, diagonal | node k to node N − k, and to node N + 1 − k, across the rows | 0.109, 0.141 |
| out_rf, out_vss | OUT to RF, and OUT to VSS (the storage capacitor) | 0.14, 6334.4 |
| rf_vss_leaf | RF to VSS, per leaf | 9.92 |

The table's values are measured on copump_n8 only, and the other drawn chains check them. Its classes were chosen after reading the capacitor lists of all three drawn chains, so the check holds the values and not the classes out. Built from the table, the capacitors of copump_n4 and copump_n12 give every device's swing as their own extractions do, to the digits printed, and the network's part of Cin 6.4% low at N = 4 and 2.3% high at N = 12 (63.55 against 67.92 fF and 190.55 against 186.18 fF), because the RF rail's capacitance to VSS holds a part that does not grow with N (44.0, 79.4 and 114.7 fF at N = 4, 8 and 12) and the table puts all of it per leaf. At -14 dBm into 1 MΩ the solve's Vo is the same with either, its Cin 4.8% low at N = 4 and 1.7% high at N = 12, and the optimum match at Q = 50 moves L1 by +2.6% and -1.0% and Vo by +1.1% and -0.5%. These figures come from runs on 2026-12-25 of design/build_leaf.tcl and of `copump solve` and `copump match -q 50` with -leaf against -parasitics on the extractions of signoff's pex. The table is drawn at W = 10 um, and a chain of other fingers has another leaf, whose parasitics it does not follow.

## Match

`copump match` sizes the L-section of the paper's Fig. 8 for the solved rectifier: C1 in series from a source of available power Pav behind Rs, and L1 from RF to ground with its series loss resistor R1 = ωL1/Q. It takes the options of solve except -l1, -c1 and -high, and adds -q and -printed. Without -q the coil is lossless. With -q the tool reports two lossy answers and prints them beside the lossless one. No Q is assumed: `make match` and every bench read coil_q, f_rf and rs_ohm from SIGNOFF_COIL_Q, SIGNOFF_F_RF and SIGNOFF_RS_OHM under signoff and from the corners' params in signoff/rectifier.limits.toml otherwise, and pass them on.

    bin/copump match -device nfet_01v8_lvt -corner tt -pav -15 -rl 1e6 -n 8 -w 10e-6 -l 0.15e-6 -q 50

| answer | condition |
|---|---|
| lossless | (22) to (24) from the solved Rin and Cin with all of Pav in the rectifier: Q = √(Rin/Rs − 1), L1 = Rin/(ω(Q + ωRinCin)), C1 = (1 − L1Cinω²)(Q² + 1)/(L1ω²Q²) |
| matched | the input presents Rs exactly. The coil's parallel form (26), R_P = R1(1 + Q²) and L_P = L1(1 + Q²)/Q², takes Va²/(2R_P) of Pav, and R'in ∥ R_P must give L_P through (23). Va, Vo and L1 are solved together in the solver's own sets, which are (27) and (28) with the corrected power line and the rederived high-power set |
| optimum | the L1 that puts the most power into the rectifier, with C1 set at each L1 to cancel the reactance seen from the source. This is the default lossy answer and the one that benches place |

The matched answer is solved by the same damped Newton iteration in ln Va, ln Vo and ln L1, from the lossless answer with L1 = L_lossless·Q²/(1 + Q²). A trial point where (R'in ∥ R_P)/Rs − 1, the square of the match Q, is zero or below is a rejected step and is never evaluated further. The power balance of this answer is written as (Prect + Va²/(2R_P))/Pav − 1 and not as a ratio of logarithms, because at Q = 10 and -20 dBm nearly all of Pav goes into the coil (9.999 of 10 uW), where the logarithm of the small remainder loses its digits. The regime rule of solve picks the set. -printed solves the matched answer from (27) and (28) as printed instead, with the exponent 2/3 of (28), for comparison only.

For the optimum the shunt at RF has the admittance Y = 1/Rin + jωCin + 1/(R1 + jωL1) = G + jB. C1 = 1/(ω·Im(1/Y)) cancels the reactance, which needs B < 0, and the source then sees Re(1/Y) = G/(G² + B²). The network takes Pav·4Rs·Re/(Rs + Re)² from the source, and the rectifier receives the share (1/Rin)/G of it. For a fixed Rin and Cin this share is a function of L1 alone, and its peak is found without the rectifier by a golden-section search over ln L1 (a span of e^11 about the coil that resonates Cin, to 1e-9 in ln L1). The rectifier's state enters the delivered power only through its Rin and Cin, so the L1 that is best for the Rin and Cin it produces is the one that puts the most power into the rectifier: where the power P satisfies P = F(L1, Rin(P), Cin(P)), dP/dL1 = ∂F/∂L1 / (1 − ∂F/∂P), which is zero exactly where ∂F/∂L1 is. The tool therefore starts from the best coil for the matched answer's Rin and Cin, solves the rectifier behind it with C1 cancelling the reactance, takes the best coil for the new Rin and Cin, and stops when L1 moves by less than 0.1%. The answer is the last coil at which the rectifier was solved, and each solve starts from the one before (both sets' Va and Vo and the high-power set's Jacobian). At most 12 solves are made, and an answer that still moves after them fails the command. Two solves were enough at every point of doc/trends.md, and one at some nfet_03v3_nvt points. A larger L1 raises the coil's parallel resistance QωL1, so the optimum lies above the matched L1 and its input is not exactly Rs.

`-optimum trials` keeps the earlier search for comparison: the rectifier solved at every trial L1 of a golden-section search of 30 steps over ln L1, from 0.5 to 4 times the matched L1, an answer at either end of that span failing the command. At the 26 points of doc/trends.md the two answers agree within 0.06% in L1 and 0.055% in C1 (`tclsh study/optimum.tcl`, doc/budget.md, Model tool).

`copump solve` with -l1, -c1 and optionally -q places the rectifier behind a given L-section with the same network and a fixed C1, so that a match set at one corner or power can be predicted at another. With -l1 and -cancel in place of -c1, C1 is set to cancel the reactance seen from the source at that coil, as at each solve of the optimum, and the match bench takes the start of its C1 tuning from it. Both add the section's powers, its C1 and the magnitude of the reflection coefficient at the source to the answer.

| JSON key of match | unit | meaning |
|---|---|---|
| l1, c1, r1 | H, F, Ω | the answer's coil, its series loss resistor and the series capacitor |
| va, vo, rin, cin, regime, boundary, nodes | | the rectifier behind that answer, as in solve |
| p_rect, p_coil, p_reflected | W | power into the rectifier, lost in R1, and reflected to the source |
| pout, pce | W, 1 | Vo²/RL and Pout over Pav |
| pav, pav_dbm, f, rs, q | | the conditions used |
| rated_max, rated_device, rated_pair, rated_sense, over_rating, vgb_peak, vgb_device, vsb_peak, vsb_device, over_breakdown | V | the answer's device voltages, as in solve |
| rating, breakdown | V | the device's rating and the breakdown of its source junction |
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

The optimum coil is 17% larger than the matched one and delivers 0.18 dB more power, although it reflects 3.0% of Pav. All three answers lie inside the boundary band and are the high-power set's. The answers were recomputed with the laws of the device-law landing, and the command took 9.6 s on a shared machine with the search over trial coils. With the iterated optimum the same command gives the same table, and in `tclsh study/optimum.tcl -workers 1` on 2026-12-25 it took 0.32 s in one tclsh process, of which 0.11 s was the optimum (doc/budget.md, Model tool).


## Choice

`copump choose -device NAME [-n LIST] [-w LIST] [-workers N] [-json]` scores every candidate chain of the grid, N even from 2 to 12 and W from 2.5 to 40 um in whole fingers of the leaf's 2.5 um, at the kit's minimum L, with the capacitors of the per-leaf table (-leaf, default design/leaf_parasitics.tcl). For each candidate the optimum lossy match of each binding row is sized at tt (the sensitivity row at -14 dBm into 1 MΩ, the efficiency row at -10 dBm into 200 kΩ, with Q, f and Rs from the locked limits) and held at every corner of the limits, each with its own committed parameter file.

| figure | how it is found |
|---|---|
| sensitivity | the least available power at which Vo reaches sens_vo (1.0 V) into 1 MΩ behind the held sensitivity section: 1 dB steps from -14 dBm, down while it is reached and up while it is not, then bisection to 0.01 dB, each solve started from the answer before it |
| efficiency | Vo²/RL over the available power at -10 dBm into 200 kΩ behind the held efficiency section |
| margins | -14 dBm less the sensitivity, and 10·log10(PCE/15%), at each corner, six in all |
| score | the smallest margin, with its row and corner |
| rating | a candidate is refused when any device's |Vgs|, |Vgd| or |Vds| passes the rating at either row's point at any corner |
| choice | among admitted candidates within 0.1 dB of the best score, the smallest bounding box |
| flag | the sensitivity lies within 1 dB of -14 dBm where Vo jumps over 1.0 V inside the last bisection step (a rise of more than a tenth of 1.0 V) |

The bounding box is the tiler's floorplan: two rows of 25 um leaves beside the storage capacitor, (70.12 + 12.5·N) × 76 um, which gives copump_n8's signed-off 12,929 um². The leaf's device is 2.2 um wide at four fingers and 8.0 um at sixteen (Magic's generator for nfet_01v8_lvt at W = 2.5 um a finger, measured on 2026-12-25), so the 25 um leaf holds every width of the grid and the box depends on N alone. A candidate whose match or whose solve at a row's point has no answer is refused with the reason, and a grid in which every candidate is refused ends with that list and exit status 1. Each candidate runs in a process of its own, at most -workers at once, so the answer does not depend on their number.

On 2026-12-25 the default grid for nfet_01v8_lvt took 17 min 47 s of one core (`bin/copump choose -device nfet_01v8_lvt`, one process before the workers were added, beside a clean-clone run of .ci/run for its first 12 minutes) and chose N = 6 at W = 12.5 um, with a score of 1.19 dB, limited by the efficiency at ss_cold (PCE margins 1.95, 1.19 and 2.68 dB and sensitivity margins 4.02, 2.56 and 5.54 dB at tt, ss_cold and ff_hot), largest device voltage 1.68 V and 11,029 um². N = 6 at 15, 10, 17.5 and 7.5 um lie within 0.1 dB of it in the same box, so the larger score decides. Every N = 4 candidate is refused for its rating (2.0 to 2.25 V). N = 6 at 20 and 22.5 um are flagged: their Vo jumps at ss_cold from 0.09 to 1.41 V at -14.80 dBm and from 0.10 to 1.85 V at -14.08 dBm. N = 2 was refused in that run for want of a leaf table of two leaves, which was mended after it. Run again on its own at 2.5, 10 and 40 um, N = 2 is refused for its rating (3.27 to 3.49 V), and the run with eight workers below gave the same table.

Each candidate sizes two matches and then, at each corner, searches the sensitivity (11 to 14 solves for copump_n8's candidate) and solves the efficiency point, and a walk of the chain's high-power set takes 8 to 30 ms. The same grid with `-workers 8` gave the same answer in 4 min 37 s of wall and 22 min 12 s of processor time, each candidate in a process of its own.

Below turn-on, behind a section that the chain's own state detunes, the high-power set often fails and still runs to its iteration count, and the searches of the larger chains pass through such points. choose therefore solves lean: where the low-power answer lies below the regime band, whose answer the high-power set cannot change, that set is not solved (tests/choose.test, choose-4.1 and 4.2). N = 12 at 40 um then took 5.8 to 9.5 s against 45 to 50 s, with the same margins to 1e-13 dB. With it the default grid took 10 min 30 s with one worker (`bin/copump choose -device nfet_01v8_lvt -workers 1`, beside a clean-clone run of .ci/run for most of it) and printed the same table, still five times the 2 minutes asked. The plan's rule skips the high-power set from -2nV_T, inside today's band of ±4n'V_T, which would change the answers of points in the band (the ss_cold agree points at -2.2 and -2.4 n'V_T take the high-power set), so it is not applied.

The tool's sensitivity was compared once with the engine on the extracted copump_n8 at tt, behind the held sensitivity section of choose's N = 8, W = 10 um candidate (L1 83.17 nH, C1 187.78 fF, Q 50), with the tool's node levels as seeds, C1 not tuned and up to 16 settling steps (`tclsh study/held_check.tcl -pav "-17.6171875 -16 -14"`, run outside CI on 2026-12-25 on the extraction of signoff's pex, every point settled):

| available power (dBm) | tool Vo (V) | engine Vo (V) | tool against engine |
|---|---|---|---|
| -14.00 | 2.416 | 2.366 | +2.1% |
| -16.00 | 1.566 | 1.457 | +7.5% |
| -17.62, the tool's sensitivity | 1.000 | 0.818 | +22% |

At the power where the tool puts Vo at 1.0 V the engine puts it 18% lower, so the check of 5% fails. Interpolating ln Vo between the two lower points puts the engine's 1.0 V near -17.05 dBm, so the tool's sensitivity margin of this chain at tt is about 0.6 dB too large. The agree bench, which tunes C1 at each of its points, holds the tool within 2.2% at the same powers, so the error lies in the held section, where the tool's Rin and Cin set how far the chain detunes below the power at which the match was sized.

## Independent checks

tests/python solves both sets again in Python with its own parameter reader, its own evaluation of the diode-connected law, its reverse branch, the native law and its weak-inversion limit, its own quadrature of the period (split at v = 0, at the reverse grid's points, at the native window's edges, where the source crosses a level of the tables or the threshold's zero, and checked against mpmath.quad to 1e-9 for odd and even devices of both kinds) and bisection on a scalar reduction: for each Va the step or Vo that closes the charge line, then Va from the power. At five points in the single form (-20 dBm into 300 kΩ, -15 and -8 dBm into 1 MΩ, -12 and -5 dBm into 300 kΩ) and at two in the stage form it agrees with the tool's Va and Vo within 0.1% for both sets, and with the node levels where the tool's regime is the set's. At the nfet_03v3_nvt chain of N = 8 into 300 kΩ at -20 dBm, every device on the native law, it agrees with the tool's high-power Va, Vo and node levels within 1e-4. It holds the reverse branch exact at the grid's points and on its power law below 1 mV, the native law's slope at v = 0 equal to β·|Vth| of the file within 1%, and its current continuous at the window's edges within 0.1%. It also holds the law continuous across a level of the table and its weak-inversion limit, with the drain term 1 − exp(−v/VT), within 1% at 20 mV. A case that compares the law at 20 mV with α·exp(v/n'VT) alone, the paper's form without the drain term, is kept as a listed miss: the law lies at 0.538 of it there, which is that drain term. The Bessel functions are compared with mpmath, and the power line with the worked value above.

tests/python/test_match.py checks the match with complex arithmetic of its own at -15 dBm into 1 MΩ with Q = 50, -20 dBm into 1 MΩ with Q = 10 and -5 dBm into 300 kΩ with Q = 100. The lossless C1 in series with L1 ∥ Rin ∥ Cin presents Rs within 0.1% in real and imaginary part, and the matched answer with its loss resistor within 0.5%, with the coil's power and the rectifier's adding up to Pav within 0.5%. With the optimum's Rin and Cin held fixed, a brute-force search over L1 (4,001 points over 0.5 to 2 times the tool's L1, then 60 golden-section steps) finds the most power within 1% of the tool's L1, and that power is at least the matched answer's. Planted errors are caught by the same checks: L1 doubled, the sign of the susceptance of Cin flipped, the loss resistor placed in parallel with L1, and the matched L1 offered as the optimum.

tests/python/test_voltages.py takes the peak reverse Vds of device 4 at -10 dBm into 1 MΩ by hand from the node levels and Va that the table prints, and meets the table within its rounding. From the JSON levels with ideal amplitudes it recomputes every device's peak Vds, |Vgb| and |Vsb| and the largest rated voltage within 1e-12.

## Limits of the model

| item | effect |
|---|---|
| λ_sub is left out of the low-power set, as in (6) | the weak-inversion limit of the law carries the diode connection's λ only as the slope factor n', so the low-power set keeps the paper's form |
| the low-power set takes the body effect at the DC source level | below the band it misses the forward-biased body of the odd devices, which the high-power set takes at each instant |
| the law is held at its end rows outside -0.6 to 11 V of source level | a device beyond them takes the end row's law, and the point counts the devices whose source swings past either end within the period (vsb_outside) |
| the law's fit is poorer at 6 V and more of source level for nfet_01v8_lvt | the kit's short device departs from the EKV form there (doc/characterisation.md, Diode-connected law) |
| the reverse branch stops 25 mV below the lowest level at its gate, and at 7.5 V | past either end the last segment is extrapolated, and the point says how many devices lie past 7.5 V |
| the native law's slope steps at ±25 mV, and its current steps where a device's source crosses the threshold's zero | the current is continuous at the window's edges, and the law changes are counted per point (law_changes) |
| the extracted network leaves out the devices' own capacitance | the node amplitudes are solved from the wiring and MIM capacitors only, and the devices' junction and gate capacitance, about 1% of a coupler at each node, is then taken at those amplitudes |
| the junction geometry is the characterisation's, two junctions of W·E with E = 0.29 µm and a perimeter of 2(W + 4E) at every node | the drawn leaf has 4.025 µm² and 28.22 µm of diffusion at a node against the tool's 5.80 µm² and 44.64 µm, so the tool's junction term at the four odd nodes of N = 8 is 7.6 fF (sens row) to 8.1 fF (pce row) above what the drawn figures give in the same formula. The schematic chain with the drawn junctions still meets the tool's Cin within 1% at both rows, so some other term of about the same size is missing from the model, and it was not found |
| node amplitudes come from capacitance alone | a native device is about 1.3 kΩ about v = 0, which loads a 1 pF coupler (174 Ω at 915 MHz), so an nvt chain's nodes swing less than the network says; the nvt schematic run of doc/agree.md (Native chains) puts the tool's Cin 2 to 4 times below ngspice's, its Rin 8 to 24% and its Va 4 to 12% low, while Vo lies within 1.9% |
| Vc = 0 | threshold compensation is not modelled |

## The two sets

Over -20 to -5 dBm for N = 8 (nfet_01v8_lvt, tt, lossless match) the peak overdrive of the low-power answer rises from -12 to 258 mV, so the band of ±152 mV covers -20 to -7 dBm into 300 kΩ and -20 to -10 dBm into 1 MΩ, and the high-power set holds above. With both laws on one fit the two sets differ in Vo by at most 3.3% over these points (300 kΩ at -20 dBm, inside the band) and by at most 0.6% outside it. A tool with an inverted regime test therefore moves Vo by a few percent at these points, far less than the 15% of the model_vo row, and the agree bench no longer catches regime_swap (doc/agree.md, Fault). The table at the end of this page gives every point.

## Paper's cases

Both devices at tt, W = 10 um in the fingers of the parameter file at the minimum length, stage form, lossless match so that Pin is the available power. These are model figures only. They are not pass marks, and the proof against ngspice is the agree bench and the study of the paper's cases (doc/study.md). The tables are printed by `tclsh study/model_cases.tcl`, run on 2026-12-24 on the working tree of the native-law landing, before its commit, in 137 s beside other runs. Against the device-law landing the nfet_01v8_lvt rows moved by less than 0.5% in Vo at 81 of 96 points. They moved by 0.5 to 6.5% at N = 4 from -13 dBm into 1 MΩ and from -7 dBm into 300 kΩ, and by 0.5 to 1.5% at N = 8 and 12 into 1 MΩ from -7 dBm, at reverse voltages of 2.8 V and more, where the reverse branch, now taken at each device's source level at each instant rather than at VSS, returns a different charge; the low-power set did not move. Every nfet_03v3_nvt row is on the native law and takes the high-power set, with the low-power set withheld. Its Vo lies within 2% of ngspice at the points of the nvt schematic run (doc/agree.md, Native chains), which backs these rows at N = 4 and 8, while its Rin and Cin lie below ngspice's (Limits of the model).

### nfet_01v8_lvt, tt, L = 0.15 um

| N | RL (kOhm) | Pav (dBm) | Va (V) | Vo (V) | regime | Rin (kOhm) | Cin (fF) | PCE (%) |
|---|---|---|---|---|---|---|---|---|
| 4 | 300 | -20 | 0.852 | 0.903 | high (boundary) | 36.3 | 29.1 | 27.2 |
| 4 | 300 | -19 | 0.907 | 1.066 | high (boundary) | 32.7 | 28.8 | 30.1 |
| 4 | 300 | -18 | 0.969 | 1.254 | high (boundary) | 29.7 | 28.3 | 33.1 |
| 4 | 300 | -17 | 1.040 | 1.470 | high (boundary) | 27.1 | 27.9 | 36.1 |
| 4 | 300 | -16 | 1.118 | 1.719 | high (boundary) | 24.9 | 27.4 | 39.2 |
| 4 | 300 | -15 | 1.206 | 2.004 | high (boundary) | 23 | 27.0 | 42.3 |
| 4 | 300 | -14 | 1.304 | 2.330 | high (boundary) | 21.4 | 26.7 | 45.5 |
| 4 | 300 | -13 | 1.414 | 2.703 | high (boundary) | 20 | 26.3 | 48.6 |
| 4 | 300 | -12 | 1.537 | 3.126 | high (boundary) | 18.7 | 25.8 | 51.6 |
| 4 | 300 | -11 | 1.676 | 3.610 | high (boundary) | 17.7 | 25.4 | 54.7 |
| 4 | 300 | -10 | 1.830 | 4.155 | high (boundary) | 16.7 | 25.0 | 57.6 |
| 4 | 300 | -9 | 2.005 | 4.778 | high (boundary) | 16 | 24.6 | 60.5 |
| 4 | 300 | -8 | 2.198 | 5.475 | high | 15.2 | 24.2 | 63.1 |
| 4 | 300 | -7 | 2.395 | 6.186 | high | 14.4 | 23.9 | 63.9 |
| 4 | 300 | -6 | 2.630 | 7.036 | high | 13.8 | 23.5 | 65.7 |
| 4 | 300 | -5 | 2.891 | 7.983 | high | 13.2 | 23.2 | 67.2 |
| 4 | 1000 | -20 | 1.189 | 2.139 | high (boundary) | 70.7 | 25.9 | 45.8 |
| 4 | 1000 | -19 | 1.289 | 2.480 | high (boundary) | 66 | 25.4 | 48.9 |
| 4 | 1000 | -18 | 1.401 | 2.870 | high (boundary) | 62 | 25.0 | 52.0 |
| 4 | 1000 | -17 | 1.526 | 3.311 | high (boundary) | 58.4 | 24.6 | 55.0 |
| 4 | 1000 | -16 | 1.667 | 3.818 | high (boundary) | 55.3 | 24.3 | 58.0 |
| 4 | 1000 | -15 | 1.823 | 4.386 | high (boundary) | 52.6 | 24.1 | 60.8 |
| 4 | 1000 | -14 | 2.000 | 5.036 | high (boundary) | 50.2 | 23.7 | 63.7 |
| 4 | 1000 | -13 | 2.190 | 5.741 | high (boundary) | 47.8 | 23.4 | 65.8 |
| 4 | 1000 | -12 | 2.385 | 6.470 | high (boundary) | 45.1 | 23.1 | 66.4 |
| 4 | 1000 | -11 | 2.623 | 7.359 | high (boundary) | 43.3 | 22.9 | 68.2 |
| 4 | 1000 | -10 | 2.869 | 8.279 | high | 41.1 | 22.6 | 68.5 |
| 4 | 1000 | -9 | 3.258 | 9.743 | high | 42.2 | 22.3 | 75.4 |
| 4 | 1000 | -8 | 3.628 | 11.008 | high | 41.5 | 22.2 | 76.5 |
| 4 | 1000 | -7 | 4.027 | 12.496 | high | 40.6 | 21.9 | 78.3 |
| 4 | 1000 | -6 | 4.474 | 14.164 | high | 39.9 | 21.7 | 79.9 |
| 4 | 1000 | -5 | 4.978 | 16.038 | high | 39.2 | 21.5 | 81.3 |
| 8 | 300 | -20 | 0.665 | 0.582 | high (boundary) | 22.1 | 59.3 | 11.3 |
| 8 | 300 | -19 | 0.694 | 0.700 | high (boundary) | 19.1 | 59.0 | 13.0 |
| 8 | 300 | -18 | 0.727 | 0.841 | high (boundary) | 16.7 | 58.4 | 14.9 |
| 8 | 300 | -17 | 0.764 | 1.006 | high (boundary) | 14.6 | 57.7 | 16.9 |
| 8 | 300 | -16 | 0.805 | 1.201 | high (boundary) | 12.9 | 56.8 | 19.2 |
| 8 | 300 | -15 | 0.851 | 1.429 | high (boundary) | 11.4 | 55.9 | 21.5 |
| 8 | 300 | -14 | 0.902 | 1.696 | high (boundary) | 10.2 | 55.2 | 24.1 |
| 8 | 300 | -13 | 0.959 | 2.006 | high (boundary) | 9.18 | 54.7 | 26.8 |
| 8 | 300 | -12 | 1.023 | 2.367 | high (boundary) | 8.29 | 54.0 | 29.6 |
| 8 | 300 | -11 | 1.093 | 2.784 | high (boundary) | 7.53 | 53.4 | 32.5 |
| 8 | 300 | -10 | 1.173 | 3.266 | high (boundary) | 6.88 | 52.6 | 35.6 |
| 8 | 300 | -9 | 1.261 | 3.821 | high (boundary) | 6.32 | 51.9 | 38.7 |
| 8 | 300 | -8 | 1.360 | 4.458 | high (boundary) | 5.83 | 51.1 | 41.8 |
| 8 | 300 | -7 | 1.471 | 5.187 | high (boundary) | 5.42 | 50.4 | 44.9 |
| 8 | 300 | -6 | 1.595 | 6.017 | high | 5.07 | 49.8 | 48.0 |
| 8 | 300 | -5 | 1.736 | 6.964 | high | 4.77 | 49.3 | 51.1 |
| 8 | 1000 | -20 | 0.822 | 1.558 | high (boundary) | 33.8 | 52.7 | 24.3 |
| 8 | 1000 | -19 | 0.874 | 1.842 | high (boundary) | 30.3 | 52.0 | 27.0 |
| 8 | 1000 | -18 | 0.932 | 2.173 | high (boundary) | 27.4 | 51.6 | 29.8 |
| 8 | 1000 | -17 | 0.997 | 2.555 | high (boundary) | 24.9 | 50.9 | 32.7 |
| 8 | 1000 | -16 | 1.068 | 2.998 | high (boundary) | 22.7 | 50.1 | 35.8 |
| 8 | 1000 | -15 | 1.148 | 3.509 | high (boundary) | 20.9 | 49.5 | 38.9 |
| 8 | 1000 | -14 | 1.238 | 4.095 | high (boundary) | 19.2 | 49.1 | 42.1 |
| 8 | 1000 | -13 | 1.337 | 4.769 | high (boundary) | 17.8 | 48.5 | 45.4 |
| 8 | 1000 | -12 | 1.449 | 5.540 | high (boundary) | 16.6 | 48.1 | 48.7 |
| 8 | 1000 | -11 | 1.573 | 6.419 | high (boundary) | 15.6 | 47.7 | 51.9 |
| 8 | 1000 | -10 | 1.714 | 7.421 | high (boundary) | 14.7 | 47.2 | 55.1 |
| 8 | 1000 | -9 | 1.872 | 8.552 | high | 13.9 | 46.8 | 58.1 |
| 8 | 1000 | -8 | 2.050 | 9.822 | high | 13.3 | 46.4 | 60.9 |
| 8 | 1000 | -7 | 2.252 | 11.167 | high | 12.7 | 46.2 | 62.5 |
| 8 | 1000 | -6 | 2.471 | 12.709 | high | 12.2 | 45.8 | 64.3 |
| 8 | 1000 | -5 | 2.734 | 14.422 | high | 11.8 | 45.7 | 65.8 |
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
| 12 | 300 | -9 | 1.024 | 3.149 | high (boundary) | 4.16 | 79.7 | 26.2 |
| 12 | 300 | -8 | 1.091 | 3.718 | high (boundary) | 3.75 | 78.6 | 29.1 |
| 12 | 300 | -7 | 1.166 | 4.379 | high (boundary) | 3.4 | 77.6 | 32.0 |
| 12 | 300 | -6 | 1.249 | 5.142 | high (boundary) | 3.11 | 76.7 | 35.1 |
| 12 | 300 | -5 | 1.343 | 6.020 | high | 2.85 | 75.9 | 38.2 |
| 12 | 1000 | -20 | 0.707 | 1.211 | high (boundary) | 25 | 81.1 | 14.7 |
| 12 | 1000 | -19 | 0.744 | 1.449 | high (boundary) | 22 | 79.4 | 16.7 |
| 12 | 1000 | -18 | 0.784 | 1.728 | high (boundary) | 19.4 | 77.8 | 18.8 |
| 12 | 1000 | -17 | 0.829 | 2.056 | high (boundary) | 17.2 | 77.2 | 21.2 |
| 12 | 1000 | -16 | 0.878 | 2.441 | high (boundary) | 15.3 | 76.3 | 23.7 |
| 12 | 1000 | -15 | 0.933 | 2.890 | high (boundary) | 13.8 | 75.2 | 26.4 |
| 12 | 1000 | -14 | 0.993 | 3.414 | high (boundary) | 12.4 | 74.5 | 29.3 |
| 12 | 1000 | -13 | 1.061 | 4.023 | high (boundary) | 11.2 | 73.9 | 32.3 |
| 12 | 1000 | -12 | 1.135 | 4.730 | high (boundary) | 10.2 | 73.3 | 35.5 |
| 12 | 1000 | -11 | 1.219 | 5.546 | high (boundary) | 9.35 | 72.6 | 38.7 |
| 12 | 1000 | -10 | 1.312 | 6.486 | high (boundary) | 8.61 | 72.0 | 42.1 |
| 12 | 1000 | -9 | 1.417 | 7.562 | high (boundary) | 7.98 | 71.5 | 45.4 |
| 12 | 1000 | -8 | 1.536 | 8.786 | high | 7.44 | 71.0 | 48.7 |
| 12 | 1000 | -7 | 1.670 | 10.159 | high | 6.99 | 70.6 | 51.7 |
| 12 | 1000 | -6 | 1.827 | 11.678 | high | 6.64 | 70.4 | 54.3 |
| 12 | 1000 | -5 | 2.009 | 13.380 | high | 6.38 | 70.2 | 56.6 |

### nfet_03v3_nvt, tt, L = 0.5 um

| N | RL (kOhm) | Pav (dBm) | Va (V) | Vo (V) | regime | Rin (kOhm) | Cin (fF) | PCE (%) |
|---|---|---|---|---|---|---|---|---|
| 4 | 300 | -20 | 0.083 | 0.056 | high | 0.34 | 58.9 | 0.1 |
| 4 | 300 | -19 | 0.094 | 0.071 | high | 0.349 | 58.9 | 0.1 |
| 4 | 300 | -18 | 0.107 | 0.091 | high | 0.36 | 58.8 | 0.2 |
| 4 | 300 | -17 | 0.122 | 0.117 | high | 0.374 | 58.7 | 0.2 |
| 4 | 300 | -16 | 0.140 | 0.150 | high | 0.392 | 57.9 | 0.3 |
| 4 | 300 | -15 | 0.162 | 0.192 | high | 0.413 | 52.3 | 0.4 |
| 4 | 300 | -14 | 0.187 | 0.244 | high | 0.437 | 49.4 | 0.5 |
| 4 | 300 | -13 | 0.216 | 0.309 | high | 0.464 | 47.2 | 0.6 |
| 4 | 300 | -12 | 0.250 | 0.387 | high | 0.494 | 45.3 | 0.8 |
| 4 | 300 | -11 | 0.289 | 0.481 | high | 0.527 | 43.7 | 1.0 |
| 4 | 300 | -10 | 0.335 | 0.594 | high | 0.562 | 42.3 | 1.2 |
| 4 | 300 | -9 | 0.388 | 0.727 | high | 0.598 | 41.0 | 1.4 |
| 4 | 300 | -8 | 0.449 | 0.883 | high | 0.636 | 39.8 | 1.6 |
| 4 | 300 | -7 | 0.519 | 1.065 | high | 0.674 | 38.7 | 1.9 |
| 4 | 300 | -6 | 0.599 | 1.277 | high | 0.714 | 37.7 | 2.2 |
| 4 | 300 | -5 | 0.690 | 1.521 | high | 0.753 | 36.8 | 2.4 |
| 4 | 1000 | -20 | 0.083 | 0.056 | high | 0.341 | 58.9 | 0.0 |
| 4 | 1000 | -19 | 0.094 | 0.072 | high | 0.35 | 58.9 | 0.0 |
| 4 | 1000 | -18 | 0.107 | 0.092 | high | 0.361 | 58.8 | 0.1 |
| 4 | 1000 | -17 | 0.122 | 0.119 | high | 0.376 | 58.7 | 0.1 |
| 4 | 1000 | -16 | 0.141 | 0.153 | high | 0.394 | 57.6 | 0.1 |
| 4 | 1000 | -15 | 0.162 | 0.196 | high | 0.416 | 52.1 | 0.1 |
| 4 | 1000 | -14 | 0.187 | 0.250 | high | 0.441 | 49.2 | 0.2 |
| 4 | 1000 | -13 | 0.217 | 0.316 | high | 0.469 | 47.0 | 0.2 |
| 4 | 1000 | -12 | 0.251 | 0.397 | high | 0.501 | 45.2 | 0.2 |
| 4 | 1000 | -11 | 0.292 | 0.494 | high | 0.535 | 43.6 | 0.3 |
| 4 | 1000 | -10 | 0.338 | 0.611 | high | 0.572 | 42.1 | 0.4 |
| 4 | 1000 | -9 | 0.392 | 0.749 | high | 0.611 | 40.8 | 0.4 |
| 4 | 1000 | -8 | 0.454 | 0.912 | high | 0.651 | 39.6 | 0.5 |
| 4 | 1000 | -7 | 0.526 | 1.102 | high | 0.693 | 38.5 | 0.6 |
| 4 | 1000 | -6 | 0.608 | 1.324 | high | 0.736 | 37.5 | 0.7 |
| 4 | 1000 | -5 | 0.702 | 1.580 | high | 0.779 | 36.5 | 0.8 |
| 8 | 300 | -20 | 0.057 | 0.055 | high | 0.165 | 117.9 | 0.1 |
| 8 | 300 | -19 | 0.065 | 0.070 | high | 0.167 | 117.8 | 0.1 |
| 8 | 300 | -18 | 0.073 | 0.088 | high | 0.17 | 117.7 | 0.2 |
| 8 | 300 | -17 | 0.083 | 0.113 | high | 0.174 | 117.5 | 0.2 |
| 8 | 300 | -16 | 0.095 | 0.146 | high | 0.18 | 117.3 | 0.3 |
| 8 | 300 | -15 | 0.109 | 0.189 | high | 0.187 | 117.0 | 0.4 |
| 8 | 300 | -14 | 0.125 | 0.247 | high | 0.197 | 116.7 | 0.5 |
| 8 | 300 | -13 | 0.145 | 0.323 | high | 0.21 | 108.8 | 0.7 |
| 8 | 300 | -12 | 0.169 | 0.424 | high | 0.227 | 99.7 | 0.9 |
| 8 | 300 | -11 | 0.198 | 0.552 | high | 0.247 | 94.0 | 1.3 |
| 8 | 300 | -10 | 0.233 | 0.716 | high | 0.272 | 89.4 | 1.7 |
| 8 | 300 | -9 | 0.275 | 0.920 | high | 0.3 | 85.3 | 2.2 |
| 8 | 300 | -8 | 0.324 | 1.171 | high | 0.331 | 81.7 | 2.9 |
| 8 | 300 | -7 | 0.383 | 1.477 | high | 0.367 | 78.5 | 3.6 |
| 8 | 300 | -6 | 0.452 | 1.847 | high | 0.407 | 75.5 | 4.5 |
| 8 | 300 | -5 | 0.534 | 2.292 | high | 0.451 | 72.8 | 5.5 |
| 8 | 1000 | -20 | 0.057 | 0.056 | high | 0.165 | 117.9 | 0.0 |
| 8 | 1000 | -19 | 0.065 | 0.071 | high | 0.167 | 117.8 | 0.0 |
| 8 | 1000 | -18 | 0.074 | 0.091 | high | 0.17 | 117.6 | 0.1 |
| 8 | 1000 | -17 | 0.084 | 0.117 | high | 0.175 | 117.5 | 0.1 |
| 8 | 1000 | -16 | 0.095 | 0.150 | high | 0.181 | 117.3 | 0.1 |
| 8 | 1000 | -15 | 0.109 | 0.196 | high | 0.189 | 117.0 | 0.1 |
| 8 | 1000 | -14 | 0.126 | 0.257 | high | 0.2 | 116.7 | 0.2 |
| 8 | 1000 | -13 | 0.146 | 0.338 | high | 0.214 | 107.3 | 0.2 |
| 8 | 1000 | -12 | 0.171 | 0.445 | high | 0.232 | 98.8 | 0.3 |
| 8 | 1000 | -11 | 0.201 | 0.584 | high | 0.255 | 93.1 | 0.4 |
| 8 | 1000 | -10 | 0.238 | 0.763 | high | 0.282 | 88.4 | 0.6 |
| 8 | 1000 | -9 | 0.281 | 0.988 | high | 0.315 | 84.3 | 0.8 |
| 8 | 1000 | -8 | 0.334 | 1.270 | high | 0.352 | 80.6 | 1.0 |
| 8 | 1000 | -7 | 0.397 | 1.617 | high | 0.396 | 77.2 | 1.3 |
| 8 | 1000 | -6 | 0.473 | 2.043 | high | 0.445 | 74.1 | 1.7 |
| 8 | 1000 | -5 | 0.560 | 2.539 | high | 0.495 | 71.3 | 2.0 |
| 12 | 300 | -20 | 0.047 | 0.055 | high | 0.109 | 176.9 | 0.1 |
| 12 | 300 | -19 | 0.053 | 0.069 | high | 0.11 | 176.7 | 0.1 |
| 12 | 300 | -18 | 0.059 | 0.087 | high | 0.111 | 176.5 | 0.2 |
| 12 | 300 | -17 | 0.067 | 0.111 | high | 0.113 | 176.3 | 0.2 |
| 12 | 300 | -16 | 0.076 | 0.142 | high | 0.116 | 176.0 | 0.3 |
| 12 | 300 | -15 | 0.087 | 0.184 | high | 0.12 | 175.6 | 0.4 |
| 12 | 300 | -14 | 0.100 | 0.240 | high | 0.125 | 175.1 | 0.5 |
| 12 | 300 | -13 | 0.115 | 0.317 | high | 0.132 | 174.5 | 0.7 |
| 12 | 300 | -12 | 0.134 | 0.423 | high | 0.142 | 167.5 | 0.9 |
| 12 | 300 | -11 | 0.157 | 0.568 | high | 0.156 | 151.0 | 1.4 |
| 12 | 300 | -10 | 0.187 | 0.761 | high | 0.174 | 140.6 | 1.9 |
| 12 | 300 | -9 | 0.222 | 1.014 | high | 0.196 | 132.3 | 2.7 |
| 12 | 300 | -8 | 0.266 | 1.339 | high | 0.224 | 125.2 | 3.8 |
| 12 | 300 | -7 | 0.320 | 1.745 | high | 0.256 | 119.0 | 5.1 |
| 12 | 300 | -6 | 0.384 | 2.243 | high | 0.293 | 113.5 | 6.7 |
| 12 | 300 | -5 | 0.460 | 2.841 | high | 0.335 | 108.6 | 8.5 |
| 12 | 1000 | -20 | 0.047 | 0.057 | high | 0.109 | 176.8 | 0.0 |
| 12 | 1000 | -19 | 0.053 | 0.072 | high | 0.11 | 176.7 | 0.0 |
| 12 | 1000 | -18 | 0.060 | 0.091 | high | 0.112 | 176.5 | 0.1 |
| 12 | 1000 | -17 | 0.067 | 0.116 | high | 0.114 | 176.2 | 0.1 |
| 12 | 1000 | -16 | 0.077 | 0.149 | high | 0.117 | 175.9 | 0.1 |
| 12 | 1000 | -15 | 0.087 | 0.193 | high | 0.121 | 175.5 | 0.1 |
| 12 | 1000 | -14 | 0.100 | 0.253 | high | 0.126 | 175.0 | 0.2 |
| 12 | 1000 | -13 | 0.116 | 0.337 | high | 0.135 | 174.4 | 0.2 |
| 12 | 1000 | -12 | 0.136 | 0.454 | high | 0.146 | 164.7 | 0.3 |
| 12 | 1000 | -11 | 0.161 | 0.617 | high | 0.162 | 148.5 | 0.5 |
| 12 | 1000 | -10 | 0.192 | 0.840 | high | 0.184 | 138.0 | 0.7 |
| 12 | 1000 | -9 | 0.231 | 1.141 | high | 0.212 | 129.5 | 1.0 |
| 12 | 1000 | -8 | 0.281 | 1.538 | high | 0.249 | 122.0 | 1.5 |
| 12 | 1000 | -7 | 0.342 | 2.052 | high | 0.294 | 115.2 | 2.1 |
| 12 | 1000 | -6 | 0.416 | 2.681 | high | 0.345 | 109.4 | 2.9 |
| 12 | 1000 | -5 | 0.512 | 3.530 | high | 0.414 | 103.6 | 3.9 |

### The two sets, nfet_01v8_lvt, N = 8

| RL (kOhm) | Pav (dBm) | peak overdrive (mV) | band | low-power Vo (V) | high-power Vo (V) | difference (%) |
|---|---|---|---|---|---|---|
| 300 | -20 | -6.1 | inside | 0.563 | 0.582 | 3.3 |
| 300 | -19 | 1.5 | inside | 0.68 | 0.7 | 3.0 |
| 300 | -18 | 9.0 | inside | 0.819 | 0.841 | 2.6 |
| 300 | -17 | 16.4 | inside | 0.984 | 1.006 | 2.3 |
| 300 | -16 | 23.5 | inside | 1.178 | 1.201 | 2.0 |
| 300 | -15 | 30.5 | inside | 1.406 | 1.429 | 1.7 |
| 300 | -14 | 37.2 | inside | 1.673 | 1.696 | 1.4 |
| 300 | -13 | 44.2 | inside | 1.984 | 2.006 | 1.1 |
| 300 | -12 | 53.1 | inside | 2.346 | 2.367 | 0.9 |
| 300 | -11 | 65.8 | inside | 2.765 | 2.784 | 0.7 |
| 300 | -10 | 80.9 | inside | 3.249 | 3.266 | 0.5 |
| 300 | -9 | 99.0 | inside | 3.807 | 3.821 | 0.4 |
| 300 | -8 | 120.0 | inside | 4.449 | 4.458 | 0.2 |
| 300 | -7 | 143.6 | inside | 5.185 | 5.187 | 0.0 |
| 300 | -6 | 166.8 | outside | 6.03 | 6.017 | 0.2 |
| 300 | -5 | 194.2 | outside | 6.999 | 6.964 | 0.5 |
| 1000 | -20 | -11.7 | inside | 1.523 | 1.558 | 2.3 |
| 1000 | -19 | -4.7 | inside | 1.806 | 1.842 | 2.0 |
| 1000 | -18 | 2.2 | inside | 2.135 | 2.173 | 1.8 |
| 1000 | -17 | 9.0 | inside | 2.517 | 2.555 | 1.5 |
| 1000 | -16 | 19.4 | inside | 2.959 | 2.998 | 1.3 |
| 1000 | -15 | 31.4 | inside | 3.469 | 3.509 | 1.2 |
| 1000 | -14 | 45.7 | inside | 4.056 | 4.095 | 1.0 |
| 1000 | -13 | 60.8 | inside | 4.732 | 4.769 | 0.8 |
| 1000 | -12 | 75.6 | inside | 5.509 | 5.54 | 0.6 |
| 1000 | -11 | 90.0 | inside | 6.401 | 6.419 | 0.3 |
| 1000 | -10 | 116.9 | inside | 7.42 | 7.421 | 0.0 |
| 1000 | -9 | 176.7 | outside | 8.568 | 8.552 | 0.2 |
| 1000 | -8 | 258.3 | outside | 9.848 | 9.822 | 0.3 |
| 1000 | -7 | 251.8 | outside | 11.103 | 11.167 | 0.6 |
| 1000 | -6 | 252.3 | outside | 12.716 | 12.709 | 0.1 |
| 1000 | -5 | 241.9 | outside | 14.467 | 14.422 | 0.3 |

Largest difference outside the band: 0.6% (1000 kOhm at -7 dBm).
