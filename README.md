# Copump

Copump sizes and proves Dickson RF rectifiers for battery-free sensor tags on SKY130. It has two halves that check each other. The model tool (Tcl, `bin/copump`) solves the power-based rectifier model of "Systematic Co-Design of Matching Networks and Rectifiers for CMOS Radio Frequency Energy Harvesters" (Karami and Moez, Sections II to V) and sizes the L-section match. Its command characterise fits the model's device parameters from ngspice runs of the kit's devices, solve and sweep predict the chain's operating point from them, and match sizes the L-section in front of it. The silicon half is a drawn half-stage leaf, a Magic tiler that builds a chain of leaves, and the sign-off of every cell at the three locked corners.

## Design

The rectifier is a single-ended Dickson chain of N diode-connected NMOS devices, N/2 stages. Node k lies between device k and device k+1. Node 0 is VSS and node N is OUT. Odd nodes are coupled to RF and even nodes to VSS through equal MIM capacitors, and OUT has its own storage capacitor Cs.

| port | direction | meaning |
|---|---|---|
| RF | in | RF input from the matching network |
| OUT | out | rectified output, loaded by RL |
| VSS | supply | ground, substrate and guard rings |

The leaf copump_half holds one sky130_fd_pr__nfet_01v8_lvt (W = 10 um in four fingers, L = 0.15 um) with gate and drain on the lower node and source on the upper node, a 22.2 um square sky130_fd_pr__cap_mim_m3_1 (about 1 pF) from the upper node to the far plate, and a p+ substrate guard ring on VSS around the device. The MIM bottom plate (met3) is on the far-plate side, so its substrate capacitance loads RF or VSS and not the chain node. The leaf is drawn by layout/draw_half.tcl, which writes layout/copump_half.mag, and its schematic cells/copump_half.spice is hand-written.

| leaf port | layer | meaning |
|---|---|---|
| lower | met2, left edge | node below: gate and drain |
| upper | met2, right edge | node above: source and capacitor top plate |
| far | met3 | capacitor bottom plate, joined to RF or VSS by the tiler |
| VSS | met1, bottom edge | guard ring and body |

The tiler layout/tile.tcl places N leaves in two rows that abut on their lower and upper ports, the second row turned 180 degrees so that the rows share one VSS rail. It joins odd far plates to an RF rail on met3 and even ones over it to a VSS rail on met4, places Cs (four 25 um cap_mim_m3_1 units, about 5 pF) beside the rows, and labels RF, OUT, VSS and every chain node n1 to n(N-1) on metal in the top cell, so that a bench can reach every node under a layout fault. It writes build/mag, build/gds and the chain netlist build/cells, and prints its bounding box. The netlist is typed out by layout/chain.tcl, which the tiler sources. `make` builds the chains of N = 4, 8 and 12, and cells/copump_n4.spice, copump_n8.spice and copump_n12.spice are the committed copies of their netlists; copump_n8, the 4-stage core, is the chain that the benches run. The same script types out the nfet_03v3_nvt chains copump_nvt_n4, n8 and n12 from the hand-written leaf schematic cells/copump_nvt_half.spice (W = 10 um in four fingers, L = 0.5 um), which has no layout yet.

| cell | area | wiring capacitance | run |
|---|---|---|---|
| copump_half | 801.6 um² | 62.2 fF | signoff run, 2026-12-23 |
| copump_n4 | 9,129 um² (120.12 x 76.00 um) | 478.7 fF | `signoff run --only drawn` and `make study`, 2026-12-25 |
| copump_n8 | 12,929 um² (170.12 x 76.00 um) | 721.2 fF | signoff run, 2026-12-23 |
| copump_n12 | 16,729 um² (220.12 x 76.00 um) | 963.6 fF | `signoff run --only drawn` and `make study`, 2026-12-25 |

The guard ring is checked by layout/check_ring.tcl, because neither the kit's DRC nor its LVS needs one. doc/design_review.rst holds the design review and the test or run that covers each finding, and doc/budget.md the run times.

## Use

```
make
make test
```

`make` installs any missing Debian packages, builds the default design (the chain layouts, GDS and netlists, the parameter files in build/params and the match in build/match.tcl) and prints the tool's answer for the schematic chain of copump_n8 at tt (build/match.tcl, built as design/match.tcl) for the specification's sensitivity and efficiency points, behind the optimum L-section: Pav, RL, L1, C1, Vo and PCE. `make test` runs the tcltest suites (tests/all.tcl, every file in a child of its own, one a core) and, beside them, the independent Python checks of the model (tests/python, pytest).

The Debian packages that `make` installs when they are missing are tcl (tclsh 8.6), tcllib (json and math::linearalgebra), python3-numpy, python3-mpmath and python3-pytest. bin/packages checks them with dpkg-query and installs the missing ones in one apt-get call, as root or through sudo, and prints one line naming them. When none is missing it prints nothing and does not run apt-get. Magic 8.3, Netgen, KLayout, ngspice, the SKY130 kit under $PDK_ROOT and the sign-off command `signoff` come with the machine and are never installed by `make`. If one is missing, `make` stops with a one-line message that names it, for example

```
packages: magic is not on PATH. It comes with the machine, and make does not install it
packages: no sky130A under PDK_ROOT (/opt/pdk). The SKY130 kit comes with the machine, and PDK_ROOT must point at a folder holding sky130A
```

| command | does |
|---|---|
| `make params` | writes the committed parameter files in device/params again |
| `make match` | writes design/match.tcl again: the optimum and matched L-sections of the schematic chain of copump_n8 at tt for the sensitivity and efficiency rows, with Q, f and Rs from the locked limits. They leave out the drawn chain's wiring and plate capacitance, and the drawn chain does not start behind them at either row's power (`copump solve -parasitics` on its extraction, 2026-12-26). Its sections come from `copump match` with -parasitics on its extraction |
| `make check-ring` | runs the guard-ring check on the leaf and every chain |
| `make leaf` | draws layout/copump_half.mag again from layout/draw_half.tcl |
| `make magic SCRIPT=FILE` | runs one Magic Tcl script in batch, failing on any Tcl error |
| `make signoff` | runs `signoff run signoff/rectifier.toml` |
| `make cells` | copies the built chain netlists over the committed ones in cells/ |
| `make study` | runs the paper's cases through the tool and ngspice and draws doc/study_lvt.png and doc/study_nvt.png, once outside CI (doc/study.md) |
| `make leaf-parasitics` | writes design/leaf_parasitics.tcl again, the per-leaf parasitic table of undrawn chains, from the extraction of copump_n8 (doc/model.md, Per-leaf table) |
| `make q-sweep` | runs the match bench on the extracted copump_n8 at tt at Q = 10, 20, 50 and 100, once outside CI, for doc/trends.md (SKY130 Table II) |
| `make cold-start` | starts the schematic chain from 0 V at tt, ss_cold and ff_hot and compares it with the engine's settled point, once outside CI (15 to 21 minutes) |

The cells, corners and specification rows are judged by `signoff run signoff/rectifier.toml`, and only a run whose last line is SIGNOFF PASS is signed off. signoff compares the chain netlist, the parameter files and the match that `make` built with the committed ones. Rows not yet met are listed in signoff/pending, and .ci/run prints them.

## Model tool

bin/copump is a Tcl 8.6 script that loads the package in tool/ and dispatches its subcommands. Every option takes a plain decimal number with an optional exponent, in SI units, and hex, octal, nan and inf are refused with a message that names the option. Each command prints a table, or JSON with -json, and `copump SUBCOMMAND --help` lists its options. The tables of solve, sweep and match give engineering units (kohm, fF, nH, uW) with the unit in the column head or beside the value, and the JSON stays in SI units.

| command | does |
|---|---|
| `copump characterise -device NAME -process P -temp C [-header FILE] [-w W -l L] [-fingers N] [-e E] -out FILE` | runs one ngspice deck on a single device and fits the device parameters of the model into a Tcl dict file |
| `copump solve -device NAME -corner C -pav DBM -rl OHM -n N -w M -l M [-params FILE] [-f HZ] [-l1 H -c1 F [-q Q]] [-l1 H -cancel [-q Q]] [-parasitics FILE \| -leaf FILE] [-form stage\|single] [-high derived\|printed] [-json]` | Va, Vo, regime, Rin, Cin and the level of every chain node for an available power and load, with a lossless match or behind a given L-section |
| `copump sweep` with the options of solve, one of -pav, -rl, -n, -w, -l or -f given as a list | solve at each value, in one table |
| `copump match` with the options of solve, and -q Q for a lossy coil [-optimum iterated\|trials] | L1 and C1 of the L-section: lossless, or the optimum and the matched answer with their powers; the optimum is iterated about a few solves of the rectifier, or found over 32 trial coils with -optimum trials |
| `copump choose -device NAME [-n LIST] [-w LIST] [-workers N] [-json]` | scores every candidate chain of N and W behind its own matches held at every corner, admits those inside the rating, and picks the smallest within 0.1 dB of the best score (doc/model.md, Choice) |

The committed parameter files device/params/DEVICE_CORNER.tcl hold nfet_01v8_lvt (W = 10 um, L = 0.15 um) and nfet_03v3_nvt (W = 10 um, L = 0.5 um), each in four fingers of 2.5 um as the leaf draws them, at the three locked corners. Both equation sets take the law of the diode-connected device, fitted on its own sweep (Vgs = Vds) at 20 source levels from -0.6 to 11 V, and the high-power set takes its body effect at each device's source level at each instant of the period. A device whose threshold lies below zero at its source level, as nfet_03v3_nvt's does at low levels, takes the triode law about v = 0, continuous through it, and no low-power answer is returned for it (doc/model.md, Native device). doc/characterisation.md gives the sweeps, the fitted parameters and their residuals. doc/model.md gives the equations of solve and match, their derivation from the paper, the regime rule and the model's figures for the paper's cases, and doc/trends.md the match trends of the paper's Tables I and II recomputed for SKY130. With -parasitics the tool reads the capacitors of an extracted netlist, solves the RF amplitude of every chain node from them, and adds their charge to Cin. Solve, sweep and match print the largest peak |Vds|, |Vgs| or |Vgd| of each answer with its device and a flag against the device's rating, and the largest |Vgb| and |Vsb| apart, because the body of every device is VSS (doc/model.md, Device voltages).

## Benches

The benches stand on one operating-point engine, bench/engine.tcl. It runs one ngspice process in pipe mode for a whole bench run, places the bench's ideal L-section with its loss resistor ωL1/Q in front of the chain, seeds every chain node from the tool's node levels, settles the periodic steady state by a quasi-Newton step on all node drifts, and measures power, Va, Rin, Cin, the reflection and the device voltages over whole RF periods. It also tunes C1 at a fixed L1 and rechecks a settled point from a second seed and over a 20 µs transient. Q, f and Rs come from the locked limits. doc/bench.md is its reference, with its hand check, a settled chain point and the cold starts.

`tclsh bench/point.tcl` runs the engine on the schematic chain, or on the netlist that it is given, behind the schematic chain's section of a row of design/match.tcl and prints each point's figures as name = value lines, each in SI units with its unit after it; `tclsh bench/point.tcl --help` lists its options. The schematic leaf cells/copump_half.spice gives every finger the diffusion areas and perimeters of its drawn strips, which are the figures Magic extracts, so the schematic chain meets the tool's Cin within 1% at the sens and pce rows. A bench flags a point over rating when a device's |Vgs|, |Vgd| or |Vds| passes its rating, as the tool does, and prints |Vgb| and |Vsb| apart.

The tool's Cin is a model figure, so a board's C1 is tuned on the built chain, and `tclsh bench/point.tcl -tune` does the same on the bench. It keeps the row's L1, settles the point from the start C1 (the row's, or -c1) and replaces C1 by the series value that cancels the reactance measured at RF, for at most four passes, until C1 moves by less than 0.1%. A tuned C1 outside 0.6 to 1.5 times its start, or a shunt at RF that is not inductive, leaves the point not settled.

The agree bench, bench/agree.tcl, is a command bench of signoff/rectifier.toml. At tt, ss_cold and ff_hot it runs the extracted copump_n8 at -20 to -5 dBm into 300 kΩ and 1 MΩ, each point in a worker process of its own behind the tool's optimum L1 with C1 tuned by the engine, and compares Vo, Va and Rin with `copump solve` behind the same section, with the extraction's capacitors (-parasitics) and parameters characterised on signoff's header. It also sets the tool's peak reverse |Vds| beside the bench's (doc/agree.md, Device voltages). Its largest Vo error is the model_vo row at tt and the project's model_vo_corners row at ss_cold and ff_hot, 2.169, 2.494 and 2.725% in the clean-clone run at commit 9fcf7a7 (doc/agree.md). The fault regime_swap, which inverts the solver's regime test, reaches 10.15% at tt and is caught at ss_cold at 24.72%. The same bench, given another chain, runs nfet_03v3_nvt schematic chains of N = 4 and 8, whose Vo the tool meets within 1.9% (doc/agree.md, Native chains).

The match bench, bench/match.tcl, is a command bench of signoff/rectifier.toml on the extracted copump_n8 at the three corners, at -15 dBm into 1 MΩ at Q = 50. It finds the swept optimum L-section, the pair (L1, C1) that puts the most power into the rectifier, from 7 trial coils over ±20% of the tool's optimum with C1 tuned at each and a parabola through their powers, fitted twice, and holds the tool's optimum to it: the tool's L1 within 5% (match_l) and its C1 within 0.75 to 1.25 times the swept C1 (match_c). In the clean-clone run of .ci/run at commit 2c59620 the tool's L1 lay 0.51 to 1.53% from the swept coil and its C1 at 1.022 to 1.030 times the swept C1 at the three corners (doc/match.md, Results). The trial coils run in worker processes, each with its own folder and one ngspice thread (doc/match.md). `make q-sweep` runs the same bench at Q = 10, 20, 50 and 100 at tt for the SKY130 version of the paper's Table II (doc/trends.md).

The study (doc/study.md), run by `make study` outside CI, takes the paper's cases through the tool and ngspice: both devices at N = 4, 8 and 12, into 300 kΩ and 1 MΩ, from -20 to -5 dBm at tt, 84 points, the lvt chains on their extraction and the nvt chains on their schematics. The tool's Vo lies within 6.7% of ngspice at every point but one, N = 4 in nfet_01v8_lvt at -5 dBm into 1 MΩ, where it is 13.8% high with its reverse voltage now inside the characterised branch. The loss that ngspice shows there and the tool lacks is measured and not yet traced (doc/study.md, Results). nfet_01v8_lvt gives more Vo and PCE than the nvt rival at every point, and the rival stays within its rating everywhere.
