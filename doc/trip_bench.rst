Trip bench
==========

The trip bench finds the VOUT at which sense changes its decision, with the real ladder, reference resistor and decoupling in front of the main comparator, so kickback is part of the figure. The comparator's trip moves towards its last decision, so the bench finds the trip once approached from below and once from above, and reports the approach that lies farther from the nominal VOUT. The benches step writes it to build/benches/trip.sp from athwart_sizer/templates/bench_trip_search.sp.j2 whenever the sizing file holds a sense cell, and refuses a sizing file without a top-level vref_v, naming that field.

The staircase of the previous release, four passes of 48 decisions in all, has been removed with its template. The ceiling check (doc/sense_checks.rst) no longer renders it. It reads the trip at the steady rate from signoff's nominal runs of this search and runs the search with each level held at the ceiling.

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
     - the level that the search picks, a step a quarter period after each rising edge
   * - XDUT
     - VDD VSS CLK VOUT VREF Q QB
     - the sense cell

Each level of VOUT therefore stands for three quarters of a period before the next decision, about four time constants of the reference and tap networks.

Search
------

The bench runs one transient and stops it twice a cycle with ngspice's stop and resume. Every level lies on a grid about supply.vout_v. A decision whose previous decision was low tests the trip from below, and one whose previous decision was high tests the trip from above. Each decision moves the lower or the upper bound of the trip that it tests, and the next level halves the bounds of the trip that the new decision sets up. A decision reads high where Q is above 90% and QB below 10% of VDD, low for the reverse, and any other reading counts as the previous decision.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - range at VOUT
     - +-250 mV about supply.vout_v
   * - grid of levels and bounds
     - 0.25 mV
   * - how far apart the trips from below and from above, and that of the first decision, may lie
     - 2 mV
   * - how far from supply.vout_v a level may probe
     - 4 mV, or twice the nearer bound while both bounds lie on one side
   * - how far from the other trip a level may probe once that trip's bounds are the narrower
     - 0.5 mV
   * - most decisions
     - 32
   * - reltol
     - 1e-4 for every decision
   * - read that picks the next level
     - 0.24 of a period after each rising edge, just before the step
   * - read that moves the bounds
     - in the last 2% of the high phase, where the registers take the decision

The first decision follows none, so it bounds both trips 2 mV beyond its level, and each trip bounds the other within 2 mV. The staircase sought the trip from above within the same 2 mV of the trip from below. Once the trip that the next decision would test is found, the next level goes to that trip's bound on the side that turns the decision, and the decision after it tests the other trip. The search ends when the bounds of both trips lie one grid step apart.

The decision that moves the bounds is read in the registers' window, which comes too late for a new level to settle before the next edge. The search therefore picks each level from the latch just before the step and keeps only the decision that the window reads. Where the two reads differ, the next decision still tests the trip that the window's decision set up, at a level picked for the other trip, which costs decisions but not accuracy. With an echo of both reads added to copies of the decks of the signoff run under Results, the two reads agreed in every decision of the 40 samples at tt. At ss_cold the latch still held the previous decision at the step in 4 of the 17 decisions.

The bench prints trip_below_mv and trip_above_mv, each the midpoint of its two bounds, an offset from supply.vout_v in millivolts at VOUT, and vout_error_mv, the one of the two with the greater magnitude (the trip from below on a tie). The resolution of both trips is therefore 0.25 mV, and each printed trip lies within 0.125 mV of the trip that the decisions saw. A search whose decisions never turn within the range ends with all bounds at that end and prints +250 or -250 mV for every figure. A search cut off at its 32nd decision prints the midpoints of the bounds it has, so a void run still prints every figure.

Integration
-----------

The accuracy of the decision depends on the integration settings far more than on the time step alone. On the schematic stand-in at tt with nominal devices we compared the staircase's fine passes against a run with reltol 1e-5 and a 0.125 ns step limit.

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

The deck therefore integrates by gear with a step limit of a fifth of a period and reltol 1e-4. A cheaper run to bracket the trip does not pay on the extracted cell. We ran the deck of this release by hand with ngspice in copies of the run folders of ``signoff sim signoff/dldo.toml trip --samples 40 -j 3``, with option reltol=1e-3 in place of 1e-4.

.. list-table::
   :header-rows: 1

   * - Run
     - trip_below_mv at 1e-4
     - trip_above_mv at 1e-4
     - trip_below_mv at 1e-3
     - trip_above_mv at 1e-3
   * - tt, nominal
     - -2.125
     - -2.125
     - -2.375
     - -2.375
   * - tt sample 1
     - -0.875
     - -0.875
     - 1.125
     - 1.125
   * - tt sample 2
     - -8.625
     - -8.625
     - -10.625
     - -11.125
   * - tt sample 7
     - 4.875
     - 4.875
     - 8.125
     - 8.125
   * - tt sample 16
     - 4.375
     - 4.375
     - 8.375
     - 8.375
   * - tt sample 39
     - -6.125
     - -6.375
     - -7.875
     - -7.875

At 1e-3 the trips moved by up to 4 mV, so a search at 1e-4 after such a run would still need bounds about 8 mV wide, which takes nearly as many decisions as the whole search, and a second operating point besides.

Results
-------

These figures come from ``signoff sim signoff/dldo.toml trip --samples 40 -j 3`` on the RC-extracted sense cell of this release, which runs the 40 mismatch samples at tt and the nominal devices at each corner. The decisions are those of each run's log.

.. list-table::
   :header-rows: 1

   * - Corner, nominal devices
     - trip_below_mv
     - trip_above_mv
     - vout_error_mv
     - Decisions
   * - tt
     - -2.125
     - -2.125
     - -2.125
     - 11
   * - ss_cold
     - -1.625
     - -1.875
     - -1.875
     - 17
   * - ff_hot
     - -2.375
     - -2.375
     - -2.375
     - 12

With tests/faults/ladder_short_accuracy.patch applied to a copy of the project and the cells rebuilt by ``make build``, ``signoff sim signoff/dldo.toml trip --corner tt --samples 0 -j 1`` put both trips at -198.875 mV after 21 decisions, so the fault still fails trip_nominal.

The 40 samples took 11.8 decisions on average, 10 at least and 15 at most. The table holds them against the staircase, whose figures we read from the run logs of ``signoff run signoff/dldo.toml`` on the previous release (commit a67a214), with the same layout, seeds and corner headers. Figures are in mV at VOUT, and the last difference column is the largest of the three.

.. csv-table::
   :header: Sample, Below old, Below new, Above old, Above new, Error old, Error new, Largest difference, Decisions

   1, -0.692, -0.875, -0.942, -0.875, -0.942, -0.875, 0.183, 10
   2, -8.754, -8.625, -8.504, -8.625, -8.754, -8.625, 0.129, 15
   3, -1.646, -1.625, -1.396, -1.625, -1.646, -1.625, 0.229, 11
   4, 0.215, 0.125, 0.465, 0.125, 0.465, 0.125, 0.340, 12
   5, -4.985, -5.125, -5.235, -5.125, -5.235, -5.125, 0.140, 11
   6, -7.800, -7.875, -8.050, -7.875, -8.050, -7.875, 0.175, 15
   7, 4.985, 4.875, 4.735, 4.875, 4.985, 4.875, 0.140, 11
   8, -4.985, -5.125, -5.235, -5.125, -5.235, -5.125, 0.140, 11
   9, -5.892, -5.875, -5.642, -5.875, -5.892, -5.875, 0.233, 13
   10, -2.123, -1.875, -1.873, -1.875, -2.123, -1.875, 0.248, 11
   11, -3.554, -3.625, -3.804, -3.625, -3.804, -3.625, 0.179, 12
   12, -3.077, -3.125, -3.327, -3.125, -3.327, -3.125, 0.202, 13
   13, -1.646, -1.875, -1.896, -1.875, -1.896, -1.875, 0.229, 11
   14, -4.985, -5.125, -5.235, -5.125, -5.235, -5.125, 0.140, 11
   15, 1.646, 1.875, 1.896, 1.875, 1.896, 1.875, 0.229, 14
   16, 4.508, 4.375, 4.258, 4.375, 4.508, 4.375, 0.133, 14
   17, -2.123, -2.375, -2.373, -2.375, -2.373, -2.375, 0.252, 12
   18, 0.692, 0.625, 0.442, 0.625, 0.692, 0.625, 0.183, 11
   19, 0.215, 0.375, 0.465, 0.375, 0.465, 0.375, 0.160, 12
   20, -2.123, -2.375, -2.373, -2.375, -2.373, -2.375, 0.252, 12
   21, -1.646, -1.875, -1.896, -1.875, -1.896, -1.875, 0.229, 11
   22, -4.985, -4.875, -4.735, -4.875, -4.985, -4.875, 0.140, 11
   23, 0.692, 0.625, 0.442, 0.375, 0.692, 0.625, 0.067, 11
   24, 1.646, 1.375, 1.396, 1.375, 1.646, 1.375, 0.271, 11
   25, 1.646, 1.875, 1.896, 1.875, 1.896, 1.875, 0.229, 14
   26, 0.215, 0.375, 0.465, 0.625, 0.465, 0.625, 0.160, 11
   27, 0.215, 0.375, 0.465, 0.375, 0.465, 0.375, 0.160, 12
   28, 0.215, 0.125, 0.465, 0.125, 0.465, 0.125, 0.340, 12
   29, -1.169, -1.125, -0.919, -1.125, -1.169, -1.125, 0.206, 12
   30, -3.077, -3.125, -3.327, -3.125, -3.327, -3.125, 0.202, 13
   31, -3.554, -3.375, -3.304, -3.375, -3.554, -3.375, 0.179, 11
   32, 3.077, 3.125, 2.827, 3.125, 3.077, 3.125, 0.298, 11
   33, -2.123, -1.875, -1.873, -1.875, -2.123, -1.875, 0.248, 11
   34, -4.985, -4.875, -4.735, -4.875, -4.985, -4.875, 0.140, 11
   35, 0.692, 0.625, 0.442, 0.625, 0.692, 0.625, 0.183, 11
   36, -1.169, -1.375, -1.419, -1.375, -1.419, -1.375, 0.206, 11
   37, -3.554, -3.625, -3.804, -3.625, -3.804, -3.625, 0.179, 12
   38, 2.600, 2.625, 2.850, 2.625, 2.850, 2.625, 0.225, 11
   39, -6.369, -6.125, -6.119, -6.375, -6.369, -6.375, 0.256, 13
   40, -0.692, -0.625, -0.442, -0.625, -0.692, -0.625, 0.183, 10

Every figure of every sample agrees with the staircase within 0.34 mV, inside the staircase's own step of 0.48 to 0.5 mV. The largest differences were 0.271 mV for the trip from below and 0.340 mV for the trip from above and for vout_error_mv. In 37 samples the search put both trips on the same grid step, and in the other three one step apart.

Time
----

We timed each deck one thread at a time, with ``/usr/bin/time ngspice -b run.sp`` and OMP_NUM_THREADS=1 in copies of the run folders that the two signoff runs above wrote, twice each in turn, while other jobs kept the load average of the machine's 8 cores between 6 and 12. Core seconds are user and system time together, and the transient iterations are ngspice's count (rusage traniter) in one more run of each deck.

.. list-table::
   :header-rows: 1

   * - Deck
     - Run
     - Wall (s)
     - Core (s)
     - Transient iterations
   * - staircase
     - tt, nominal
     - 44.0 and 38.8
     - 44.0 and 38.8
     - 21285
   * - search
     - tt, nominal
     - 13.1 and 13.8
     - 13.1 and 13.8
     - 6550
   * - staircase
     - tt sample 1
     - 38.5 and 42.6
     - 38.5 and 42.6
     - 21003
   * - search
     - tt sample 1
     - 12.1 and 11.7
     - 12.1 and 11.7
     - 5876

A sample of the search stayed under the 15 core-seconds that the CI budget gives it, by 1 to 3 s at that load, and does 28 to 31% of the staircase's work. Its time goes to the decisions themselves, about 590 iterations each, and most time points of a cycle fall at its two clock edges, where the latch decides and resets. ``signoff sim signoff/dldo.toml trip --corner tt --samples 0 -j 1`` took 16.4 s of wall time and 16.3 core-seconds in all at a load average of 6, including the extraction and LVS of the cell that the 40 samples of a sign-off run share. In CI pinned to two cores the 40 samples took 15.2 s each on average (doc/ci_budget.rst), so the row misses:trip_sample_budget stands.

Tests
-----

tests/test_trip_bench.py renders the bench from tests/cases/trip_sizing.json. On the schematic stand-in (tests/cases/trip_sense.spice, kit res_xhigh_po units, nfet_01v8 decoupling and the committed main_comparator netlist) it checks that a source of +15 or -15 mV in series with the cell's VOUT moves every figure by -15 or +15 mV within 1 mV, and that the plain search takes at most 16 decisions. On a behavioural sense whose trips from below and from above are set apart in both orders and on both sides of the nominal VOUT, it checks that both trips are found within half a grid step and that the farther one is the figure, that trips of +37.3 and -123.4 mV are found within half a grid step before the 32nd decision, that trips within 8 mV of the nominal VOUT take at most 16 decisions, and that a trip 300 mV beyond either end prints that end for every figure. It also checks the search's timing against the clock, the refusal of settings off the grid or with too few decisions for the range, the refusal of a sizing file without a usable vref_v, and a test helper that fails on a log without every figure, without two stops for each decision, or of a failed run.

Open
----

A trip from above more than 2 mV from the trip from below would print a bound 2 mV from it, which understates a farther trip from above, as the staircase did.
