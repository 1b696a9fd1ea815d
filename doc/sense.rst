Sense front end
===============

The sense cell compares the ladder's feedback tap with the reference. It holds the ladder (XLAD), the main comparator (XCMP), the reference resistor RREF and two blocks of MOS decoupling. VREF reaches the comparator's INN through RREF, which equals the Thevenin resistance of the VFB tap and is made of the ladder's unit resistor. MCF on VFB and MCR on VREFC are equal nfet_01v8 capacitors, so the input pair's kickback is common-mode to first order (the architecture note, Ladder and window).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Description
   * - VDD
     - top
     - comparator supply
   * - VSS
     - top
     - ground, substrate, ladder foot and the body of every resistor
   * - CLK
     - top
     - comparator clock
   * - VOUT
     - left
     - top of the ladder
   * - VREF
     - bottom
     - reference, reaches INN through RREF
   * - Q, QB
     - top
     - comparator outputs

The inner nets VH, VFB, VL and VREFC are labelled in the top cell as well, so benches can probe them.

Sizing
------

The size step sizes RREF and the decoupling from the ladder and the comparator that it sized before.

- RREF is the VFB tap's Thevenin resistance in whole ladder units, 8 units in this release, which the ladder's counts make exact.
- The decoupling is the largest nfet_01v8 capacitance that keeps each input's time constant (the tap or RREF times the decoupling and the pair's gate) within a quarter of the steady clock period at every corner. Until the ring sets it, the steady rate at a corner follows the specification's ceiling at that corner, so ff_hot, with 11.2 MHz and 22.3 ns, binds. Within 5% of the largest capacitance it takes the fewest and largest devices, 3 units of W 6 um and L 6 um per input, about 0.96 pF with the gate.
- The kick on an input is the charge that the pair's gate takes over a whole decision, when FN, FP and the common source end at ground and the channel is inverted at the full VREF, over the input's capacitance. Only the part drawn while the pair integrates (the common source falling from a source follower's level to the tail voltage) reaches the decision, about a quarter of it. The kick left across the two inputs is that part times 1% for the difference of their wiring and the ladder's own capacitance, plus the average offset that each edge's charge leaves where RREF and the tap differ. It must stay within the kick's share of the systematic budget, half of what the dead band leaves.

Matched RC meets both bounds for this specification, so no neutralising capacitor is built. Where it cannot, the sizer stops with an error naming accuracy.systematic_mv, as it does for VIN 1.1 V, where no ladder near the tap ratio has a whole-unit Thevenin resistance. The sizing report (section Sense) gives the Thevenin resistance, RREF, the decoupling, the time constant, the kick and the kick left at each corner, the bounds that the kick check holds, and the accuracy budget at VOUT with what remains of it.

Placement
---------

The floorplan lives in athwart_sizer/cells/sense.py and places the built ladder and main_comparator cells as subcells.

- The comparator stands upright. Its INP and INN leave through its floor and are mirror images about its axis.
- MCF and MCR are one decoupling block drawn once and placed twice below the comparator, MCR as drawn on the INN side and MCF mirrored on the INP side. Each block is a column of units that share their ring bars, and the two columns share the bar on the axis.
- The ladder is one long row, so we turn it upright to the left of the comparator, its top level with the comparator's top. Its taps then cross it as horizontal met4 straps.
- RREF is one row of units in its own tap ring. We turn it the same way as the ladder, so every unit resistor of the cell lies in one direction, and place it beside the ladder's VFB side, below the decoupling. With an even count both of its ends lie on one side of the row, so the row is mirrored to bring VREFC out on the right, clear of the comparator's VSS straps.

Matched routing
---------------

The wiring from each decoupling block to its comparator input is the mirror image of the other. A met2 spine joins the four gate pads of a block and rises to a short met3 jog, which leads to a met4 riser under the comparator's input strap. Both jogs and risers see the same neighbours, which are each other and the comparator's two VSS straps. No CLK wire runs below the comparator, so the inputs need no shield from it there.

The feeds run as a pair of met3 tracks below the blocks, VFB above VREFC, between two VSS tracks. Both tracks have the same span, and both spines run down to the lower track, so each spine crosses the other net's track once. The ladder's VFB strap turns down onto its track on met4, and RREF's VREFC end rises onto its track on met4. The ladder's VSS strap, RREF's ring and the decoupling rings all tie to the VSS tracks, which the comparator's VSS straps join.

Results
-------

These figures come from ``signoff run signoff/dldo.toml`` on the sized cell of this release.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Size
     - 6579.2 um2, of which the ladder takes 2721.5 um2
   * - DRC
     - no violation in the kit's KLayout deck nor in Magic's full rules
   * - LVS
     - 92 devices and 7 ports match
   * - Wiring capacitance
     - 334.1 fF

The first layout, drawn from the sizing case tests/cases/layout_sense.json with four units of W 6 um and L 6 um per input and seven RREF units, gave 34.77 fF of wiring on VFB and 28.06 fF on VREFC in ``signoff extract signoff/dldo.toml sense``. Nearly all of VFB's extra 6.71 fF is to VSS, from its longer met4 feed and from the ladder's tap strap and channels, which VREFC has no counterpart of. That is about 0.7% of an input's capacitance, inside the 1% that the sizer allows for it. The kick check measures what is left across the two inputs on the extracted cell.

The decoupling block has one known weakness. With 9 units of W 6 um and L 2 um per input, an earlier choice of the sizer, LVS failed because one unit reached VSS only through the substrate. The sizer now takes fewer, larger units, and the block is not yet tested with short units.

VSS resistor mesh
-----------------

VSS is the ground of every block in the cell and the substrate under all of them. In the RC netlists that ``signoff extract signoff/dldo.toml main_comparator ladder sense ring_clock`` writes, it carries most of each cell's resistors. We count the resistors by net and measure the effective resistance from each supply port to the device terminals on its net with ``.venv/bin/python -m athwart_sizer.net_resistance build/extracted/main_comparator.spice build/extracted/ladder.spice build/extracted/sense.spice build/extracted/ring_clock.spice``. It leaves out the 1e15 Ohm ties to ground that signoff adds for floating nodes, counts a resistor as above 1 GOhm when it exceeds 1e9 Ohm, and sorts the terminals into current terminals (drains, sources and resistor ends), bodies and gates. tests/test_net_resistance.py covers it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Resistors
     - Nodes
     - VSS resistors
     - VSS above 1 GOhm
     - VSS nodes
   * - main_comparator
     - 1393
     - 180
     - 1108
     - 26
     - 59
   * - ladder
     - 1280
     - 204
     - 1224
     - 3
     - 98
   * - sense
     - 6214
     - 398
     - 5849
     - 755
     - 148
   * - ring_clock
     - 2309
     - 557
     - 1721
     - 74
     - 154

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Terminals
     - Median (Ohm)
     - Greatest (Ohm)
     - Current terminals, median and greatest (Ohm)
     - Bodies, median and greatest (Ohm)
     - Gates, median and greatest (Ohm)
   * - main_comparator
     - VSS
     - 32
     - 76.5
     - 436.8
     - 94.6 and 236.9
     - 68.8 and 200.8
     - 434.0 and 436.8
   * - main_comparator
     - VDD
     - 16
     - 97.9
     - 238.1
     - 224.4 and 238.1
     - 88.0 and 116.9
     - none
   * - ladder
     - VSS
     - 57
     - 152.2
     - 161.7
     - 26.5 and 26.9
     - 152.9 and 161.7
     - none
   * - sense
     - VSS
     - 60
     - 41.4
     - 424.9
     - 46.8 and 236.8
     - 29.2 and 201.3
     - 416.8 and 424.9
   * - sense
     - VDD
     - 16
     - 97.9
     - 238.0
     - 224.4 and 238.0
     - 88.0 and 116.9
     - none
   * - ring_clock
     - VSS
     - 95
     - 250.9
     - 325.0
     - 304.5 and 325.0
     - 136.5 and 212.4
     - none
   * - ring_clock
     - VDD
     - 48
     - 177.7
     - 820.2
     - 669.4 and 820.2
     - 139.3 and 218.7
     - none

Magic's own resistance netlist of sense, rc/flat.spice in build/signoff/dldo.extract.sense/cells/sense after ``signoff extract signoff/dldo.toml sense``, holds 9057 resistors on 5341 VSS nodes, and 60 of those nodes are device terminals. Every contact of the guard rings and tap rings is a node, every device body is one, and the p-substrate that joins them is part of the same network. Signoff keeps the device terminals and removes an inner node only where that adds no more links between kept nodes than the node has. On VSS 87 inner nodes stay, and as the whole net is one conductor, each of the 148 nodes left is linked to more than half of the others on average. The other nets are narrow wires that reduce to a few resistors each.

The mesh follows the substrate that the comparator's guard rings share with the two decoupling blocks below them. We drew the variants below, extracted each with ``signoff extract signoff/dldo.toml sense`` and measured it with the command above. None of them is in this release.

.. list-table::
   :header-rows: 1

   * - Layout of sense
     - VSS resistors
     - VSS nodes
     - VSS terminals
     - Median (Ohm)
     - Greatest (Ohm)
     - Current terminals, median (Ohm)
     - Bodies, median (Ohm)
   * - this release
     - 5849
     - 148
     - 60
     - 41.4
     - 424.9
     - 46.8
     - 29.2
   * - decoupling blocks 20 um further below the comparator
     - 5849
     - 148
     - 60
     - 42.8
     - 425.0
     - 47.0
     - 29.4
   * - every decoupling unit's rail tied to the two VSS stubs
     - 5854
     - 148
     - 60
     - 30.6
     - 423.9
     - 30.6
     - 27.9
   * - the tied rails and an n-well strip tied to VSS between the comparator and the blocks
     - 3320
     - 122
     - 61
     - 64.4
     - 436.7
     - 33.3
     - 87.4
   * - the tied rails and the same strip left floating
     - 1931
     - 100
     - 61
     - 64.3
     - 436.7
     - 33.3
     - 87.4
   * - tap ring contacts of the ladder and RREF every 2.04 um instead of every 0.51 um
     - 4081
     - 189
     - 105
     - 140.0
     - 465.7
     - 94.7
     - 147.3

Moving the blocks away from the comparator leaves the mesh as it is, so it is the substrate they share, not their distance, that joins them. The n-well strip cuts that substrate in Magic's model and removes 43% of the VSS resistors. It is clean in DRC and LVS when an n-tap ties it to VSS, and left floating it fails Magic's rule nwell.4. The same cut takes away the path that the comparator's bodies and the ladder's resistor bodies found through the substrate under the decoupling, so the bodies' median rises and the gates of the comparator's two VSS-tied dummies come back to nearly the figure of main_comparator alone. Tying every decoupling rail lowers the current terminals' median and leaves the mesh as it is. Fewer tap contacts give most resistor bodies a node of their own and raise every median.

We started two trip runs at tt at once, one on this release and one on the tied rails with the tied strip, each with ``signoff sim signoff/dldo.toml trip --corner tt --samples 0 -j 1``. They took 42.9 s and 33.3 s of wall time, and both gave a vout_error_mv of -2.3731.

No layout that we tried removes the mesh without raising the resistance to some device terminals, so this release keeps its layout. The strip trades about a fifth of the trip run's time for higher resistances to bodies and dummy gates, which carry no DC current, and that choice is left to the design review.

The greatest resistances of main_comparator and ring_clock do not come from the mesh. Magic's sky130 technology ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech) counts 152 Ohm for a poly contact, 185 Ohm for an n+ diffusion contact and 585 Ohm for a p+ one. In build/extracted/main_comparator.spice the greatest VSS figure is at the gates of the two VSS-tied dummies of W 9.85 um and L 1 um, which reach VSS through one poly contact, and the current terminals peak on the devices of W 0.5 um, each with a single n+ contact. In build/extracted/ring_clock.spice the greatest VDD figure is at the pfet of W 0.42 um, and the median of the current terminals lies just above one p+ contact, as most of the pfets on VDD are 0.5 um wide with a single contact. Only wider devices with more contacts would lower these figures, and that is a matter for the sizer.

Tests
-----

tests/test_sense.py builds the cell from the sizing case and checks that every port and inner net is labelled on metal in the top cell, that each port reaches the cell edge, that the MCF and MCR units are mirror images about the comparator's axis in equal numbers, that the input wiring of VFB and VREFC is equal on each layer within one 5 nm grid step, and that every top-level wire between the blocks and the comparator maps onto itself in the mirror. It also checks that a sense entry without XLAD or XCMP, with unequal decoupling, with RREF of another unit resistor or with swapped comparator inputs is refused by name.
