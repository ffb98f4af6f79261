# Match trends

These tables recompute the inductor and capacitor trends of "Systematic Co-Design of Matching Networks and Rectifiers for CMOS Radio Frequency Energy Harvesters" (Section III-B, Table I, and Section V, Table II) for the SKY130 devices with `copump match`. Every row is a model figure for one point at the typical corner: -15 dBm available at 915 MHz from 50 Ω into 1 MΩ, with the devices at the minimum length and the parameters of device/params/DEVICE_tt.tcl. The coil Q of the N and W tables and the frequency and source resistance of all of them come from the locked limits. The lossless columns are the paper's (22) to (24), the matched columns are the lossy answer that presents 50 Ω, and the optimum columns are the coil that puts the most power into the rectifier, with C1 cancelling the reactance seen from the source (doc/model.md, Match). Extracted capacitance is not included.

The paper's values are its model figures for a 130 nm process, lossless in Table I and lossy in Table II, quoted beside the rows with the same N, W or Q. They describe another process and device, and they are never pass marks. The paper's Vc column is left out, because the tool takes no Vc until threshold compensation has its own regime rule.

The tables are printed by `tclsh study/trends.tcl`, run on 2026-12-24 with the laws of the native-law landing (commit 7652bde's tool), in 435 s beside a clean-clone run of .ci/run. Against the device-law landing the nfet_01v8_lvt rows moved by at most 0.2% in L1 and 0.1% in Vo.

## Results

For nfet_01v8_lvt the optimum coil shrinks as N grows, from 398 nH at N = 2 to 109 nH at N = 12, because Rin falls with N, and the optimum PCE at Q = 50 falls from 24.8% at N = 4 to 13.4% at N = 12. At Q = 50 the optimum lies 13 to 57% above the matched coil, most at small N, where the rectifier's resistance is high and the coil's parallel loss resistance matters most. Against Q the matched coil follows the paper's trend (73 to 202 nH for Q = 10 to 100, against the paper's 63 to 146 nH), while the optimum stays within 12% of the lossless coil. At Q = 10 the optimum coil is 2.8 times the matched one, and even so the chain reaches only 0.55 V.

nfet_03v3_nvt at L = 0.5 um takes the native law at every device (doc/model.md, Native device), about 1.3 kΩ a device about v = 0, so its Rin is a few hundred ohms, its coils are 16 to 102 nH with C1 of 0.3 to 3 pF, and the optimum Vo at -15 dBm is 0.17 to 0.19 V at W = 10 um for every N from 2 to 12, with a PCE of 0.1%. Every row now has all three answers. Vo falls with W, from 1.17 V and a PCE of 4.4% at W = 1 um to 0.09 V at 20 um. The tool's Vo for these chains lies within 2% of ngspice at N = 4 and 8 (doc/agree.md, Native chains), while its Rin lies 8 to 24% and its Cin 2 to 4 times below ngspice's, so the coils of these rows are the tool's and not yet a match that a bench has swept. Before this landing the square law's jump at v = 0 gave coils of 24 to 95 nH, PCE up to 3.4% and no answer at N = 6 to 12. The Copump architecture (Circuit) has the rival sized by the tool, with L free, before it is drawn.

### nfet_01v8_lvt against N, W = 10 um, L = 0.15 um, Q = 50

| N | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 416.2 | 61 | 253.4 | 107 | 397.4 | 64 | 2.653 | 22.3 | 279 | 65 |
| 4 | 230.4 | 107 | 176.6 | 146 | 229.6 | 107 | 2.802 | 24.8 | 166 | 122 |
| 6 | 168.7 | 143 | 140.3 | 178 | 170.5 | 140 | 2.654 | 22.3 | |  |
| 8 | 137.7 | 171 | 119.5 | 203 | 140.2 | 165 | 2.449 | 19.0 | 77 | 218 |
| 10 | 119.0 | 192 | 105.8 | 222 | 121.6 | 186 | 2.245 | 15.9 | |  |
| 12 | 106.3 | 210 | 96.2 | 238 | 108.9 | 202 | 2.057 | 13.4 | |  |

### nfet_01v8_lvt against W, N = 4, L = 0.15 um, Q = 50

| W (um) | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 289.9 | 102 | 220.8 | 134 | 311.0 | 95 | 2.790 | 24.6 | 243 | 119 |
| 2.5 | 273.8 | 104 | 209.3 | 138 | 288.4 | 99 | 2.851 | 25.7 | |  |
| 5 | 256.2 | 106 | 196.2 | 141 | 263.9 | 102 | 2.854 | 25.8 | |  |
| 10 | 230.4 | 107 | 176.6 | 146 | 229.6 | 107 | 2.802 | 24.8 | 166 | 122 |
| 20 | 194.9 | 109 | 149.2 | 154 | 185.4 | 115 | 2.665 | 22.5 | 124 | 124 |

### nfet_01v8_lvt against Q, N = 4, W = 10 um, L = 0.15 um

| Q | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 230.4 | 107 | 73.4 | 381 | 204.6 | 119 | 0.547 | 0.9 | 63 | 330 |
| 20 | 230.4 | 107 | 120.9 | 223 | 224.2 | 109 | 1.521 | 7.3 | 95 | 217 |
| 50 | 230.4 | 107 | 176.6 | 146 | 229.6 | 107 | 2.802 | 24.8 | 130 | 150 |
| 100 | 230.4 | 107 | 201.9 | 125 | 230.6 | 107 | 3.484 | 38.4 | 146 | 128 |

### nfet_03v3_nvt against N, W = 10 um, L = 0.5 um, Q = 50

| N | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 37.2 | 837 | 35.4 | 883 | 37.1 | 848 | 0.168 | 0.1 | 279 | 65 |
| 4 | 25.6 | 1286 | 24.8 | 1338 | 25.7 | 1304 | 0.185 | 0.1 | 166 | 122 |
| 6 | 20.8 | 1692 | 20.4 | 1749 | 21.0 | 1716 | 0.188 | 0.1 | |  |
| 8 | 18.3 | 2088 | 18.1 | 2151 | 18.6 | 2120 | 0.188 | 0.1 | 77 | 218 |
| 10 | 16.9 | 2493 | 16.7 | 2562 | 17.2 | 2537 | 0.188 | 0.1 | |  |
| 12 | 16.0 | 2925 | 15.9 | 3002 | 16.5 | 2986 | 0.187 | 0.1 | |  |

### nfet_03v3_nvt against W, N = 4, L = 0.5 um, Q = 50

| W (um) | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 101.6 | 296 | 88.6 | 341 | 99.5 | 304 | 1.173 | 4.4 | 243 | 119 |
| 2.5 | 59.4 | 509 | 54.7 | 557 | 58.6 | 520 | 0.645 | 1.3 | |  |
| 5 | 38.7 | 799 | 36.7 | 848 | 38.5 | 813 | 0.362 | 0.4 | |  |
| 10 | 25.6 | 1286 | 24.8 | 1338 | 25.7 | 1304 | 0.185 | 0.1 | 166 | 122 |
| 20 | 18.1 | 2153 | 17.9 | 2213 | 18.4 | 2184 | 0.089 | 0.0 | 124 | 124 |

### nfet_03v3_nvt against Q, N = 4, W = 10 um, L = 0.5 um

| Q | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 25.6 | 1286 | 22.1 | 1557 | 26.2 | 1371 | 0.150 | 0.1 | 63 | 330 |
| 20 | 25.6 | 1286 | 23.7 | 1419 | 25.8 | 1329 | 0.170 | 0.1 | 95 | 217 |
| 50 | 25.6 | 1286 | 24.8 | 1338 | 25.7 | 1304 | 0.185 | 0.1 | 130 | 150 |
| 100 | 25.6 | 1286 | 25.2 | 1312 | 25.6 | 1295 | 0.190 | 0.1 | 146 | 128 |


## SKY130 Table II: the swept optimum against Q

The paper's Table II gives the matching network against the coil's Q at -15 dBm. This version runs the match bench (doc/match.md) on the extracted copump_n8 at tt, -15 dBm at 915 MHz from 50 Ω into 1 MΩ, at Q = 10, 20, 50 and 100, with the tool's optimum and matched answers beside it (`copump match -q`, with the extraction's capacitors). `make q-sweep` ran it on 2026-12-25 on the working tree of the match bench's landing, with 32 settling steps a point, because near turn-on at Q = 10 a settle took up to 15 steps against 2 at the other Q. The table below is its table.md, written by study/q_sweep.tcl. The whole sweep took 231 s on 8 cores.

| Q | first vertex (nH) | swept L1 (nH) | swept C1 (fF) | swept Vo (V) | tool L1 (nH) | tool C1 (fF) | tool Vo (V) | L1 error (%) | C1 ratio | matched L1 (nH) | matched C1 (fF) | matched L1 error (%) | fit residual | settled | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 67.0 | - | - | - | 67.5 | 262 | 0.095 | - | - | 44.7 | 488 | - | - | 0 | 63 | 330 |
| 20 | 77.9 | 77.9 | 204 | 0.710 | 78.0 | 206 | 0.765 | 0.22 | 1.011 | 61.6 | 308 | 20.9 | 0.013 | 1 | 95 | 217 |
| 50 | 85.5 | 85.5 | 176 | 1.920 | 84.6 | 181 | 1.966 | 1.01 | 1.027 | 76.6 | 218 | 10.4 | 0.016 | 1 | 130 | 150 |
| 100 | 87.8 | 87.9 | 168 | 2.599 | 86.6 | 174 | 2.631 | 1.46 | 1.030 | 82.3 | 192 | 6.4 | 0.021 | 1 | 146 | 128 |

Q = 10: no l_error_pct or c_ratio: pass b: the point at 66.97 nH did not settle (not settled in 32 steps)

The first vertex is the vertex of the first pass, whose seven trial coils lie over ±20% of the tool's optimum. At Q = 10 the chain is all but off: the first pass settled at all seven coils, with Vo of 41 to 53 mV and at most 0.32 µW into the rectifier of 31.6 µW available, and its vertex lay at 67.0 nH, 0.7% below the tool's 67.5 nH. The second pass did not settle at 66.97 nH, within 32 steps and again within 100 (Vo 27 to 39 mV, against 52 mV at 67.5 nH in the first pass), so Q = 10 has no swept optimum and no figures. The paper's 130 nm values are quoted for comparison only.

Against the model-only trends of the Q table above (N = 4, without extracted capacitance), the bench at N = 8 shows the same directions at all four Q:

| trend of the model-only table | bench, copump_n8 extracted, tt |
|---|---|
| the optimum coil lies above the matched one, by less as Q rises (2.79, 1.85, 1.30 and 1.14 times at Q = 10, 20, 50 and 100) | first vertex or swept L1 over the matched L1: 1.50, 1.26, 1.12 and 1.07 times |
| the optimum coil moves far less with Q than the matched one (204.6 to 230.6 nH against 73.4 to 201.9 nH) | swept 67.0 to 87.9 nH against matched 44.7 to 82.3 nH |
| C1 falls as Q rises | swept C1 204, 176 and 168 fF at Q = 20, 50 and 100 |
| Vo rises steeply with Q, and at Q = 10 the chain barely turns on (0.547 V at N = 4) | 0.05, 0.710, 1.920 and 2.599 V at the swept coils |

The tool's optimum lies within 1.5% of the swept L1 at Q = 20, 50 and 100, and its C1 within 1.1 to 3.0% above the swept C1. Its Vo lies 7.7%, 2.4% and 1.2% above the bench's at those Q, and at Q = 10 it puts 0.095 V where the bench measures 0.053 V at the same coil: near turn-on the tool is high by tens of millivolts. The matched answer, which presents 50 Ω, lies 6 to 21% below the swept coil, more as Q falls.
