| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 start (fF) | C1 tuned (fF) | settled | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Vo low set (V) | Vo high set (V) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | reverse Vds tool (V) | reverse Vds sim (V) | largest Vgb (V) | largest Vsb (V) | over rating tool | over rating sim | Vsb outside fit | reverse outside table | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p1 | 1000 | -20 | 149.23 | 107.2 | 105.9 | 0 | high* | 0.7691 | 0.7802 | 0.7839 | 0.7671 | 2.18 | 0.7276 | 0.7839 | 127.56 | 133.83 | 95.8 | 97.0 | 1.032 | 1.038 | 1.032 | 1.392 | 1.392 | 0 | 0 | 0 | 0 | not settled in 8 steps |
