# Budget

CI runs .ci/run on a clean clone. The times below come from that script run on a clean clone of commit 2 of main with an empty HOME, on the 8-core development machine of 2026-12-23. CI may get a 2-core machine, where the signoff checks take longer.

| step of .ci/run | time | budget |
|---|---|---|
| packages (apt-get, tool look-up) | 3 s | |
| build of the chain layouts and netlists | under 1 s | 3 min |
| make test (31 tcltest cases, about 30 Magic runs) | 9 s | 3 min |
| signoff run, whole | 10 s | |
| all of .ci/run | 22 s | 45 min |

The signoff run's own step times, from the same run:

| signoff check | time |
|---|---|
| drc, copump_half and copump_n8 (KLayout deck and Magic's full rules) | 7 s |
| lvs | 1 s |
| pex | 1 s |
| spec (area only, no bench yet) | 1 s |
| faults, gate_miswired and ring_removed | 2 s |
| lock and rebuilt | under 1 s |

No bench runs yet, so the model load and simulation times of the plan are still estimates.
