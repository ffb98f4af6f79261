# Agree bench

The agree bench (bench/agree.tcl) proves the model against ngspice on the extracted copump_n8. It runs under signoff as a command bench at tt, ss_cold and ff_hot, on $SIGNOFF_NETLIST with its extracted capacitance, and compares the tool's Vo, Va and Rin with the operating-point engine (doc/bench.md) at the paper's powers and loads. Its largest Vo error is the figure of the specification's model_vo row at tt and of the project's model_vo_corners row at ss_cold and ff_hot, because copump choose takes its margins from the tool at all three corners.

## Points

The points are RL = 300 kΩ and 1 MΩ at -20 to -5 dBm in 2.5 dB steps, 14 in all, for the drawn chain (N = 8, nfet_01v8_lvt, W = 10 um in four fingers, L = 0.15 um). Q, f and Rs come from the locked limits, and the bench prints them with its figures. Each point is taken as follows.

1. The tool's parameters come from `copump characterise` run on $SIGNOFF_HEADER, so the tool and ngspice see the same models, temperature and seed.
2. L1 is the tool's optimum lossy match at the locked Q (`copump match -q`), with -parasitics $SIGNOFF_NETLIST.
3. The engine tunes C1 at that L1 from the tool's C1 and settles the chain, seeded by the match's node levels.
4. The tool's prediction is `copump solve` behind the same L1, the tuned C1 and Q, with the same parasitics.
5. The Vo error is |Vo_tool − Vo_sim| / Vo_sim, and likewise for Va and Rin.

Because each point uses the tuned C1 on both sides, an error of the tool's capacitance does not detune the point and so neither hides nor fakes an error of the rectifier. A point at which the tool gives no match or no solve counts as Vo_tool = 0, an error of 100%, and as not settled, and its reason is named in the point table. So does a point that did not settle or whose tuned C1 left its window, whose error is still taken from its last record. The bench exits non-zero when ngspice fails or an input is missing ($SIGNOFF_NETLIST, $SIGNOFF_HEADER or the kit's models in it).

Every point runs in a worker process of its own, which takes steps 2 to 4 in its own run folder (p1, p2 and so on, in the bench's folder) with a fresh engine and its own ngspice process of one thread. No point starts from another point's Jacobian, so the figures do not depend on the number of workers or on the order in which they finish. At most one worker a core runs at once, which is one under signoff, unless -workers gives another count. A worker prints its point as name = value lines with every digit of each figure, and the bench reads them back and prints the points in their order. A worker that fails (an ngspice error or crash, or a record that is garbled or incomplete) fails its point only. That point's row is not settled, counts as an error of 100% and names the worker's reason, the bench prints every other point and the recheck, and it then exits non-zero. The time line on the standard error sums the engine times of the workers and of the recheck, and gives the bench's wall time beside the workers' summed time.

The recheck (doc/bench.md, Recheck) runs after the points in an engine of the bench's own. It starts from the tuned C1, admittance and settled seeds of the first point in point order whose engine settled. The corner is $SIGNOFF_CORNER (tt when it is not set), and it also selects the conditions of the limits. The 20 µs run is made at tt only, so at the other corners the bench prints recheck_vo_pct and recheck_rin_pct without drift_pct.

| figure | rows that hold it | meaning |
|---|---|---|
| vo_error_pct | model_vo, at most 15% (locked) | largest Vo error over the points |
| va_error_pct, rin_error_pct | printed, not gated | largest Va and Rin errors |
| settled_min | agree_settled, at least 1 | 0 when any point did not settle, left its C1 window or had no answer from the tool |
| recheck_vo_pct, recheck_rin_pct | agree_recheck_vo at most 0.5%, agree_recheck_rin at most 2% | the first settled point settled again from every seed 20% high |
| drift_pct | agree_drift, at most 0.5% | change of Vo of the same point over 20 µs, at tt only |
| pN_vo_error_pct, pN_settled | printed | each point's error and settled flag |
| coil_q, f_rf, rs_ohm | printed | the conditions used |

The project's own rows model_vo_corners, agree_settled, agree_recheck_vo, agree_recheck_rin and agree_drift are [[spec]] entries of signoff/rectifier.toml. model_vo_corners holds the Vo error to 15% at ss_cold and ff_hot, agree_settled and the two recheck rows hold at all three corners, and agree_drift at tt, where the one 20 µs long run of a CI run is made. The point table, with the tool's and ngspice's Va, Vo, Rin and Cin, the regime, the Vo of each of the tool's two sets behind the same section (the evidence of the regime rule, doc/model.md, Regime), the device voltages and the count of devices whose source lies outside the fitted body-effect range of the parameter file, is written to points.md in the run folder.

## Results

All three corners come from one clean-clone run of .ci/run at commit 9fcf7a7 on 2026-12-25, signoff's spec check, on the extracted copump_n8 that the run's pex wrote, with signoff's header at each corner and the tool's parameters characterised on it. The tool's laws are those of the native-law landing with the reverse branch to 7.5 V (doc/characterisation.md, Sweeps). Each point ran in a worker process of its own, and the recheck in the bench's own engine. Q 50, f 915 MHz and Rs 50 Ω, from the locked limits, at every corner.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| vo_error_pct | 2.169% at -17.5 dBm into 1 MΩ | 2.494% at -20 dBm into 300 kΩ | 2.725% at -20 dBm into 1 MΩ | model_vo, at most 15%, at tt; model_vo_corners, at most 15%, at ss_cold and ff_hot: met |
| Vo error, signed | -0.19 to +2.17% | -2.43 to +1.99% | -0.53 to +2.73% | |
| va_error_pct | 2.371% at -20 dBm into 300 kΩ | 2.38% at -20 dBm into 300 kΩ | 2.752% at -7.5 dBm into 1 MΩ | printed |
| rin_error_pct | 5.958% at -5 dBm into 300 kΩ | 5.543% at -5 dBm into 300 kΩ | 6.741% at -20 dBm into 300 kΩ | printed |
| Rin error, signed | -6.02 to -1.19% | -5.66 to +0.27% | -6.73 to +1.75% | |
| settled_min | 1 | 1 | 1 | agree_settled: met |
| recheck_vo_pct, recheck_rin_pct | 0.127%, 0.0366% | 0.0219%, 0.0092% | 0.106%, 0.043% | agree_recheck_vo and agree_recheck_rin: met |
| drift_pct | 0.0288% | not run | not run | agree_drift, at tt: met |

The signed errors are taken from the rounded point tables, and the largest errors from the bench's own figures, so the two can differ in the second decimal. Against the run of the native-law landing, in which every point shared one engine and the reverse branch stopped at 5.01 V, ngspice's Vo moved by at most 0.06% at every corner. The tool's moved by at most 0.06% at tt and ss_cold, and at ff_hot by 1.0% at -5 dBm into 1 MΩ (10.65 to 10.76 V, where the largest reverse |Vds| is 3.7 V), 0.28% at -5 dBm into 300 kΩ and 0.15% at -7.5 dBm into 1 MΩ, the three points of largest reverse voltage, where the reverse table changed most. model_vo fell from 2.18 to 2.169% at tt, and the ss_cold and ff_hot figures, then made outside CI, stand at 2.494 and 2.725% against 2.49 and 2.72%. The tool's Vo lies within 2.8% of ngspice at every point of the three corners, and its Rin from 6.7% below to 1.8% above it. Its Cin, with the extracted network, lies within -1.9 to +4.1% of the measured Cin, and the C1 that the engine tunes lies within 0.97 to 1.03 times the tool's own C1. The largest errors stand at the lowest powers, where the chain's devices conduct in weak and moderate inversion. At 5 of the 14 points of each corner (-7.5 and -5 dBm into 300 kΩ, -10 to -5 dBm into 1 MΩ) the largest reverse |Vds| passes the 1.8 V rating, up to 3.71 to 3.78 V at -5 dBm into 1 MΩ.

At every corner each point lies inside the regime band or above it, so the high-power set answers everywhere (marked * inside the band). At ss_cold the two points at -20 dBm lie 2.2 and 2.4 n'VT below zero peak overdrive. With the first band of ±2n'VT they took the low-power answer, 24.7 and 19.5% below ngspice, and inside the band of ±4n'VT they take the high-power answer, 2.5 and 1.0% below it (doc/model.md, Regime). The columns of the two sets show the low-power set up to 10% low at tt and up to 24.5% low at ss_cold at the lowest powers, and within 3% of ngspice at ff_hot.

### tt

| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 tuned (fF) | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Vo low set (V) | Vo high set (V) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | largest Vsb (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1 | 300 | -20 | 87.19 | 156.3 | high* | 0.5609 | 0.5745 | 0.2163 | 0.2140 | 1.10 | 0.1927 | 0.2163 | 51.16 | 53.84 | 187.8 | 191.2 | 0.641 | 0.785 |
| p2 | 300 | -17.5 | 80.71 | 187.3 | high* | 0.6481 | 0.6626 | 0.4837 | 0.4769 | 1.41 | 0.4540 | 0.4837 | 26.33 | 27.89 | 185.0 | 188.5 | 0.775 | 1.107 |
| p3 | 300 | -15 | 74.33 | 223.3 | high* | 0.7554 | 0.7697 | 0.9147 | 0.8971 | 1.96 | 0.8767 | 0.9147 | 16.17 | 17.18 | 183.7 | 185.0 | 0.951 | 1.585 |
| p4 | 300 | -12.5 | 68.98 | 259.0 | high* | 0.8894 | 0.9062 | 1.5581 | 1.5355 | 1.47 | 1.5240 | 1.5581 | 11.14 | 11.79 | 181.2 | 181.6 | 1.185 | 2.281 |
| p5 | 300 | -10 | 64.29 | 294.9 | high* | 1.0624 | 1.0839 | 2.5043 | 2.4802 | 0.97 | 2.4802 | 2.5043 | 8.26 | 8.74 | 179.5 | 178.4 | 1.496 | 3.278 |
| p6 | 300 | -7.5 | 60.43 | 328.6 | high* | 1.2885 | 1.3166 | 3.8707 | 3.8401 | 0.80 | 3.8590 | 3.8707 | 6.47 | 6.86 | 177.5 | 175.7 | 1.909 | 4.684 |
| p7 | 300 | -5 | 57.36 | 358.6 | high | 1.5873 | 1.6243 | 5.8015 | 5.7603 | 0.71 | 5.8174 | 5.8015 | 5.31 | 5.65 | 175.6 | 173.5 | 2.459 | 6.653 |
| p8 | 1000 | -20 | 91.96 | 142.0 | high* | 0.6060 | 0.6183 | 0.5125 | 0.5034 | 1.82 | 0.4655 | 0.5125 | 77.49 | 81.37 | 184.7 | 187.4 | 0.738 | 1.088 |
| p9 | 1000 | -17.5 | 88.32 | 160.1 | high* | 0.7403 | 0.7529 | 1.0850 | 1.0620 | 2.17 | 1.0286 | 1.0850 | 44.47 | 46.98 | 180.7 | 183.0 | 0.965 | 1.716 |
| p10 | 1000 | -15 | 84.63 | 179.5 | high* | 0.9092 | 0.9219 | 1.9618 | 1.9203 | 2.16 | 1.8959 | 1.9618 | 30.09 | 31.79 | 177.7 | 178.7 | 1.264 | 2.634 |
| p11 | 1000 | -12.5 | 81.14 | 199.0 | high* | 1.1217 | 1.1384 | 3.2276 | 3.1812 | 1.46 | 3.1702 | 3.2276 | 22.49 | 23.65 | 175.6 | 174.8 | 1.657 | 3.944 |
| p12 | 1000 | -10 | 78.08 | 217.2 | high* | 1.3943 | 1.4195 | 5.0147 | 4.9850 | 0.60 | 4.9998 | 5.0147 | 17.97 | 18.77 | 174.1 | 171.4 | 2.175 | 5.782 |
| p13 | 1000 | -7.5 | 75.51 | 233.5 | high* | 1.7514 | 1.7901 | 7.4968 | 7.5108 | 0.19 | 7.6004 | 7.4968 | 15.09 | 15.71 | 172.9 | 168.5 | 2.866 | 8.340 |
| p14 | 1000 | -5 | 73.66 | 246.2 | high | 2.2308 | 2.2683 | 10.8016 | 10.7887 | 0.12 | 11.0511 | 10.8016 | 13.30 | 13.46 | 172.0 | 166.1 | 3.763 | 11.711 |

### ss_cold

| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 tuned (fF) | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Vo low set (V) | Vo high set (V) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | largest Vsb (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1 | 300 | -20 | 91.08 | 137.1 | high* | 0.6185 | 0.6336 | 0.1126 | 0.1154 | 2.49 | 0.0871 | 0.1126 | 107.26 | 106.97 | 192.0 | 195.4 | 0.698 | 0.770 |
| p2 | 300 | -17.5 | 84.22 | 167.3 | high* | 0.7086 | 0.7235 | 0.3516 | 0.3495 | 0.61 | 0.3154 | 0.3516 | 39.26 | 40.89 | 189.0 | 192.6 | 0.835 | 1.068 |
| p3 | 300 | -15 | 77.38 | 203.3 | high* | 0.8159 | 0.8296 | 0.7552 | 0.7405 | 1.99 | 0.7071 | 0.7552 | 21.00 | 22.20 | 186.9 | 188.7 | 1.012 | 1.521 |
| p4 | 300 | -12.5 | 71.48 | 240.2 | high* | 0.9486 | 0.9641 | 1.3674 | 1.3468 | 1.53 | 1.3233 | 1.3674 | 13.46 | 14.18 | 183.9 | 184.7 | 1.247 | 2.186 |
| p5 | 300 | -10 | 66.38 | 277.3 | high* | 1.1194 | 1.1386 | 2.2827 | 2.2580 | 1.09 | 2.2517 | 2.2827 | 9.50 | 10.00 | 181.1 | 181.0 | 1.557 | 3.148 |
| p6 | 300 | -7.5 | 61.96 | 313.7 | high* | 1.3408 | 1.3662 | 3.6252 | 3.5957 | 0.82 | 3.6124 | 3.6252 | 7.16 | 7.55 | 178.9 | 177.9 | 1.964 | 4.520 |
| p7 | 300 | -5 | 58.34 | 347.5 | high* | 1.6304 | 1.6645 | 5.5571 | 5.5175 | 0.72 | 5.5671 | 5.5571 | 5.67 | 6.01 | 176.8 | 175.4 | 2.500 | 6.456 |
| p8 | 1000 | -20 | 93.97 | 129.4 | high* | 0.6451 | 0.6597 | 0.2743 | 0.2771 | 1.01 | 0.2226 | 0.2743 | 152.77 | 152.36 | 189.9 | 192.9 | 0.758 | 0.941 |
| p9 | 1000 | -17.5 | 90.29 | 148.0 | high* | 0.7852 | 0.7980 | 0.8015 | 0.7882 | 1.68 | 0.7333 | 0.8015 | 63.42 | 66.12 | 185.0 | 187.6 | 0.991 | 1.532 |
| p10 | 1000 | -15 | 86.54 | 167.8 | high* | 0.9551 | 0.9677 | 1.6361 | 1.6053 | 1.92 | 1.5614 | 1.6361 | 37.68 | 39.47 | 180.6 | 182.3 | 1.294 | 2.417 |
| p11 | 1000 | -12.5 | 82.70 | 188.9 | high* | 1.1689 | 1.1826 | 2.8816 | 2.8335 | 1.69 | 2.8074 | 2.8816 | 26.13 | 27.31 | 177.9 | 177.7 | 1.689 | 3.694 |
| p12 | 1000 | -10 | 79.25 | 209.1 | high* | 1.4386 | 1.4588 | 4.6637 | 4.6250 | 0.84 | 4.6242 | 4.6637 | 19.85 | 20.62 | 175.6 | 173.7 | 2.203 | 5.504 |
| p13 | 1000 | -7.5 | 76.25 | 227.7 | high* | 1.7885 | 1.8200 | 7.1884 | 7.1874 | 0.01 | 7.2304 | 7.1884 | 16.00 | 16.58 | 173.9 | 170.4 | 2.879 | 8.054 |
| p14 | 1000 | -5 | 73.95 | 243.1 | high | 2.2546 | 2.2973 | 10.6529 | 10.7306 | 0.72 | 11.0383 | 10.6529 | 13.63 | 14.01 | 172.7 | 167.6 | 3.780 | 11.590 |

### ff_hot

| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 tuned (fF) | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Vo low set (V) | Vo high set (V) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | largest Vsb (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1 | 300 | -20 | 82.31 | 181.7 | high* | 0.4982 | 0.5112 | 0.3449 | 0.3383 | 1.95 | 0.3281 | 0.3449 | 28.82 | 30.90 | 183.3 | 186.5 | 0.583 | 0.821 |
| p2 | 300 | -17.5 | 76.35 | 213.5 | high* | 0.5844 | 0.5983 | 0.6460 | 0.6331 | 2.03 | 0.6259 | 0.6460 | 17.94 | 19.23 | 181.2 | 183.9 | 0.717 | 1.169 |
| p3 | 300 | -15 | 70.78 | 248.2 | high* | 0.6912 | 0.7065 | 1.1070 | 1.0876 | 1.78 | 1.0860 | 1.1070 | 12.32 | 13.16 | 180.2 | 181.0 | 0.893 | 1.678 |
| p4 | 300 | -12.5 | 65.98 | 283.0 | high* | 0.8267 | 0.8454 | 1.7827 | 1.7622 | 1.16 | 1.7692 | 1.7827 | 9.11 | 9.69 | 179.2 | 178.0 | 1.129 | 2.408 |
| p5 | 300 | -10 | 61.98 | 316.0 | high* | 1.0028 | 1.0265 | 2.7573 | 2.7349 | 0.82 | 2.7553 | 2.7573 | 7.12 | 7.56 | 178.0 | 175.4 | 1.443 | 3.439 |
| p6 | 300 | -7.5 | 58.82 | 345.4 | high* | 1.2348 | 1.2656 | 4.1380 | 4.1093 | 0.70 | 4.1526 | 4.1380 | 5.82 | 6.20 | 176.4 | 173.1 | 1.865 | 4.878 |
| p7 | 300 | -5 | 56.31 | 371.1 | high | 1.5447 | 1.5845 | 6.0434 | 6.0071 | 0.60 | 6.0972 | 6.0434 | 4.98 | 5.31 | 174.9 | 171.1 | 2.436 | 6.870 |
| p8 | 1000 | -20 | 89.15 | 157.9 | high* | 0.5612 | 0.5721 | 0.7953 | 0.7742 | 2.72 | 0.7606 | 0.7953 | 46.60 | 49.82 | 179.7 | 182.0 | 0.716 | 1.270 |
| p9 | 1000 | -17.5 | 85.81 | 174.9 | high* | 0.6919 | 0.7047 | 1.4120 | 1.3802 | 2.30 | 1.3748 | 1.4120 | 32.14 | 34.25 | 176.4 | 178.3 | 0.940 | 1.935 |
| p10 | 1000 | -15 | 82.40 | 193.4 | high* | 0.8592 | 0.8733 | 2.3240 | 2.2753 | 2.14 | 2.2836 | 2.3240 | 24.12 | 25.63 | 174.7 | 174.8 | 1.236 | 2.887 |
| p11 | 1000 | -12.5 | 79.31 | 211.0 | high* | 1.0709 | 1.0921 | 3.5998 | 3.5609 | 1.09 | 3.5855 | 3.5998 | 19.33 | 20.40 | 173.7 | 171.6 | 1.631 | 4.225 |
| p12 | 1000 | -10 | 76.72 | 226.9 | high* | 1.3458 | 1.3790 | 5.3654 | 5.3608 | 0.09 | 5.4239 | 5.3654 | 16.25 | 17.06 | 172.9 | 168.7 | 2.157 | 6.082 |
| p13 | 1000 | -7.5 | 74.74 | 240.0 | high | 1.7098 | 1.7582 | 7.7558 | 7.7974 | 0.53 | 7.9231 | 7.7558 | 14.19 | 14.84 | 172.0 | 166.2 | 2.862 | 8.612 |
| p14 | 1000 | -5 | 73.10 | 251.0 | high | 2.1945 | 2.2161 | 10.7611 | 10.6137 | 1.39 | 10.8182 | 10.7611 | 12.78 | 12.56 | 171.3 | 164.6 | 3.709 | 11.625 |

### Device voltages

Since the repairs issue the point table also holds the tool's largest reverse |Vds| beside the bench's, and both over-rating flags under the one rating of |Vgs|, |Vgd| and |Vds|. Command: `signoff sim signoff/rectifier.toml agree --corner tt`, run on 2026-12-25 on a clone of the repairs issue's working tree (9 min 23 s, beside other runs). Its model_vo, Vo, Va and Rin figures equal those of the tt table above.

| point | RL (kohm) | Pav (dBm) | reverse Vds tool (V) | reverse Vds sim (V) | difference (%) | over rating tool | over rating sim |
|---|---|---|---|---|---|---|---|
| p1 | 300 | -20 | 0.636 | 0.641 | -0.78 | 0 | 0 |
| p2 | 300 | -17.5 | 0.773 | 0.775 | -0.26 | 0 | 0 |
| p3 | 300 | -15 | 0.954 | 0.951 | +0.32 | 0 | 0 |
| p4 | 300 | -12.5 | 1.189 | 1.185 | +0.34 | 0 | 0 |
| p5 | 300 | -10 | 1.502 | 1.496 | +0.40 | 0 | 0 |
| p6 | 300 | -7.5 | 1.917 | 1.908 | +0.47 | 1 | 1 |
| p7 | 300 | -5 | 2.472 | 2.459 | +0.53 | 1 | 1 |
| p8 | 1000 | -20 | 0.737 | 0.738 | -0.14 | 0 | 0 |
| p9 | 1000 | -17.5 | 0.969 | 0.965 | +0.41 | 0 | 0 |
| p10 | 1000 | -15 | 1.273 | 1.264 | +0.71 | 0 | 0 |
| p11 | 1000 | -12.5 | 1.666 | 1.657 | +0.54 | 0 | 0 |
| p12 | 1000 | -10 | 2.178 | 2.175 | +0.14 | 1 | 1 |
| p13 | 1000 | -7.5 | 2.856 | 2.866 | -0.35 | 1 | 1 |
| p14 | 1000 | -5 | 3.772 | 3.764 | +0.21 | 1 | 1 |

The tool's peak reverse |Vds| lies within 0.8% of the bench's at every point, and the two flags agree everywhere. The tool now counts a device outside the fit when its source swings past -0.6 or 11 V within the period, so p6, p7 and p13 count one device and p14 two, where the source level alone counted none. tests/agree.test (agree-3.4) holds the two reverse figures within 10% at -14 dBm into 1 MΩ on the flat test chain.

## Options

Under signoff the bench takes its chain, device and parameters from the design row and signoff's variables. The options below run it on another chain, as the native chains below were run.

| option | default | meaning |
|---|---|---|
| -pav | -20 to -5 dBm in 2.5 dB steps | available powers in dBm, a list |
| -rl | 300 kΩ and 1 MΩ | loads in ohm, a list |
| -params | characterise on $SIGNOFF_HEADER | parameter file for the tool |
| -dir | $SIGNOFF_DIR | run folder |
| -recheck | yes | settle the first settled point again from seeds 20% high |
| -device, -n, -w, -l | the design row's | kit device, devices in the chain (even), whole width and channel length |
| -cell | copump_n8 | chain cell in the netlist |
| -netlist | $SIGNOFF_NETLIST | chain netlist files, a list |
| -parasitics | yes | give the netlist to the tool as its extracted capacitors (-parasitics of `copump solve`) |
| -workers | one a core | points run at once |
| -point | | run the one point of -pav and -rl and print its record, as a worker does |

## Native chains

No nfet_03v3_nvt layout exists yet, so the native device is proved at schematic level. cells/copump_nvt_half.spice is the half stage of the drawn leaf with the kit's nfet_03v3_nvt (W = 10 um in four fingers, L = 0.5 um, each finger with the junction area and perimeter of the nvt parameter file, 0.725 um² and 5.58 um) and a MIM coupling capacitor of 22.2 by 22.2 um, about 1 pF, written by hand, and cells/copump_nvt_n4.spice and copump_nvt_n8.spice tile it. The chains were written by hand for these runs and are now typed out by layout/chain.tcl, the tiler's netlist writer, with the same element lines. The run is the agree bench at tt behind the tool's optimum lossy match at the locked Q 50, f 915 MHz and Rs 50 Ω, with C1 tuned by the engine, the tool on device/params/nfet_03v3_nvt_tt.tcl and no parasitic capacitors on either side:

```
tclsh bench/agree.tcl -params device/params/nfet_03v3_nvt_tt.tcl -device nfet_03v3_nvt -n 8 -w 10e-6 -l 0.5e-6 \
    -cell copump_nvt_n8 -netlist "cells/copump_nvt_half.spice cells/copump_nvt_n8.spice" -parasitics no \
    -pav "-20 -15 -10 -5" -rl "3e5 1e6"
```

with SIGNOFF_DIR set to a run folder and SIGNOFF_HEADER to a header of `.option seed=1`, the kit's tt models and `.temp 27`, and the same with -n 4. Both were run on 2026-12-24 with the tool of commit 7652bde (N = 4 in 168 s, N = 8 in 346 s, beside other runs), and once before on the working tree that preceded it, with the same point tables and figures.

| figure | N = 4 | N = 8 |
|---|---|---|
| vo_error_pct | 0.53% at -5 dBm into 1 MΩ | 1.88% at -20 dBm into 300 kΩ |
| Vo error, signed | -0.45 to +0.53% | -0.79 to +1.79% |
| va_error_pct | 9.83%, the tool low at every point | 11.8%, the tool low at every point |
| rin_error_pct | 17.6%, the tool low at every point | 21.7%, the tool low at every point |
| Cin, tool over ngspice | 0.30 to 0.52 | 0.26 to 0.59 |
| settled_min | 1 | 1 |
| recheck_vo_pct, recheck_rin_pct | 0.0062%, 0.00056% | 0.040%, 0.000014% |
| drift_pct | 0.00008% | 0.041% |

Every device is on the native law at every point, so every point takes the high-power set and the low-power set is withheld (the dash). No device passes its rating, its fitted body range or its reverse table. The tool's Vo lies within 1.9% of ngspice. At -20 dBm the chains give about 51 mV at both loads, from 63 mV (N = 8) and 88 mV (N = 4) of Va in ngspice, where the square law before this landing gave near N·Va. The tool's Rin lies 8 to 24% and its Cin 2 to 4 times below ngspice's. Its node amplitudes come from the coupling and device capacitances alone, and a native device of about 1.3 kΩ about v = 0 against the 174 Ω of a 1 pF coupler loads the node network, which the tool's network leaves out (doc/model.md, Limits of the model). The C1 that the engine tunes is 0.79 to 0.96 times the tool's. tests/agree.test (agree-3.3) holds the N = 4 chain into 300 kΩ at -10 dBm settled, with Vo above 20 mV and the tool within 15% of it.

### N = 4

| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 tuned (fF) | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | largest Vsb (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1 | 300 | -20 | 23.68 | 1265.4 | high | 0.0790 | 0.0876 | 0.0512 | 0.0511 | 0.21 | 0.34 | 0.41 | 59.0 | 198.8 | 0.095 | 0.120 |
| p2 | 300 | -15 | 25.59 | 1176.6 | high | 0.1542 | 0.1672 | 0.1771 | 0.1779 | 0.43 | 0.41 | 0.47 | 53.6 | 154.2 | 0.204 | 0.292 |
| p3 | 300 | -10 | 29.29 | 1029.2 | high | 0.3191 | 0.3376 | 0.5539 | 0.5562 | 0.42 | 0.55 | 0.62 | 42.8 | 102.6 | 0.464 | 0.740 |
| p4 | 300 | -5 | 33.47 | 897.2 | high | 0.6561 | 0.6831 | 1.4295 | 1.4225 | 0.49 | 0.74 | 0.81 | 37.1 | 72.7 | 1.030 | 1.721 |
| p5 | 1000 | -20 | 23.70 | 1264.6 | high | 0.0791 | 0.0877 | 0.0520 | 0.0518 | 0.23 | 0.34 | 0.41 | 59.0 | 198.4 | 0.095 | 0.121 |
| p6 | 1000 | -15 | 25.66 | 1173.4 | high | 0.1547 | 0.1676 | 0.1806 | 0.1814 | 0.42 | 0.41 | 0.48 | 53.4 | 152.9 | 0.205 | 0.295 |
| p7 | 1000 | -10 | 29.51 | 1021.2 | high | 0.3218 | 0.3401 | 0.5694 | 0.5714 | 0.35 | 0.56 | 0.63 | 42.6 | 100.5 | 0.471 | 0.753 |
| p8 | 1000 | -5 | 33.94 | 884.3 | high | 0.6661 | 0.6926 | 1.4822 | 1.4744 | 0.53 | 0.76 | 0.83 | 36.9 | 70.3 | 1.054 | 1.768 |

### N = 8

| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 tuned (fF) | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | largest Vsb (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1 | 300 | -20 | 17.99 | 1834.8 | high | 0.0554 | 0.0628 | 0.0512 | 0.0503 | 1.88 | 0.16 | 0.21 | 117.9 | 451.3 | 0.065 | 0.102 |
| p2 | 300 | -15 | 18.57 | 1752.6 | high | 0.1047 | 0.1166 | 0.1757 | 0.1751 | 0.30 | 0.18 | 0.23 | 117.1 | 383.4 | 0.132 | 0.262 |
| p3 | 300 | -10 | 21.18 | 1493.0 | high | 0.2233 | 0.2400 | 0.6691 | 0.6744 | 0.80 | 0.26 | 0.31 | 90.5 | 235.1 | 0.321 | 0.814 |
| p4 | 300 | -5 | 25.91 | 1177.7 | high | 0.5092 | 0.5329 | 2.1561 | 2.1513 | 0.22 | 0.44 | 0.48 | 73.6 | 133.8 | 0.813 | 2.378 |
| p5 | 1000 | -20 | 17.99 | 1833.6 | high | 0.0554 | 0.0628 | 0.0525 | 0.0516 | 1.77 | 0.16 | 0.21 | 117.9 | 450.1 | 0.065 | 0.103 |
| p6 | 1000 | -15 | 18.61 | 1747.3 | high | 0.1051 | 0.1170 | 0.1818 | 0.1811 | 0.37 | 0.19 | 0.23 | 117.1 | 379.5 | 0.134 | 0.268 |
| p7 | 1000 | -10 | 21.47 | 1468.9 | high | 0.2273 | 0.2437 | 0.7116 | 0.7168 | 0.73 | 0.27 | 0.32 | 89.6 | 224.8 | 0.331 | 0.854 |
| p8 | 1000 | -5 | 26.99 | 1123.2 | high | 0.5342 | 0.5577 | 2.3956 | 2.3897 | 0.25 | 0.48 | 0.53 | 72.0 | 122.2 | 0.874 | 2.605 |

## Attempts on model_vo

| attempt | change | vo_error_pct | run |
|---|---|---|---|
| 1 | the boundary band returned the low-power answer | 30.35% at -20 dBm into 300 kΩ, every point settled | `tclsh bench/agree.tcl` outside signoff, on the extraction of the signoff run of commit 2e2f971, 2026-12-24 |
| 2 | the band returns the high-power answer | 20.25%, from -20 dBm into 1 MΩ, which did not settle in 8 steps on the Jacobian of the point before | the same, with the rule of doc/model.md, Regime |
| 3 | the Jacobian is built again where a step fails to halve the drift or an earlier point's Jacobian asks for more than a tenth of Vo | 11.01%, every point settled | the clean-clone run of .ci/run at commit 300d7ff, 2026-12-24 |
| 4 | both sets on the law of the diode-connected device, fitted on its own sweep, with the body effect at the source's instantaneous level; band of ±4n'VT | 2.18% at -15 dBm into 1 MΩ, every point settled | the clean-clone run of .ci/run at commit 0bed261, 2026-12-24 |

In the first attempt all seven boundary points lay 6.8 to 30.3% below ngspice, and the high-power set at the same points 5.5 to 9.3% above it, which led to the rule of the second. The second attempt's figure came from a point that had not settled, not from the model. The third attempt's law was the square law fitted at the rated drain voltage, whose excess current at the chain's own bias was partly cancelled by the body effect taken at the DC source level.

## Fault

The fault regime_swap (tests/faults/regime_swap.patch, a deliberate test bug) inverts the regime test of the solver, so that every point below the band takes the high-power set and every other point the low-power set. It names the row model_vo_corners, so signoff's faults check runs the agree bench on the patched tool at ss_cold and ff_hot.

model_vo at tt alone does not catch the swap. With both sets on one fit of the diode-connected device they lie within a few percent of each other at the tt points (doc/model.md, The two sets), and the faults check of the clean-clone run at commit 3325418, the last whose fault named model_vo, measured 10.15% under the fault at tt, at -20 dBm into 300 kΩ, under the 15% bar. The rival chain cannot catch it either, because a chain with a device whose threshold lies below zero takes the high-power set whatever its overdrive (doc/model.md, Regime), so the swap changes no answer of an nfet_03v3_nvt chain.

At ss_cold the low-power set lies far below ngspice at the lowest powers, and the swap puts it there. In the clean-clone run at commit 9fcf7a7 the patched tool reached 24.72% at ss_cold at -20 dBm into 300 kΩ and 19.54% at -20 dBm into 1 MΩ, against 2.494% unpatched, so model_vo_corners fails and the fault is caught. At ff_hot it reached 2.942%, against 2.725% unpatched. Under the fault the point at -5 dBm into 1 MΩ did not settle within 8 steps at either corner, from the patched tool's seeds, so settled_min fell to 0 there too. The regime band, the two sets and the bench's points were not changed to catch it.

## Tests

tests/agree.test runs the same two-point bench on the flat test chain with one worker and with three and holds the printed figures and the point table equal, character for character. A fake ngspice that garbles its record in the folder of point 2 only leaves that point unsettled with the worker's reason in its row, point 1 and the recheck still printed (without drift_pct at a corner other than tt), settled_min 0 and the exit status 1. The parent refuses a worker's record that lacks a figure, repeats one, carries an unknown or non-numeric one or belongs to another point (13 garbled records). The file also holds the choice of the largest error in both orders, a point that did not settle keeping its error, no answer counting as 100%, and a garbled error failing. It runs the bench on a flat test chain (tests/cases/flat_n8.spice, written by tests/cases/flat_n8.tcl with wiring capacitors of extracted size) and shows that a missing $SIGNOFF_NETLIST and a header without the kit's models end the bench with a message, that a point the tool cannot answer counts as 100% and the bench still prints its figures, and that at -14 dBm into 1 MΩ the tool's Cin with parasitics meets the measured Cin within 10% while without the RF net's wiring capacitors it does not (DR8).
