Second review of the plan
=========================

These cases were found by reading the architecture and the specification. None of them could be simulated yet, because the cells they concern (arrays, controller, regulation and step benches) are not drawn. Each held when checked against the plan's own figures by hand, so each is carried as a rule for the part that will meet it and as a row in signoff/pending until that part and its case exist.

Borrow that turns every pass device off
---------------------------------------

At ff_hot with a 290 uA coarse unit and a 24 uA fine unit, a load that falls slowly from 0.5 mA to 0.27 mA drives the fine register to zero with VOUT still above the trip point. The next down decision goes to the coarse register, which drops its last unit, so no pass device conducts. VOUT leaves the window in about 14 ns, MOD rises, the coarse unit comes back, and the cycle repeats with the fine register still near zero.

Rule for the controller: when six or fewer coarse units are on, a carry or borrow presets the fine register to mid-scale on the same edge. The loop model and the regulation benches get a slow downward load ramp.

Pending row: misses:borrow_all_off.

Light-load excursion larger than the budget allows
--------------------------------------------------

At 0.2 mA and ff_hot one fine step moves VOUT by about 12 mV with a 50 ns time constant against a 125 ns clock. The comparator samples half a period after each shift, before VOUT has settled, so a trip point 4 mV above the midpoint of two fine levels gives the code sequence k, k+1, k+2, k+1 and an excursion from -9 to +13 mV. The accuracy budget counts 5 mV for half the ripple, so the true sum is about 24 mV against the 20 mV limit. Neither row sees it, because the regulation row has no mismatch and the trip row has no ripple.

Rule for the sizer: budget the worst excursion over all trip positions, taken from the loop model, and reduce the fine unit or the offset shares until the sum is below 20 mV.

Pending row: misses:light_load_excursion.

Recovery time printed for a regulator that never recovers
---------------------------------------------------------

A step run of about 14 us with start-up taking up to 5 us leaves 9 us after the step. If VOUT never returns to the window, the bench prints the end of its search, 9 us, which passes the 10 us limit. The regulation bench has the same flaw against the 5 us start-up limit.

Rule for the benches: run at least 11 us past the step and 6 us past EN, and print a figure above the limit when VOUT is outside its band at the end of the run. The offset bench of this release already prints the end of its search range (about 250 mV), which fails both offset rows.

Pending row: misses:void_recovery_passes.

CI time without the runs before extraction
------------------------------------------

Every row is simulated on the extracted netlist, and each row also has an item on the schematic while it is pending. The plan's CI table counts one view only, and its entries add up to 116 core-minutes rather than 110, which is already 58 minutes on 2 cores before installs and builds.

Rule for the whole-block step: budget both views, lower each run's ceiling to fit, and time a whole-block schematic run before the arrays are drawn. This release records its own CI time in the closing note of its issue.

In this release's sign-off run (`signoff run signoff/dldo.toml`), a row whose cell has a layout was simulated on the extracted netlist only (40 runs, which both offset rows share). The schematic view therefore costs CI time only where the project adds runs of its own, such as the nominal schematic runs of `make check`.

Pending row: misses:ci_budget_two_views.
