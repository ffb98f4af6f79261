# Device characterisation

The model's equations need the parameters of one device: the weak-inversion law of the co-design paper ("Systematic Co-Design of Matching Networks and Rectifiers for CMOS Radio Frequency Energy Harvesters", Section II-A, equation (4)), a law of the diode-connected device at 20 source levels from -0.6 to 11 V, the saturation law of Section II-B (11) fitted at the rated drain voltage, and the capacitances of Section III-A (14) to (19). `copump characterise` takes them from the kit's own models. It writes one ngspice deck with its control script, runs it in one process with one thread, reads the sweep files and fits every group in Tcl. The result is a Tcl dict file whose first line says that it is generated and by which command.

    bin/copump characterise -device nfet_01v8_lvt -process tt -temp 27 -w 10e-6 -l 0.15e-6 -fingers 4 -out device/params/nfet_01v8_lvt_tt.tcl

| option | default | range | meaning |
|---|---|---|---|
| -device | required | nfet_01v8_lvt, nfet_03v3_nvt (short or full kit name) | device |
| -process | required | tt, ss, ff, sf, fs | section of the kit's sky130.lib.spice |
| -temp | required | -40 to 125 C | temperature |
| -header | none | a readable file | deck header that loads the models instead of the kit's section, such as $SIGNOFF_HEADER; a .temp in it must equal -temp |
| -w | 10e-6 m | each finger inside the device's model range | whole width |
| -l | the device's minimum | 0.15 to 20.2 um (lvt), 0.5 to 0.908 um (nvt) | length |
| -fingers | 1 | 1 to 64 | equal instances of width w/fingers in parallel, as drawn |
| -e | 0.29e-6 m | 0.1 to 5 um | source and drain extension E of the junction geometry |
| -out | required | | parameter file; nothing is written when any step fails |
| -dir | $SIGNOFF_DIR/characterise, else build/characterise/NAME | | run folder with the deck, its log and the sweep files |
| -json | off | | print the parameters as JSON instead of a table |

A device is written as -fingers separate instances with no multiplier, each with AS = AD = (w/fingers)·E and PS = PD = 2(w/fingers + E). The kit's models are binned by instance width, so a single 10 um device and four 2.5 um fingers do not carry the same current (see Width scaling). The committed files therefore use four fingers of 2.5 um, as the leaf copump_half is drawn. E is a drawn dimension and not a property of the models, so it is an input. The default of 0.29 um is a contacted, unshared diffusion. The drawn leaf extracts to 0.165 um on its shared lower node and 0.2375 um on its upper node (signoff pex of copump_half, 2026-12-24).

The deck runs with reltol = 1e-6, abstol = 1e-15 A, vntol = 1e-9 V and gmin = 1e-15 S. A tighter reltol of 1e-7 with abstol = 1e-18 made ngspice fall back to source stepping and a transient operating point at Vsb = 0.75 V, where one point took minutes.

Five runs of that command for nfet_01v8_lvt on 2026-12-24, with each corner's process and temperature and with -dir and -out in /tmp, took 15.9 to 16.2 s at tt (three runs), 16.3 s at ss_cold and 18.2 s at ff_hot. The machine was shared and busy (load average 4 to 8 on 8 cores), so these times are only a guide. Of a tt run, the fits in Tcl took 3.0 to 3.6 s, most of it in the diode-connected fit (timed alone on the sweep files of one run), and ngspice ran the same deck in 12.5 to 16.2 s against 7.1 to 7.5 s with the diode-connected sweep taken out (three runs each). nfet_03v3_nvt was not timed. The budget is given in doc/budget.md, Characterisation.

## Sweeps

Every sweep holds the body at 0 V.

| sweep | bias | gives |
|---|---|---|
| transfer grid | Vgs from -1.2 V to the rating in 5 mV steps, at Vds of 0.05 to 0.5 V and then to the rating in 0.1 V steps, Vsb = 0 | threshold, weak inversion, saturation |
| body | Vgs from -1.2 to 2 V in 5 mV steps at Vds = 0.1 V, with the source at 17 voltages from 0 to 11 V | threshold against Vsb |
| diode-connected | gate and drain together, Vgs = Vds from 0 to the rating in 5 mV steps, with the source at 20 levels (-0.6, -0.4 and -0.2 V and the 17 voltages of the body sweep) | diode-connected law |
| reverse | gate and drain together below the source, from 1 mV on a log grid of ten points a decade and forty from 1 V, to 7.5 V or until the gate lies 25 mV below -0.6 V, in steps of at most 25 mV once the drain is 0.2 V below VSS, with the source at the same 20 levels | reverse branch, Vgs = Vds from -1 mV down |
| junction | source and drain together at 17 reverse voltages from 0 to 11 V, gate at the same voltage, small signal at 1 MHz into the body, three geometries | Cj, Cjsw and their grading |
| gate | Vgs from -1.2 V to the rating in 50 mV steps at Vds = Vsb = 0, small signal at 1 MHz on the gate | overlap and oxide capacitance |

The rating is 1.8 V for nfet_01v8_lvt and 3.3 V for nfet_03v3_nvt. The top source voltage of 11 V is the largest that the study and agree points reach (the top device of an N = 8 chain at -5 dBm into 1 MΩ), below the models' junction breakdown of 11.9 V (lvt) and 12.69 V (nvt). The sweeps run in the order diode-connected, reverse, junction, gate, transfer grid and body. A dc sweep is linear, so the reverse sweep drives the gate and drain from a behavioural source at exp(V) below the source and sweeps V linearly.

The reverse sweep's top of 7.5 V is the largest reverse |Vds| of the paper's cases with a fifth added, rounded up. That figure is the tool's 6.2 V in the N = 4 nfet_01v8_lvt chain at -5 dBm into 1 MΩ, where ngspice gives 5.5 V (Paper's cases, Results), and no nfet_03v3_nvt point passes 1.05 V. The top is also held below the junction breakdown, which it does not reach. Each level ends exactly on its top (7.5 V at the source levels of 7 V and above, 5.625 V at 5 V). Above 1 V the current bends upward in ln-ln towards 7 V, so the grid has forty points a decade there, and once the drain lies 0.2 V below VSS its junction starts to conduct and the steps shrink to at most 25 mV of drain voltage. Each table holds 967 rows.

In the diode-connected sweep a second device with its source on its drain carries the drain junction's current alone, and that current is taken off the swept device's drain current, so the sweep file (diode.txt) holds the channel's current. This matters at the negative levels, where the swept device's drain junction is forward biased while v is below the level's magnitude, and at the top levels, where it nears breakdown. The reverse sweep takes off its drain junction the same way. What remains under 1e-15 A, the deck's abstol, is noise of that subtraction (nfet_01v8_lvt at ss_cold reads -4e-17 to +6e-17 A at 1 mV), and it is held at 1e-15 A. A current more than that the wrong way fails the run.

## Parameters

| key | unit | definition |
|---|---|---|
| vth | V | threshold: the Vgs at which Id = 100 nA·W/L at Vds = 0.1 V, read on the transfer grid by log-linear interpolation; the same definition is used everywhere in the tool |
| is0, n | A, 1 | weak-inversion law Id = is0·(W/L)·exp(Vgs/(n·VT))·(1 − exp(−Vds/VT))·(1 + λ_sub·Vds), fitted in ln Id from 1/1000 to 1/10 of the threshold current at Vds = 0.1 V; is0 is the current per square at Vgs = 0, the paper's I_S |
| lambda_sub | 1/V | Id/(1 − exp(−Vds/VT)) against Vds from 0.1 to 0.5 V, at the grid Vgs where Id is a hundredth of the threshold current |
| mu_cox_rated, vth_sat_rated | A/V², V | √Id against Vgs from vth + 0.1 to vth + 0.4 V at the rated Vds (sat_vds), corrected by (1 + λ_sat·Vds). Used only by the printed comparison form of the high-power set (-high printed) |
| lambda_sat_rated | 1/V | Id against Vds from half the rating to the rating at Vgs = vth + 0.25 V |
| diode | table | the diode-connected law, one row {vs vt0 n is theta lambda rms worst} a source level (see Diode-connected law). is is per square, and rms and worst are the rms and the largest magnitude of ln i_law − ln i_kit over the level's fit window |
| diode_vfit | V | top of the diode-connected fit window, 2/3 of the rating |
| gamma, kappa, phi | V^0.5, 1, V | vth(Vsb) − vth(0) = γ(√(φ + Vsb) − √φ) + κ·Vsb over the whole body sweep; vth_vsb keeps the table and vsb_max its top |
| cov | F/m | Cgd/W at Vds = 0, averaged over gate voltages 0.6 to 1 V below vth, where no channel charge adds to the overlap |
| cox | F/m² | (Cgs + Cgd at vth + 1 V, or at the rating if lower, less the same below threshold)/(W·L), for the paper's (2/3)·W·L·Cox of (19) |
| cj, mj, pbj | F/m², 1, V | area junction capacitance C = cj/(1 + V_R/pbj)^mj, from the geometry with doubled AS and AD |
| cjsw, mjsw, pbsw | F/m, 1, V | perimeter junction capacitance, from the geometry with PS and PD 20 um longer |
| cedge | table, F/m | what remains of the nominal geometry's body capacitance per width and per junction after the area and perimeter parts, against V_R; it holds the gate-edge junction and intrinsic charge, follows no grading law, and is kept as a table |
| reverse | table, A | rows {vs vr ir}: the reverse current at every source level of the diode table, on the log grid from 1 mV |
| triode, triode_window | table, V | rows {vs vth beta worst} of the triode law i = (W/L)·beta·(v²/2 − vth·v) about v = 0 at every diode level whose constant-current threshold (vth_vsb, straight on past its ends) lies below zero, and the half-width of its window, 25 mV; beta is per square and worst the largest relative error over the window |

| residual | 01v8_lvt tt | 01v8_lvt ss_cold | 01v8_lvt ff_hot | 03v3_nvt tt | 03v3_nvt ss_cold | 03v3_nvt ff_hot |
|---|---|---|---|---|---|---|
| weak | 0.011 | 0.0121 | 0.0114 | 0.0103 | 0.0109 | 0.00937 |
| lambda_sub | 0.0463 | 0.0395 | 0.1 | 0.345 | 1 | 0.269 |
| sat_rated | 0.0128 | 0.0142 | 0.00979 | 0.0219 | 0.0178 | 0.0242 |
| lambda_sat_rated | 0.000756 | 0.000231 | 0.00342 | 0.00476 | 0.00201 | 0.0107 |
| diode | 0.0965 | 0.0827 | 0.108 | 0.0216 | 0.0137 | 0.0206 |
| body | 0.00335 | 0.00233 | 0.00739 | 0.000389 | 0.000195 | 0.000713 |
| overlap | 0.0827 | 0.0478 | 0.118 | 0.0456 | 0.0267 | 0.0458 |
| cj | 3.55e-9 | 3.6e-9 | 0.000607 | 0.00121 | 4.18e-9 | 4.06e-9 |
| cjsw | 0.00143 | 0.00141 | 0.00141 | 0.000228 | 1.86e-9 | 2.95e-9 |
| triode | - | - | - | 0.0582 | 0.0914 | 0.0255 |

The residuals are the rms of ln Id for weak, relative rms for lambda_sub, sat_rated, lambda_sat_rated, cj and cjsw, the largest per-level rms of ln i for diode, rms volts for body, the spread (max − min)/mean of the overlap samples, and for triode the largest worst of its rows. A file without triode rows, such as every nfet_01v8_lvt file, has no triode residual.

A junction capacitance that changes by less than 1% over the sweep has no readable built-in potential, so it is taken as constant, with m = 0 and pb = 1 V. The kit's nfet_01v8_lvt sidewall is such a case: its grading coefficient is 0.001 in the models, and in a single 10 um instance two of its samples step by up to 0.3% off the smooth curve, which drove the search for its built-in potential to the end of its bracket.

A fit that cannot be made fails the command with a message that names the group, and no file is written: fewer than three points in a window, a criterion that the sweep never crosses, a slope factor outside 1 to 5, a current or capacitance that is not positive, a golden-section search for φ or a built-in potential (log bracket of 0.05 or 0.02 to 5 V, 60 steps) whose minimum sits at the end of its bracket, a capacitance that rises with reverse voltage, a diode-connected sweep without a level at 0 V, a diode-connected level with fewer than 8 points in its window or an rms error of ln i of 0.5 or more, whose message names the level, a reverse current that flows forward, or a triode fit whose slope at zero or beta is not above zero.

## Results

Fitted by `make params` on 2026-12-24, W = 10 um in four fingers of 2.5 um, L = 0.15 um (lvt) and 0.5 um (nvt), E = 0.29 um. The tables below hold the figures of the committed files, as `tclsh device/params_table.tcl` prints them (run on 2026-12-24).

| parameter | unit | 01v8_lvt tt | 01v8_lvt ss_cold | 01v8_lvt ff_hot | 03v3_nvt tt | 03v3_nvt ss_cold | 03v3_nvt ff_hot |
|---|---|---|---|---|---|---|---|
| vth | V | 0.5851 | 0.6875 | 0.4816 | -0.1898 | -0.0600 | -0.3204 |
| is0 | A | 6.273e-14 | 3.256e-17 | 5.520e-12 | 2.271e-06 | 5.328e-08 | 1.827e-05 |
| n |  | 1.600 | 1.574 | 1.639 | 1.568 | 1.535 | 1.599 |
| lambda_sub | 1/V | 4.44 | 4.3 | 6.8 | 52.9 | 164 | 38.3 |
| mu_cox_rated | uA/V2 | 65.3 | 95.4 | 30.6 | 29.4 | 36.1 | 19.4 |
| vth_sat_rated | V | 0.4372 | 0.5499 | 0.2795 | -0.5596 | -0.5554 | -0.6245 |
| lambda_sat_rated | 1/V | 0.842 | 0.511 | 1.948 | 1.276 | 0.722 | 2.317 |
| gamma | V^0.5 | 0.411 | 0.530 | 0.221 | 0.161 | 0.180 | 0.143 |
| kappa |  | -0.1012 | -0.1301 | -0.0549 | 0.0073 | 0.0010 | 0.0131 |
| phi | V | 0.709 | 0.875 | 0.292 | 0.631 | 0.733 | 0.485 |
| cov | aF/um | 257.076 | 244.794 | 272.941 | 271.807 | 258.005 | 286.932 |
| cox | fF/um2 | 6.355 | 6.439 | 6.230 | 2.309 | 2.341 | 2.280 |
| cj | fF/um2 | 1.2071 | 1.3122 | 1.0573 | 0.8292 | 0.8987 | 0.7273 |
| mj |  | 0.422 | 0.422 | 0.422 | 0.282 | 0.283 | 0.283 |
| pbj | V | 0.751 | 0.834 | 0.680 | 0.661 | 0.801 | 0.555 |
| cjsw | aF/um | 32.2042 | 36.9500 | 26.9688 | 88.8762 | 102.0400 | 74.3901 |
| mjsw |  | 0.0000 | 0.0000 | 0.0000 | 0.0576 | 0.0579 | 0.0579 |
| pbsw | V | 1.000 | 1.000 | 1.000 | 0.993 | 1.070 | 0.945 |

The nfet_01v8_lvt threshold at 100 nA·W/L is 0.48 to 0.69 V over the corners, and the threshold of its rated square law (vth_sat_rated) lies 0.14 to 0.20 V lower, because barrier lowering at 1.8 V shifts it. The nfet_03v3_nvt threshold is negative at every corner, so its is0, the current per square extrapolated to Vgs = 0, lies above threshold and is large. The overlap capacitance holds the overlap and the fringing field together, as the models give them at Vds = 0.

The nfet_03v3_nvt junction grading is poorly determined. While the deck was built, runs that differed only in the order of the sweeps and in the perimeter step moved the perimeter pair at ff_hot between mjsw = 0.055 and 0.074 and pbsw = 0.85 and 1.60 V, while cjsw stayed within 0.4% and the fitted curve hardly moved. Only the curve, and not the pair, should be read from these files.

| residual | 01v8_lvt tt | 01v8_lvt ss_cold | 01v8_lvt ff_hot | 03v3_nvt tt | 03v3_nvt ss_cold | 03v3_nvt ff_hot |
|---|---|---|---|---|---|---|
| weak | 0.011 | 0.0121 | 0.0114 | 0.0103 | 0.0109 | 0.00937 |
| lambda_sub | 0.0463 | 0.0395 | 0.1 | 0.345 | 1 | 0.269 |
| sat_rated | 0.0128 | 0.0142 | 0.00979 | 0.0219 | 0.0178 | 0.0242 |
| lambda_sat_rated | 0.000756 | 0.000231 | 0.00342 | 0.00476 | 0.00201 | 0.0107 |
| diode | 0.0965 | 0.0827 | 0.108 | 0.0216 | 0.0137 | 0.0206 |
| body | 0.00335 | 0.00233 | 0.00739 | 0.000389 | 0.000195 | 0.000713 |
| overlap | 0.0827 | 0.0478 | 0.118 | 0.0456 | 0.0267 | 0.0458 |
| cj | 3.55e-09 | 3.6e-09 | 0.000607 | 0.00121 | 4.18e-09 | 4.06e-09 |
| cjsw | 0.00143 | 0.00141 | 0.00141 | 0.000228 | 1.86e-09 | 2.95e-09 |
| reverse | 5.45 | 4.67 | 6.92 | 2.78 | 1.04 | 4.35 |

The weak-inversion law fits both devices within 0.9 to 1.2% rms in current over two decades. The drain term of nfet_01v8_lvt λ_sub is large (4.3 to 6.8 /V) because barrier lowering at L = 0.15 um raises the current steeply with Vds, which the linear term follows only to 4 to 10% rms from 0.1 to 0.5 V. The weak-inversion current of nfet_03v3_nvt rises almost in proportion to Vds, so its λ_sub of 38 to 164 /V carries a residual of 27 to 100%, and the law describes this device poorly at any drain voltage away from 0.1 V. The rated square law fits both devices within 1 to 2.4% over 0.3 V of overdrive at the rated Vds. The diode-connected law is described in its own section.

## Body effect

The threshold at each source voltage of the body sweep, from the files' vth_vsb tables:

| vsb (V) | 01v8_lvt tt | 01v8_lvt ss_cold | 01v8_lvt ff_hot | 03v3_nvt tt | 03v3_nvt ss_cold | 03v3_nvt ff_hot |
|---|---|---|---|---|---|---|
| 0 | 0.585 | 0.687 | 0.482 | -0.190 | -0.060 | -0.320 |
| 1 | 0.673 | 0.786 | 0.556 | -0.105 | 0.024 | -0.233 |
| 2 | 0.714 | 0.830 | 0.591 | -0.041 | 0.086 | -0.168 |
| 3 | 0.730 | 0.846 | 0.605 | 0.012 | 0.137 | -0.113 |
| 5 | 0.717 | 0.827 | 0.598 | 0.101 | 0.222 | -0.020 |
| 7 | 0.669 | 0.767 | 0.565 | 0.178 | 0.293 | 0.062 |
| 9 | 0.603 | 0.682 | 0.530 | 0.248 | 0.356 | 0.137 |
| 11 | 0.540 | 0.593 | 0.518 | 0.313 | 0.414 | 0.210 |

In nfet_01v8_lvt at L = 0.15 um the threshold rises only up to a source voltage near 3 V and falls again above it, to 0.54 V at 11 V at tt, where the kit's short-channel terms take over. A square-root law cannot follow that, so the fit carries a linear term κ·Vsb, with κ from -0.13 to -0.05, and stays within 2.3 to 7.4 mV rms over 0 to 11 V. The per-stage form of the model should interpolate the table itself rather than use the fit. nfet_03v3_nvt follows the square-root law within 0.2 to 0.7 mV rms, with a small body coefficient (γ of 0.14 to 0.18 V^0.5 against 0.22 to 0.53 for lvt).

## Diode-connected law

The devices of the chain conduct diode-connected, with Vds = Vgs, and the square law fitted at the rated Vds misses them there. For nfet_01v8_lvt with the source at 0 V it gives 5.4 to 8.9 times the kit's current at the three corners at 58 to 121 mV above vth_sat_rated, and an odd device conducts while its source has swung below VSS (doc/model.md, High-power set), where the forward-biased body gives 1.9 to 8.2 times the current at 0 V (tt, source at -0.4 V, v from 0.3 to 0.7 V). Both figures come from the diode-connected sweeps of the runs of 2026-12-24.

At every source level the current at v = Vgs = Vds is

    i = (W/L)·is·(F(uf) − F(ur))·exp(λ·vfit·tanh(v/vfit))
    F(u) = q²/(1 + 2θ·n·VT·q),   q = ln(1 + exp(u/2)),   uf = (v − vt0)/(n·VT),   ur = uf − v/VT

with vfit = diode_vfit and the body at 0 V. This is the EKV interpolation, continuous from weak through moderate to strong inversion, with a mobility term θ and a drain term λ that the tanh holds to the fit window, so the law keeps rising past it. The body effect is carried by the rows, one a level. The law's vt0 is the law's own centre of moderate inversion (uf = 0) and not the constant-current threshold vth, which keeps its definition everywhere else in the tool. With the source at 0 V, vt0 lies 0.07 to 0.13 V above vth for nfet_01v8_lvt and 0.10 to 0.26 V above it for nfet_03v3_nvt.

Between levels the tool interpolates ln i linearly in the source level, and outside the table it holds the end rows. The low-power set uses the law's weak-inversion limit, ln α = ln((W/L)·is) − vt0/(n·VT) and 1/n' = 1/n + λ·VT, each linear in the level (doc/model.md, Low-power set).

Each level is fitted by Levenberg-Marquardt on ln i, with vt0, n, ln is, ln θ and λ as unknowns and at most 100 steps. The window runs from v = 10 mV to the lower of diode_vfit and breakdown − level − 0.3 V, and keeps currents at or above 1e-4 of the threshold current of 100 nA·W/L. diode_vfit is 1.2 V for nfet_01v8_lvt and 2.2 V for nfet_03v3_nvt, and only the 11 V level is cut short by breakdown, at 0.6 V (lvt) and 1.39 V (nvt). The bounds are given in the table below, and a bound that the descent pushes against holds its unknown.

| unknown | low | high |
|---|---|---|
| vt0 | -2 V | 3 V |
| n | 1 | 10 |
| ln θ (θ in 1/V) | -30 | 10 |
| λ | -5 /V | 5 /V |

The fit starts at 0 V from vth, the weak fit's n, θ = 5 /V and λ = 0, with is matched to the current at the window's top. It then walks outwards, up to 11 V and down to -0.6 V, each level starting from its neighbour's answer.

The rows at seven of the levels, from the committed files, are given below for nfet_01v8_lvt (W/L = 66.7).

| vs (V) | corner | vt0 (V) | n | is (A) | θ (1/V) | λ (1/V) | rms | worst |
|---|---|---|---|---|---|---|---|---|
| -0.4 | tt | 0.658 | 1.573 | 1.48e-05 | 8.36 | -1.24 | 0.0263 | 0.050 |
|  | ss_cold | 0.703 | 1.614 | 7.85e-06 | 11.6 | -0.72 | 0.0195 | 0.038 |
|  | ff_hot | 0.597 | 1.520 | 1.84e-05 | 4.76 | -1.68 | 0.0284 | 0.070 |
| 0 | tt | 0.690 | 1.421 | 9.95e-06 | 9.97 | -0.90 | 0.0218 | 0.042 |
|  | ss_cold | 0.757 | 1.462 | 5.11e-06 | 17 | -0.11 | 0.0150 | 0.034 |
|  | ff_hot | 0.615 | 1.382 | 1.28e-05 | 7.56 | -1.12 | 0.0260 | 0.049 |
| 1 | tt | 0.766 | 1.339 | 1.23e-05 | 12.3 | -1.00 | 0.0193 | 0.042 |
|  | ss_cold | 0.858 | 1.367 | 9.5e-06 | 35.9 | -0.11 | 0.0144 | 0.033 |
|  | ff_hot | 0.681 | 1.318 | 1.64e-05 | 9.45 | -1.22 | 0.0258 | 0.059 |
| 3 | tt | 0.874 | 1.514 | 7.59e-05 | 13.4 | -2.31 | 0.0261 | 0.064 |
|  | ss_cold | 0.931 | 1.507 | 3.89e-05 | 21.4 | -1.75 | 0.0179 | 0.041 |
|  | ff_hot | 0.817 | 1.563 | 8.24e-05 | 10.8 | -2.11 | 0.0401 | 0.146 |
| 5 | tt | 0.956 | 2.088 | 6.86e-05 | 8.36 | -1.44 | 0.0421 | 0.103 |
|  | ss_cold | 0.969 | 1.912 | 0.000125 | 13.1 | -2.57 | 0.0281 | 0.061 |
|  | ff_hot | 0.956 | 2.485 | 2.2e-05 | 5.64 | 0.30 | 0.0857 | 0.442 |
| 8 | tt | 1.560 | 6.793 | 2.26e-06 | 9.36e-14 | 5.00 | 0.0844 | 0.490 |
|  | ss_cold | 1.050 | 3.710 | 8.88e-06 | 5.4 | 1.55 | 0.0477 | 0.206 |
|  | ff_hot | 3.000 | 7.332 | 0.00175 | 1e-12 | 3.10 | 0.0941 | 0.532 |
| 11 | tt | -1.012 | 10.000 | 1.58e-09 | 9.36e-14 | 4.78 | 0.0121 | 0.037 |
|  | ss_cold | -0.028 | 5.187 | 1.18e-09 | 1e-12 | 5.00 | 0.0518 | 0.159 |
|  | ff_hot | -1.448 | 9.987 | 3.35e-09 | 5.8e-10 | 3.18 | 0.0081 | 0.022 |

For nfet_03v3_nvt (W/L = 20) they are:

| vs (V) | corner | vt0 (V) | n | is (A) | θ (1/V) | λ (1/V) | rms | worst |
|---|---|---|---|---|---|---|---|---|
| -0.4 | tt | -0.001 | 1.221 | 1.83e-05 | 48.7 | 0.01 | 0.0025 | 0.005 |
|  | ss_cold | 0.053 | 1.244 | 1.33e-05 | 52.2 | 0.02 | 0.0008 | 0.003 |
|  | ff_hot | -0.062 | 1.388 | 2.84e-05 | 44 | 0.01 | 0.0034 | 0.011 |
| 0 | tt | -0.010 | 1.182 | 5.64e-06 | 17 | 0.04 | 0.0002 | 0.001 |
|  | ss_cold | 0.044 | 1.192 | 2.79e-06 | 12.2 | 0.03 | 0.0018 | 0.004 |
|  | ff_hot | -0.056 | 1.357 | 1.82e-05 | 31.7 | 0.04 | 0.0019 | 0.012 |
| 1 | tt | 0.004 | 1.052 | 1.88e-06 | 7.5 | 0.06 | 0.0015 | 0.006 |
|  | ss_cold | 0.102 | 1.158 | 2.32e-06 | 11.7 | 0.07 | 0.0056 | 0.015 |
|  | ff_hot | -0.021 | 1.000 | 4.73e-05 | 164 | 0.07 | 0.0008 | 0.003 |
| 3 | tt | 0.113 | 1.122 | 3.08e-06 | 13.1 | 0.14 | 0.0069 | 0.026 |
|  | ss_cold | 0.177 | 1.087 | 1.2e-06 | 7.14 | 0.08 | 0.0066 | 0.021 |
|  | ff_hot | 0.009 | 1.028 | 2.38e-06 | 9.18 | 0.13 | 0.0019 | 0.008 |
| 5 | tt | 0.187 | 1.114 | 2.94e-06 | 14.6 | 0.19 | 0.0074 | 0.042 |
|  | ss_cold | 0.240 | 1.060 | 8.35e-07 | 5.33 | 0.08 | 0.0118 | 0.040 |
|  | ff_hot | 0.117 | 1.110 | 5.35e-06 | 21.3 | 0.20 | 0.0071 | 0.042 |
| 8 | tt | 0.256 | 1.103 | 1.3e-06 | 7.3 | 0.21 | 0.0103 | 0.059 |
|  | ss_cold | 0.335 | 1.099 | 9.11e-07 | 6.67 | 0.16 | 0.0119 | 0.077 |
|  | ff_hot | 0.212 | 1.146 | 3.81e-06 | 17.2 | 0.24 | 0.0164 | 0.136 |
| 11 | tt | 0.322 | 1.139 | 7.32e-07 | 3.47 | 0.07 | 0.0216 | 0.073 |
|  | ss_cold | 0.455 | 1.177 | 4.25e-06 | 42 | 0.38 | 0.0091 | 0.048 |
|  | ff_hot | 0.296 | 1.201 | 2.7e-06 | 14 | 0.24 | 0.0206 | 0.181 |

The largest rms of a level in each file, its diode residual, is 0.0965 (tt), 0.0827 (ss_cold) and 0.108 (ff_hot) for nfet_01v8_lvt and 0.0216, 0.0137 and 0.0206 for nfet_03v3_nvt. The law follows nfet_03v3_nvt at every level, with no error in ln i above 0.181. It follows nfet_01v8_lvt within 0.17 in ln i from -0.6 V up to 5 V at tt, 7 V at ss_cold and 3 V at ff_hot. Above that, up to 10 V, the fit is poor, with a level rms of 0.048 to 0.108 and a worst error of 0.21 to 0.58 in ln i (a factor of up to 1.8). The kit's short device departs from the form there. It carries a current in proportion to v from the first millivolts (at tt, 1.0 nA at v = 10 mV with the source at 7 V, from the tt sweep of 2026-12-24), which the law has no term for, and the worst error lies at the low end of the window at every such level. Several unknowns sit on a bound at these levels and at 11 V:

- vt0 at 3 V (tt at 9 and 10 V, ff_hot at 8 and 9 V)
- λ at 5 /V (tt at 8 V, ss_cold at 10 and 11 V)
- ln θ at -30 (tt at 8 and 11 V, ss_cold at 10 V, ff_hot at 7 and 10 V)
- n at 10 (tt at 11 V)

At tt 9 and 10 V, ss_cold 11 V and ff_hot 8 and 9 V, θ is 1e-12 /V, where it has not moved from its start, which is set no lower than 1e-12 /V. At those rows and at the rows with ln θ on its bound the mobility term is absent. At 11 V the nfet_01v8_lvt window ends at 0.6 V, and its rows fit it with an rms of 0.008 to 0.052 but with vt0 below zero and n of 5.2 to 10, so they describe the current inside that window only. Their weak-inversion limit gives 2.4 to 30 times the row's own law at v of 0.1 to 0.3 V (`copump::law::weak` against `copump::law::current` on the committed files, run on 2026-12-24).

θ and is trade against each other, and a single row can depart from its neighbours while its current does not. At nfet_03v3_nvt ff_hot and 1 V, n is on its bound of 1 and θ is 164 /V, against 24.6 and 17.9 /V at 0.75 and 1.5 V, with an rms of 0.0008. n is on the same bound at 2 V. The rows should be read as a current and not parameter by parameter.

## Reverse branch

In reverse the gate and drain lie below the source terminal, so the lower node is the physical source and the device conducts at Vgs' = 0 with its body at VSS. The chain's devices see up to about 2·Va' in reverse, with the upper node anywhere from VSS to the top of the chain, so the branch is swept at every source level of the diode table. The current at a few of its points and, at 0 V of source, its ratio to the weak-inversion law with source and drain swapped (Vgs = 0, Vds = V):

| source (V) | reverse (V) | 01v8_lvt tt | 01v8_lvt ss_cold | 01v8_lvt ff_hot | 03v3_nvt tt | 03v3_nvt ss_cold | 03v3_nvt ff_hot |
|---|---|---|---|---|---|---|---|
| 0 | 0.001 | 1.25e-13 (0.785) | 1e-15 (9.45) | 1.22e-11 (1.04) | 7.82e-07 (0.431) | 2.01e-07 (3.33) | 1.34e-06 (0.111) |
| 0 | 0.01 | 1.21e-12 (0.862) | 1e-15 (1.13) | 1.19e-10 (1.09) | 7.6e-06 (0.341) | 1.88e-06 (1.71) | 1.32e-05 (0.0941) |
| 0 | 0.1 | 8.68e-12 (1.47) | 4.6e-15 (1.49) | 8.26e-10 (1.39) | 5.64e-05 (0.202) | 1.15e-05 (0.625) | 0.000108 (0.0637) |
| 0 | 0.501 | 6.11e-10 (45.3) | 2.02e-12 (295) | 2.07e-08 (12.7) | 0.000164 (0.131) | 7.05e-05 (0.796) | 0.000277 (0.0375) |
| 2 | 0.01 | 3.46e-14 | 1e-15 | 1.23e-11 | 1.04e-06 | 2.28e-08 | 5.05e-06 |
| 2 | 1 | 1.21e-12 | 1e-15 | 5.12e-10 | 9.13e-05 | 9.2e-06 | 0.000209 |
| 5 | 1 | 3.72e-11 | 1.27e-14 | 4.25e-09 | 4.03e-06 | 2.27e-08 | 4.58e-05 |
| 5 | 5.01 | 2.43e-08 | 5.77e-12 | 1.37e-05 | 0.000751 | 0.000371 | 0.000914 |

At 0 V of source the gate and drain lie below VSS, so the body of the reversed device is forward biased and its threshold falls with the reverse voltage. The nfet_01v8_lvt current therefore lies near the weak-inversion law below 0.1 V and 13 to 295 times above it at 0.5 V. At nfet_01v8_lvt ss_cold it lies under the deck's abstol and is held at the 1e-15 A floor at 278 of the 967 points of the table, from 1 mV up to 0.16 to 2.5 V of reverse voltage at source levels of 0.25 to 4 V (and up to 2 to 16 mV at -0.2 and 0 V), so the law there carries that floor and not a measured current. The nfet_03v3_nvt conducts 0.2 to 1.3 uA at 1 mV of reverse at 0 V of source, because its threshold lies below zero there, and up to 0.9 mA at 5 V, so a diode-connected native device blocks poorly. From 2 to 5 V of source its reverse current at 1 V falls by 4.6 times at ff_hot, 23 times at tt and 400 times at ss_cold, as the threshold rises through zero.

Past about 6 V of reverse voltage the nfet_01v8_lvt current curves upward in ln-ln, so a grid of ten points a decade, along which the law is linear in ln-ln, put the law 26% above the kit at 9 V of source and 7 V, and 47% above it at 7.5 V when the level ended on the grid point past its top. With forty points a decade and the top on the grid, the law meets the kit device at 9 V of source within 1.7% at 7 V and exactly at 7.5 V (tests/law.test, law-7.1, and a run of the same deck at 7 V on 2026-12-25). The kit's current there includes the drain junction's, which the table leaves out, so where the drain lies below VSS the two part by that junction's current, 3.4e-8 A at 0.5 V below VSS.

## Native device

Where the constant-current threshold lies below zero (nfet_03v3_nvt below the crossing), the tool takes the triode law about v = 0 (doc/model.md, Native device). Its Vth and beta are fitted at each such diode level on the forward points of 5 to 25 mV and the reverse points of 1 to 20 mV, as a line of i/v against v, and reverse points past |Vth| leave the fit. The crossing, and the fit at a few levels, for W = 10 um:

| corner | crossing (V) | source (V) | Vth (V) | beta (mA/V2) | resistance at v = 0 (kohm) | worst (%) |
|---|---|---|---|---|---|---|
| tt | 2.77 | -0.6 | -0.1543 | 7.409 | 0.875 | 0.1 |
| tt | 2.77 | 0 | -0.1169 | 6.769 | 1.264 | 1.6 |
| tt | 2.77 | 1 | -0.0677 | 4.895 | 3.017 | 3.8 |
| tt | 2.77 | 2 | -0.0481 | 2.392 | 8.693 | 5.3 |
| ss_cold | 0.68 | -0.6 | -0.0796 | 7.547 | 1.664 | 2.3 |
| ss_cold | 0.68 | 0 | -0.0470 | 4.436 | 4.799 | 6.4 |
| ff_hot | 5.47 | -0.6 | -0.2725 | 5.924 | 0.619 | 0.9 |
| ff_hot | 5.47 | 0 | -0.2543 | 5.284 | 0.744 | 0.2 |
| ff_hot | 5.47 | 1 | -0.1589 | 5.502 | 1.144 | 0.7 |
| ff_hot | 5.47 | 2 | -0.1056 | 5.007 | 1.891 | 1.7 |
| ff_hot | 5.47 | 4 | -0.0616 | 2.363 | 6.874 | 2.5 |

The triode threshold lies above the constant-current one (-0.117 against -0.190 V at 0 V at tt), because it is read from the slope at v = 0 and not at 100 nA per square. The resistance at v = 0 is 1.26 kOhm at 0 V at tt, against 1.275 kOhm from ngspice's small-signal conductance (tests/law.test, law-6.1). Near the crossing the window's reverse points pass |Vth| and the triode law's worst error over the window grows to 5 to 9%.

## Width scaling

The contours will scale the parameters of one width to others, so the parameters per square and per width must stay constant with W. `tclsh device/w_scaling.tcl` characterises both devices at tt and 27 °C, as single instances and in the leaf's 2.5 um fingers, and prints one row a case. The table is its output from the run of 2026-12-24.

| device | W (um) | fingers | finger (um) | is0 (A) | vth (V) | n | cov (aF/um) | cj (fF/um2) | cjsw (aF/um) | cedge at 0 V (aF/um) |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 1 | 1 | 1 | 4.58e-14 | 0.5968 | 1.581 | 247.1 | 1.207 | 32.2 | 146.9 |
| nfet_01v8_lvt | 2.5 | 1 | 2.5 | 6.273e-14 | 0.5851 | 1.6 | 257.1 | 1.207 | 32.2 | 154.1 |
| nfet_01v8_lvt | 10 | 1 | 10 | 1.103e-13 | 0.5684 | 1.616 | 262.6 | 1.207 | 32.2 | 158 |
| nfet_01v8_lvt | 10 | 4 | 2.5 | 6.273e-14 | 0.5851 | 1.6 | 257.1 | 1.207 | 32.2 | 154.1 |
| nfet_01v8_lvt | 100 | 1 | 100 | failed: copump characterise: ngspice: Error: Transient op failed, timestep too small; see build/characterise/w_nfet_01v8_lvt_100u_1/characterise.log | | | | | | |
| nfet_03v3_nvt | 1 | 1 | 1 | 3.169e-06 | -0.1958 | 1.535 | 271.3 | 0.8292 | 88.88 | -1.006 |
| nfet_03v3_nvt | 2.5 | 1 | 2.5 | 2.271e-06 | -0.1898 | 1.568 | 271.8 | 0.8292 | 88.88 | -1.527 |
| nfet_03v3_nvt | 10 | 1 | 10 | 2.289e-06 | -0.1915 | 1.549 | 271.5 | 0.8286 | 88.88 | -1.879 |
| nfet_03v3_nvt | 10 | 4 | 2.5 | 2.271e-06 | -0.1898 | 1.568 | 271.8 | 0.8292 | 88.88 | -1.527 |

Four fingers of 2.5 um give exactly the parameters of one 2.5 um finger, so a width drawn in the leaf's fingers scales exactly with the finger count, and the parameter files hold for any W that is a whole number of 2.5 um fingers. Single instances do not scale. The kit's models are binned by instance width, and a single 10 um nfet_01v8_lvt carries 1.76 times the weak-inversion current per square of the same width in four fingers (is0 1.10e-13 against 6.27e-14 A), with a threshold 17 mV lower. A single 1 um device carries 0.73 times the finger's current per square. The capacitances per width move less: cov by -4% at 1 um and +2% at 10 um against the finger, cj and cjsw not at all, and the gate-edge remainder by -5% and +2.5%. The nfet_03v3_nvt single instances stay within 1% of the finger in is0 at 10 um and are 40% higher at 1 um.

At W = 100 um the body sweep of nfet_01v8_lvt does not converge. The single 100 um device fails with "Transient op failed, timestep too small" at source voltages of 8 V and above, and the command refuses it. In 10 fingers of 10 um or in 40 fingers of 2.5 um the sweep falls back on gmin and source stepping at nearly every point from a source voltage of 5 to 8 V on, and such runs were stopped after 7 minutes without a file, against 10 to 20 s for the committed widths. More iterations (itl1 = itl2 = 500) and the default gmin did not help. A width of 100 um drawn in the leaf's fingers needs no run of its own, since the finger scales exactly. A single instance that wide cannot be characterised yet. The table holds the rows that had finished when it was taken: the runs of 100 um in fingers, and of nfet_03v3_nvt at 100 um, were still going then. The study was run before the diode-connected sweep was added and has not been run again with it, so the times above and the behaviour of that sweep at other widths are not known.

## Checks

tests/characterise.test holds the fits to known answers and the refusals. Each stand-in is a header that defines a subcircuit under the kit device's name, so it goes through the product's own deck and fit procedures. A level-1 MOSFET has no weak-inversion current, so it checks the strong-inversion, body-effect and capacitance fits, and a behavioural source with the weak-inversion law checks that fit.

| stand-in | figure | set | fitted | tolerance |
|---|---|---|---|---|
| level-1 | vth | 0.481544 V (VTO plus the saturated overdrive at 100 nA per square) | 0.481628 V | 1 mV |
| level-1 | mu_cox_rated | 2e-4 A/V² | 2.0000e-4 | 1% |
| level-1 | vth_sat_rated | 0.45 V | 0.45000 | 5 mV |
| level-1 | lambda_sat_rated | 0.05 /V | 0.05000 | 2% |
| level-1 | gamma, phi, kappa | 0.5, 0.7 V, 0 | 0.50049, 0.70197, -7.6e-5 | 2%, 5%, ±0.01 |
| level-1 | cov | 3e-10 F/m | 3.0000e-10 | 1% |
| level-1 | cox | 8.6328e-3 F/m² (3.9·ε0/TOX) | 8.6329e-3 | 1% |
| level-1 | cj, mj, pbj | 1e-3 F/m², 0.4, 0.8 V | 1.0000e-3, 0.4000, 0.8000 | 1%, 2%, 2% |
| level-1 | cjsw, mjsw, pbsw | 3e-10 F/m, 0.3, 0.8 V | 3.0000e-10, 0.3000, 0.8000 | 2%, 2%, 5% |
| behavioural | is0 | 1e-13 A | 1.00001e-13 | 2% |
| behavioural | n | 1.4 | 1.40000 | 1% |
| behavioural | lambda_sub | 0.3 /V | 0.30000 | 2% |
| behavioural | vth | 0.499968 V (from the law) | 0.499971 V | 1 mV |
| behavioural | gamma, phi | 0.5, 0.7 V | 0.50000, 0.70000 | 2%, 5% |

The weak-inversion fit of the level-1 device fails with "did not converge" (slope factor 116.5), and so does the whole command on it, which writes no file.

The hand calculation evaluates the fitted law of each committed tt file at Vds = 0.1 V and at Vgs = vth - 0.25 V and vth - 0.15 V, and a separate deck simulates the kit device in the same four fingers at those points. The kit over the law is 0.9995 and 1.0047 for nfet_01v8_lvt, and 0.9980 and 1.0053 for nfet_03v3_nvt, against a bar of 10%. These points lie inside the fitted window, so they check the fit and its units, not the law at other drain voltages (see Results).

The kit's tt section given through a header, with a seed and a temperature as a signoff header carries them, gives exactly the committed nfet_01v8_lvt file but for its models line.

A synthetic transfer grid with a leakage floor of 10 fA checks that the weak-inversion window of a small device (W/L = 1) leaves the floor out, and synthetic slope factors of 0.99 and 5.01 and gradings of m = -0.011 are refused while 1.01, 4.99 and -0.009 pass. A junction curve that changes by 0.9% over the sweep is held constant, and one that changes by 1.1% is graded.

The command fails with a message and leaves no output file for a device that is not in the table (nokit), a missing header, a header that is a directory, a header whose .temp differs from -temp, an ngspice that writes a sweep file with a cut line, the level-1 run above, and every option just outside its range (-temp -41 and 126, -w 0.41 um in one finger and -l 0.14 um for lvt, -l 0.49 and 0.92 um for nvt, -fingers 0 and 65, -e 0.09 and 5.1 um, -process xx, and 0x10, nan and 010 as numbers). The ngspice runner fails on an ngspice killed by a signal, and the threshold fit on a sweep without its 0.1 V block. The reverse table of every committed file must reach the top of each level within a grid step. A level one grid point short of its top, a whole step past it or without rows is reported by the same check, and the command fails on such a sweep naming the level.

tests/law.test holds the diode-connected law against the kit device in a second ngspice deck of its own. The deck takes the device, section, temperature, fingers, W, L and E of a committed nfet_01v8_lvt file, with the deck options of characterise, and reads the current at the drain. At the source levels of -0.4 and 3 V it simulates a weak, a moderate and a strong point about the level's own vt0 (vt0 − 0.15 V, vt0 and vt0 + 0.25 V), at tt and at ss_cold, and the law must meet the kit within 10% at every point. The same points show that the rated square law, as the high-power set used it before the diode-connected law (its threshold moved by the body effect at the source level), misses at least one point of each level by more than 10%, and gives more than 3 times the kit's current at the weak point, which lies 56 to 142 mV above that law's start. The law/kit figures below come from a run of the test on 2026-12-24 with lines added to print its points, and the rated square law's figures from the same points with the body shift, run the same day.

| corner | vs (V) | point | v (V) | kit (A) | law/kit | rated square law/kit |
|---|---|---|---|---|---|---|
| tt | -0.4 | weak | 0.5082 | 1.020e-05 | 1.049 | 4.21 |
| tt | -0.4 | moderate | 0.6582 | 1.599e-04 | 0.960 | 1.51 |
| tt | -0.4 | strong | 0.9082 | 1.159e-03 | 1.026 | 0.887 |
| tt | 3 | weak | 0.7244 | 1.784e-05 | 1.049 | 3.98 |
| tt | 3 | moderate | 0.8744 | 2.578e-04 | 0.973 | 1.25 |
| tt | 3 | strong | 1.1244 | 1.560e-03 | 1.010 | 0.799 |
| ss_cold | -0.4 | weak | 0.5528 | 2.914e-06 | 1.029 | 4.35 |
| ss_cold | -0.4 | moderate | 0.7028 | 1.080e-04 | 0.971 | 1.69 |
| ss_cold | -0.4 | strong | 0.9528 | 1.112e-03 | 1.021 | 0.883 |
| ss_cold | 3 | weak | 0.7809 | 4.525e-06 | 1.019 | 5.20 |
| ss_cold | 3 | moderate | 0.9309 | 1.715e-04 | 0.982 | 1.36 |
| ss_cold | 3 | strong | 1.1809 | 1.443e-03 | 1.000 | 0.789 |

The other tests of the file run no simulator. On the tt file they hold current and di/dv within 1% from either side of every row's source level (60 points at v of 0.3, 0.7 and 1.1 V) and across the regions at the source levels of -0.4, 0 and 3 V, at uf of -4, 0 and 4 and at uf = 60 and ur = -60, where the EKV term changes its formula. The derivatives in v and in the source level must meet their finite differences within 1%, and the current must fall linearly to zero as v goes to 0 from above, fall to zero along the reverse grid's first segment from below, and be zero at v = 0. On synthetic points the fit of one level recovers the current of a known row within 0.5% from a distant start, refuses 7 points and fits 8, accepts an rms error of ln i of 0.49 and refuses 0.51, and holds n at 1 and at 10 when the points lie past them. The whole diode-connected fit keeps the ends of its window (10 mV, 1.2 V, 0.6 V at 11 V and the current floor) and drops a point just past each, names the level that it cannot fit above and below 0 V, gives the largest level rms as its residual, and gives the same currents with the sweep rows in either order.

The parameter reader, and `copump solve` through it, refuse a file whose diode block is missing, holds a row of seven numbers or a word, has source levels that do not rise or has no row at 0 V, with a message that names the block. The reader also refuses a single row, a row of nine numbers, n or is at zero and θ below zero, and accepts two rows, θ = 0 and very small n and is. A file without diode_vfit or without the diode residual is refused.
