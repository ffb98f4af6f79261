# Review cases for the match, the bench engine and start-up

The schematic chain in this folder (chain.inc) is the N = 8 Dickson chain of nfet_01v8_lvt at tt and 27 C, W = 10 um as nf = 4 at L = 0.15 um, with ideal 1 pF couplers, an ideal 5 pF Cs and RL = 1 MOhm, and no extracted parasitics. The L-section is the paper's Fig. 8 with the loss of L1 as a series resistor wL1/Q and Rs = 50 Ohm at 915 MHz. The hand calculations share lsection.tcl and treat the rectifier as a linear Rin parallel Cin. Every ngspice run uses one thread and must start in this folder, because the .spiceinit here sets ngbehavior=hsa. Without it the kit reads nf = 4 wrongly and a device carries 32% more current.

## Operating points of the chain

The chain was driven by an ideal sine at RF from 0 V for 9,150 periods. Rin and Cin come from the fundamental phasors of voltage and current over the last 100 periods, and Vo moved by 0.03% or less between the last two 100-period windows.

| Va (V) | Vo (V) | Pin (uW) | Rin (kOhm) | Cin (fF) |
|---|---|---|---|---|
| 0.60 | 0.482 | 2.26 | 79.5 | 43.5 |
| 0.66 | 0.719 | 3.66 | 59.5 | 42.2 |
| 0.72 | 0.984 | 5.45 | 47.5 | 40.9 |
| 0.80 | 1.374 | 8.47 | 37.8 | 39.4 |
| 0.88 | 1.798 | 12.21 | 31.7 | 38.0 |
| 0.96 | 2.251 | 16.70 | 27.6 | 36.8 |
| 1.04 | 2.727 | 21.95 | 24.6 | 35.8 |

Command: `ngspice -b chain_ideal.sp` (7 points, 3 min 2 s). The Cin of the bare chain is about 41 fF, well below the 0.15 pF used in the hand cases below.

## Case 1: inductor Q decides the sensitivity row

The available power that a matched input needs is Pin (1 + Rin/Rp), with Rp from the paper's (26). Three choices of L1 are compared. A fixed 80 nH reproduces the review's figures. The lossless L1 for Cin = 0.15 pF is the paper's (23). The lossy match solves (23) with Rin parallel Rp until L1 is consistent. The last column searches L1 with C1 retuned for the most power into Rin, so it is the best any L1 can do.

At the plan point (Va = 0.66 V, Pin = 3.88 uW, Rin = 56.1 kOhm, Cin = 0.15 pF), in dBm:

| Q | 80 nH | lossless, 119.2 nH | lossy match | best L1 |
|---|---|---|---|---|
| 10 | -12.9 | -14.5 | -10.9 (48.1 nH) | -11.9 (75.8 nH) |
| 20 | -15.6 | -17.0 | -15.0 (67.6 nH) | -15.5 (88.7 nH) |
| 50 | -18.7 | -19.9 | -19.1 (90.5 nH) | -19.3 (102.4 nH) |
| 100 | -20.6 | -21.5 | -21.2 (102.6 nH) | -21.3 (109.5 nH) |

An 80 nH L1 is the lossless match for this Rin only with Cin = 0.274 pF. At the chain's own 1 V point (Va = 0.72 V, Pin = 5.45 uW, Cin = 40.9 fF), which is what the row asks for:

| Q | lossy match | best L1 |
|---|---|---|
| 10 | -11.4 (66.7 nH) | -13.1 (148.2 nH) |
| 20 | -15.6 (103.2 nH) | -16.5 (166.9 nH) |
| 50 | -19.4 (147.5 nH) | -19.6 (182.8 nH) |
| 100 | -20.9 (169.6 nH) | -21.0 (189.4 nH) |

Commands: `tclsh inductor_q.tcl` and `tclsh inductor_q.tcl 0.72 5.453209e-6 40.91317e-15`.

Holds. The review's three figures are reproduced within 0.1 dB. The only column that puts Q = 10 under -14 dBm is the lossless L1 with the loss added afterwards, and that L1 no longer matches once Rp is in place. Every consistent form needs -13.1 dBm or more at Q = 10, so the row fails there, while at Q = 20 it passes by 1.0 dB or more and at Q = 50 by about 5 dB.

## Case 2: the swept optimum maximises drawn power

Rin = 30 kOhm, Cin = 0.15 pF and Q = 50 at 915 MHz, with C1 set at each L1 to cancel the reactance seen from the source. "Drawn" is the fraction of available power that leaves the source and "into Rin" the fraction that reaches the rectifier.

| point | L1 (nH) | C1 (fF) | Re Z at RF (Ohm) | drawn | into Rin |
|---|---|---|---|---|---|
| 50 Ohm match | 83.39 | 213.5 | 50.0 | 1.0000 | 0.4442 |
| most into Rin | 93.23 | 175.3 | 69.9 | 0.9724 | 0.4589 |

Command: `tclsh swept_optimum.tcl` (it also prints the sweep from 60 to 130 nH in 5 nH steps). With the chain's own 1 V point (`tclsh swept_optimum.tcl 47534.63 40.91317e-15 50 120 220`) the 50 Ohm match is at 147.5 nH with 47.2% into Rin and the best point at 182.8 nH with 50.0%.

Holds. The 50 Ohm point that the plan's secant finds is not the point of most power into the rectifier. The power gained by moving is small (0.14 dB here, 0.25 dB at the chain's 1 V point), but the L1 of the two points differ by 12% and 24%. A tool that models the loss correctly would therefore be judged against a reference that is not the power optimum.

## Case 3: mismatch across reset in one ngspice process

One nfet_01v8_lvt (W = 10, L = 0.15, nf = 4) at tt_mm, Vds = 0.9 V and Vgs = 0.45 V. The section tt_mm sets MC_MM_SWITCH = 1 and MC_PR_SWITCH = 0, and the mismatch is an AGAUSS term in the delvto of the kit's subcircuit. The drain current (uA) after each step, from two runs of the same deck and one run of the deck with `.option seed=11`:

| step | run 1 | run 2 | seed option |
|---|---|---|---|
| as loaded | 1.3411 | 1.3898 | 1.4807 |
| reset | 1.4647 | 1.3993 | 1.4807 |
| reset | 1.2046 | 1.1141 | 1.4807 |
| setseed 11, reset | 1.4807 | 1.4807 | 1.4807 |
| setseed 11, reset | 1.4807 | 1.4807 | 1.4807 |
| setseed 11, alterparam to 0.5 V and back, reset | 1.4807 | 1.4807 | 1.4807 |
| setseed 12, reset | 1.4677 | 1.4677 | 1.4807 |
| setseed 13, reset | 1.5012 | 1.5012 | 1.4807 |

Vth moved from 0.5393 to 0.5528 V over these draws. Commands: `ngspice -b mismatch_reset.sp` (twice) and `ngspice -b mismatch_seed_option.sp`, about 5 s each.

Holds for a plain deck. (a) Two resets in one run give different currents, so every reset draws a new chip. (b) setseed with the same value before each reset gives the same chip, also across alterparam. (c) Seeds 12 and 13 give different chips. The draw made while loading is not covered by a setseed in the control block and changed from run to run, so a bench must not measure before its first seeded reset. With `.option seed=N` in the deck, every reset reseeds to N before the netlist is expanded. The sample is then frozen for the whole process, setseed has no effect, and the draw equals that of setseed N. This is how a run can keep one sample across alterparam and reset.

## Case 4: cold start from 0 V

The match is the lossy L-section at Q = 50 computed from the ideal-drive Rin and Cin (`tclsh match_design.tcl RIN CIN PIN`). Case A is the match for the 1 V point driven at -14 dBm as the row states. Case B is matched at Va = 1.04 V, which needs -14.35 dBm, so it is tuned on the chain that -14 dBm actually charges. Case C is the 1 V match driven at its own -19.37 dBm. Each case ran once from every node at 0 V (uic, 50 us, 45,750 periods) and once from seeded levels (20 us, 18,300 periods), both at a step of 1/50 period, with Vo averaged over the last 100 periods.

| case | L1 (nH) | R (Ohm) | C1 (fF) | Pav (dBm) | seed Vo (V) | Vo cold (V) | Vo seeded (V) | difference |
|---|---|---|---|---|---|---|---|---|
| A | 147.504 | 16.960 | 164.48 | -14.00 | 2.727 | 2.82926 | 2.82875 | 0.02% |
| B | 126.903 | 14.592 | 203.17 | -14.00 | 2.727 | 2.89591 | 2.89486 | 0.04% |
| C | 147.504 | 16.960 | 164.48 | -19.37 | 0.984 | 0.97709 | 0.97715 | 0.01% |

Command: `tclsh cold_start.tcl a` (and b, c), which writes its deck from chain_matched.sp into /tmp/copump_review. Each case took 151 to 158 s for both starts in one process, which is 70 us of simulated time. In case C the chain drew 99.7% of the available power and reached 0.977 V against 0.984 V with the ideal drive, which confirms the match.

Does not hold. From 0 V and from the charged levels the chain reaches the same Vo within 0.04% in all three cases, and the cold start of case C settles at 0.977 V, not at a lower state. The runs show another figure, though. Behind the match the chain approaches its final state with a time constant of about 4 to 5 us (Vo of the cold run in case C was 0.854, 0.935 and 0.963 V at 10, 15 and 20 us), about three times the 1.5 us seen with an ideal drive. A long check run of four slowest time constants must therefore last about 20 us, not 6 us.

## nf against separate fingers

One nfet_01v8_lvt written as W = 10 um with nf = 4 is compared with four W = 2.5 um instances at Vgs = 0.45 V and Vds = 0.9 V. ngspice reads the .spiceinit that lies beside the deck, so the same deck gives both rows.

| deck location | nf = 4 (uA) | four instances (uA) |
|---|---|---|
| bench/review, with ngbehavior=hsa | 1.3422 | 1.3422 |
| a folder with no .spiceinit | 1.7671 | 1.3422 |

Commands: `ngspice -b nf_fingers.sp` here, and the same after copying nf_fingers.sp alone to an empty folder. The leaf schematic therefore writes its fingers as four instances, which read the same under either setting.
