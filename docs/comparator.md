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

The first-stage tail is the weakest one that still meets the delay margin. A strong tail discharges FN and FP in a few tens of picoseconds, long before the latch has regenerated, and the latch's own mismatch then decides. Our first hand-made sizing (tail W 4 um, L 0.15 um) showed a sigma of 27 mV over 8 schematic samples (`signoff sim signoff/dldo.toml offset --schematic --samples 8` on that sizing). With the sizer's tail of W 2 um and L 2 um the integration lasts long enough for the latch to follow FN and FP, and the pair dominates the offset.

The latch pfets MP3 and MP4 stay at the smallest drive. Exploratory runs on hand-edited copies of the schematic netlist, outside the repository and not committed, shifted one device's gate by 10 mV at a time and read the change of the offset. They showed that a wider or longer pull-up raises the share of MP3 and MP4 although their own mismatch falls, because the pull-up then fights MN5 and MN6 harder. Those figures are indicative only, so the sizer takes MP3, MP4, MN5 and MN6 as fixed choices rather than from a fitted model.

The predicted delay is the integration time down to MN5's threshold plus equation (3). Twice that figure, the largest error that the delay check allows, must stay under half the high phase of the clock ceiling at every corner (50 MHz at tt, 29 MHz at ss_cold and 70 MHz at ff_hot, from the specification).

## Layout

The devices come from Magic's sky130 generators, one unit transistor each, and are placed and wired with klayout.db. Each cell has three rows. The input pair sits alone in the lowest row as D A B B A D, with its drains facing up. The other nfets share the middle row and the pfets the top row, each row on one shared guard ring. Every matched pair (MP1/MP2, MN5/MN6, MN3/MN4, MP3/MP4 and the latch halves in main_comparator) is mirrored about one axis, and the cross-coupled pairs sit next to that axis so OUTP and OUTN stay short. Ports are labelled on met4 in the top cell.

Capacitance per net, from `signoff extract signoff/dldo.toml double_tail` and `main_comparator` with the capacitors summed over each net's pieces:

| Cell | Net pair | Capacitance |
|---|---|---|
| double_tail | OUTP / OUTN | 11.12 / 11.17 fF |
| double_tail | FN / FP | 14.98 / 15.02 fF |
| double_tail | INP / INN | 6.80 / 6.62 fF |
| main_comparator | OUTP / OUTN | 13.56 / 13.62 fF |
| main_comparator | Q / QB | 10.33 / 10.34 fF |

INP and INN differ by 0.18 fF because the dummies sit next to M1's outer units. The offset bench drives both inputs from ideal sources, so this does not reach the offset figures.

## Results

Figures from `signoff run signoff/dldo.toml` on this release's tree (2026-12-23, 40 mismatch samples at tt on the extracted netlists), from `signoff sim signoff/dldo.toml offset --samples 200` with and without `--schematic` on the same tree, and from `make check`.

| Figure | Schematic | Extracted | Predicted by the sizer |
|---|---|---|---|
| Offset sigma, 40 samples (sign-off) | | 1.77 mV | 2.00 mV |
| Offset mean +-3 sigma, 40 samples (sign-off) | | -5.74 to 4.85 mV | |
| Offset sigma, 200 samples | 1.45 mV | 1.67 mV | 2.00 mV |
| Offset mean, 200 samples | -0.06 mV | -0.27 mV | 0 |
| Offset with M2 at half width (planted fault), mean +-3 sigma, 40 samples | | -26.9 to -14.7 mV | |
| Decision delay for 1 mV, tt / ss_cold / ff_hot | 3.06 / 3.41 / 2.95 ns | 4.73 / 7.29 / 4.07 ns | 1.65 / 2.12 / 1.65 ns |
| VDD current at 8 MHz / 50 MHz, tt | 3.46 / 18.6 uA | 4.28 / 22.8 uA | 2.93 / 18.3 uA |
| Area, double_tail / main_comparator | | 816 / 1069 um2 | |

The extracted sigma is higher than the schematic's because wiring on OUTP and OUTN slows the latch, so the latch pfets MP3 and MP4 count for more. We found this with gate-shift runs on copies of the netlists (exploratory, not committed), which read the change of the offset for 10 mV on one device's gate. On an earlier layout with about 29 fF on each output the latch pfets reached 0.1 mV per mV, twice their schematic figure, and the extracted sigma was 2.14 mV over 200 samples (with the earlier search of 32 and 40 decisions). Moving the latch devices beside the outputs cut that wiring to 11 fF and brought the extracted sigma under the 2 mV share. A wider and longer pull-up (W 4 um, L 0.3 um) was also tried on the sizer, and it made the ss_cold decision 2.4 times slower than predicted, so the delay check refused it.

The predicted sigma is held against the 40-sample Monte Carlo on the extracted netlist by `python -m athwart_sizer checks offset` (ratio band 0.5 to 1.5). The predicted delay and supply current are held against nominal transient runs of the schematic netlist by `checks delay` and `checks supply` (ratio band 0.5 to 2). Equation (3) with the integration term underestimates the delay by a factor of 1.6 to 1.9, so the sizer keeps twice its predicted delay under half the high phase. The supply check also passes on the extracted netlist (`make check`).

The delay does not hold on the extracted netlist, which `make check-extracted-delay` runs and signoff/pending lists as a miss:

| Corner | Extracted delay | Predicted | High phase |
|---|---|---|---|
| tt | 4.73 ns | 1.65 ns | 10.0 ns |
| ss_cold | 7.29 ns | 2.12 ns | 17.2 ns |
| ff_hot | 4.07 ns | 1.65 ns | 7.14 ns |

Every decision still ends inside its high phase, but at ff_hot it takes more than the half that we keep as margin, and the prediction is 2.5 to 3.5 times short. We tried adding the extracted wiring (15 fF on FN and FP, 14 fF on the outputs) to the sizer's node capacitances. The sizer then chose a tail of W 6 um and a pair of 2 x W 29.7 um, which brought ff_hot to 3.02 ns but left ss_cold at 8.87 ns, 3.1 times its prediction, so the change was not kept. The slow ss_cold decision after extraction is not explained by wiring capacitance alone and is still open.
