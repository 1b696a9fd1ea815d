# Review table

Each finding of the architecture's design review, and what covers it in the project. A finding marked open names the step of the architecture's order of work that will cover it.

| Finding | Subject | Covered by |
|---|---|---|
| R1 | light-load hand-over parks or chatters | open, step 4 (loop model and array sizing) and step 6 (regulation rows at 0.2 mA) |
| R2 | ripple formula without the array's on-resistance | open, step 4 (loop model ripple against a hand calculation), step 6 (regulation at three loads, fault fine_unit_x4) |
| R3 | ring currents in subthreshold | open, step 3 (ring_clock bench at three corners) |
| R4 | no ceiling on the boost | open, step 3 (ceiling in the ring) and step 6 (clock_peak_mhz in every regulation run) |
| R5 | offset bench blind to the planted fault | the two-pass offset bench (benches/offset.sp), the fault comparator_half_width in signoff/dldo.toml, and tests/test_offset_bench.py with known offsets of +20 mV, -20 mV and one beyond the search range |
| R6 | CI time without the fault runs | open, step 6 (timed whole-block run on 2 cores). This release times its own CI run in the closing note |
| R7 | accuracy budget cannot close | comparator share: the sizer sizes the pair for a 2 mV sigma (design/sizing_report.md), rows comparator_offset_sigma and comparator_offset_spread on the extracted netlist with 40 samples, and the sigma check (`python -m athwart_sizer.checks offset`). Ladder share and vout_accuracy_mc are open, step 2 |
| R8 | fault entries before their rows exist | each [[fault]] lands with its row. comparator_half_width lands here with comparator_offset_spread. The other faults are open in signoff/pending |
| R9 | short across one ladder unit is invisible | open, step 2 (ladder_short_lvs and ladder_short_accuracy) |
| R10 | a stopped clock voids the start-up run | open, step 6 (ring_stage_open) |
| R11 | mid-scale reset leaves fine units on in power-down | open, step 5 (controller) and step 6 (powerdown bench) |
| R12 | constant-current load drives VOUT negative | open, step 6 (regulation bench load) |
