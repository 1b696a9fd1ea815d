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

Tests
-----

tests/test_sense.py builds the cell from the sizing case and checks that every port and inner net is labelled on metal in the top cell, that each port reaches the cell edge, that the MCF and MCR units are mirror images about the comparator's axis in equal numbers, that the input wiring of VFB and VREFC is equal on each layer within one 5 nm grid step, and that every top-level wire between the blocks and the comparator maps onto itself in the mirror. It also checks that a sense entry without XLAD or XCMP, with unequal decoupling, with RREF of another unit resistor or with swapped comparator inputs is refused by name.
