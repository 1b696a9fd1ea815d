Sense checks
============

The sense cell holds the ladder, the main comparator and a reference resistor RREF from VREF to the comparator's INN (net VREFC), with the same MOS decoupling on VFB and on VREFC. Four of our own checks hold it to the sizer's prediction in design/sizing.json. The ladder, kick and ceiling checks simulate the netlists that ``signoff extract signoff/dldo.toml ladder sense`` writes, and the trip check reads the last ``signoff run``. The kick and ceiling checks also read the nominal trip runs of that sign-off run at each corner, so that no check simulates the trip at the steady rate again. All four run in ``make check`` after the comparator checks, and ``make check`` needs a finished ``signoff run signoff/dldo.toml`` (``--only spec`` is enough for the sense checks).

.. list-table::
   :header-rows: 1

   * - Check
     - Simulates or reads
     - Figure
     - Held against
   * - ladder
     - extracted ladder, .op at supply.vout_v and tt
     - VH, VFB and VL
     - prediction.ladder.taps_v, each within 1 mV
   * - trip
     - report.json and spec/values.csv of the last sign-off run
     - sigma of the 40 samples of row vout_accuracy_mc (trip.vout_error_mv)
     - prediction.trip_sigma_mv, measured over predicted between 0.7 and 1.4
   * - kick
     - extracted sense, the kick and follow decks at every corner of the specification, and signoff's nominal trip run at each corner
     - kick on VFB, its part left across VFB and VREFC, the trip point, and the time to follow a step of VOUT
     - prediction.sense.kick_bound_mv and follow_bound_ns at every corner, kick_mv within the trip check's band at tt, and both trips within 8 mV of the ladder's estimate
   * - ceiling
     - extracted sense, the trip bench with held levels and the kick and follow decks at every corner of the specification, CLK at prediction.ring_clock.ceiling_mhz, and signoff's nominal trip run at each corner
     - move of the trip from the steady rate to the ceiling, kick and VFB - VREFC, and the time to follow a step of VOUT
     - accuracy.systematic_mv of the specification, prediction.sense.kick_bound_mv, and prediction.sense.follow_bound_ns

A swapped tap moves VH and VL by about 49 mV, and one unit missing from the longest segment (R4) moves the taps by 4.4 to 5.5 mV, so the tolerance catches both. The trip check refuses a report that signoff did not judge, a row that did not pass, a row with fewer samples than it asks, and a values file whose count, least or greatest value disagrees with the row's text.

Both bands have an upper end twice the lower, so a prediction wrong by a factor of 2 moves every passing ratio out. The offset check's band of 0.6 to 1.35 is not reused for the trip sigma. A 40-sample sigma lies within 0.78 to 1.22 of the true one for 95% of seeds, and a prediction twice the true sigma then gives a ratio up to 0.61, inside that band.

Kick bench
----------

VDD is at supply.vin_v, VREF is an ideal source at vref_v, CLK runs at clock.steady_mhz with 100 ps edges, and VOUT is an ideal source. Each corner takes two ngspice runs and reads one sign-off run.

The kick run starts with an .op, from which the VOUT that puts VFB at VREF (the ladder's estimate of the trip point) is taken. VOUT then stays at that estimate. The kick is the largest move of VFB over the high phase after each of the third to fifth edges, measured from its value at the edge, and the same is taken for VFB - VREFC. The run stops at the end of the fifth edge's high phase, since nothing later is read.

The trip point comes from the nominal trip run that ``signoff run signoff/dldo.toml`` leaves at the same corner in build/signoff/dldo/spec/trip/CORNER (run.sp, cells.spice and run.log). It is the mean of trip_below_mv and trip_above_mv, which cancels the comparator's memory of its last decision and the ladder's lag, and their difference is the dead band. Both trips must lie within 8 mV of the ladder's estimate, as the kick deck's own search of 2 mV steps required before, and a run that left a trip undecided (Ceiling check below) leaves the corner without a trip point. The check refuses a run folder that is missing, a deck other than the trip bench that ``python -m athwart_sizer benches`` writes from the specification and vref_v, a run at another corner, with mismatch or at another VDD, a cells.spice whose sense subcircuit differs from the netlist given to the check, a log with an ngspice error, an aborted analysis or a time step too small, and a log whose figures are missing, garbled, printed twice or off the search's grid. Magic numbers the pieces of a labelled net differently from one extraction to the next, so the cells are compared with each piece named as its net. ``--trips`` names another folder of runs, such as the one that ``signoff sim signoff/dldo.toml trip --samples 0 --out DIR`` leaves in DIR/spec/trip. Without ``--out``, signoff sim empties build/signoff/dldo, report.json included.

The follow run holds VOUT 5 mV below the trip point, steps it to the same distance above follow_lead_ns before a rising edge, and later steps it back down the same time before another edge. The follow time runs from each step until Q (or QB for the downward step) is within 10% of VDD. The run fails if the output was not low before its step.

We measure the kick at the ladder's estimate rather than at the trip point, so that a cell whose trip point lies far away still shows its kick. For a sound cell the two lie within 2 mV of each other. The time step is held to 0.25 ns because at 1 ns the comparator took a wrong decision against 4 mV of input. Each corner loads the model cards as signoff does, with high resistors and capacitors at ss_cold and low ones at ff_hot. Both decks select KLU, ngspice's sparse solver, which runs the RC-extracted sense cell about three times faster than the default.

The kick deck searched the trip point itself until this release, VOUT stepping by 2 mV at each edge from 8 mV below the estimate to 8 mV above and back, which took three quarters of the kick run. That search and signoff's trip bench measure the same figure on the same cell at the same corner, and the bench resolves it to 0.25 mV. The table compares the kick check before, in ``make check`` at commit 6faa5b3, with ``python -m athwart_sizer checks kick --spec specs/dldo.toml --netlist build/extracted/sense.spice`` after ``signoff run signoff/dldo.toml --only spec -j 3`` on this release, on the same extracted netlist. The kick and VFB - VREFC agree to the printed digit (41.122 and 2.361 mV at tt, 36.838 and 2.283 mV at ss_cold, 43.875 and 2.306 mV at ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point, search (V)
     - Trip point, signoff (V)
     - Follow up, down, search (ns)
     - Follow up, down, signoff (ns)
   * - tt
     - 1.09721
     - 1.09788
     - 37.75, 37.02
     - 37.32, 37.24
   * - ss_cold
     - 1.09817
     - 1.09825
     - 45.02, 44.16
     - 44.72, 44.42
   * - ff_hot
     - 1.09725
     - 1.09763
     - 36.05, 35.86
     - 35.98, 35.92

The trip points move by at most 0.67 mV, within half the search's own step, and the follow times by at most 0.43 ns against the bound of 93.75 ns. The follow run stops once QB has followed the downward step, since nothing later is read, and gave the same follow times with and without that stop.

Stand-in results
----------------

Until the extracted sense exists, the kick bench is tested on a schematic-level stand-in in tests/cases. It uses the main comparator netlist frozen in tests/fixtures, a ladder of 8, 1, 1 and 35 res_xhigh_po units of W 2.85 um and L 4 um with two dummies, RREF of 7 units, and three nfet_01v8 units of W 6 um and L 6 um on each input (about 0.8 pF). The prediction in tests/cases/sense_checks_sizing.json is ours, with a kick of 40 mV, a kick bound of 80 mV, a lead of 60 ns and a follow bound of 80 ns. The figures below come from ``python -m athwart_sizer checks kick`` on the stand-in while the kick deck still searched the trip point, which took 76 s with two ngspice runs at a time. No sign-off run exists for the stand-in, so tests/test_sense_checks.py now gives the check that trip point, 1.0989 V, in place of signoff's runs, and no trip point for the copy without decoupling on VFB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kick (mV)
     - VFB - VREFC (mV)
     - Trip point (V)
     - Follow up (ns)
     - Follow down (ns)
   * - tt
     - 41.27
     - 0.86
     - 1.0989
     - 62.94
     - 62.94
   * - ss_cold
     - 36.07
     - 0.73
     - 1.0989
     - 63.48
     - 63.47
   * - ff_hot
     - 45.89
     - 1.02
     - 1.0989
     - 62.87
     - 62.88

Two faulty copies run at tt only. Without decoupling on VFB the kick is 120 mV and VFB - VREFC moves by 91 mV, and Q never rises within the search. A run with the search widened to 100 mV each way found no trip point either, so the decision is lost, as the architecture note expects (Sizing flow, Ladder and window). With ten times the decoupling on both inputs the kick falls to 6.2 mV, but VFB cannot follow the step before the next edge and both follow times are 188 ns.

Ceiling check
-------------

During start-up and an undershoot the boost drives the ring up to its ceiling, and the main comparator then decides at that rate. The trip row signs off at the steady rate only. ``python -m athwart_sizer checks ceiling`` therefore reads the trip at the steady rate from signoff's nominal trip run of each corner of the specification, as the kick check does, and runs each corner three times on the extracted sense cell with nominal devices. It reads the ceiling of each corner from prediction.ring_clock.ceiling_mhz of the sizing file. A sizing file without that key fails, naming it.

.. list-table::
   :header-rows: 1

   * - Run
     - Clock
     - Figures
   * - trip, steady, read
     - clock.steady_mhz
     - trip_below_mv, trip_above_mv and vout_error_mv from signoff's run.log in build/signoff/dldo/spec/trip/CORNER, and the decisions the search took
   * - trip, ceiling
     - the ceiling, each level of VOUT held for several cycles
     - the same three figures
   * - kick
     - the ceiling
     - kick on VFB and VFB - VREFC over the high phase, from the kick check's kick deck
   * - follow
     - the ceiling
     - time from a step of VOUT to the new decision on Q and on QB

The steady figures are those of the sign-off run itself, refused as the kick check refuses them. Both rates run the trip search of doc/trip_bench.rst, so the figures lie on the same 0.25 mV grid. The search prints only its three figures, each the midpoint of its bounds, and ngspice logs two stops for each decision. A trip has been found where its bounds lie one grid step apart, so a figure an odd multiple of 0.125 mV from the nominal VOUT. A trip at the end of the range, a figure on the grid itself, or a search that took all 32 decisions, which may have been cut off with wider bounds, leaves the corner undecided, and its row fails. A figure off the half-step grid, an odd count of stops, or more decisions than the search allows is refused as garbled.

At the ceiling one level per decision leaves the taps no time to settle, since the tap time constant is longer than the ceiling period. At tt a staircase run with one level per ceiling cycle put the trip from below at +9.36 mV and left the pass from above at the end of its range, so it measured the ladder's lag. We therefore hold each level of the search for the least count of ceiling cycles that lets it stand at least as long as at the steady rate, three quarters of the steady period before the edge that samples it. A ceiling high phase ends where the search reads each decision, and VOUT steps right after that read, so the sampling edge takes the level that stood. The read that picks the next level comes at 0.48 and the one that moves the bounds at 0.49 of the level's period, both in that last ceiling high phase, and the step at 0.5. At the steady rate the pick comes before the step, a quarter period after the edge, because there the step must leave three quarters of a period to settle. Range, grid, memory, probes, reltol and integration are the search's, rendered from athwart_sizer/templates/bench_trip_search.sp.j2 with the level period and these three times, and the step limit is a fifth of the ceiling period.

We hold the trip to the systematic share of the accuracy budget, because that share covers every move of the trip that mismatch does not, and the trip row only sees the steady rate. The check takes the greatest move between the two rates of the trip from below, of the trip from above and of vout_error_mv, since the farther approach can change sides. A move of 3 mV or more at VOUT fails.

The kick and VFB - VREFC at the ceiling are held under the kick check's bound, prediction.sense.kick_bound_mv. The follow step comes a quarter of the ceiling period before a rising edge. The taps' time constant is bounded by the sizer against a quarter of the steady period (design review R14), so at the ceiling the decision may follow one or two cycles late, which the loop model carries. The follow time is therefore held against the sizer's own bound, prediction.sense.follow_bound_ns, in nanoseconds, the same bound as at the steady rate.

Ceiling results
---------------

We ran ``python -m athwart_sizer checks ceiling --spec specs/dldo.toml --netlist build/extracted/sense.spice`` on the cell that ``signoff extract signoff/dldo.toml sense`` wrote from this release, after ``signoff run signoff/dldo.toml --only spec -j 3``, with the ceilings that the sizer predicts for the ring clock (design/sizing.json). The extracted ring runs slower than that prediction at its ceiling (doc/ring_clock.rst), so the check runs the comparator faster than it will be clocked. Trips are in mV of VOUT from supply.vout_v, and the shift is the greatest move between the two rates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ceiling (MHz)
     - Cycles per level
     - Steady below, above (mV)
     - Ceiling below, above (mV)
     - Shift (mV)
     - Kick (mV)
     - VFB - VREFC (mV)
     - Follow up, down (ns)
     - Follow bound (ns)
   * - tt
     - 18.4
     - 3
     - -2.125, -2.125
     - -1.125, -1.125
     - 1.000
     - 43.53
     - 2.77
     - 73.21, 73.21
     - 93.75
   * - ss_cold
     - 10.4
     - 2
     - -1.625, -1.875
     - -1.375, -1.625
     - 0.250
     - 37.48
     - 2.38
     - 44.96, 45.00
     - 93.75
   * - ff_hot
     - 27.8
     - 4
     - -2.375, -2.375
     - -0.875, -0.875
     - 1.500
     - 47.81
     - 2.96
     - 49.37, 49.38
     - 93.75

The check passes at every corner. The trip moves towards a higher VOUT at the ceiling by up to 1.5 mV (ff_hot), within the 3 mV systematic share, and the kick stays far under its bound.

The staircase gave the trips below in ``make check`` at commit 6faa5b3, on the same extracted netlist and the staircase's own sign-off runs. Each trip of the search lies within 0.271 mV of the staircase's at both rates, inside the staircase's step of 0.48 to 0.5 mV. The follow at ss_cold moved most, since the ceiling trip about which its steps are placed rose by 0.271 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steady below, above (mV)
     - Ceiling below, above (mV)
     - Shift (mV)
     - Kick (mV)
     - Follow up, down (ns)
   * - tt
     - -2.123, -2.373
     - -1.169, -0.919
     - 1.454
     - 43.53
     - 73.20, 73.22
   * - ss_cold
     - -1.646, -1.896
     - -1.646, -1.896
     - 0.000
     - 37.49
     - 52.92, 41.41
   * - ff_hot
     - -2.123, -2.373
     - -0.692, -0.942
     - 1.431
     - 47.82
     - 49.36, 49.38

The kick at the ceiling moved by 0.013 mV at ss_cold and 0.017 mV at ff_hot, since the kick deck no longer carries the search's VOUT source. A first run of the check, with the specification's placeholder ceilings of 50, 29 and 70 MHz before the ring was sized, failed. The trip moved by 2.588 mV at tt, the trip from below was not placed at ss_cold, and the follow time was then held against three quarters of the ceiling period, which the taps cannot meet at those rates.

In that first run, to see the move of the trip without the search, we held VOUT fixed at one offset for 16 cycles in a deck written by hand, not committed, on the same extracted cell, and read Q at the end of each high phase. At tt Q settled low at -1.5 and -0.5 mV and high at +0.5 mV with CLK at 50 MHz, and high at -1.5 mV with CLK at 8 MHz. Q settled low at -3 mV and high at 0 mV at ss_cold with CLK at 29 MHz, and low at -4 mV and high at 0 mV at ff_hot with CLK at 70 MHz. The move at tt therefore comes from the cell and not from the search.

tests/test_sense_ceiling.py covers the count of cycles per level at the placeholder ceilings and just past a step, the search's clock, step and reads with each level held, the search's figures (the farther approach in both orders, a trip at the end of the range, bounds wider than one step in both approaches, every decision taken, and the cases just inside), each bound just past its limit, the greatest move and the greater of kick and VFB - VREFC in both orders, and a missing or garbled prediction, netlist and log. It also covers the reader of signoff's runs on run folders that the tests write. These cover a good run at every corner, the farther approach from below and from above, a run without a crossing, a missing folder, deck, cells file or log, a garbled, missing, repeated or off-grid figure, an odd count of stops, a failed run (an ngspice error, an aborted analysis, a time step too small), a run of another deck, corner, VDD, mismatch setting or cell, and a cell whose net pieces Magic numbered otherwise. Its sizing case adds the placeholder ceilings to the kick check's case. No test simulates the check, because one corner of the extracted cell takes about a core-minute.
