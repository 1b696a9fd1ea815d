Kit tables
==========

The sizer reads two tables of the kit's 1.8 V transistors, sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, from kit/pelgrom.csv and kit/drive.csv, and two tables of the passives it sizes, the res_xhigh_po ladder and reference resistor in kit/resistor.csv and the nfet_01v8 MOS decoupling in kit/mos_capacitance.csv. Two more hold the ring clock's unit stage, its delays in kit/ring_stage.csv and its VREF-gated current unit in kit/ring_current.csv. All six are written by one command from the repository's root.

::

    python -m athwart_sizer characterise

It runs ngspice through spicelib, two runs at a time with one thread each, and keeps decks, logs and raw files in build/characterise/. On this machine the whole step took about two minutes of wall time (``time python -m athwart_sizer characterise``) before the bias-range rows of kit/drive.csv were added. With those rows the drive table alone takes 3.4 s (``time python -m athwart_sizer characterise --only drive --jobs 2``). The step is not run in CI. tests/test_characterise.py reruns one point of each table, checks three of the bias-range rows against a plain deck that uses no sweep, and checks that the readers refuse a missing or damaged table.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--pairs``
     - 500
     - device pairs per mismatch geometry
   * - ``--samples``
     - 300
     - resistors per mismatch width and length
   * - ``--jobs``
     - 2
     - ngspice runs at a time
   * - ``--only``
     - all six
     - pelgrom, drive, resistor, mos_capacitance, ring_stage or ring_current
   * - ``--out``
     - kit
     - folder of the tables
   * - ``--work``
     - build/characterise
     - folder of the runs

Models
------

Each deck loads the models exactly as signoff does. A mismatch deck writes out section tt_mm of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, which sets MC_MM_SWITCH to 1 and includes the continuous parameter and model files and the legacy corner files, then ``.option seed=N`` and ``.temp 27``. signoff numbers its samples 1, 2, 3 and so on and gives sample N the seed N. A corner deck writes out section tt, ss or ff with MC_MM_SWITCH at 0, and for ss_cold and ff_hot swaps the nominal resistor and capacitor files for the high or low ones, as signoff does. Those files touch no 1.8 V transistor parameter. ngspice starts with signoff's lines for this kit, among them ``set num_threads=1`` and ``set ngbehavior=hsa``.

The kit draws mismatch per device instance. The draw is an AGAUSS term in each transistor subcircuit's own parameters, so every instance in one run gets its own sample, and a fixed seed repeats the same draws in instance order. One run of N pairs therefore gives N pair samples. The only random term is the threshold shift (delvto), with a standard deviation of sw_mm_vth0 / sqrt(W L mult). For the nfet the kit multiplies this term by the same width and length factors that shape its threshold, so a short or narrow nfet spreads more than area alone predicts.

kit/pelgrom.csv
---------------

One run per type and geometry at tt and 27 C, each with its own seed, holds 500 pairs. Every device has source and body grounded and \|VDS\| at 50 mV, while \|VGS\| is swept from 0 to 1.8 V in 5 mV steps. The threshold is the \|VGS\| at a drain current of 100 nA times W/L, interpolated on the logarithm of the current. The current factor is the largest transconductance divided by \|VDS\|, refined by a parabola through the peak. The table gives the standard deviation over the pairs of the threshold difference and of the relative current-factor difference.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - type
     - nfet or pfet
   * - w_um, l_um
     - drawn width and length of one device, nf 1, or "fit"
   * - samples
     - device pairs (on a fit row, all pairs of the type)
   * - sigma_dvt_mv
     - standard deviation of the threshold difference of a pair
   * - sigma_dbeta_pct
     - standard deviation of the current-factor difference, in % of the pair's mean
   * - a_vt_mv_um, a_beta_pct_um
     - the same times sqrt(W L)
   * - seed
     - the run's seed (empty on a fit row)

The fit row gives A in sigma = A / sqrt(W L), fitted by least squares on each geometry's relative error. Where a geometry is listed, its own row is the better figure. The nfet at L 0.15 um lies well above the fit because of the kit's geometry factors, and the fit overstates the nfet of 2 um width or more at L 1 um and above.

The current-factor difference is no independent draw. The command's output shows it fully correlated with the threshold difference, because a threshold shift moves the mobility degradation of the model. It is small beside the threshold term at any overdrive the comparator uses.

kit/drive.csv
-------------

One row holds one figure of one device, W 1 um and nf 1, at L 0.15, 0.3, 0.5 and 1 um, at the three corners of the specification and at the skews sf and fs at 27 C, which the delay check also runs. The corners are tt at 27 C, ss_cold at -40 C with high resistors and capacitors, and ff_hot at 85 C with low ones. Voltages are magnitudes, so a pfet row reads as its nfet counterpart would.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - corner, process, temp_c
     - the specification's corner, or the skew sf or fs
   * - type, w_um, l_um
     - the device
   * - quantity
     - vt, id, gm or cgg
   * - vgs_v, vds_v, vsb_v
     - bias magnitudes (vgs_v is empty on a vt row)
   * - value, unit
     - V, uA/um, uS/um or fF/um2

.. list-table::
   :header-rows: 1

   * - quantity
     - bias and method
   * - vt
     - constant current 100 nA times W/L at VDS 0.1 V, source grounded, VGS swept in 1 mV steps, body grounded, and for the nfet also with VSB 0.1 to 0.6 V in 0.1 V steps
   * - id
     - full-on at VGS = VDS = 1.1, 1.2 and 1.3 V, and at VGS 0.5, 0.6, 0.7 and 0.8 V with VDS 0.6 V
   * - gm
     - dID/dVGS at VGS 0.5, 0.6, 0.7 and 0.8 V with VDS 0.6 V
   * - cgg
     - imaginary gate current at 1 MHz over 2 pi f, divided by the drawn W L, overlap included, at the gm points and at VGS 1.2 V with VDS 0

The id, gm and cgg points at VDS 0.6 V come with VSB 0 for both types. There gm is the numerical slope of the 1 mV sweep. The full-on current stands for the first-stage tail and the latch tail with their gates at VIN, one row per supply.

The nfet also has id and gm rows at the input pair's bias, where the gate sits at a common mode, the body at ground and the source at the tail node, so that VSB is the common mode less VGS. The common modes are 0.7, 0.76, 0.82, 0.88, 0.94 and 1.0 V. On each of them VGS runs from 0.5 to 0.9 V in 50 mV steps for as long as the tail node stays above ground. gm is the central difference of two devices whose gates are 1 mV apart. The cgg rows at this bias are kept at the 0.88 V common mode only.

.. list-table::
   :header-rows: 1

   * - rows
     - deck
   * - vt at VSB 0, id and gm at VSB 0, full-on id
     - drive_gate, VGS swept from 0 to 1.3 V
   * - vt of the nfet at VSB 0.1 to 0.6 V
     - drive_gate, each device's body held below ground by its VSB
   * - id and gm at the input pair's bias
     - drive_tail, VGS swept from 0.5 to 0.9 V in 10 mV steps, the tail node of each common mode following it
   * - cgg
     - drive_cap, each device on its own DC bias

kit/resistor.csv
----------------

The ladder and the reference resistor are drawn from sky130_fd_pr__res_xhigh_po, which the kit offers at five widths as the subcircuits sky130_fd_pr__res_xhigh_po_0p35 to _5p73 with pins r0, r1 and b. We characterise every width at tt, ss_cold and ff_hot, each with the resistor and capacitor corner that signoff gives it. One row holds one width at one corner.

We checked the model header against signoff's own decks. ``signoff sim signoff/dldo.toml offset --corner ss_cold --samples 2 --schematic`` wrote a deck per sample whose header is, line for line, what the characterise step writes for ss_cold and that seed, and a nominal ff_hot run matched in the same way. A run without ``--schematic`` stopped because no layout exists yet. The header is therefore the one described under Models, with section ss_mm, ff_mm or tt_mm and ``.option seed=N`` for the mismatch runs.

Each resistor sits across its own 0.1 V source with r1 and the substrate at ground. We read the current and the voltage across the body inside the kit's subcircuit, so every resistor gives its body and its two heads apart. Three decks run per corner.

.. list-table::
   :header-rows: 1

   * - deck
     - content
     - gives
   * - resistor_nominal
     - every width at L 5, 10, 20 and 40 um, no mismatch
     - sheet_ohm and length_shrink_um from a straight line of the body resistance against L, and head_ohm as the mean of the heads
   * - resistor_capacitance
     - both ends of each resistor on one source at 1 MHz
     - capacitance_af_per_um2 and head_capacitance_ff from a straight line of the capacitance to the substrate against L
   * - resistor_mismatch
     - 300 resistors of every width at L 10 and 40 um, seed 501, 502 or 503
     - body_pelgrom_pct_um and head_mismatch_pct

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - corner, process, temperature_c, res, cap
     - the specification's corner and its passive corners (typ, high or low)
   * - width_um
     - drawn width
   * - sheet_ohm
     - body resistance per drawn square
   * - length_shrink_um
     - drawn length less the body's electrical length
   * - head_ohm
     - both heads of one resistor together
   * - body_pelgrom_pct_um
     - relative sigma of the body times sqrt(W L), the two lengths pooled
   * - head_mismatch_pct
     - relative sigma of both heads together, the two lengths pooled
   * - capacitance_af_per_um2
     - body capacitance to the substrate per um2 of drawn W L
   * - head_capacitance_ff
     - capacitance to the substrate of both ends together
   * - samples, seed
     - resistors per mismatch length, and the run's seed

A resistor of drawn W and L has nominal resistance sheet_ohm (L - length_shrink_um) / W + head_ohm. The step refuses a body or capacitance that leaves its straight line by more than 0.1%, and heads that change with length by as much. Narrow bodies read above the model's sheet resistance per drawn square, because the model takes 0.056 um from each width and, below W 0.69 um, more for current crowding.

We found three things in the model as ngspice 45 runs it.

- The body has no temperature coefficient. Its model card names one, but the body is a resistor whose value depends on its own voltage, and the sheet resistance comes out equal at -40, 27 and 85 C. The heads follow theirs. The ss_cold and ff_hot sheets therefore differ from tt by the resistor corner alone, so these figures likely understate the spread of silicon over temperature.
- The body's mismatch is the kit's 4.64% um at every width and corner within the sampling error.
- The two heads of one resistor draw their mismatch apart, so both together spread by 1/sqrt(2) of one head.

The figures at W 1.41 and 2.85 um are below, and the table holds all five widths.

.. list-table::
   :header-rows: 1

   * - corner
     - W um
     - sheet ohm
     - heads ohm
     - body % um
     - heads %
     - aF/um2
   * - tt
     - 1.41
     - 2082.7
     - 136.1
     - 4.56
     - 3.76
     - 101.8
   * - tt
     - 2.85
     - 2040.1
     - 89.5
     - 4.63
     - 2.52
     - 103.9
   * - ss_cold
     - 1.41
     - 2395.1
     - 149.1
     - 4.50
     - 3.87
     - 121.1
   * - ss_cold
     - 2.85
     - 2346.1
     - 98.0
     - 4.73
     - 2.68
     - 123.7
   * - ff_hot
     - 1.41
     - 1770.3
     - 110.5
     - 4.70
     - 3.77
     - 82.5
   * - ff_hot
     - 2.85
     - 1734.1
     - 72.7
     - 4.65
     - 2.62
     - 84.2

kit/mos_capacitance.csv
-----------------------

The decoupling on the comparator inputs is an nfet_01v8 with drain, source and body at ground and its gate on the input, near 0.88 V. We take the small-signal gate current at 1 MHz with the gate at 0.6 to 1.1 V in 50 mV steps, divide its imaginary part by 2 pi f and by the drawn W L, and keep overlap and fringe in the figure. W is 6 um and L is 2, 4, 6 and 8 um, one ac deck per corner at tt, ss_cold and ff_hot. Every one of these sizes has a model bin. The step fails, naming the missing bin, on a size that has none.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - corner, process, temperature_c
     - the specification's corner
   * - type, width_um, length_um
     - the device, nf 1
   * - gate_v
     - gate voltage
   * - capacitance_ff_per_um2
     - gate capacitance per um2 of drawn W L

The capacitance at 0.88 V, interpolated between the 0.85 and 0.9 V rows, is in fF/um2.

.. list-table::
   :header-rows: 1

   * - corner
     - L 2 um
     - L 4 um
     - L 6 um
     - L 8 um
   * - tt
     - 7.556
     - 7.493
     - 7.471
     - 7.461
   * - ss_cold
     - 7.603
     - 7.549
     - 7.529
     - 7.519
   * - ff_hot
     - 7.530
     - 7.458
     - 7.435
     - 7.423

About 1 pF per input therefore takes about 134 um2 of gate, for instance W 6 um and L 8 um three times over.

kit/ring_stage.csv
------------------

The ring clock is eleven current-starved stages, and equation (6) of the reference paper (Section 3.2) sets its period from the pull-up delay t_pu and the pull-down delay t_pd of one stage. This table gives both delays of the unit stage of athwart_sizer/cells/ring_clock.py against its two currents. The stage is the starving pfet MPS (PULL_UP), the inverter pfet MPI (INVERTER_P), the inverter nfet MNI (INVERTER_N) and pull_down_units repeated CURRENT_UNIT nfets MNS. The step imports these sizes from the cell, and the table's second line names them, so a test fails when the cell changes and the table does not.

We measure in a ring of eleven identical plain stages without the enable, because a stage's delay depends on the slope of its input, which the neighbouring stage's other edge sets. An ideal current I_pu flows out of a PB diode, one MPD identical to MPS, so every MPS mirrors it 1:1. An ideal current I_unit feeds an NB diode, one diode-connected CURRENT_UNIT nfet, and every MNS mirrors it, so a stage pulls down with pull_down_units times I_unit. The bias has its own 1.2 V supply, so the ring's supply source carries the stages alone. Every device has the junction areas and perimeters that the schematic netlist gives it. The ring starts from alternate levels, since an odd ring's operating point sits at mid-rail.

At N6 we read t_pu from N5 crossing VDD/2 falling to N6 crossing VDD/2 rising, t_pd the other way, and the period between rising crossings of N6. Each figure is the mean over five cycles after the first two. The supply current and the PB and NB voltages are averaged over the same cycles. A ring with fewer than eight rising edges at N6 within its stop time is run once more, four times as long, and a ring still short of its edges stops the step with an error. The step never writes such a point as a row.

ngspice takes steps of several edge times on these constant-current ramps unless the step is capped, so each run is sized from bounds on the node capacitance. The largest step is 1/20 of the delay of 10 fF at the larger current over half the supply, and the stop time is eight periods of 25 fF at both currents. Three tt points rerun through ``ring_stage_rows`` with RING_STEPS_PER_DELAY at 80 moved by no more than 0.1% in either delay.

The grid is the product of the pull-up currents 0.25, 0.5, 1, 2, 4, 8 and 16 uA, the unit currents 0.5, 1, 2 and 3 uA and 1, 2 or 3 pull-down units, at the five corners tt, ss_cold, ff_hot, sf and fs. VDD is 1.2 V, the specification's VIN, and the table holds no other supply.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - corner, process, temperature_c
     - the corner
   * - supply_v
     - VDD of the ring
   * - pull_down_units, unit_ua
     - MNS devices per stage and the NB diode's current I_unit
   * - pull_up_ua, pull_down_ua
     - the PB diode's current I_pu and the stage's pull-down current, pull_down_units times unit_ua
   * - t_pu_ns, t_pd_ns, period_ns
     - the delays at N6 and the period
   * - supply_ua
     - mean current of the eleven stages from VDD
   * - pull_up_gate_v, pull_down_gate_v
     - mean PB and NB

The figures at a pull-up of 1 uA and two pull-down units of 1 uA are below.

.. list-table::
   :header-rows: 1

   * - corner
     - t_pu ns
     - t_pd ns
     - MHz
     - supply uA
     - PB V
     - NB V
   * - tt
     - 8.05
     - 5.07
     - 6.93
     - 1.02
     - 0.463
     - 0.846
   * - ss_cold
     - 11.10
     - 6.10
     - 5.29
     - 0.73
     - 0.253
     - 0.897
   * - ff_hot
     - 6.19
     - 5.40
     - 7.84
     - 1.65
     - 0.663
     - 0.798
   * - sf
     - 9.66
     - 4.54
     - 6.40
     - 0.93
     - 0.331
     - 0.803
   * - fs
     - 6.74
     - 5.71
     - 7.30
     - 1.10
     - 0.592
     - 0.891

We found four things in the table.

- The pull-down delay depends on the pull-up current and the other way round, because each stage's input edge is its neighbour's other edge. At tt with two units of 1 uA, t_pd falls from 9.75 ns to 2.56 ns as the pull-up goes from 0.25 to 16 uA.
- Above about 4 uA the pull-up delay no longer scales as 1/I_pu. PB falls, so the starving pfet leaves saturation and the inverter pfet and the input's slope take over the edge.
- The PB diode cannot carry 16 uA with PB above VSS at ss_cold and sf, where the ideal source drives PB to -0.097 and -0.034 V. The table keeps these rows, and ``Tables.ring_stage`` refuses every point that leans on them.
- A slow pull-down lets a strong pull-up cross VDD/2 before its input does. At ff_hot with one unit of 0.5 uA and a pull-up of 8 or 16 uA, t_pu is -0.86 and -1.54 ns. The period still equals eleven stage delays, and ``Tables.ring_stage`` refuses every point that leans on a delay that is not positive.

The pull-up delay times I_pu over half the supply at 0.25 uA and two units of 1 uA comes to 15.6 fF at ss_cold and 8.4 fF at ff_hot, against about 9.5 fF of gate on the next stage. The pull-up's charge per edge therefore moves with the corner more than the node's capacitance can. We have not separated the mirror's copy error from the node's charge.

kit/ring_current.csv
--------------------

Every ring current is a whole number of CURRENT_UNIT nfets whose gate is at VREF. This table gives the drain current of one such device, W 0.42 um and L 4 um with the schematic netlist's junctions, source and body at ground. One DC deck per corner sweeps the gate in 1 mV steps with one device at each VDS, and we keep VGS 0.80 to 0.96 V in 20 mV steps at VDS 0.2, 0.4 and 0.6 V, at the same five corners.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - corner, process, temperature_c
     - the corner
   * - type, width_um, length_um
     - the device, nf 1
   * - vgs_v, vds_v
     - the bias
   * - current_ua
     - drain current

The current of one unit at VGS 0.88 V, the specification's VREF, is in uA.

.. list-table::
   :header-rows: 1

   * - corner
     - VDS 0.2 V
     - VDS 0.4 V
     - VDS 0.6 V
   * - tt
     - 0.993
     - 1.183
     - 1.203
   * - ss_cold
     - 0.792
     - 0.859
     - 0.872
   * - ff_hot
     - 1.139
     - 1.484
     - 1.522
   * - sf
     - 1.188
     - 1.488
     - 1.518
   * - fs
     - 0.800
     - 0.909
     - 0.923

Runs
----

The ring tables come from ``python -m athwart_sizer characterise --only ring_stage --jobs 3`` and the same command with ``--only ring_current``. The first ran 420 rings and one longer rerun in 1246 s of wall time on three cores, and the second took 1 s. The tests rerun one ring point at tt and the whole tt corner of the current table, and compare the period of one tt ring with a plain transient that writes its devices as the schematic netlist does, at a step four times finer, within 0.5%. That transient gave 144.38 ns against the table's 144.27 ns. A hand check holds t_pu and t_pd at tt, pull-up 2 uA and two units of 1 uA, to a node charge per volt between the next stage's gate capacitance from kit/drive.csv and twice that. Every row's eleven stage delays must make its period within 0.5%.

The committed passive tables come from ``python -m athwart_sizer characterise --only resistor --jobs 2`` and the same command with ``--only mos_capacitance``. The first took 11 s of wall time and the second 2 s, and a second run of each wrote the same figures. The tests re-simulate one point of each table with a plain deck. These are the resistance and the capacitance to the substrate of a W 2.85 um, L 25 um resistor at ss_cold within 0.1%, the relative sigma of 400 whole resistors of W 1.41 um and L 20 um at ff_hot with a seed of none of the table's within three combined standard errors, and the gate charge that a 10 mV transient step about 0.85 V draws into a W 6 um, L 4 um nfet at ss_cold within 0.5%. They also hold the tt sheet resistance and the poly capacitance to the model's equations within 0.1%, and every row's mismatch to the kit's coefficients within three standard errors.

Bias range
----------

The sizer reads the tables at the specification's own VIN and VREF, and refuses a specification outside what they hold, naming the field. VIN must lie within 1.1 to 1.3 V, where the full-on current is interpolated linearly between the supplies. VREF must lie within 0.7 to 1.0 V. There the input pair's VGS for a given current comes by log interpolation of the current on each common mode and linearly between common modes, and its threshold at the resulting VSB linearly between the vt rows. The pair's overdrive is VGS less that threshold. Within that range the sizer also refuses a VREF that cannot hold the input pair in strong inversion at some corner, by the rule that athwart_sizer/cells/double_tail.py states under INPUT PAIR BIAS. A corner of the specification must match the process and temperature of the rows of its name.

Readers
-------

athwart_sizer/characterise.py offers ``read_pelgrom(path)``, ``read_drive(path)``, ``read_resistor(path)``, ``read_mos_capacitance(path)``, ``read_ring_stage(path)`` and ``read_ring_current(path)``. Each returns a list of dicts, one per row, with numbers as floats and empty fields as None. Each raises ValueError naming the file, the line and the field on a missing table, a wrong header, a field that is no number or out of range, a duplicate row, or a type without its fit row.

The sizer reads the passives through ``Tables.resistor(corner, width)``, which gives the row of that corner and drawn width, and ``Tables.mos_capacitance(corner, gate_voltage, length)``, which gives F per um2 linear in gate voltage at a characterised length. Both refuse, by name, a corner or a size that the table lacks, and the second refuses a gate voltage outside 0.6 to 1.1 V.

The sizer reads the ring through ``Tables.ring_stage(corner, pull_up_ua, pull_down_ua, pull_down_units)``, which gives (t_pu, t_pd) in ns, and ``Tables.ring_unit_current(corner, vgs, vds)``, which gives the current unit's drain current in uA. The first takes the logarithm of each delay bilinear in the logarithms of the two currents, at a characterised number of pull-down units. It refuses, by name, a current outside the grid, a supply bound by ``Tables.at`` other than the table's VDD, an incomplete grid, and a point that leans on a row whose PB lies below VSS, whose NB lies above VDD or whose delay is not positive. The second takes the logarithm of the current linear in VGS on each characterised VDS and the current linear between them, and refuses a VGS or VDS outside the table. ``Tables.load`` needs both files, as it needs the other four.
