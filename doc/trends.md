# Match trends

These tables recompute the inductor and capacitor trends of "Systematic Co-Design of Matching Networks and Rectifiers for CMOS Radio Frequency Energy Harvesters" (Section III-B, Table I, and Section V, Table II) for the SKY130 devices with `copump match`. Every row is a model figure for one point at the typical corner: -15 dBm available at 915 MHz from 50 Ω into 1 MΩ, with the devices at the minimum length and the parameters of device/params/DEVICE_tt.tcl. The coil Q of the N and W tables and the frequency and source resistance of all of them come from the locked limits. The lossless columns are the paper's (22) to (24), the matched columns are the lossy answer that presents 50 Ω, and the optimum columns are the coil that puts the most power into the rectifier, with C1 cancelling the reactance seen from the source (doc/model.md, Match). Extracted capacitance is not included.

The paper's values are its model figures for a 130 nm process, lossless in Table I and lossy in Table II, quoted beside the rows with the same N, W or Q. They describe another process and device, and they are never pass marks. The paper's Vc column is left out, because the tool takes no Vc until threshold compensation has its own regime rule.

The tables are printed by `tclsh doc/trends.tcl`, run on 2026-12-24 with the laws and the regime band of the device-law landing, in 161 s on a shared machine.

## Results

For nfet_01v8_lvt the optimum coil shrinks as N grows, from 398 nH at N = 2 to 109 nH at N = 12, because Rin falls with N, and the optimum PCE at Q = 50 falls from 24.8% at N = 4 to 13.4% at N = 12. At Q = 50 the optimum lies 13 to 57% above the matched coil, most at small N, where the rectifier's resistance is high and the coil's parallel loss resistance matters most. Against Q the matched coil follows the paper's trend (73 to 202 nH for Q = 10 to 100, against the paper's 63 to 146 nH), while the optimum stays within 12% of the lossless coil. At Q = 10 the optimum coil is 2.8 times the matched one, and even so the chain reaches only 0.55 V.

nfet_03v3_nvt at L = 0.5 um conducts strongly in reverse, so its coils are 24 to 95 nH with C1 of 0.3 to 1.4 pF where the tool answers, and the PCE stays below 3.4%. Its matched answer has no solution at N = 6 to 12 and at W = 20 um, where the low-power set of the matched solve does not converge, and the tool then gives none of the three answers of that row. These rows wait for the native device's own law. The Copump architecture (Circuit) has the rival sized by the tool, with L free, before it is drawn.

### nfet_01v8_lvt against N, W = 10 um, L = 0.15 um, Q = 50

| N | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 417.0 | 61 | 253.6 | 107 | 397.7 | 64 | 2.655 | 22.3 | 279 | 65 |
| 4 | 230.5 | 107 | 176.6 | 146 | 229.6 | 107 | 2.802 | 24.8 | 166 | 122 |
| 6 | 168.7 | 143 | 140.3 | 178 | 170.5 | 140 | 2.654 | 22.3 | |  |
| 8 | 137.7 | 171 | 119.5 | 203 | 140.2 | 165 | 2.449 | 19.0 | 77 | 218 |
| 10 | 119.0 | 192 | 105.8 | 222 | 121.6 | 186 | 2.245 | 15.9 | |  |
| 12 | 106.3 | 210 | 96.2 | 238 | 108.9 | 202 | 2.057 | 13.4 | |  |

### nfet_01v8_lvt against W, N = 4, L = 0.15 um, Q = 50

| W (um) | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 290.1 | 102 | 220.9 | 134 | 311.1 | 95 | 2.791 | 24.6 | 243 | 119 |
| 2.5 | 274.0 | 104 | 209.3 | 138 | 288.4 | 99 | 2.852 | 25.7 | |  |
| 5 | 256.3 | 106 | 196.2 | 141 | 263.9 | 102 | 2.855 | 25.8 | |  |
| 10 | 230.5 | 107 | 176.6 | 146 | 229.6 | 107 | 2.802 | 24.8 | 166 | 122 |
| 20 | 195.1 | 109 | 149.2 | 154 | 185.5 | 114 | 2.665 | 22.5 | 124 | 124 |

### nfet_01v8_lvt against Q, N = 4, W = 10 um, L = 0.15 um

| Q | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 230.5 | 107 | 73.4 | 381 | 204.6 | 119 | 0.547 | 0.9 | 63 | 330 |
| 20 | 230.5 | 107 | 120.9 | 223 | 224.3 | 109 | 1.521 | 7.3 | 95 | 217 |
| 50 | 230.5 | 107 | 176.6 | 146 | 229.6 | 107 | 2.802 | 24.8 | 130 | 150 |
| 100 | 230.5 | 107 | 202.0 | 125 | 230.7 | 107 | 3.487 | 38.4 | 146 | 128 |

### nfet_03v3_nvt against N, W = 10 um, L = 0.5 um, Q = 50

| N | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 38.8 | 796 | 37.0 | 840 | 38.8 | 805 | 0.197 | 0.1 | 279 | 65 |
| 4 | 27.1 | 1192 | 26.4 | 1232 | 27.4 | 1197 | 0.244 | 0.2 | 166 | 122 |
| 6 | copump match: matched answer: low-power set not converged (no convergence in 50 iterations), residual 0.244 | | | | | | | | | |
| 8 | copump match: matched answer: low-power set not converged (no convergence in 50 iterations), residual 1.42 | | | | | | | | | |
| 10 | copump match: matched answer: low-power set not converged (no convergence in 50 iterations), residual 1.89 | | | | | | | | | |
| 12 | copump match: matched answer: low-power set not converged (no convergence in 50 iterations), residual 2.34 | | | | | | | | | |

### nfet_03v3_nvt against W, N = 4, L = 0.5 um, Q = 50

| W (um) | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 95.0 | 317 | 84.2 | 359 | 93.9 | 322 | 1.036 | 3.4 | 243 | 119 |
| 2.5 | 57.5 | 528 | 53.4 | 571 | 57.1 | 535 | 0.608 | 1.2 | |  |
| 5 | 38.9 | 794 | 37.1 | 838 | 38.9 | 803 | 0.380 | 0.5 | |  |
| 10 | 27.1 | 1192 | 26.4 | 1232 | 27.4 | 1197 | 0.244 | 0.2 | 166 | 122 |
| 20 | copump match: matched answer: low-power set not converged (no convergence in 50 iterations), residual 1.55 | | | | | | | | | |

### nfet_03v3_nvt against Q, N = 4, W = 10 um, L = 0.5 um

| Q | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 27.1 | 1192 | 23.8 | 1405 | 28.4 | 1220 | 0.217 | 0.1 | 63 | 330 |
| 20 | 27.1 | 1192 | 25.4 | 1294 | 27.8 | 1205 | 0.233 | 0.2 | 95 | 217 |
| 50 | 27.1 | 1192 | 26.4 | 1232 | 27.4 | 1197 | 0.244 | 0.2 | 130 | 150 |
| 100 | 27.1 | 1192 | 26.8 | 1211 | 27.2 | 1194 | 0.248 | 0.2 | 146 | 128 |
