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

The sign-off figures are in build/signoff/dldo/report.json and spec/table.md after `signoff run signoff/dldo.toml`, and the closing note of each change records the run that produced them. The predicted sigma is held against the 40-sample Monte Carlo on the extracted netlist by `python -m athwart_sizer.checks offset`, and the predicted delay against nominal transient runs at the three corners by `python -m athwart_sizer.checks delay`.
