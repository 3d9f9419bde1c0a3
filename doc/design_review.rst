Design review
=============

The plan was worked through by reading and hand calculation, from the requirements alone, before any design work (rows 1 to 9). A second round after the first cells added rows 10 to 18, from reading, hand calculation and short ngspice decks against the kit. A third round, on the current-level study of the sizing engine, added rows 19 to 21 from the requirements, the plan, the study's changes to it and the engine's result for the default specification, with short ngspice decks. A fourth round on the study after those fixes added rows 22 to 25 the same way. A fifth round, on the input path as the engine sized it (Input path), added rows 26 to 34 from the requirements, the plan and that page, with ngspice DC, AC and transient runs of the rendered input path, its RA cell and two cores (no layout, no Monte Carlo). Row 26 came from the second simulation of the input range before that round. Each row is a fault shown with its failing case, and the plan was changed as the fix says. No limit was eased. A row whose cover is marked pending names the sign-off item or project row on the pending list that will cover it. The Design review of the architecture (Third round: the conveyor input path and the current-steering trim) found five more faults, its rows 19 to 23, which are rows 35 to 39 here. Rows 35 to 37 are covered by the drawn conveyor's benches and tests, row 38 by the pending list and row 39 by the CI log.

The short decks of the second to fourth rounds ran on the cells, cores and trims of their round, which have since changed, and they are not kept, so the figures that rows 10 to 25 took from them describe the design of that round. Row 21's Monte Carlo is the exception, and a study repeats it. The fifth round's runs were made on the input path before its compensation and its later OTA changes, and they are not kept either. The same runs on the class-AB path were kept as studies (studies/input_path.py, with studies/mirror.py), and the rows name the study that gave each figure. The conveyor replaced that path in this release, and studies/input_path.py and its decks went with it (the last commit that holds them is ea66f94), so rows 26 to 34 describe the class-AB path as those studies ran it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 0.1 uA of bias in each core and one unscaled bias current taken off at OUT, the 10 mV-peak mean reads about 16% high.
     - high
     - No bias current in the cores and nothing subtracted at OUT.
     - small_signal bench, spec:small_input_error/schematic (pending: +11.0% at ff_hot, -0.9 to +9.3% at the other corners, not from a bias term); test_mean_error_of_an_ideal_source_with_offset (known offset against a hand calculation)
   * - 2
     - Past full clip the OUT sink pulls VOUT 2 to 3 mV below VREF.
     - high
     - The sink is removed and the residual is judged as a magnitude.
     - clip bench, spec:clip_to_zero/schematic (met, residual magnitude 0.039% at ss_hot); test_residual_just_past_the_limit and test_output_below_vref_unclipped_fails
   * - 3
     - The off core's diode node falls near ground, so at ss 125 C the 10 MHz mean drops to 0.59 to 0.85 of its 100 kHz value.
     - high
     - Catch devices hold BP and BN below turn-on, and the engine budgets their charge.
     - bandwidth bench, spec:bandwidth/schematic (pending: 3.41 MHz at ss_cold); catch_move bench (pending: 90.4 mV at ff_hot, from the catch's soft knee at 125 C); test_10mhz_mean_against_the_charge_loss (listed miss)
   * - 4
     - A fixed IQ against an RA that spreads from 0.77 to 1.31 of its tt value costs about 6% at ss 125 C and nearly runs out at ff -40 C.
     - high
     - IQ covers the peak at the lowest-RA corner by 30%, and may track RA through a replica.
     - small_signal bench at every corner, spec:small_input_error/schematic (pending, worst at ff_hot); stability bench at VREF, VREF +/- 10, +/- 30 and +/- 100 mV (met, 60.1 deg at ff_hot)
   * - 5
     - A standard-VT OTA pair at ss -40 C leaves its tail in triode with VIN at 0.80 V.
     - high
     - An nfet_01v8_lvt pair, and the input range must reach VREF - 150 mV.
     - prediction bench, spec:range_prediction/schematic (pending: the simulated range reaches 288 mV or more, past the 150 mV the row needs, but the prediction misses by up to 36.1% at ff_cold)
   * - 6
     - A five-transistor OTA has 5.6 mV of systematic offset at ss -40 C.
     - high
     - A symmetrical OTA whose output rests at an NMOS replica's VGS keeps it under 0.5 mV.
     - small_signal bench, spec:small_input_error/schematic (pending); the conveyor's offset in the engine's runs (-0.04 to -0.37 mV with MO4 to MO7 at 1 um; -1.00 mV at ff_hot before)
   * - 7
     - The trim range reaches far enough below the nominal code to trim away the planted 8% mirror fault.
     - high
     - The engine prints the trim room per corner, and the fault stays a listed miss if it can't be caught.
     - plan:fault:mis_sized_mirror (pending)
   * - 8
     - A fault entry on the bandwidth row misses MA at 0.8 W, which moves the bandwidth by only about 12%.
     - medium
     - One entry on spec:range_prediction with MA drawn at 0.7 W or less.
     - [[fault]] shrunk_resistor on spec:range_prediction (pending: that row fails without the fault, so the fault can't be shown caught)
   * - 9
     - Priced from its own time caps, the CI table came to about 46 wall minutes on two cores, not its stated total.
     - medium
     - The table was repriced with 15 minutes of margin.
     - the "ci: wall time" line of the CI log
   * - 10
     - Signed clip-effect, residual and prediction errors pass a lone maximum when they are negative.
     - high
     - Those figures are magnitudes over both halves and polarities, each tested just past its limit in both directions.
     - test_clip.py (test_clip_effect_just_past_the_limit, test_residual_just_past_the_limit, test_clip_effect_belongs_to_its_half) and test_measure.py (test_range_error_just_past_the_limit, test_clip_current_error_just_past_the_limit), each a magnitude tested in both directions; test_resistor_mismatch_is_a_magnitude and test_mirror_one_percent_fails_the_row for the cell figures
   * - 11
     - The first core's diode node carries 282 to 332 fF, so alone it keeps only 0.381 of its 100 kHz mean at 10 MHz (ss 125 C).
     - high
     - The engine works charge loss, signed mismatch and supply together over RA = 5 to 20 kOhm.
     - the study table in Sizing (Current level); test_charge_loss_against_core_alone; bandwidth bench, spec:bandwidth/schematic (pending)
   * - 12
     - The cell document quoted the spread of the ratio error's magnitude, 1.7 times below the signed sigma.
     - medium
     - Mismatch is quoted as a signed sigma, and the mirror bench prints its signed error.
     - signoff sim mirror_ratio --samples 300 (Central cells, Measured figures) and test_mirror_leak_matches_hand_calculation
   * - 13
     - Null mismatch of RB against the VREF replica gives an output offset sigma of about a quarter of the 10 mV-peak mean, which nominal devices can't show.
     - medium
     - The engine prints the offset sigma, and small_signal runs on 30 samples as a stretch row.
     - test_resistor_sigmas_against_direct_monte_carlo (null sigma); small_input_error_mismatch stretch row on 30 samples (mean -39.8%, signed sigma 7.8% of the ideal mean, 0.50 mV)
   * - 14
     - A follower catch lets BP fall to 0.05 to 0.08 V at the reverse peak (ss 125 C).
     - high
     - The catch level is held by feedback and may move at most 30 mV.
     - catch_move bench, spec:catch_move/schematic (pending: 4.2 to 6.6 mV at 27 C and -40 C, 80.5 to 90.4 mV at 125 C, where the bench's start sits on the catch's soft knee); test_catch_move_just_past_the_limit
   * - 15
     - Feed copies at BP carry 2.1 to 3.4% less than M2, which is 38 to 61% of the mean error per half.
     - high
     - The engine compares a VDS-matched class-A feed with a class-AB split, and a row holds the feeds' DC error to 25 nA.
     - feed_error bench, spec:feed_error/schematic (met, 20.3 nA at ff_cold); test_feed_error_just_past_the_limit and test_feed_error_of_a_recorded_run
   * - 16
     - With 3.5 sigma of trim room the 8% fault fails the gain row only below 1.43% sigma per half, while the core alone has 1.33%.
     - high
     - Node S leaves the charge budget, and the trim covers the corner spread and 3 sigma.
     - the trim rooms in Sizing (Trim); plan:fault:mis_sized_mirror (pending)
   * - 17
     - The plan took a MOS pair's standing current as VDT / (2R), twice the true VDT / (4R).
     - medium
     - The engine takes it from the tables and checks it against one operating point.
     - test_pair_standing_current_against_operating_point and test_pairs_and_bias_branches_against_operating_point; supply bench, spec:supply_current/schematic (met, 163.1 uA at ff_cold)
   * - 18
     - The CI table left out the 30-sample small_signal run and the second stability pass.
     - medium
     - Repriced at about 47 wall minutes, and the stretch samples are cut first.
     - the "ci: wall time" line of the CI log; the 30-sample small_signal run and the stability bench with and without the p-well diode are in the sign-off run
   * - 19
     - The charge budget counted only the trim segments on at one code, but the codes that the hot corners trim to switch on the long series stacks, whose gates hold the most area. At ss 125 C the core alone then keeps 0.721 (code 9) and 0.603 (code 7) of its 100 kHz mean, against 0.884 at code 8.
     - high
     - Every segment's gate counts on the node, and the loss is worked at ss, tt and ff 125 C, the worst of them taken. The current-steering trim has since replaced the segments, and its two fingers are the only trim gate on the node.
     - test_charge_loss_against_core_alone (the trim's two fingers on the node); the charge column of the study table
   * - 20
     - The trim assumed a stack of n units weighs 1/n of one. At 4 um the 32-deep stack carries about 7% less, so the room below the nominal code at the hot corners fell under 3 sigma while the window was reported as met.
     - medium
     - The chosen trim's weights come from an operating point of every segment at each corner, the nominal code and rooms are worked again on them, and the unit is widened until 3 sigma is covered. The step at the MSB is still up to 2.6%, against 0.75% nominal. With the current-steering trim the weights come from one operating point of the splitter a corner.
     - test_simulated_weights_of_the_splitter_by_hand and test_settle_takes_the_lowest_code_that_covers; the largest step per corner in Sizing (Trim); plan:cell:trim_logic (pending)
   * - 21
     - The core's ratio sigma was predicted at 0.65% for 0.5 um fingers, where the kit's Monte Carlo gave about 0.77% at 13.34 uA (the review's deck, nf = 2 instances) and the mirror bench 1.11% at 10 uA (single fingers, as Magic extracts them).
     - medium
     - The VT coefficient is fitted over size, A(W, L) = A_wide + a / W + b / L, with narrow and short devices added to the fit. It now predicts 1.10% at 10 uA for that core, and 0.94% at 13.34 uA. The mirror sigma study runs that core both ways on 300 mirrors at tt_mm. Single fingers give 1.08% and 0.93% at 10 and 13.34 uA, and nf = 2 instances 0.84% and 0.73%, so the instance form explains the review's lower figure.
     - test_mirror_sigma_against_direct_monte_carlo (the five cores that have a 300-sample sign-off run of the extracted cell, this one among them, each within a tenth at 1, 5 and 10 uA); mirror.py sigma (study)
   * - 22
     - Stacks carry 0.74 to 0.83 of their share and the one-unit MSB 0.93, so the step from code 15 to 16 is 2.2 to 2.6% of gain, over the 1.5% asymmetry row. A half 2.4% low trims to 0.9812 while a nominal half stays at 1.000 (1.90%).
     - high
     - Every segment above the two lightest is parallel copies of one cell, a stack a quarter as deep as the LSB's, so they stay binary among themselves. A trim budget holds the largest step on simulated weights to half the asymmetry row, at every corner. The current-steering trim replaced the segments, and the trim_codes bench measures every code of each half at every corner.
     - test_trim_budget_edge; the trim column of the study table; trim_codes bench, spec:trim_largest_step/schematic and spec:trim_monotonic/schematic
   * - 23
     - Coverage was worked with the tt sigma at every corner, while the core's sigma is 2.29 to 2.35% at -40 C against 2.07% at tt, which leaves ss -40 C short of 3 sigma on the high side.
     - medium
     - Each corner's half sigma comes from its own gm/ID, and the trim must cover each corner's 3 sigma. The review's rooms at the other corners took each corner's own width at the nominal code; the engine counts a sample's deviation against the design point's target, which the trim has to reach, so its formula stays.
     - test_trim_budget_takes_each_corners_sigma and test_rooms_with_weights_by_hand
   * - 24
     - A class-A feed sink at ff 125 C moves by 0.17 uA between its drain voltages over a half, against the 25 nA feed row, and the study counted class-A supply while its sigma assumed class-AB copies.
     - medium
     - The study plans the class-AB split in both its sigma and its supply. The feed choice, its DC error and its headroom rule are the input path's, which is not sized yet.
     - feed-error DC row (pending under plan:cell:rectifier); plan:engine:sizing (pending)
   * - 25
     - In class A the catch sources each half's reverse current from VDD (11.4 uA at ff -40 C), which the supply left out.
     - low
     - With the class-AB split no reverse current flows in the off half. The class-A terms come back with the feed comparison of the input path.
     - plan:engine:sizing (pending)

   * - 26
     - The VBP replica stack (MC5 and MC6) needs 1.83 V at ss -40 C. A DC run of the path put VBP at 0.028 V with MBI5 in triode (0.12 uA of 0.25 uA), and the engine, which took VBP at -0.032 V, predicted the range below VREF at 0.225 V (MC2) against 0.351 V (MO3) simulated.
     - medium
     - MC2 is a 2/0.5 um low-VT device (two fingers), so VBP clears VSS, and the engine checks MBI4 and MBI5 with the other devices. The engine now predicts 0.305 V at MO3, and the DC study of the drawn path gives 0.317 V at MO3, with VBP at 0.105 V and MBI5 46 mV inside saturation at VREF.
     - test_input_range_matches_simulation and test_input_range_device_matches_simulation (below); input_path.py dc (study)
   * - 27
     - The follower's loop is unstable on the sink side. Broken at MO2's gate with node A's real load, the phase margin at VREF - 100 mV is -16 to -20 degrees (crossing 9.6 to 14.8 MHz), and a 1 mV step there at tt starts a 9.4 MHz oscillation of 210 mV peak to peak on A (runs of the path before compensation). The engine's pole estimate gave 29 to 37 degrees.
     - high
     - A MIM capacitor from A to X and another from A to Y (2 pF each for the default specification), sized by the engine from a three-node loop model (X, Y and A) that replaces the pole estimate. The loop study of the drawn path gives 61 to 68 degrees at VREF +/- 100 mV at every corner, crossing at 0.78 to 1.33 MHz. A shorter MO8/MO9 alone reached only 6 degrees in an AC run of the uncompensated path. The capacitors work against row 28.
     - test_phase_margin_matches_simulation; input_path.py loop (study); plan:bench:stability (pending)
   * - 28
     - X and Y are slew-limited. At 100 mV (tt) the positive core's mean is 0.035 of its 100 kHz value at 1 MHz and 0.0050 at 10 MHz on the drawn path (sine study), where the path before compensation gave 0.84 and 0.014. Y carries M3's and M6's gates (474 fF each at +100 mV, tt) and moves 0.42 V from VREF to VREF + 100 mV (DC study) on the OTA's 4 uA, which takes at least 100 ns.
     - high
     - None at this bias. The OTA's output current or the drive devices' gate area must change by about ten times, and the supply budget has to be opened again.
     - spec:bandwidth (pending); input_path.py sine (study)
   * - 29
     - At 10 mV and 100 kHz, with each half's gain taken out, the mean error of the drawn path is -42 to -55% over the corners (-47% at tt, sine study). VIN - A reaches 11.7 mV, so RA carries 36 to 50% less than its ideal mean, and the feeds lose another 7 to 11%. The path before compensation gave -5.3% (tt) to -9.1% (ff 125 C), with A lagging VIN by up to 6 mV at each crossing and the feeds' idle currents adding 11% back, which with the 6% output sigma already passed 10%.
     - high
     - None yet. The engine's budget adds the terms' magnitudes (13.8% at ss 125 C) and does not count on their cancelling. It works the terms at DC points of the sine, so it misses the loop's lag at 100 kHz.
     - spec:small_input_error (pending); input_path.py sine (study)
   * - 30
     - The negative feed's DC error at VREF - 10 mV is 37.5 to 45.3 nA at 125 C on the drawn path, and the idle feed carries 12.6 to 16.8 nA (DC study). The path of the fifth round gave 28.1 to 31.4 nA and 20.5 to 20.7 nA.
     - medium
     - None found. The attempts are listed in Input path (What was tried), and the row stays a miss with the engine's 44.3 nA.
     - test_feed_error_matches_simulation; input_path.py dc (study); plan:engine:sizing (pending)
   * - 31
     - The class-AB idle currents are not 50 nA. On the drawn path M3 idles at 9.5 to 24 nA at VREF, and MC1 and MC2 split the OTA's 2 uA about 0.33 and 1.6 uA, at 0.62 to 0.71 and 3.1 to 3.6 times their replicas' density (DC study). The path of the fifth round gave 2.7 to 7.4 nA in M3.
     - medium
     - The replicas are scaled for 50 nA, and the engine works the real operating point from the tables, which is what its feed errors use. A pair split evenly at rest raised the feed error (row 30), so it was not taken. The page now names 50 nA as the replicas' design value.
     - test_feed_error_matches_simulation; input_path.py dc (study)
   * - 32
     - MC1 leaves saturation at VREF + 81 mV at ss -40 C with the cores' outputs held at 1.0 V, short of the 100 mV peak, against the engine's 101 mV (path of the fifth round).
     - medium
     - None. The positive range at ss -40 C is only about the peak. On the drawn path the DC study gives 104 mV at MC1 with the outputs at 1.0 V and at 1.2 V (where the output mirror holds them), against the engine's 101 mV.
     - test_input_range_matches_simulation (above); input_path.py dc (study); spec:range_prediction (pending)
   * - 33
     - MO4C and MO5C are 18 to 23 mV out of saturation at ff 125 C, and the OTA's offset is -0.57 to -0.59 mV at 125 C against 0.5 mV (path of the fifth round).
     - low
     - The engine now checks MO4C beside MO6 when it picks MO10's length. With 4/2 um loads no length holds both at ff 125 C (MO4C stays 3 mV short), so the loads are 4/4 um, with 22 mV of room at worst, and an 8/4 um NMOS mirror brings the offset back to 0.50 mV at ss 125 C, at its limit. At VREF the DC study of the drawn path gives MO4C and MO5C 26 and 25 mV inside saturation at ff 125 C, and an offset (VIN - A) of 0.26 to 0.45 mV, 0.45 mV at ss 125 C.
     - input_path.py dc (study); plan:engine:sizing (pending)
   * - 34
     - A 25.9 uA clip-control step in 5 ns at ff 125 C, with VIN 100 mV below VREF, pulls BP to 0 V and holds it more than 30 mV below its clipped level for 168 ns (clip study), because G1 slews on MKL1's 90 nA. The static move is 2.2 to 4.2 mV from the catch's own level over the corners.
     - low
     - None yet. It matters only when clipping at speed. The catch's DC level and move are checked against a DC run.
     - test_catch_against_simulation; input_path.py clip (study); spec:clip_monotonic (pending)
   * - 35
     - A sink copy pulls from BP, so its drain sits near 0.25 to 0.35 V while M2's is at 0.9 V. At 1 uA and 2/0.5 um the copy carries 76 to 124 nA less over the corners, which fails the 25 nA feed row everywhere (review of the architecture, row 19).
     - high
     - M2, M3 and every copy cascoded with one common gate per type (low-VT cascodes eight times as wide, gate lines from 16 um diodes), and M8 to M11 cascoded on the same lines. The drawn conveyor's worst feed error is 20.3 nA at ff_cold on the whole rectifier. With four-finger cascodes and plain M8 to M11 the conveyor study left 146 to 191 nA at -40 C.
     - feed_error bench, spec:feed_error/schematic (met, 20.6 nA at ff_cold with the drawn conveyor); test_feed_error_against_the_feed_error_bench (passes since the engine's runs set the kit's compatibility mode); test_feed_error_row_at_every_corner; conveyor.py (study)
   * - 36
     - A flipped-voltage-follower catch holding BP at 0.24 V (tt) sinks the whole forward current, so the core carries 0.33 nA of +2 to +26 uA fed in (review of the architecture, row 20).
     - high
     - The catch is a source-only NMOS follower (MK1, drain at VDD) with an amplifier on its gate (MKA, MKL), as the conveyor draws it.
     - test_catch_leaves_the_forward_feed_to_the_core (the drawn catch with a drawn core on BP, 2 and 26 uA fed forward at tt, ff 125 C and ss -40 C: the core carries all but 0.001 nA, and a catch that sinks takes the whole feed); catch_move bench (met, 8.4 mV at ff_hot)
   * - 37
     - With signed feeds M8 carries I(M7N) - I(M7P), which is negative in the positive half, so M8/M9 cut off and their node swings 0.7 to 1.8 V every cycle. At 10 MHz and ss 125 C the negative mean falls to 0.902 of its 100 kHz value against 0.935 fed directly (review of the architecture, row 21).
     - medium
     - Each mirror carries one unsigned copy: M2's copy through M8/M9 sources into BN, M3's copy through M10/M11 sinks from it, as the conveyor draws it. The mirrors still cost the negative half more than the positive one at 10 MHz, so the row is not closed.
     - test_each_half_keeps_its_10mhz_mean_through_the_mirrors (listed miss: at ss_hot, on the drawn path with RA and two cores, the negative half keeps 0.147 of its 100 kHz mean at 10 MHz and the positive half 0.254, because M8/M9 are 12 fingers of 4/2 um); bandwidth bench (3.41 to 4.57 MHz, spec:bandwidth/schematic pending)
   * - 38
     - With room r below the nominal code the faulted gain is 1.08 (1 - r), which fails the 3% row only for r under 4.63%. At r = 5% the mis-sized mirror fault is not caught (review of the architecture, row 22).
     - medium
     - The engine holds r at most 4.0% at the corner with the least room. At the sized level it keeps 7.72% or more at every corner, so the fault would not be caught, and it stays listed.
     - the engine's trim-room report; plan:fault:mis_sized_mirror (pending)
   * - 39
     - signoff help spec says Monte Carlo samples run at the typical corner or its corners, and the lock holds tt, tt_cold and tt_hot, which would triple the sample runs (review of the architecture, row 23).
     - rejected
     - No change. The CI run of this release (1089 s) ran the 30-sample rows at tt only: its sign-off folders hold tt_sample_1 to tt_sample_30 beside the seven corners for resistor_dc and small_signal.
     - the CI log's wall-time line
