Ring clock
==========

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

These figures come from ``signoff sim signoff/dldo.toml ring --corner CORNER --schematic --samples 0`` on the sizing file of this branch, with the stated 150 fF load.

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

The own check's deck is the same template with the kit header of characterise.model_header and the netlist included. On the same schematic it gave every figure within 0.7% of the signoff runs above.

Extracted runs
~~~~~~~~~~~~~~

The layout on main is still the row placer's, so its wiring loads every node far more than the compact floorplan of the layout section will. We extracted it with ``signoff extract signoff/dldo.toml ring_clock`` and ran ``signoff sim signoff/dldo.toml ring --corner tt --samples 0 -j 1``. The whole run, all four cases and deck loading included, took 28.1 s of wall time and 27.4 s of user time on one core. A plain 6 us transient of the same extracted deck, run outside the bench, showed CLK rising every 1.305 us (0.77 MHz) at tt, so no window held two rising edges and every rate printed 0 MHz. Before KLU was enabled in the deck, the same run took 144 s.

We then built the compact floorplan from its branch, before it was merged, in a scratch copy of the project with this bench added, and ran the same command at each corner on one core.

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

``make crossings`` runs the ring bench at every crossing corner of signoff/crossings.toml and lists its figures in the crossings table (Crossings), which no row judges. Those runs are on the extracted layout of main, so every rate there reads 0 MHz for the reason given above. To see the ring itself at the crossings we ran ``signoff sim signoff/crossings.toml ring --corner CORNER --schematic --samples 0`` at each of them.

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

The sizing file of this branch has no prediction.ring_clock yet and design/decision.csv does not exist, so the check fails naming the first of them and has not been run on the design.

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
