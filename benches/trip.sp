trip of sense at VOUT, a wide search then fine approaches from below and from above
* Written by python -m athwart_sizer benches from athwart_sizer/templates/bench_trip.sp.j2.

.param vout = 1.1
.param vref = 0.88
.param centre = 0
.param span = 0.25
.param direction = 1
.param decisions = 14

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 3.125e-08 6.25e-10 6.25e-10 6.1875e-08 1.25e-07)

* reference and output, VOUT steps a quarter period after each rising edge
VREF VREF 0 {vref}
VOUT VOUT 0 PWL(0 {vout + centre - direction * span}
+ 6.25e-08 {vout + centre + direction * span * (0 / (decisions - 1) - 1)}
+ 6.3125e-08 {vout + centre + direction * span * (2 / (decisions - 1) - 1)}
+ 1.875e-07 {vout + centre + direction * span * (2 / (decisions - 1) - 1)}
+ 1.88125e-07 {vout + centre + direction * span * (4 / (decisions - 1) - 1)}
+ 3.125e-07 {vout + centre + direction * span * (4 / (decisions - 1) - 1)}
+ 3.13125e-07 {vout + centre + direction * span * (6 / (decisions - 1) - 1)}
+ 4.375e-07 {vout + centre + direction * span * (6 / (decisions - 1) - 1)}
+ 4.38125e-07 {vout + centre + direction * span * (8 / (decisions - 1) - 1)}
+ 5.625e-07 {vout + centre + direction * span * (8 / (decisions - 1) - 1)}
+ 5.63125e-07 {vout + centre + direction * span * (10 / (decisions - 1) - 1)}
+ 6.875e-07 {vout + centre + direction * span * (10 / (decisions - 1) - 1)}
+ 6.88125e-07 {vout + centre + direction * span * (12 / (decisions - 1) - 1)}
+ 8.125e-07 {vout + centre + direction * span * (12 / (decisions - 1) - 1)}
+ 8.13125e-07 {vout + centre + direction * span * (14 / (decisions - 1) - 1)}
+ 9.375e-07 {vout + centre + direction * span * (14 / (decisions - 1) - 1)}
+ 9.38125e-07 {vout + centre + direction * span * (16 / (decisions - 1) - 1)}
+ 1.0625e-06 {vout + centre + direction * span * (16 / (decisions - 1) - 1)}
+ 1.06312e-06 {vout + centre + direction * span * (18 / (decisions - 1) - 1)}
+ 1.1875e-06 {vout + centre + direction * span * (18 / (decisions - 1) - 1)}
+ 1.18812e-06 {vout + centre + direction * span * (20 / (decisions - 1) - 1)}
+ 1.3125e-06 {vout + centre + direction * span * (20 / (decisions - 1) - 1)}
+ 1.31312e-06 {vout + centre + direction * span * (22 / (decisions - 1) - 1)}
+ 1.4375e-06 {vout + centre + direction * span * (22 / (decisions - 1) - 1)}
+ 1.43812e-06 {vout + centre + direction * span * (24 / (decisions - 1) - 1)}
+ 1.5625e-06 {vout + centre + direction * span * (24 / (decisions - 1) - 1)}
+ 1.56312e-06 {vout + centre + direction * span * (26 / (decisions - 1) - 1)}
+ )

XDUT VDD VSS CLK VOUT VREF Q QB sense

* Integrate by gear, since the trapezoidal rule rings in the latch at large
* steps and moved the trip by up to 18 mV at VOUT.
* KLU, the sparse solver, runs the RC-extracted cell about three times faster
.option method=gear klu

.control
set num_threads=1
set nominal_v = 0

* Each pass reads one decision per cycle at the end of the high phase, where
* the registers take it, and finds the first cycle whose Q and QB lie within
* 10% of the rails that the pass seeks. The trip is taken halfway between that
* level and the one before. A pass with no such cycle prints the end of its
* range, and one that starts past the trip prints its start.
*
* Hold reltol at 1e-4 in every pass that places the figure. At 3e-4 the
* comparator decided against inputs of 4 mV at VOUT. The wide pass only
* brackets the trip, so it runs at the default for speed.

* WIDE, VOUT rising in 14 decisions over +-250.0 mV, 38.46 mV each
alterparam centre = $nominal_v
alterparam span = 0.25
alterparam direction = 1
alterparam decisions = 14
reset
option reltol=0.001
tran 2.5e-10 1.71875e-06 0 2.5e-08
linearize v(Q) v(QB) v(VDD)
let cycle = (time - 3.125e-08) / 1.25e-07
let phase = cycle - floor(cycle)
let window = (cycle ge 0) * (phase ge 0.48) * (phase lt 0.5)
let sought = (v(Q) gt 0.9 * v(VDD)) * (v(QB) lt 0.1 * v(VDD)) * window
let first_time = vecmin(sought * time + (1 - sought) * 3.4375e-06)
let index = floor((first_time - 3.125e-08) / 1.25e-07)
let found = index lt 14
let level = found * (index - 0.5 + 0.5 * (index lt 0.5)) + (1 - found) * 13
let estimate = $nominal_v + 1 * 0.25 * (2 * level / 13 - 1)
set wide_v = $&estimate

* MIDDLE, VOUT rising in 11 decisions over +-26.0 mV, 5.20 mV each
alterparam centre = $wide_v
alterparam span = 0.026
alterparam direction = 1
alterparam decisions = 11
reset
option reltol=0.0001
tran 2.5e-10 1.34375e-06 0 2.5e-08
linearize v(Q) v(QB) v(VDD)
let cycle = (time - 3.125e-08) / 1.25e-07
let phase = cycle - floor(cycle)
let window = (cycle ge 0) * (phase ge 0.48) * (phase lt 0.5)
let sought = (v(Q) gt 0.9 * v(VDD)) * (v(QB) lt 0.1 * v(VDD)) * window
let first_time = vecmin(sought * time + (1 - sought) * 2.6875e-06)
let index = floor((first_time - 3.125e-08) / 1.25e-07)
let found = index lt 11
let level = found * (index - 0.5 + 0.5 * (index lt 0.5)) + (1 - found) * 10
let estimate = $wide_v + 1 * 0.026 * (2 * level / 10 - 1)
set middle_v = $&estimate

* BELOW, VOUT rising in 14 decisions over +-3.1 mV, 0.48 mV each
alterparam centre = $middle_v
alterparam span = 0.0031
alterparam direction = 1
alterparam decisions = 14
reset
option reltol=0.0001
tran 2.5e-10 1.71875e-06 0 2.5e-08
linearize v(Q) v(QB) v(VDD)
let cycle = (time - 3.125e-08) / 1.25e-07
let phase = cycle - floor(cycle)
let window = (cycle ge 0) * (phase ge 0.48) * (phase lt 0.5)
let sought = (v(Q) gt 0.9 * v(VDD)) * (v(QB) lt 0.1 * v(VDD)) * window
let first_time = vecmin(sought * time + (1 - sought) * 3.4375e-06)
let index = floor((first_time - 3.125e-08) / 1.25e-07)
let found = index lt 14
let level = found * (index - 0.5 + 0.5 * (index lt 0.5)) + (1 - found) * 13
let estimate = $middle_v + 1 * 0.0031 * (2 * level / 13 - 1)
set below_v = $&estimate

* ABOVE, VOUT falling in 9 decisions over +-2.0 mV, 0.50 mV each
alterparam centre = $below_v
alterparam span = 0.002
alterparam direction = -1
alterparam decisions = 9
reset
option reltol=0.0001
tran 2.5e-10 1.09375e-06 0 2.5e-08
linearize v(Q) v(QB) v(VDD)
let cycle = (time - 3.125e-08) / 1.25e-07
let phase = cycle - floor(cycle)
let window = (cycle ge 0) * (phase ge 0.48) * (phase lt 0.5)
let sought = (v(Q) lt 0.1 * v(VDD)) * (v(QB) gt 0.9 * v(VDD)) * window
let first_time = vecmin(sought * time + (1 - sought) * 2.1875e-06)
let index = floor((first_time - 3.125e-08) / 1.25e-07)
let found = index lt 9
let level = found * (index - 0.5 + 0.5 * (index lt 0.5)) + (1 - found) * 8
let estimate = $below_v + -1 * 0.002 * (2 * level / 8 - 1)
set above_v = $&estimate

* FIGURES
* the approach that lies farther from the nominal VOUT, the one from below on a tie
let trip_below_mv = $below_v * 1000
let trip_above_mv = $above_v * 1000
let farther = abs(trip_below_mv) lt abs(trip_above_mv)
let vout_error_mv = trip_below_mv * (1 - farther) + trip_above_mv * farther
print trip_below_mv
print trip_above_mv
print vout_error_mv
.endc
.end
