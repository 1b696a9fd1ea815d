trip of sense at VOUT, a wide search then fine approaches from below and from above
* Written by python -m athwart_sizer benches from athwart_sizer/templates/bench_trip.sp.j2.

.param vout = {{ vout | number }}
.param vref = {{ vref | number }}
.param centre = 0
.param span = {{ passes[0].span | number }}
.param direction = {{ passes[0].direction }}
.param decisions = {{ passes[0].decisions }}

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {{ first_edge | number }} {{ edge | number }} {{ edge | number }} {{ high_time | number }} {{ period | number }})

* reference and output, VOUT steps a quarter period after each rising edge
VREF VREF 0 {vref}
VOUT VOUT 0 PWL(0 {vout + centre - direction * span}
{% for change in changes %}
+ {{ change.start | number }} {vout + centre + direction * span * ({{ 2 * loop.index0 }} / (decisions - 1) - 1)}
+ {{ change.end | number }} {vout + centre + direction * span * ({{ 2 * loop.index }} / (decisions - 1) - 1)}
{% endfor %}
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
* {{ (rail_margin * 100) | number }}% of the rails that the pass seeks. The trip is taken halfway between that
* level and the one before. A pass with no such cycle prints the end of its
* range, and one that starts past the trip prints its start.
*
* Hold reltol at 1e-4 in every pass that places the figure. At 3e-4 the
* comparator decided against inputs of 4 mV at VOUT. The wide pass only
* brackets the trip, so it runs at the default for speed.
{% for pass in passes %}

* {{ pass.name | upper }}, VOUT {{ "rising" if pass.direction > 0 else "falling" }} in {{ pass.decisions }} decisions over +-{{ "%.1f" | format(pass.span * 1000) }} mV, {{ "%.2f" | format(pass.step * 1000) }} mV each
alterparam centre = ${{ pass.centre }}_v
alterparam span = {{ pass.span | number }}
alterparam direction = {{ pass.direction }}
alterparam decisions = {{ pass.decisions }}
reset
option reltol={{ pass.tolerance | number }}
tran {{ step | number }} {{ pass.stop_time | number }} 0 {{ max_step | number }}
linearize v(Q) v(QB) v(VDD)
let cycle = (time - {{ first_edge | number }}) / {{ period | number }}
let phase = cycle - floor(cycle)
let window = (cycle ge 0) * (phase ge {{ window_start | number }}) * (phase lt {{ window_end | number }})
{% if pass.direction > 0 %}
let sought = (v(Q) gt {{ 1 - rail_margin }} * v(VDD)) * (v(QB) lt {{ rail_margin }} * v(VDD)) * window
{% else %}
let sought = (v(Q) lt {{ rail_margin }} * v(VDD)) * (v(QB) gt {{ 1 - rail_margin }} * v(VDD)) * window
{% endif %}
let first_time = vecmin(sought * time + (1 - sought) * {{ (2 * pass.stop_time) | number }})
let index = floor((first_time - {{ first_edge | number }}) / {{ period | number }})
let found = index lt {{ pass.decisions }}
let level = found * (index - 0.5 + 0.5 * (index lt 0.5)) + (1 - found) * {{ pass.decisions - 1 }}
let estimate = ${{ pass.centre }}_v + {{ pass.direction }} * {{ pass.span | number }} * (2 * level / {{ pass.decisions - 1 }} - 1)
set {{ pass.name }}_v = $&estimate
{% endfor %}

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
