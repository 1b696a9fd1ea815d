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

Results
-------

Figures from ``signoff run signoff/dldo.toml`` on this release's tree (40 mismatch samples at tt on the extracted netlists), from ``signoff sim signoff/dldo.toml offset --samples 200`` with and without ``--schematic`` on the same tree, and from ``make check`` and ``make check-extracted-delay``. The sizing is a tail MT1 of W 3 um and L 2 um and an input pair of 2 x W 9.85 um and L 1 um on each side.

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
