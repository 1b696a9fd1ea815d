offset of main_comparator, two-pass ramp search
* Written by python -m athwart_sizer views from athwart_sizer/templates/bench_offset.sp.j2.

.param vcm = {{ vcm | number }}
.param centre = 0
.param span = {{ wide_span | number }}

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {{ first_edge | number }} {{ edge | number }} {{ edge | number }} {{ high_time | number }} {{ period | number }})

* inputs, INP ramps across INN
VINN INN 0 {vcm}
VINP INP 0 PWL(0 {vcm + centre - span} {{ stop_time | number }} {vcm + centre + span})

XDUT VDD VSS CLK INP INN Q QB main_comparator

.control
set num_threads=1
set centre_v = 0
set span_v = {{ wide_span | number }}

* Each pass finds the first clock edge after which Q is high. The time that
* Q spends low gives that edge without a measure that can fail, so a run
* with no crossing prints the end of the search range.
repeat 2
  tran {{ step | number }} {{ stop_time | number }}
  linearize v(Q)
  let decided = time ge {{ (first_edge + settle) | number }}
  let low = (v(Q) lt {{ half_vdd | number }}) * decided
  let crossing = {{ (first_edge + settle) | number }} + mean(low) * {{ stop_time | number }}
  let edge_index = floor((crossing - {{ first_edge | number }}) / {{ period | number }})
  let at_edge = $centre_v - $span_v + 2 * $span_v * ({{ first_edge | number }} + edge_index * {{ period | number }}) / {{ stop_time | number }}
  let estimate = at_edge - $span_v * {{ period | number }} / {{ stop_time | number }}
  set centre_v = $&estimate
  set span_v = {{ fine_span | number }}
  alterparam centre = $centre_v
  alterparam span = $span_v
  reset
end

let offset_mv = $centre_v * 1000
print offset_mv
.endc
.end
