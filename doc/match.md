# Match bench

The match bench (bench/match.tcl) holds the tool's optimum L-section to the match that a designer finds by sweeping it on the chain. It runs under signoff as a command bench at every locked corner, on $SIGNOFF_NETLIST, the extracted copump_n8, at -15 dBm into 1 MΩ. Its figures are those of the match_l and match_c rows: the tool's L1 within 5% of the swept optimum, and the tool's C1 within 0.75 to 1.25 times the swept C1.

## Swept optimum

The swept optimum is the pair (L1, C1) that puts the most power into the rectifier at the row's available power, with the coil's series loss resistor ωL1/Q in place (Copump architecture, Swept optimum). It is not the 50 Ω point, because a larger coil raises the coil's parallel resistance QωL1 (doc/model.md, Match). The bench finds it as follows, with Q, f and Rs from the locked limits and the 1 MΩ load of the sensitivity row.

1. The tool's optimum and matched answers come from `copump match -q` with the corner's committed parameter file (device/params/nfet_01v8_lvt_CORNER.tcl, which CI's rebuilt check holds equal to a fresh characterisation) and -parasitics $SIGNOFF_NETLIST.
2. Seven trial coils are placed over ±20% of the tool's L1. At each, the tool's C1 that cancels the reactance seen from the source at that coil (`copump solve -l1 L1 -cancel`) starts the engine's C1 tuning, which replaces C1 by the series value that cancels the reactance measured at RF and settles the chain again, at most four times, until C1 moves by less than 0.1%. A tuned C1 outside 0.6 to 1.5 times its start leaves the point not settled (doc/bench.md, C1 tuning). The seeds are the tool's node levels at that coil.
3. The power into the rectifier, the mean of v·i at RF over whole periods of the record, is fitted by a least-squares parabola in L1. Its vertex must lie inside the trial coils, and the fit's RMS residual must not exceed a tenth of its curvature term, the fall of the parabola over half the span.
4. Seven trial coils are placed again over ±20% of that first vertex and fitted the same way. The second vertex is the swept L1.
5. One more tuned point at the swept L1 gives the swept C1.

A point that does not settle, a vertex outside its trial coils or a residual over the bound leaves the run without l_error_pct and c_ratio, so both rows fail for want of their figures, and the run prints why. The trial coils of each pass run side by side in worker processes, at most the core count, each in a folder of its own with its own ngspice process of one thread. A worker's figures do not depend on the others, so the bench's figures do not depend on the number of workers (tests/swept.test, swept-4.1). A worker that fails (an ngspice error or a garbled record) ends the bench with its message and a non-zero exit.

## Figures

| figure | unit | row | meaning |
|---|---|---|---|
| l_error_pct | % | match_l, at most 5% (locked) | \|L1_tool − L1_swept\| / L1_swept |
| c_ratio | | match_c, 0.75 to 1.25 (locked) | C1_tool / C1_swept |
| settled_min | | match_settled, at least 1 | 0 when a trial coil or the point at the vertex did not settle, left its C1 window or had no answer from the tool |
| matched_l_error_pct | % | printed | the matched answer's L1 against the swept L1 |
| fit_residual | | printed | the last fit's RMS residual over its curvature term, at most 0.1 |
| tool_l1, tool_c1, tool_vo, matched_l1, matched_c1 | H, F, V | printed | the tool's answers |
| swept_l1, swept_c1, swept_p_rf, swept_vo | H, F, W, V | printed | the swept optimum and the chain at it |
| vertex_a, vertex_b, best_trial_l1 | H | printed | the two vertices and the trial coil of the most power |
| coil_q, f_rf, rs_ohm, pav_dbm, rl_ohm | | printed | the conditions used |

The trial points, with their start and tuned C1, power and Vo, are written to points.md in the run folder, and the wall time and the sum of the workers' times go to the standard error.

| option | default | meaning |
|---|---|---|
| -dir D | SIGNOFF_DIR | run folder, with a folder a trial coil |
| -netlist FILE, -cell CELL | SIGNOFF_NETLIST, copump_n8 | the chain |
| -header FILE | SIGNOFF_HEADER, else the kit's models at the corner | model header of the decks |
| -corner C, -params FILE, -limits FILE | SIGNOFF_CORNER or tt, the corner's committed file, signoff/rectifier.limits.toml | conditions and the tool's parameters |
| -pav DBM, -rl OHM, -q Q | -15 dBm, sens_rl, coil_q | the point |
| -parasitics yes\|no | yes | give the netlist to the tool as its extracted capacitors |
| -fixed "RIN CIN" | | a fixed Rin ∥ Cin stands in for the rectifier, and the tool is not run |
| -workers N | the core count | trial coils run at once |
| -record-periods N, -settle-steps N | 50, 8 | the engine's record and settling limits |

## Checks

| check | what it holds |
|---|---|
| tests/swept.test swept-1.1 to 1.7 | the parabola's vertex from exact samples, a vertex just outside the span refused and one just inside kept, a noisy fit just past its residual bound refused and one just inside kept, an upward parabola, too few points, a garbled value and a zero span refused |
| swept-2.1, 2.2 | the larger of two unequal powers picked in both orders; no points or a garbled power refused |
| swept-3.1 to 3.3 | a worker's record read by name with its reason whole, a missing, garbled or repeated figure refused, the points table of a first pass that ended the run, the trial coils |
| swept-4.1 | the fixed load's figures with one worker and with seven, equal to the last digit printed |
| swept-4.2 to 4.5 | limits without coil_q, a missing netlist, a garbled ngspice record and a bad -fixed each fail with a message and exit status 1 |
| tests/python/test_swept.py | the hand calculation below, and four planted errors that it catches |

The hand calculation replaces the rectifier by a fixed 18 kΩ ∥ 180 fF (tests/cases/rc_fixed.spice), close to the chain's Rin and Cin at the sensitivity row. With C1 cancelling the reactance, the power into the load is a ratio of polynomials in x = 1/(ωL1), and its stationary points are the roots of a cubic, which numpy solves. The bench's swept L1 on the same load, through ngspice with its C1 tuning, fits, refits and the point at the vertex, equals the largest root's coil within 1% (76.78 against 76.85 nH in the run of 2026-12-25). The same calculation with Rin halved or doubled moves the coil by -14.5% and +12.3%, with the coil's series loss written as a parallel one by +119%, and with the power into the whole network taken instead of the power into the load by -8.7%, so a factor of 2 in power, the two loss forms exchanged or the wrong power would each fail the check.
