# Paper's cases

The study runs the cases of "Systematic Co-Design of Matching Networks and Rectifiers for CMOS Radio Frequency Energy Harvesters" (Section II, Fig. 7, and Section V, Fig. 16) through the tool and through ngspice, and is the project's reference for the model over N, load, power and device. It covers both devices, chains of N = 4, 8 and 12 at W = 10 um in four fingers and the kit's minimum length, loads of 300 kΩ and 1 MΩ, and available power from -20 to -5 dBm in 2.5 dB steps, at tt: 84 points. Each point is one run of the agree bench (doc/agree.md) in a folder of its own. The tool's optimum lossy match at Q = 50 is placed with its loss resistor in front of the chain, with Q, f and Rs from the locked limits. The engine tunes C1 at that L1, seeds every chain node from the tool's levels and settles the point (doc/bench.md). `copump solve` behind the same L1, tuned C1 and Q then gives the tool's Va, Vo, Rin and Cin. The tool reads the committed parameter file of the device at tt.

| device | chains | netlist that ngspice runs | L | capacitance given to the tool |
|---|---|---|---|---|
| nfet_01v8_lvt | copump_n4, copump_n8, copump_n12 | the extraction that signoff's pex writes | 0.15 um | every extracted capacitor (-parasitics) |
| nfet_03v3_nvt | copump_nvt_n4, copump_nvt_n8, copump_nvt_n12 | the schematic, leaf cells/copump_nvt_half.spice | 0.5 um | none, as in the netlist |

The nvt leaf has no layout yet, so its chains are schematics typed out by layout/chain.tcl, the tiler's netlist writer, and carry no wiring capacitance.

## Running

`make study` runs outside CI. It runs signoff's pex (`signoff run signoff/rectifier.toml --only pex`), which leaves the extracted chains in build/signoff/rectifier/netlists, and then study/paper_cases.tcl. That script starts the 84 points as workers, at most one a core, each with its own run folder and one ngspice thread, the longest chains first, and writes build/study/tables.md and the plot data. study/vo.gp then draws the two plots with gnuplot. `tclsh study/paper_cases.tcl -report` writes the tables again from the folders of an earlier run.

A point may take up to 16 seed corrections to settle, twice the benches' count, because chains close to the junction breakdown settle slowly (the N = 12 lvt chain at -5 dBm into 1 MΩ had not settled after 8 in a trial run). The second-seed recheck and the long run are left to the agree bench.

A point is a miss when the tool gives no answer (an error of 100%), when it did not settle (its last figures are kept and shown), or when its Vo error passes 15%. A point whose record is missing or garbled fails with a message and the study goes on. A missing chain netlist ends the study before any point runs.

## Results

The figures come from `make study` on a clean clone of commit 9fcf7a7 on 2026-12-25, after its clean-clone run of .ci/run, in 187 s on the 8-core development machine with nothing else running, each point one agree bench run whose point runs in a worker of its own. The run before it, on a clean clone of commit 8b70921, took 366 s with the reverse branch to 5.01 V. Errors are |tool − ngspice| / ngspice, and PCE is Vo²/RL over the available power. The paper reports its own model within 5% of its 130 nm simulation for N = 4; that is another process and is not a pass mark here.

| device | N | largest Vo error (%) | largest Va error (%) | largest Rin error (%) | largest Cin error (%) | misses | run |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 4 | 13.83 at -5 dBm into 1 Mohm | 8.25 at -5 dBm into 1 Mohm | 33.56 at -5 dBm into 1 Mohm | 2.05 at -5 dBm into 1 Mohm | none | make study, commit 9fcf7a7, 2026-12-25 |
| nfet_01v8_lvt | 8 | 2.17 at -17.5 dBm into 1 Mohm | 2.37 at -20 dBm into 300 kohm | 6.02 at -5 dBm into 300 kohm | 3.55 at -5 dBm into 1 Mohm | none | make study, commit 9fcf7a7, 2026-12-25 |
| nfet_01v8_lvt | 12 | 2.03 at -15 dBm into 1 Mohm | 2.62 at -5 dBm into 300 kohm | 6.67 at -5 dBm into 300 kohm | 3.54 at -5 dBm into 1 Mohm | none | make study, commit 9fcf7a7, 2026-12-25 |
| nfet_03v3_nvt | 4 | 0.53 at -5 dBm into 1 Mohm | 9.82 at -20 dBm into 300 kohm | 17.07 at -20 dBm into 300 kohm | 70.32 at -20 dBm into 300 kohm | none | make study, commit 9fcf7a7, 2026-12-25 |
| nfet_03v3_nvt | 8 | 1.79 at -20 dBm into 300 kohm | 11.78 at -20 dBm into 300 kohm | 23.81 at -20 dBm into 300 kohm | 73.88 at -20 dBm into 300 kohm | none | make study, commit 9fcf7a7, 2026-12-25 |
| nfet_03v3_nvt | 12 | 6.68 at -20 dBm into 1 Mohm | 10.94 at -20 dBm into 300 kohm | 21.43 at -20 dBm into 300 kohm | 74.86 at -20 dBm into 300 kohm | none | make study, commit 9fcf7a7, 2026-12-25 |

Every point settled and the tool answered at every point, so no point is a miss. The lvt chains meet ngspice within 2.2% in Vo, 2.6% in Va and 6.7% in Rin (both with the tool low) and 3.6% in Cin at every point but one. The N = 8 rows agree with the agree bench's run in CI (doc/agree.md) within 0.02 points of Vo error, since that run takes the same chain with parameters characterised on signoff's header.

The one point past them is N = 4 at -5 dBm into 1 MΩ, where the tool's Vo is 13.8% high (10.25 against 9.01 V), its Va 8.3% high and its Rin 33.6% high. Before this run the reverse branch stopped at 5.01 V while the tool put 6.2 V of reverse |Vds| on the devices there, and the point stood at 14.3%, 8.7% and 35%. With the branch characterised to 7.5 V the tool's largest reverse |Vds| at the point is 6.17 V, inside the table, and at the voltages the point reaches the law meets the kit device's channel current within 5% (0.95 times it at 5 V of source and 5.5 V, 1.02 times at 9 V and 7 V), so the reverse branch no longer explains the point. What remains was measured on the point's record and is not yet traced to a device effect. ngspice draws 159 µW into RF and delivers 81 µW to the load, so the chain dissipates 78 µW, where the tool draws 140 µW and dissipates 35 µW. The harmonics of v·i at RF carry under 0.1% of the power, and the source junction of a leaf device leaks 8.8e-11 A at 11 V, so neither carries the difference. Every stage's step is 0.19 to 0.36 V higher in the tool (2.46 to 2.76 V against 2.20 to 2.40 V), and node 1 swings to -0.68 V in ngspice and -0.65 V in the tool, past the lowest source level of the diode law, -0.6 V, where the source junction of device 1 and the drain junction of device 2 conduct forward. Those junction currents are taken off the characterised tables and not modelled apart, and they are the next candidate. Two sources of the tool's answer swing above the fitted 11 V of body effect there.

The reverse branch's new table moved one other point by more than 0.5 points of Vo error: N = 4 at -7.5 dBm into 1 MΩ went from 0.26 to 0.96%, the tool's Vo from 7.23 to 7.32 V against ngspice's 7.25 V. The old grid reached the drain junction's onset in steps of a tenth of a decade and carried a straight line in ln-ln across it, above the kit's channel current, and that excess stood in for part of the loss that the tool still lacks at N = 4. No other point moved by more than 0.43 points (N = 4 at -5 dBm into 300 kΩ, 0.32 to 0.75%).

The nvt chains meet ngspice within 6.7% in Vo, with the largest errors at -20 dBm on N = 12. Their Va is 3.8 to 11.8% low and their Rin 8.3 to 23.8% low, and ngspice's Cin is 1.5 to 4.0 times the tool's, because the tool's node network leaves out the conductance of the native devices, which loads the nodes (doc/model.md, Limits of the model).

The largest |Vds| of a diode-connected device is also its largest |Vgs|, and the largest |Vgb| equals the largest |Vsb| at every point, because node N−1 is the gate of device N and the source of device N−1. The lvt chains pass the 1.8 V rating from -12.5 dBm into 300 kΩ and -15 dBm into 1 MΩ at N = 4, from -7.5 and -10 dBm at N = 8, and from -5 and -7.5 dBm at N = 12. No nvt device passes its 3.3 V rating, and the largest |Vds| of any nvt point is 1.05 V. At -5 dBm into 1 MΩ the lvt chains put 9.9 to 11.7 V on the top source, close to the junction breakdown of the model (about 11.9 V).

## Plots

Vo against available power, the tool as lines and ngspice as points, drawn by `make study` (study/vo.gp) from the run above.

![nfet_01v8_lvt chains](study_lvt.png)

![nfet_03v3_nvt chains](study_nvt.png)

## The native rival

At the same sizes and behind the same kind of match, nfet_01v8_lvt gives more Vo and more PCE than nfet_03v3_nvt at every power, N and load of the study. At -20 dBm into 1 MΩ the lvt chains give 0.31 to 0.77 V in ngspice and a PCE of 1.0 to 5.9%, the nvt chains 0.05 V and 0.03%. At -5 dBm into 300 kΩ the lvt chains give 27 to 42% and the nvt chains 2.1 to 7.6%. The nvt chain is ahead only in its rating: it stays within 3.3 V at every point, while the lvt chains pass 1.8 V from between -15 and -5 dBm upward, depending on N and load.

The reason lies in the threshold. An lvt device has a positive threshold, so it conducts forward only when its swing passes its threshold plus its share of Vo, and blocks in reverse. The native threshold is negative at a low source level (about -0.19 V at tt), so a diode-connected nvt device sits in triode at v = 0 and follows i = β(|Vth|·v + v²/2) in both directions (doc/model.md, Native device). It is a conductance of β·|Vth|, about 1.3 kΩ, that rectifies only through its square term.

That reverse conduction sets the nvt chain's input. Rin falls to 0.14 to 0.83 kΩ in ngspice, against 3.5 to 134 kΩ for the lvt chains, so the same available power gives a Va of only 0.05 to 0.69 V against 0.53 to 3.2 V, and the match needs only 16 to 34 nH. At a light load each native device's DC step is about Va'²/(4|Vth|), and N such conductances load RF, so N·Va² is set by the power alone. At -20 dBm N·Va² is 0.031, 0.032 and 0.032 V² for N = 4, 8 and 12 in ngspice, and Vo is 0.049 to 0.052 V at every N and both loads. Up to about -12.5 dBm Vo rises roughly in proportion to power, and N and load hardly matter.

The native chain gains from N only as its drive grows against |Vth|. At -5 dBm into 300 kΩ it gives 1.42, 2.15 and 2.68 V for N = 4, 8 and 12. The body effect helps it there: the native threshold rises with source level and turns positive at about 2.9 V at tt, so a native device whose source lies above that follows the ordinary laws and stops conducting in reverse. Only the N = 12 chain at -5 dBm reaches it (largest source levels of 2.9 and 3.5 V). On an lvt device the body effect works the other way. Its threshold rises with its source level, so the stage steps fall up the chain, and each added device pays its own threshold out of a Va that falls as Rin falls with N. Into 300 kΩ N = 4 gives the most Vo at every power, and into 1 MΩ up to -10 dBm. At 1 MΩ the N = 12 chain gives less Vo than N = 8 at every power (0.31 against 0.50 V at -20 dBm).

The rival at L = 0.5 um is therefore no match for the lvt chain at these sizes. A longer channel lowers β, which raises Rin and so the swing that the same power gives, and the swing against |Vth| is what a native device rectifies with. The rival is to be sized by the tool with L free before it is drawn.

## Tables

The tables below are written by study/paper_cases.tcl (build/study/tables.md) in the run above and copied here. "outside the fit" counts the devices of the tool's answer whose source swings outside the fitted body range (Vsb) or whose reverse voltage passes the characterised reverse table (reverse). "over rating" is ngspice's flag against the device's rating, by |Vds|, |Vgs| and |Vgd|.

### nfet_01v8_lvt, N = 4

| RL (kohm) | Pav (dBm) | L1 (nH) | C1 (fF) | regime | settled | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | PCE tool (%) | PCE sim (%) | largest Vds (V) | largest Vsb (V) | over rating | outside the fit | miss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 300 | -20 | 134.73 | 125.7 | high* | 1 | 0.6737 | 0.6873 | 0.4045 | 0.3988 | 1.43 | 65.28 | 68.74 | 97.4 | 99.1 | 5.45 | 5.30 | 0.831 | 1.016 | 0 |  |  |
| 300 | -17.5 | 124.91 | 145.1 | high* | 1 | 0.8118 | 0.8242 | 0.7588 | 0.7432 | 2.10 | 41.74 | 44.14 | 96.7 | 97.5 | 10.79 | 10.35 | 1.066 | 1.416 | 0 |  |  |
| 300 | -15 | 117.10 | 163.1 | high* | 1 | 0.9882 | 1.0028 | 1.2695 | 1.2495 | 1.60 | 30.26 | 31.84 | 95.5 | 95.8 | 16.99 | 16.46 | 1.384 | 1.976 | 0 |  |  |
| 300 | -12.5 | 110.87 | 179.5 | high* | 1 | 1.2199 | 1.2380 | 1.9954 | 1.9724 | 1.17 | 23.69 | 24.84 | 94.2 | 94.2 | 23.60 | 23.06 | 1.812 | 2.752 | 1 |  |  |
| 300 | -10 | 105.79 | 194.3 | high* | 1 | 1.5252 | 1.5493 | 3.0110 | 2.9866 | 0.82 | 19.58 | 20.51 | 93.2 | 92.6 | 30.22 | 29.73 | 2.385 | 3.814 | 1 | 1 Vsb |  |
| 300 | -7.5 | 101.84 | 207.0 | high* | 1 | 1.9295 | 1.9614 | 4.4150 | 4.3861 | 0.66 | 16.87 | 17.66 | 92.1 | 91.2 | 36.54 | 36.06 | 3.149 | 5.259 | 1 | 1 Vsb |  |
| 300 | -5 | 98.78 | 217.6 | high | 1 | 2.4670 | 2.5055 | 6.3263 | 6.2791 | 0.75 | 15.02 | 15.67 | 91.1 | 89.9 | 42.19 | 41.56 | 4.163 | 7.208 | 1 | 1 Vsb |  |
| 1000 | -20 | 149.23 | 105.9 | high* | 1 | 0.7691 | 0.7802 | 0.7839 | 0.7671 | 2.19 | 127.56 | 133.83 | 95.8 | 97.0 | 6.14 | 5.88 | 1.032 | 1.392 | 0 |  |  |
| 1000 | -17.5 | 144.74 | 114.1 | high* | 1 | 0.9735 | 0.9861 | 1.3909 | 1.3660 | 1.82 | 90.55 | 94.84 | 94.0 | 95.1 | 10.88 | 10.49 | 1.403 | 2.049 | 0 |  |  |
| 1000 | -15 | 140.45 | 122.5 | high* | 1 | 1.2434 | 1.2549 | 2.2662 | 2.2212 | 2.03 | 70.72 | 74.03 | 93.0 | 93.2 | 16.24 | 15.60 | 1.899 | 2.956 | 1 |  |  |
| 1000 | -12.5 | 137.16 | 129.5 | high* | 1 | 1.5925 | 1.6099 | 3.4713 | 3.4242 | 1.38 | 58.97 | 61.60 | 91.8 | 91.4 | 21.43 | 20.85 | 2.565 | 4.201 | 1 |  |  |
| 1000 | -10 | 134.24 | 135.9 | high* | 1 | 2.0469 | 2.0769 | 5.1061 | 5.0769 | 0.58 | 51.42 | 53.33 | 91.0 | 89.8 | 26.07 | 25.77 | 3.448 | 5.887 | 1 |  |  |
| 1000 | -7.5 | 132.03 | 141.1 | high* | 1 | 2.6482 | 2.6784 | 7.3219 | 7.2521 | 0.96 | 46.27 | 46.58 | 90.2 | 88.4 | 30.15 | 29.58 | 4.588 | 8.098 | 1 | 1 Vsb |  |
| 1000 | -5 | 130.06 | 145.4 | high | 1 | 3.4482 | 3.1853 | 10.2533 | 9.0076 | 13.83 | 42.38 | 31.73 | 89.6 | 87.8 | 33.25 | 25.66 | 5.512 | 9.900 | 1 | 2 Vsb |  |

### nfet_01v8_lvt, N = 8

| RL (kohm) | Pav (dBm) | L1 (nH) | C1 (fF) | regime | settled | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | PCE tool (%) | PCE sim (%) | largest Vds (V) | largest Vsb (V) | over rating | outside the fit | miss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 300 | -20 | 87.19 | 156.3 | high* | 1 | 0.5609 | 0.5745 | 0.2163 | 0.2140 | 1.07 | 51.16 | 53.84 | 187.8 | 191.2 | 1.56 | 1.53 | 0.641 | 0.785 | 0 |  |  |
| 300 | -17.5 | 80.71 | 187.3 | high* | 1 | 0.6481 | 0.6626 | 0.4837 | 0.4769 | 1.43 | 26.33 | 27.89 | 185.0 | 188.5 | 4.39 | 4.26 | 0.775 | 1.107 | 0 |  |  |
| 300 | -15 | 74.33 | 223.3 | high* | 1 | 0.7554 | 0.7697 | 0.9147 | 0.8971 | 1.96 | 16.17 | 17.18 | 183.7 | 185.0 | 8.82 | 8.48 | 0.951 | 1.585 | 0 |  |  |
| 300 | -12.5 | 68.98 | 259.0 | high* | 1 | 0.8894 | 0.9062 | 1.5581 | 1.5355 | 1.47 | 11.14 | 11.79 | 181.2 | 181.6 | 14.39 | 13.98 | 1.185 | 2.281 | 0 |  |  |
| 300 | -10 | 64.29 | 294.9 | high* | 1 | 1.0624 | 1.0839 | 2.5043 | 2.4802 | 0.97 | 8.26 | 8.74 | 179.5 | 178.4 | 20.91 | 20.50 | 1.496 | 3.278 | 0 |  |  |
| 300 | -7.5 | 60.43 | 328.6 | high* | 1 | 1.2885 | 1.3166 | 3.8707 | 3.8401 | 0.80 | 6.47 | 6.86 | 177.5 | 175.7 | 28.08 | 27.64 | 1.909 | 4.684 | 1 | 1 Vsb |  |
| 300 | -5 | 57.36 | 358.6 | high | 1 | 1.5873 | 1.6243 | 5.8015 | 5.7603 | 0.72 | 5.31 | 5.65 | 175.6 | 173.5 | 35.48 | 34.98 | 2.459 | 6.653 | 1 | 1 Vsb |  |
| 1000 | -20 | 91.96 | 142.0 | high* | 1 | 0.6060 | 0.6183 | 0.5125 | 0.5034 | 1.81 | 77.49 | 81.37 | 184.7 | 187.4 | 2.63 | 2.53 | 0.738 | 1.088 | 0 |  |  |
| 1000 | -17.5 | 88.32 | 160.1 | high* | 1 | 0.7403 | 0.7529 | 1.0850 | 1.0620 | 2.17 | 44.47 | 46.98 | 180.7 | 183.0 | 6.62 | 6.34 | 0.965 | 1.716 | 0 |  |  |
| 1000 | -15 | 84.63 | 179.5 | high* | 1 | 0.9092 | 0.9219 | 1.9618 | 1.9203 | 2.16 | 30.09 | 31.79 | 177.7 | 178.7 | 12.17 | 11.66 | 1.264 | 2.634 | 0 |  |  |
| 1000 | -12.5 | 81.14 | 199.0 | high* | 1 | 1.1217 | 1.1384 | 3.2276 | 3.1812 | 1.46 | 22.49 | 23.65 | 175.6 | 174.8 | 18.53 | 18.00 | 1.657 | 3.944 | 0 |  |  |
| 1000 | -10 | 78.08 | 217.2 | high* | 1 | 1.3943 | 1.4195 | 5.0147 | 4.9850 | 0.60 | 17.97 | 18.77 | 174.1 | 171.4 | 25.15 | 24.85 | 2.175 | 5.782 | 1 |  |  |
| 1000 | -7.5 | 75.51 | 233.5 | high* | 1 | 1.7514 | 1.7901 | 7.4968 | 7.5108 | 0.19 | 15.09 | 15.71 | 172.9 | 168.5 | 31.60 | 31.72 | 2.866 | 8.340 | 1 | 1 Vsb |  |
| 1000 | -5 | 73.66 | 246.2 | high | 1 | 2.2308 | 2.2683 | 10.8016 | 10.7887 | 0.12 | 13.30 | 13.46 | 172.0 | 166.1 | 36.90 | 36.81 | 3.763 | 11.711 | 1 | 2 Vsb |  |

### nfet_01v8_lvt, N = 12

| RL (kohm) | Pav (dBm) | L1 (nH) | C1 (fF) | regime | settled | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | PCE tool (%) | PCE sim (%) | largest Vds (V) | largest Vsb (V) | over rating | outside the fit | miss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 300 | -20 | 66.44 | 172.2 | high* | 1 | 0.5132 | 0.5267 | 0.1222 | 0.1217 | 0.41 | 55.43 | 57.41 | 279.1 | 283.9 | 0.50 | 0.49 | 0.572 | 0.658 | 0 |  |  |
| 300 | -17.5 | 62.08 | 208.2 | high* | 1 | 0.5878 | 0.6024 | 0.3241 | 0.3207 | 1.06 | 23.84 | 25.17 | 275.1 | 280.4 | 1.97 | 1.93 | 0.677 | 0.919 | 0 |  |  |
| 300 | -15 | 57.42 | 253.2 | high* | 1 | 0.6721 | 0.6866 | 0.6735 | 0.6603 | 2.00 | 13.07 | 13.95 | 272.1 | 275.5 | 4.78 | 4.60 | 0.806 | 1.318 | 0 |  |  |
| 300 | -12.5 | 53.08 | 302.8 | high* | 1 | 0.7724 | 0.7885 | 1.2189 | 1.1990 | 1.66 | 8.27 | 8.80 | 268.8 | 270.2 | 8.81 | 8.52 | 0.972 | 1.916 | 0 |  |  |
| 300 | -10 | 49.10 | 355.2 | high* | 1 | 0.8977 | 0.9175 | 2.0505 | 2.0266 | 1.18 | 5.70 | 6.06 | 266.0 | 265.3 | 14.02 | 13.69 | 1.188 | 2.800 | 0 |  |  |
| 300 | -7.5 | 45.64 | 408.2 | high* | 1 | 1.0578 | 1.0836 | 3.2948 | 3.2643 | 0.93 | 4.17 | 4.45 | 263.4 | 261.3 | 20.35 | 19.97 | 1.470 | 4.087 | 0 | 1 Vsb |  |
| 300 | -5 | 42.68 | 459.7 | high* | 1 | 1.2662 | 1.3003 | 5.1144 | 5.0707 | 0.86 | 3.22 | 3.45 | 260.8 | 258.3 | 27.57 | 27.10 | 1.843 | 5.938 | 1 | 1 Vsb |  |
| 1000 | -20 | 68.53 | 162.6 | high* | 1 | 0.5369 | 0.5495 | 0.3179 | 0.3148 | 0.98 | 74.12 | 76.61 | 275.2 | 279.4 | 1.01 | 0.99 | 0.625 | 0.862 | 0 |  |  |
| 1000 | -17.5 | 65.98 | 186.7 | high* | 1 | 0.6465 | 0.6594 | 0.8001 | 0.7844 | 2.00 | 35.26 | 37.24 | 268.8 | 272.7 | 3.60 | 3.46 | 0.798 | 1.407 | 0 |  |  |
| 1000 | -15 | 63.24 | 213.9 | high* | 1 | 0.7759 | 0.7895 | 1.5851 | 1.5535 | 2.03 | 21.27 | 22.51 | 262.6 | 265.7 | 7.95 | 7.63 | 1.018 | 2.244 | 0 |  |  |
| 1000 | -12.5 | 60.16 | 245.1 | high* | 1 | 0.9351 | 0.9501 | 2.7868 | 2.7352 | 1.89 | 14.53 | 15.36 | 259.6 | 259.5 | 13.81 | 13.30 | 1.301 | 3.482 | 0 |  |  |
| 1000 | -10 | 57.25 | 276.5 | high* | 1 | 1.1324 | 1.1540 | 4.5309 | 4.4923 | 0.86 | 10.81 | 11.35 | 257.7 | 254.2 | 20.53 | 20.18 | 1.667 | 5.277 | 0 |  |  |
| 1000 | -7.5 | 54.81 | 305.1 | high* | 1 | 1.3882 | 1.4190 | 7.0376 | 7.0270 | 0.15 | 8.53 | 8.93 | 256.0 | 249.8 | 27.85 | 27.77 | 2.150 | 7.839 | 1 |  |  |
| 1000 | -5 | 52.80 | 330.4 | high | 1 | 1.7306 | 1.7712 | 10.4773 | 10.5166 | 0.37 | 7.13 | 7.43 | 254.8 | 246.1 | 34.71 | 34.97 | 2.802 | 11.403 | 1 | 2 Vsb |  |

### nfet_03v3_nvt, N = 4

| RL (kohm) | Pav (dBm) | L1 (nH) | C1 (fF) | regime | settled | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | PCE tool (%) | PCE sim (%) | largest Vds (V) | largest Vsb (V) | over rating | outside the fit | miss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 300 | -20 | 23.68 | 1265.4 | high | 1 | 0.0790 | 0.0876 | 0.0512 | 0.0511 | 0.20 | 0.34 | 0.41 | 59.0 | 198.8 | 0.09 | 0.09 | 0.095 | 0.120 | 0 |  |  |
| 300 | -17.5 | 24.34 | 1233.8 | high | 1 | 0.1092 | 0.1199 | 0.0948 | 0.0949 | 0.11 | 0.36 | 0.43 | 58.8 | 180.8 | 0.17 | 0.17 | 0.137 | 0.184 | 0 |  |  |
| 300 | -15 | 25.59 | 1176.7 | high | 1 | 0.1542 | 0.1672 | 0.1771 | 0.1779 | 0.45 | 0.41 | 0.47 | 53.6 | 154.2 | 0.33 | 0.33 | 0.204 | 0.292 | 0 |  |  |
| 300 | -12.5 | 27.31 | 1104.1 | high | 1 | 0.2212 | 0.2367 | 0.3212 | 0.3228 | 0.50 | 0.47 | 0.54 | 46.8 | 126.2 | 0.61 | 0.62 | 0.307 | 0.468 | 0 |  |  |
| 300 | -10 | 29.29 | 1029.2 | high | 1 | 0.3191 | 0.3376 | 0.5540 | 0.5560 | 0.36 | 0.55 | 0.62 | 42.8 | 102.7 | 1.02 | 1.03 | 0.464 | 0.740 | 0 |  |  |
| 300 | -7.5 | 31.39 | 958.7 | high | 1 | 0.4592 | 0.4815 | 0.9095 | 0.9092 | 0.03 | 0.64 | 0.71 | 39.6 | 85.2 | 1.55 | 1.55 | 0.697 | 1.142 | 0 |  |  |
| 300 | -5 | 33.47 | 897.3 | high | 1 | 0.6561 | 0.6831 | 1.4295 | 1.4229 | 0.46 | 0.74 | 0.81 | 37.1 | 72.7 | 2.15 | 2.13 | 1.030 | 1.721 | 0 |  |  |
| 1000 | -20 | 23.70 | 1264.7 | high | 1 | 0.0791 | 0.0877 | 0.0520 | 0.0518 | 0.39 | 0.34 | 0.41 | 59.0 | 198.4 | 0.03 | 0.03 | 0.095 | 0.121 | 0 |  |  |
| 1000 | -17.5 | 24.37 | 1232.3 | high | 1 | 0.1093 | 0.1201 | 0.0963 | 0.0964 | 0.10 | 0.36 | 0.43 | 58.8 | 180.0 | 0.05 | 0.05 | 0.138 | 0.185 | 0 |  |  |
| 1000 | -15 | 25.66 | 1173.5 | high | 1 | 0.1547 | 0.1676 | 0.1806 | 0.1813 | 0.39 | 0.41 | 0.48 | 53.4 | 152.9 | 0.10 | 0.10 | 0.205 | 0.295 | 0 |  |  |
| 1000 | -12.5 | 27.45 | 1098.7 | high | 1 | 0.2225 | 0.2378 | 0.3288 | 0.3304 | 0.48 | 0.47 | 0.54 | 46.7 | 124.3 | 0.19 | 0.19 | 0.310 | 0.475 | 0 |  |  |
| 1000 | -10 | 29.51 | 1021.3 | high | 1 | 0.3219 | 0.3401 | 0.5696 | 0.5714 | 0.32 | 0.56 | 0.63 | 42.6 | 100.5 | 0.32 | 0.33 | 0.471 | 0.753 | 0 |  |  |
| 1000 | -7.5 | 31.72 | 948.2 | high | 1 | 0.4647 | 0.4866 | 0.9390 | 0.9382 | 0.09 | 0.66 | 0.73 | 39.4 | 82.8 | 0.50 | 0.49 | 0.710 | 1.169 | 0 |  |  |
| 1000 | -5 | 33.93 | 884.4 | high | 1 | 0.6661 | 0.6926 | 1.4823 | 1.4745 | 0.53 | 0.76 | 0.83 | 36.9 | 70.3 | 0.69 | 0.69 | 1.054 | 1.768 | 0 |  |  |

### nfet_03v3_nvt, N = 8

| RL (kohm) | Pav (dBm) | L1 (nH) | C1 (fF) | regime | settled | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | PCE tool (%) | PCE sim (%) | largest Vds (V) | largest Vsb (V) | over rating | outside the fit | miss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 300 | -20 | 17.99 | 1834.8 | high | 1 | 0.0554 | 0.0628 | 0.0512 | 0.0503 | 1.79 | 0.16 | 0.21 | 117.9 | 451.3 | 0.09 | 0.08 | 0.065 | 0.102 | 0 |  |  |
| 300 | -17.5 | 18.17 | 1808.6 | high | 1 | 0.0753 | 0.0849 | 0.0930 | 0.0921 | 0.98 | 0.17 | 0.22 | 117.6 | 428.0 | 0.16 | 0.16 | 0.092 | 0.159 | 0 |  |  |
| 300 | -15 | 18.57 | 1752.6 | high | 1 | 0.1047 | 0.1166 | 0.1757 | 0.1752 | 0.29 | 0.18 | 0.23 | 117.1 | 383.4 | 0.33 | 0.32 | 0.132 | 0.262 | 0 |  |  |
| 300 | -12.5 | 19.55 | 1644.7 | high | 1 | 0.1505 | 0.1647 | 0.3445 | 0.3457 | 0.35 | 0.21 | 0.26 | 105.7 | 312.7 | 0.70 | 0.71 | 0.201 | 0.457 | 0 |  |  |
| 300 | -10 | 21.18 | 1493.1 | high | 1 | 0.2233 | 0.2399 | 0.6691 | 0.6742 | 0.76 | 0.26 | 0.31 | 90.5 | 235.2 | 1.49 | 1.52 | 0.321 | 0.814 | 0 |  |  |
| 300 | -7.5 | 23.34 | 1329.7 | high | 1 | 0.3369 | 0.3566 | 1.2372 | 1.2421 | 0.39 | 0.34 | 0.38 | 81.0 | 174.2 | 2.87 | 2.89 | 0.515 | 1.419 | 0 |  |  |
| 300 | -5 | 25.91 | 1177.8 | high | 1 | 0.5092 | 0.5329 | 2.1564 | 2.1510 | 0.25 | 0.44 | 0.48 | 73.6 | 133.9 | 4.90 | 4.88 | 0.813 | 2.378 | 0 |  |  |
| 1000 | -20 | 17.99 | 1833.6 | high | 1 | 0.0554 | 0.0628 | 0.0525 | 0.0516 | 1.74 | 0.16 | 0.21 | 117.9 | 450.1 | 0.03 | 0.03 | 0.065 | 0.103 | 0 |  |  |
| 1000 | -17.5 | 18.18 | 1806.2 | high | 1 | 0.0755 | 0.0850 | 0.0957 | 0.0947 | 1.06 | 0.17 | 0.22 | 117.6 | 426.0 | 0.05 | 0.05 | 0.092 | 0.162 | 0 |  |  |
| 1000 | -15 | 18.61 | 1747.3 | high | 1 | 0.1051 | 0.1170 | 0.1818 | 0.1811 | 0.39 | 0.19 | 0.23 | 117.1 | 379.4 | 0.10 | 0.10 | 0.134 | 0.268 | 0 |  |  |
| 1000 | -12.5 | 19.68 | 1632.1 | high | 1 | 0.1518 | 0.1658 | 0.3605 | 0.3618 | 0.36 | 0.22 | 0.26 | 104.6 | 305.4 | 0.23 | 0.23 | 0.205 | 0.472 | 0 |  |  |
| 1000 | -10 | 21.47 | 1469.1 | high | 1 | 0.2273 | 0.2436 | 0.7117 | 0.7166 | 0.68 | 0.27 | 0.32 | 89.6 | 224.8 | 0.51 | 0.51 | 0.331 | 0.854 | 0 |  |  |
| 1000 | -7.5 | 23.93 | 1290.9 | high | 1 | 0.3477 | 0.3667 | 1.3429 | 1.3458 | 0.22 | 0.36 | 0.40 | 79.8 | 162.5 | 1.01 | 1.02 | 0.541 | 1.518 | 0 |  |  |
| 1000 | -5 | 26.98 | 1123.3 | high | 1 | 0.5342 | 0.5576 | 2.3958 | 2.3893 | 0.27 | 0.48 | 0.53 | 72.0 | 122.2 | 1.82 | 1.81 | 0.874 | 2.605 | 0 |  |  |

### nfet_03v3_nvt, N = 12

| RL (kohm) | Pav (dBm) | L1 (nH) | C1 (fF) | regime | settled | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | PCE tool (%) | PCE sim (%) | largest Vds (V) | largest Vsb (V) | over rating | outside the fit | miss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 300 | -20 | 16.37 | 2549.0 | high | 1 | 0.0456 | 0.0512 | 0.0523 | 0.0491 | 6.52 | 0.11 | 0.14 | 176.9 | 703.7 | 0.09 | 0.08 | 0.052 | 0.092 | 0 |  |  |
| 300 | -17.5 | 16.39 | 2497.9 | high | 1 | 0.0617 | 0.0690 | 0.0939 | 0.0892 | 5.27 | 0.11 | 0.14 | 176.4 | 677.7 | 0.17 | 0.15 | 0.072 | 0.146 | 0 |  |  |
| 300 | -15 | 16.46 | 2396.6 | high | 1 | 0.0847 | 0.0941 | 0.1746 | 0.1681 | 3.87 | 0.12 | 0.15 | 175.7 | 625.2 | 0.32 | 0.30 | 0.103 | 0.242 | 0 |  |  |
| 300 | -12.5 | 16.74 | 2218.7 | high | 1 | 0.1203 | 0.1320 | 0.3452 | 0.3381 | 2.10 | 0.13 | 0.16 | 174.3 | 525.8 | 0.71 | 0.68 | 0.155 | 0.433 | 0 |  |  |
| 300 | -10 | 17.90 | 1943.5 | high | 1 | 0.1798 | 0.1937 | 0.7149 | 0.7138 | 0.15 | 0.17 | 0.20 | 142.5 | 385.3 | 1.70 | 1.70 | 0.252 | 0.834 | 0 |  |  |
| 300 | -7.5 | 19.81 | 1645.3 | high | 1 | 0.2801 | 0.2971 | 1.4427 | 1.4491 | 0.44 | 0.23 | 0.26 | 123.4 | 263.4 | 3.90 | 3.94 | 0.423 | 1.603 | 0 |  |  |
| 300 | -5 | 22.36 | 1389.6 | high | 1 | 0.4384 | 0.4617 | 2.6694 | 2.6847 | 0.57 | 0.32 | 0.36 | 109.9 | 189.2 | 7.51 | 7.60 | 0.692 | 2.893 | 0 |  |  |
| 1000 | -20 | 16.37 | 2545.3 | high | 1 | 0.0457 | 0.0512 | 0.0543 | 0.0509 | 6.68 | 0.11 | 0.14 | 176.9 | 701.9 | 0.03 | 0.03 | 0.052 | 0.094 | 0 |  |  |
| 1000 | -17.5 | 16.39 | 2491.3 | high | 1 | 0.0618 | 0.0691 | 0.0977 | 0.0928 | 5.28 | 0.11 | 0.14 | 176.4 | 674.3 | 0.05 | 0.05 | 0.073 | 0.149 | 0 |  |  |
| 1000 | -15 | 16.47 | 2384.1 | high | 1 | 0.0850 | 0.0944 | 0.1829 | 0.1762 | 3.80 | 0.12 | 0.15 | 175.6 | 618.4 | 0.11 | 0.10 | 0.104 | 0.249 | 0 |  |  |
| 1000 | -12.5 | 16.81 | 2192.4 | high | 1 | 0.1216 | 0.1331 | 0.3677 | 0.3611 | 1.83 | 0.14 | 0.17 | 174.2 | 511.1 | 0.24 | 0.23 | 0.158 | 0.455 | 0 |  |  |
| 1000 | -10 | 18.17 | 1889.5 | high | 1 | 0.1845 | 0.1981 | 0.7863 | 0.7866 | 0.04 | 0.18 | 0.21 | 140.1 | 360.4 | 0.62 | 0.62 | 0.265 | 0.904 | 0 |  |  |
| 1000 | -7.5 | 20.61 | 1554.0 | high | 1 | 0.2959 | 0.3125 | 1.6627 | 1.6676 | 0.29 | 0.26 | 0.29 | 120.1 | 234.4 | 1.55 | 1.56 | 0.461 | 1.815 | 0 |  |  |
| 1000 | -5 | 24.14 | 1259.0 | high | 1 | 0.4821 | 0.5057 | 3.2559 | 3.2696 | 0.42 | 0.39 | 0.43 | 105.3 | 162.0 | 3.35 | 3.38 | 0.796 | 3.462 | 0 |  |  |
