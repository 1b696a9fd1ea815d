Ladder
======

The ladder divides VOUT into the three taps that the sense cell compares. It is one chain of identical res_xhigh_po unit resistors in four segments (R1 from VOUT to VH, R2 from VH to VFB, R3 from VFB to VL and R4 from VL to VSS), with a dummy unit at each end of the row. The sizer sets the unit count of each segment and the unit's width and length. The layout below was drawn from the sizing case tests/cases/layout_ladder.json, which holds 8, 1, 1 and 36 units of W 2.85 um and L 3.3 um, until the sizer writes the ladder itself.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - VOUT
     - top of the chain, the regulated output
   * - VH
     - upper window tap, between R1 and R2
   * - VFB
     - feedback tap for the main comparator, between R2 and R3
   * - VL
     - lower window tap, between R3 and R4
   * - VSS
     - bottom of the chain, the dummies and the substrate, which is the body of every unit

Unit resistors
--------------

A series entry of the sizing file with N units expands into unit instances NAME_0 to NAME_N-1 joined by the inner nets NAME_1 to NAME_N-1. The views step draws each unit as the kit symbol of its width and netlists it as the kit subcircuit (sky130_fd_pr__res_xhigh_po_2p85 for the 2.85 um body). The devices step draws one unit per distinct size with Magic's generator for that subcircuit, as one straight segment with no snake.

We turn the generator's guard ring off and its end vias on. A ring around every unit would put a tap bar between neighbours and make the row about a third longer, so the row gets one shared tap ring instead and the units sit at the kit's 0.48 um body spacing. The end vias put mcon and met1 over the end contacts, so the routing lands on met1 without contacts of our own.

Layout
------

The units stand upright side by side in one row at a pitch of 3.33 um, with a dummy at each end, so every active unit has a unit on both sides. Neighbouring units leave their p+ and rpm implants closer than the implant spacing rules allow, so each implant is drawn as one box over the whole row.

The units above VFB (R1 and R2) and those below it (R3 and R4) must see the same process gradients, because the tap ratio is their ratio. The placer in athwart_sizer/cells/ladder.py follows these rules.

- R2 and R3, the two segments beside VFB, take the middle of the row.
- The outer segment of the smaller half (R1) is spread evenly over the row in mirror pairs about its centre. Its k-th unit of n goes to the free position nearest to (k + 0.5) times the row length over n, and its partner to the mirror of that position.
- The outer segment of the larger half (R4) fills the remaining positions.
- Each segment runs left to right over its own positions, and the ends of consecutive units alternate between top and bottom, so every link of the chain lies in exactly one channel.

With 46 active units the two halves cannot have exactly one centroid, because R1 and R2 together are an odd count on an even row. Their centroids differ by 0.07 of a pitch.

The links run in two channels, one above and one below the row. Each end pad reaches up or down on met1 to its net's met2 track, and tracks that overlap take separate levels. The chain needs four levels above the row and two below it. The spread units of R1 need long links, so the upper half carries more wire per unit than the lower half, and that wire lowers the tap ratio. We therefore draw the tracks 0.6 um wide. With 0.3 um tracks the extracted VFB sat 0.56 mV below the schematic's. A substrate tap ring tied to VSS surrounds the row and the channels. The dummies and the last unit of R4 tie straight to the ring on met1.

Every tap leaves the cell on its own met4 strap, labelled in the top cell, which runs over the whole height of the cell so that the sense cell can reach it from above or below. VOUT, VH, VFB and VL land on their met2 tracks through via2 and via3, and VSS lands on the tap ring at both ends of its strap.

Results
-------

We built the views, devices and layout from the sizing case and ran DRC and LVS on the three drawn cells.

.. code-block:: sh

   .venv/bin/python -m athwart_sizer views --sizing tests/cases/layout_ladder.json
   .venv/bin/python -m athwart_sizer devices --sizing tests/cases/layout_ladder.json
   .venv/bin/python -m athwart_sizer layout --sizing tests/cases/layout_ladder.json
   signoff run signoff/dldo.toml --only drc,lvs

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Size
     - 162.83 um by 15.33 um, 2496.2 um2
   * - DRC
     - no violation in the kit's KLayout deck nor in Magic's full rules
   * - LVS
     - 48 devices and 5 ports match
   * - Wiring capacitance (``signoff run signoff/dldo.toml --only pex``)
     - 144.5 fF

The device count includes both dummies.

We also took an operating point at tt and 27 C with 1.1 V on VOUT, from a short ngspice deck that is not part of the repository, on the schematic netlist and on the extracted one that the pex check writes.

.. list-table::
   :header-rows: 1

   * - Netlist
     - VH
     - VFB
     - VL
     - Current from VOUT
   * - schematic
     - 908.74 mV
     - 884.83 mV
     - 860.92 mV
     - 9.928 uA
   * - extracted
     - 908.50 mV
     - 884.51 mV
     - 860.53 mV
     - 9.844 uA

The extracted ladder draws about 1% less current because the wiring and the end contacts add resistance to every unit. No bench and neither ladder fault has been run on this layout yet.
