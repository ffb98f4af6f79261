# Agree bench

The agree bench (bench/agree.tcl) proves the model against ngspice on the extracted copump_n8. It runs under signoff as a command bench at the typical corner, on $SIGNOFF_NETLIST with its extracted capacitance, and compares the tool's Vo, Va and Rin with the operating-point engine (doc/bench.md) at the paper's powers and loads. Its largest Vo error is the figure of the model_vo row.

## Points

The points are RL = 300 kΩ and 1 MΩ at -20 to -5 dBm in 2.5 dB steps, 14 in all, for the drawn chain (N = 8, nfet_01v8_lvt, W = 10 um in four fingers, L = 0.15 um). Q, f and Rs come from the locked limits, and the bench prints them with its figures. Each point is taken as follows.

1. The tool's parameters come from `copump characterise` run on $SIGNOFF_HEADER, so the tool and ngspice see the same models, temperature and seed.
2. L1 is the tool's optimum lossy match at the locked Q (`copump match -q`), with -parasitics $SIGNOFF_NETLIST.
3. The engine tunes C1 at that L1 from the tool's C1 and settles the chain, seeded by the match's node levels.
4. The tool's prediction is `copump solve` behind the same L1, the tuned C1 and Q, with the same parasitics.
5. The Vo error is |Vo_tool − Vo_sim| / Vo_sim, and likewise for Va and Rin.

Because each point uses the tuned C1 on both sides, an error of the tool's capacitance does not detune the point and so neither hides nor fakes an error of the rectifier. A point at which the tool gives no match or no solve counts as Vo_tool = 0, an error of 100%, and as not settled, and its reason is named in the point table. So does a point that did not settle or whose tuned C1 left its window, whose error is still taken from its last record. The bench exits non-zero only when ngspice fails or an input is missing ($SIGNOFF_NETLIST, $SIGNOFF_HEADER or the kit's models in it).

| figure | rows that hold it | meaning |
|---|---|---|
| vo_error_pct | model_vo, at most 15% (locked) | largest Vo error over the points |
| va_error_pct, rin_error_pct | printed, not gated | largest Va and Rin errors |
| settled_min | agree_settled, at least 1 | 0 when any point did not settle, left its C1 window or had no answer from the tool |
| recheck_vo_pct, recheck_rin_pct | agree_recheck_vo at most 0.5%, agree_recheck_rin at most 2% | the first settled point settled again from every seed 20% high |
| drift_pct | agree_drift, at most 0.5% | change of Vo of the same point over 20 µs |
| pN_vo_error_pct, pN_settled | printed | each point's error and settled flag |
| coil_q, f_rf, rs_ohm | printed | the conditions used |

The project's own rows agree_settled, agree_recheck_vo, agree_recheck_rin and agree_drift are [[spec]] entries of signoff/rectifier.toml, at the typical corner only, as model_vo is. The point table, with the tool's and ngspice's Va, Vo, Rin and Cin, the regime, the device voltages and the count of devices whose source lies outside the fitted body-effect range of the parameter file, is written to points.md in the run folder.

## Results

From the clean-clone run of .ci/run at commit 300d7ff on 2026-12-24 (`signoff run signoff/rectifier.toml`), the agree bench at tt on the extracted copump_n8 that the run's pex wrote. Q 50, f 915 MHz and Rs 50 Ω, from the locked limits.

| figure | value | row |
|---|---|---|
| vo_error_pct | 11.01% at -20 dBm into 300 kΩ | model_vo, at most 15%: met |
| va_error_pct | 5.30% at -17.5 dBm into 300 kΩ | printed |
| rin_error_pct | 16.84% at -20 dBm into 300 kΩ | printed |
| settled_min | 1 | agree_settled: met |
| recheck_vo_pct, recheck_rin_pct | 0.013%, 0.0072% | agree_recheck_vo and agree_recheck_rin: met |
| drift_pct | 0.086% | agree_drift: met |

| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 start (fF) | C1 tuned (fF) | settled | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | largest Vgb (V) | largest Vsb (V) | over rating | Vsb outside fit | reverse outside table | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1 | 300 | -20 | 85.83 | 164.7 | 161.8 | 1 | high* | 0.5497 | 0.5744 | 0.2372 | 0.2137 | 11.01 | 44.80 | 53.87 | 188.5 | 191.2 | 0.641 | 0.784 | 0.784 | 0 | 0 | 0 |  |
| p2 | 300 | -17.5 | 79.00 | 198.7 | 195.2 | 1 | high* | 0.6273 | 0.6624 | 0.5229 | 0.4761 | 9.83 | 23.27 | 27.91 | 185.4 | 188.5 | 0.775 | 1.106 | 1.106 | 0 | 0 | 0 |  |
| p3 | 300 | -15 | 73.15 | 233.1 | 229.7 | 1 | high* | 0.7305 | 0.7694 | 0.9652 | 0.8959 | 7.74 | 14.71 | 17.20 | 182.1 | 185.1 | 0.951 | 1.584 | 1.584 | 0 | 0 | 0 |  |
| p4 | 300 | -12.5 | 68.20 | 267.2 | 263.9 | 1 | high | 0.8659 | 0.9061 | 1.6230 | 1.5356 | 5.69 | 10.38 | 11.80 | 178.7 | 181.6 | 1.185 | 2.281 | 2.281 | 1 | 0 | 0 |  |
| p5 | 300 | -10 | 63.64 | 300.4 | 299.8 | 1 | high | 1.0427 | 1.0833 | 2.5845 | 2.4767 | 4.35 | 7.86 | 8.73 | 178.2 | 178.4 | 1.495 | 3.274 | 3.274 | 1 | 0 | 0 |  |
| p6 | 300 | -7.5 | 59.89 | 332.3 | 333.1 | 1 | high | 1.2709 | 1.3162 | 3.9620 | 3.8378 | 3.24 | 6.25 | 6.86 | 177.1 | 175.7 | 1.908 | 4.682 | 4.682 | 1 | 0 | 0 |  |
| p7 | 300 | -5 | 56.78 | 362.7 | 364.0 | 1 | high | 1.5666 | 1.6236 | 5.9274 | 5.7567 | 2.97 | 5.14 | 5.65 | 175.5 | 173.5 | 2.458 | 6.649 | 6.649 | 1 | 0 | 0 |  |
| p8 | 1000 | -20 | 91.16 | 147.3 | 144.9 | 1 | high* | 0.6009 | 0.6183 | 0.5440 | 0.5034 | 8.07 | 70.96 | 81.33 | 185.2 | 187.4 | 0.738 | 1.088 | 1.088 | 0 | 0 | 0 |  |
| p9 | 1000 | -17.5 | 87.25 | 166.5 | 164.3 | 1 | high* | 0.7270 | 0.7527 | 1.1528 | 1.0616 | 8.59 | 40.58 | 46.99 | 181.0 | 183.0 | 0.965 | 1.715 | 1.715 | 0 | 0 | 0 |  |
| p10 | 1000 | -15 | 83.77 | 184.9 | 183.1 | 1 | high* | 0.8906 | 0.9216 | 2.0531 | 1.9183 | 7.03 | 27.94 | 31.77 | 177.2 | 178.7 | 1.263 | 2.632 | 2.632 | 1 | 0 | 0 |  |
| p11 | 1000 | -12.5 | 80.70 | 202.2 | 201.0 | 1 | high* | 1.1024 | 1.1381 | 3.3571 | 3.1788 | 5.61 | 21.15 | 23.64 | 173.8 | 174.8 | 1.656 | 3.942 | 3.942 | 1 | 0 | 0 |  |
| p12 | 1000 | -10 | 77.96 | 218.6 | 217.9 | 1 | high | 1.3763 | 1.4194 | 5.2226 | 4.9847 | 4.77 | 16.97 | 18.77 | 170.8 | 171.4 | 2.175 | 5.781 | 5.781 | 1 | 0 | 0 |  |
| p13 | 1000 | -7.5 | 74.96 | 234.3 | 236.5 | 1 | high | 1.7269 | 1.7887 | 7.8298 | 7.5006 | 4.39 | 14.20 | 15.70 | 171.0 | 168.5 | 2.863 | 8.329 | 8.329 | 1 | 0 | 0 |  |
| p14 | 1000 | -5 | 72.66 | 248.3 | 251.9 | 1 | high | 2.1855 | 2.2668 | 11.4678 | 10.7790 | 6.39 | 12.26 | 13.47 | 170.0 | 166.1 | 3.761 | 11.702 | 11.702 | 1 | 1 | 0 |  |

The tool's Vo lies above ngspice at every point, by 3.0 to 11.0%, most at the lowest powers, which lie inside the boundary band of the regime rule (marked *). Its Rin lies 9 to 17% below ngspice, so at a given Va the model draws more power than the extracted chain. Its Cin, with the extracted network, lies within 2.3% of the measured Cin at every point, and the C1 that the engine tunes lies within 0.98 to 1.014 times the tool's own C1. At 9 of the 14 points the gate of the top device rises more than 1.8 V above the body (over rating), and at -5 dBm into 1 MΩ the top device's source reaches 11.7 V, beyond the 11 V of the body-effect fit, which the point table flags. No device's peak reverse voltage passes the 5 V of the characterised reverse branch at any point. The run took 302 s in signoff's spec check, with 266 transients: 51.5 s of Jacobians, 44.9 s of settling, 33.7 s of measurement and 115.9 s for the recheck, after the characterisation on the header.

## Attempts on model_vo

| attempt | change | vo_error_pct | run |
|---|---|---|---|
| 1 | the boundary band returned the low-power answer | 30.35% at -20 dBm into 300 kΩ, every point settled | `tclsh bench/agree.tcl` outside signoff, on the extraction of the signoff run of commit 2e2f971, 2026-12-24 |
| 2 | the band returns the high-power answer | 20.25%, from -20 dBm into 1 MΩ, which did not settle in 8 steps on the Jacobian of the point before | the same, with the rule of doc/model.md, Regime |
| 3 | the Jacobian is built again where a step fails to halve the drift or an earlier point's Jacobian asks for more than a tenth of Vo | 11.01%, every point settled | `make signoff` on the working tree before commit 300d7ff, and the run above |

In the first attempt all seven boundary points lay 6.8 to 30.3% below ngspice, and the high-power set at the same points 5.5 to 9.3% above it, which led to the rule of the second (doc/model.md, Regime). The second attempt's figure came from a point that had not settled, not from the model.

## Fault

The fault regime_swap (tests/faults/regime_swap.patch, a deliberate test bug) inverts the regime test of the solver, so that every point below the band takes the high-power set and every other point the low-power set. Under it, signoff's faults check of the same run measured model_vo at 30.35%, and the fault is caught by spec:model_vo. The two sets differ by at most 10.8% outside the band with a lossless match (doc/model.md, The two sets), so the catch comes from the boundary points, where the low-power answer lies up to 30% below ngspice.

## Tests

tests/agree.test holds the choice of the largest error in both orders, a point that did not settle keeping its error, no answer counting as 100%, and a garbled error failing. It runs the bench on a flat test chain (tests/cases/flat_n8.spice, written by tests/cases/flat_n8.tcl with wiring capacitors of extracted size) and shows that a missing $SIGNOFF_NETLIST and a header without the kit's models end the bench with a message, that a point the tool cannot answer counts as 100% and the bench still prints its figures, and that at -14 dBm into 1 MΩ the tool's Cin with parasitics meets the measured Cin within 10% while without the RF net's wiring capacitors it does not (DR8).
