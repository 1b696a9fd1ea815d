Ring clock
==========

The ring clock is an eleven-stage current-starved ring whose pull-up and pull-down currents are whole numbers of VREF-gated units. Its topology and sizing live in athwart_sizer/cells/ring_clock.py. This note covers the layout.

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
