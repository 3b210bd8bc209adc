Design review
=============

Before design work the plan of the pulse detector was read in two rounds by reviewers who had no part in it, working from the specification, the plan, the locked limits, the dissertation and the kit's models. A later reading of the plan and the specification, with nothing simulated, added four cases. Every finding below was fixed in the plan, and no limit was eased. The last column names the project's test or run that covers it, or the piece of work that brings it where that part is not built yet. Tests are named by file and function under tests/. A case whose part is not built yet also stands in signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_hot the falling latch node is pulled only by its own input device, whose current rises about 10% over a 30 mV burst, so the burst moves 10 to 30 times less charge than a 3 to 5 fF node needs to reach the output stage.
     - high
     - A source link steers both pair currents into the falling node, the firing condition is a charge balance, and the latch nodes are kept near 3 fF.
     - The burst bench at all seven corners and in 30 mismatch samples on the extracted netlist (neither the first cut nor the detector decides at any). The charge condition's equation test comes with the equations.
   * - 2
     - A 1 ns burst at 1.5 GHz has three lobes (+, -, +), so a build-up shorter than the burst ends with the imbalance of the wrong sign.
     - high
     - The build-up is budgeted at 1.0 ns, and the equations integrate the burst lobe by lobe for time and sign.
     - The polarity rows, with a burst that starts at zero phase (test_burst.py, test_unit_burst_has_three_lobes_from_zero_phase). The lobe integration's test comes with the equations.
   * - 3
     - With a damping device halved, the output falls during settling and is already low when the false-fire window opens, so a count of crossings inside the window misses it.
     - high
     - Fires are the outputs already low at the window's start plus every falling edge inside it.
     - The false-fire bench counts fires this way (test_false_fire.py, test_output_low_before_the_window_opens_is_a_fire and test_every_fall_inside_the_window_counts), as the enable bench does (test_measure.py, test_enable_counts_an_output_low_when_en_rises_and_every_fall). The halved_damping fault is caught by false_fire in the sign-off's faults check, through the re-arm that opens the bench rather than at idle (pulse_detector.rst, "The halved-damping fault").
   * - 4
     - Under a layout fault LVS fails and sign-off keeps only nets labelled in the top cell, so a bench that probes an unlabelled latch node crashes instead of catching the fault.
     - high
     - LP and LN, and every inner net that a bench probes, are labelled on metal in the top cell.
     - test_layout.py, test_latch_and_trigger_nodes_are_labelled_on_their_own_metal_but_not_pins (LP, LN, TP and TN). The halved_damping fault runs the false-fire bench on the faulted extraction, where LVS fails, without an error at any corner.
   * - 5
     - Input-referred noise spread white over 10 GHz gives the latch two to four times the noise that .noise predicts, because the input-referred density rises above the latch node's pole.
     - high
     - The trnoise density makes the transient latch-node noise equal the .noise output there.
     - The false-fire bench sizes its sources from .noise at the latch difference and common mode (test_trnoise.py, test_committed_spectra_match_the_hand_integration; test_false_fire_ngspice.py, test_latch_noise_matches_noise_analysis_within_10_percent). The sign-off run reaches 0.995 to 1.111 of the .noise rms, above it because of the pair's own square-law response (pulse_detector.rst, "False fire").
   * - 6
     - A wrong-length lookup scales a mirror and its reference alike, so the delay row passes, and a decision that never comes voids the run through a failed measure.
     - high
     - The fault patch targets the input pair's lookup, and a burst that leaves both outputs high prints the 20 ns window as its decision time.
     - test_measure.py, test_no_decision_prints_the_window and test_decision_just_past_the_window_prints_the_window. The first cut's sign-off run prints 20 ns at every corner. The wrong_length_table fault comes with the search.
   * - 7
     - trnoise does not repeat, and with the burst's net charge at 4 to 5 sigma of the noise charge the same commit passes or fails at random.
     - medium
     - The design keeps 7 sigma of noise margin at the latch node at every corner, and the false-fire bench prints the largest latch excursion.
     - The false-fire bench prints the largest latch fall and the margin to the trip fall in sigma of .noise: 95 to 435 sigma over the corners, so the row does not hang on the trnoise draw (pulse_detector.rst, "False fire"). The equations' margin comes with the equations.
   * - 8
     - When every Optuna trial misses a row, best_trial raises, nothing is simulated, and an out-of-reach record has no best figure.
     - medium
     - Trials complete with their figures, misses go in as constraints, and an infeasible study writes its least-violating point and exits with an error.
     - Comes with the search.
   * - 9
     - With 50 ps noise steps the false-fire bench needs about 37 minutes of sign-off on two cores before extraction, so CI overruns.
     - medium
     - Noise steps of 0.2 ns, no noise during settling, and the extracted run time measured and kept.
     - The false-fire bench steps its noise at 0.2 ns, silent through the settling, and its extracted run time and the sign-off's are kept in pulse_detector.rst ("Run time").
   * - 10
     - With 2 um2 pair and damping devices the offset sigma is about 2.9 mV per side, and the worst side needs 17 mV of drive against about 9.5 mV from a lobe.
     - high
     - The equations take the kit's Pelgrom coefficients and hold offset and noise against the threshold.
     - The polarity_mismatch and decision_time_mismatch rows (30 samples). The coefficient test comes with the device tables.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The charge row allowed 8 fF per latch node and the wiring budget 8 fF of wiring alone, so a 28 fF node passed and got 3.2 mV. At ss_hot a lobe carries 76 aC, not 90 aC.
     - high
     - The charge row is stated at ss_hot, with latch nodes of 7 fF or less, wiring 3 fF or less.
     - The study's hand budget, and ``tiara-sizer parasitics --check`` in .ci/run on the sign-off run's extraction (latch_wiring, LP 2.91 fF and LN 2.96 fF in doc/pulse_detector.rst), with its measurement held by tests/test_parasitics.py (test_a_figure_at_its_limit_holds_and_one_just_past_misses, test_a_total_is_the_sum_of_every_capacitor_on_the_net).
   * - 12
     - A damped latch's falling node draws under 0.53 uA at ss_hot, so it falls 80 mV in 1.2 ns, while an output stage needs 0.36 to 0.46 V.
     - high
     - Slewing is budgeted as node charge over the net current that regeneration provides, which must exceed the idle pair current.
     - The decision rows at ss_hot, in the topology study and on the extracted netlist.
   * - 13
     - The first lobe of a 30 mV burst reaches about 10 sigma of the pair's shot noise at ss_hot, and damping devices in weak inversion add about as much again.
     - high
     - Every attempt starts with a hand budget at ss_hot, damping and bias devices run at low gm/ID, and offset is cancelled rather than bought with area.
     - The hand budgets of the topology study.
   * - 14
     - Counting met rows ranks an attempt that never decides above one that decides in 3.4 ns at 2.05 uA.
     - high
     - Attempts are ranked by their 1 ns burst threshold at the worst corner and sample, ties by the decision time at 30 mV.
     - The choice table of the topology study, with the worst corner and sample of each design from ``tiara-sizer threshold`` (tests/test_threshold.py: test_worst_row_in_both_orders).
   * - 15
     - 0.5 fF of RSTB into LP against 0.3 fF into LN puts 66 aC of differential charge on a free latch at every reset, as much as the burst's lobe.
     - high
     - Nets that switch while the latch is free couple into LP and LN within 0.02 fF of each other, and RSTB is one trunk on the axis.
     - The enable bench (enable_fires at every corner), and ``tiara-sizer parasitics --check`` in .ci/run (free_switching: RST, RSTB, EN, ENB, RSTM, RSTX and FS into LP and LN within 0.02 fF, tests/test_parasitics.py test_unequal_free_switching_couplings_miss_in_either_order). tests/test_layout.py holds the floorplan's axis (test_the_reset_trunk_runs_on_the_axis, test_the_latch_halves_are_mirror_images). The rearm bench comes with the noise benches.
   * - 16
     - The replica of the first probe costs 0.4 uA against a margin of 0.35 uA, giving 2.05 uA at ff_hot.
     - low
     - A replica, servo or trigger takes its share from the pair or the margin.
     - The idle_current row at ff_hot for each attempt.
   * - 17
     - ngspice's linear trnoise interpolation weights the spectrum by sinc^4, so a node with a 0.18 ns time constant gets 0.64 of the variance that .noise predicts.
     - medium
     - The squared gain that sizes the density carries the weighting, and the source-alone transient matches .noise within 10% in rms.
     - test_trnoise.py, test_the_hand_integration_tells_a_missing_weight_and_a_wrong_step (a missing weight moves the density by 5.7%, against the 0.5% that the sizing is held to), and test_false_fire_ngspice.py, test_latch_noise_matches_noise_analysis_within_10_percent at tt. At ss_cold the sign-off run reached 1.111 of .noise in the difference, outside the 10%.

Cases from the second review of the plan
----------------------------------------

Each case was run in the shortest simulation that shows it on the first cut, and the runs are named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An output that falls through VDD/2 and recovers without latching passes the polarity, decision and rearm rows, and the firing equation accepts any charge that reaches the trip point.
     - high
     - The burst bench holds the reset until 50 ns after onset, and polarity needs the correct output below VDD/2 from its fall until that reset, with the other output high throughout. The firing equation must carry the node past the regeneration point, not only to the trip point.
     - test_measure.py, test_output_that_dips_and_recovers_inside_the_window_fails and test_output_that_recovers_just_before_the_reset_fails. The first cut at 480 mV and tt on the schematic decides in 17.0 ns and holds its output until the reset (signoff sim, commit e2437cf). The regeneration point stands in signoff/pending until the equations exist.
   * - 2
     - The offset that helps one polarity opposes the other, so the drive must exceed 9 sigma of offset plus 7 sigma of noise, which puts the untrimmed input pair near 30 um2 a device and its time constant at nanoseconds.
     - high
     - The offset is counted against the unfavoured polarity (twice 4.5 sigma plus the noise margin), and the topology study tries an offset servo and a burst-triggered latch.
     - The polarity_mismatch and decision_time_mismatch rows (30 samples, both signs). The offset equation stands in signoff/pending until the equations exist.
   * - 3
     - A PMOS trip device driven by a 0.1 to 0.2 V fall of the latch node has far less than its threshold of gate drive, so the output stage cannot switch in 0.3 ns on its share of the idle current.
     - high
     - The output stage is chosen by simulating an inverter straight off the latch node against a biased trip stage at ss_cold and ff_hot, with the latch swing and node capacitance budgeted around its real trip point.
     - A transient of the first cut's output stage alone (the topology study, under "The first cut") needs a 0.4 V fall and then 11.1 ns at ss_cold, and 2.8 ns after a 0.2 V fall at ff_hot. The study chose a trigger that regenerates on its own and an inverter off the trigger node, and ``tiara-sizer trip`` measures each design's trip fall (tests/test_trip.py).
   * - 4
     - Taking EN low after a decision and before RST erases the decision that the ports promised until RST, the next EN rise starts from displaced nodes, and no bench cycles EN.
     - medium
     - EN low holds the latch in reset and clears both outputs, the receiver reads the outputs before it drops EN, and a burst 5 ns after EN rises must be decided. The enable bench checks no fire after EN rises, a decision of each sign 5 ns after EN rises, and both outputs high within 5 ns of EN falling.
     - The enable bench (rows enable_fires, enable_decision_time, enable_clear). The first cut's EN only cuts the pair current: with a 480 mV burst decided at tt, OUTP stays low 90 ns after EN falls, because the trip stage's output node discharges through its bias mirror. enable_decision_time and enable_clear stand in signoff/pending.

Third round: what the first two attempts showed
-----------------------------------------------

After attempts 1 and 2 of the topology study decided no 1 ns burst up to 240 mV, the plan's record of the study gained two trigger options for the third attempt and a ranking rule for attempts above the threshold grid. One reviewer who had no part in the change read it against the specification, the plan, the limits and the study's record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A trigger that is a damped latch falls on the pair current less the damping current, about 0.24 uA at ss_hot, and its switch needs about 0.22 V of fall to reach the microamps that slewing needs, so the decision takes 3.7 ns or more.
     - high
     - The switched current is fed back onto the tipping node so that the trigger regenerates, and the time budget at ss_hot gives the trigger's fall a line of its own.
     - Attempt 3's hand budget and its measured split of the decision time into latch fall, trigger and output stage (topology study; tests/test_trigger.py, test_the_split_adds_up_to_the_decision and test_the_split_matches_ngspice_measures_on_the_attempt).
   * - 19
     - Attempt 1 fires within 1 us at ff_cold with a damping ratio of 1.63, so the band is about 1.65 to 2, and a replica of 1 um by 2 um against a 4 um by 2 um pair device has one sigma of mismatch as wide as the band.
     - high
     - The damping ratio is set from a 2 us run at ff_cold and held over the corners and 4.5 sigma of mismatch, with the damping taken from the pair's own bias and no replica offset.
     - Attempt 3 in 10 mismatch samples and in 2 us idle runs after EN rises at ff_cold and ss_cold (topology study). The false_fire and false_fire_mismatch rows on the extracted netlist, met at every corner and in the 30 samples since the damping bias's capacitor stopped samples 12 and 30 from firing in the re-arm, and a further draw of 100 samples (pulse_detector.rst, "Samples 12 and 30, and the damping bias's capacitor" and "The further draw").
   * - 20
     - No pair area closes the offset budget of about 1 mV input-referred at 4.5 sigma, and a pair large enough puts a 2 GHz pole on the 1 kOhm source.
     - high
     - Offset is cancelled by acting on the threshold currents, and the offset budget counts the input pole.
     - Attempt 3's hand budget, which counts the pole and the offset of each option. The polarity_mismatch row on the extracted netlist.
   * - 21
     - The 9 to 10 sigma of a differential trigger count the pair's shot noise alone, and triode damping devices add 0.4 to 0.8 of it, which leaves 7 to 8 sigma against the 8.4 sigma needed.
     - high
     - Both options' budgets count every device's noise, and an option that cannot reach 8.4 sigma and close the offset budget is recorded as out of reach.
     - Attempt 3's hand budget, and the false-fire bench's margin in sigma of the latch node's noise, which counts every device that .noise counts.
   * - 22
     - At ss_hot attempts 1 and 2 give no held decision at any amplitude, so they stay tied above the threshold grid, and the pending rows' figures are not thresholds.
     - medium
     - The grid is extended to 960 mV for the ranking, ties go to the latch excursion at 30 mV over the output stage's trip fall, and the pending rows print their own figures with the burst threshold beside them.
     - The threshold command's grid to 960 mV with its bands (tests/test_threshold.py: test_a_band_that_is_not_monotonic_is_recorded_and_the_bisection_goes_on_above_it and test_burst_threshold_and_band_against_the_burst_bench), ``tiara-sizer trip`` for the tie-break (tests/test_trip.py), the choice table of the topology study, and the pending rows of polarity and decision time.

Channel length and the quasi-static model
-----------------------------------------

Found by an AC run of single devices with the kit's quasi-static and non-quasi-static PSP models (rfmode 0 and 1) and one transient of attempt 1's schematic with the non-quasi-static model on its pair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The 2 um input pairs of the first cut and of attempts 1 and 2 keep about a tenth of their quasi-static transadmittance at 1.5 GHz at tt, and sign-off simulates the extracted netlist quasi-statically, so every figure of a long pair is optimistic.
     - high
     - Every device that the burst drives before the decision is short enough that both models agree within 10% in the real part of the transadmittance at 1.5 GHz, at its own idle bias and at ss_hot.
     - tests/test_channel.py: test_the_signal_path_meets_the_rule_at_ss_hot (attempt 3 passes, the first cut and attempts 1 and 2 stand as listed misses), test_a_short_channel_passes_and_a_longer_one_fails and test_quasi_static_y21_against_the_gm_of_an_operating_point. The command is ``tiara-sizer channel``. The study's choice ranks the attempts with ``tiara-sizer threshold --nqs`` (tests/test_threshold.py: test_nqs_runs_the_marked_netlist, tests/test_netlist.py: test_rfmode_marks_the_named_devices_and_leaves_the_rest).

Sixth round: the chosen detector's benches
------------------------------------------

One reviewer who had no part in them read the plan's sections on the chosen detector, its equations and search, the benches that use the margin amplitude, the wrong-length fault and the rows out of reach. Of its findings, this one concerns the benches. The others (34, 35, 36 and 38) come with the equations, the sizing and the search.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The re-arm rows could not fail. While RST is high the latch nodes sit at VDD, within the old 20 mV of their idle levels, so the re-arm time was the reset's own pull, and a second burst at 1.26 times the ss_hot threshold passes even if the latch comes back a quarter less sensitive.
     - high
     - The re-arm time counts only after RST has fallen, until each latch node is within 1 mV of idle, LP - LN within 0.5 mV of its idle difference, the trigger nodes within 20 mV and the damping bias within 1 mV. second_ok also asks for the decision time within 10% of the same burst's from idle.
     - The rearm bench on the extracted netlist (rows rearm_time and rearm_second_burst, pulse_detector.rst, "Re-arm"). tests/test_rearm.py: test_rearm_time_just_inside_and_just_past_10ns, test_node_just_inside_its_band_keeps_the_rearm_time and test_node_just_past_its_band_at_the_span_end_prints_the_span for each tolerance, test_rearm_time_is_never_shorter_than_the_reset_pulse, test_second_decision_against_the_one_from_idle and test_undecided_first_burst_prints_the_span. tests/test_rearm_ngspice.py against ngspice's own measures.

Two minor points of the same round are covered here too. The decision 5 ns after EN rises is measured at the margin amplitude as well, in the project's row enable_decision_time_margin, and enable_clear now clears a decision at the margin amplitude. The burst bench ran at 850 mV at every corner and in the 30 samples on the extracted netlist before any row relied on it, and every run decided both signs (pulse_detector.rst, "The margin amplitude").

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - IBIAS charges the input coupling capacitors for up to 8.7 us after power-up, and a reset before then can be followed by a fire.
     - high
     - EN is held low for 15 us after power-up.
     - The powerup bench (rows powerup_fires, powerup_decision_time_margin).
