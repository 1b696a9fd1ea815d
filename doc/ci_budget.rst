CI budget
=========

CI (.ci/run) installs the project, runs the tests, builds every view and layout, runs ``signoff run signoff/dldo.toml`` whole, then ``make check`` and the two listed misses ``make check-extracted-delay`` and ``make check-ring-startup``. It must end within 60 minutes on a machine of two cores as well as on one of eight. The parts drawn so far are held to 22 minutes on two cores, so that the whole block's runs fit in what is left.

.ci/run prints the wall time of each stage and the user and system seconds of every process that the stage waited for, and every step of ``make check`` prints the same. We call user plus system seconds core-seconds. Every ngspice run is one thread.

Runs
----

.. list-table::
   :header-rows: 1

   * - Name
     - Run
   * - two cores
     - ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean clone of 2b6703b, on a machine of eight cores whose other six ran other simulations for the first part of the run. Exit 0 in 1271 s (21.2 minutes) and 2320 core-seconds.
   * - eight cores
     - ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone of 88ac537 on the same machine with all eight cores, nearly idle. Exit 0 in 587 s (9.8 minutes) and 1965 core-seconds.

Stages
------

.. list-table::
   :header-rows: 1

   * - Stage
     - Two cores, wall s
     - Two cores, core-s
     - Eight cores, wall s
     - Eight cores, core-s
   * - setup (venv and pip)
     - 37
     - 35
     - 33
     - 32
   * - tests (1319, two pytest-xdist workers on two cores)
     - 137
     - 262
     - 52
     - 274
   * - build (views, devices, layout)
     - 3
     - 3
     - 2
     - 2
   * - ``signoff run signoff/dldo.toml``
     - 509
     - 931
     - 155
     - 815
   * - ``make check``
     - 463
     - 870
     - 260
     - 641
   * - ``make check-extracted-delay`` (listed miss)
     - 84
     - 158
     - 57
     - 139
   * - ``make check-ring-startup`` (listed miss)
     - 34
     - 57
     - 24
     - 56
   * - whole run
     - 1271
     - 2320
     - 587
     - 1965

Sign-off
--------

Signoff prints each group's wall time. DRC took 23 s, LVS 7 s, extraction 27 s, the rows 405 s and the faults 104 s in the two-core run. The runs of each row are timed below from their folders under build/signoff/dldo (from each run's deck to the last line of its log, one ngspice thread each), so these are wall seconds of one core.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Mean s
     - Greatest s
     - Sum s
   * - offset, 40 samples at tt (comparator_offset_sigma and comparator_offset_spread)
     - 40
     - 3.2
     - 4.7
     - 129
   * - offset without mismatch at tt, ss_cold and ff_hot (offset_nominal)
     - 3
     - 3.1
     - 3.1
     - 9
   * - trip, 40 samples at tt (vout_accuracy_mc)
     - 40
     - 15.2
     - 20.8
     - 608
   * - trip without mismatch at tt, ss_cold and ff_hot (trip_nominal)
     - 3
     - 15.5
     - 21.5
     - 47
   * - fault comparator_half_width on offset_nominal
     - 3
     - 6.7
     - 8.5
     - 20
   * - fault ladder_short_accuracy on trip_nominal
     - 3
     - 46.0
     - 58.5
     - 138
   * - fault ladder_short_lvs
     - LVS only
     -
     -
     -

The faults group took 104 s of wall time for all three faults, each a patched copy, its build and its row. In the eight-core run the same runs took 2.8 s (offset samples), 3.2 s (offset_nominal), 14.8 s (trip samples, greatest 23.9 s), 12.9 s (trip_nominal), 2.5 s and 20.3 s (the two faults' rows) on average, and the groups took 6 s (DRC), 2 s (LVS), 4 s (extraction), 109 s (rows) and 46 s (faults). A shorted ladder puts the trip about 199 mV below 1.1 V, so the search takes more decisions there than on the sound cell.

make check
----------

.. list-table::
   :header-rows: 1

   * - Step
     - Two cores, wall s
     - Two cores, core-s
   * - checks delay (schematic, five corners)
     - 20.3
     - 38.4
   * - checks supply (schematic)
     - 8.3
     - 15.0
   * - extraction of main_comparator
     - 2.2
     - 2.1
   * - checks supply (extracted)
     - 31.5
     - 59.4
   * - checks offset (reads the sign-off report)
     - 1.4
     - 1.2
   * - extraction of ladder and sense
     - 3.6
     - 5.2
   * - checks ladder
     - 6.8
     - 6.7
   * - checks kick (reads the sign-off trip runs)
     - 65.5
     - 127.2
   * - checks ceiling (reads the sign-off trip runs)
     - 92.5
     - 170.5
   * - checks trip (reads the sign-off report)
     - 1.4
     - 1.3
   * - checks decision
     - 192.7
     - 379.0
   * - extraction of ring_clock
     - 4.1
     - 3.8
   * - checks ring
     - 33.0
     - 59.2

The kick and ceiling checks take the trip at the steady rate from the sign-off run's trip_nominal runs instead of simulating it again, and the decision check runs both inputs in one deck and both setup searches in another at each corner (doc/sense_checks.rst and doc/decision.rst).

Budget
------

The architecture's budget holds the whole run to about 110 core-minutes, so that it ends within 60 minutes on two cores. The lines below for the parts that exist are measured in the two-core run, and the whole-block lines are the architecture's ceilings (Budgets, CI time), which the loop model issue replaces with measured figures.

.. list-table::
   :header-rows: 1

   * - Runs
     - Ceiling, core-minutes
     - Measured, core-minutes
   * - setup, packing and reserve
     - 4
     - 0.6 (setup)
   * - tests
     - 6
     - 4.4
   * - build, DRC, LVS and extraction of every cell, LVS of the ladder fault
     - 5
     - about 1 (build, and the wall time of DRC, LVS and extraction on two cores)
   * - offset and trip, 40 samples each
     - 14
     - 12.3
   * - offset, trip and window edges without mismatch, 3 corners each
     - 3
     - 0.9 (the window edges are not built yet)
   * - faults comparator_half_width and ladder_short_accuracy on the nominal rows
     - 1
     - 2.6 (their row runs, without the builds of the patched copies)
   * - own checks of the drawn cells (make check and the two listed misses)
     - 10
     - 18.1
   * - regulation, 3 loads at 3 corners, 8 us each
     - 27
     - not built
   * - step, 17 us
     - 18
     - not built
   * - powerdown
     - 1.5
     - not built
   * - fault fine_unit_x4
     - 9
     - not built
   * - fault ring_stage_open
     - 9
     - not built
   * - total
     - 107.5
     - 38.7 for the parts built

Today's parts take 21.2 minutes on two cores against their 22. Two lines are over their ceilings. The own checks take 18.1 core-minutes against 10, most of it the decision check (6.3), the kick and ceiling checks (5.0) and the extracted delay that stays a listed miss (2.6). The two faults' row runs take 2.6 core-minutes against 1, because a shorted ladder's trip search runs long. With the whole-block lines at their ceilings the run would come to about 103 core-minutes, 52 minutes on two cores with both cores busy throughout, so the checks must shrink further before the block's runs are added.
