# Match trends

These tables recompute the inductor and capacitor trends of "Systematic Co-Design of Matching Networks and Rectifiers for CMOS Radio Frequency Energy Harvesters" (Section III-B, Table I, and Section V, Table II) for the SKY130 devices with `copump match`. Every row is a model figure for one point at the typical corner: -15 dBm available at 915 MHz from 50 Ω into 1 MΩ, with the devices at the minimum length and the parameters of device/params/DEVICE_tt.tcl. The coil Q of the N and W tables and the frequency and source resistance of all of them come from the locked limits. The lossless columns are the paper's (22) to (24), the matched columns are the lossy answer that presents 50 Ω, and the optimum columns are the coil that puts the most power into the rectifier, with C1 cancelling the reactance seen from the source (doc/model.md, Match). Extracted capacitance is not included.

The paper's values are its model figures for a 130 nm process, lossless in Table I and lossy in Table II, quoted beside the rows with the same N, W or Q. They describe another process and device, and they are never pass marks. The paper's Vc column is left out, because the tool takes no Vc until threshold compensation has its own regime rule.

The tables are printed by `tclsh doc/trends.tcl`, run on 2026-12-24 in 57 s, after the regime rule gave the boundary band to the high-power set.

## Results

For nfet_01v8_lvt the optimum coil shrinks as N grows, from 401 nH at N = 2 to 106 nH at N = 12, because Rin falls with N, and the optimum PCE at Q = 50 falls from 25.5% at N = 4 to 14.7% at N = 12. At Q = 50 the optimum lies 13 to 57% above the matched coil, most at small N, where the rectifier's resistance is high and the coil's parallel loss resistance matters most. Against Q the matched coil follows the paper's trend (73 to 202 nH for Q = 10 to 100, against the paper's 63 to 146 nH), while the optimum stays within 13% of the lossless coil. At Q = 10 the optimum coil is 2.8 times the matched one, and even so the chain reaches only 0.56 V.

nfet_03v3_nvt at L = 0.5 um conducts strongly in reverse, so its Rin at -15 dBm is 0.1 to 7 kΩ over these rows, the coils are 16 to 100 nH with C1 of 0.3 to 3.2 pF, and the PCE stays below 3%. The Copump architecture (Circuit) therefore has the rival sized by the tool, with L free, before it is drawn.

### nfet_01v8_lvt against N, W = 10 um, L = 0.15 um, Q = 50

| N | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 418.4 | 61 | 254.6 | 107 | 400.7 | 63 | 2.634 | 21.9 | 279 | 65 |
| 4 | 231.0 | 108 | 176.3 | 147 | 229.1 | 108 | 2.841 | 25.5 | 166 | 122 |
| 6 | 167.9 | 145 | 139.2 | 180 | 168.9 | 142 | 2.726 | 23.5 | |  |
| 8 | 136.3 | 175 | 117.9 | 207 | 138.1 | 170 | 2.539 | 20.4 | 77 | 218 |
| 10 | 117.2 | 199 | 104.0 | 229 | 119.2 | 192 | 2.343 | 17.4 | |  |
| 12 | 104.3 | 218 | 94.1 | 246 | 106.3 | 210 | 2.158 | 14.7 | |  |

### nfet_01v8_lvt against W, N = 4, L = 0.15 um, Q = 50

| W (um) | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 292.6 | 101 | 221.6 | 134 | 312.9 | 94 | 2.781 | 24.5 | 243 | 119 |
| 2.5 | 273.4 | 104 | 208.6 | 139 | 287.1 | 99 | 2.872 | 26.1 | |  |
| 5 | 255.0 | 107 | 196.0 | 142 | 263.5 | 103 | 2.892 | 26.5 | |  |
| 10 | 231.0 | 108 | 176.3 | 147 | 229.1 | 108 | 2.841 | 25.5 | 166 | 122 |
| 20 | 195.1 | 110 | 148.1 | 155 | 183.7 | 116 | 2.686 | 22.8 | 124 | 124 |

### nfet_01v8_lvt against Q, N = 4, W = 10 um, L = 0.15 um

| Q | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 231.0 | 108 | 73.4 | 380 | 202.3 | 120 | 0.562 | 1.0 | 63 | 330 |
| 20 | 231.0 | 108 | 120.2 | 224 | 221.3 | 110 | 1.558 | 7.7 | 95 | 217 |
| 50 | 231.0 | 108 | 176.3 | 147 | 229.1 | 108 | 2.841 | 25.5 | 130 | 150 |
| 100 | 231.0 | 108 | 201.8 | 126 | 230.4 | 108 | 3.521 | 39.2 | 146 | 128 |

### nfet_03v3_nvt against N, W = 10 um, L = 0.5 um, Q = 50

| N | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 38.4 | 807 | 36.4 | 858 | 38.1 | 822 | 0.234 | 0.2 | 279 | 65 |
| 4 | 25.3 | 1314 | 24.6 | 1363 | 25.4 | 1329 | 0.350 | 0.4 | 166 | 122 |
| 6 | 20.6 | 1740 | 20.3 | 1796 | 20.9 | 1763 | 0.461 | 0.7 | |  |
| 8 | 18.1 | 2170 | 17.9 | 2232 | 18.5 | 2202 | 0.557 | 1.0 | 77 | 218 |
| 10 | 16.7 | 2627 | 16.6 | 2698 | 17.1 | 2675 | 0.642 | 1.3 | |  |
| 12 | 15.9 | 3139 | 15.9 | 3222 | 16.5 | 3212 | 0.719 | 1.6 | |  |

### nfet_03v3_nvt against W, N = 4, L = 0.5 um, Q = 50

| W (um) | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 100.3 | 300 | 88.1 | 342 | 98.8 | 305 | 0.934 | 2.8 | 243 | 119 |
| 2.5 | 59.1 | 512 | 54.5 | 558 | 58.4 | 522 | 0.615 | 1.2 | |  |
| 5 | 38.5 | 804 | 36.5 | 855 | 38.3 | 819 | 0.452 | 0.6 | |  |
| 10 | 25.3 | 1314 | 24.6 | 1363 | 25.4 | 1329 | 0.350 | 0.4 | 166 | 122 |
| 20 | 18.0 | 2190 | 17.8 | 2252 | 18.3 | 2223 | 0.286 | 0.3 | 124 | 124 |

### nfet_03v3_nvt against Q, N = 4, W = 10 um, L = 0.5 um

| Q | lossless L1 (nH) | lossless C1 (fF) | matched L1 (nH) | matched C1 (fF) | optimum L1 (nH) | optimum C1 (fF) | optimum Vo (V) | optimum PCE (%) | paper L1 (nH) | paper C1 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 25.3 | 1314 | 22.1 | 1574 | 26.2 | 1389 | 0.331 | 0.3 | 63 | 330 |
| 20 | 25.3 | 1314 | 23.6 | 1440 | 25.7 | 1351 | 0.342 | 0.4 | 95 | 217 |
| 50 | 25.3 | 1314 | 24.6 | 1363 | 25.4 | 1329 | 0.350 | 0.4 | 130 | 150 |
| 100 | 25.3 | 1314 | 24.9 | 1338 | 25.3 | 1321 | 0.352 | 0.4 | 146 | 128 |
