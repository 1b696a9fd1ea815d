offset of main_comparator, two-pass ramp search
* Written by python -m athwart_sizer views from athwart_sizer/templates/bench_offset.sp.j2.

.param vcm = {{ vcm | number }}
.param centre = 0
.param span = {{ passes[0].span | number }}
.param ramp_time = {{ passes[0].stop_time | number }}

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {{ first_edge | number }} {{ edge | number }} {{ edge | number }} {{ high_time | number }} {{ period | number }})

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
{% for pass in passes %}
* pass {{ loop.index }}, {{ pass.cycles }} decisions over +-{{ (pass.span * 1000) | number }} mV
alterparam centre = $centre_v
alterparam span = {{ pass.span | number }}
alterparam ramp_time = {{ pass.stop_time | number }}
reset
tran {{ step | number }} {{ pass.stop_time | number }}
linearize v(Q)
let decided = time ge {{ (first_edge + settle) | number }}
let low = (v(Q) lt {{ half_vdd | number }}) * decided
let crossing = {{ (first_edge + settle) | number }} + mean(low) * {{ pass.stop_time | number }}
let edge_index = floor((crossing - {{ first_edge | number }}) / {{ period | number }})
let at_edge = $centre_v - {{ pass.span | number }} + 2 * {{ pass.span | number }} * ({{ first_edge | number }} + edge_index * {{ period | number }}) / {{ pass.stop_time | number }}
let estimate = at_edge - {{ pass.span | number }} * {{ period | number }} / {{ pass.stop_time | number }}
set centre_v = $&estimate
{% endfor %}

let offset_mv = $centre_v * 1000
print offset_mv
.endc
.end
