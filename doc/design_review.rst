Design review
=============

The findings of the design review of the plan are kept here with the test or run that covers each. A finding whose part is not built yet names the part and the pending row that holds it open. Severity is the review's own: serious where the finding would sign off a wrong design or stop a run, minor otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - finding
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR1
     - The printed low-power power line of equation (6) adds a current to a power. At Va = 0.66 V a settled chain drew 3.88 µW, the printed line gives 6.08 µW and a Vo 36% low.
     - serious
     - Use P_in = N·Va·(I_Load + α_C)·I1/I0, derived again in doc/model.md.
     - tests/solve.test (solve-2.1) holds the power line to the value worked in doc/model.md, 5.1257 µW at Va = 0.66 V, I_L = 1 µA and N = 8 with the law of the device-law landing, within 0.01%, and solve-2.2 shows that the printed line misses it by a factor of 1.56. The Python checks in tests/python compute the same value with mpmath.
   * - DR2
     - The high-power regime test reduces to Vov > Vc and always passes at Vc = 0, so the sensitivity point becomes a tie.
     - serious
     - The low-power solution's peak overdrive decides, with a band flagged as boundary, ±2nV_T in the plan and ±4n'V_T since the device-law landing (R17). A set that did not converge is never a candidate.
     - tests/solve.test: the rule fed unequal overdrives in both orders (solve-3.1), the band edges and a hair outside them (solve-3.2), solves just below the band, inside it and just above it (solve-3.4 to 3.6), a high-power set that cannot converge above the band, which is an error (solve-3.7), and one inside the band, which leaves the low-power answer (solve-3.9, and match-4.5 for the matched answer). The band returns the high-power answer, which lies nearer to ngspice at the agree points (doc/model.md, Regime). With both sets on one fit of the diode-connected device they differ by a few percent at the agree points, and the fault regime_swap, which inverts the test, is no longer caught by spec:model_vo (R19, doc/agree.md, Fault).
   * - DR3
     - The lossy solve starts where R'in ∥ R_P equals Rs, so the match Q is zero and sqrt fails in 80 of 140 cases.
     - serious
     - Start from the converged lossless solution and reject any trial point with Q² ≤ 0.
     - tests/match.test (match-3.1 to 3.6) solves both lossy answers at -20, -14 and -5 dBm for Q = 10 and 100, and match-4.4 shows that a trial with the match Q squared below zero is a rejected step. At Q = 10 and -20 dBm the first form of the power balance, a ratio of logarithms, still failed from the lossless start because the coil takes nearly all of Pav there (a finding of the Python check); the balance is now linear in Pav (doc/model.md, Match).
   * - DR4
     - Settling OUT alone keeps the seed's shape, and Vo comes out 6 to 15% low.
     - serious
     - Settle every chain node by a quasi-Newton step on all node charges, with a second seed shape and a long transient as checks.
     - bench/engine.tcl settles every chain node and OUT by a quasi-Newton step on the drifts of all node levels over the record (doc/bench.md, Settling). tests/engine.test (engine-4.1) settles the N = 8 schematic chain at -14 dBm into 1 MΩ behind the sens match and holds it within 0.5% of the second seed shape and of a 20 µs transient, and engine-4.2 shows that a second seed cut to one step disagrees by more than 0.5%.
   * - DR5
     - One ngspice process per point spends 6 s a point on model loading, and the benches need 57 to 87 minutes.
     - serious
     - One process per bench run in pipe mode, with alterparam and reset for each point.
     - bench/engine.tcl starts one ngspice process in pipe mode for a whole run and drives every point with alterparam, reset and tran. doc/budget.md gives one point's time split into model load, Jacobian, settling, measurement and recheck (2.5 s of load, then 0.3 to 0.4 s per transient).
   * - DR6
     - One coupler at a tenth of its size costs only about 0.2 dB, while the design sits about 5 dB inside the sensitivity row.
     - serious
     - Keep the entry that must fail spec:sensitivity and list it as a miss while it does not catch. A second entry is caught by the stage steps, held to at least 0.9 by a project row.
     - Not built yet: the sens bench (copump:fault:coupling_cap_shrunk).
   * - DR7
     - Under a layout fault a bench can reach only nets labelled in the top cell, and the tiler labelled only RF, OUT and VSS.
     - serious
     - The tiler labels every chain node n1 to n(N-1) on met2 paint of the top cell, with the schematic's names.
     - tests/labels.test reads every built chain and fails on a chain with one node label removed, a label on poly and a label away from its paint. The engine checks every node it seeds or probes in the cell's netlist before it starts and fails on ngspice's warning of an .ic on a missing node, and tests/engine.test (engine-5.3) runs a chain without n3, which fails with a message that names n3. The sens run under the fault is not built yet.
   * - DR8
     - Cin left out the bottom plates on the RF net, about 40 fF for N = 8, and L1 was 21% off the optimum.
     - serious
     - -parasitics adds every extracted capacitor on RF to Cin, and the tool's Cin is compared once with the measured quadrature current.
     - `copump solve` and `copump match` take -parasitics, which adds every extracted capacitor, the RF net's among them (doc/model.md, Parasitics). On the extracted copump_n8 the tool's Cin lies within 2.3% of the engine's measured Cin at all 14 agree points, and the tuned C1 within 0.98 to 1.014 times the tool's (doc/agree.md). tests/agree.test (agree-3.2) compares the two once on a flat test chain within 10%, and shows that without the RF net's wiring capacitors the tool's Cin misses by more than 10%.
   * - DR9
     - The C1 search covered 0.75 to 1.25 of the tool's value, narrower than the optima that the row accepts.
     - serious
     - Tune C1 by a fixed-point loop on the measured admittance, accept 0.6 to 1.5 times the tool's value and fail outside it.
     - The engine's C1 tuning (doc/bench.md, C1 tuning) is the fixed-point loop, with at most 4 passes, and a result outside 0.6 to 1.5 times its start marks the point not settled. tests/engine.test tunes from 0.8 times the cancelling C1 to within 0.5% of it (engine-2.3), catches a start of 0.5 times and goes on to the next point (engine-2.4), and tunes the chain from the design's C1 within 4 passes (engine-4.4). The match bench that uses it is not built yet (rectifier:spec:match_c).
   * - DR10
     - Under regime_swap an unsettled point made the bench exit non-zero, and a crash is no catch.
     - serious
     - An unsettled point prints settled = 0 and the bench goes on. A project row holds settled to 1.
     - A point that does not settle prints settled = 0 with its figures, and bench/point.tcl goes on and exits 0. tests/engine.test limits two points to one quasi-Newton step (engine-4.3) and gives the tool a point it cannot answer (engine-4.5), and each run prints every point and exits 0. The agree bench does the same and prints settled_min, which the project row agree_settled holds to 1 at tt, and a point that the tool cannot answer counts there as an error of 100% (tests/agree.test, agree-3.1).
   * - DR11
     - Drawn power is too flat at the optimum to place L1 within 5% by power alone.
     - serious
     - Find the optimum by driving the measured reflection to zero, cross-check one point by a five-point power fit, and show that the figure moves less than 1% when record and settling are doubled.
     - Not built yet: the match bench (rectifier:spec:match_l).
   * - DR12
     - nan passes `string is double`, 010 reads as 8 and 0x10 as 16, and N = 26 ran.
     - minor
     - Decimal pattern, finite value and range check on every option.
     - The tool's option parser matches every number against the decimal pattern before converting it, and tests/tool.test refuses 010, 0x10, nan, inf and 1e999 and checks both ends of each range. tests/solve.test refuses nan, 010, 0x10, -pav 11 and -40.01, N = 3, 0 and 26, RL = 0, widths and lengths outside the models, and a missing, garbled or wrong-device parameter file, each with a message that names the option and nothing on stdout. The tiler reads TILE_N the same way, and tests/tile.test refuses 7, 26 and 0x8. The 0x8 case passed before the fix, because expr read it as 8.
   * - DR13
     - -5 dBm into 1 MΩ drives the chain near the source-junction breakdown, while leakage is fitted at small Vds.
     - minor
     - Characterise the reverse branch out to the largest reverse voltage, and print device voltages at every point.
     - characterise sweeps the diode-connected device in reverse from 0 to 5 V and keeps the current in every parameter file, with its largest departure from the weak-inversion law as the reverse residual (doc/characterisation.md, Reverse branch). At 5 V the nfet_01v8_lvt leaks 107 to 1,010 times what the law gives. Every engine point prints the largest |Vds|, |Vgs| and |Vgb| of any device and the peak source voltage, flagged against the device's rating and junction breakdown (over_rating, over_breakdown), and tests/engine.test holds the flags just past and just below each limit (engine-1.8) and the largest voltage whichever stage carries it (engine-1.4). The agree bench's point table gives the device voltages of every point and counts the devices whose peak reverse voltage lies beyond the 5 V of the reverse table, which none does at any of its 14 points, so the characterised branch covers them (doc/agree.md).
   * - DR14
     - A bar typed into bench code could be loosened by a patch that leaves the lock intact.
     - minor
     - The sens bench reads the row's power and voltage from the locked limits file and fails if it cannot.
     - Not built yet: the sens bench (rectifier:spec:sensitivity).
   * - DR15
     - Area was budgeted as a sum of parts, while signoff measures the bounding box.
     - minor
     - Two rows of four leaves with Cs beside them, and the tiler prints its box.
     - tests/tile.test holds the printed box of copump_n8 to the floorplan sum, 170.12 x 76.00 um. signoff measures 12,929 um² against the 20,000 um² of area_n8.
   * - DR16
     - At the boundary a high-power point can take acos of more than 1.
     - minor
     - α = 0 where the argument is 1 or more, with tests on both sides.
     - tests/solve.test (solve-6.3) takes the high-power Cin at the Va where the argument is exactly 1, and at a Va 1% lower and 1% higher. The first two equal the low-power Cin and the third exceeds it. solve-6.1 and 6.2 hold (18) and the conducting fraction of (19) to their sums.
   * - DR17
     - The top gate sits on node N-1, which peaks near (N-1)·Vo/N + Va', about 2.0 V at Va = 0.85 V into 200 kΩ.
     - minor
     - The plan gives the right formula, and the datasheet states where the pce point lies against the 1.8 V rating.
     - Not built yet: the benches' device-voltage prints and the datasheet (copump:doc:datasheet).

Second review
-------------

Four cases came from a second reading of the plan. Each was run as the shortest simulation or calculation that shows it, with the decks and scripts in bench/review and the figures in bench/review/results.md. Three held and are listed below. The fourth, a lower stable state after a start from 0 V, did not hold and is R4 in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - finding
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - R1
     - Only the match bench fixed the coil Q, and the sensitivity row turns on it. At the chain's 1 V point a consistent lossy match needs -11.4 dBm at Q = 10 and -19.4 dBm at Q = 50, so a bench with its own Q could pass or fail the -14 dBm row.
     - serious
     - The coil is Q = 50 at 915 MHz for the sens, pce, agree and match benches and for the tool, held in one committed file that all of them read and printed with each figure.
     - `tclsh inductor_q.tcl` in bench/review. The tool and `make match` read coil_q, f_rf and rs_ohm from the ``SIGNOFF_*`` variables or the locked limits file and print them with their figures; tests/match.test (match-5.11, 5.12 and 6.1) holds the order of the two, and a garbled value, a garbled params line and a missing coil_q fail. The agree bench takes the same three from signoff and prints them with its figures. Not built yet: the sens and pce benches (rectifier:spec:sensitivity, pce_m10).
   * - R2
     - The swept optimum was the 50 Ω match, which with a lossy coil is not the point of most power into the rectifier. For Rin = 30 kΩ, Cin = 0.15 pF and Q = 50 the two lie at 83.4 and 93.2 nH, and at the chain's 1 V point at 147.5 and 182.8 nH.
     - serious
     - The swept optimum is the L1 and C1 that deliver the most power into the rectifier with the coil loss included, and the tool's lossy match solves for the same maximum.
     - `tclsh swept_optimum.tcl` in bench/review. `copump match -q` reports the optimum beside the matched answer (at -15 dBm into 1 MΩ and Q = 50, 138.1 against 117.9 nH, doc/model.md), and tests/python/test_match.py finds the optimum again by brute force with Rin and Cin held, within 1%, and rejects the matched L1 offered as the optimum. Not built yet: the match bench (rectifier:spec:match_l, match_c).
   * - R3
     - In one ngspice process every reset draws new mismatch, so a sample that is settled over several resets blends several chips.
     - serious
     - Each sample keeps one draw, by `.option seed=N` in its deck or by setseed with its own seed before every reset, and nothing is measured before the first seeded reset. A test shows that two resets in one sample give the same device threshold and that two samples differ.
     - `ngspice -b mismatch_reset.sp` and `mismatch_seed_option.sp` in bench/review. The engine writes `.option seed=N` into its own header outside signoff, and every transient starts with a reset. tests/engine.test (engine-3.1) reads one device's threshold after two resets in a run with seed 11 and again with seed 12: the two resets agree and the two seeds differ.

Later reviews
-------------

The fourth case of the second review, and the findings of two later readings of the revised match and bench plan and of the queued work, are kept in this table. The findings that belong to parts not yet built are held by the pending rows named here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - finding
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - R4
     - A chain started from 0 V might settle at a lower Vo than the charged levels that the engine seeds.
     - minor
     - It did not hold. Behind the match the slowest time constant is 4 to 5 µs, so the long check lasts 20 µs, and a cold start at each corner is run once outside CI.
     - `tclsh cold_start.tcl a`, b and c in bench/review. `make cold-start` runs the schematic chain from 0 V for 50 µs behind the sens match at -14 dBm into 1 MΩ at tt, ss_cold and ff_hot, against the engine's settled Vo (doc/bench.md, Cold start).
   * - R5
     - A 20 µs long check, a second-seed settle, a Jacobian and a characterisation in each of 50 bench runs did not fit the bench budget.
     - serious
     - Only corner runs recheck. Sample runs skip it and seed from the typical corner's committed parameter file.
     - bench/point.tcl with -sample seeds from the typical corner's committed parameter file and prints no recheck figures. doc/budget.md gives the costs of a point, a Jacobian and a recheck. The benches that run samples are not built yet.
   * - R6
     - A C1 window taken around the tool's C1 at the optimum fails a correct tool at the outer trial points of the L1 sweep.
     - serious
     - The window is taken around the C1 that the tool's Rin and Cin give at each trial L1.
     - The engine's window is taken around the C1 that it is started from, and the bench starts each trial L1 from the C1 that the tool's Rin and Cin give there (tests/engine.test, engine-2.4). The match bench is not built yet (rectifier:spec:match_c).
   * - R7
     - A [[goal]] entry cannot hold a bench figure or be the target of a fault.
     - serious
     - The project's own rows are [[spec]] entries of signoff/rectifier.toml, outside the lock.
     - agree_settled, agree_recheck_vo, agree_recheck_rin and agree_drift are [[spec]] entries of signoff/rectifier.toml at tt, and signoff measures them (doc/agree.md). The sens bench's step_ratio row is not built yet.
   * - R8
     - A failed recheck made the bench exit and brought DR10 back.
     - serious
     - Only a settled point is rechecked, and the recheck prints figures for project rows instead of exiting.
     - The recheck settles only a settled point again and prints recheck_vo_pct, recheck_rin_pct and drift_pct, and a run with no settled point prints why it has no recheck. tests/engine.test (engine-4.2) cuts the second seed to one step, so the recheck disagrees by more than 0.5%, and the run still exits 0. The agree bench prints the same figures, and the rows agree_recheck_vo, agree_recheck_rin and agree_drift hold them.
   * - R9
     - Sorting extracted capacitance per node put both of an even node's ground capacitors into its parasitic load.
     - serious
     - Every extracted capacitor is placed between its two nets and the node amplitudes are solved from that network.
     - -parasitics places every capacitor between its two nets, solves the RF amplitude of every chain node from that network, swings each device by the difference of its nodes' amplitudes and counts an RF capacitor (1 - a) times. tests/parasitics.test (parasitics-1.1) matches the amplitudes and Cin of a network with a capacitor from RF to n2 against an ngspice AC run within 0.1%, and refuses a garbled value, a netlist without RF, a capacitor on an unknown net, a hierarchical netlist and a resistor.
   * - R10
     - The trend over Vc had no input, and the regime rule holds only at Vc = 0.
     - minor
     - The tool takes no Vc until threshold compensation has its own regime rule.
     - copump:next:threshold_compensation, and copump:study:trends keeps the Vc column of doc/trends.md open.
   * - R11
     - The matched answer used the printed (27) and (28), which carry the faults of (6) and (12).
     - serious
     - The matched answer adds the coil loss and the Rs condition of (26) to the project's own sets.
     - The matched answer is solved in the tool's own sets with the coil loss and (23) with R'in ∥ R_P (doc/model.md, Match). -printed keeps (27) and (28) as printed for comparison, and tests/match.test (match-4.3) shows that its matched L1 differs.
   * - R12
     - A point that the patched tool could not answer crashed the agree bench.
     - serious
     - Such a point counts as not settled and, in the agree bench, as Vo_tool = 0.
     - In bench/point.tcl a point at which `copump solve` fails prints settled = 0, names the tool's reason, and the run goes on (tests/engine.test, engine-4.5). In the agree bench such a point counts as Vo_tool = 0, an error of 100%, is named in the point table and leaves settled_min at 0 (tests/agree.test, agree-3.1), and the bench prints its figures and exits 0.
   * - R13
     - ngspice's level-1 MOSFET has no weak-inversion current, so a check of the whole fit on it could only fail.
     - serious
     - The level-1 device checks the strong-inversion, body-effect and capacitance fits, and a behavioural source with a known I_S0, n and λ_sub checks the weak-inversion fit, both through the product's own deck and fit procedures.
     - tests/characterise.test recovers every parameter of both stand-ins, and shows that the whole command on the level-1 device fails at its weak-inversion fit and writes nothing.
   * - R14
     - The body-effect fit stopped at a source voltage of 3 V, while the top device reaches about 11 V.
     - minor
     - Fit out to 11 V and keep the fitted range in the parameter file.
     - Every parameter file holds Vth at 17 source voltages from 0 to 11 V and vsb_max = 11 (doc/characterisation.md, Body effect). The solver counts the devices whose source swings outside that range, or below the law's lowest source level of -0.6 V, at any instant of the period (vsb_outside, since the repairs issue; before it the source's level alone was counted), and the agree bench's point table gives the count at every point. At -5 dBm into 1 MΩ the bench measures a largest |Vsb| of 11.7 V, while the tool's top level, 10.8 V, lies inside the fitted range (doc/agree.md).

Review at the tool's landing
----------------------------

The landed tool was measured against ideal-drive ngspice points, as a new user would try it, and against the kit device in a probe that put the kit's own I–V into the solver. The findings of this review that the device-law and native-law issues cover are kept here. The others belong to the repairs and the later benches, and are held by their pending rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - finding
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - R15
     - The high-power law was a square law fitted at Vds = 1.8 V, which started 148 mV below the constant-current threshold and gave 4 to 5.7 times the kit device's current where the diode-connected devices conduct. The tool's Vo lay 3.0 to 11.1% above ngspice at every agree point, and its Rin 9 to 17% below.
     - serious
     - characterise sweeps the diode-connected device (Vgs = Vds from 0 to the rating) at 20 source levels from -0.6 to 11 V, and fits at every level an EKV law continuous from weak through strong inversion, which both sets use (doc/model.md, Device law). The square law at the rated drain voltage is kept as mu_cox_rated, vth_sat_rated and lambda_sat_rated for the printed form only.
     - tests/law.test holds the law against the kit device in a deck of its own at source levels of -0.4 and 3 V, at a weak, a moderate and a strong point, within 10% for nfet_01v8_lvt at tt and ss_cold (law-1.1, law-1.2), shows that the rated square law as landed, with its body shift, gives 4.0 to 5.2 times the kit current at the weak points and misses a point of each level by more than 10% (law-1.3), and holds the law's current and slope continuous across its levels and regions (law-2.1 to law-2.4). The agree bench at tt in the clean-clone run of .ci/run at commit 0bed261, 2026-12-24, put the tool's Vo within 0.2 to 2.2% of ngspice and its Rin within -0.7 to -6.0% (doc/agree.md).
   * - R16
     - The body effect of each device was taken at its source's DC level, while an odd device conducts with its source 0.4 to 0.55 V below VSS at -20 dBm, where the forward-biased body gives 1.9 to 8.3 times the current. This hid part of R15.
     - serious
     - The high-power set takes the law at each device's source level at each instant of its quadrature, V_k + g_k·a·cos θ, with g_k from the RF amplitudes of the device's two nodes (doc/model.md, High-power set). The sweep reaches -0.6 V of source level for it.
     - tests/python (test_solve.py) solves the high-power set again with its own quadrature split where the source crosses a level and compares it with the tool within 0.1% in the single and stage forms, and with mpmath.quad for odd and even devices. law-1.1 and law-1.2 hold the law at a source of -0.4 V. The agree bench at ss_cold put the -20 dBm points within 4.2% with the high-power set, where the low-power set, which takes the body at the DC level, lay 20 to 25% low (doc/model.md, Regime).
   * - R17
     - The regime band was given to the high-power set on the agree points that judge it, at tt only, while the landed law lay 7 to 26% high at ff_hot.
     - serious
     - The rule was set again on the new laws, from the agree bench at tt, ss_cold and ff_hot and two points below the agree powers, and its band widened to ±4n'V_T. doc/model.md, Regime, gives the evidence and says that model_vo is judged on the agree points that informed the rule. The agree bench was run once at ss_cold and ff_hot outside CI.
     - `signoff sim signoff/rectifier.toml agree --corner ss_cold` and `--corner ff_hot` on the working tree of the landing, with the band of the landing (doc/agree.md, Corners outside CI). tests/solve.test (solve-3.2 to solve-3.9) holds the rule at the new band.
   * - R18
     - The native device's square law was applied in triode. With its threshold near -0.19 V a diode-connected nfet_03v3_nvt never saturates, and the law jumped from about -0.3 µA at -1 mV to +92 µA at +1 mV, so the tool returned Vo near N·Va at tens of millivolts of drive (N = 8, 300 kΩ, -20 dBm: 0.362 V against 37.4 mV in ngspice).
     - serious
     - A device whose threshold lies below zero at its source level takes the triode law i = β·(v²/2 − Vth·v) within 25 mV of v = 0, zero at v = 0 with slope β·|Vth|, triode in reverse up to |Vth| and saturated beyond, and beyond the window its level's forward law and reverse table, with the gap at the window's edge fading, so that the current is continuous through zero (doc/model.md, Native device). characterise sweeps the reverse branch of both devices at every source level from 1 mV on a log grid. No low-power answer is returned for such a device.
     - tests/law.test: zero current at v = 0 and a slope of β·|Vth| of the file within 1%, with ngspice's small-signal conductance there within 15% (law-6.1, 0.9% off), the law against the kit device at ±20 mV, ±0.2 V and +1 V within 10% at 0 and 1 V of source (law-6.2), and continuity at v = 0, at the window's edges and across levels (law-6.4). tests/solve.test solve-9.1 gives Vo 55 mV at Va 57 mV for the chain of the finding with the low-power set withheld. The nvt schematic run of doc/agree.md (Native chains) put the tool's Vo within 0.2 to 1.9% of ngspice at N = 4 and 8 into 300 kΩ and 1 MΩ at -20 to -5 dBm behind the match, and tests/agree.test (agree-3.3) holds one point within 15%.
   * - R19
     - regime_swap was caught only through the boundary points, and closer laws could lose the catch.
     - serious
     - The fault was run on the new laws. It no longer takes model_vo past 15%, so it stays on the pending list as copump:fault:regime_swap and rectifier:faults:regime_swap with the figure it reached, and neither the model nor the bench was made worse to catch it.
     - signoff's faults check in the clean-clone run of .ci/run at commit 0bed261 measured model_vo at 10.15% under the fault (doc/agree.md, Fault).
   * - R20
     - Device voltage was unchecked in the tool and over-counted in the benches. `copump solve -pav 10` returned Vo = 42 V on a 1.8 V device with exit status 0, while the benches flagged 9 of 14 agree points over rating by their gate-to-body voltage, which the grounded body of every upper device must exceed.
     - serious
     - The rating holds |Vgs|, |Vgd| and |Vds| in tool and benches alike. solve, sweep and match compute every device's peak forward and reverse voltages from the node levels and swings of their own answer, print the largest with an over-rating flag and a warning, and print |Vgb| and |Vsb| apart, with Vsb held against the fitted range. The engine's over_rating counts vds_max, vgs_max and vgd_max, and prints vgb_max apart.
     - tests/solve.test: the device voltages on constructed levels, 1.8001 V flagged and 1.7999 V not, the largest found on either device in both orders, forward and reverse, |Vgb| and |Vsb| past 1.8 V flagging nothing, the fitted range just past each end and garbled inputs refused (solve-11.1 to 11.7, 11.12, 11.13), an over-rating solve at 10 dBm flagged with one warning and exit 0 (solve-11.8), a point just inside not flagged (solve-11.9), sweep rows (solve-11.10, 11.14). tests/match.test match-7.1 to 7.4. tests/engine.test engine-1.4 and engine-1.8 hold the bench's forward and reverse peaks and its rating without Vgb, engine-4.6 flags the sens row's chain at -5 dBm over rating in the point table, and engine-4.4 leaves it unflagged at -14 dBm. tests/python/test_voltages.py checks one peak reverse Vds by hand. tests/agree.test agree-3.4 holds the tool's peak reverse Vds within 10% of the bench's at -14 dBm into 1 MΩ on the flat test chain (1.425 against 1.414 V in the test's run).
   * - R21
     - The schematic leaf had no junctions. Without AD, AS, PD and PS a schematic chain's Cin was 36.9 fF against the tool's 48.7 fF, and behind the tool's C1 the bench saw a reflection of 0.49 and Vo 2.36 V against the tool's 3.04 V.
     - serious
     - Every finger of cells/copump_half.spice carries the areas and perimeters of its drawn strips, which match Magic's extraction of copump_n8.
     - tests/junction.test: the schematic chain with the drawn junctions meets the tool's Cin within 5% at the sens row, and the same leaf without them misses it by more than 5% (junction-1.1, 1.2). `tclsh bench/point.tcl` and its -tune run at the sens row (doc/bench.md, Chain point): Cin 49.7 against 50.2 fF, reflection 0.15, Vo 2.899 against 2.936 V. The drawn figures equal those of Magic's extraction of copump_n8 in all eight leaves.
   * - R22
     - make test ran 579 s against its 3 minute budget, and 1,422 s at the native-law landing.
     - minor
     - The engine and agree tests take shorter records (20 periods) and long runs (2,000 periods), the tests of the leaky-reverse fixture cut the tool to five Newton iterations a set, and no case was dropped. tests/all.tcl runs every file in a child of its own, one a core, pytest runs beside them, and the long chain points and matches of a file start side by side. The 20 µs long run stays in signoff's agree run.
     - The make test step of the clean-clone .ci/run at the repairs issue's landing (doc/budget.md).
   * - R23
     - The CI budget did not close: at 9.3 s a tuned point, 15 s a recheck and 100 s a long run, the benches, the faults and make test came to about 62 minutes against the 60 minute limit.
     - serious
     - One long run a CI run, in the agree bench at tt; each budget row built from the per-run costs; make test under 3 minutes (R22); the match bench's trial coils run side by side in worker processes, at most the core count, with figures that do not depend on their number. The sens, pce and fault rows are built with their benches.
     - The match bench's budget run: signoff's spec check in the clean-clone run of .ci/run at commit 2c59620 on 2026-12-25, where the match bench took 145 to 209 s a corner, the three corners side by side with the agree bench, and the spec check 290 s against the 6.5 and 7.5 minute rows of agree and match; the whole run took 682 s (doc/budget.md). The sens, pce and fault rows stay open with their pending rows.
   * - R26
     - The native threshold changes sign inside the chain (near 0.7 V of source level at ss_cold, 2.9 V at tt and 5.5 V at ff_hot), so a triode law for every native device gives negative forward current and a reverse current while off, and the constant-current threshold makes each device about 9 kΩ and Rin 2.7 times too high.
     - serious
     - The law is picked at each quadrature point from the sign of the constant-current threshold at the device's instantaneous source level, whose zero lies at 0.68, 2.77 and 5.47 V on the vth_vsb tables. The triode law's Vth and β are fitted at every diode level whose threshold lies below zero, on the sweep's points within 25 mV of v = 0 (-0.117 V and 6.77 mA/V² at 0 V at tt, 1.26 kΩ about v = 0). Every answer counts the devices whose source swings across the zero (law_changes) and names each device's law.
     - tests/law.test law-6.3: nfet_03v3_nvt at ss_cold with the source at 2 V is off the native law, its forward current is positive at nine voltages from 1 µV to 2 V, and its reverse current at -20 mV and -0.2 V lies within 10% of the kit device's and under 1% of its forward current. law-6.5 holds the zero at three corners and the law on either side of it, and law-6.6 the search for it. tests/characterise.test (characterise-5.8.4) holds triode rows at exactly the levels below the zero at three corners. tests/solve.test (solve-9.2, solve-9.4) flags a law change in an ss_cold chain, and law-6.1 the fitted slope against ngspice.
   * - R30
     - The rival chain cannot catch regime_swap, and tt cannot either. A chain with a native device takes the high-power set whatever its overdrive, so the swapped test changes no nfet_03v3_nvt answer, and at tt the low-power set lies close enough to ngspice that model_vo reached only 10.15% under the fault. At ss_cold the low-power set lies 19.5 and 24.7% below ngspice at -20 dBm on copump_n8.
     - serious
     - The agree bench runs at tt, ss_cold and ff_hot under signoff, each point in a worker process of its own, and the project's row model_vo_corners holds its Vo error to 15% at ss_cold and ff_hot, because copump choose takes its margins from the tool at those corners. The fault names that row. agree_settled and the recheck rows hold at all three corners, and the one 20 µs long run stays at tt.
     - signoff's faults check in the clean-clone run of .ci/run at commit 9fcf7a7: regime_swap caught by model_vo_corners at 24.72% at ss_cold (-20 dBm into 300 kΩ), against 2.94% at ff_hot (doc/agree.md, Fault). tests/agree.test holds the figures equal with one worker and with three, and a failing worker's point.
   * - R31
     - The reverse branch stopped at 5.01 V, while at N = 4, -5 dBm into 1 MΩ ngspice puts 5.5 V and the tool 6.2 V of reverse |Vds| on every device, where the tool's Vo was 14.3% high and its Rin 35% high.
     - serious
     - characterise sweeps the reverse branch to 7.5 V (the study's 6.2 V and a fifth), under the junction breakdown, ends each level exactly on its top, takes forty points a decade above 1 V and steps of at most 25 mV of drain once the drain lies 0.2 V below VSS, and fails a sweep that stops short of a level's top. The six files were written again and the study run again.
     - tests/characterise.test characterise-5.8.2 and 5.8.3a to 5.8.3e (the deck, the top at every level of every file, a level one point short or a step past refused, a forward current at the top refused), tests/law.test law-7.1 (the law against the kit device at 9 V of source and 7.5 V, within 10%; it meets it exactly). `make study` at commit 9fcf7a7 (doc/study.md): the point's reverse voltage now lies inside the table, but its Vo is still 13.8% high and its Rin 33.6% high, so R31's point is not closed. Its cause is not the reverse branch, and is measured but not found (doc/study.md, Results).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - finding
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - B1
     - A kit device written with nf = 4 is read as four fingers only with ngbehavior=hsa. Without it the device carries 32% more current than its four fingers would.
     - serious
     - The leaf schematic writes its four fingers as four W = 2.5 um instances, which is also what Magic extracts. Decks that use nf set ngbehavior=hsa in their .spiceinit, as bench/review does.
     - `ngspice -b nf_fingers.sp` in bench/review, with and without its .spiceinit (1.767 against 1.342 µA). lvs of copump_half matches five devices without merging.
   * - B2
     - A chain layout written with its leaf in layout/ carried that folder in its use lines, which Magic reads relative to the chain's own file, so a chain opened on its own found no leaf.
     - minor
     - The tiler copies the leaf beside each chain in build/mag, and the use lines carry no folder.
     - `make check-ring` reads build/mag/copump_n8.mag on its own and finds 32 devices.
   * - B3
     - The kit's models are binned by instance width, and a single 10 um nfet_01v8_lvt falls in another bin than the leaf's 2.5 um fingers. In weak inversion the four fingers carry 0.57 times the current per square of the single device, and their threshold is 17 mV higher.
     - serious
     - characterise takes -fingers and draws the device as that many equal instances, and the committed parameter files use four fingers of 2.5 um as the leaf does.
     - `tclsh device/w_scaling.tcl` (doc/characterisation.md, Width scaling).
   * - B4
     - In the kit's nfet_01v8_lvt at L = 0.15 um the threshold rises only up to a source-body voltage near 3 V and falls again above it, to 0.54 V at 11 V at tt. A square-root body-effect law cannot follow that, and its fit ran to the end of its range.
     - minor
     - The body-effect fit carries a linear term κ·Vsb beside γ, and every file keeps the whole Vth(Vsb) table for the per-stage form.
     - `make params`: body residual 2.3 to 7.4 mV for nfet_01v8_lvt and under 1 mV for nfet_03v3_nvt.
   * - B5
     - The weak-inversion current of nfet_03v3_nvt rises almost in proportion to Vds, so the law's (1 + λ_sub·Vds) fits it poorly, with λ_sub from 38 to 164 /V and a residual of 27 to 100%.
     - minor
     - Recorded in the parameter files and here. The rival's agreement with ngspice is judged when its chain is built (copump:cell:nvt_rival).
     - `make params` (doc/characterisation.md, Results).
   * - B6
     - At W = 100 um the body sweep of nfet_01v8_lvt does not converge at high source voltage. A single 100 um instance fails with "timestep too small" from 8 V, and 10 or 40 fingers fall back on gmin and source stepping at nearly every point from 5 to 8 V on, so a run does not finish in minutes.
     - minor
     - A width drawn in the leaf's 2.5 um fingers scales exactly with the finger count, so the committed files serve it. A wide single instance stays out of the tool's use until its sweep converges.
     - `tclsh device/w_scaling.tcl` (doc/characterisation.md, Width scaling). Not solved.
   * - B7
     - The operating-point engine took the coil Q from the locked limits alone, so the match bench given -q for the Q sweep sized the tool's section at that Q and ran every trial coil's loss resistor at Q = 50. The first Q sweep put the swept optimum near 85 nH at every Q.
     - serious
     - The engine takes a study's coil Q beside the limits' conditions, the match bench passes its -q to it, and the bench fails a worker whose engine ran at another Q.
     - tests/python/test_swept.py (test_swept_l1_at_another_q): on the fixed 18 kΩ ∥ 180 fF load at Q = 20 the swept L1 equals the closed form within 1%, where the Q = 50 coil lies 10% away.
   * - B8
     - The match bench ended with a Tcl error when its first pass failed, because the points table took two passes for granted, and a worker's reason was cut to its first word.
     - minor
     - The table holds the passes made, and a reason is read whole.
     - tests/swept.test swept-3.1.1, swept-3.2.1 and swept-4.6 (a first pass whose vertex falls outside, on the fixed load).
   * - B9
     - The documents called design/match.tcl the drawn chain's match. It holds the schematic chain's, behind which the drawn chain does not start.
     - serious
     - The README and doc/bench.md name it the schematic chain's.
     - `copump solve -parasitics` behind its sections, 2026-12-26.
