Sense front end
===============

The sense cell compares the ladder's feedback tap with the reference. It holds the ladder (XLAD), the main comparator (XCMP), the reference resistor RREF and two blocks of MOS decoupling. VREF reaches the comparator's INN through RREF, which equals the Thevenin resistance of the VFB tap and is made of the ladder's unit resistor. MCF on VFB and MCR on VREFC are equal nfet_01v8 capacitors, so the input pair's kickback is common-mode to first order (the architecture note, Ladder and window). The layout below was drawn from the sizing case tests/cases/layout_sense.json, which copies the comparator cells of the sizing file and adds the ladder and sense entries of this release, until the sizer writes them.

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

Placement
---------

The floorplan lives in athwart_sizer/cells/sense.py and places the built ladder and main_comparator cells as subcells.

- The comparator stands upright. Its INP and INN leave through its floor and are mirror images about its axis.
- MCF and MCR are one decoupling block drawn once and placed twice below the comparator, MCR as drawn on the INN side and MCF mirrored on the INP side. Each block is a column of four units that share their ring bars, and the two columns share the bar on the axis.
- The ladder is one long row, so we turn it upright to the left of the comparator, its top level with the comparator's top. Its taps then cross it as horizontal met4 straps.
- RREF is one row of seven units in its own tap ring. We turn it the same way as the ladder, so every unit resistor of the cell lies in one direction, and place it beside the ladder's VFB side, below the decoupling.

Matched routing
---------------

The wiring from each decoupling block to its comparator input is the mirror image of the other. A met2 spine joins the four gate pads of a block and rises to a short met3 jog, which leads to a met4 riser under the comparator's input strap. Both jogs and risers see the same neighbours, which are each other and the comparator's two VSS straps. No CLK wire runs below the comparator, so the inputs need no shield from it there.

The feeds run as a pair of met3 tracks below the blocks, VFB above VREFC, between two VSS tracks. Both tracks have the same span, and both spines run down to the lower track, so each spine crosses the other net's track once. The ladder's VFB strap turns down onto its track on met4, and RREF's VREFC end rises onto its track on met4. The ladder's VSS strap, RREF's ring and the decoupling rings all tie to the VSS tracks, which the comparator's VSS straps join.

Results
-------

We built the views, devices and layout from the sizing case and ran DRC, LVS and extraction.

.. code-block:: sh

   .venv/bin/python -m athwart_sizer views --sizing tests/cases/layout_sense.json
   .venv/bin/python -m athwart_sizer devices --sizing tests/cases/layout_sense.json
   .venv/bin/python -m athwart_sizer layout --sizing tests/cases/layout_sense.json
   signoff run signoff/dldo.toml --only drc,lvs
   signoff extract signoff/dldo.toml sense

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Size
     - 37.23 um by 162.83 um, 6062.2 um2
   * - DRC
     - no violation in the kit's KLayout deck nor in Magic's full rules
   * - LVS
     - 89 devices and 7 ports match

The ladder sets the height and takes 2496.2 um2 of the area. The region below RREF and to its right is empty.

Wire lengths are those the floorplan drew. The input wiring runs from the top gate of a block to the top of the comparator's input strap, and the feed from the bottom gate to the ladder's strap or RREF's end pad.

.. list-table::
   :header-rows: 1

   * - Net
     - Input wiring, met2 / met3 / met4
     - Feed, met2 / met3 / met4
     - Extracted wiring capacitance
   * - VFB
     - 2.72 / 3.715 / 3.2 um
     - 17.375 / 14.815 / 24.925 um
     - 34.77 fF
   * - VREFC
     - 2.72 / 3.715 / 3.2 um
     - 17.375 / 14.815 / 5.76 um
     - 28.06 fF

The capacitances sum every wiring capacitor of each net in the extracted netlist. They hold 3.59 fF from VFB to VREFC and 1.09 fF from each to the comparator's tail, equal on both sides. Nearly all of VFB's extra 6.71 fF is to VSS, from its longer met4 feed and from the ladder's tap strap and channels, which VREFC has no counterpart of. At the nfet_01v8 density that the architecture note gives at VGS 1.2 V, each block holds about 1.1 pF, so the difference is about 0.6% of an input's capacitance. We have not simulated its effect on the offset.

Tests
-----

tests/test_sense.py builds the cell from the sizing case and checks that every port and inner net is labelled on metal in the top cell, that each port reaches the cell edge, that the MCF and MCR units are mirror images about the comparator's axis in equal numbers, that the input wiring of VFB and VREFC is equal on each layer within one 5 nm grid step, and that every top-level wire between the blocks and the comparator maps onto itself in the mirror. It also checks that a sense entry without XLAD or XCMP, with unequal decoupling, with RREF of another unit resistor or with swapped comparator inputs is refused by name.
