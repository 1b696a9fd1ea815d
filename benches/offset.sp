offset of main_comparator, two-pass ramp search
* Written by python -m athwart_sizer views from athwart_sizer/templates/bench_offset.sp.j2.

.param vcm = 0.88
.param centre = 0
.param span = 0.25
.param ramp_time = 6.5e-07

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1e-08 1e-10 1e-10 9.9e-09 2e-08)

* inputs, INP ramps across INN
VINN INN 0 {vcm}
VINP INP 0 PWL(0 {vcm + centre - span} {ramp_time} {vcm + centre + span})

XDUT VDD VSS CLK INP INN Q QB main_comparator

.control
set num_threads=1
set centre_v = 0

* Each pass finds the first clock edge after which Q is high. The time that
* Q spends low gives that edge without a measure that can fail, so a run
* with no crossing prints the end of the search range.

* pass 1, 32 decisions over +-250 mV
alterparam centre = $centre_v
alterparam span = 0.25
alterparam ramp_time = 6.5e-07
reset
tran 2e-10 6.5e-07
linearize v(Q)
let decided = time ge 2e-08
let low = (v(Q) lt 0.6) * decided
let crossing = 2e-08 + mean(low) * 6.5e-07
let edge_index = floor((crossing - 1e-08) / 2e-08)
let at_edge = $centre_v - 0.25 + 2 * 0.25 * (1e-08 + edge_index * 2e-08) / 6.5e-07
let estimate = at_edge - 0.25 * 2e-08 / 6.5e-07
set centre_v = $&estimate

* pass 2, 32 decisions over +-10 mV
alterparam centre = $centre_v
alterparam span = 0.01
alterparam ramp_time = 6.5e-07
reset
tran 2e-10 6.5e-07
linearize v(Q)
let decided = time ge 2e-08
let low = (v(Q) lt 0.6) * decided
let crossing = 2e-08 + mean(low) * 6.5e-07
let edge_index = floor((crossing - 1e-08) / 2e-08)
let at_edge = $centre_v - 0.01 + 2 * 0.01 * (1e-08 + edge_index * 2e-08) / 6.5e-07
let estimate = at_edge - 0.01 * 2e-08 / 6.5e-07
set centre_v = $&estimate


let offset_mv = $centre_v * 1000
print offset_mv
.endc
.end
