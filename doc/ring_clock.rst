Ring clock
==========

The ring clock is an eleven-stage current-starved ring whose pull-up and pull-down currents are whole numbers of VREF-gated units. Its topology, sizing rule and floorplan live in athwart_sizer/cells/ring_clock.py.

Design
------

Every current is a whole number of one nfet_01v8 unit (W 0.42 um, L 4 um) with its gate at VREF. Each stage pulls down through its own units. The pull-ups mirror the reference units through the diode PB, which is 1:1 with each stage's starving pfet. A pfet biased from VREF would sit in deep subthreshold (design review R3), so no current in the cell depends on a pfet's gate at VREF.

The two boost pairs compare VH with VREF (undershoot) and VL with VREF (overshoot). Their tails are VREF-gated units, switched on by UNDER or OVER and by EN, and their current flows into PB. The boost therefore adds pull-up current only, and the steady ring is sized with the pull-up the slower edge, so that the extra current shortens the period. With VOUT at 0 V the whole undershoot tail flows into PB, which sets the ceiling (R4).

CLK is N11 through three inverters, so it is high while a ring node is low. By equation (6) of the reference paper (Section 3.2) that is T_res = 6 t_pu + 5 t_pd, the longer phase when t_pu > t_pd. With EN low, PB is pulled to VSS with its diode opened and stage 1 (a NAND with EN) holds N1 high, so every node rests at a defined level. The boost pairs still conduct from VDD into PB while VREF and VH or VL are up, so the disabled ring draws supply current until VOUT has discharged, and at ff_hot its leakage alone is over the power-down stretch row.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - VREF
     - input
     - the reference, gate of every current unit
   * - VH, VL
     - input
     - the ladder's window taps, inputs of the boost pairs
   * - UNDER, OVER
     - input
     - the detector's flags, each enabling one boost tail
   * - EN
     - input
     - enable, active high
   * - CLK
     - output
     - the clock of the main comparator and the registers

Sizing
------

The size step reads the stage delays from kit/ring_stage.csv (t_pu and t_pd of one stage against its pull-up and pull-down currents) and the unit current from kit/ring_current.csv, both at VIN 1.2 V. The stage table has no wiring, so each delay is stretched by the share that 8 fF of wiring adds to a node's own capacitance. The 8 fF is what ``signoff extract signoff/dldo.toml ring_clock`` gave on N1 to N10 of the drawn floorplan (6.3 to 8.1 fF).

The rule takes, from 1 to 3 reference units and 1 to 3 pull-down units, the pair with the pull-up the slower edge at every corner, then the most tail units whose ceiling keeps CLK's high phase 25% over the buffered decision and the register setup (design/decision.csv, doc/decision.rst) and under the specification's clock ceiling, and that the pull-up mirror can carry at every corner. Of the pairs whose steady rate keeps the ring within its 5 uA share of the quiescent budget, it takes the one with the fewest corners under the start-up estimate's least rate, then the one nearest the specification's 8 MHz at tt. The start-up estimate is a first one: the coarse ramp at the ceiling with 20 coarse units, one more each cycle, then 12 steady cycles for the fine loop. The loop model will replace it.

The CLK load named in the sizing file is 188.3 fF: the main comparator's clocked gates (66.8 fF), 40 sky130_fd_sc_hd__dfrtn_1 CLK_N pins at 1.789 fF and 50 fF of wiring. The sizing file also names the buffer between Q (or QB) and the register selects, sky130_fd_sc_hd__buf_8, and its load, 40 mux2_1 S pins and 120 fF of wiring.

The sized ring has 1 reference unit, 3 pull-down units per stage and 8 units in each boost tail. The prediction below is from design/sizing_report.md (``python -m athwart_sizer size``). The extracted figures come from ``signoff sim signoff/dldo.toml ring --corner C --samples 0`` on the RC-extracted cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Steady rate, predicted / extracted (MHz)
     - 5.42 / 4.90
     - 3.09 / 2.69
     - 7.53 / 7.06
   * - Boost, undershoot and overshoot, extracted (MHz)
     - 11.92, 12.52
     - 6.75, 6.51
     - 17.23, 18.69
   * - Ceiling, predicted / extracted (MHz)
     - 18.42 / 12.53
     - 10.45 / 7.03
     - 27.78 / 18.42
   * - CLK high phase at the ceiling, predicted / extracted (ns)
     - 27.3 / 38.9
     - 48.8 / 70.6
     - 17.7 / 26.5
   * - Buffered decision plus setup (ns)
     - 9.2
     - 24.3
     - 6.2
   * - Steady duty of CLK, extracted
     - 0.540
     - 0.558
     - 0.529
   * - t_pu, t_pd at N5 to N6, predicted / extracted (ns)
     - 10.69, 6.08 / 10.10, 6.32
     - 19.73, 9.70 / 19.31, 10.53
     - 6.76, 5.32 / 6.29, 5.16
   * - Supply current with the CLK load, steady, predicted / extracted (uA)
     - 4.38 / 4.15
     - 2.67 / 2.39
     - 5.95 / 6.68

Equation (6) with the table's delays holds the extracted steady period within 1.07 to 1.15 and the duty within 1.05 to 1.08 (``checks ring``, below). The ceiling is predicted about 1.5 times too fast. We have not separated the cause. One candidate is the tail's drain voltage, which the prediction takes equal to the reference's while in the cell the tail sits under the pair and two switches. The ceiling only has to stay under its bound, which it does with room, and the high phase at the ceiling is longer than predicted, so the error is on the safe side for the comparator.

The steady rate is not near 8 MHz. With the drawn wiring, a faster ring of this unit stage (2 reference units) leaves the pull-down the slower edge or breaks the ring's 5 uA share at ff_hot. At ss_cold the extracted steady rate (2.69 MHz) is under the 3.48 MHz at which the first start-up estimate meets 5 us. This is the listed miss misses:ring_startup_rate, checked by ``make check-ring-startup``. A stage with less capacitance per node, and a longer current unit to keep the current down, is the next step, and the loop model will say how fast the steady ring must be.

Metastability
-------------

The latch's regeneration time constant (design/decision.csv) is 2.22 ns at tt, 26.1 ns at ss_cold and 0.49 ns at ff_hot. The sizing report gives the input below which Q or QB is short of its rail at the falling edge, from the time constant and the time left after the 1 mV decision and the setup. At the predicted ceiling that is 0.29 uV at tt, 391 uV at ss_cold and far under 1 uV at ff_hot, and at the steady rate 4.25 uV at ss_cold. The ss_cold latch is slow, so inputs under about 0.4 mV are undecided at the ceiling there. The controller will take this figure into its register timing.


Layout
------

The eleven stages stand in one row of columns, drawn as the subcell ring_clock_stages. Each column holds one stage. The pull-down units are stacked at the foot and share their tap bars, the inverter nfet sits on top of them, and the pull-up units stand beside the inverter pfet in a band of n-well across the row. Stage 1 adds the enable nfet beside its inverter nfet and the enable pfet beside its inverter pfet.

The columns run in the order 1, 11, 2, 10, 3, 9, 4, 8, 5, 7, 6 from left to right. Every link then spans at most two columns, and the return from N11 to N1 spans one. The links and EN run on met3 in a band between the nfets and the pfets, where tracks whose spans overlap take separate levels. VSS and VREF run on met3 along the foot of the row, VDD along the pfet tap bars and PB above the pfets. Each terminal reaches its track on a met2 lane. The tap rings of one column are joined by li, and the p+ and n+ implants and the n-well are filled across the narrow gaps between devices.

The mirror with its switches, the two boost pairs with their tails, the enable inverter and the CLK buffer stand in columns to the left of the row, drawn as the subcell ring_clock_support. The block takes the row's VSS, VREF, VDD and PB tracks and the levels of its band, so EN and N11 run on one level from stage 1 and stage 11 into the block. Band nets of the block that find no free level in the row's band take tracks over the block's pfets, where the row draws no met3. Every terminal keeps a lane position of its own, and a source on its rail is tied to the device's ring on met1.

The nfet and pfet of each of the first two buffer inverters share a column, as do the enable nfet and pfet and the two switches that hold PB, because every lane position they both use carries one net. The two boost tails are stacked in one column in the same way. A pair that would need one lane for two nets, or that does not fit under the pfet band, falls back to two columns, and the last buffer pfet, which is taller than the band, stands on the foot. Every count and width comes from the sizing file, so a change of pull_up_units, pull_down_units, reference_units, tail_units or a width moves the floorplan with it. The nine ports are labelled on met4 straps in the top cell over the block.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Stage row (ring_clock_stages)
     - 65.5 um by 18.1 um, 1183 um2
   * - Support block (ring_clock_support)
     - 49.2 um by 17.8 um
   * - Whole cell
     - 115.4 um by 18.1 um, 2091.1 um2 (the earlier floorplan, with the block placed above the row by the shared row placer, drew 5734.9 um2)
   * - DRC
     - no violation in the kit's KLayout deck nor in Magic's full rules
   * - LVS
     - 86 devices and 9 ports match
   * - Wiring after extraction
     - 307.6 fF and 1447 resistors

The figures come from ``make layout`` and ``signoff run signoff/dldo.toml --only drawn`` on the sizes in the sizing file.

We also drew two other sets of sizes from a sizing file that holds the ring clock alone, as the layout tests do. We wrote its schematic netlist and layout into build through the views, devices and layout functions of the package, because the command line asks for the sizing report, and then ran the same sign-off command. In the second set the two tails no longer fit one column and the last buffer pfet is taller than the cell, so the cell grows.

.. list-table::
   :header-rows: 1

   * - Sizes
     - Devices
     - Area
     - DRC and LVS
   * - pull_down_units 3, pull_up_units 2, reference_units 2, tail_units 3
     - 108
     - 2278.7 um2
     - clean, 9 ports match
   * - pull_down_units 1, pull_up_units 3, reference_units 3, tail_units 8, boost pair W 2 um, buffer widths 2 and 1, 6 and 3, 20 and 10 um
     - 109
     - 2700.6 um2
     - clean, 9 ports match

Planted fault
-------------

The fault ring_stage_open (tests/faults/ring_stage_open.patch) leaves the source strips of the pull-up units of stage 6 off the VDD tap ring. SP6 then has no supply, while every gate is still driven. The faulty layout fails LVS, so ``signoff extract`` writes no netlist for it. We simulated the C-only netlist that Magic extracted in that LVS run instead, with its port labels renamed in the cell's port order. The clean cell was simulated from ``signoff extract signoff/dldo.toml ring_clock``. On the present floorplan we applied the patch and ran ``signoff run signoff/dldo.toml --only drawn``, where LVS finds the pfet source on VDD missing.

The deck tests/cases/ring_stage_open.sp drives VREF at 0.88 V, VH at 0.93 V and VL at 0.83 V from ideal sources, holds UNDER and OVER low and raises EN at 10 ns. It runs for 3 us in plain ngspice with one thread, from a folder that holds the corner's kit section (corner.spice) and the netlist (netlist.spice). The table gives the CLK swing and the mean supply current over the last microsecond.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK swing, fault
     - Supply, fault
     - CLK swing, clean
     - Supply, clean
   * - tt
     - 0.28 uV
     - 1.19 uA
     - 1.26 V
     - 3.52 uA
   * - ss_cold
     - 0.14 uV
     - 0.83 uA
     - 1.25 V
     - 2.11 uA
   * - ff_hot
     - 0.26 uV
     - 1.80 uA
     - 1.27 V
     - 5.58 uA

With the fault the ring stops at every corner with CLK held low, while the clean cell runs. We simulated both on the earlier floorplan, which drew the support devices above the row, and have not repeated the simulation on the present one. The fault has no [[fault]] entry yet, because it must fail startup_time on the whole regulator.

Bench
-----

The ring bench runs ring_clock with ideal supplies and inputs and reads the rate of CLK in the steady state, in both boosted states and with VOUT at 0 V, where the undershoot tail alone sets the ceiling. The benches step writes it to build/benches/ring.sp from athwart_sizer/templates/bench_ring.sp.j2 whenever the sizing file holds a ring_clock cell, and signoff/dldo.toml names it as the bench ring.

.. list-table::
   :header-rows: 1

   * - Source
     - Node
     - Value
   * - VDD
     - VDD
     - {vdd}, set by signoff at each corner
   * - VREF
     - VREF
     - vref_v of the sizing file
   * - VVH, VVL
     - VH, VL
     - set by each case
   * - VUNDER, VOVER
     - UNDER, OVER
     - 0 V or VDD, set by each case
   * - VEN
     - EN
     - low at the start, rising at 5 ns with a 0.1 ns edge
   * - CLOAD
     - CLK
     - 150 fF until the sizing file states the load as prediction.ring_clock.clk_load_ff
   * - XDUT
     - VDD VSS VREF VH VL UNDER OVER EN CLK
     - the ring_clock cell

The stated load stands for the CLK_N pins of about 40 dfrtn_1 registers, the comparator's clock devices and their wiring.

Each case is its own transient run after alterparam and reset, so every case starts from the still ring that EN low holds. The window opens two periods of the specification's steady clock after EN rises and holds ten such periods in the steady case and five in the boosted ones.

.. list-table::
   :header-rows: 1

   * - Case
     - VH
     - VL
     - Flag high
     - Rate printed as
   * - steady
     - VREF + 24 mV
     - VREF - 24 mV
     - none
     - steady_mhz
   * - undershoot
     - VREF - 100 mV
     - VREF - 124 mV
     - UNDER
     - boost_mhz
   * - overshoot
     - VREF + 124 mV
     - VREF + 100 mV
     - OVER
     - boost_over_mhz
   * - ceiling
     - 0 V
     - 0 V
     - UNDER
     - ceiling_mhz

The bench also prints high_ns (the CLK high phase in the ceiling case), and from the steady case steady_high_ns, duty (the high share of CLK), supply_ua (the mean VDD current over the window) and the stage delays t_pu_ns and t_pd_ns. A stage delay is read at the inner stage from N5 to N6, from the input's crossing of VDD/2 to the output's, because stage 1 is the NAND with EN and N11 also drives the CLK buffer.

Every figure comes from counted edges, never from a measure that can fail. The deck finds each crossing of VDD/2 in the linearised trace, interpolates its time between the two samples, and pairs each starting edge in the window with the next ending edge. A rate is the number of periods over the time from the first to the last rising edge of CLK. A window with fewer than two rising edges prints 0 MHz and a high phase of 0 ns, so a ring that stops still prints every figure.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from ``signoff sim signoff/dldo.toml ring --corner CORNER --schematic --samples 0`` on the first sizes of the cell (1 reference unit, 2 pull-down units and 4 tail units), before the ring was sized, with a stated 150 fF load. The sized ring's figures are in the Sizing section.

.. list-table::
   :header-rows: 1

   * - Corner
     - steady_mhz
     - boost_mhz
     - boost_over_mhz
     - ceiling_mhz
     - high_ns
     - steady_high_ns
     - duty
     - supply_ua
     - t_pu_ns
     - t_pd_ns
   * - tt
     - 8.591
     - 17.06
     - 17.92
     - 17.91
     - 27.64
     - 60.95
     - 0.524
     - 4.67
     - 6.26
     - 4.15
   * - ss_cold
     - 4.977
     - 9.910
     - 9.597
     - 10.29
     - 48.05
     - 106.5
     - 0.530
     - 2.72
     - 11.60
     - 6.38
   * - ff_hot
     - 11.68
     - 23.69
     - 25.46
     - 25.38
     - 19.16
     - 44.50
     - 0.520
     - 7.09
     - 4.00
     - 3.66

Equation (6) with the measured inner-stage delays gives a period 1.6% shorter than the measured one at each corner and a duty 2.8 to 3.5% lower. We have not separated the causes. The NAND stage and the buffer's load on N11 are the likely ones, since the inner stage sees neither. At ff_hot the two stage delays differ by only 9%, so a swap of the pull-up and pull-down currents moves each by little there.

The own check's deck is the same template with the kit header of simulate.model_header and the netlist included. On the same schematic it gave every figure within 0.7% of the signoff runs above.

Extracted runs
~~~~~~~~~~~~~~

The first layout, drawn by the shared row placer on the first sizes, loaded every node far more than the compact floorplan of the layout section does. We extracted it with ``signoff extract signoff/dldo.toml ring_clock`` and ran ``signoff sim signoff/dldo.toml ring --corner tt --samples 0 -j 1``. The whole run, all four cases and deck loading included, took 28.1 s of wall time and 27.4 s of user time on one core. A plain 6 us transient of the same extracted deck, run outside the bench, showed CLK rising every 1.305 us (0.77 MHz) at tt, so no window held two rising edges and every rate printed 0 MHz. Before KLU was enabled in the deck, the same run took 144 s.

We then ran the same command at each corner on one core, on an earlier compact floorplan and the first sizes, in a scratch copy of the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - steady_mhz
     - boost_mhz
     - boost_over_mhz
     - ceiling_mhz
     - high_ns
     - duty
     - t_pu_ns
     - t_pd_ns
     - Wall time
     - User time
   * - tt
     - 4.459
     - 8.489
     - 8.893
     - 8.867
     - 53.25
     - 0.532
     - 11.02
     - 7.87
     - 21.0 s
     - 20.4 s
   * - ss_cold
     - 2.481
     - 4.901
     - 4.752
     - 5.085
     - 93.99
     - 0.547
     - 21.20
     - 12.75
     - 18.3 s
     - 17.8 s
   * - ff_hot
     - 6.407
     - 12.33
     - 13.11
     - 13.05
     - 36.15
     - 0.519
     - 6.77
     - 6.50
     - 21.3 s
     - 20.8 s

One extracted run of every case therefore takes about 21 core-seconds, within the 60 core-second budget. The wiring roughly halves every rate against the schematic, so a prediction taken from stages without wiring is about a factor of 2 too fast, and the own check's period band will refuse it.

The steady window of 1.25 us reads every rate of 1.6 MHz or more, and each boosted window of 0.625 us every rate of 3.2 MHz or more. The slowest extracted rates above lie inside both.

Crossings
~~~~~~~~~

``make crossings`` runs the ring bench at every crossing corner of signoff/crossings.toml and lists its figures in the crossings table (Crossings), which no row judges. The crossing table holds the extracted sized ring, from ``signoff sim signoff/crossings.toml ring --corner CORNER --samples 0`` at each crossing corner. Earlier, on the first sizes and before the compact floorplan existed, we ran ``signoff sim signoff/crossings.toml ring --corner CORNER --schematic --samples 0`` at each of them, with the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - steady_mhz
     - boost_mhz
     - ceiling_mhz
     - high_ns
     - duty
     - supply_ua
     - t_pu_ns
     - t_pd_ns
   * - ss_cold_low
     - 4.977
     - 9.91
     - 10.29
     - 48.05
     - 0.530
     - 2.72
     - 11.6
     - 6.38
   * - ff_hot_high
     - 11.68
     - 23.68
     - 25.38
     - 19.16
     - 0.520
     - 7.09
     - 4
     - 3.66
   * - ss_hot
     - 7.611
     - 15.13
     - 15.94
     - 31.34
     - 0.525
     - 4.12
     - 6.59
     - 5.16
   * - ff_cold
     - 8.879
     - 18.83
     - 19.63
     - 24.93
     - 0.523
     - 4.89
     - 6.37
     - 3.69
   * - sf
     - 8.923
     - 16.82
     - 18.28
     - 26.55
     - 0.515
     - 4.93
     - 6.65
     - 3.36
   * - fs
     - 7.094
     - 14.52
     - 15.25
     - 33.32
     - 0.535
     - 3.82
     - 6.83
     - 5.78
   * - ff_hot_low_vin
     - 11.77
     - 23.55
     - 25.13
     - 19.54
     - 0.517
     - 6.37
     - 3.79
     - 3.82

ss_cold_low and ff_hot_high repeat ss_cold and ff_hot exactly, since the ring holds no kit resistor or capacitor. At ff 85 C with VIN at 1.1 V the pull-down is slower than the pull-up by 1%, so there the pull-up is no longer the slower direction in the steady state, and a swap of the two currents would move each delay by only 1%. sf has the widest spread of the two stage delays, a ratio of 2.0.

Own check
---------

``python -m athwart_sizer checks ring --spec specs/dldo.toml --netlist build/extracted/ring_clock.spice`` runs the bench deck on the extracted ring at tt, ss_cold and ff_hot, two corners at a time, and holds each corner to three sets of limits.

.. list-table::
   :header-rows: 1

   * - Part
     - Measured
     - Held against
     - Limit
   * - targets
     - steady_mhz
     - steady_min_mhz and steady_max_mhz of prediction.ring_clock
     - inside the bounds, bounds included
   * - targets
     - ceiling_mhz
     - ceiling_max_mhz of prediction.ring_clock
     - at or under the bound, and above 0 MHz
   * - targets
     - high_ns
     - decision_ns plus setup_ns of design/decision.csv
     - at or over the sum
   * - equation (6)
     - period from steady_mhz
     - T_res + T_quan from t_pu_ns and t_pd_ns of prediction.ring_clock
     - ratio strictly between 0.75 and 1.3
   * - equation (6)
     - duty
     - T_res / (T_res + T_quan)
     - ratio strictly between 0.9 and 1.1
   * - R17
     - t_pu_ns and t_pd_ns at N5 to N6
     - t_pu_ns and t_pd_ns of prediction.ring_clock
     - ratio strictly between 0.8 and 1.25, and nearer its own prediction than the other direction's

Both ratio bands of equation (6) exclude a factor of 2 either way. The last condition makes the stage tolerance tighter than a swap at every corner, because a ring whose pull-up and pull-down currents are swapped puts each measured delay nearer the other prediction. Equal predictions therefore fail, since they cannot show a swap. A corner whose ring does not oscillate in every case fails, and so do a missing or garbled prediction, a missing decision table, column or corner, and a netlist without the ring's ports or the nets N5 and N6.

On the sized and drawn ring, ``python -m athwart_sizer checks ring --spec specs/dldo.toml --netlist build/extracted/ring_clock.spice`` passes at every corner, with period ratios of 1.108, 1.148 and 1.065 and duty ratios of 1.054, 1.081 and 1.048 (tt, ss_cold, ff_hot), as the Sizing section gives.

Test rings
~~~~~~~~~~

tests/cases/ring_checks_cases.py writes two rings of ring_clock's unit stages whose starving devices mirror ideal currents, one with 1 uA of pull-up and 2 uA of pull-down and one the other way round. The figures below are the tt row of ``python -m athwart_sizer checks ring --sizing tests/cases/ring_checks_sizing.json --decisions tests/cases/ring_checks_decision.csv --netlist tests/cases/ring_checks_RING.spice``.

.. list-table::
   :header-rows: 1

   * - Ring
     - steady_mhz
     - duty
     - t_pu_ns
     - t_pd_ns
   * - pull_down_strong
     - 7.102
     - 0.524
     - 7.708
     - 4.871
   * - pull_up_strong
     - 8.675
     - 0.494
     - 4.830
     - 5.570

The stronger current shortens its own direction in both rings, and the duty moves across one half. The pull-down does not halve when its current doubles, most likely because the inverter nfet at L 0.5 um adds a delay of its own. Held to its own delays, each ring passes. Held to its delays swapped, each ring keeps its period exactly and its duty within the band, and fails on the stage delays alone, which is the case of R17. A stand-in of ideal pulses with a known period, high phase and delay gives back every figure to 0.1%, and a ring that never starts prints 0 for every figure.
