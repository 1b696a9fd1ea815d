Design review table
===================

We follow every finding about the regulator here to its fix and to the test or run that covers it. The findings come from the architecture's design review (R1 to R22 and what its second round found besides) and from the second review of the plan, whose four cases and rules are given at the end of the table.

Severity is blocking when a row of the specification would fail or a check or run would give a wrong verdict, major when a figure or budget would be wrong with no verdict changed, and minor when only wording or cost is at stake.

A finding marked open names the step of the architecture's order of work (section Order of work) that will cover it. A pending key names the finding's row in signoff/pending.

Design review of the architecture, first round
----------------------------------------------

R1 to R10 are the architecture's design review, first round. R11 and R12 were found while its fixes were applied.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1. At 0.2 mA one coarse unit carries more than the load, and a fine register cleared at EN can only add current, so VOUT parks above the band or the coarse register chatters.
     - blocking
     - The fine register resets to mid-scale with a span of at least one coarse unit each way, a decision that the selected register cannot take shifts the other one, and the sizer refuses a sizing that the loop model shows locking up or chattering.
     - open, step 5 (loop model at three loads and three corners) and step 8 (regulation rows at 0.2 mA)
   * - R2. The ripple formula leaves out the pass array's on-resistance, so the fault fine_unit_x4 cannot fail ripple.
     - blocking
     - Ripple is ``I_fine * r_on * tanh(T_clk / (2 * r_on * C))`` in the sizer and the loop model, and the sizing report prints the ripple of the four-times case. A fault that a sound design cannot catch becomes the listed miss dldo:faults:fine_unit_x4 with its figure.
     - open, step 5 (loop model ripple against a hand calculation) and step 8 (regulation at three loads, fault fine_unit_x4)
   * - R3. Ring currents from a pfet biased by VREF are subthreshold, and the steady clock falls to kHz at ss_cold.
     - blocking
     - Every ring current comes from an nfet_01v8 gated by VREF and is mirrored into the pull-ups. The sizer stops with an error when a rate is out of bounds at some corner.
     - The ring bench (benches/ring.sp) on the RC-extracted ring_clock at tt, ss_cold and ff_hot in ``python -m athwart_sizer checks ring`` (make check), which holds the steady rate under its bound and equation (6) with the stage table's delays against the measured period and duty, and the ring bench at the crossings in ``make crossings`` (doc/crossings.rst). The sizer refuses a ring whose steady rate breaks the quiescent share (tests/test_ring_sizing.py). The steady rate at ss_cold under the start-up estimate's least is the listed miss misses:ring_startup_rate (``make check-ring-startup``).
   * - R4. The boost has no ceiling, so at start-up the ring runs unstarved and the latch and registers lose decisions.
     - blocking
     - The boost pair's tail current caps the clock at a ceiling that the latch and registers meet at ff_hot, and the comparator is sized for that ceiling at ss_cold.
     - The ring bench's ceiling case (VOUT at 0 V, UNDER high) on the extracted ring at three corners, held under the sizer's ceiling_max_mhz and with CLK's high phase over the buffered decision and setup by ``checks ring``, and the decision check ``checks decision`` (make check). Open, step 8 (clock_peak_mhz in every regulation run).
   * - R5. The paper's narrow offset ramp never crosses with one input device at half width, so the run is void and the planted fault is not caught.
     - blocking
     - A wide ramp of about +-250 mV finds the crossing, a slow +-5 mV ramp centred on it measures the offset, and offset_mv is always printed.
     - The ramp search in benches/offset.sp, the fault comparator_half_width in signoff/dldo.toml, and tests/test_offset_bench.py with known offsets of +20 mV and -20 mV (test_raised_input_moves_offset_down, test_lowered_input_moves_offset_up) and one beyond the search range (test_offset_beyond_the_search_prints_its_end). The trip bench (benches/trip.sp) searches the same wide range first and is held by tests/test_trip_bench.py with a search that never crosses. Since the faults moved to the nominal rows, comparator_half_width fails offset_nominal at tt, ss_cold and ff_hot.
   * - R6. The CI time left out the fault runs and came to about twice the 60-minute limit on 2 cores.
     - major
     - The CI budget counts every run with a ceiling each, faults point at their cheapest rows, the register count stays near 40 bits, and the window comparators' free-running rate is capped.
     - The runs of doc/ci_budget.rst: .ci/run on a clean clone of 2b6703b pinned to two cores took 21.2 minutes with every fault on its cheapest row. Open, step 8 (a whole-block run and a whole ``signoff run`` timed on 2 cores).
   * - R7. The accuracy budget cannot close with the comparator at its 4 mV limit, a narrow-body ladder and half the ripple on top.
     - blocking
     - The sizer enforces a share for the comparator sigma, the ladder sigma at VOUT, half the light-load ripple and the systematic error, and stops with an error when one cannot be met.
     - Comparator share: the sizer's 2 mV sigma share in design/sizing_report.md, the rows comparator_offset_sigma and comparator_offset_spread with 40 samples, and ``python -m athwart_sizer checks offset`` (make check). Ladder share: the sizer holds the ladder's sigma at VOUT to 1 mV (sizing report, section Ladder) and tests/test_sense_sizing.py (test_ladder_sigma_by_hand, test_unit_meets_both_shares_just_past_the_step_below). vout_accuracy_mc holds with 40 samples on the extracted sense cell in ``signoff run signoff/dldo.toml``, and ``python -m athwart_sizer checks trip`` holds the measured trip sigma against the predicted one (make check).
   * - R8. A fault entry whose row is still pending cannot pass the faults check, and neither can a pending row under which nothing fails.
     - blocking
     - Each fault entry lands in the change in which its row first passes on the clean copy, and signoff/pending lists a row only while something fails under it.
     - comparator_half_width landed with comparator_offset_spread, and ladder_short_lvs and ladder_short_accuracy with the ladder, sense and vout_accuracy_mc. The two accuracy faults now fail the project's nominal rows offset_nominal and trip_nominal at three corners (signoff/dldo.toml). fine_unit_x4 and ring_stage_open are open in signoff/pending, at step 8.
   * - R9. A short across one ladder unit moves VOUT by a few millivolts and LVS merges series resistors, so neither row fails.
     - blocking
     - The fault shorts the whole top segment (VOUT to VH) between two tap nets.
     - tests/faults/ladder_short_lvs.patch and ladder_short_accuracy.patch, caught by the faults check of ``signoff run signoff/dldo.toml`` (LVS of ladder and sense, and the trip row).
   * - R10. With a ring stage open the clock stops and VOUT never enters the band, so the start-up run is void and the fault is not caught.
     - blocking
     - Windows are placed by time, startup_us prints the simulated time when VOUT never settles, and the fault cuts a stage's starved supply branch so no gate floats.
     - open, step 8 (fault ring_stage_open)
   * - R11. The mid-scale reset of R1 would leave half the fine units on in power-down.
     - blocking
     - EN forces every pass gate off whatever the registers hold, and the fine register loads mid-scale as EN rises.
     - open, step 7 (controller) and step 8 (powerdown bench at every corner)
   * - R12. An ideal constant-current load pulls VOUT below ground before start-up, so the start-up figures would describe the bench.
     - major
     - The regulation bench's load is iload times min(1, VOUT/1.1 V). The step bench applies its step after start-up with a plain current source.
     - open, step 8 (regulation bench at 2 mA)

Design review of the architecture, second round
-----------------------------------------------

R13 to R17 and the two further items are the second round of the architecture's design review, the comparator against its neighbours.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R13. Kickback from the input pair through a high-resistance ladder tap moves INP by hundreds of millivolts and Q sticks. The offset bench's ideal sources cannot see it.
     - blocking
     - Inside sense VREF reaches the comparator through a resistor equal to the VFB tap's Thevenin resistance, and both inputs carry the same MOS decoupling, so the kick is common-mode to first order.
     - vout_accuracy_mc on the extracted sense cell with the trip bench on the real ladder and decoupling (``signoff run signoff/dldo.toml``), and ``python -m athwart_sizer checks kick`` at tt, ss_cold and ff_hot (make check), which holds kick_mv against the sizer's bound and, at tt, its prediction.
   * - R14. Decoupling large enough to hold an uncompensated kick adds a slow pole at the taps, and the light-load loop swings far beyond its ripple and never settles.
     - blocking
     - The sizer bounds each input's time constant to a quarter of the fastest steady period, cuts the kick at its source where matched RC cannot meet both bounds, and the loop model carries the taps' time constant.
     - The sizer's bound at every corner (tests/test_sense_sizing.py: test_time_constant_within_a_quarter_of_the_steady_period_at_every_corner, test_one_more_decoupling_unit_breaks_the_time_constant) and follow_ns from ``python -m athwart_sizer checks kick`` on the extracted sense cell (make check). Open, step 5 (the loop model's light-load cases and the reduced transistor-level loop at 0.2 mA and ff_hot).
   * - R15. Q is slow, over half the placeholder high phases, and slower still into about 40 register select pins.
     - blocking
     - Every delay is taken to Q and QB within 10% of the rails through the buffer and load named in the sizing file, and the ring's high phase is set from that figure plus the register's setup simulated at 1.2 V.
     - The delay check to Q and QB within 10% of their rails at five corners (the repairs below). design/decision.csv holds the extracted comparator's decision through sky130_fd_sc_hd__buf_8 into 40 mux2_1 S pins and 120 fF, and the dfrtn_1 setup at 1.2 V, both named in the sizing file (doc/decision.rst). ``checks decision`` re-measures them and holds them under CLK's high phase at the ceiling, and ``checks ring`` holds the extracted ring's high phase over them (make check). The extracted delay against the sizer's own prediction stays the listed miss misses:comparator_delay_extracted (doc/comparator.rst, Results).
   * - R16. The trip point moves towards the last decision, and a one-sided ramp hides this dead band.
     - major
     - The trip bench approaches the trip from both sides and prints the farther point.
     - benches/trip.sp from athwart_sizer/templates/bench_trip_search.sp.j2, whose bisection keeps the two approaches apart by the last decision, and tests/test_trip_bench.py (the farther point with unequal approaches in both orders, and known shifts of +15 and -15 mV measured back within 1 mV).
   * - R17. A check of equation (6) on a ring of identical stages cannot see swapped pull-up and pull-down currents.
     - blocking
     - The check measures the rising and falling stage delays at an inner node in cases with unequal currents in both orders.
     - ``checks ring`` reads t_pu and t_pd at N5 to N6 of the extracted ring, which is sized with unequal currents (the pull-up the slower edge), and holds each within 0.8 to 1.25 of its prediction and nearer its own prediction than the other one's. tests/test_ring_checks.py runs the same measurement on two schematic rings with ideal currents, the pull-up twice the pull-down and the reverse, and shows that a swapped prediction fails on the stage delays alone.
   * - Also found. A sub-1 V specification was sized without error although the comparator made no decision at any corner, because the sizer's tables were taken at 1.2 V only.
     - blocking
     - Characterise wherever the reader accepts a value, and refuse a comparator that cannot decide.
     - The repairs below (the drive table at the specification's supply and common mode, and the refusal of a VIN, VREF or ceiling that the sized comparator cannot meet).
   * - Also found. The delay and supply checks passed a factor of 1.6 to 1.85 inside a 0.5 to 2 band, and the offset check passed a report marked ERROR.
     - blocking
     - Bands that exclude a factor of 2 across the 40-sample spread, and an offset check that reads the verdict.
     - The repairs below (the bands, the sizer's mended estimates and the offset check's reading of the report).

Design review of the architecture, third round
----------------------------------------------

R18 to R22 are the third round of the architecture's design review, the drawn cells against the loop and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R18. A regulation bench of about 5 us against the 5 us start-up limit prints about 5 us for a start-up that never settles, and a step after a slow start-up leaves about 9 us against the 10 us recovery row, so neither bench can fail its row.
     - blocking
     - Each bench is longer than its limit (regulation about 8 us with two mode-1 cycles of the slow corner after the 5 us limit, step about 17 us), a crossing that never happens prints a time past the limit, and the CI budget is priced at these lengths.
     - open, step 8 (the regulation and step benches, with a test of a run that never settles). Pending key misses:void_recovery_passes. The budget lines at these lengths are in doc/ci_budget.rst.
   * - R19. At 2 mA and ss_cold the last coarse step can leave VOUT near the lower window edge, and the fine loop then walks into the 20 mV band at the steady clock, so start-up takes 5.6 to 7.4 us.
     - blocking
     - The loop model counts the walk from each window edge into the band, and the clock plan chooses a lever for the hand-over other than the whole ring's rate.
     - open, step 5 (the loop model's start-up case at 2 mA, ss_cold and the ring 3 sigma slow) and step 6 (clock plan). The present ring's shortfall is the listed miss misses:ring_startup_rate.
   * - R20. The CI budget came to at least 145 core-minutes once the trip samples with both window comparators, the ring_stage_open runs and the longer benches of R18 were priced, over 60 minutes on 2 cores.
     - blocking
     - The window edges get a nominal bench of their own, ring_stage_open fails a start-up row at one load, a reserve line covers setup, the present parts are held to 22 minutes on 2 cores, and every whole-block line is priced from a measured extracted run.
     - doc/ci_budget.rst, from .ci/run on a clean clone of 2b6703b pinned to two cores (21.2 minutes, exit 0) and from the run on eight cores named there. The faults now fail offset_nominal and trip_nominal (3 runs each instead of 40), the trip sample takes about 12 decisions instead of 48, the offset sample 3 s instead of 11, and the tests run in two parallel workers. Open for the whole-block lines, step 5 (a reduced transistor-level loop timed) and step 8 (an extracted regulation run and a whole ``signoff run`` timed on 2 cores).
   * - R21. In mode 1 the tap decoupling's lag cuts the swing that the comparator sees at 0.2 mA and ff_hot to about 1 mV each side (0.5 mV with the ring 3 sigma fast), against a dead band of 0.2 to 1.0 mV, so the cycle can fall to mode 2 and double the ripple.
     - blocking
     - The lag is booked as lost swing, the loop model carries each corner's measured dead band, and a model case at 0.2 mA, ff_hot and the 3-sigma-fast ring must show the swing at the comparator above the dead band with margin.
     - open, step 5 (the loop model's light-load case, and a trip bench case with a ripple at half the clock rate locked to it as the second opinion).
   * - R22. With the measured trip (3.55 mV sigma, -2.18 mV mean) and 5 mV for half the light-load ripple, the accuracy sum is 17.8 mV of the 20 mV row, and no CI row sees that sum.
     - major
     - The sizer gives every matched element of the sense path a share, predicts the trip sigma from all of them, and prints the accuracy sum from the last sign-off's mean and sigma beside the prediction. The clock plan returns the comparator to its 2 mV share.
     - open, step 6 (clock plan) for the comparator's share, with ``checks trip`` held against the fuller prediction. The comparator's part is the listed miss misses:comparator_sigma_share_extracted.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A borrow turns every pass device off.
     - blocking
     - The controller's preset rule, below.
     - open, step 7 (controller), with the slow downward load ramp in the loop model of step 5 and the regulation benches of step 8. Pending key misses:borrow_all_off.
   * - The light-load excursion is larger than the accuracy budget allows.
     - blocking
     - The sizer's excursion budget, below.
     - open, step 5 (loop model and fine unit sizing). Pending key misses:light_load_excursion.
   * - A recovery time is printed for a regulator that never recovers.
     - blocking
     - The benches' rule, below.
     - open, step 8 (regulation and step benches). Pending key misses:void_recovery_passes. The offset bench's end-of-search figure is held by test_offset_beyond_the_search_prints_its_end in tests/test_offset_bench.py.
   * - The CI time leaves out the runs before extraction.
     - major
     - The whole-block step's budget rule, below.
     - open, step 8 (CI timed on 2 cores). Pending key misses:ci_budget_two_views.

These cases were found by reading the architecture and the specification. None of them could be simulated yet, because the cells they concern (arrays, controller, regulation and step benches) are not drawn. Each held when checked by hand against the plan's own figures, so each is carried as a rule for the part that will meet it and as a row in signoff/pending until that part and its case exist.

Borrow that turns every pass device off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot with a 290 uA coarse unit and a 24 uA fine unit, a load that falls slowly from 0.5 mA to 0.27 mA drives the fine register to zero with VOUT still above the trip point. The next down decision goes to the coarse register, which drops its last unit, so no pass device conducts. VOUT leaves the window in about 14 ns, MOD rises, the coarse unit comes back, and the cycle repeats with the fine register still near zero.

The controller's preset rule is that when six or fewer coarse units are on, a carry or borrow presets the fine register to mid-scale on the same edge. The loop model and the regulation benches get a slow downward load ramp.

Light-load excursion larger than the budget allows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 0.2 mA and ff_hot one fine step moves VOUT by about 12 mV with a 50 ns time constant against a 125 ns clock. The comparator samples half a period after each shift, before VOUT has settled, so a trip point 4 mV above the midpoint of two fine levels gives the code sequence k, k+1, k+2, k+1 and an excursion from -9 to +13 mV. The accuracy budget counts 5 mV for half the ripple, so the true sum is about 24 mV against the 20 mV limit. Neither row sees it, because the regulation row has no mismatch and the trip row has no ripple.

The sizer's excursion budget takes the worst excursion over all trip positions from the loop model, and the sizer reduces the fine unit or the offset shares until the sum is below the limit.

Recovery time printed for a regulator that never recovers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A step run of about 14 us with start-up taking up to 5 us leaves 9 us after the step. If VOUT never returns to the window, the bench prints the end of its search, 9 us, which passes the 10 us limit. The regulation bench has the same flaw against the 5 us start-up limit.

The benches' rule is to run at least 11 us past the step and 6 us past EN, and to print a figure above the limit when VOUT is outside its band at the end of the run. The offset bench of this release already prints the end of its search range, which fails both offset rows.

CI time without the runs before extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row is simulated on the extracted netlist, and each row also has an item on the schematic while it is pending. The plan's CI table counts one view only, and its entries add up to 116 core-minutes rather than 110, which is already 58 minutes on 2 cores before installs and builds.

The whole-block step's budget rule is to budget both views, lower each run's ceiling to fit, and time a whole-block schematic run before the arrays are drawn. This release records its own CI time in the closing note of its issue.

In this release's sign-off run (``signoff run signoff/dldo.toml``), a row whose cell has a layout was simulated on the extracted netlist only, in one set of runs that both offset rows share. The schematic view therefore costs CI time only where the project adds runs of its own, such as the nominal schematic runs of ``make check``.

Review repairs of the main comparator release
---------------------------------------------

A review of the main comparator release, run as a new user would run the tool and with bad inputs, found these cases. Each was mended at its cause with a test that fails before the mend.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - The delay and supply checks passed a prediction off by a factor of 2 (band 0.5 to 2), their band tests took their limits from the constants under test, and the offset band of 0.5 to 1.5 let a doubled prediction pass for about 6% of 40-sample draws.
     - blocking
     - Bands on simulated over predicted of 0.75 to 1.3 (delay) and 0.75 to 1.45 (supply), and 0.6 to 1.35 on measured over predicted sigma, each under a factor of 2 wide or, for the sigma, chosen across the 40-sample spread. The sizer's delay now takes MT1 in triode at the tail voltage, the charge the tail gives up before the pair conducts and the set-reset latch, and its supply charge the crowbar through MP3 and MP4 and the latch's switching. The offset and the delay share one bias point of the input pair.
     - tests/test_checks.py: test_delay_ratio_band, test_supply_ratio_band and test_offset_band_limits on fixed numbers just inside and outside, test_delay_band_catches_a_factor_of_two, test_supply_band_catches_a_factor_of_two and test_offset_band_catches_a_factor_of_two_over_the_sample_spread. tests/test_sizing.py: test_triode_current_follows_the_square_law_up_to_saturation, test_tail_point_carries_the_pair_current_at_vref, test_delay_adds_the_set_reset_latch. Runs: ``make check`` (doc/comparator.rst, Results).
   * - The supply check's test would pass ten times the simulated current.
     - blocking
     - The supply check's own deck and parser run on a stand-in inverter that charges 1 pF, against the charge per cycle times the clock.
     - tests/test_checks.py: test_supply_check_measures_the_charge_per_cycle_times_the_clock, with tests/cases/checks_supply_inverter.spice.
   * - The delay check measured to OUTP or OUTN, but the registers read Q, and QB was still short of its rail at the end of a 70 MHz high phase after extraction.
     - blocking
     - The delay runs to the later of Q and QB within 10% of its rail, fails when either never gets there within the cycle, and runs at sf and fs 27 C on the tt ceiling clock as well as at the three corners. The sizer adds the set-reset latch.
     - tests/test_checks.py: test_delay_takes_the_later_of_q_and_qb_in_either_order, test_delay_picks_the_greatest_cycle_in_either_order, test_delay_output_short_of_its_level_fails, test_delay_crossing_in_a_later_cycle_fails, test_delay_corners_add_the_skews_at_the_tt_clock. Runs: ``make check`` and ``make check-extracted-delay``. The extracted delay is the listed miss misses:comparator_delay_extracted.
   * - The offset check passed a report whose verdict was ERROR, a row whose status was fail, a row whose text disagreed with its figure, and gave a traceback on a binary report.
     - blocking
     - The check reads the verdict, the row's status and its text, and refuses a file that is not text in one line.
     - tests/test_checks.py: test_offset_bad_report_fails_naming_the_problem with tests/cases/checks_report_verdict_error.json, checks_report_no_verdict.json, checks_report_row_failed.json, checks_report_text_disagrees.json and checks_report_binary.json, and test_offset_text_must_round_to_the_figure.
   * - The corners' process and temperature in the specification changed nothing, because the tables are looked up by corner name.
     - blocking
     - The sizer refuses a corner whose process or temperature differs from the tables' rows of that name, or that has none, naming the field.
     - tests/test_sizing.py: test_sizer_refusal_names_the_field (spec_corner_process_sf, spec_corner_150c, spec_corner_no_rows), test_corner_temperature_just_off_the_table, test_corner_with_two_processes_is_refused.
   * - A VOUT that put VREF below the pair's threshold was sized with the overdrive of VREF 0.88 V and a negative channel charge.
     - blocking
     - The pair's gate voltage comes from the tables at the actual VREF and its threshold at its own source-body voltage. The sizer refuses a VREF at which the pair cannot hold 50 mV of overdrive with the tail node 0.1 V above ground at ss_cold, naming supply.vout_v or ladder.tap_ratio.
     - tests/test_sizing.py: test_sizer_refusal_names_the_field (spec_vout_0p3, spec_tap_ratio_low, spec_vref_tail_headroom), test_strong_inversion_floor_edges, test_pair_bias_rule_edges, test_overdrive_follows_vref, test_low_vref_is_not_blamed_on_the_clock.
   * - The tables held the tail current and the pair's threshold at 1.2 V and zero source-body voltage only, so a sub-1 V specification was sized although its comparator made no decision.
     - blocking
     - The drive table holds the full-on currents at 1.1, 1.2 and 1.3 V, the pair's bias at common modes from 0.7 to 1.0 V and thresholds at source-body voltages up to 0.6 V. The sizer refuses a VIN or VREF outside them, naming the field and the range, and a ceiling that no tail meets is blamed on that corner's clock.
     - tests/test_sizing.py: test_supply_range, test_common_mode_ceiling, test_tail_current_follows_vin, test_sizer_refusal_names_the_field (spec_vin_below_tables, spec_vin_above_tables, spec_vref_above_tables, spec_clock_ceiling_high). tests/test_characterise.py: test_new_drive_rows_agree_with_a_plain_deck.
   * - Nothing tied a sizing to its specification, and the spec step printed usage only.
     - major
     - The sizing file records its specification's path and sha256, benches and both simulated checks refuse a sizing written from another specification, make passes SPEC to every step that takes one, and ``python -m athwart_sizer spec FILE`` prints every field it read.
     - tests/test_files.py: test_steps_refuse_a_sizing_of_another_specification, test_make_passes_the_specification_to_every_step_that_takes_one, test_spec_step_prints_every_field. tests/test_sizing.py: test_sizing_file_records_its_specification.
   * - VIN 120 V was blamed on the clock ceiling, a corner named "tt " gave a table miss, absurd values were accepted and a byte-order mark gave a TOML error.
     - major
     - Every number of the specification has a stated range, corner names a pattern, and a byte-order mark is refused by name.
     - tests/test_spec.py: test_every_number_has_a_range, test_range_just_inside_is_accepted, test_range_just_outside_is_refused, test_corner_name_pattern_refuses, test_byte_order_mark_is_refused_by_name, test_integer_too_large_for_a_float.
   * - The benches step with a bad specification, the offset check with a binary report and the layout step with a truncated device GDS stopped with a traceback.
     - minor
     - Each gives one line that names the field or the file, and a non-zero status.
     - tests/test_sizing.py: test_benches_refuse_a_bad_specification, test_benches_command_gives_one_line. tests/test_checks.py: test_offset_bad_report_fails_naming_the_problem (binary case). tests/test_layout.py: test_truncated_device_gds_fails_in_one_line.
   * - Two sizes at once could leave a sizing file and a report of different runs, a kill between the writes left a mixed pair, views --commit copied in place, and a devices run with a bad kit deleted the old device GDS first.
     - major
     - One lock for the size step, a report that names the sha256 of the sizing file it describes, which every reader checks, commits through a temporary file and a rename, .partial files ignored, and the kit checked before any file is removed.
     - tests/test_sizing.py: test_two_sizes_at_once_leave_a_whole_pair, test_size_killed_between_the_writes_is_refused_until_the_next, test_partial_and_lock_files_are_ignored_by_git. tests/test_views.py: test_failed_commit_keeps_the_committed_view. tests/test_files.py: test_failed_benches_commit_keeps_the_old_deck. tests/test_layout.py: test_devices_with_a_bad_kit_keep_the_old_gds.
   * - Documentation lay in two folders, and the comparator note gave its extracted delay twice.
     - minor
     - doc/ holds every note, this table folds in the first review's table, and each figure is given once.
     - The tree itself: doc/comparator.rst, doc/kit_tables.rst and this table.
   * - Paths resolved against the working folder in some modules and the package in others, the model library path was set twice, and the fault generator held its own grid.
     - minor
     - athwart_sizer/paths.py holds every default path, relative to the project root, and athwart_sizer/technology.py the model names, layers, grid, minimum sizes and the kit's files. placement.py, layout.py and the checks (then checks.py, now the package athwart_sizer/checks/) have whole-word names and label docstrings.
     - The whole test suite, committed views rebuilt byte-equal by ``make views`` and ``make commit-views``, and device and cell GDS compared byte for byte before and after the renames.

Ladder and trip point
---------------------

These cases were found while the ladder and the sense cell were sized, drawn and signed off.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - RREF of whole units misses the VFB tap's Thevenin resistance, and each edge's charge then leaves an average difference across the inputs.
     - major
     - The sizer prefers unit counts whose Thevenin resistance is a whole number of units (9, 1, 1 and 39 give exactly 8), and counts the average difference in the kick left. Where no such ladder exists it refuses the specification by the kick's share, as at VIN 1.1 V, because neutralising capacitors are not built.
     - tests/test_sense_sizing.py: test_counts_give_the_tap_ratio_and_a_whole_unit_thevenin_resistance, test_fewer_units_win_when_no_ladder_has_a_whole_unit_thevenin_resistance, test_kick_over_its_share_is_refused_by_name. tests/test_sizing.py: test_supply_range.
   * - With an even count RREF's two ends lie on one side of its row, and the first sense layout shorted VREFC to a VSS strap of the comparator.
     - blocking
     - The floorplan finds each end on its own side and mirrors the row so that VREFC leaves on the right, clear of the comparator's straps.
     - LVS of sense in ``signoff run signoff/dldo.toml``.
   * - The decoupling block with 9 units of W 6 um and L 2 um left one unit tied to VSS only through the substrate, and LVS failed.
     - major
     - The sizer takes the fewest and largest units within 5% of the most capacitance (3 units of W 6 um and L 6 um).
     - Open. The block itself is not mended for short units, and no test case holds it. A trial sizing with 5 units of W 6 um and L 4 um failed LVS in the same way (``signoff run signoff/dldo.toml --only drawn``).
   * - A trip sample on the RC-extracted sense cell takes about 32 core-seconds with KLU (108 without), over the 15 core-seconds that the CI budget allows.
     - major
     - KLU in the trip and kick decks, then a trip search that bisects both approaches in one transient (about 12 decisions a sample instead of 48, doc/trip_bench.rst), and the fault ladder_short_accuracy on the nominal row trip_nominal (3 runs instead of 40).
     - The 40 samples of ``signoff run signoff/dldo.toml`` took 13.9 s a sample on average (greatest 19.6 s, wall time of one ngspice thread each) in CI on a clean clone of 0015451 pinned to two cores, with other simulations on the same cores. In CI pinned to two cores at 2b6703b, with the machine otherwise nearly idle (load average about 2.3), the mean was 15.2 s (greatest 20.8 s), so the row misses:trip_sample_budget stands in signoff/pending with that figure.
   * - ngspice 45 applies no temperature coefficient to the res_xhigh_po body, so ss_cold and ff_hot differ from tt in the ladder only by the resistor corner.
     - minor
     - None in the design. The ladder's tap ratio does not depend on it, but the ladder current and the inputs' time constants at -40 C would be about 16% higher on silicon.
     - The kit tables note (resistor table).


Ring clock
----------

These cases were found while the ring clock was sized, drawn and checked.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - The pfet_01v8 mirror needs about 1 V of gate drive at ss -40 C, and a long pfet cannot carry the reference current from 1.2 V. A starving pfet wider than its inverter also shares its charge onto the output and leaves the edge unstarved.
     - blocking
     - The pull-ups and PB use short pfets of W 0.5 um, the inverters carry the node's capacitance, and every current is a whole number of VREF-gated nfet units.
     - kit/ring_stage.csv with its PB and NB voltages (doc/kit_tables.rst), the extracted ring's stage delays in ``checks ring``.
   * - The boost adds pull-up current only, so the ceiling is reached where the pull-up mirror runs out of gate drive at ss_cold, with 8 tail units.
     - major
     - The sizer stops adding tail units where the stage table refuses the pull-up current at some corner, and reports the ceiling that results.
     - tests/test_ring_sizing.py and the sizing report, section Ring clock.
   * - The stage table has no wiring. On the drawn floorplan about 8 fF of wiring on each node stretched both edges, and the extracted ring ran at about half the first prediction.
     - blocking
     - The sizer stretches each stage delay by the wiring's share of the node capacitance. Equation (6) with the stretched delays holds the extracted steady period within 1.07 to 1.15.
     - ``checks ring`` (make check), tests/test_ring_sizing.py: test_wiring_stretches_both_edges_by_the_node_share.
   * - With the wiring, the steady rate at ss_cold (2.69 MHz extracted) is under the 3.48 MHz at which the first start-up estimate meets 5 us, and no ring of this unit stage is both faster and inside the ring's quiescent share.
     - major
     - None yet. The next stage has less capacitance per node with a longer current unit, and the loop model replaces the first estimate.
     - Listed as misses:ring_startup_rate (``make check-ring-startup``).
   * - The ring's ceiling is predicted about 1.5 times faster than the extracted ring runs, while the steady rate is predicted within 15%.
     - minor
     - None. The ceiling only has to stay under its bound, and the high phase is longer than predicted, the safe side for the comparator.
     - ``checks ring`` (the ceiling under ceiling_max_mhz, the high phase over decision and setup), doc/ring_clock.rst.
   * - At the ceiling the taps, whose time constant is bounded against a quarter of the steady period, follow a step of VOUT only at the second rising edge.
     - major
     - The follow time at the ceiling is held against the sizer's own follow bound in nanoseconds, as at the steady rate, and the loop model carries the taps' time constant (R14).
     - ``checks ceiling`` (make check), doc/sense_checks.rst.
   * - With EN low the boost pairs still conduct from VDD into PB, so the disabled ring draws supply current until VOUT has discharged.
     - minor
     - None. doc/ring_clock.rst (Design) says so.
     - None. No ring case holds EN low with the taps up.
