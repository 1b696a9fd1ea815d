Crossings
=========

We run the shortest bench of each drawn cell once, without mismatch, at each corner of signoff/crossings.toml that CI's configuration does not hold. These corners combine the ends of the specification's process, temperature, passive and supply ranges in ways that CI does not run. The configuration includes the same locked limits and the same cells and benches as CI's. The figures are from the extracted netlists.

This page is written by ``make crossings``, which runs ``signoff sim signoff/crossings.toml BENCH --corner CORNER --samples 0`` for each bench and corner and then ``python -m athwart_sizer.crossings table``. A run that failed, a log that could not be read and a figure that was not printed are marked FAILED.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - VIN
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - -40 C
     - 1.2 V
     - low
   * - ff_hot_high
     - ff
     - 85 C
     - 1.2 V
     - high
   * - ss_hot
     - ss
     - 85 C
     - 1.2 V
     - typical
   * - ff_cold
     - ff
     - -40 C
     - 1.2 V
     - typical
   * - sf
     - sf
     - 27 C
     - 1.2 V
     - typical
   * - fs
     - fs
     - 27 C
     - 1.2 V
     - typical
   * - ff_hot_low_vin
     - ff
     - 85 C
     - 1.1 V
     - low

Rows
----

A nominal run has no mismatch, so it shows the figure of a cell whose devices all sit at the corner's mean. A row over samples is judged on those samples, which only a run with mismatch can show.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Figure
     - Limit
     - Samples
     - A nominal figure shows
   * - comparator_offset_sigma
     - main_comparator
     - offset.offset_mv
     - at most 4 mV
     - 40 (sigma)
     - nothing of the sigma over 40 samples, since a nominal run has no mismatch
   * - comparator_offset_spread
     - main_comparator
     - offset.offset_mv
     - -12 to 12 mV
     - 40 (3sigma)
     - the corner's systematic figure, which must lie within the limit for the mean to, not the 3 sigma spread over 40 samples
   * - vout_accuracy_mc
     - sense
     - trip.vout_error_mv
     - -20 to 20 mV
     - 40
     - one point that every one of 40 samples must meet, not the spread of the samples

Results
-------

The cell works at a corner when its figure meets every row that a nominal figure bears on. Where no row can judge a nominal figure, the table says not shown.

No row names the figures of ring, so they are listed for reading and not judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Rows it bears on
     - Cell works
   * - ss_cold_low
     - offset.offset_mv
     - 0.9231 mV
     - comparator_offset_sigma, comparator_offset_spread
     - yes
   * - ff_hot_high
     - offset.offset_mv
     - -0.9231 mV
     - comparator_offset_sigma, comparator_offset_spread
     - yes
   * - ss_hot
     - offset.offset_mv
     - -0.3077 mV
     - comparator_offset_sigma, comparator_offset_spread
     - yes
   * - ff_cold
     - offset.offset_mv
     - -0.3077 mV
     - comparator_offset_sigma, comparator_offset_spread
     - yes
   * - sf
     - offset.offset_mv
     - -0.3077 mV
     - comparator_offset_sigma, comparator_offset_spread
     - yes
   * - fs
     - offset.offset_mv
     - -0.3077 mV
     - comparator_offset_sigma, comparator_offset_spread
     - yes
   * - ff_hot_low_vin
     - offset.offset_mv
     - -0.9231 mV
     - comparator_offset_sigma, comparator_offset_spread
     - yes
   * - ss_cold_low
     - trip.vout_error_mv
     - -1.896 mV
     - vout_accuracy_mc
     - yes
   * - ff_hot_high
     - trip.vout_error_mv
     - -2.85 mV
     - vout_accuracy_mc
     - yes
   * - ss_hot
     - trip.vout_error_mv
     - -2.373 mV
     - vout_accuracy_mc
     - yes
   * - ff_cold
     - trip.vout_error_mv
     - -1.896 mV
     - vout_accuracy_mc
     - yes
   * - sf
     - trip.vout_error_mv
     - -2.373 mV
     - vout_accuracy_mc
     - yes
   * - fs
     - trip.vout_error_mv
     - -2.373 mV
     - vout_accuracy_mc
     - yes
   * - ff_hot_low_vin
     - trip.vout_error_mv
     - -2.373 mV
     - vout_accuracy_mc
     - yes
   * - ss_cold_low
     - ring.steady_mhz
     - 2.693 MHz
     - none
     - not shown
   * - ss_cold_low
     - ring.boost_mhz
     - 6.749 MHz
     - none
     - not shown
   * - ss_cold_low
     - ring.boost_over_mhz
     - 6.505 MHz
     - none
     - not shown
   * - ss_cold_low
     - ring.ceiling_mhz
     - 7.03 MHz
     - none
     - not shown
   * - ss_cold_low
     - ring.high_ns
     - 70.62 ns
     - none
     - not shown
   * - ss_cold_low
     - ring.steady_high_ns
     - 207 ns
     - none
     - not shown
   * - ss_cold_low
     - ring.duty
     - 0.5576
     - none
     - not shown
   * - ss_cold_low
     - ring.supply_ua
     - 2.388 uA
     - none
     - not shown
   * - ss_cold_low
     - ring.t_pu_ns
     - 19.31 ns
     - none
     - not shown
   * - ss_cold_low
     - ring.t_pd_ns
     - 10.53 ns
     - none
     - not shown
   * - ff_hot_high
     - ring.steady_mhz
     - 7.064 MHz
     - none
     - not shown
   * - ff_hot_high
     - ring.boost_mhz
     - 17.23 MHz
     - none
     - not shown
   * - ff_hot_high
     - ring.boost_over_mhz
     - 18.69 MHz
     - none
     - not shown
   * - ff_hot_high
     - ring.ceiling_mhz
     - 18.42 MHz
     - none
     - not shown
   * - ff_hot_high
     - ring.high_ns
     - 26.47 ns
     - none
     - not shown
   * - ff_hot_high
     - ring.steady_high_ns
     - 74.82 ns
     - none
     - not shown
   * - ff_hot_high
     - ring.duty
     - 0.5285
     - none
     - not shown
   * - ff_hot_high
     - ring.supply_ua
     - 6.681 uA
     - none
     - not shown
   * - ff_hot_high
     - ring.t_pu_ns
     - 6.293 ns
     - none
     - not shown
   * - ff_hot_high
     - ring.t_pd_ns
     - 5.156 ns
     - none
     - not shown
   * - ss_hot
     - ring.steady_mhz
     - 4.437 MHz
     - none
     - not shown
   * - ss_hot
     - ring.boost_mhz
     - 10.65 MHz
     - none
     - not shown
   * - ss_hot
     - ring.boost_over_mhz
     - 11.24 MHz
     - none
     - not shown
   * - ss_hot
     - ring.ceiling_mhz
     - 11.27 MHz
     - none
     - not shown
   * - ss_hot
     - ring.high_ns
     - 43.6 ns
     - none
     - not shown
   * - ss_hot
     - ring.steady_high_ns
     - 121.9 ns
     - none
     - not shown
   * - ss_hot
     - ring.duty
     - 0.5411
     - none
     - not shown
   * - ss_hot
     - ring.supply_ua
     - 3.882 uA
     - none
     - not shown
   * - ss_hot
     - ring.t_pu_ns
     - 10.57 ns
     - none
     - not shown
   * - ss_hot
     - ring.t_pd_ns
     - 7.592 ns
     - none
     - not shown
   * - ff_cold
     - ring.steady_mhz
     - 4.876 MHz
     - none
     - not shown
   * - ff_cold
     - ring.boost_mhz
     - 13.09 MHz
     - none
     - not shown
   * - ff_cold
     - ring.boost_over_mhz
     - 13.67 MHz
     - none
     - not shown
   * - ff_cold
     - ring.ceiling_mhz
     - 13.65 MHz
     - none
     - not shown
   * - ff_cold
     - ring.high_ns
     - 35.65 ns
     - none
     - not shown
   * - ff_cold
     - ring.steady_high_ns
     - 111.8 ns
     - none
     - not shown
   * - ff_cold
     - ring.duty
     - 0.5453
     - none
     - not shown
   * - ff_cold
     - ring.supply_ua
     - 4.336 uA
     - none
     - not shown
   * - ff_cold
     - ring.t_pu_ns
     - 10.47 ns
     - none
     - not shown
   * - ff_cold
     - ring.t_pd_ns
     - 5.972 ns
     - none
     - not shown
   * - sf
     - ring.steady_mhz
     - 4.979 MHz
     - none
     - not shown
   * - sf
     - ring.boost_mhz
     - 11.22 MHz
     - none
     - not shown
   * - sf
     - ring.boost_over_mhz
     - 10.03 MHz
     - none
     - not shown
   * - sf
     - ring.ceiling_mhz
     - 12.37 MHz
     - none
     - not shown
   * - sf
     - ring.high_ns
     - 39.33 ns
     - none
     - not shown
   * - sf
     - ring.steady_high_ns
     - 106.6 ns
     - none
     - not shown
   * - sf
     - ring.duty
     - 0.5308
     - none
     - not shown
   * - sf
     - ring.supply_ua
     - 4.603 uA
     - none
     - not shown
   * - sf
     - ring.t_pu_ns
     - 10.78 ns
     - none
     - not shown
   * - sf
     - ring.t_pd_ns
     - 5.278 ns
     - none
     - not shown
   * - fs
     - ring.steady_mhz
     - 4.107 MHz
     - none
     - not shown
   * - fs
     - ring.boost_mhz
     - 10.23 MHz
     - none
     - not shown
   * - fs
     - ring.boost_over_mhz
     - 11.47 MHz
     - none
     - not shown
   * - fs
     - ring.ceiling_mhz
     - 10.74 MHz
     - none
     - not shown
   * - fs
     - ring.high_ns
     - 46.75 ns
     - none
     - not shown
   * - fs
     - ring.steady_high_ns
     - 135.5 ns
     - none
     - not shown
   * - fs
     - ring.duty
     - 0.5564
     - none
     - not shown
   * - fs
     - ring.supply_ua
     - 3.411 uA
     - none
     - not shown
   * - fs
     - ring.t_pu_ns
     - 11.07 ns
     - none
     - not shown
   * - fs
     - ring.t_pd_ns
     - 8.599 ns
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.steady_mhz
     - 6.988 MHz
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.boost_mhz
     - 16.51 MHz
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.boost_over_mhz
     - 17.2 MHz
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.ceiling_mhz
     - 17.59 MHz
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.high_ns
     - 27.68 ns
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.steady_high_ns
     - 75.72 ns
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.duty
     - 0.5291
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.supply_ua
     - 5.929 uA
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.t_pu_ns
     - 6.044 ns
     - none
     - not shown
   * - ff_hot_low_vin
     - ring.t_pd_ns
     - 5.544 ns
     - none
     - not shown

Of 84 figures, 0 failed to run or to read and 0 show a cell that no longer works.
