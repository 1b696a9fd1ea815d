Main comparator
===============

The main comparator (CMP0 of the reference paper, Section 3.1) is a double-tail dynamic comparator followed by a NOR set-reset latch. It decides on the rising clock edge and holds the decision in the latch while the clock is low, so the shift registers can act on the falling edge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Description
   * - main_comparator
     - VDD
     - supply
     - 1.2 V, VIN of the regulator
   * - main_comparator
     - VSS
     - supply
     - ground and substrate
   * - main_comparator
     - CLK
     - input
     - decides on the rising edge
   * - main_comparator
     - INP, INN
     - input
     - compared inputs, common mode at VREF (0.88 V)
   * - main_comparator
     - Q, QB
     - output
     - Q is high when INP was above INN at the last rising edge
   * - double_tail
     - OUTP, OUTN
     - output
     - both low while CLK is low, OUTP rises when INP is above INN

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Function
   * - MT1
     - first-stage tail, gate on CLK
   * - M1, M2
     - input pair, two units each, common centroid with two dummies (MD)
   * - MP1, MP2
     - precharge of the preamplifier nodes FN and FP while CLK is low
   * - MN5, MN6
     - hold OUTP and OUTN low until FN or FP falls below their threshold
   * - MT2
     - latch tail, gate on CLKB
   * - MP3, MP4, MN3, MN4
     - cross-coupled latch
   * - MCP, MCN
     - clock inverter giving CLKB
   * - MQ*, MB*
     - NOR set-reset latch in main_comparator

The sizes are written by ``python -m athwart_sizer size`` into design/sizing.json, with the predicted offset and delay in design/sizing_report.md.

Sizing
------

The input pair is sized from the 2 mV sigma share of the accuracy budget with equations (4) and (5) of the reference paper and the Pelgrom coefficients in kit/pelgrom.csv (doc/kit_tables.rst). The latch stage's offset enters equation (4) divided by the preamplifier gain, taken as 2 * Vth(MN5) / Vov(M1), so the gain sets how much of the share the pair gets.

The first-stage tail is the weakest one that still meets the delay margin. A strong tail discharges FN and FP in a few tens of picoseconds, long before the latch has regenerated, and the latch's own mismatch then decides. Our first hand-made sizing (tail W 4 um, L 0.15 um) showed a sigma of 27 mV over 8 schematic samples (``signoff sim signoff/dldo.toml offset --schematic --samples 8`` on that sizing). With the sizer's tail of W 3 um and L 2 um the integration lasts long enough for the latch to follow FN and FP, and on the schematic the pair dominates the offset.

The latch pfets MP3 and MP4 stay at the smallest drive. Exploratory runs on hand-edited copies of the schematic netlist, outside the repository and not committed, shifted one device's gate by 10 mV at a time and read the change of the offset. They showed that a wider or longer pull-up raises the share of MP3 and MP4 although their own mismatch falls, because the pull-up then fights MN5 and MN6 harder. Those figures are indicative only, so the sizer takes MP3, MP4, MN5 and MN6 as fixed choices rather than from a fitted model.

The input pair has one bias point for the offset and the delay. MT1 works in triode, so its current and the tail voltage are solved together, with the pair's gate voltage taken from the kit table at VREF and its threshold at its own source-body voltage. The predicted delay runs to Q and QB within 10% of their rails. It is the integration time of FN and FP down to MN5's threshold, with the charge that the tail node gives up before the pair conducts, then equation (3), then the two NOR gates of the set-reset latch. The prediction times 1.3, the upper end of the delay check's band, must stay under half the high phase of the clock ceiling at tt, ss_cold, ff_hot, sf and fs (50, 29 and 70 MHz from the specification, and the tt ceiling at sf and fs).

Layout
------

The devices come from Magic's sky130 generators, one unit transistor each, and are placed and wired with klayout.db. Each cell has three rows. The input pair sits alone in the lowest row as D A B B A D, with its drains facing up. The other nfets share the middle row and the pfets the top row, each row on one shared guard ring. Every matched pair (MP1/MP2, MN5/MN6, MN3/MN4, MP3/MP4 and the latch halves in main_comparator) is mirrored about one axis, and the cross-coupled pairs sit next to that axis so OUTP and OUTN stay short. Ports are labelled on met4 in the top cell.

The row placer and router in athwart_sizer/placement.py follow these rules.

- A common-centroid group and its dummies sit in an outer row of their own, turned so that the source and drain channel faces the inner row. The other devices of that type form the inner row next to the other type, which keeps the latch nets clear of the wide pair.
- Units of a matched pair alternate their drain side, so every drain faces a drain of the other device across a shared ring bar and both drain nets see the same neighbours.
- In each row the common-centroid groups hold the centre and the mirror pairs follow outwards. Pairs on the subcell's straps go innermost, then the cross-coupled pairs, and the member that the subcell's straps pull left is placed on the left. Single devices, which cannot be mirrored, sit at both ends away from the matched devices. Neighbouring units share a ring bar.
- Straps of a matched pair are mirrored, and a net that maps to itself is strapped on the axis or mirrored. A port of a matched pair leaves the cell through its first strap and its mirror through the mirror strap.
- A pair whose tracks overlap runs nested (first, second, then second, first) between two tracks of the row's bulk net, so both members see the same neighbours. A pair whose members lie on opposite sides of the axis shares one level.

Capacitance per net, from ``signoff extract signoff/dldo.toml double_tail main_comparator`` with the capacitors summed over each net's pieces:

.. list-table::
   :header-rows: 1

   * - Cell
     - Net pair
     - Capacitance
   * - double_tail
     - OUTP / OUTN
     - 11.12 / 11.18 fF, of which 2.89 fF couples OUTP to OUTN
   * - double_tail
     - FN / FP
     - 13.85 / 13.88 fF
   * - double_tail
     - INP / INN
     - 6.23 / 6.05 fF
   * - main_comparator
     - OUTP / OUTN
     - 13.57 / 13.62 fF, of which 3.41 fF couples OUTP to OUTN
   * - main_comparator
     - Q / QB
     - 10.33 / 10.34 fF

INP and INN differ by 0.18 fF because the dummies sit next to M1's outer units. The offset bench drives both inputs from ideal sources, so this does not reach the offset figures.

Offset bench
------------

The offset bench (benches/offset.sp) measures the input-referred offset of main_comparator as the comparator decides it at the rising clock edge, with Q read at half of VDD. The benches step writes it from athwart_sizer/templates/bench_offset.sp.j2 and the search plan in athwart_sizer/benches.py, and signoff runs it on the extracted cell for comparator_offset_sigma and comparator_offset_spread.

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
     - pulse at the tt clock ceiling of the specification (20 ns period), first rising edge at half a period
   * - VINN
     - INN
     - vref_v of the sizing file
   * - VINP
     - INP
     - a ramp across INN, one for each pass
   * - XDUT
     - VDD VSS CLK INP INN Q QB
     - main_comparator

Search
~~~~~~

We run three ramp passes in one deck. Each pass is started by alterparam and reset, so a mismatch sample keeps its devices from pass to pass, and each centres on the estimate of the pass before it. A ramp runs half a period past its last edge, so the step between decisions is the full range over the decisions plus one half.

.. list-table::
   :header-rows: 1

   * - Pass
     - Centred on
     - Span
     - Decisions
     - Step
   * - wide
     - 0
     - +-250 mV
     - 18
     - 27.0 mV
   * - middle
     - wide
     - +-30 mV
     - 20
     - 2.93 mV
   * - fine
     - middle
     - +-3 mV
     - 20
     - 0.293 mV

A pass stops at the first time point after the first edge where Q is above half of VDD (ngspice's stop when), so it runs only as far as its crossing. The last rising edge before that point is the one that decided, and the pass takes the offset halfway between the input at that edge and at the edge before. Each span is at least the step of the pass before it, which leaves half of that step for the lag of a faster ramp, and the benches step refuses a plan that breaks this. An .ic holds Q low at the operating point, where the latch may rest in either state and a Q left high would end a pass at once.

A pass that never sees Q high runs to its end, and the next pass centres on the end of its range. A run with no crossing therefore prints 267.9 mV, and one whose decisions are high from the first edge prints -283.0 mV. Both lie beyond the wide range and fail both offset rows. tests/test_offset_bench.py holds both ends, a known input offset of 20 mV each way, the plan's rules, and a missing, repeated or garbled offset_mv in tests/cases/offset_*.log.

Every pass integrates with ngspice's defaults (trapezoidal rule, reltol 1e-3) and a step limit of 0.2 ns, a hundredth of the period. A coarser wide pass did not hold. We ran the schematic cell in the deck of tests/test_offset_bench.py with 11 input shifts from -20 to +20 mV. With a 1 ns limit in the wide pass its estimates lay up to 23 mV from the final figure at reltol 1e-3 and up to 31 mV at 1e-2, where half the wide step is 13.5 mV, and at 1e-2 the middle pass found no crossing in four of the 11 runs. A 1 ns limit in the middle pass put one of 41 extracted tt samples outside the fine range. A reltol of 1e-2 in the wide pass at the 0.2 ns limit gave the same decisions as the default in those 11 runs and 12 extracted samples and saved little, so the default stands in all three passes.

The deck selects KLU, the sparse solver. On the nominal tt run of the earlier two-pass search it gave the same figure with the same time points and iterations.

Where the time goes
~~~~~~~~~~~~~~~~~~~

We took the nominal tt run of ``signoff sim signoff/dldo.toml offset --corner tt --samples 0 -j 1`` and reran its deck by hand with ngspice 45, one thread, with rusage printed after each pass. Each figure is one run on the shared 8-core machine at a load average of about 9.

.. list-table::
   :header-rows: 1

   * - Part
     - Earlier two-pass search
     - This search
   * - Wide pass
     - 32 decisions, 4062 time points
     - 10 decisions, 1220 time points
   * - Middle pass
     -
     - 13 decisions, 1603 time points
   * - Fine pass
     - 32 decisions, 4056 time points
     - 15 decisions, 1884 time points
   * - Core seconds, default solver
     - 12.1
     - 7.7
   * - Core seconds, KLU
     - 4.7
     - 3.2

Almost all of the time is the transient analysis. Loading the kit's models and the first operating point took about 0.5 core-seconds, and each further reset and operating point about 0.07, timed with the same deck cut to operating points only. The two passes of the earlier search cost the same because each ran to its end. The step limit sets about 123 time points a period at about three Newton iterations each, so the cost follows the number of decisions simulated. The earlier search simulated 64 decisions on this sample and this one 38. KLU cuts the cost of a time point on the RC-extracted cell (1393 resistors and 292 capacitors) by about 2.5.

Agreement with the earlier search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The earlier figures come from ``signoff run signoff/dldo.toml`` on commit a67a214. Its values.csv and report.json hold only the two 40-sample rows, so each sample's figure is read from its run.log under build/signoff/dldo/spec/offset. The new figures come from ``signoff sim signoff/dldo.toml offset --samples 40 -j 2`` on this tree, with the same seeds. For the times we copied each sample's folder from both runs and reran its deck with ``OMP_NUM_THREADS=1 /usr/bin/time -f "%e %U %S" ngspice -b run.sp``, the earlier and the new deck of one sample side by side, two runs at a time on the shared machine at a load average of 8 to 10. Core seconds are user plus system time.

.. csv-table::
   :header: "Sample", "Earlier (mV)", "New (mV)", "Difference (mV)", "Earlier wall (s)", "Earlier core (s)", "New wall (s)", "New core (s)"

   1, 2.769, 2.975, +0.206, 11.8, 11.8, 4.2, 4.2
   2, 0.923, 0.634, -0.290, 12.8, 12.8, 3.7, 3.7
   3, -2.154, -2.001, +0.153, 11.8, 11.8, 3.3, 3.3
   4, 0.308, 0.048, -0.260, 11.6, 11.6, 3.1, 3.0
   5, 0.308, 0.048, -0.260, 12.7, 12.7, 2.7, 2.7
   6, -0.308, -0.537, -0.230, 10.9, 10.9, 2.7, 2.7
   7, -0.923, -0.537, +0.386, 10.0, 10.0, 2.7, 2.7
   8, -1.538, -1.708, -0.169, 10.1, 10.0, 2.5, 2.5
   9, -2.769, -2.879, -0.109, 9.7, 9.7, 2.2, 2.2
   10, 3.385, 3.268, -0.117, 10.0, 10.0, 2.4, 2.4
   11, 0.923, 1.219, +0.296, 9.9, 9.9, 2.6, 2.6
   12, 0.308, 0.341, +0.033, 10.6, 10.5, 2.3, 2.3
   13, 0.308, 0.048, -0.260, 10.1, 10.1, 2.3, 2.3
   14, -2.154, -2.293, -0.139, 9.9, 9.9, 2.4, 2.4
   15, 4.000, 3.853, -0.147, 10.8, 10.8, 2.6, 2.6
   16, -0.923, -1.123, -0.200, 10.8, 10.8, 3.9, 3.9
   17, -0.923, -0.830, +0.093, 12.1, 12.1, 3.2, 3.2
   18, -0.308, -0.537, -0.230, 10.8, 10.8, 3.0, 3.0
   19, -1.538, -1.708, -0.169, 11.0, 11.0, 3.0, 3.0
   20, 1.538, 1.804, +0.266, 11.3, 11.3, 2.9, 2.9
   21, -2.769, -3.171, -0.402, 12.9, 12.9, 3.7, 3.7
   22, -1.538, -1.708, -0.169, 12.4, 12.4, 2.8, 2.8
   23, -1.538, -1.123, +0.416, 14.8, 14.7, 3.6, 3.6
   24, 1.538, 1.804, +0.266, 11.4, 11.2, 3.2, 3.1
   25, 2.769, 2.975, +0.206, 11.2, 10.8, 3.2, 3.1
   26, -1.538, -1.708, -0.169, 10.9, 10.8, 3.2, 2.8
   27, 2.769, 2.975, +0.206, 10.5, 10.3, 3.2, 3.2
   28, -0.923, -0.830, +0.093, 9.9, 9.9, 2.7, 2.7
   29, -1.538, -1.708, -0.169, 10.5, 10.5, 2.6, 2.6
   30, 0.308, 0.048, -0.260, 10.6, 10.3, 2.9, 2.5
   31, -0.923, -0.830, +0.093, 11.1, 10.9, 3.2, 2.8
   32, -1.538, -1.708, -0.169, 11.0, 10.8, 3.0, 2.7
   33, 0.923, 0.926, +0.003, 12.0, 11.7, 2.8, 2.6
   34, -0.308, -0.245, +0.063, 12.2, 12.2, 3.3, 3.3
   35, -0.923, -1.123, -0.200, 12.3, 12.1, 3.0, 3.0
   36, -1.538, -1.415, +0.123, 13.1, 12.9, 3.0, 2.9
   37, 0.923, 0.926, +0.003, 12.2, 11.6, 3.1, 2.9
   38, -1.538, -1.415, +0.123, 12.4, 12.1, 2.9, 2.9
   39, -0.923, -1.123, -0.200, 13.0, 12.7, 3.4, 3.1
   40, 2.154, 2.390, +0.236, 12.9, 12.7, 4.3, 4.3

The largest difference is 0.416 mV (sample 23) and the mean difference -0.026 mV, inside the earlier search's resolution of 0.625 mV (20 mV over 32 decisions) on every sample. The earlier figures lie on a grid of 0.615 mV, its actual fine step, so half of that plus half of the new 0.293 mV step, 0.45 mV, is quantisation alone. Over the 40 samples the new search gives a sigma of 1.785 mV and a mean +-3 sigma of -5.505 to 5.206 mV. A sample took 2.95 core-seconds on average and 4.3 at most, against 11.3 and 14.7 for the earlier search, 0.26 of its time.

The next table compares the two searches at the nominal corners. The earlier deck ran with the corner header and extracted cell of each new run of ``signoff sim signoff/dldo.toml offset --corner CORNER --samples 0 -j 1``, and both were timed as above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier
     - New
     - Difference
     - Earlier core
     - New core
   * - tt
     - -0.308 mV
     - -0.537 mV
     - -0.230 mV
     - 11.5 s
     - 3.5 s
   * - ss_cold
     - 0.923 mV
     - 0.926 mV
     - 0.003 mV
     - 11.4 s
     - 2.7 s
   * - ff_hot
     - -0.923 mV
     - -0.537 mV
     - 0.386 mV
     - 11.0 s
     - 2.9 s

Planted fault
~~~~~~~~~~~~~

We applied tests/faults/comparator_half_width.patch to a copy of this tree with ``git apply``, ran ``make views layout`` there and then ``signoff sim signoff/dldo.toml offset --corner CORNER --samples 0 -j 1``. The earlier deck was rerun by hand on the same extracted cell as above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier
     - New
     - New core
   * - tt
     - -28.000 mV
     - -27.857 mV
     - 4.1 s
   * - ss_cold
     - -24.308 mV
     - -24.345 mV
     - 3.9 s
   * - ff_hot
     - -29.846 mV
     - -29.906 mV
     - 2.3 s

On this sizing the fault moves the offset by about 28 mV, well inside the wide range, and the new search finds it within 0.15 mV of the earlier one. ``signoff sim signoff/dldo.toml offset --samples 40 -j 2`` in the same copy gives a mean +-3 sigma of -37.085 to -18.365 mV, outside comparator_offset_spread's +-12 mV as in the sign-off run's fault item in Results.

Results
-------

Figures from ``signoff run signoff/dldo.toml`` on the main comparator release's tree, with the two-pass offset bench of that release (40 mismatch samples at tt on the extracted netlists), from ``signoff sim signoff/dldo.toml offset --samples 200`` with and without ``--schematic`` on the same tree, and from ``make check`` and ``make check-extracted-delay``. The offset bench section above compares the present bench with the two-pass one sample by sample. The sizing is a tail MT1 of W 3 um and L 2 um and an input pair of 2 x W 9.85 um and L 1 um on each side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Predicted by the sizer
   * - Offset sigma, 40 samples (sign-off)
     -
     - 1.72 mV
     - 2.00 mV
   * - Offset mean +-3 sigma, 40 samples (sign-off)
     -
     - -5.28 to 5.03 mV
     -
   * - Offset sigma, 200 samples
     - 1.73 mV
     - 2.31 mV
     - 2.00 mV
   * - Offset mean, 200 samples
     - -0.01 mV
     - -0.14 mV
     - 0
   * - Offset with M2 at half width (planted fault), mean +-3 sigma, 40 samples
     -
     - -37.0 to -18.4 mV
     -
   * - Delay to Q and QB for 1 mV, tt / ss_cold / ff_hot / sf / fs
     - 2.85 / 3.90 / 2.56 / 2.90 / 2.93 ns
     - 7.59 / 19.56 / 5.16 / 9.67 / 6.76 ns
     - 2.88 / 3.66 / 2.74 / 2.65 / 3.23 ns
   * - VDD current at 8 MHz / 50 MHz, tt
     - 2.76 / 16.2 uA
     - 3.52 / 20.6 uA
     - 2.90 / 18.1 uA
   * - Area, double_tail / main_comparator
     -
     - 772 / 1026 um2
     -

On the schematic the delay lies within 0.91 to 1.10 of the prediction and the supply current within 0.89 to 0.95, inside the checks' bands of 0.75 to 1.3 and 0.75 to 1.45 (simulated over predicted). The extracted supply current is 1.14 to 1.21 times the prediction and passes as well. The 40-sample sigma is 0.86 of the prediction, inside the band of 0.6 to 1.35 (measured over predicted).

Two figures miss after extraction.

- The delay to Q and QB is 1.9 to 5.3 times the prediction and over half the high phase at every corner. At ss_cold it is longer than the whole 17.2 ns high phase, and at sf it nearly fills its 10 ns one. ``make check-extracted-delay`` runs it, and signoff/pending lists it as misses:comparator_delay_extracted. The largest single cause is the 3.41 fF that couples OUTP to OUTN. On a copy of the extracted netlist outside the tree, with each coupling capacitor replaced by one of the same value from each net to VSS, the same check gave 6.33 / 11.14 / 4.86 / 7.54 / 5.91 ns at tt / ss_cold / ff_hot / sf / fs. The rest of the wiring still leaves the delay about three times the prediction at ss_cold. The ceiling that the ring clock sets will decide what the comparator must meet.
- The extracted sigma over 200 samples is 2.31 mV, over the 2 mV share of the accuracy budget though well inside the 4 mV row. The schematic gives 1.73 mV. Taking the delay to Q through the set-reset latch made the sizer choose a stronger tail (W 3 um instead of 2 um) to meet the 70 MHz ff_hot ceiling, which shortens the integration. Equation (4)'s gain of 2 * Vth(MN5) / Vov(M1) does not see that, and the wiring on OUTP and OUTN gives the latch pfets MP3 and MP4 a larger share after extraction. signoff/pending lists it as misses:comparator_sigma_share_extracted.

The extracted sigma is higher than the schematic's because wiring on OUTP and OUTN slows the latch, so MP3 and MP4 count for more. We found this with gate-shift runs on copies of the netlists of an earlier layout (exploratory, not committed), which read the change of the offset for 10 mV on one device's gate. A wider and longer pull-up (W 4 um, L 0.3 um) was also tried on an earlier sizer, and it made the ss_cold decision 2.4 times slower than predicted, so the delay check refused it.
