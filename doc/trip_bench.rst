Trip bench
==========

The trip bench finds the VOUT at which sense changes its decision, with the real ladder, reference resistor and decoupling in front of the main comparator, so kickback is part of the figure. It approaches the trip once with VOUT rising and once with VOUT falling, because the comparator's trip moves towards its last decision, and reports the approach that lies farther from the nominal VOUT. The benches step writes it to build/benches/trip.sp from athwart_sizer/templates/bench_trip.sp.j2 whenever the sizing file holds a sense cell, and refuses a sizing file without a top-level vref_v, naming that field.

Stimulus
--------

.. list-table::
   :header-rows: 1

   * - Source
     - Node
     - Value
   * - VDD
     - VDD
     - {vdd}, set by signoff at each corner
   * - VCLK
     - CLK
     - pulse at clock.steady_mhz of the specification, first rising edge a quarter period after the start
   * - VREF
     - VREF
     - vref_v of the sizing file
   * - VOUT
     - VOUT
     - a staircase about supply.vout_v that moves once per cycle, a quarter period after each rising edge
   * - XDUT
     - VDD VSS CLK VOUT VREF Q QB
     - the sense cell

Each level of VOUT therefore stands for three quarters of a period before the next decision, about four time constants of the reference and tap networks.

Search
------

We run four passes in one deck. Each pass is a staircase started by alterparam and reset, so a mismatch sample keeps its devices from pass to pass. A pass centres on the estimate of the pass named in the table.

.. list-table::
   :header-rows: 1

   * - Pass
     - Centred on
     - VOUT
     - Span at VOUT
     - Decisions
     - Step at VOUT
     - reltol
   * - wide
     - 1.1 V
     - rising
     - +-250 mV
     - 14
     - 38.5 mV
     - 1e-3
   * - middle
     - wide
     - rising
     - +-26 mV
     - 11
     - 5.2 mV
     - 1e-4
   * - below
     - middle
     - rising
     - +-3.1 mV
     - 14
     - 0.48 mV
     - 1e-4
   * - above
     - below
     - falling
     - +-2.0 mV
     - 9
     - 0.50 mV
     - 1e-4

The resolution of both printed trips is therefore half a millivolt at VOUT. The falling pass centres on the trip from below rather than on the middle pass, since the two approaches differ only by the comparator's memory of its last decision, and this saves decisions.

A decision is read in the last 2% of the high phase, where the registers take it. A rising pass looks for the first cycle with Q above 90% and QB below 10% of VDD, and a falling pass for the reverse. The trip is taken halfway between that level and the one before. A pass that never sees the decision it seeks prints the end of its range, and one whose first decision already has it prints its start, so a void run still prints every figure.

The bench prints trip_below_mv and trip_above_mv, each the trip minus supply.vout_v in millivolts at VOUT, and vout_error_mv, the one of the two with the greater magnitude (the trip from below on a tie).

Integration
-----------

The accuracy of the decision depends on the integration settings far more than on the time step alone. On the schematic stand-in at tt with nominal devices we compared the fine passes against a run with reltol 1e-5 and a 0.125 ns step limit.

.. list-table::
   :header-rows: 1

   * - Settings
     - Error of the trip at VOUT
   * - trapezoidal, default reltol, 10 ns step limit
     - 18 mV
   * - gear, reltol 3e-4, 25 ns step limit
     - decisions wrong up to 4 mV from the trip
   * - gear, reltol 1e-4, 25 ns step limit
     - none within the 0.5 mV step

The deck therefore integrates by gear with a step limit of a fifth of a period, runs the wide pass at the default reltol because it only brackets the trip, and sets reltol to 1e-4 for the three passes that place the figure. The middle span leaves 6.8 mV beyond half the wide step for the wide pass's own error. We saw 2.5 mV of it at the deck's settings and 6.4 mV with a 10 ns step limit.

Results
-------

We ran the deck with ngspice 45 in batch mode, one thread, one folder per run, with the corner headers that signoff writes and nominal devices. The cell was the schematic stand-in of tests/cases, which follows the sizing interface with kit res_xhigh_po units, nfet_01v8 decoupling and the committed main_comparator netlist. To estimate the extracted cell, we also ran it with the main comparator extracted by ``signoff extract`` in place of the schematic one, while the ladder stayed at schematic level because it has no layout yet.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Corner
     - trip_below_mv
     - trip_above_mv
     - Core-seconds per sample
   * - schematic
     - tt
     - -0.22
     - -0.47
     - 14.5
   * - schematic
     - ss_cold
     - -0.22
     - -0.47
     - 14.5
   * - extracted, R and C
     - tt
     - -1.17
     - -0.92
     - 20.5
   * - extracted, R and C
     - ss_cold
     - -0.69
     - -0.94
     - 22.1
   * - extracted, C only
     - tt
     - -1.17
     - -0.92
     - 13.0
   * - extracted, C only
     - ss_cold
     - -0.69
     - -0.94
     - 14.3

The schematic trips agree at both corners to within the fine step. About 4 s of each sample is loading of the kit models. With the comparator's wiring resistance a sample exceeds the 15 core-seconds that the CI budget gives it, and the time goes mostly to the kit's res_xhigh_po model, whose body resistance is a voltage-dependent expression evaluated for all 55 units at every iteration. With plain resistors in their place the analysis ran eight times faster.

On the RC-extracted sense cell of this release one sample took 108 core-seconds with the default solver and 32.5 with KLU (the same run of ``signoff sim signoff/dldo.toml trip --corner tt`` repeated by hand with ngspice in its folder, the same figure of -4.758 mV both ways), and the deck now selects KLU. That is still over the budget, which signoff/pending lists as misses:trip_sample_budget.

On the same stand-in a source of +15 mV in series with the cell's VOUT moved both trips by -15.2 and -14.7 mV, and one of -15 mV by +15.1 mV each. A two-sample mismatch run through ``signoff sim --schematic`` at tt, with trip and sense added to a configuration that was not committed, read both samples and took about 14.3 core-seconds each.

Tests
-----

tests/test_trip_bench.py renders the bench from tests/cases/trip_sizing.json. It checks the shifts above on the schematic stand-in, the choice of the farther approach on a behavioural sense whose trips from below and from above are set apart in both orders and on both sides of the nominal VOUT, the range ends when nothing crosses, the refusal of a sizing file without a usable vref_v, and a test helper that fails on a log without every figure or on a failed run. The tests will switch to the built sense netlist once the views step writes it.

Open
----

The falling pass covers 2 mV either side of the trip from below. A comparator whose two approaches lie further apart would print the end of that range, which understates a farther trip from above. We have not run the bench on an extracted sense, at ff_hot on the extracted comparator, or with more than two mismatch samples.
