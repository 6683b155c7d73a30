Design review of ota_fc
=======================

This table tracks every finding of the design review of the ota_fc plan (R1 to R10) and every case of its second review, with the test or run that covers each in this project. A finding counts as covered only when the named test exists and runs in CI. Where it does not exist yet, the table says so and names the part of the design that will add it. The parts are the rows of ``signoff/pending``, which CI prints on every run.

When you add a test that covers a finding, name it here in the same change.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 27 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The folding sinks' flicker noise sets the input noise. Sinks of 80/1 um at 80 uA in weak inversion gave 34 to 48 nV/rtHz at 100 kHz over the five corners, against a limit of 25. A 160/4 um sink still gave 26.7 at ss_hot.
     - high
     - The sinks run in strong inversion with L of 4 um or more and gm4 no larger than gm1. The noise tables record each device's flicker noise, and the hand model sums flicker and thermal noise device by device.
     - Noise-table part: ``tests/test_tables.py::test_drain_noise_of_review_sink`` looks the 80/1 um sink at 77 uA up in the tt 27 C table and holds it within 10 percent of 3.8e-22 A^2/Hz at 100 kHz, within 15 percent of 26 times 4kT(2/3)gm, and within 10 percent of a single-device ``.noise`` run at 1 kHz and 100 kHz. Sizing part: ``tests/test_sizing.py::test_plain_sizing_predicts_the_review_noise`` sizes the review's plain design (``tests/cases/review_plain_sizing.toml``, every L = 1 um, sinks of 80/1 um at 80 uA) and holds the predicted noise within 34/1.1 to 48 x 1.1 nV/rtHz at every corner, with the sinks carrying more than 80 percent of the power. The hand model gave 37.8 to 46.3 nV/rtHz. Bench part: the noise bench (``benches/noise.sp``) runs at every corner in ``signoff run``. In ``signoff run signoff/ota_fc.toml --only spec,goals`` on 2026-12-25 it read 16.2 to 23.2 nV/rtHz on the schematic of attempt 2, worst at ss_hot, where the sizing predicted 23.4 (attempt 1 read 25.3 there); the row is met on the schematic and stays open in ``ota_fc:spec:input_noise`` for the extracted block. ``tests/test_benches.py::test_noise_bench_reads_the_thermal_noise_of_a_resistor`` holds the bench to 4kTR.
   * - R2
     - The mirror's pole-zero doublet lands on the unity-gain frequency. M10 and M11 at 160/1 um put 0.7 to 1.5 pF on the mirror node, so the mirror pole sat at 55 to 61 MHz against a unity-gain frequency of 28 to 52 MHz, and the phase margin fell to 56 to 65 deg.
     - high
     - The hand model carries the mirror pole and the sizing holds it at three times the unity-gain frequency at ff_cold. The tables add Cdd against VDS so the sizing sees drain capacitance. The unity-gain frequency is aimed at about 30 MHz. The mirror pole is gm10 over the mirror-node capacitance, not gm8 over it (second review, case 5).
     - ``tests/test_model.py::test_folding_pole_and_mirror_doublet_against_ngspice`` holds ``folding_pole`` and ``mirror_doublet`` within 2 percent of an AC run of an ideal-element folding node and mirror path, and checks that a pole taken from gm8 misses it. The sizing predicts the mirror pole at every corner (``mirror_pole`` in ``sizing.json``), but does not yet hold it at three times the unity-gain frequency. Bench part: the loop bench (``benches/loop.sp``) runs at every corner in ``signoff run``. In ``signoff run signoff/ota_fc.toml --only spec,goals`` on 2026-12-25 the phase margin of attempt 2 was 66.9 deg at ff_cold and 66.9 to 73.8 deg over the corners on the schematic, against 60.5 deg predicted, so the prediction is pessimistic there. The sizing does not yet hold the mirror pole at three times the unity-gain frequency. ``msizer report`` measures both poles on the block, from where |v| at F2 and at X falls 3 dB below its peak with an AC current injected there and OUT held at AC ground. Its run of 2026-12-25 read the fall from the 10 kHz value and put the folding pole 61 to 108 percent and the mirror pole 35 to 63 percent above the hand model's at the five corners. Finding V4 of the fourth review traced that to the reading and to the model's folding-node capacitance, and mended both.
   * - R3
     - Swing and DC gain pull against each other at ss_hot. Current-source VDS of 0.12, 0.15, 0.20 and 0.25 V gave swings of 1.03, 0.98, 0.89 and 0.81 V at gains of 55.5, 60.9, 66.8 and 69.8 dB. The 6 dB edges fell with 0.19 to 0.25 V on each cascode.
     - high
     - Swing is predicted from gds against VDS under the 6 dB rule, from tables at ss 125 C. Gain, swing, noise and phase margin are closed together at ss_hot and ff_cold before layout. If three recorded attempts fall short, the row stays unmet with its best figure.
     - Prediction part: the sizing predicts the swing at every corner from gds against VDS in the tables under the 6 dB rule (``model.swing_6db``, tested in ``tests/test_model.py`` on known curves), and ``msizer size`` reports the worst corner. The default sizing (attempt 2) predicts 0.938 V at ss_hot. Bench part: the swing bench (``benches/swing.sp``) runs at every corner in ``signoff run``. In ``signoff run signoff/ota_fc.toml --only spec,goals -j 4`` on 2026-12-25, on the netlist with plain sizes (case U2), it read 0.939 V at ss_hot and 1.074 V at ff_hot on the schematic of attempt 2 (0.947 V at ss_hot with quoted sizes); the row stays open in ``ota_fc:spec:output_swing``. Attempts 1 and 2 are recorded in the table below.
   * - R4
     - The first plan set each cascode branch equal to the input device's current, so the folding devices cut off while slewing.
     - high
     - The cascode branch carries at least 1.2 times the input device's current, and the sinks carry the sum.
     - ``tests/test_model.py::test_slew_refuses_a_fold_at_or_below_the_input_current`` refuses a folding current equal to the input device's and accepts one 0.1 percent above it. The specification reader refuses a fold ratio of 1 (``tests/test_spec.py``), and ``tests/test_sizing.py::test_default_sizing_holds_its_budget`` holds the folding current above 1.15 times the input current at every predicted corner. The sizer reads each sink at its own drain voltage since attempt 3, because attempt 2's sinks, sized in finger ratios alone, carried 1.13 times the input current at tt in simulation (section Attempts at ss_hot); ``tests/test_sizing.py::test_mirror_currents_and_cascode_nodes_match_an_operating_point`` holds the predicted sink and tail currents within 3 percent of an operating point.
   * - R5
     - The supply current can pass 400 uA. The bias current grows 1.6 to 1.8 times from tt to ff_hot, and 1.9 times at ss with low resistors, 125 C and 1.89 V, so 230 uA at tt reaches 413 to 436 uA. ngspice also drops the temperature coefficient of the res_xhigh_po body, so silicon at 125 C draws about 28 percent more than simulated.
     - high
     - The design draws about 200 uA at tt in ngspice. The sizer applies the kit's tc1 and tc2 in its own current prediction, and the crossing study adds a run with the resistor scaled to its 125 C value. The datasheet states the ngspice limitation. The second review (case 2) extends the scaling to every row.
     - Prediction part: ``tests/test_sizing.py::test_silicon_resistor_at_one_point_by_hand`` computes the bias resistance at ff_hot by hand from the kit's tc1 and tc2 and holds the sizer's silicon figure to it within 1 percent, and holds the ratio of the predicted reference currents to the ratio of the resistances within 3 percent. The sizer judges supply current under both resistor models. Bench part: the dc bench (``benches/dc.sp``) runs at every corner in ``signoff run``. In ``signoff run signoff/ota_fc.toml --only spec,goals`` on 2026-12-25 it read 315.2 uA at ff_hot on the schematic of attempt 2. Crossing part: ``studies/tc_scaled/run.py`` runs the dc bench with the res_xhigh_po body scaled to its 125 C value at ss with low resistors and 1.89 V, where it read 369 uA on 2026-12-25. Not yet: the rest of the crossing study (``study:corner_crossings``).
   * - R6
     - A slow DC servo corrupts the loop gain and the swing. A unit-gain VCVS servo with a 0.1 Hz pole read an ideal 70 dB amplifier as 40 dB at 10 Hz, and read a 30 dB collapse of gain as 5.8 dB.
     - high
     - The loop bench has one loop, with the vocm - vicm level shift as a DC source in series with the probe. The swing bench takes the gain as the derivative of an open-loop DC transfer sweep, with no servo.
     - ``benches/loop.sp`` closes one loop from OUT to INN, with the vocm - vicm shift as a DC source in series with a Tian probe, and combines a voltage-injection and a current-injection AC run. ``tests/test_benches.py::test_loop_bench_reads_a_two_pole_amplifier`` holds it to a 70 dB stand-in with poles at 10 kHz and 60 MHz: gain at 10 Hz, unity-gain frequency and phase margin within 1 percent of the analytic 70.0 dB, 28.55 MHz and 64.6 deg. ``benches/swing.sp`` first swept the differential input in open loop and took the gain as the derivative. Since case U2 it holds OUT at a level ramped in a transient, by unity feedback through the level shift with no filter in the loop, and takes the gain as the step of OUT over the step of INP - INN, both read from the nodes themselves, so the feedback sets the level but cannot change the gain it reads. On the same netlist it read the edges within 0.8 mV of the open-loop bench at ss_hot and tt. ``test_swing_bench_reads_a_soft_clip`` holds it to a tanh stand-in whose 6 dB window is 0.778 V wide, and ``test_swing_bench_prints_no_swing_when_the_gain_never_falls`` checks that an unbounded window prints no figure, so the row fails.
   * - R7
     - Tables at 27 C miss the corners that bind. A 400/1 um pfet at 40 uA needs a VSG of 1.010 V at tt, 1.023 V at ss 27 C and 1.142 V at ss -40 C, and the nfet's vdsat rises from 0.163 to 0.215 V at ss_hot.
     - medium
     - The tables are built at the five process and temperature pairs of the specification: tt 27, ss -40, ss 125, ff -40 and ff 125.
     - ``tests/test_tables.py::test_lookup_matches_direct_operating_point`` looks one point of each device up at tt 27 C and at ss -40 C by ID/W, and holds gm, gds, Cgg and Cdd within 2 percent, and VGS and vth within 2 mV, of a direct ngspice operating point of a 20 um device in four fingers at the same current.
   * - R8
     - The pfet's gm/ID cannot be inverted. At L = 1 um a gm/ID of 20 occurs only below 3 nA/um at tt, and at ss -40 C a gm/ID of 21 occurs at three values of VSG.
     - medium
     - Lookups go by ID/W with a floor of 20 nA/um, and gm/ID targets come from that window.
     - ``tests/test_tables.py::test_density_lookup_finds_the_right_vsg_where_gm_id_repeats`` finds the three VSG values at which the pfet of L = 1 um reaches gm/ID = 21 /V at ss -40 C (0.96, 1.04 and 1.13 V at VSD = 0.9 V), looks the third up by its ID/W and holds the VSG within 2 mV of a direct sweep. ``test_density_floor`` refuses 19.9 nA/um and accepts 20.1 nA/um.
   * - R9
     - The planted faults may not be caught. The cascode gm is within 6 to 16 percent of the input gm, so a noise model that swaps them stays inside 25 percent on every sweep point. Widening the cascode eight times moved the phase margin by -9 to +2 deg. A minimum-length input pair drops the gain to 53 to 61 dB, which is caught only while the worst-corner gain is under about 70 dB.
     - high
     - The agreement sweep spans cascode-branch to input current ratios from 1.2 to 3, so that gm1/gm6 spans a factor of 2 or more. The hand model predicts each fault's effect at every corner before the fault is added. A fault that is not caught stays in ``tests/faults`` and on the pending list with its figures, and the design is never moved toward a limit to catch it.
     - Faults ``input_pair_min_length`` and ``cascode_widened`` in ``signoff run``, each remade from the sizing with ``make size netlist``. Before they were added, the hand model (``sizing.predict_all`` on the patched sizing) predicted 56.0 to 59.3 dB of gain for the 0.15 um pair against 62.4 to 64.0 dB, and a phase margin 6 to 7.5 deg lower at every corner for the cascodes widened eight times. ``signoff run signoff/ota_fc.toml --only faults`` on 2026-12-25 caught the first on 55.7 to 59.3 dB of gain, every corner under 60 dB, and the second on 63.4 deg of phase margin at ff_cold, the one corner under 65 deg (the others read 67.0 to 70.5 deg, 4.5 to 5.9 deg under the clean block). On attempt 2, the full ``signoff run signoff/ota_fc.toml`` of a clean-clone CI run on 2026-12-25 caught them on 54.3 to 57.1 dB of gain and on 51.0 to 59.6 deg of phase margin, every corner past its bound. Fault ``noise_model_cascode_gm`` (``tests/faults/noise_model_cascode_gm.patch``) refers the predicted noise to the input through the NMOS cascode's gm, and its command is the agreement sweep (``msizer sweep``), which must fail. The sweep's grid runs the fold ratio from 1.2 to 3.0, so gm1 over gm7 spans 0.28 to 0.74 over its 30 points. Before the fault was added, the sweep's sizings predicted with the fault's noise model put 29 of the 30 points past 25 percent, 24 to 71 percent under the simulated noise, while the clean sweep of 2026-12-25 held the noise within 4 percent on every point. In the clean-clone CI run of 2026-12-25 ``signoff run`` caught the fault: the planted sweep held the noise within 25 percent on 1 of 30 points, as predicted, and failed. ``tests/test_sweep.py`` tests the sweep's counting and verdict.
   * - R10
     - A transient-noise check of the integrated figure cannot fit in CI, because 1 Hz resolution needs at least 1 s of transient, about 11 minutes a simulated second a corner.
     - medium
     - The trnoise cross-check covers the 100 kHz density with a few milliseconds of transient. The integrated figure is checked by integrating the ``.noise`` spectrum, and by hand from a fitted 1/f plus white model.
     - ``tests/test_noise_checks.py`` at tt: ``test_transient_noise_agrees_with_the_100k_density`` drives the block in unity feedback with a trnoise source sized to the noise bench's 100 kHz density and holds the Welch density of 1 ms of OUT from 50 kHz to 200 kHz within 20 percent of it (23.2 against 21.4 nV/rtHz when written). ``test_integrated_noise_agrees_with_the_spectrum`` holds the bench's integrated figure within 2 percent of a trapezoid integration of its spectrum and within 25 percent of a 1/f plus white fit through 10 Hz and 1 MHz integrated by hand (21.47, 21.47 and 20.45 uV when written).

Second review
-------------

The second review read the plan and the specification and simulated nothing. Each case below was checked by the shortest simulation that shows it, where one could be run without the block. The three device studies are in ``studies/second_review/``, and every figure quoted here comes from ``bash studies/second_review/run.sh``. All five cases hold. None is fixed yet, because none of the parts it concerns is built, so each rule is written here and in the reason of the pending row of the part that must honour it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 28 12

   * - Case
     - Failing case
     - What was run
     - Rule for the part
     - Status
   * - S1
     - No bench powers the block up. A beta-multiplier also rests at zero current, and every planned bench starts from an operating point that the solver may find on the running branch even where a supply ramp would not reach it. A bias that never starts could then pass every row.
     - ``benches/startup.sp`` on the schematic at all five corners (``signoff sim signoff/ota_fc.toml startup --schematic``, 2026-12-25): after ramps of 1 us and 1 ms from 0 V, and from a beta-multiplier held at zero current by ``.ic``, the supply current was back within 5 percent of its running value within 4.9 us, and OUT within 1 uV of its running value. The same bench on the sizing without its start-up branch at ss_cold stayed at zero current to the end of the run, 874 mV away at OUT, while its operating point found the running solution of 135 uA.
     - A transient bench ramps VDD from 0 V in 1 us and in 1 ms with every node discharged, at every corner including ss at -40 C and 1.71 V, and fails unless the supply current and OUT reach their running values. A planted fault that removes the start-up branch must fail it. The netlist parts (``sizer:netlist_hdl21``, ``sizer:netlist_jinja2``) carry this rule.
     - built: the start-up bench runs in ``signoff run`` at every corner, where stretch rows make it run and goals bound its figures (20 us for each start-up, 10 mV at OUT, at least 50 uA of running current). The fault ``startup_removed`` runs in ``signoff run`` as a command fault, ``msizer sim`` on the same bench at ss_cold, because ``signoff`` cannot catch a fault on a goal or a stretch row. ``tests/test_benches.py::test_startup_bench_reads_a_known_rc`` holds the bench's settling times to a hand calculation on an RC stand-in, and ``test_startup_bench_reads_a_dead_block_as_never_settled`` checks that a block that never starts reads as never settled.
   * - S2
     - ngspice drops the temperature coefficient of the res_xhigh_po body, and the plan corrects only the supply-current prediction for it. Because gm1 follows 1/R, a unity-gain frequency that just passes at ss_cold in simulation misses in silicon, and the larger current at ss_hot eats the swing.
     - ``resistor_tc.sp``: one res_xhigh_po_0p35 of l = 20 um at tt. The simulated resistance moves by less than 0.03 percent from -40 C to 125 C. The kit's tc1 = -2.47e-3 /K and tc2 = 2.7e-6 /K^2 give 1.178 times the simulated value at -40 C and 0.784 times at 125 C.
     - Every hot and cold corner runs the loop, noise, swing and dc benches with the bias resistor scaled by the kit's tc1 and tc2, and every binding row must hold there. The sizer uses the same scaling throughout. The sizing (``sizer:sizing``) and the crossing study (``study:corner_crossings``) carry this rule.
     - sizer part built: every prediction of ``msizer size`` is made under ngspice's resistor and silicon's, and the worse is kept (``tests/test_sizing.py::test_silicon_resistor_at_one_point_by_hand``). Bench part: ``studies/tc_scaled/run.py`` runs the loop, noise, swing and dc benches on the extracted block with the scaled resistor at ss_cold, ss_hot, ff_hot and six crossings. In its run of 2026-12-26 every binding row held at every case but the swing at ss_hot (0.928 V), and the unity-gain frequency was lowest at ff, 1.71 V, -40 C with high resistors and capacitors (20.67 MHz). The rest of the crossing study is not built yet
   * - S3
     - The locked corners pair ss with high passives and ff with low ones, so only the crossings cover the other pairings, and the plan runs only the operating-point bench there. At ss with low resistors and low capacitors the unity-gain frequency rises while the slow devices keep their capacitance, so the phase margin can fall below 65 deg while the supply current still passes.
     - Nothing. The crossings need the whole block. The pairing of the locked corners was confirmed by reading the specification.
     - Every crossing runs the loop, noise, swing and dc benches and judges all binding rows. The crossing at ss with low resistors runs at 1.71 V as well as 1.89 V. The crossing study (``study:corner_crossings``) carries this rule.
     - not built yet
   * - S4
     - The output headroom budget does not close. A sink at 82 uA held to gm/ID = 7.3 /V (so gm4 = gm1 = 0.6 mS) needs about 0.27 V, not the 0.1 V budgeted, so the four output devices need about 0.77 V of the 0.71 V available at 1.71 V. The budget also asks for current sources of L = 2 um or more where the mirror pole wants M10 and M11 near 0.5 um.
     - ``sink_headroom.sp``: nfet_01v8 of L = 4 um at ss and 125 C, sized to 58.3 um for gm/ID = 7.3 /V at 82 uA. Its vdsat is 0.252 V and it reaches 95 percent of its saturated current at VDS = 0.259 V. At 0.1 V it carries 58 percent of that current with 105 times the saturated gds.
     - Each output device is budgeted on its own, with its saturation voltage, L and noise share read from the tables at ss_hot. If the sum passes 0.71 V, the topology changes before the sizer and the block's layout generator are written. The sizing (``sizer:sizing``) carries this rule.
     - sizer part built: each output device is looked up on its own at its corner, and the swing is predicted at every corner; the default sizing predicts 0.94 V at ss_hot, and attempts 1 and 2 are recorded under Attempts at ss_hot
   * - S5
     - The plan computes the mirror pole from the cascode's gm8, but the node's conductance is gm10, passed through M8. With gm/ID of 18 on M8 and 9 on M10 the plan reports the pole twice too high. The phase error of the doublet (about 6 deg) is only 10 percent of the phase margin, so the 25 percent agreement test would pass the wrong model.
     - ``mirror_pole.sp``: the low-voltage cascode mirror at tt and 27 C with gm/ID of 9.0 on M10 and 17.1 on M8, and 1 pF added on the mirror node. The node's conductance is 0.99 times gm10 and about half of gm8. The simulated pole is 97.5 MHz, against 71.9 MHz from gm10 and 136.8 MHz from gm8 over the summed intrinsic capacitance (1.59 pF). The capacitance the node shows is 1.23 pF, and gm10 over it gives 91.9 MHz.
     - The hand model takes the mirror pole as gm10 over the mirror-node capacitance and checks the prediction against one ngspice run. The agreement sweep compares excess phase (90 deg less the phase margin) rather than the phase margin. The hand model (``sizer:hand_model``) and the agreement sweep (``sizer:agreement_sweep``) carry this rule.
     - hand-model part built: ``mirror_doublet`` takes gm10 and is held to an ideal-element AC run. The agreement sweep (``msizer sweep``) compares excess phase, and held it within 9 percent on all 30 points on 2026-12-25. ``tests/test_mirror_pole.py`` runs the low-voltage cascode mirror of the default sizing alone in ngspice at tt. The node's conductance follows gm10, not gm8. |v(X)| rises about 3 dB before it falls, because the current M10 returns through M8 lags by the charging of S1, so its 3 dB corner is read from that peak (finding V4). The model's pole for the mirror alone (gm10 over the gates of M10 and M11 and the drain of M8) then lies within 10 percent of the corner (410.1 against 413.4 MHz on 2026-12-26), and a pole from gm8 over the same capacitance (+19 percent) is caught. Read from the 1 kHz value the corner lies at 739 MHz, which had made this comparison a listed miss until then.

Review of the changed plan
--------------------------

One reviewer read the plan after the second review's fixes and the feasibility study. Each case is carried here with the part that must answer it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule for the part
     - Covered by
   * - T1
     - With the silicon resistor at the hot corners the amplifier alone draws 397 to 566 uA, past the 400 uA limit.
     - The bias resistor is res_xhigh_po in series with a positive-tc model resistor (four times as much in the default sizing), and the current is budgeted at the worst crossing under both resistor models.
     - Partly: ``.venv/bin/python studies/tc_scaled/run.py`` runs the dc bench on the extracted block with the tc-scaled bias resistor at ss_hot, ff_hot and ss with low resistors at 125 C and 1.89 V. On 2026-12-26 it drew 285, 342 and 372 uA there, under 400 uA. The dc bench on the extracted block runs at every corner in ``signoff run`` (329 uA at ff_hot). Not yet: the other crossings (``study:corner_crossings``).
   * - T2
     - Over the silicon gm1 spread the unity-gain frequency at ss_cold and the phase margin at ff_hot cannot both hold.
     - The same series resistor. The unity-gain frequency is sized at ss_cold and the phase margin at ff_hot as well as ff_cold.
     - Loop-bench part: the loop bench runs on the extracted block at every corner in ``signoff run``. In ``signoff run signoff/ota_fc.toml`` on 2026-12-26 the unity-gain frequency was 21.69 MHz at ss_hot and 23.12 MHz at ss_cold, and the phase margin 68.30 deg at ff_cold and 71.93 deg at ff_hot. With the tc-scaled resistor (``studies/tc_scaled/run.py``, same day) the unity-gain frequency read 20.67 MHz at its lowest, at ff, 1.71 V, -40 C with high resistors and capacitors, and 22.10 MHz at ss_cold, and the phase margin 67.53 deg at its lowest, at ss, 1.89 V, -40 C with low ones, so both hold over the silicon spread of gm1. Not yet: the other crossings (``study:corner_crossings``).
   * - T2b
     - With silicon's resistor the extracted block read 18.8 to 19.95 MHz at -40 C with high resistors and capacitors.
     - Four parts of res_generic_nd to one of res_xhigh_po, and 4 percent more current.
     - ``studies/tc_scaled/run.py``: at least 20.67 MHz.
   * - T3
     - Predictions made with the tc-scaled resistor read 10 to 17 percent better than ``signoff``, which simulates the kit's model as ngspice evaluates it.
     - Every prediction is made under both resistor models and the worse one is kept.
     - ``msizer size`` predicts every row at every corner under both resistor models and judges the worse (``tests/test_sizing.py::test_every_row_is_judged_at_every_corner``), and ``test_silicon_resistor_at_one_point_by_hand`` holds the silicon model to a hand calculation at ff_hot.
   * - T4
     - A start-up fault planted in the netlist alone is not caught, because the layout is drawn from the sizing and keeps the branch.
     - The fault removes the branch in the sizing, and its build remakes netlist and layout.
     - Fault ``startup_removed`` in ``signoff run``: its patch (``tests/faults/startup_removed.patch``) drops the branch from the sizing and its build remakes the sizing, the netlist and every layout, the top level's included, with ``make size netlist layout``. Its command extracts the block with ``signoff extract`` and runs the start-up bench on the extracted netlist at ss_cold with ``msizer sim``. In the ``signoff run signoff/ota_fc.toml`` of 2026-12-26 on commit 956099e with the goals and the pending list of this change, the planted copy never settled (every settle figure read the bench's ceiling of about 1e6 us and OUT stood 849 mV off), while the clean copy read 4.31 us after the fast ramp and 4.01 us from zero current. ``tests/test_netlist.py::test_sizing_without_startup_gives_a_block_without_it`` checks that both netlist paths lose the branch together.
   * - T5
     - A control-block ``save`` is lost at every ``reset``, so every length after the first would be stored as one scalar.
     - Device quantities are saved with ``.save`` lines in the deck, and a test fails any table slice that is constant along VGS.
     - ``tests/test_tables.py::test_no_slice_is_constant_along_vgs`` checks every table for a slice of ID/W, gm/ID or Cgg/W that is constant along VGS, and for two lengths that hold the same currents. The deck now holds one device per length with a literal size and needs no ``reset``, because ``alterparam`` with a parameter-valued L picked the lower of two model bins at the kit's bin edges (W = 5 um, and L = 0.5 or 1 um) where a literal size picks the upper one, and moved gds by 6 percent at ss -40 C. The ``.save`` lines stay.

Attempts at ss_hot
------------------

Each attempt at closing gain, swing, noise and phase margin together is entered here with its sizing, its figures and the run that made them. The simulated figures are the worst of the five corners on the schematic, and the predicted ones the sizer's worst under either resistor model.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 12 12 12 12 12

   * - Attempt
     - Sizing
     - dc_gain (dB)
     - ugf (MHz)
     - phase_margin (deg)
     - input_noise (nV/rtHz)
     - supply_current (uA)
     - output_swing (V)
   * - 1
     - The default specification at commit 26521a6: the plain topology with the real bias, start-up and load, 48 x 6.81/0.75 um pair, 38 x 6.25/4 um sinks, 9 x 6.86/0.75 um NMOS cascodes, 24 x 6.84/1 um PMOS cascodes, 6 x 6.48/0.5 um mirror devices and 1.94 pF of extra MIM capacitance.
     - 64.2 at ss_cold (predicted 62.4 at ss_hot)
     - 17.6 at ss_hot, misses (predicted 22.0 at ss_hot)
     - 68.4 at ff_cold (predicted 56.6 at ff_cold)
     - 25.3 at ss_hot, misses (predicted 25.2 at ss_hot)
     - 244.9 at ff_hot (predicted 281 at ff_hot with the silicon resistor)
     - 0.844 at ss_hot, misses (predicted 0.817 at ss_hot)
   * - 2
     - The default specification until attempt 3 (variant ``attempt2`` of ``studies/attempts/variants.toml``, kept as ``studies/attempts/attempt2.toml``): a 260 uA budget and a 28 MHz aim, sinks at L = 3 um and 0.5 uA/um, NMOS cascodes at 0.5 uA/um, PMOS cascodes at L = 0.5 um, mirror devices at 1.0 uA/um, the fold ratio still 1.2. 64 x 6.76/0.75 um pair, 50 x 5/3 um sinks, 20 x 6.87/0.75 um NMOS cascodes, 31 x 6.93/0.5 um PMOS cascodes, 10 x 6.87/0.5 um mirror devices and 2.05 pF of extra MIM capacitance.
     - 61.0 at ss_cold (predicted 58.9 at ss_hot)
     - 21.7 at ss_hot (predicted 28.0 at ss_hot)
     - 66.9 at ff_cold (predicted 60.5 at ff_cold)
     - 23.2 at ss_hot (predicted 23.4 at ss_hot)
     - 315.2 at ff_hot (predicted 364 at ff_hot with the silicon resistor)
     - 0.947 at ss_hot, misses (predicted 0.938 at ss_hot)
   * - 3
     - Variant ``attempt3`` of ``studies/attempt3/variants.toml``, which the default specification (``attempt3_nd4``) keeps but for a 4 percent larger reference, budget and densities and four parts of res_generic_nd to one of res_xhigh_po (case T2b): the widest point of the swing front of ``msizer explore studies/attempts/attempt2.toml --simulate 8`` at which the hand model holds every other row, with the sinks' margin raised from 30 mV to 37.5 mV. A 238.4 uA budget, the fold ratio 1.2 in current, 56 x 6.92/0.5 um pair, 48 x 5/3 um low-threshold sinks, 22 x 6.92/0.75 um NMOS cascodes, 33 x 6.96/0.75 um PMOS cascodes, 9 x 6.96/0.35 um mirror devices (12 x 5.23/0.35 um since the cells were laid out), long-diode cascode legs and 2.06 pF of extra MIM capacitance.
     - 60.7 at ss_cold (predicted 61.2 at ss_cold)
     - 22.8 at ss_hot (predicted 24.1 at ss_hot)
     - 69.9 at ff_cold (predicted 66.9 at ff_cold)
     - 19.2 at ss_hot (predicted 19.8 at ss_hot)
     - 332.1 at ff_hot (predicted 348 at ff_hot with the silicon resistor)
     - 0.943 at ss_hot, misses (predicted 0.901 at ss_hot with the silicon resistor, 0.922 with ngspice's)

The simulated figures of attempt 1 come from ``signoff run signoff/ota_fc.toml --only spec,goals`` on 2026-12-25, and the start-up bench passed at every corner in the same run. Its swing edges at ss_hot come from ``.venv/bin/python studies/swing_edges/run.py --corner ss_hot``, which runs the swing bench with the output devices' voltages added at the two edges. The gain stays within 6 dB of its peak from 0.446 V to 1.290 V. At the low edge M5 holds 0.193 V and the NMOS cascode M7 0.253 V, 0.15 V above its vdsat of 0.104 V at vocm. At the high edge the PMOS cascode M9 holds 0.220 V, 0.095 V above its vdsat of 0.125 V, and M11 0.200 V. The four output devices take 0.87 V of the 1.71 V, and the NMOS cascode's margin over its vdsat is the largest single loss.

The hand model, held to attempt 1 at ss_hot before the next attempt, put the edges at 0.439 V and 1.277 V and the swing at 0.838 V with the ngspice resistor, within 13 mV of each simulated edge and 1 percent of the swing. Its gain at vocm is 62.4 dB against a simulated peak of 64.9 dB, 2.5 dB low. Across the corners its unity-gain frequency reads 25 to 42 percent high (22.0 against 17.6 MHz at ss_hot, 25.7 against 18.1 MHz at ss_cold) and its phase margin 9 to 12 deg low, so the next attempt cannot take the model's unity-gain frequency at its word.

Attempt 2 aimed at the swing, the row that binds after attempt 1, and took back the unity-gain frequency and the noise with current. Its simulated figures come from ``signoff run signoff/ota_fc.toml --only spec,goals`` on 2026-12-25, in which the start-up bench passed at every corner (slowest 4.7 us at ss_cold). Every binding row holds at every corner on the schematic but the swing, which misses by 53 mV at ss_hot; at ff_hot it reads 1.078 V. The stretch rows read 1.14 mV of offset sigma, 12.0 V/us of slew at ss_cold, 53.3 dB of rejection at ss_cold and 23.1 uVrms of integrated noise at ss_hot.

Attempt 2 follows from two findings. First, a cascode's gain halves closer to its vdsat when the device's own gain is lower. The tables at ss 125 C put the point where gm/gds falls to half its value at the operating VDS at 0.28 V for the nfet of L = 0.75 um at 0.85 uA/um (gm/gds 159), 0.24 V at 0.3 uA/um, and 0.22 V for the low-threshold nfet (gm/gds 86); for the pfet it lies at 0.35 V at L = 1 um and 0.24 V at L = 0.5 um (gm/gds 291 and 109 at 0.32 uA/um). Second, across the variants below the hand model's swing stays within 25 mV of ngspice and its gain within 2.0 dB, always low, so the sizer could screen sizings before any was simulated. Its phase margin reads 6 to 14 deg low and its unity-gain frequency 25 to 32 percent high, so each screened sizing was simulated before it was judged.

The variants below were each sized by the sizer, netlisted and simulated with ``.venv/bin/python studies/attempts/run.py``, which applies each variant's settings to attempt 1's specification and runs the loop, noise and dc benches at all five corners and the swing bench at ss_hot and ff_hot. The table holds its run of 2026-12-25. Each cell gives the worst simulated figure, its corner and, in brackets, the sizer's worst prediction. The swing bench ran there with 4 uV fine steps, so its figures read up to about 10 mV under the 1 uV bench, and the study writes the Jinja2 netlist, whose gain reads up to 0.3 dB under the Hdl21 netlist that ``signoff`` runs (the listed miss ``tests/test_netlist.py::test_both_paths_simulate_alike``).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Variant
     - dc_gain (dB)
     - ugf (MHz)
     - phase_margin (deg)
     - input_noise (nV/rtHz)
     - supply_current (uA)
     - output_swing (V)
     - Swing edges at ss_hot (V)
   * - ``attempt1``
     - 64.2 at ss_cold (62.4)
     - 17.6 at ss_hot (22), misses
     - 68.3 at ff_cold (56.6)
     - 25.3 at ss_hot (25.2), misses
     - 245 at ff_hot (281)
     - 0.84 at ss_hot (0.817), misses
     - 0.449 to 1.289
   * - ``more_current``
     - 64.2 at ss_cold (62.4)
     - 20.4 at ss_hot (26)
     - 65.2 at ff_cold (50.8)
     - 21.9 at ss_hot (21.8)
     - 317 at ff_hot (364)
     - 0.841 at ss_hot (0.817), misses
     - 0.447 to 1.288
   * - ``ncascode_lvt``
     - 57.4 at ss_cold (57.2), misses
     - 20.1 at ss_hot (26)
     - 65.1 at ff_cold (50.9)
     - 21.8 at ss_hot (21.8)
     - 317 at ff_hot (364)
     - 0.905 at ss_hot (0.888), misses
     - 0.414 to 1.318
   * - ``pcascode_short``
     - 61.6 at ss_cold (59.6)
     - 20.3 at ss_hot (26)
     - 65.5 at ff_cold (57.3)
     - 22 at ss_hot (21.8)
     - 317 at ff_hot (364)
     - 0.891 at ss_hot (0.894), misses
     - 0.428 to 1.318
   * - ``both_low_gain``
     - 56.2 at ss_cold (55.9), misses
     - 20 at ss_hot (26)
     - 65.4 at ff_cold (57.3)
     - 21.8 at ss_hot (21.8)
     - 317 at ff_hot (364)
     - 0.941 at ss_hot (0.941), misses
     - 0.403 to 1.344
   * - ``both_low_gain_long_source``
     - 56.5 at ss_cold (56), misses
     - 19.7 at ss_hot (26), misses
     - 59.3 at ff_cold (49.7), misses
     - 21 at ss_hot (20.9)
     - 317 at ff_hot (364)
     - 0.944 at ss_hot (0.942), misses
     - 0.407 to 1.352
   * - ``wide_cascodes``
     - 60.4 at ss_cold (58.9)
     - 20.1 at ss_hot (26)
     - 61.2 at ff_cold (49.4), misses
     - 21.6 at ss_hot (21.5)
     - 316 at ff_hot (364)
     - 0.975 at ss_hot (0.99), misses
     - 0.400 to 1.375
   * - ``wide_ncascodes``
     - 60.1 at ss_cold (58.8)
     - 20.1 at ss_hot (26)
     - 61.7 at ff_cold (54.1), misses
     - 21.5 at ss_hot (21.5)
     - 316 at ff_hot (364)
     - 0.965 at ss_hot (0.97), misses
     - 0.392 to 1.356
   * - ``short_sinks``
     - 60.7 at ss_cold (58.9)
     - 20.4 at ss_hot (26)
     - 68.2 at ff_cold (62.5)
     - 23.2 at ss_hot (23.4)
     - 315 at ff_hot (364)
     - 0.938 at ss_hot (0.938), misses
     - 0.403 to 1.341
   * - ``short_sinks_wide``
     - 60.5 at ss_cold (58.8)
     - 20.2 at ss_hot (26)
     - 66.3 at ff_cold (60.5)
     - 22.1 at ss_hot (22.3)
     - 338 at ff_hot (392)
     - 0.954 at ss_hot (0.956), misses
     - 0.391 to 1.345
   * - ``short_sinks_wide_aim``
     - 60.5 at ss_cold (58.8)
     - 21.6 at ss_hot (28)
     - 64.8 at ff_cold (58.4), misses
     - 22.1 at ss_hot (22.3)
     - 338 at ff_hot (392)
     - 0.954 at ss_hot (0.956), misses
     - 0.391 to 1.345
   * - ``short_sinks_aim``
     - 60.7 at ss_cold (58.9)
     - 20.7 at ss_hot (26.5)
     - 67.9 at ff_cold (62)
     - 23.2 at ss_hot (23.4)
     - 315 at ff_hot (364)
     - 0.938 at ss_hot (0.938), misses
     - 0.403 to 1.341
   * - ``attempt2`` (the default specification until attempt 3)
     - 60.7 at ss_cold (58.9)
     - 21.7 at ss_hot (28)
     - 66.9 at ff_cold (60.5)
     - 23.2 at ss_hot (23.4)
     - 315 at ff_hot (364)
     - 0.938 at ss_hot (0.938), misses
     - 0.403 to 1.341

The swing edges of attempt 2 at ss_hot come from ``.venv/bin/python studies/swing_edges/run.py --corner ss_hot`` (2026-12-25). The gain stays within 6 dB of its peak from 0.393 V to 1.340 V, against 0.386 V and 1.342 V predicted with the ngspice resistor. At the low edge the sink M5 holds 0.185 V and the NMOS cascode M7 0.209 V, 0.12 V above its vdsat of 0.088 V at vocm (0.15 V in attempt 1). At the high edge the PMOS cascode M9 holds 0.189 V, 0.09 V above its vdsat of 0.099 V, and M11 0.181 V. The four output devices now take 0.76 V of the 1.71 V, against 0.87 V in attempt 1. The peak open-loop gain is 61.7 dB against 58.9 dB predicted.

The tc-scaled runs of cases T1 to T3 (``.venv/bin/python studies/tc_scaled/run.py --jobs 4``, 2026-12-25) ran attempt 2 with the res_xhigh_po body scaled to its silicon value at ss_cold, ss_hot, ff_hot and ss with low resistors at 125 C and 1.89 V. Every binding row held there but the swing at ss_hot (0.932 V): the gain read 60.9 to 62.8 dB, the unity-gain frequency 20.6 MHz at ss_cold and more elsewhere, the phase margin 70.9 to 73.9 deg, the noise 18.2 to 22.5 nV/rtHz and the supply current 369 uA at the low-resistor crossing, the highest, against 400. The aim of 28 MHz comes from this run: with 26.5 MHz an earlier form of attempt 2 (fold ratio 1.1) read 19.7 MHz at ss_cold here. The full crossing study is still open in ``study:corner_crossings``.

Attempt 2 misses the swing by 53 mV, and no variant that kept the gain above 60 dB and the phase margin above 65 deg at every corner reached 1.0 V at ss_hot. The swing row stayed open with this figure, and attempt 3 below came from a search of the design space.

The predictions in the rows of attempts 1 and 2 come from the hand model as it stood when each was run. The agreement sweep then led to two corrections: the output capacitance now counts the inverting input's gate, which the unity-feedback loop hangs on OUT, and the pole at M9's source comes with a zero at twice its frequency, because only the mirrored half of the signal passes M9. For attempt 2 the corrected model predicts 24.6 MHz at ss_hot and 68.1 deg at ff_cold against 21.7 MHz and 66.9 deg simulated. The aim was lowered from 28 MHz to 24.62 MHz with it, which leaves the sizing and the netlist of attempt 2 unchanged.

The simulated figures of attempts 1 and 2 above come from the Hdl21 netlist as it then stood, whose quoted sizes put the 5 um sinks and the 0.5 um PMOS devices in other model bins than the tables, the Jinja2 netlist and an extraction (case U2 below). On the netlist with plain sizes, ``signoff run signoff/ota_fc.toml --only spec,goals -j 4`` on 2026-12-25 read attempt 2 at 60.7 dB of gain at ss_cold, 21.7 MHz at ss_hot, 66.9 deg at ff_cold, 23.2 nV/rtHz at ss_hot, 315.2 uA at ff_hot and 0.939 V of swing at ss_hot, which misses by 61 mV. The variants table was run on Jinja2 netlists, which already used the right bins, and its attempt 2 row reads the same 0.938 V.

Gain boosting was the plan's candidate for attempt 3 and is dropped (case U1 in the section Third turn). ``.venv/bin/python studies/gain_boost/run.py`` ran the swing bench on 2026-12-26 on attempt 2 with ideal boosters of gain 30 on the four cascodes M6 to M9, each driven against its source node's rest voltage. At ss_hot the peak gain rose from 61.3 dB to 89.4 dB, while the window narrowed from 0.939 V to 0.786 V as its low edge rose from 0.403 V to 0.555 V. At tt it went from 1.151 V to 1.146 V. The window is judged against the peak gain, and the boosters raise the gain near the edges by no more than at the peak, so gain boosting cannot close the swing row.

Attempt 3 is a point of the sizer's design-space search (``msizer explore``, section Design-space search of the project's guide). Before the search ran, the hand model was held to operating points of the block and corrected in three places, because the search ranks points by the model alone:

- Each mirror is read at its own drain voltage. The sink and tail diodes sit at VGS while the sinks sit near vdsat, so a sink finger of attempt 2 carried 6.5 percent less than its diode at tt (``msizer op``: 109.2 uA in the sinks against 116.5 uA at the diode's current). In simulation attempt 2 drew 230 uA of its 260 uA budget at tt, and its folding branches carried 1.13 times the input current, not 1.2. The sizer now counts mirror units so that the budget and the fold ratio hold in current, and the model reads every mirror output from the tables at its own voltages. ``tests/test_sizing.py::test_mirror_currents_and_cascode_nodes_match_an_operating_point`` holds the tail and sink currents of the default sizing within 3 percent of an operating point.
- The tables are blended between their VSB rows in the square root of 0.85 V plus VSB, after each row is looked up at the device's density. A straight line in VSB had put VGS up to 4 mV low at the body voltages of the beta-multiplier and the cascodes, and the reference current 7 percent high.
- A cascode leg that cannot reach the tables' 5 um bin at the reference current takes two or three units of it. The 2.59 um VBN2 diode of attempt 2 showed 10 mV more VGS in simulation than the tables, which put the folding node 8 mV to 10 mV above the model's and the sinks at 39 mV to 46 mV over their vdsat instead of 30 mV. With the diode at 5.17 um and 5 uA, on attempt 2's settings, the model placed the folding node within 2 mV of an operating point at every corner.

With these, the model's gain on the best-ranked candidates below reads within 0.5 dB of the simulated gain at ss_cold, where on the candidates of a first search it had read 2.6 dB to 3.0 dB low, and its swing at ss_hot within 6 mV. On the front candidate, whose PMOS cascodes are 0.75 um long, the gain reads 0.6 dB high and the swing 38 mV low. ``msizer explore studies/attempts/attempt2.toml --simulate 8`` (seed 1, 800 points, 2026-12-26), which starts from attempt 2, ranked every point by its worst margin over the binding rows and corners under both resistor models, and then simulated its two widest front points that the model held on every other row and its six best-ranked points of new structure. No point of the search, predicted or simulated, holds both the gain and a 1.0 V swing: the model's front gives up about 0.4 dB of gain at ss_cold for each 10 mV of swing at ss_hot. Every simulated candidate missed the gain at ss_cold and the swing at ss_hot. ``.venv/bin/python studies/attempt3/run.py --jobs 4`` (2026-12-26) then ran two of the candidates again, with one step taken by hand, on the loop, noise, swing and dc benches at every corner:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Variant
     - dc_gain (dB)
     - ugf (MHz)
     - phase_margin (deg)
     - input_noise (nV/rtHz)
     - supply_current (uA)
     - output_swing (V)
   * - ``best_candidate`` (point 781, the search's best simulated candidate)
     - 58.26 at ss_cold (57.81), misses
     - 22.36 at ss_hot (24.18)
     - 68.15 at ff_cold (65.65)
     - 19.11 at ss_hot (19.43)
     - 330.2 at ff_hot (346.5)
     - 0.967 at ss_hot (0.973), misses
   * - ``front_candidate`` (point 668, the widest front point that the model holds on every other row)
     - 59.41 at ss_cold (60), misses
     - 22.45 at ss_hot (24.14)
     - 69.59 at ff_cold (66.07)
     - 19.25 at ss_hot (19.66)
     - 330.3 at ff_hot (346.8)
     - 0.952 at ss_hot (0.914), misses
   * - ``attempt3`` (point 668 with the sinks' margin at 37.5 mV)
     - 60.69 at ss_cold (61.17)
     - 22.82 at ss_hot (24.13)
     - 69.89 at ff_cold (66.94)
     - 19.24 at ss_hot (19.83)
     - 332.1 at ff_hot (348.5)
     - 0.943 at ss_hot (0.901), misses
   * - ``attempt3_replica`` (attempt 3 with replica-stack cascode legs)
     - 58.05 at ss_cold (58.44), misses
     - 22.19 at ss_cold (24.13)
     - 69.65 at ff_cold (64.79)
     - 19.33 at ss_hot (20.07)
     - 337.6 at ff_hot (354.7)
     - 0.923 at ss_hot (0.864), misses

Each cell gives the worst simulated figure, its corner and, in brackets, the sizer's worst prediction under either resistor model. The front candidate missed the gain by 0.59 dB at ss_cold, where the model had read it at 60.0 dB, so its sinks were moved further over their vdsat. A 5 mV step held the gain by 0.28 dB on the specification's corners, but by nothing (59.998 dB at ss_cold) in the tc-scaled runs of ``studies/tc_scaled/``, so the step was taken at 7.5 mV. It gave back 1.28 dB of gain for 9 mV of swing, and attempt 3 holds every binding row at every corner on the schematic but the swing. ``signoff run signoff/ota_fc.toml --only spec,goals -j 4`` (2026-12-26) read it at 60.69 dB at ss_cold, 22.82 MHz at ss_hot, 69.89 deg at ff_cold, 19.24 nV/rtHz at ss_hot, 332.1 uA at ff_hot and 0.943 V of swing at ss_hot, 57 mV short. The start-up bench passed at every corner (slowest 3.97 us at ss_cold). The stretch rows read 1.97 mV of offset sigma (the pair is now 0.5 um long), 12.1 V/us of slew, 53.2 dB of rejection and 20.6 uVrms of integrated noise. The tc-scaled runs (``.venv/bin/python studies/tc_scaled/run.py --jobs 4``, 2026-12-26) held every row but the swing (0.926 V at ss_hot), with 60.4 dB at ss_cold and 388 uA at the low-resistor crossing. Its swing is the widest of the three attempts that hold every other row, so the default specification is built on it, and the swing row stays open with it. The replica stacks hold the folding node within 1 mV of the model on the default sizing (``tests/test_explore.py::test_replica_bias_tracks_the_hand_model_in_simulation``), but ``attempt3_replica`` read 2.6 dB less gain at ss_cold than the long diodes, a loss not traced further here, so attempt 3 keeps the long diodes.

The layout of the mirror devices M10 and M11 as a common-centroid array needs a multiple of four fingers, so the sizer now gives them 12 fingers of 5.23 um (62.76 um) in place of 9 of 6.98 um (62.82 um). ``signoff run signoff/ota_fc.toml --only spec,goals -j 3`` (2026-12-26) read the re-fingered block at 60.60 dB at ss_cold (0.09 dB less), 22.82 MHz at ss_hot, 69.85 deg at ff_cold, 19.24 nV/rtHz at ss_hot, 332.1 uA at ff_hot and 0.943 V of swing at ss_hot. The same run of the hierarchical netlist, which places the three cells, gave the same figures of every binding row at every corner, the largest difference 1.6 uV of swing at ss_cold. Only the offset and the start-up times moved (1.882 mV of offset sigma against 1.979 mV, start-up up to 0.5 us apart), because ngspice draws each finger's mismatch and picks its time steps in the order of the netlist's lines, and a flat netlist put in the hierarchy's order gives the hierarchy's figures exactly.

The sizer then learned to read the bias mirrors at their own drain voltages (finding V5 of the fourth review). For attempt 3 it now sets the bias resistor 0.5 percent higher (1.12 um of res_xhigh_po_0p35 and 117.74 um of res_generic_nd, against 1.11 um and 117.15 um) and takes the sink diode's current from its leg source. The folding branch rose by 0.7 percent, and the cascodes and current sources grew with it: M6 and M7 to 153.78 um, M8 and M9 to 34 fingers (231.88 um) and M10 and M11 to 63.24 um. ``signoff run signoff/ota_fc.toml -j 3`` (2026-12-26, in a copy of the tree) read the block at 60.69 dB at ss_cold, 22.66 MHz at ss_hot, 69.86 deg at ff_cold, 19.31 nV/rtHz at ss_hot, 329.7 uA at ff_hot and 0.943 V of swing at ss_hot. The start-up bench passed at every corner, the slowest at 7.18 us after the fast ramp at ss_cold, where the block before the change took 3.97 us. The stretch rows read 1.82 mV of offset sigma, 12.0 V/us of slew, 53.2 dB of rejection and 20.7 uVrms of integrated noise.

The bias, the start-up branch, the resistors and the load then moved into the cells ``ota_fc_bias`` and ``ota_fc_cap``, whose schematics list the devices in the sizing's order, as the flat netlist did. The sign-off run of the clean-clone CI run of commit b131223 (2026-12-26) read every row of the specification table as the run above did: the gain, the unity-gain frequency, the phase margin, the noise, the supply current, the offset sigma, the slew and the integrated noise agree in every printed digit, the swing reads 3.8 uV lower (0.9426918 against 0.9426956 V) and the rejection 6e-6 dB lower. Only the start-up times moved, because they follow the time steps: 3.81 us against 7.18 us after the fast ramp and 4.00 us against 3.75 us from zero current, both at ss_cold.

Third turn
----------

The plan's third turn checked its swing attempts by simulation before they were filed. Case U1 below is the swing attempt and case U2 the bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule for the part
     - Covered by
   * - U1
     - Gain boosting cannot widen a swing window that is judged against the peak gain. The plan's third swing attempt put ideal boosters of gain 30 on all four cascodes of attempt 2, each gate driven against the rest voltage of its source node. At ss_hot the review read the peak gain rising from 61.7 to 89.8 dB and the 6 dB window moving only from 0.946 V to 0.948 V (edges 0.394 V and 1.340 V to 0.390 V and 1.338 V). Boosting multiplies the output resistance of both sides by the same loop gain, so the relative fall of gm ro near each edge does not change.
     - Attempt 3 is the best point of a search of the design space, simulated at every corner. Gain boosting is recorded as a dropped candidate with its run in the section Attempts at ss_hot.
     - ``.venv/bin/python studies/gain_boost/run.py`` copies the netlist of attempt 2 and moves the gates of the cascodes M6 to M9 to ideal boosters of gain 30, each driven against the rest voltage of F1, F2, S1 or S2 from an operating point of the plain block at the same corner. It checks that the boosted block rests where the plain one does, and runs the unchanged swing bench on both netlists at ss_hot and tt. In its run of 2026-12-26 the peak gain rose from 61.3 dB to 89.4 dB at ss_hot and the window narrowed from 0.939 V (0.403 V to 1.342 V) to 0.786 V (0.555 V to 1.340 V). At tt the peak rose from 61.9 dB to 90.0 dB and the window went from 1.151 V to 1.146 V. A 1 Hz AC run with OUT held at each edge read the gain within 0.1 dB of 6 dB under the gain at the peak. The window widens at neither corner, so the finding stands, but on the present bench the low edge at ss_hot moves 0.15 V inward instead of staying where it was.
   * - U2
     - The swing bench's slowness is not the open loop. A closed-loop servo form of the bench (OUT held by a servo of gain 1e3 on INN) gave the same window as the open-loop bench at ss_hot (0.946 V against 0.947 V) in 10 minutes, with gmin stepping at every point (11 of 11 in a 10 mV sweep). With default tolerances its derivative read the peak gain 3 dB low.
     - Find the cause by bisecting the netlist and the run settings. The swing bench keeps its measure and converges at each point, and each bench takes at most 60 s a corner.
     - ``studies/convergence/run.py`` bisects a closed-loop sweep of eleven points at ss_hot. In its run of 2026-12-25 every structural variant (both netlist paths, one instance a role, no MIM units, ideal resistors, bias replaced by sources) and the models of every corner but ff_hot needed gmin stepping at 9 to 11 of the 11 points, while the kit's start-up file without ``ngbehavior=hsa`` and a transient over the same levels needed it only for the initial operating point. The cause is ngspice's ``.dc`` in HSPICE compatibility mode, which solves every point as a cold operating point, and the kit and ``signoff`` both set that mode. ``benches/swing.sp`` now ramps the output level in a transient, holds OUT by unity feedback through the level shift, and takes the gain as the first-order difference of OUT over INP - INN on a 1 us grid. On the same netlist at ss_hot it read the edges 0.3 mV and 0.8 mV from the open-loop bench's (``.venv/bin/python studies/convergence/swing_compare.py --corner ss_hot tt``, 2026-12-25, 0.1 mV and 0.8 mV at tt). ``tests/test_benches.py`` holds it to the soft-clip stand-in, to a stand-in whose gain outside a window sits at 490 (window read within 1 mV of the hand calculation) or 510 (no window, no figure) against a peak of 1000, and to itself with ten times tighter tolerances on the block at tt (edges within 0.5 mV). The bench times before and after are in the README's section Benches. The same search found that the Hdl21 netlist's quoted sizes put the 5 um sinks and the 0.5 um PMOS devices in other model bins than the Jinja2 netlist and an extraction, and that it dropped the kit's diffusion squares; both are mended, and ``tests/test_netlist.py::test_both_paths_simulate_alike`` passes.

Fourth review
-------------

The fourth review sized seventeen variants of the specification and ran a second specification (one corner at 27 C, vicm 0.9 V, a 5 pF load) through the sizer and the search. Findings V2 to V5 are entered here with the tests and runs that cover them. V1, the search's treatment of the swing, waits for attempt 4 after the extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 27 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V2
     - Commands run a sizing against another specification without a word. A sizing made for vicm 0.9 V ran ``msizer sim benches/loop.sp --corner tt`` at vicm 0.3 V, because ``sim``, ``op`` and ``report`` read the default specification and not the one the sizing was made from.
     - high
     - ``msizer size`` records the specification's path and the SHA-256 of it and of its limits file in ``sizing.json``. ``netlist``, ``op``, ``sim``, ``report`` and ``layout`` take the recorded specification, and refuse another ``--spec``, a changed specification or limits file, and a sizing without the record before they write or run anything. A specification's limits path is read relative to its own folder.
     - ``tests/test_record.py``: each of the five commands refuses another specification, ``op``, ``sim`` and ``netlist`` refuse a changed specification, a changed limits file and a sizing without the record, every refusal writes no file and starts no ngspice or Magic, and ``netlist`` passes on the recorded specification, also from another working folder and from a copy of the tree. ``tests/test_spec.py`` reads a specification's limits from another working folder and from data written two folders deeper.
   * - V3
     - The search cannot start when the specification's own point fails. The default input pair has no headroom at vicm 0.9 V, so ``msizer explore`` stopped in 0.3 s with the sizing's error, though points with the low-threshold pair size.
     - medium
     - The search keeps its own point with the reason, takes the supply row's limit as the largest budget when that point gives none, and searches on. It fails only when no point meets some row, naming each such row, and names every row when no point sizes.
     - ``tests/test_explore.py``: a search of 64 points from ``tests/cases/spec_vicm09/ota_fc.toml`` (standard pair at vicm 0.9 V) keeps point 0 with "the tail has -0.035 V across it" and sizes 22 points, every one with ``pfet_01v8_lvt`` input devices (2026-12-26). Its best point still misses the unity-gain frequency at tt, which the test lets the search name as unmet. A search in which no point sizes names all six binding rows.
   * - V4
     - The folding pole was read 91 to 112 percent and the mirror pole 35 to 48 percent above the prediction at every corner of attempt 3 (142 against 284 MHz at tt).
     - medium
     - ``studies/pole_impedance/run.py`` decided it with the node impedance in three setups, one of them with OUT free in unity feedback. Both sides were wrong. The report read the 3 dB fall from the 10 kHz value, although the impedance first rises (by 17 to 34 percent at F2, as VBN2 follows F2, and to about twice at X, as S1 lags), and now reads it from the peak. The hand model counted M7's gate and drain capacitance on F2 where M7's source belongs (1750 fF against the 1467 fF of an operating point at tt) and left M6's drain off X. It now takes Css from the tables, adds the node's output conductance, and counts M6's drain.
     - The study's run of 2026-12-26 puts the report's reading from the peak 1 to 20 percent above the corrected folding pole and 14 to 19 percent above the corrected mirror pole at the five corners, and within 6 percent of the reading with OUT free. With VBN2 held at AC ground, as the model assumes, F2 lies within 5 percent of the model. ``tests/test_report.py::test_block_noise_groups_and_poles_at_tt`` holds each pole at tt within 10 percent of the run with OUT free and the prediction within 25 percent of the reading. ``test_pole_of_an_impedance_that_rises_first`` holds the reading to a hand calculation of an impedance that peaks before it falls, within 1 percent. ``tests/test_tables.py::test_lookup_matches_direct_operating_point`` holds the tables' Css within 2 percent of the imaginary part of a device's source admittance in an AC run, at six points. Case S5 is mended with the same reading. What the model still leaves out is the cascode gate lines, which follow their nodes near the unity-gain frequency. The corrected model reads the phase margin 1.4 deg high at ff_cold (71.3 against 69.9 deg), where the old one read it 3.0 deg low, and the agreement sweep's excess phase lies within 13 percent on all 30 points (``msizer sweep``, 2026-12-26).
   * - V5
     - The supply current was predicted 25 percent low with a low-threshold tail: 274 uA against 344 uA, with the reference at 2.82 uA against 2.5 uA.
     - medium
     - The sizer took every PMOS mirror output of the bias at its diode's current. A low-threshold MB3 sits at a VSG well under its outputs' VSD, and their output resistance is low, so MB4 ran 11 percent over MB3 (which raised the beta-multiplier's reference) and MB5 12 percent over it. The sizer now solves the beta-multiplier with MB4's share at its own VSD and each core device at its own VDS, reads MB5, MB7 and MB9 at their drain voltages, and sets the bias resistor and the sink units for those ratios.
     - ``tests/test_sizing.py::test_low_threshold_tail_supply_matches_an_operating_point`` sizes ``tests/cases/spec_vicm09/ota_fc_lvt_tail.toml`` (pair and tail ``pfet_01v8_lvt``, vicm 0.9 V), checks that MB4 runs more than 5 percent over MB3 in an operating point at tt, and holds the predicted supply current within 5 percent of that point (244.6 against 243.9 uA on 2026-12-26), the reference within 3 percent and the supply current within 5 percent of the 238.4 uA budget. The sizer before this change predicted 239.9 uA for the same specification against 302.7 uA simulated.

Review of the layout plan
-------------------------

A reviewer then read the plan for the layout of the whole block and ran parts of it: the loop bench with extracted cells, the start-up bench with the bias moved into a cell, a MIM unit and the kit's resistor generators through DRC, LVS and extraction. Findings W2 to W4 came with the bias and capacitor cells, and W1 with the top level.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 27 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Attempt 4 as first planned cannot absorb the layout. The three cells' own wiring took attempt 3 from 22.87 to 22.38 MHz at ss_hot and from 69.89 to 67.63 deg at ff_cold, and the MIM units' metal4 over metal3 adds 178 fF on OUT. The swing point of V1 keeps 0.4 MHz and 0.4 deg, and its cascodes are about twice as wide, so wiring read from attempt 3's layout understates its own.
     - high
     - Attempt 4 is searched on laid-out and extracted candidates, each with its own wiring, until the node capacitances settle within 5 percent. ``msizer nodecap`` measures the wiring of every node of the hand model on an extracted block and estimates its cost, which such a search can read back.
     - Open: attempt 4 is not run. The whole block's layout took attempt 3 from 22.66 to 21.05 MHz at ss_hot and from 69.86 to 68.40 deg at ff_cold (``signoff sim ... --schematic`` and the sign-off run of the clean-clone CI run of commit 705866f, 2026-12-26), and ``msizer nodecap`` read 219 and 249 fF of wiring on F1 and F2, 139 fF on X and 312 fF on OUT, whose sum it estimates at 1.74 deg at ff_cold and 1.36 MHz at ss_cold.
   * - W2
     - The start-up gate breaks when the block gets its layout. Its ``.ic`` named ``v(xzero.vn)``, a node that moves into the bias cell, and ngspice ignores an initial condition on a missing node with only a warning, which voids the run. The goals bound ``spec.startup_*.schematic``, a name that signoff uses only while the block has no layout, and on the extracted block the bench took 111 s a corner.
     - medium
     - The bench sets VN inside the bias cell (``v(xzero.xbias.vn)``) and VP on the block's net, because VP is a port of ``xBIAS`` and has no node of its own inside it. On the extracted block signoff spells the probe as the flat netlist names the net (``v(xzero.xbias_vn)``), and ``msizer sim`` does the same on any netlist that holds one subcircuit. The goals bound ``spec.startup_*``, the names that signoff gives the stretch rows once the block has a layout, and the fault ``startup_removed`` runs the bench on the extracted block.
     - ``tests/test_benches.py`` runs the start-up bench on a stand-in whose VN lies inside an ``xBIAS`` and fails on ngspice's warning of an initial condition on a missing node. The start-up runs of the hierarchical netlist printed no such warning at any corner (``msizer sim benches/startup.sp --jobs 3``, 2026-12-26), and the sign-off run of the clean-clone CI run of commit b131223 read every start-up within 4.0 us. The fast ramp at ss_cold, which had taken 7.18 us after attempt 3's re-size, now takes 3.81 us. The bench's supply current had rung between +6 and -8 percent at every 200 ns step until the ringing fell inside the 5 percent band, and the junction area of 13 bias fingers written as 0.90625 in place of 0.9062 um2 alone moved the reading to 3.83 us, so that time follows the integration more than the circuit. On the extracted block the goals pass under their new names and the fault ``startup_removed`` is caught (the ``signoff run`` of 2026-12-26 on commit 956099e with this change's goals). The bench then took 88 to 115 s a corner there, because its three copies of the block in one transient cost six to seven times one copy a time point. It now starts one copy three times with a time point forced every 200 ns where the figures are read, and takes 11 to 14 s a corner, every figure within 200 ns of the old bench's but the fast ramp at ff_cold, 224 ns earlier, where the old bench's 200 ns samples read late (``signoff sim signoff/ota_fc.toml startup --corner C`` at each corner, 2026-12-26). ``tests/test_benches.py`` also runs the bench on a flat stand-in with VN as ``xbias_vn`` and fails on the same warning.
   * - W3
     - The resistor check meets the generator's bends. A res_generic_nd drawn by the kit's generator as six bent segments of 19.525 um is DRC-clean and extracts as 114.525 um, 2.2 percent short, so a check of the drawn parameters passes while the simulated current moves.
     - medium
     - The bias cell draws every resistor in straight segments joined in metal1, each on a 10 nm grid so that the generator's centred body keeps its ends, and ``msizer check-resistors`` reads the extracted netlist that ``signoff extract`` writes and holds each resistor within 1 percent of the sizing in ohms at tt. Note that signoff's LVS compares each resistor's length with the cell's schematic: a layout that drew RB1 at 80 percent of the schematic's length failed the match, so no netlist was written. The fault therefore shortens RB1 in the cell's data, where the layout and the schematic agree and only the sizing differs.
     - ``tests/test_resistor_check.py`` holds each resistor 1.05 percent short and long (fail) and 0.95 percent (pass), reports the worse of two unequal errors first in either order, fails a missing or garbled file and a missing resistor, and compares the figure with a hand calculation. On the default cell RB1 extracts at 0.6 um (4212.6 ohm) and RB2 as fifteen segments of 143.62 um in all (16946.3 ohm), both within 0.001 percent of the sizing. Fault ``bias_resistor_short`` draws RB1 at 90 percent of its length and is caught with RB1 at -10.51 percent. ``tests/test_bias_cell.py`` holds the segment shapes to the kit's generator and the segments' sum to the length.
   * - W4
     - The guard-ring check refuses a cell without MOS and a block with several rings. On a MIM-only cell it exits 2, which would break ``make all``, and it wants one ring around every gate of a kind, which fails on ``ota_fc`` where the pair's well on TAIL and the VDD wells are separate.
     - medium
     - ``make check-guard-ring`` runs the check on the four cells that hold MOS devices. The check takes the PMOS gates one n-well at a time, each well in its own contacted n-tap ring inside a contacted p-tap ring, and every NMOS gate inside a contacted p-tap ring. It still exits 2 on a layout with no gates.
     - ``tests/test_guard_ring.py``: two wells in one shared outer ring pass; one well's open ring, a well with no ring, gates of one well split between two rings and a ring around another well's gates fail and name the well, in both drawing orders; NMOS gates in two rings pass, and fail when one ring has no contacts or a gate lies outside both; a MIM-only layout exits 2. ``test_real_cells`` passes on the four MOS cells, ``ota_fc_bias`` among them.
