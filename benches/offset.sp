offset of main_comparator, two-pass ramp search
* Written by python -m athwart_sizer views from athwart_sizer/templates/bench_offset.sp.j2.

.param vcm = 0.88
.param centre = 0
.param span = 0.25

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1e-08 1e-10 1e-10 9.9e-09 2e-08)

* inputs, INP ramps across INN
VINN INN 0 {vcm}
VINP INP 0 PWL(0 {vcm + centre - span} 1.29e-06 {vcm + centre + span})

XDUT VDD VSS CLK INP INN Q QB main_comparator

.control
set num_threads=1
set centre_v = 0
set span_v = 0.25

* Each pass finds the first clock edge after which Q is high. The time that
* Q spends low gives that edge without a measure that can fail, so a run
* with no crossing prints the end of the search range.
repeat 2
  tran 2e-10 1.29e-06
  linearize v(Q)
  let decided = time ge 2e-08
  let low = (v(Q) lt 0.6) * decided
  let crossing = 2e-08 + mean(low) * 1.29e-06
  let edge_index = floor((crossing - 1e-08) / 2e-08)
  let at_edge = $centre_v - $span_v + 2 * $span_v * (1e-08 + edge_index * 2e-08) / 1.29e-06
  let estimate = at_edge - $span_v * 2e-08 / 1.29e-06
  set centre_v = $&estimate
  set span_v = 0.006
  alterparam centre = $centre_v
  alterparam span = $span_v
  reset
end

let offset_mv = $centre_v * 1000
print offset_mv
.endc
.end
