Sense checks
============

The sense cell holds the ladder, the main comparator and a reference resistor RREF from VREF to the comparator's INN (net VREFC), with the same MOS decoupling on VFB and on VREFC. Three of our own checks hold it to the sizer's prediction in design/sizing.json. The ladder and kick checks simulate the netlists that ``signoff extract signoff/dldo.toml ladder sense`` writes, and the trip check reads the last ``signoff run``. All three run in ``make check`` after the comparator checks.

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
     - extracted sense, transient at every corner of the specification
     - kick on VFB, its part left across VFB and VREFC, and the time to follow a step of VOUT
     - prediction.sense.kick_bound_mv and follow_bound_ns at every corner, and kick_mv within the trip check's band at tt

A swapped tap moves VH and VL by about 49 mV, and one unit missing from the longest segment (R4) moves the taps by 4.4 to 5.5 mV, so the tolerance catches both. The trip check refuses a report that signoff did not judge, a row that did not pass, a row with fewer samples than it asks, and a values file whose count, least or greatest value disagrees with the row's text.

Both bands have an upper end twice the lower, so a prediction wrong by a factor of 2 moves every passing ratio out. The offset check's band of 0.6 to 1.35 is not reused for the trip sigma. A 40-sample sigma lies within 0.78 to 1.22 of the true one for 95% of seeds, and a prediction twice the true sigma then gives a ratio up to 0.61, inside that band.

Kick bench
----------

VDD is at supply.vin_v, VREF is an ideal source at vref_v, CLK runs at clock.steady_mhz with 100 ps edges, and VOUT is an ideal source. Each corner takes two ngspice runs.

The first run starts with an .op, from which the VOUT that puts VFB at VREF (the ladder's estimate of the trip point) is taken. VOUT then stays at that estimate for five clock edges. The kick is the largest move of VFB over the high phase after each of the third to fifth edges, measured from its value at the edge, and the same is taken for VFB - VREFC. VOUT then steps by 2 mV at each edge from 8 mV below the estimate to 8 mV above and back. The trip point is the mean of the crossings on the way up and on the way down, which cancels the comparator's memory of its last decision and the ladder's lag.

The second run holds VOUT 5 mV below the trip point, steps it to the same distance above follow_lead_ns before a rising edge, and later steps it back down the same time before another edge. The follow time runs from each step until Q (or QB for the downward step) is within 10% of VDD. The run fails if the output was not low before its step.

We measure the kick at the ladder's estimate rather than at the trip point found, so that a cell whose trip point lies outside the search still shows its kick. For a sound cell the two lie within the search step of each other. The time step is held to 0.25 ns because at 1 ns the comparator took a wrong decision against 4 mV of input. Each corner loads the model cards as signoff does, with high resistors and capacitors at ss_cold and low ones at ff_hot. Both decks select KLU, ngspice's sparse solver, which runs the RC-extracted sense cell about three times faster than the default.

Stand-in results
----------------

Until the extracted sense exists, the kick bench is tested on a schematic-level stand-in in tests/cases. It uses the main comparator netlist frozen in tests/fixtures, a ladder of 8, 1, 1 and 35 res_xhigh_po units of W 2.85 um and L 4 um with two dummies, RREF of 7 units, and three nfet_01v8 units of W 6 um and L 6 um on each input (about 0.8 pF). The prediction in tests/cases/sense_checks_sizing.json is ours, with a kick of 40 mV, a kick bound of 80 mV, a lead of 60 ns and a follow bound of 80 ns. The figures below come from ``python -m athwart_sizer checks kick`` on the stand-in, which took 76 s with two ngspice runs at a time.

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
