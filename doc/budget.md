# Budget

CI runs .ci/run on a clean clone. The times below come from that script, run on a clean clone of main with an empty HOME on the 8-core development machine on 2026-12-24. CI may get a 2-core machine, where the signoff checks take longer.

| step of .ci/run | time | budget |
|---|---|---|
| packages (apt-get, tool look-up) | 4 s | |
| build of the chain layouts and netlists | under 1 s | 3 min, with the parameter files |
| build of the six parameter files | 90 s | |
| make test (129 tcltest cases, about 30 Magic runs and 7 ngspice runs) | 46 s | 3 min |
| signoff run, whole | 14 s | |
| all of .ci/run | 155 s | 45 min |

The signoff run's own step times, from the same run:

| signoff check | time |
|---|---|
| drc, copump_half and copump_n8 (KLayout deck and Magic's full rules) | 9 s |
| lvs | 2 s |
| pex | 2 s |
| spec (area only, no bench yet) | 1 s |
| faults, gate_miswired and ring_removed | 4 s |
| lock and rebuilt (the chain netlist and six parameter files) | under 1 s |

## Characterisation

One `copump characterise` run is one ngspice process. Loading the kit's models takes 4.4 to 4.7 s of it (three runs of a deck that holds only the models and one device), and the sweeps and fits take the rest.

| device (W = 10 um in four fingers) | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet_01v8_lvt | 13.5 s | 11.6 s | 10.7 s |
| nfet_03v3_nvt | 22.5 s | 16.3 s | 16.5 s |

The times are those that `make` printed in the same CI run, while two runs of the width-scaling study shared the machine; one run of `make params` alone gave 9.5 to 10.5 s for nfet_01v8_lvt and 14.5 to 16.1 s for nfet_03v3_nvt the same day. At W = 100 um the body sweep of nfet_01v8_lvt fails or stalls (doc/characterisation.md, Width scaling), and CI runs no such width.

No bench runs yet, so the settling and bench times of the plan are still estimates.
