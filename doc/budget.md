# Budget

CI runs .ci/run on a clean clone. The times below come from that script, run on a clean clone of main with an empty HOME on the 8-core development machine on 2026-12-23. CI may get a 2-core machine, where the signoff checks take longer.

| step of .ci/run | time | budget |
|---|---|---|
| packages (apt-get, tool look-up) | 3 s | |
| build of the chain layouts and netlists | under 1 s | 3 min |
| make test (35 tcltest cases, about 30 Magic runs) | 11 s | 3 min |
| signoff run, whole | 12 s | |
| all of .ci/run | 26 s | 45 min |

The signoff run's own step times, from the same run:

| signoff check | time |
|---|---|
| drc, copump_half and copump_n8 (KLayout deck and Magic's full rules) | 8 s |
| lvs | 2 s |
| pex | 2 s |
| spec (area only, no bench yet) | 1 s |
| faults, gate_miswired and ring_removed | 3 s |
| lock and rebuilt | under 1 s |

No bench runs yet, so the model load and simulation times of the plan are still estimates.
