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

## Results

From signoff's spec check in the clean-clone run of .ci/run at commit 2c59620 on 2026-12-25, on the extracted copump_n8 at -15 dBm into 1 MΩ at Q = 50, with signoff's header at each corner:

| corner | tool L1 (nH) | swept L1 (nH) | l_error_pct (%) | tool C1 (fF) | swept C1 (fF) | c_ratio | matched L1 error (%) | fit residual | settled_min | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 84.62 | 85.49 | 1.014 | 180.6 | 175.9 | 1.027 | 10.37 | 0.0164 | 1 | 197.8 |
| ss_cold | 86.54 | 86.98 | 0.506 | 169.8 | 166.0 | 1.022 | 10.14 | 0.0170 | 1 | 209.1 |
| ff_hot | 82.39 | 83.67 | 1.534 | 193.4 | 187.8 | 1.030 | 10.62 | 0.0178 | 1 | 145.3 |

match_l is met at every corner, at most 1.53% against 5%, and match_c at 1.022 to 1.030 against 0.75 to 1.25. The tool's optimum lies 0.5 to 1.5% below the swept coil and its C1 2 to 3% above the swept C1, while the matched answer, which presents 50 Ω, lies about 10% below. Inside signoff each run saw one core (the bench's time line gives one worker), so the 15 trial coils and the point at the vertex of a corner ran one after another, and signoff ran the three corners side by side with the agree bench (doc/budget.md, Match bench).

### Record and settling doubled

The figures were checked once outside CI against a run with the record and the settling both doubled (`-record-periods 100 -settle-steps 16`), at tt with the kit's models, on 2026-12-25:

| figure | record 50 periods, 8 steps | record 100 periods, 16 steps | change |
|---|---|---|---|
| swept L1 (nH) | 85.49 | 85.47 | -0.02% |
| swept C1 (fF) | 175.9 | 175.97 | +0.04% |
| l_error_pct (%) | 1.014 | 0.993 | -0.021 points |
| c_ratio | 1.027 | 1.026 | -0.1% |

Both figures move by less than 1%: l_error_pct by 2% of its own value, which is 0.02% of the swept coil, and c_ratio by 0.1%. The doubled run took 133 s against 63 s for the plain one, both with 8 workers.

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

## Q sweep

`make q-sweep` runs the bench at tt at Q = 10, 20, 50 and 100 with `-q` (which reaches the tool and the engine's loss resistor alike) and 32 settling steps a point, and writes build/q_sweep/table.md; doc/trends.md (SKY130 Table II) holds its table and what it shows. Where the first pass's vertex falls outside its trial coils, the sweep runs the bench again with `-center` at that vertex, at most three runs a Q.
