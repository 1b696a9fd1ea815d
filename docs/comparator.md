# Main comparator

The main comparator (CMP0 of the reference paper, Section 3.1) is a double-tail dynamic comparator followed by a NOR set-reset latch. It decides on the rising clock edge and holds the decision in the latch while the clock is low, so the shift registers can act on the falling edge.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| main_comparator | VDD | supply | 1.2 V, VIN of the regulator |
| main_comparator | VSS | supply | ground and substrate |
| main_comparator | CLK | input | decides on the rising edge |
| main_comparator | INP, INN | input | compared inputs, common mode at VREF (0.88 V) |
| main_comparator | Q, QB | output | Q is high when INP was above INN at the last rising edge |
| double_tail | OUTP, OUTN | output | both low while CLK is low, OUTP rises when INP is above INN |

## Circuit

| Device | Function |
|---|---|
| MT1 | first-stage tail, gate on CLK |
| M1, M2 | input pair, two units each, common centroid with two dummies (MD) |
| MP1, MP2 | precharge of the preamplifier nodes FN and FP while CLK is low |
| MN5, MN6 | hold OUTP and OUTN low until FN or FP falls below their threshold |
| MT2 | latch tail, gate on CLKB |
| MP3, MP4, MN3, MN4 | cross-coupled latch |
| MCP, MCN | clock inverter giving CLKB |
| MQ*, MB* | NOR set-reset latch in main_comparator |

The sizes are written by `python -m athwart_sizer size` into design/sizing.json, with the predicted offset and delay in design/sizing_report.md.

## Sizing

The input pair is sized from the 2 mV sigma share of the accuracy budget with equations (4) and (5) of the reference paper and the Pelgrom coefficients in kit/pelgrom.csv. The latch stage's offset enters equation (4) divided by the preamplifier gain, taken as 2 * Vth(MN5) / Vov(M1), so the gain sets how much of the share the pair gets.

The first-stage tail is the weakest one that still meets the delay margin. A strong tail discharges FN and FP in a few tens of picoseconds, long before the latch has regenerated, and the latch's own mismatch then decides. Our first hand-made sizing (tail W 4 um, L 0.15 um) showed a sigma of 27 mV over 8 schematic samples (`signoff sim signoff/dldo.toml offset --schematic --samples 8` on that sizing). With the tail at W 1 um and L 2 um the preamplifier holds its gain for about a nanosecond and the pair dominates the offset.

The latch pfets MP3 and MP4 stay at the smallest drive. Exploratory runs on hand-edited copies of the schematic netlist, outside the repository and not committed, shifted one device's gate by 10 mV at a time and read the change of the offset. They showed that a wider or longer pull-up raises the share of MP3 and MP4 although their own mismatch falls, because the pull-up then fights MN5 and MN6 harder. Those figures are indicative only, so the sizer takes MP3, MP4, MN5 and MN6 as fixed choices rather than from a fitted model.

The delay is the integration time down to MN5's threshold plus equation (3). It must stay under half the high phase of the clock ceiling at every corner (50 MHz at tt, 29 MHz at ss_cold and 70 MHz at ff_hot, from the specification).

## Results

Figures from `signoff run signoff/dldo.toml` on this release's tree (2026-12-23, 40 mismatch samples at tt on the extracted netlists), from `signoff sim signoff/dldo.toml offset --schematic --samples 40` on the same tree, and from `make check`.

| Figure | Schematic | Extracted | Predicted by the sizer |
|---|---|---|---|
| Offset sigma | 1.44 mV | 2.35 mV | 2.00 mV |
| Offset mean | -0.15 mV | 1.12 mV | 0 |
| Offset mean +-3 sigma | -4.48 to 4.17 mV | -5.93 to 8.17 mV | |
| Offset with M2 at half width (planted fault), mean +-3 sigma | | -29.1 to -14.3 mV | |
| Decision delay for 1 mV, tt / ss_cold / ff_hot | 3.06 / 3.41 / 2.95 ns | | 1.65 / 2.12 / 1.65 ns |
| VDD current at 8 MHz / 50 MHz, tt | 3.46 / 18.6 uA | | 2.93 / 18.3 uA |
| Area, double_tail / main_comparator | | 1052 / 1463 um2 | |

With 200 samples (`signoff sim signoff/dldo.toml offset --samples 200`, with and without `--schematic`, on the same tree) the schematic gives a sigma of 1.41 mV about a mean of -0.03 mV and the extracted netlist 2.14 mV about 1.02 mV. Both rows still pass with a wide margin, but the extracted sigma is 7% over the comparator's 2 mV share of the accuracy budget, although the sizer's prediction of 2.0 mV holds it within the check's band.

We traced the difference with the same gate-shift runs as before, this time on a copy of the extracted netlist (exploratory, not committed). The pair's sensitivity stays near 1, but the latch pfets MP3 and MP4 reach about 0.1 mV per mV, twice their schematic figure, because the wiring on OUTP and OUTN (about 29 fF each) slows the latch. With their 16 to 18 mV of threshold spread at W 1 um, L 0.15 um, they then account for most of the extracted sigma. A wider and longer pull-up (W 4 um, L 0.3 um) lowers its spread but makes the ss_cold decision 2.4 times slower than predicted, so the delay check fails it. Shorter output wiring is the better way to win this back and is left for the next layout pass.

The extracted mean of about 1 mV is seven standard errors from zero, so the layout adds a small systematic offset that the schematic does not have. The extracted preamplifier nodes FN and FP differ by 0.7% in capacitance and the input nets INP and INN by 1.9%, which is the likeliest cause. It stays well inside the spread row.

The predicted sigma is held against the 40-sample Monte Carlo on the extracted netlist by `python -m athwart_sizer checks offset` (ratio band 0.5 to 1.5). The predicted delay and supply current are held against nominal transient runs by `checks delay` and `checks supply` (ratio band 0.5 to 2). Equation (3) with the integration term underestimates the delay by a factor of 1.6 to 1.9, so the sizer keeps twice its predicted delay under half the high phase.
