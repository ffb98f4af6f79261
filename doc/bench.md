# Operating-point engine

The engine (bench/engine.tcl, Tcl package copump::engine) finds the periodic steady state of a rectifier chain behind the L-section and measures it. It runs one ngspice process in pipe mode (`ngspice -p`) for each engine it starts, with one thread, and drives every point, seed and repeat of that engine through that process with alterparam, reset and tran. The agree and match benches start one engine a point in a worker process of its own, and the agree bench one more for its recheck. Every bench of the block stands on it. bench/point.tcl runs it from the command line on the design's chain.

## Deck

The engine writes engine.sp in the run folder, which is $SIGNOFF_DIR under signoff or the folder it is given, and beside it a .spiceinit (one thread, ngbehavior=hsa) unless signoff has given its own. The deck holds the header, the chain netlist and the source and L-section below. The L-section and source are the bench's own ideal elements, and no ideal element is placed in a cell.

| element | nodes | value |
|---|---|---|
| vsource | source, 0 | sine of amplitude sqrt(8·Rs·P_av) at f_rf, with phase op_phase |
| rsource | source, drive | Rs |
| vdrive | drive, series | 0 V, the current drawn from the source |
| cseries | series, rf | C1 |
| vcoil | rf, coil | 0 V, the coil current |
| lshunt | coil, loss | L1, with initial current op_il |
| rloss | loss, 0 | ωL1/Q, the coil's loss |
| vinput | rf, rfpin | 0 V, the current into the chain |
| xdut | rfpin, out, 0 | the chain cell, ports RF, OUT and VSS |
| rload | out, 0 | RL |

Under signoff the header is $SIGNOFF_HEADER and the chain is $SIGNOFF_NETLIST. Outside signoff the engine writes its own header from the corner of the limits file: `.option seed=N`, the kit's model section of the corner's process (with _mm for a mismatch run) and `.temp`. The seed option matters because every reset expands the netlist again and draws new mismatch without it. Q, f and Rs come from SIGNOFF_COIL_Q, SIGNOFF_F_RF and SIGNOFF_RS_OHM under signoff and from signoff/rectifier.limits.toml otherwise, and a run without them fails. Runs of nfet_03v3_nvt chains use method=gear, because the trapezoidal rule was seen to create energy in such chains at low drive.

Before ngspice starts, the engine reads the cell's subcircuit, checks that its ports are RF, OUT and VSS, and fails on any seeded node that the cell lacks. ngspice's own warning of an initial condition on a missing node also fails the run. Any error line from ngspice, a missing or garbled record, or the end of the process fails the run, and a bench then exits non-zero.

## Settling

One transient runs 55 RF periods with a maximum step of 1/50 period, and the last 50 periods, linearized on the same grid, are the record. A point is settled as follows.

1. Every chain node and OUT is set by .ic (with uic) to a seed, first the tool's per-stage node levels.
2. The match is started in its own steady state, so that no charge deficit of a start-up ramp has to be settled out of the slow modes. From the chain's admittance at RF (the tool's Rin and Cin for the first transient, then the admittance measured in the record before), the engine computes the source phase that puts the zero crossing of RF at t = 0, the coil current and the voltage on C1 at that instant. A first transient started from the tool's estimate is repeated from its measured admittance.
3. The residual of each node is its drift over the record, the slope of its period means times the record length. This is its net charge over the record divided by its capacitance.
4. The seeds of all nodes are moved together by a quasi-Newton step. The Jacobian of the drifts on the seeds is built at the first point that needs it, from one perturbation of each node (1% of its seed, 2 mV at least), and updated by Broyden's rule after every step. The step is the least-squares correction of least norm: the Jacobian's singular directions below 1e-3 of its largest singular value are left out, so that a seed that does not move the drift gets no correction. The nodes of an nfet_03v3_nvt chain relax within a few periods through devices of about 1.3 kΩ, so the drifts follow the output's seed alone, and their Jacobians kept singular values down to 1.7e-6 of the largest, where the Gauss step asked for corrections of up to 1e4 V and no point settled. The smallest share seen on the nfet_01v8_lvt schematic chain was 0.011, ten times above the cut, and its seeds and figures came out unchanged to 12 digits. The drift that the kept directions cannot remove, 0.8 to 3.6 µV a record on the nvt points, is logged and does not count against settling. A step is limited to a quarter of the highest seed. The Jacobian is built again where a step has landed when that step did not halve the largest drift, and before the first step when the Jacobian of an earlier point asks for a correction of more than a tenth of Vo, at most four times in one settle.
5. The point is settled when the correction that the Jacobian asks for is below 0.1% of Vo (of 0.1 V at least) on every node, or when every drift is below 0.1 µV, which holds for a load without slow nodes. At most 8 steps are taken.
6. A point that ends with the load drawing more power than enters RF counts as not settled.

A point that has not settled prints settled = 0 with the figures of its last record, its reason goes to the standard error, and the run goes on. The same holds for a point at which the tool gives no answer. Only an ngspice failure or a missing input ends a run.

The settling window is short on purpose. With 60 periods before the record, the chain's faster modes had died out before the record began, the Jacobian was nearly singular and the quasi-Newton step diverged (a first step of 1.4 V on n1). With 5 periods and the match started in its steady state, the point below settled in 4 steps from the tool's seeds. A Jacobian kept from one point to the next was also far off whenever the next point lay at another power or load: in the first agree run the point at -20 dBm into 1 MΩ, after -5 dBm into 300 kΩ, was asked for a first step of 9.4 V and had not settled after 8 steps, which the rebuilding rule of step 4 cured.

## Measurement

Every figure is taken over whole periods of the record. Powers are means of v·i, amplitudes are fundamental amplitudes from the Fourier sums over the record, and Rin follows the tool's definition Va²/(2·P_rf).

| figure | unit | meaning |
|---|---|---|
| settled | | 1 when the point settled, 0 otherwise |
| steps | | quasi-Newton steps taken |
| vo | V | mean of V(OUT) |
| va | V | fundamental amplitude of V(RF) |
| rin | Ω | Va²/(2·p_rf) |
| cin | F | imaginary part of the fundamental admittance at RF over ω |
| p_rf | W | mean power into the chain |
| p_drawn | W | mean power drawn from the source past Rs |
| p_coil | W | mean power in the coil's loss resistor |
| p_load | W | mean power into RL |
| reflection | | magnitude of the reflection at the source, from the fundamental impedance past Rs |
| c1, c1_start, c1_ratio, passes | F, F, | tuned C1, its start, their ratio and the passes of the loop |
| vds_forward_max, vds_reverse_max | V | largest drain-to-source and source-to-drain voltage of any device over the record |
| vds_max, vgs_max, vgd_max | V | largest magnitude of any device over the record; gate and drain share a node, so vgd_max is 0 |
| vgb_max | V | largest gate-to-body voltage of any device, printed and not rated |
| vsb_max | V | largest source voltage of any device, its source-body junction |
| vtop_peak, vout_peak | V | peaks of node N-1 and of OUT |
| over_rating | | 1 when vds_max, vgs_max or vgd_max exceeds the device's rating (1.8 V for nfet_01v8_lvt, 3.3 V for nfet_03v3_nvt) |
| over_breakdown | | 1 when vsb_max exceeds the model's junction breakdown (11.9 V and 12.69 V) |

Device k is taken to join node k-1 (gate and drain) to node k (source), with its body on VSS, as the chain is drawn. The rating holds the voltages across the gate oxide and the channel, as the tool's does. The gate of an upper device stands far above the grounded body, but while its channel is formed or its surface depleted most of that voltage drops across the depletion layer, so vgb_max is printed apart and flags nothing. The device voltages are read from the node voltages on the record's grid of 50 samples a period, so a peak can be read up to 0.2% low. The mean power into RF plus the coil's loss equals the power drawn from the source, because C1 is lossless (at the point below, 17.80 + 12.54 = 30.34 µW).

## C1 tuning

At a fixed L1, C1 is tuned by a fixed-point loop on the measured admittance at RF. From the record's admittance Y, the engine takes the shunt impedance 1/(Y + 1/(R1 + jωL1)) and sets C1 = 1/(ω·Im) so that the series C1 cancels its reactance, and settles the point again from the seeds and admittance of the pass before. The loop stops when C1 moves by less than 0.1%, and takes at most 4 passes. A C1 outside 0.6 to 1.5 times the start, a loop that has not converged in 4 passes, or a shunt that is not inductive marks the point as not settled, and the run goes on. The start is the C1 that cancels the reactance of the tool's Rin and Cin behind the same L1, which at the tool's L1 is the tool's own C1.

## Recheck

One settled point of a corner run is checked twice more. It is settled again from a second seed shape, every one of its settled seeds 20% high, and the run prints recheck_vo_pct and recheck_rin_pct, the differences of Vo and Rin in percent. It is also run as one transient of 20 µs (18,300 periods) from its settled seeds, and the run prints drift_pct, the change of Vo. Behind the match the slowest time constant is 4 to 5 µs, so 20 µs is four of them. The figures are printed for project rows to hold (0.5%, 2% and 0.5%) and never end the run. A run with no settled point prints `no recheck: no point of this run settled`, and a mismatch sample prints `no recheck: a mismatch sample` and seeds from the typical corner's committed parameter file. The long run can be left out of a recheck. The agree bench makes it at tt only and rechecks in an engine of its own after its points have run in their workers (doc/agree.md, Points).

## Cold start

`make cold-start` runs the schematic chain once from 0 V on every node, with the match at rest and the source switched on at t = 0, for 50 µs behind the schematic chain's sens match (design/match.tcl) at -14 dBm into 1 MΩ, at tt, ss_cold and ff_hot. Vo over the last 50 periods must lie within 0.5% of the engine's settled Vo at the same point, and the script exits non-zero otherwise. It runs outside CI.

## Results

### Hand check

The rectifier is replaced by 50 kΩ ∥ 40 fF (tests/cases/rc_load.spice) behind L1 = 120 nH at -20 dBm, and the engine's figures are compared with the closed form of the same section (tests/section.tcl). Command: `tclsh study/hand_check.tcl`, run on 2026-12-24 (Q 50, f 915 MHz, Rs 50 Ω).

| C1 (fF) | figure | engine | closed form | difference |
|---|---|---|---|---|
| 212.37 | p_rf uW | 3.9121 | 3.9099 | +0.05% |
| 212.37 | p_coil uW | 5.6531 | 5.6652 | -0.21% |
| 212.37 | rin kohm | 49.997 | 50 | -0.01% |
| 212.37 | cin fF | 40.051 | 40 | +0.13% |
| 212.37 | reflection | 0.20729 | 0.20613 | +0.0012 |
| 200.00 | p_rf uW | 2.9306 | 2.8474 | +2.92% |
| 200.00 | p_coil uW | 4.235 | 4.1257 | +2.65% |
| 200.00 | rin kohm | 49.999 | 50 | -0.00% |
| 200.00 | cin fF | 40.053 | 40 | +0.13% |
| 200.00 | reflection | 0.53115 | 0.55017 | -0.0190 |

At the cancelling C1, which is how every bench point is set, every figure lies within 0.25% and the reflection within 0.002. At a detuned C1 the power is 2.9% high. The trapezoidal rule at a step of 1/50 period makes every inductor and capacitor look about 0.13% larger ((ωh)²/12), and a section far off its cancelling C1 turns that into a few percent of power. At 1/100 period the same error is 0.7% (an ngspice run of the section alone gave +2.7%, +0.7%, +0.18% and +0.05% at 50, 100, 200 and 400 steps a period). The detuned case is kept in tests/engine.test as a listed miss (engine-2.2), and the step is kept at 1/50 period because halving it doubles the cost of every bench.

### Chain point

The N = 8 schematic chain (cells/copump_half.spice with the drawn junctions, cells/copump_n8.spice) of nfet_01v8_lvt at tt behind the sens match (L1 = 136.07 nH, C1 = 172.95 fF), at -14 dBm into 1 MΩ. Command: `tclsh bench/point.tcl`, run on 2026-12-25 on a clone of the repairs issue's working tree, beside other runs (3 min 32 s, of which 167 s was the recheck). The tool's column is `copump solve` behind the same section.

| figure | ngspice | tool |
|---|---|---|
| settled, steps | 1, 2 | |
| Vo | 2.89887 V | 2.9361 V |
| Va | 1.08026 V | 1.0585 V |
| Rin | 24.364 kΩ | 22.99 kΩ |
| Cin | 49.706 fF | 50.152 fF |
| power into RF | 23.948 µW | 24.37 µW |
| power drawn from the source | 38.817 µW | |
| power in the coil loss | 14.874 µW | 14.318 µW |
| power into RL | 8.403 µW | |
| reflection | 0.150 | 0.168 |
| largest forward Vds | 0.7535 V | 0.7536 V |
| largest reverse Vds, the rated figure | 1.5637 V | 1.5705 V (device 1) |
| largest Vgb, Vsb | 3.6529 V | 3.6897 V |
| over_rating | 0 | no |
| recheck_vo_pct, recheck_rin_pct | 0.01323 %, 0.01322 % | |
| drift_pct | 0.0276 % | |

The schematic chain meets the tool's Cin within 0.9% and its Vo within 1.3%, and the section sized on the tool's figures reflects 0.15 of the source's amplitude. The peak reverse Vds lies within 0.5% of the tool's. Tuned at the same L1 (`tclsh bench/point.tcl -tune -recheck no`), C1 moves to 173.34 fF, 1.002 times the design's, in 2 passes, and Vo stays at 2.899 V. Before the leaf carried its junctions (the same two commands, run the same day on the leaf of the native-law landing) the schematic chain's Cin was 37.2 fF, 26% under the tool's, the section reflected 0.54 and Vo was 2.22 V, and tuning moved C1 by 1.083 times. On the extracted chain the two Cin agree within 2% (doc/agree.md).

### Cold start

Command: `make cold-start`, run on 2026-12-25 on a clone of the repairs issue's working tree, with the drawn junctions on the schematic leaf (Q 50, f 915 MHz, Rs 50 Ω, -14 dBm into 1 MΩ, L1 = 136.07 nH, C1 = 172.95 fF).

| corner | settled Vo (V) | steps | Vo after 50 µs from 0 V (V) | difference | drift of OUT over the last 50 periods |
|---|---|---|---|---|---|
| tt | 2.89887 | 2 | 2.89942 | 0.019% | +1.84 µV |
| ss_cold | 2.54432 | 2 | 2.54491 | 0.023% | +4.96 µV |
| ff_hot | 3.18424 | 2 | 3.18505 | 0.025% | +0.79 µV |

Every corner reached the settled Vo within 0.03%, and the settled Vo lies 0.019 to 0.025% below the Vo that the chain reaches from 0 V, which the 20 µs run of the recheck also shows (drift_pct 0.028% at tt, Chain point). Each cold start took 379 to 403 s and each settled point 8 to 23 s, while other runs shared the machine, and the whole run took 20 minutes 33 seconds. On the leaf without junctions (the run of 2026-12-24) the chain settled at 2.360, 2.080 and 2.665 V, detuned by its missing Cin, and reached them from 0 V within 0.04%.

## Listed misses

| test | figure | reason |
|---|---|---|
| engine-2.2 | power 2.92% above the closed form at a detuned C1 (reflection 0.55) | the trapezoidal rule at 1/50 period, above |

## Interface

| proc | does |
|---|---|
| `copump::engine::start -dir D -netlist FILES -cell CELL -nodes NODES -device D -corner C ?-header H? ?-seed N? ?-mismatch 0\|1? ?-limits FILE?` | checks the netlist, writes the deck and starts ngspice; returns a handle |
| `copump::engine::settle HANDLE POINT SEEDS ?STEPS?` | settles one point, a dict of pav (W), rl, l1, c1 and optionally rin and cin from the tool; returns its figures |
| `copump::engine::tune HANDLE POINT SEEDS` | tunes C1 at the point's L1 from the point's c1; returns the figures with c1, c1_ratio and passes |
| `copump::engine::recheck HANDLE POINT FIGURES ?STEPS? ?LONG?` | the second seed shape and, unless LONG is 0, the 20 µs run of a settled point |
| `copump::engine::cold HANDLE POINT DURATION` | one transient from 0 V with the source switched on at t = 0 |
| `copump::engine::operating HANDLE EXPRESSIONS` | reset, op and the printed value of each expression, such as a device's threshold |
| `copump::engine::rating HANDLE FIGURES` | adds over_rating and over_breakdown |
| `copump::engine::lines FIGURES ?PREFIX?` | the figures as name = value lines, each in SI units with its unit after it |
| `copump::engine::stop HANDLE` | ends ngspice |
| `copump::pool COMMANDS WORKERS` (the tool's package) | runs the commands side by side, at most WORKERS at once; returns each one's status, output, seconds and ending in command order |

bench/point.tcl takes the chain, match, load and drive of a row of design/match.tcl, whose sections are the schematic chain's, and prints each point's figures with the prefix p1_, p2_ and so on, with the tool's Vo, Cin and largest rated voltage behind the same section (tool_vo, tool_cin, tool_rated_max), the conditions, settled_min and the recheck figures. The time split goes to the standard error.

| option | default | meaning |
|---|---|---|
| -design sens\|pce | sens | row of design/match.tcl, the schematic chain's sections |
| -pav LIST | the row's | available powers in dBm |
| -c1 F | the row's | start C1 |
| -tune | off | tune C1 at the row's L1 |
| -corner C | SIGNOFF_CORNER or tt | corner of the limits and of the seeding parameters |
| -params FILE | | parameter file that seeds the chain |
| -sample | off | a mismatch sample: seeds from tt, no recheck |
| -netlist FILES, -cell CELL | SIGNOFF_NETLIST or the schematic, copump_n8 | the chain |
| -dir D | SIGNOFF_DIR or build/point | run folder |
| -seed N, -limits FILE | 1, signoff/rectifier.limits.toml | outside signoff |
| -steps N, -recheck yes\|no, -recheck-steps N, -long-periods N | 8, yes, 8, 20 µs | limits of the settle and the recheck |
| -record-periods N | 50 | RF periods measured in each transient |
| -iterations N | the tool's | Newton iterations of each of the tool's sets |
