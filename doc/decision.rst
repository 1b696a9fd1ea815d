Comparator decision and register setup
======================================

In the block, Q and QB of main_comparator each drive one sky130_fd_sc_hd__buf_8. Each buffer drives the direction select S of the 40 mux2_1 cells of the register bits, and each mux2_1 feeds the D input of a dfrtn_1, which shifts on the falling edge of CLK. A decision therefore counts only when the buffered selects are within 10% of their rails and the flops have had their setup time before CLK falls. The hd Liberty files stop at 1.28 V, so every figure here is a transistor-level ngspice run with the kit's sky130_fd_sc_hd spice netlists at the 1.2 V supply.

Load
----

.. list-table::
   :header-rows: 1

   * - Part of each select net
     - Value
     - Source
   * - S pins
     - 40 real mux2_1 cells, about 3.40 fF each
     - pin capacitance in the tt Liberty file at 1.8 V
   * - Wiring allowance
     - 120 fF, an ideal capacitor to ground in the bench
     - estimate below
   * - Driver
     - one buf_8, its input on Q or QB
     - chosen below

The allowance assumes one met2 trunk past 40 bit slices of 13.34 um (mux2_1 of 4.14 um beside dfrtn_1 of 9.20 um), which is about 534 um long. The sky130A Magic extraction rules give about 0.18 fF/um for a minimum met2 wire with a neighbour on each side, so the trunk comes to about 97 fF, and we add about 0.5 fF for each of the 40 stubs down to the S pins. The outputs X of the mux2_1 cells are left unloaded in the decision bench, and A0 and A1 sit at VSS and VDD so that every X follows its select.

Buffer
------

We ran the decision bench with each candidate buffer at 1 mV beyond the trip point, at tt and ss_cold, from a script outside the tree that called the bench functions of the decision check (now athwart_sizer/checks/decision.py) with the buffer changed. These runs used a time step of 50 ps. The committed table uses 100 ps, and the buf_8 figures agreed within 10 ps at both corners.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Input capacitance (tt Liberty)
     - Decision, tt
     - Decision, ss_cold
   * - buf_2
     - 1.73 fF
     - 11.91 ns
     - 33.40 ns
   * - buf_4
     - 2.40 fF
     - 9.34 ns
     - 24.55 ns
   * - clkbuf_4
     - 2.11 fF
     - 9.36 ns
     - 24.68 ns
   * - buf_6
     - 4.62 fF
     - 8.53 ns
     - 21.77 ns
   * - buf_8
     - 7.01 fF
     - 8.20 ns
     - 20.50 ns

We chose buf_8 because it gives the least decision time at both corners. Its 7.01 fF input is less than the 10.33 fF that Q already carries in the extracted cell, so the set-reset latch is not slowed noticeably. The step from buf_6 to buf_8 saves only 0.33 ns at tt and 1.27 ns at ss_cold, so a larger buffer would gain little.

Benches
-------

All three benches run with one thread, and the comparator benches run on the extracted netlist from ``signoff extract signoff/dldo.toml main_comparator``. The kit header comes from simulate.model_header, so the resistor and capacitor corners follow each corner's passives.

The clock is an ideal pulse with edges of 100 ps. Its low phase is the half period of the specification's ceiling clock at the corner of the same process (tt for the skews), which is the shortest reset the block can give. The high phase is long enough for the input to decide. It is twice the low phase for 1 mV, six times for 0.1 mV and twelve times for 10 uV.

The extracted comparator has a systematic offset of about half a millivolt, so an input of 0.1 mV taken from INN would not decide both ways. We therefore take every input from the trip point. A first run bisects the trip on the bare comparator to about 1 uV, once after a high decision and once after a low one, each preceded by a setting cycle 5 mV away from INN. A decision run then repeats the same history with a test input beyond the trip of that history, falling first, then rising, and times CLK at half supply to the later of the two buffered selects within 10% of its rail. The decision time is the worst of both selects and both signs.

One ngspice run per corner holds the decision runs of every input, each its own transient, with the clock and the input altered in between. Expanding the 80 mux2_1 cells into kit devices took 18 s at tt (ngspice's ``rusage``, subcircuit and parameter expansion), about as long as the transient at 1 mV, so the cells are loaded once. Each transient stops once OUTP and OUTN have been probed 8.6 ns after the fourth edge and both selects of that edge have settled, since nothing later is read. A decision that does not settle runs on to the fifth edge and fails as before. We keep the time step of 100 ps, which also bounds the step. The 1 mV deck at tt with a maximum step of 500 ps added to its tran line gave 7.82 ns in place of 8.20 ns.

The setup bench drives the buffer from an ideal step of 100 ps, so that S has the edge of the real load, and one mux2_1 feeds a dfrtn_1. A first clock edge takes the old value, then S moves, and a bisection places the next falling edge of CLK_N to within 31 ps. The setup is the time from S settled (90% or 10% of the supply) to the earliest edge at half supply that still takes the new value, and the table gives the worse of both directions. A negative setup means the flop takes the new value before S has fully settled. We did not measure the hold. One ngspice run per corner searches both directions, rising first.

``--write`` bisects from the change of S to 8 ns after it. The check instead searches about the committed setup. A first transient, which stops once S has settled, gives the time S settles. Edges 0.25 ns either side of the committed setup then follow, and four bisections between them reach the same 31 ps. A direction whose early edge already takes the new value has a setup more than 0.25 ns under the committed one, so the other direction is the worse, and it is left out. If no direction is bracketed, or a late edge does not take the new value, the setup lies more than 0.25 ns from the committed one and the check fails, as it would at 0.05 ns. The state is read 8 ns after the late edge, as before. The check's setup deck at ss_cold with the state read 3 ns after it gave 3.870 ns in place of 3.776 ns, since the flop had not yet resolved an edge 3.73 ns after S settled.

The regeneration time constant is tau = (t(0.1 mV) - t(1 mV)) / ln 10. A 10 uV input then should add the same step again, and we hold the ratio of the second step to the first within 0.8 to 1.25.

Results
-------

Figures from ``python -m athwart_sizer checks decision --write --no-crossings``, which wrote design/decision.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip after high / after low
     - Decision, 1 mV
     - Decision, 0.1 mV
     - Decision, 10 uV
     - tau
     - Regeneration ratio
     - Setup
   * - tt
     - -0.471 / -0.487 mV
     - 8.20 ns
     - 13.31 ns
     - 20.27 ns
     - 2.22 ns
     - 1.36
     - 1.04 ns
   * - ss_cold
     - -0.348 / -0.368 mV
     - 20.51 ns
     - 80.65 ns
     - undecided within 207 ns
     - 26.1 ns
     -
     - 3.78 ns
   * - ff_hot
     - -0.615 / -0.621 mV
     - 5.70 ns
     - 6.83 ns
     - 7.96 ns
     - 0.487 ns
     - 1.01
     - 0.475 ns

The run took 6 min 44 s on two cores (11 min 22 s of processor time). Single decision runs at 1 mV took 17 s at tt and 27 s at ss_cold in the buffer comparison, but the long high phases of the smaller inputs put those runs over 30 core-seconds, the 10 uV run at ss_cold most of all.

Decision plus setup at 1 mV comes to 9.2 ns at tt, 24.3 ns at ss_cold and 6.2 ns at ff_hot. At ss_cold this is longer than the 17.2 ns high phase of the specification's 29 MHz ceiling, so the ring's ceiling at ss_cold must leave a high phase of at least that sum. In a probe at tt before the committed run, a rising select needed -0.20 ns and a falling one 1.03 ns, so the falling select sets the setup there.

Only ff_hot regenerates with one time constant. At tt the step from 0.1 mV to 10 uV is 1.36 times the step from 1 mV to 0.1 mV, outside the band. At ss_cold 0.1 mV takes four times as long as 1 mV and 10 uV does not decide at all within its high phase. In both cases OUTP and OUTN rise together to about 0.4 V and stay there, where the latch nfets are below their threshold at 1.2 V, so the latch regenerates slowly until one side has pulled away. The tau of the table is therefore a figure for the step from 1 mV to 0.1 mV only, and ``--write`` ends with FAIL.

The crossings of signoff/crossings.toml were not run for this note. The same command without ``--no-crossings`` adds them to the table.

Metastability
-------------

An earlier probe at ss -40 C found OUTP and OUTN at 0.64 and 0.34 V at the end of an 8.6 ns half period for a 100 uV input. Our decision bench reads OUTP and OUTN 8.6 ns after the rising edge. With 0.1 mV beyond the trip point they were at 0.36 and 0.42 V at ss_cold, 0.48 and 0.68 V at tt and at the rails at ff_hot. The earlier probe took its 100 uV from INN, which is about 0.45 mV beyond the trip at ss_cold, so its larger split is expected. Both runs agree that the latch has not resolved 8.6 ns after the edge at ss -40 C, and ours shows that a true 0.1 mV needs 80.6 ns to reach the registers.

Check
-----

``python -m athwart_sizer checks decision --spec specs/dldo.toml --netlist build/extracted/main_comparator.spice``, in ``make check``, measures tt, ss_cold and ff_hot again at 1 mV and 0.1 mV and for the setup. It runs three ngspice runs per corner, the trip search, both decision runs and both setup searches, at most three at a time. It holds the decision times and tau within 0.9 to 1.1 of the committed table and the setup within 0.05 ns of it. It then holds the decision time at 1 mV plus the setup against the CLK high phase at the ring's ceiling, prediction.ring_clock.high_ns in design/sizing.json. On this release it passes at every corner, 9.2, 24.3 and 6.2 ns against 27.3, 48.8 and 17.7 ns (tt, ss_cold, ff_hot), in the CI run on a clean clone at 797c457. The check leaves out the 10 uV run, which is the longest. With one run for both inputs and the bracketed setup search it gives the same decision times, tau and setups to the printed digit as before (``make check`` at commit 6faa5b3 against the command above with ``--jobs 1`` on the same extracted netlist). Only the budget at tt moves, from 9.236 to 9.235 ns.

tests/test_decision.py covers the table reader (a missing file, corner or column, a garbled or infinite value, a missing generator line, a corner given twice and a short line), the parsers of the three benches with a case just past each limit and the worst of unequal values in both orders, the ratio bands, the high phase budget and the missing ring_clock entry. It also covers the run of both inputs (reads by input, the clock and input altered once, the stop after the last read) and the setup run of both directions (the bracket about the committed setup, a direction under it left out in either order, none bracketed, a late end that does not take, a run without both searches).
