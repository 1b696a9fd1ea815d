offset of main_comparator, ramp passes that stop at their crossing
* Written by python -m athwart_sizer benches from athwart_sizer/templates/bench_offset.sp.j2.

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

* Hold Q low at the operating point. The latch may rest in either state
* before the first edge, and a Q left high would stop a pass at once.
.ic v(Q)=0

* KLU, the sparse solver, more than halves the time on the RC-extracted cell and gives the same figures
.option klu

.control
set num_threads=1
set nominal_v = 0

* Each pass stops at the first point after the first edge where Q is high,
* so its last time point gives the edge that decided. The offset is taken
* halfway between that edge's input and the one before. A pass with no
* crossing runs to its end and gives the end of its range, and one whose
* first decision is high gives its start.
*
* Hold the step limit at a hundredth of a period in every pass, the wide one
* too. At a twentieth the wide pass on the schematic cell decided up to 31 mV
* away from the offset.
{% for pass in passes %}

* {{ pass.name | upper }}, {{ pass.decisions }} decisions over +-{{ "%.1f" | format(pass.span * 1000) }} mV, {{ "%.3f" | format(pass.level_step * 1000) }} mV each
alterparam centre = ${{ pass.centre }}_v
alterparam span = {{ pass.span | number }}
alterparam ramp_time = {{ pass.stop_time | number }}
reset
delete all
stop when time > {{ first_edge | number }} when v(Q) > {{ half_vdd | number }}
tran {{ step | number }} {{ pass.stop_time | number }} 0 {{ step | number }}
let edge_index = floor((vecmax(time) - {{ first_edge | number }}) / {{ period | number }})
let at_edge = ${{ pass.centre }}_v - {{ pass.span | number }} + {{ (2 * pass.span) | number }} * ({{ first_edge | number }} + edge_index * {{ period | number }}) / {{ pass.stop_time | number }}
let estimate = at_edge - {{ (pass.level_step / 2) | number }}
set {{ pass.name }}_v = $&estimate
{% endfor %}

let offset_mv = ${{ passes[-1].name }}_v * 1000
print offset_mv
.endc
.end
