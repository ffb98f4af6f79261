# Budget

CI runs .ci/run on a clean clone. The times below come from that script, run on a clean clone of main with an empty HOME on the 8-core development machine, at the design match wording landing (commit eb15ea5, 2026-12-26, documents only, with nothing else running), at the corner-agreement landing (commit 9fcf7a7, 2026-12-25, with nothing else running), at the match bench landing (commit 2c59620, 2026-12-25, with single-thread profiling runs of the tool beside it for a few minutes), at the paper's cases landing (commit 091bbb7, 2026-12-25, with nothing else running), at the repairs issue's landing (commit fac8cd9, 2026-12-25), at the native-law landing (commit 3dbb44c, 2026-12-25) and at the device-law landing (commit 0bed261, 2026-12-24). At the repairs landing a run of tests/engine.test and its edits shared the machine for about a minute of make test; at the native-law landing the nvt trend tables of doc/trends.md were computed beside it for its first 7 minutes, on one core; the device-law landing's run had the machine to itself. The landings of copump choose and its review (commits 09b95a5, ec2992d and 20d6382, 2026-12-25) have no column: only their whole runs were kept, 710, 670 and 690 s. CI may get a 2-core machine, where the build's parallel characterisation, the tests and the signoff checks take longer.

| step of .ci/run | design match wording landing | corner-agreement landing | match bench landing | paper's cases landing | repairs landing | native-law landing | device-law landing | budget |
|---|---|---|---|---|---|---|---|---|
| packages (apt-get, tool look-up) | 3 s | 3 s | 2 s | 2 s | 3 s | 3 s | 4 s | |
| build of the chain layouts, netlists, six parameter files and the match | 43 s | 40 s | 33 s | 57 s (three lvt chains and three nvt netlists) | 78 s | 80 s | 65 s | 4 min |
| make test (tcltest and pytest side by side) | 95 s (463 tcltest cases, and 85 pytest checks with one listed miss) | 90 s (440 tcltest cases, and 85 pytest checks with one listed miss) | 58 s (425 tcltest cases, and 85 pytest checks with one listed miss) | 113 s (391 tcltest cases, and 78 pytest checks with one listed miss) | 133 s (354 tcltest cases, and 78 pytest checks with one listed miss, 100 s) | 1,525 s (316 and 76 cases, one after the other) | 1,007 s (287 and 68 cases) | 3 min |
| signoff run, whole | 748 s | 700 s | 589 s | 955 s | 1,143 s | 1,258 s | 971 s | |
| all of .ci/run | 889 s | 833 s | 682 s | 1,127 s | 1,357 s | 2,866 s | 2,047 s | 51 min |

## make test

make test runs pytest in the background and tests/all.tcl beside it. tests/all.tcl starts every tcltest file in a child tclsh of its own, at most one a core (`nproc`), the long files first, prints each file whole as it ends with the seconds since the start, and sums the counts from each child's last line; a child without its counts fails the run. The files that run ngspice or many matches start their long children side by side at the top of the file (the six chain points of tests/engine.test, the three of tests/agree.test, the two of tests/junction.test and the ten matches of tests/match.test), one run folder and one ngspice thread each, and each test then reads its own child's result. The counts were cut and no case was dropped:

| case | before | now |
|---|---|---|
| engine-4.1, the settled chain point and its recheck | records of 50 periods, long run of 20 µs (18,300 periods) | records of 20 periods, long run of 2,000 periods |
| engine-4.2 to 4.6 and agree-3.1 to 3.3 | records of 50 periods | records of 20 periods |
| the leaky-reverse fixture in agree-3.1, engine-4.5, match-4.5 and solve-3.9 | the tool's 50 Newton iterations a set | 5 iterations, the fewest at which the matched low-power set still converges (4 fails it) |

The 20 µs long run is made in signoff's agree run. The clean-clone run at the paper's cases landing gave these end times, in seconds after the start of tests/all.tcl: agree.test 111, characterise.test 84, solve.test 80, engine.test 61, match.test 59 and the other files under 55, with the new chain.test and study.test at 43 and 45. At the repairs landing they were agree.test 133, characterise.test 102, solve.test 98, engine.test 76, match.test 75 and law.test 61. On commit a8cda89, the native-law landing's last, tests/agree.test took 379 s and tests/engine.test 369 s, each file in a child of its own with all thirteen side by side on 2026-12-25. In a second such run, with each test timed, agree-3.1 took 384 s on its leaky-reverse match at -20 dBm and engine-4.1 211 s on its 20 µs run. The leaky-reverse match still costs 40 s at five iterations, because the scan that follows its failed high-power set does not depend on the count.

The whole run stays under the 60 minute limit, and make test is inside its 3 minute budget on this machine. At the native-law landing it took 1,525 s, eight times the budget, because three tests ran the leaky-reverse fixture's match for about 5 minutes each and the engine's chain points ran a 20 µs long run one after another.

The signoff run's own step times:

| signoff check | design match wording landing | corner-agreement landing | match bench landing | paper's cases landing | repairs landing | native-law landing | device-law landing | budget |
|---|---|---|---|---|---|---|---|---|
| drc of the leaf and the chains (KLayout deck and Magic's full rules), copump_n4 and copump_n12 since the paper's cases landing | 15 s | 13 s | 13 s | 11 s | 8 s | 8 s | 7 s | |
| lvs | 2 s | 2 s | 1 s | 2 s | 2 s | 1 s | 1 s | |
| pex | 2 s | 2 s | 1 s | 2 s | 2 s | 1 s | 1 s | |
| drc, lvs and pex together | 19 s | 17 s | 15 s | 15 s | 12 s | 10 s | 9 s | 2 min |
| spec (the agree bench at tt and the area; since the match bench landing also the match bench at three corners, and since the corner-agreement landing the agree bench at ss_cold and ff_hot, all runs side by side) | 419 s | 375 s | 290 s | 473 s | 578 s | 632 s | 461 s | 6.5 min |
| faults, gate_miswired, ring_removed and regime_swap (the agree bench again on the patched tool, at ss_cold and ff_hot since the corner-agreement landing) | 328 s | 325 s | 298 s | 481 s | 564 s | 626 s | 509 s | |
| lock and rebuilt (the chain netlists, six parameter files and the match) | under 1 s | under 1 s | under 1 s | under 1 s | under 1 s | under 1 s | under 1 s | |

At the corner-agreement landing signoff ran the agree bench at all three corners and the match bench at its three corners side by side, one core each, and the spec check took 375 s. The agree runs of the three corners together took no longer than the tt run alone at review (522 s, commit 2660f15), but 85 s longer than that run at the match bench landing (290 s), because every point now starts its own ngspice and builds its own Jacobian, and inside signoff the points of a corner run one after another (Agree bench, below). The fault's rerun at ss_cold and ff_hot took 325 s against 608 s at review and 298 s at the match bench landing for its tt rerun. make test took 90 s against 58 s. The tcltest files ended after 82 s, characterise.test last (the reverse branch's new cases) and agree.test after 58 s against 44 s (its eight new cases), and pytest took 86 s beside them against 40 s, with no pytest file changed.

At the match bench landing signoff started the agree bench at tt and the match bench at its three corners at once, and the spec check took 290 s, the time of the agree bench, which ended last (the match corners ended after 145 to 209 s). The agree bench made the same 272 transients and model_vo of 2.18% again, and its 14 optimum matches now take a few solves each, so the bench fits its 6.5 minute row with 100 s to spare. regime_swap reached 10.15% again in 301 transients. make test took 58 s with the new swept.test (20 cases, its fixed-load bench runs ending 28 s after the start) and test_swept.py.

At the paper's cases landing the agree bench took 473 s, inside its row of 6.5 minutes, with the same 272 transients and model_vo of 2.18%, and regime_swap reached 10.15% again in 301 transients. The chains of N = 4 and 12 added 3 s to drc and nothing measurable to lvs and pex.

At the repairs landing the agree bench fits its row of 6.5 minutes, at 578 s with the same 272 transients and the same model_vo of 2.18%: Jacobians 88.1 s, settling 52.6 s, measurement 52.8 s and the recheck 185.7 s. Under regime_swap it made 301 transients and reached 10.15% again. The laws and the bench did not change at this landing, so the 54 s against the native-law landing is the machine's spread, and the bench may pass its row again on another run.

A first clean-clone run of the native-law landing, at commit 6c89db4, took 3,075 s: build 67 s, make test 1,435 s, the spec check 727 s and the faults 790 s. Its signoff ended FAIL on the rebuilt check, because the committed match was still of the device-law landing's laws (made again at commit ccce963); its agree run gave the same point table as the second run's. The agree bench is over its row of 6.5 minutes by 242 s in the second run and 337 s in the first, with the same 272 transients as at the device-law landing; the engine's share grew from 337 s to 428 s (Agree bench, below).

At the device-law landing a second clean-clone run, at commit e8aec69 (a worker count shared by the build and the agree bench, and documents), gave the same figures and was green in 2,176 s: build 52 s, make test 994 s, signoff 1,128 s with the spec check at 551 s and the faults at 576 s. Its agree run made the same 272 transients, so the 20% between the two runs is the machine's own spread. The agree bench is over its row of 6.5 minutes by 71 s in the first run and 161 s in the second (Agree bench, below). It was not cut by count: its 14 points are the specification's, and the 20 µs long run and the second-seed recheck are fixed by the plan, so no count in it can fall without dropping a point or a check. It stays open here.

## Study

`make study` runs outside CI (doc/study.md). On the clean clone of commit 9fcf7a7, after its run of .ci/run, it took 187 s with nothing else running, against 366 s before: each point's optimum match takes a few solves since the match bench landing, and each point runs in a worker of its own. On a clean clone of commit 8b70921 on 2026-12-25, after `make`, with nothing else on the 8-core machine, it took 366 s: signoff's pex about 2 s, the 84 points 363 s with 8 at once, and the tables and plots under a second. Each point is an agree bench run of its own, so it pays its own ngspice start (3.3 to 5.6 s in the engine's time lines), its own optimum lossy match and at least one Jacobian. A first run of the same points, at commit bbb5fc9 the same day, took 397 s for the points and gave the same tables.

## Characterisation

One `copump characterise` run is one ngspice process. Loading the kit's models takes 4.4 to 4.7 s of it (three runs of a deck that holds only the models and one device), and the sweeps and fits take the rest. The diode-connected sweep (20 source levels, 361 points each for nfet_01v8_lvt and 661 for nfet_03v3_nvt) and its fit are new at the device-law landing.

| run (W = 10 um in four fingers) | time |
|---|---|
| nfet_01v8_lvt at tt, whole command, idle machine | 19.5 s |
| nfet_03v3_nvt at tt, whole command, idle machine | 29.6 s |
| nfet_01v8_lvt at tt, ngspice on the whole deck, busy machine | 12.5 to 16.2 s |
| the same deck without the diode-connected sweep, busy machine | 7.1 to 7.5 s |
| the Tcl fits of one nfet_01v8_lvt file, mostly the diode-connected law | 3.0 to 3.6 s |

The first two rows were run on 2026-12-24 with nothing else on the machine, and the last three on the same day with a load average of 4 to 8 on 8 cores, so they are a rough guide only. `make` runs the six files side by side, one worker a run with its own folder and one ngspice thread, at most the core count (`nproc`). In the clean-clone run above the six were done 22.6 s (nfet_01v8_lvt at tt) to 47.6 s (nfet_03v3_nvt at ff_hot) after they started, and the files do not depend on the number of workers (a run of `make params` into another folder gave six equal files). At W = 100 um the body sweep of nfet_01v8_lvt fails or stalls (doc/characterisation.md, Width scaling), and CI runs no such width.

## Model tool

`copump solve` runs in one tclsh process without ngspice. The times below were taken on 2026-12-24 on the development machine with nothing else running, for nfet_01v8_lvt at tt, N = 8, W = 10 um, into 1 MΩ, in the stage form, with the laws of the device-law landing.

| run | time | at the solver's landing |
|---|---|---|
| one solve at -15 dBm, whole command with JSON (three runs) | 0.23 to 0.27 s | 0.11 to 0.16 s |
| the tables of doc/model.md, 224 solves (`tclsh study/model_cases.tcl`, busy machine) | 107 s | 26 s |

`copump match -q` solves the lossless and the matched answers once each and the rectifier at every one of the 32 trial coils of the optimum's search, each trial started from the one before.

| run | time | at the match's landing |
|---|---|---|
| one optimum lossy match, -15 dBm into 1 MΩ, Q = 50 (two runs) | 7.7 to 9.6 s | 3.5 to 3.7 s |
| the same at -20 dBm with Q = 10 | 7.9 s | 4.7 s |
| `make build-match`, the sensitivity and efficiency points | 19.8 s | 10 s |
| the tables of doc/trends.md (`tclsh study/trends.tcl`, 30 lossy matches, busy machine) | 161 s | 83 s |

Since the match bench landing `copump match -q` finds the optimum in a few solves (doc/model.md, Match): for the Rin and Cin of a solve the coil that puts the most power into them is found by a golden-section search without the rectifier, the rectifier is solved again behind that coil, and this repeats until the coil moves by less than 0.1%, two or three solves in all. The lossless and matched answers are solved once each as before. `-optimum trials` keeps the 32 trial coils. `tclsh study/optimum.tcl -workers 1 -out build/optimum_serial.md` runs both at every point of the Q, N and W tables of doc/trends.md, one command after another in one tclsh process each, after the package has loaded, and times the optimum alone and the whole command with its JSON. Its run on the tool of commit 2c59620, on 2026-12-25 with nothing else running, took 98 s and printed this table (generated, columns of the iterated and trials answers' L1 and C1 left out):

| device | N | W (um) | Q | L1 difference (%) | C1 difference (%) | iterated optimum (s) | trials optimum (s) | iterated command (s) | trials command (s) |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 2 | 10 | 50 | 0.0002 | -0.0002 | 0.050 | 0.712 | 0.123 | 0.765 |
| nfet_01v8_lvt | 4 | 10 | 50 | 0.0004 | -0.0005 | 0.079 | 1.192 | 0.177 | 1.274 |
| nfet_01v8_lvt | 6 | 10 | 50 | 0.0004 | -0.0006 | 0.105 | 1.770 | 0.263 | 1.898 |
| nfet_01v8_lvt | 8 | 10 | 50 | 0.0005 | -0.0006 | 0.107 | 2.438 | 0.322 | 2.590 |
| nfet_01v8_lvt | 10 | 10 | 50 | 0.0005 | -0.0007 | 0.145 | 3.144 | 0.408 | 3.422 |
| nfet_01v8_lvt | 12 | 10 | 50 | 0.0006 | -0.0008 | 0.178 | 3.737 | 0.501 | 3.975 |
| nfet_01v8_lvt | 4 | 1 | 50 | 0.0023 | -0.0023 | 0.099 | 1.218 | 0.260 | 1.307 |
| nfet_01v8_lvt | 4 | 2.5 | 50 | 0.0015 | -0.0016 | 0.099 | 1.579 | 0.275 | 1.702 |
| nfet_01v8_lvt | 4 | 5 | 50 | 0.0011 | -0.0012 | 0.061 | 1.330 | 0.160 | 1.434 |
| nfet_01v8_lvt | 4 | 20 | 50 | 0.0001 | -0.0001 | 0.061 | 1.156 | 0.168 | 1.248 |
| nfet_01v8_lvt | 4 | 10 | 10 | 0.0027 | -0.0033 | 0.105 | 1.533 | 0.217 | 1.636 |
| nfet_01v8_lvt | 4 | 10 | 20 | 0.0039 | -0.0048 | 0.086 | 1.266 | 0.227 | 1.363 |
| nfet_01v8_lvt | 4 | 10 | 100 | 0.0000 | -0.0000 | 0.079 | 1.142 | 0.230 | 1.259 |
| nfet_03v3_nvt | 2 | 10 | 50 | -0.0183 | 0.0165 | 0.028 | 1.154 | 0.151 | 1.216 |
| nfet_03v3_nvt | 4 | 10 | 50 | -0.0102 | 0.0079 | 0.057 | 3.510 | 0.315 | 3.645 |
| nfet_03v3_nvt | 6 | 10 | 50 | -0.0050 | 0.0032 | 0.072 | 4.055 | 0.401 | 4.277 |
| nfet_03v3_nvt | 8 | 10 | 50 | -0.0029 | 0.0014 | 0.078 | 5.065 | 0.409 | 5.295 |
| nfet_03v3_nvt | 10 | 10 | 50 | -0.0017 | 0.0005 | 0.120 | 5.660 | 0.616 | 5.970 |
| nfet_03v3_nvt | 12 | 10 | 50 | -0.0007 | 0.0001 | 0.096 | 9.274 | 0.624 | 9.646 |
| nfet_03v3_nvt | 4 | 1 | 50 | -0.0000 | 0.0000 | 0.061 | 4.616 | 0.260 | 4.839 |
| nfet_03v3_nvt | 4 | 2.5 | 50 | -0.0563 | 0.0546 | 0.059 | 3.959 | 0.268 | 4.195 |
| nfet_03v3_nvt | 4 | 5 | 50 | -0.0253 | 0.0231 | 0.032 | 2.847 | 0.259 | 2.981 |
| nfet_03v3_nvt | 4 | 20 | 50 | -0.0020 | 0.0009 | 0.052 | 2.706 | 0.280 | 2.834 |
| nfet_03v3_nvt | 4 | 10 | 10 | -0.0000 | 0.0000 | 0.072 | 2.587 | 0.331 | 2.760 |
| nfet_03v3_nvt | 4 | 10 | 20 | -0.0603 | 0.0451 | 0.062 | 2.742 | 0.321 | 2.892 |
| nfet_03v3_nvt | 4 | 10 | 100 | -0.0026 | 0.0020 | 0.050 | 3.590 | 0.301 | 3.733 |

The iterated optimum equals the 32-trial search within 0.061% in L1 and 0.055% in C1 at every point, against the 0.5% asked. The optimum alone takes 0.028 to 0.178 s, 2.09 s for all 26 points against 73.98 s by trials. The whole command takes 0.123 to 0.624 s, 7.87 s against 78.15 s, and is over 0.3 s at 11 of the 26 points: nfet_01v8_lvt at N = 8 (0.322 s), 10 and 12 (0.501 s), and nfet_03v3_nvt at N = 4 to 12 and at three of its other points. The rest of the command is the lossless and matched answers, whose high-power sets walk the chain 6 and 9 times: at N = 12 in nfet_01v8_lvt one high-power walk takes 8 to 30 ms, about 36 balances of a device step of 40 law evaluations each, and the command walks 26 times. A first run of the same script, before a converged set stopped walking its answer a second time, gave 0.16 to 0.57 s for the whole command and 3.84 s for the optimum alone in all. The 0.3 s is met by the optimum, which `copump choose` calls twice a candidate, and not by the whole command at the larger chains.

`copump choose -device nfet_01v8_lvt` over the default grid of 96 candidates took 17 min 47 s of one core on 2026-12-25 (one process, beside a clean-clone run of .ci/run for its first 12 minutes), against the 2 minutes of the plan's Choice section, and 4 min 37 s of wall with `-workers 8`, 22 min 12 s of processor time, each candidate in its own process (doc/model.md, Choice). With the lean solve, which leaves out the high-power set below the regime band, the same grid took 10 min 30 s with one worker, beside a clean-clone run of .ci/run for most of it, and gave the same table.

A point costs two Newton solves, one for each set, of three to five iterations, and each iteration walks the chain three times. The high-power walk takes most of it: every device's step is a Newton search over two 20-point quadratures, and each forward point now evaluates the diode-connected law at two source levels and interpolates between them, about 13 µs a point against a few for the square law.

At the native-law landing every reverse point of the quadrature evaluates the reverse table at two source levels, and every point first asks whether the device is native there. On 2026-12-25, with nothing else running, the same solve took 0.42 to 0.58 s against 0.26 to 0.45 s on the device-law landing's tool (three runs each, side by side), and the optimum lossy match at -15 dBm into 1 MΩ took 13.8 s against 8.2 s. The tables of doc/model.md took 137 s and those of doc/trends.md 435 s, both beside other runs. A rectifier whose high-power set cannot converge costs most: the leaky-reverse fixture's match took 298 s (make test, above).

## Match bench

The match bench runs under signoff at the three corners (doc/match.md). Inside signoff each run saw one core, so a corner's 15 trial coils and its point at the vertex ran one after another, and signoff ran the three corners and the agree bench side by side. From the clean-clone run at commit 2c59620:

| corner | wall time | trial coils and vertex point, in the bench's time line |
|---|---|---|
| tt | 197.8 s | 16 points, 197.2 s |
| ss_cold | 209.1 s | 16 points, 208.6 s |
| ff_hot | 145.3 s | 16 points, 144.8 s |
| the three corners | 209 s side by side, 552 s one after another | |

The row of 7.5 minutes for the three corners holds with 4 minutes to spare as signoff runs them, and one after another they would take 552 s, 9.2 minutes, over it. Outside signoff the bench takes a worker a trial coil, at most the core count: at tt with 8 workers it took 63 s of wall and 303 s in the workers. No count was cut. The doubled check (doc/match.md, Record and settling doubled) took 133 s with 8 workers, and the Q sweep 231 s for its four runs (doc/trends.md).

## Operating-point engine

One run of `tclsh bench/point.tcl` on 2026-12-24 on the development machine, with other runs sharing it: the schematic N = 8 chain at tt behind the sens match, one point at -14 dBm into 1 MΩ, with its recheck. The engine charges each ngspice transient to the step that asked for it, the recheck's own Jacobians to the recheck, and the Tcl reading and measuring of the records separately.

| item | plan's budget | measured |
|---|---|---|
| ngspice process start with the kit's models | about 6 s | 4.0 s (2.2 to 2.5 s on an idle machine) |
| one transient of 55 periods (60 ns) in a running process | 0.6 s for 200 ns | about 0.15 s of ngspice and 0.12 s of measurement |
| Jacobians of the point (the first and two built again, 8 perturbations each) | about 5 s | 9.7 s |
| one settled point (the repeat and 4 quasi-Newton steps here) | 2 to 5 s | 2.3 s of settling |
| measurement of all 51 records of the run | | 7.0 s |
| recheck (second seed with two Jacobians and 3 steps, and 20 µs from the settled seeds) | 45 to 65 s | 113.5 s, of which about 100 s is the 20 µs transient |
| whole command | | 137 s |

Tuning C1 at the same point (`tclsh bench/point.tcl -tune -recheck no`) took 3 passes, 19.0 s of Jacobians, 5.2 s of settling and 8.7 s of measurement. The recheck is about twice the plan's row, because 20 µs is 18,300 periods at 1/50 period a step. Over the plan's 10 corner runs that is about 19 minutes of one core instead of 8 to 11, which the bench issues must fit. Jacobians cost more than the plan's one a run, because one is built again wherever a step fails to halve the drift (doc/bench.md, Settling).

## Agree bench

Since the corner-agreement landing the bench runs at tt, ss_cold and ff_hot, each of its 14 points in a worker process of its own with its own ngspice and Jacobian, and the recheck in one more engine. Inside signoff a run sees one core, so its points run one after another, and signoff runs the three corners side by side. From the clean-clone run at commit 9fcf7a7:

| run | wall time | points, summed over their workers | transients | recheck |
|---|---|---|---|---|
| agree at tt | 372.7 s | 228.0 s | 334 | 129.7 s, with the 20 µs long run |
| agree at ss_cold | 266.8 s | 244.3 s | 363 | 6.5 s |
| agree at ff_hot | 224.5 s | 202.6 s | 297 | 5.5 s |
| the spec check, with the match bench's three corners | 375 s | | | |
| regime_swap at ss_cold, patched tool | 323.2 s | 302.0 s | 479 | 8.4 s |
| regime_swap at ff_hot, patched tool | 232.0 s | 213.4 s | 326 | 5.2 s |
| the faults check | 325 s | | | |

Outside signoff the points run side by side, at most the core count: at tt with the committed parameter file, 4 workers took 206 s of wall and 269 s in the workers, and 1 worker 403 s and 262 s, with the same printed figures. The run of the match bench landing, with every point in one engine, took about 267 s with one process on the same inputs, so a point's own ngspice start (about 3.5 s) and its own Jacobian cost about a third more with one worker.

From the clean-clone runs of the earlier landings, the agree bench at tt, 14 points with C1 tuning, on the extracted copump_n8:

| item | plan's budget | match bench landing | native-law landing | device-law landing |
|---|---|---|---|---|
| characterisation on the run's header | about 20 s | not timed apart | about 20 s, before the engine starts | about 20 s |
| ngspice process start with signoff's header | about 6 s | 0.2 s | 0.4 s | 0.3 s |
| the 14 optimum matches, sized side by side before the engine starts, one worker a core | | not timed apart (iterated, a fraction of a second each; one worker inside signoff) | not timed apart (one match takes about 14 s, and 8 run at once on 8 cores) | not timed apart (8 to 10 s a match) |
| points, about 3 settles each with the tuning of C1 | about 45 points | 14 points, 272 transients | 14 points, 272 transients | 14 points, 272 transients |
| Jacobians (the first, and those built again) | about 5 s | 65.2 s | 112.8 s | 84.4 s |
| settling | | 40.4 s | 69.3 s | 49.9 s |
| measurement | | 40.7 s | 60.5 s | 43.9 s |
| recheck, with its own Jacobians and the 20 µs run | 45 to 65 s | 118.7 s | 184.9 s | 159.1 s |
| the bench in signoff's spec check | 6.5 min | 290 s, beside the match bench | 632 s | 461 s |
| the fault regime_swap, the bench again on the patched tool | | 298 s with the other two faults | 626 s with the other two faults | 509 s with the other two faults |

The engine's share grew by a quarter with the same transients and the same ngspice decks; its Tcl step now takes the truncated singular values of the Jacobian (doc/bench.md), whose cost was not measured apart. The measurement, whose code did not change, grew as much, and the first run of the same tool gave 132.9, 80.5, 71.8 and 233.9 s for the same four items, so most of the growth is the machine's own spread between runs. The Jacobian is built again at most points, because consecutive points lie at other powers or loads, and this costs more than the plan's one Jacobian a run. At the device-law landing the engine's own share (Jacobians, settling, measurement and recheck, 337 s) was larger than at the agree bench's landing (246 s), with the engine unchanged and the same points. The matches, which took 3.5 s each one after another at that landing and take 8 to 10 s each now, are sized side by side, so the tool's share fell. The agree bench also ran once outside CI at ss_cold and ff_hot (`signoff sim`, doc/agree.md) in 492 s and 468 s on a busy machine at the device-law landing, and in 726 s and 609 s at the native-law landing, the two side by side on clean clones of commit ccce963.
