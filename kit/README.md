# Kit tables

The sizer reads two tables of the kit's 1.8 V transistors, sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. Both are written by one command from the repository's root.

```
python -m athwart_sizer characterise
```

It runs ngspice through spicelib, two runs at a time with one thread each, and keeps decks, logs and raw files in build/characterise/. On this machine the whole step took about two minutes of wall time (`time python -m athwart_sizer characterise`). The step is not run in CI. tests/test_characterise.py reruns one point of each table and checks that the readers refuse a missing or damaged table.

| option | default | meaning |
| --- | --- | --- |
| --pairs | 500 | device pairs per mismatch geometry |
| --jobs | 2 | ngspice runs at a time |
| --only | both | pelgrom or drive |
| --out | kit | folder of the tables |
| --work | build/characterise | folder of the runs |

## Models

Each deck loads the models exactly as signoff does. A mismatch deck writes out section tt_mm of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, which sets MC_MM_SWITCH to 1 and includes the continuous parameter and model files and the legacy corner files, then `.option seed=N` and `.temp 27`. signoff numbers its samples 1, 2, 3 and so on and gives sample N the seed N. A corner deck writes out section tt, ss or ff with MC_MM_SWITCH at 0, and for ss_cold and ff_hot swaps the nominal resistor and capacitor files for the high or low ones, as signoff does. Those files touch no 1.8 V transistor parameter. ngspice starts with signoff's lines for this kit, among them `set num_threads=1` and `set ngbehavior=hsa`.

The kit draws mismatch per device instance. The draw is an AGAUSS term in each transistor subcircuit's own parameters, so every instance in one run gets its own sample, and a fixed seed repeats the same draws in instance order. One run of N pairs therefore gives N pair samples. The only random term is the threshold shift (delvto), with a standard deviation of sw_mm_vth0 / sqrt(W L mult). For the nfet the kit multiplies this term by the same width and length factors that shape its threshold, so a short or narrow nfet spreads more than area alone predicts.

## pelgrom.csv

One run per type and geometry at tt and 27 C, each with its own seed, holds 500 pairs. Every device has source and body grounded and |VDS| at 50 mV, while |VGS| is swept from 0 to 1.8 V in 5 mV steps. The threshold is the |VGS| at a drain current of 100 nA times W/L, interpolated on the logarithm of the current. The current factor is the largest transconductance divided by |VDS|, refined by a parabola through the peak. The table gives the standard deviation over the pairs of the threshold difference and of the relative current-factor difference.

| column | meaning |
| --- | --- |
| type | nfet or pfet |
| w_um, l_um | drawn width and length of one device, nf 1, or "fit" |
| samples | device pairs (on a fit row, all pairs of the type) |
| sigma_dvt_mv | standard deviation of the threshold difference of a pair |
| sigma_dbeta_pct | standard deviation of the current-factor difference, in % of the pair's mean |
| a_vt_mv_um, a_beta_pct_um | the same times sqrt(W L) |
| seed | the run's seed (empty on a fit row) |

The fit row gives A in sigma = A / sqrt(W L), fitted by least squares on each geometry's relative error. Where a geometry is listed, its own row is the better figure. The nfet at L 0.15 um lies well above the fit because of the kit's geometry factors, and the fit overstates the nfet of 2 um width or more at L 1 um and above.

The current-factor difference is no independent draw. The command's output shows it fully correlated with the threshold difference, because a threshold shift moves the mobility degradation of the model. It is small beside the threshold term at any overdrive the comparator uses.

## drive.csv

One row holds one figure of one device, W 1 um and nf 1, at L 0.15, 0.3, 0.5 and 1 um, at the three corners of the specification. These are tt at 27 C, ss_cold at -40 C with high resistors and capacitors, and ff_hot at 85 C with low ones. Voltages are magnitudes, so a pfet row reads as its nfet counterpart would.

| column | meaning |
| --- | --- |
| corner, process, temp_c | the specification's corner |
| type, w_um, l_um | the device |
| quantity | vt, id, gm or cgg |
| vgs_v, vds_v, vsb_v | bias magnitudes (vgs_v is empty on a vt row) |
| value, unit | V, uA/um, uS/um or fF/um2 |

| quantity | bias and method |
| --- | --- |
| vt | constant current 100 nA times W/L at VDS 0.1 V, source and body grounded, VGS swept in 1 mV steps |
| id | at VGS = VDS = 1.2 V, and at VGS 0.5, 0.6, 0.7 and 0.8 V with VDS 0.6 V |
| gm | dID/dVGS at VGS 0.5, 0.6, 0.7 and 0.8 V with VDS 0.6 V |
| cgg | imaginary gate current at 1 MHz over 2 pi f, divided by the drawn W L, overlap included, at the gm points and at VGS 1.2 V with VDS 0 |

The id, gm and cgg points at VDS 0.6 V come with VSB 0 for both types. The nfet has a second set with the input pair's bias, where the gate sits at 0.88 V, the body at ground and the source at the tail node, so that VSB is 0.88 V less VGS. There gm is the central difference of two devices whose gates are 1 mV apart. At VSB 0, gm is the numerical slope of the 1 mV sweep.

## Readers

athwart_sizer/characterise.py offers `read_pelgrom(path)` and `read_drive(path)`. Each returns a list of dicts, one per row, with numbers as floats and empty fields as None. Each raises ValueError naming the file, the line and the field on a missing table, a wrong header, a field that is no number or out of range, a duplicate row, or a type without its fit row.
