| point | RL (kohm) | Pav (dBm) | L1 (nH) | C1 start (fF) | C1 tuned (fF) | settled | regime | Va tool (V) | Va sim (V) | Vo tool (V) | Vo sim (V) | Vo error (%) | Vo low set (V) | Vo high set (V) | Rin tool (kohm) | Rin sim (kohm) | Cin tool (fF) | Cin sim (fF) | largest Vds (V) | reverse Vds tool (V) | reverse Vds sim (V) | largest Vgb (V) | largest Vsb (V) | over rating tool | over rating sim | Vsb outside fit | reverse outside table | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| p2 | 1000 | -5 | 130.46 | 142.8 | 144.7 | 1 | high | 3.4605 | 3.1849 | 10.2968 | 9.0062 | 14.33 | 10.5159 | 10.2968 | 42.94 | 31.75 | 89.6 | 87.8 | 5.511 | 6.194 | 5.511 | 9.899 | 9.899 | 1 | 1 | 2 | 4 |  |
