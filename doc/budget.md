# Budget

CI runs .ci/run on a clean clone. The times below come from that script, run on a clean clone of main (commit 300d7ff) with an empty HOME on the 8-core development machine on 2026-12-24. CI may get a 2-core machine, where the signoff checks take longer.

| step of .ci/run | time | budget |
|---|---|---|
| packages (apt-get, tool look-up) | 2 s | |
| build of the chain layouts, netlists, six parameter files and the match | 64 s | 3 min |
| make test (264 tcltest cases, and 63 pytest checks in 26 s) | 434 s | 3 min |
| signoff run, whole | 626 s | |
| all of .ci/run | 1126 s | 50 min |

make test is over its 3 minute budget. The engine's and the agree bench's tests take about 4 minutes of it, most of that the one 20 µs recheck of a chain point and three short bench runs, and the tool's tests the rest.

The signoff run's own step times, from the same run:

| signoff check | time |
|---|---|
| drc, copump_half and copump_n8 (KLayout deck and Magic's full rules) | 6 s |
| lvs | 1 s |
| pex | 1 s |
| spec (the agree bench at tt and the area) | 302 s |
| faults, gate_miswired, ring_removed and regime_swap (the agree bench again on the patched tool) | 323 s |
| lock and rebuilt (the chain netlist, six parameter files and the match) | under 1 s |

## Characterisation

One `copump characterise` run is one ngspice process. Loading the kit's models takes 4.4 to 4.7 s of it (three runs of a deck that holds only the models and one device), and the sweeps and fits take the rest.

| device (W = 10 um in four fingers) | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet_01v8_lvt | 13.5 s | 11.6 s | 10.7 s |
| nfet_03v3_nvt | 22.5 s | 16.3 s | 16.5 s |

The times are those that `make` printed in the same CI run, while two runs of the width-scaling study shared the machine; one run of `make params` alone gave 9.5 to 10.5 s for nfet_01v8_lvt and 14.5 to 16.1 s for nfet_03v3_nvt the same day. At W = 100 um the body sweep of nfet_01v8_lvt fails or stalls (doc/characterisation.md, Width scaling), and CI runs no such width.

## Model tool

`copump solve` runs in one tclsh process without ngspice. The times below were taken on 2026-12-24 on the development machine, for nfet_01v8_lvt at tt, N = 8, W = 10 um, into 1 MΩ, in the stage form.

| run | time |
|---|---|
| one solve at -15 dBm, whole command with JSON (three runs) | 0.11 to 0.16 s |
| one sweep of 1,600 powers, -20 to -4.01 dBm in 0.01 dB steps, with JSON | 163 s, about 0.1 s a point |
| the tables of doc/model.md, 224 solves (`tclsh doc/model_cases.tcl`) | 26 s |

`copump match -q` solves the lossless and the matched answers once each and the rectifier at every one of the 32 trial coils of the optimum's search, each trial started from the one before.

| run | time |
|---|---|
| one optimum lossy match, -15 dBm into 1 MΩ, Q = 50 (two runs) | 3.5 to 3.7 s |
| the same at -20 dBm with Q = 10, where the high-power set fails at every trial | 4.7 s |
| `make match`, the sensitivity and efficiency points | 10 s |
| the tables of doc/trends.md (`tclsh doc/trends.tcl`, 30 lossy matches) | 83 s |

A point costs two Newton solves, one for each set, of three to five iterations, and each iteration walks the chain three times. The high-power walk takes most of it, because every device's step is a Newton search over two 20-point quadratures.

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

From the same clean-clone run, the agree bench at tt, 14 points with C1 tuning, on the extracted copump_n8:

| item | plan's budget | measured |
|---|---|---|
| characterisation on the run's header | about 20 s | about 10 s, before the engine starts |
| ngspice process start with signoff's header | about 6 s | 0.2 s |
| points, about 3 settles each with the tuning of C1 | about 45 points | 14 points, 266 transients in the run |
| Jacobians (the first, and those built again) | about 5 s | 51.5 s |
| settling | | 44.9 s |
| measurement | | 33.7 s |
| recheck, with its own Jacobians | 45 to 65 s | 115.9 s |
| the bench in signoff's spec check | | 302 s |
| the fault regime_swap, the bench again on the patched tool | | 323 s with the other two faults |

The Jacobian is built again at most points, because consecutive points lie at other powers or loads, and this costs more than the plan's one Jacobian a run.
