Ladder
======

The ladder divides VOUT into the three taps that the sense cell compares. It is one chain of identical res_xhigh_po unit resistors in four segments (R1 from VOUT to VH, R2 from VH to VFB, R3 from VFB to VL and R4 from VL to VSS), with a dummy unit at each end of the row. The sizer sets the unit count of each segment and the unit's width and length. This release has 9, 1, 1 and 39 units of W 2.85 um and L 4.32 um.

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

Sizing
------

The size step chooses the counts first. The tap ratio VFB/VOUT must give VREF within 0.5 mV of the specification's ratio times VOUT, and both window edges at VOUT must lie within 15% of the specification's half-width (30 mV). Among those ladders it prefers one whose VFB Thevenin resistance is a whole number of units, so that RREF in the sense cell can match it exactly, then the fewest units. The 9, 1, 1 and 39 ladder gives a ratio of exactly 0.8 and a Thevenin resistance of exactly 8 units, and equation (1) puts the window edges at 1.0732 V and 1.1282 V.

The unit follows from two shares. Its length is the shortest that keeps the ladder current within the quiescent share (10 uA) at the corner of least resistance, and the width is the kit width of least area at which that unit also holds the ladder's sigma share at VOUT (1 mV). The sigma of VOUT from the ladder alone is VOUT times the unit's relative sigma times the square root of n_above / (n_below n_total), and the unit's sigma combines the body's Pelgrom coefficient with the head mismatch from the resistor table (the kit tables note). The narrower kit widths miss the share at the current's length, and the sigma share, not the current, sets the length at W 2.85 um.

Every segment uses the same unit, so the tap ratio and the window edges are the same at every corner. The sizing report (section Ladder) gives the counts, VREF, the tap voltages, the unit and total resistance and the current at each corner.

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

When the units above VFB are an odd count on an even row, as with the 46 units of the first sizing case, the two halves cannot have exactly one centroid. There they differed by 0.07 of a pitch.

The links run in two channels, one above and one below the row. Each end pad reaches up or down on met1 to its net's met2 track, and tracks that overlap take separate levels. The chain needs four levels above the row and two below it. The spread units of R1 need long links, so the upper half carries more wire per unit than the lower half, and that wire lowers the tap ratio. We therefore draw the tracks 0.6 um wide. With 0.3 um tracks the extracted VFB sat 0.56 mV below the schematic's. A substrate tap ring tied to VSS surrounds the row and the channels. The dummies and the last unit of R4 tie straight to the ring on met1.

Every tap leaves the cell on its own met4 strap, labelled in the top cell, which runs over the whole height of the cell so that the sense cell can reach it from above or below. VOUT, VH, VFB and VL land on their met2 tracks through via2 and via3, and VSS lands on the tap ring at both ends of its strap.

Results
-------

These figures come from ``signoff run signoff/dldo.toml`` on the sized ladder of this release, and the tap voltages from ``python -m athwart_sizer checks ladder`` in ``make check`` (an .op of the extracted ladder at tt with 1.1 V on VOUT).

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Size
     - 2721.5 um2
   * - DRC
     - no violation in the kit's KLayout deck nor in Magic's full rules
   * - LVS
     - 52 devices (both dummies included) and 5 ports match
   * - Wiring capacitance
     - 157.9 fF
   * - VH, VFB, VL, extracted, against equation (1)
     - 0.90186, 0.87980, 0.85775 V, 0.14 to 0.25 mV low

The wiring adds resistance to every unit, more above VFB than below it, so the extracted taps sit slightly low. At VOUT the VFB error is 0.25 mV, which the 3 mV systematic share of the accuracy budget carries.

The first layout, drawn from the sizing case tests/cases/layout_ladder.json (8, 1, 1 and 36 units of W 2.85 um and L 3.3 um), showed why the tracks are 0.6 um wide. With 0.3 um tracks its extracted VFB sat 0.56 mV below the schematic's, and with 0.6 um tracks 0.32 mV.
