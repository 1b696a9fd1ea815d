ring_clock rate and CLK high phase, steady and boosted
* Written by python -m athwart_sizer benches from athwart_sizer/templates/bench_ring.sp.j2.

.param vref = 0.88
.param high_level = {vref + 0.024}
.param low_level = {vref - 0.024}
.param under_level = 0
.param over_level = 0

* supplies, reference, window taps and flags
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VVH VH 0 {high_level}
VVL VL 0 {low_level}
VUNDER UNDER 0 {under_level * vdd}
VOVER OVER 0 {over_level * vdd}
VEN EN 0 PWL(0 0 5e-09 0 5.1e-09 {vdd})

* CLK load, prediction.ring_clock.clk_load_ff of the sizing file
CLOAD CLK 0 1.8832e-13

XDUT VDD VSS VREF VH VL UNDER OVER EN CLK ring_clock

* KLU, the sparse solver, for the RC-extracted cell
.option klu

.control
set num_threads=1

* Each case starts with the ring still and EN low, raises EN, lets the ring
* settle and reads a fixed window. Edges are counted, not measured, so a
* ring that stops prints 0 MHz and a high phase of 0 ns. Each crossing is
* interpolated between two samples, and where the pair holds no edge the
* divisor is lifted by 1000 so that it never reaches zero.

* STEADY, VH and VL 24 mV either side of VREF, flags low
alterparam high_level = 0.904
alterparam low_level = 0.856
alterparam under_level = 0
alterparam over_level = 0
reset
tran 5e-11 1.505e-06 0 1e-09
linearize v(VDD) v(CLK) v(xdut.N5) v(xdut.N6) vdd#branch
let last_index = length(time) - 1
let step = time[1] - time[0]
let sample_time = time[0,last_index - 1]
let threshold = 0.5 * v(VDD)[0]
let in_window = (sample_time ge 2.55e-07) * (sample_time lt 1.505e-06)
let clock_before = v(CLK)[0,last_index - 1]
let clock_after = v(CLK)[1,last_index]
let clock_rise_edge = (clock_before le threshold) * (clock_after gt threshold)
let clock_fall_edge = (clock_before ge threshold) * (clock_after lt threshold)
let clock_apart = 1000 * (1 - clock_rise_edge - clock_fall_edge)
let clock_time = sample_time + step * (threshold - clock_before) / (clock_after - clock_before + clock_apart)

* period, from each rise of clock in the window to the next rise of clock
let period_starts = clock_rise_edge * in_window
let period_count = mean(period_starts) * last_index
let period_first = vecmin(period_starts * clock_time + (1 - period_starts) * 1)
let period_last = vecmax(period_starts * clock_time)
let period_inner = period_starts * (clock_time lt period_last)
let period_ends = clock_rise_edge * (clock_time gt period_first) * (clock_time le period_last)
let period_paired = (period_count gt 1.5) * (abs(mean(period_ends) - mean(period_inner)) * last_index lt 0.5)
let period_span = mean(period_ends * clock_time - period_inner * clock_time) * last_index
let period_s = period_paired * period_span / ((period_count - 1) * period_paired + 1 - period_paired)

* high, from each rise of clock in the window to the next fall of clock
let high_starts = clock_rise_edge * in_window
let high_count = mean(high_starts) * last_index
let high_first = vecmin(high_starts * clock_time + (1 - high_starts) * 1)
let high_last = vecmax(high_starts * clock_time)
let high_inner = high_starts * (clock_time lt high_last)
let high_ends = clock_fall_edge * (clock_time gt high_first) * (clock_time le high_last)
let high_paired = (high_count gt 1.5) * (abs(mean(high_ends) - mean(high_inner)) * last_index lt 0.5)
let high_span = mean(high_ends * clock_time - high_inner * clock_time) * last_index
let high_s = high_paired * high_span / ((high_count - 1) * high_paired + 1 - high_paired)

let rate = 1e-6 * period_paired / (period_s + (1 - period_paired))
let high = 1e9 * high_s
set steady_rate = $&rate
set steady_high = $&high
let duty = high * 1e-3 * rate
let supply = -vdd#branch[0,last_index - 1]
let current = 1e6 * mean(supply * in_window) / mean(in_window)
set steady_duty = $&duty
set steady_current = $&current
let input_before = v(xdut.N5)[0,last_index - 1]
let input_after = v(xdut.N5)[1,last_index]
let input_rise_edge = (input_before le threshold) * (input_after gt threshold)
let input_fall_edge = (input_before ge threshold) * (input_after lt threshold)
let input_apart = 1000 * (1 - input_rise_edge - input_fall_edge)
let input_time = sample_time + step * (threshold - input_before) / (input_after - input_before + input_apart)

let output_before = v(xdut.N6)[0,last_index - 1]
let output_after = v(xdut.N6)[1,last_index]
let output_rise_edge = (output_before le threshold) * (output_after gt threshold)
let output_fall_edge = (output_before ge threshold) * (output_after lt threshold)
let output_apart = 1000 * (1 - output_rise_edge - output_fall_edge)
let output_time = sample_time + step * (threshold - output_before) / (output_after - output_before + output_apart)

* pull_up, from each fall of input in the window to the next rise of output
let pull_up_starts = input_fall_edge * in_window
let pull_up_count = mean(pull_up_starts) * last_index
let pull_up_first = vecmin(pull_up_starts * input_time + (1 - pull_up_starts) * 1)
let pull_up_last = vecmax(pull_up_starts * input_time)
let pull_up_inner = pull_up_starts * (input_time lt pull_up_last)
let pull_up_ends = output_rise_edge * (output_time gt pull_up_first) * (output_time le pull_up_last)
let pull_up_paired = (pull_up_count gt 1.5) * (abs(mean(pull_up_ends) - mean(pull_up_inner)) * last_index lt 0.5)
let pull_up_span = mean(pull_up_ends * output_time - pull_up_inner * input_time) * last_index
let pull_up_s = pull_up_paired * pull_up_span / ((pull_up_count - 1) * pull_up_paired + 1 - pull_up_paired)

* pull_down, from each rise of input in the window to the next fall of output
let pull_down_starts = input_rise_edge * in_window
let pull_down_count = mean(pull_down_starts) * last_index
let pull_down_first = vecmin(pull_down_starts * input_time + (1 - pull_down_starts) * 1)
let pull_down_last = vecmax(pull_down_starts * input_time)
let pull_down_inner = pull_down_starts * (input_time lt pull_down_last)
let pull_down_ends = output_fall_edge * (output_time gt pull_down_first) * (output_time le pull_down_last)
let pull_down_paired = (pull_down_count gt 1.5) * (abs(mean(pull_down_ends) - mean(pull_down_inner)) * last_index lt 0.5)
let pull_down_span = mean(pull_down_ends * output_time - pull_down_inner * input_time) * last_index
let pull_down_s = pull_down_paired * pull_down_span / ((pull_down_count - 1) * pull_down_paired + 1 - pull_down_paired)

let pull_up = 1e9 * pull_up_s
let pull_down = 1e9 * pull_down_s
set steady_pull_up = $&pull_up
set steady_pull_down = $&pull_down

* UNDERSHOOT, VH 100 mV below VREF, UNDER high
alterparam high_level = 0.78
alterparam low_level = 0.756
alterparam under_level = 1
alterparam over_level = 0
reset
tran 5e-11 8.8e-07 0 1e-09
linearize v(VDD) v(CLK) v(xdut.N5) v(xdut.N6) vdd#branch
let last_index = length(time) - 1
let step = time[1] - time[0]
let sample_time = time[0,last_index - 1]
let threshold = 0.5 * v(VDD)[0]
let in_window = (sample_time ge 2.55e-07) * (sample_time lt 8.8e-07)
let clock_before = v(CLK)[0,last_index - 1]
let clock_after = v(CLK)[1,last_index]
let clock_rise_edge = (clock_before le threshold) * (clock_after gt threshold)
let clock_fall_edge = (clock_before ge threshold) * (clock_after lt threshold)
let clock_apart = 1000 * (1 - clock_rise_edge - clock_fall_edge)
let clock_time = sample_time + step * (threshold - clock_before) / (clock_after - clock_before + clock_apart)

* period, from each rise of clock in the window to the next rise of clock
let period_starts = clock_rise_edge * in_window
let period_count = mean(period_starts) * last_index
let period_first = vecmin(period_starts * clock_time + (1 - period_starts) * 1)
let period_last = vecmax(period_starts * clock_time)
let period_inner = period_starts * (clock_time lt period_last)
let period_ends = clock_rise_edge * (clock_time gt period_first) * (clock_time le period_last)
let period_paired = (period_count gt 1.5) * (abs(mean(period_ends) - mean(period_inner)) * last_index lt 0.5)
let period_span = mean(period_ends * clock_time - period_inner * clock_time) * last_index
let period_s = period_paired * period_span / ((period_count - 1) * period_paired + 1 - period_paired)

* high, from each rise of clock in the window to the next fall of clock
let high_starts = clock_rise_edge * in_window
let high_count = mean(high_starts) * last_index
let high_first = vecmin(high_starts * clock_time + (1 - high_starts) * 1)
let high_last = vecmax(high_starts * clock_time)
let high_inner = high_starts * (clock_time lt high_last)
let high_ends = clock_fall_edge * (clock_time gt high_first) * (clock_time le high_last)
let high_paired = (high_count gt 1.5) * (abs(mean(high_ends) - mean(high_inner)) * last_index lt 0.5)
let high_span = mean(high_ends * clock_time - high_inner * clock_time) * last_index
let high_s = high_paired * high_span / ((high_count - 1) * high_paired + 1 - high_paired)

let rate = 1e-6 * period_paired / (period_s + (1 - period_paired))
let high = 1e9 * high_s
set undershoot_rate = $&rate
set undershoot_high = $&high

* OVERSHOOT, VL 100 mV above VREF, OVER high
alterparam high_level = 1.004
alterparam low_level = 0.98
alterparam under_level = 0
alterparam over_level = 1
reset
tran 5e-11 8.8e-07 0 1e-09
linearize v(VDD) v(CLK) v(xdut.N5) v(xdut.N6) vdd#branch
let last_index = length(time) - 1
let step = time[1] - time[0]
let sample_time = time[0,last_index - 1]
let threshold = 0.5 * v(VDD)[0]
let in_window = (sample_time ge 2.55e-07) * (sample_time lt 8.8e-07)
let clock_before = v(CLK)[0,last_index - 1]
let clock_after = v(CLK)[1,last_index]
let clock_rise_edge = (clock_before le threshold) * (clock_after gt threshold)
let clock_fall_edge = (clock_before ge threshold) * (clock_after lt threshold)
let clock_apart = 1000 * (1 - clock_rise_edge - clock_fall_edge)
let clock_time = sample_time + step * (threshold - clock_before) / (clock_after - clock_before + clock_apart)

* period, from each rise of clock in the window to the next rise of clock
let period_starts = clock_rise_edge * in_window
let period_count = mean(period_starts) * last_index
let period_first = vecmin(period_starts * clock_time + (1 - period_starts) * 1)
let period_last = vecmax(period_starts * clock_time)
let period_inner = period_starts * (clock_time lt period_last)
let period_ends = clock_rise_edge * (clock_time gt period_first) * (clock_time le period_last)
let period_paired = (period_count gt 1.5) * (abs(mean(period_ends) - mean(period_inner)) * last_index lt 0.5)
let period_span = mean(period_ends * clock_time - period_inner * clock_time) * last_index
let period_s = period_paired * period_span / ((period_count - 1) * period_paired + 1 - period_paired)

* high, from each rise of clock in the window to the next fall of clock
let high_starts = clock_rise_edge * in_window
let high_count = mean(high_starts) * last_index
let high_first = vecmin(high_starts * clock_time + (1 - high_starts) * 1)
let high_last = vecmax(high_starts * clock_time)
let high_inner = high_starts * (clock_time lt high_last)
let high_ends = clock_fall_edge * (clock_time gt high_first) * (clock_time le high_last)
let high_paired = (high_count gt 1.5) * (abs(mean(high_ends) - mean(high_inner)) * last_index lt 0.5)
let high_span = mean(high_ends * clock_time - high_inner * clock_time) * last_index
let high_s = high_paired * high_span / ((high_count - 1) * high_paired + 1 - high_paired)

let rate = 1e-6 * period_paired / (period_s + (1 - period_paired))
let high = 1e9 * high_s
set overshoot_rate = $&rate
set overshoot_high = $&high

* CEILING, VOUT at 0 V, so VH and VL at 0 V, UNDER high
alterparam high_level = 0
alterparam low_level = 0
alterparam under_level = 1
alterparam over_level = 0
reset
tran 5e-11 8.8e-07 0 1e-09
linearize v(VDD) v(CLK) v(xdut.N5) v(xdut.N6) vdd#branch
let last_index = length(time) - 1
let step = time[1] - time[0]
let sample_time = time[0,last_index - 1]
let threshold = 0.5 * v(VDD)[0]
let in_window = (sample_time ge 2.55e-07) * (sample_time lt 8.8e-07)
let clock_before = v(CLK)[0,last_index - 1]
let clock_after = v(CLK)[1,last_index]
let clock_rise_edge = (clock_before le threshold) * (clock_after gt threshold)
let clock_fall_edge = (clock_before ge threshold) * (clock_after lt threshold)
let clock_apart = 1000 * (1 - clock_rise_edge - clock_fall_edge)
let clock_time = sample_time + step * (threshold - clock_before) / (clock_after - clock_before + clock_apart)

* period, from each rise of clock in the window to the next rise of clock
let period_starts = clock_rise_edge * in_window
let period_count = mean(period_starts) * last_index
let period_first = vecmin(period_starts * clock_time + (1 - period_starts) * 1)
let period_last = vecmax(period_starts * clock_time)
let period_inner = period_starts * (clock_time lt period_last)
let period_ends = clock_rise_edge * (clock_time gt period_first) * (clock_time le period_last)
let period_paired = (period_count gt 1.5) * (abs(mean(period_ends) - mean(period_inner)) * last_index lt 0.5)
let period_span = mean(period_ends * clock_time - period_inner * clock_time) * last_index
let period_s = period_paired * period_span / ((period_count - 1) * period_paired + 1 - period_paired)

* high, from each rise of clock in the window to the next fall of clock
let high_starts = clock_rise_edge * in_window
let high_count = mean(high_starts) * last_index
let high_first = vecmin(high_starts * clock_time + (1 - high_starts) * 1)
let high_last = vecmax(high_starts * clock_time)
let high_inner = high_starts * (clock_time lt high_last)
let high_ends = clock_fall_edge * (clock_time gt high_first) * (clock_time le high_last)
let high_paired = (high_count gt 1.5) * (abs(mean(high_ends) - mean(high_inner)) * last_index lt 0.5)
let high_span = mean(high_ends * clock_time - high_inner * clock_time) * last_index
let high_s = high_paired * high_span / ((high_count - 1) * high_paired + 1 - high_paired)

let rate = 1e-6 * period_paired / (period_s + (1 - period_paired))
let high = 1e9 * high_s
set ceiling_rate = $&rate
set ceiling_high = $&high

* FIGURES
let steady_mhz = $steady_rate
let boost_mhz = $undershoot_rate
let boost_over_mhz = $overshoot_rate
let ceiling_mhz = $ceiling_rate
let high_ns = $ceiling_high
let steady_high_ns = $steady_high
let duty = $steady_duty
let supply_ua = $steady_current
let t_pu_ns = $steady_pull_up
let t_pd_ns = $steady_pull_down
print steady_mhz
print boost_mhz
print boost_over_mhz
print ceiling_mhz
print high_ns
print steady_high_ns
print duty
print supply_ua
print t_pu_ns
print t_pd_ns
.endc
.end
