{% macro crossings(name, signal) %}
let {{ name }}_before = {{ signal }}[0,last_index - 1]
let {{ name }}_after = {{ signal }}[1,last_index]
let {{ name }}_rise_edge = ({{ name }}_before le threshold) * ({{ name }}_after gt threshold)
let {{ name }}_fall_edge = ({{ name }}_before ge threshold) * ({{ name }}_after lt threshold)
let {{ name }}_apart = 1000 * (1 - {{ name }}_rise_edge - {{ name }}_fall_edge)
let {{ name }}_time = sample_time + step * (threshold - {{ name }}_before) / ({{ name }}_after - {{ name }}_before + {{ name }}_apart)
{% endmacro %}
{% macro pairs(name, start, start_edge, end, end_edge) %}
* {{ name }}, from each {{ start_edge }} of {{ start }} in the window to the next {{ end_edge }} of {{ end }}
let {{ name }}_starts = {{ start }}_{{ start_edge }}_edge * in_window
let {{ name }}_count = mean({{ name }}_starts) * last_index
let {{ name }}_first = vecmin({{ name }}_starts * {{ start }}_time + (1 - {{ name }}_starts) * {{ never | number }})
let {{ name }}_last = vecmax({{ name }}_starts * {{ start }}_time)
let {{ name }}_inner = {{ name }}_starts * ({{ start }}_time lt {{ name }}_last)
let {{ name }}_ends = {{ end }}_{{ end_edge }}_edge * ({{ end }}_time gt {{ name }}_first) * ({{ end }}_time le {{ name }}_last)
let {{ name }}_paired = ({{ name }}_count gt 1.5) * (abs(mean({{ name }}_ends) - mean({{ name }}_inner)) * last_index lt 0.5)
let {{ name }}_span = mean({{ name }}_ends * {{ end }}_time - {{ name }}_inner * {{ start }}_time) * last_index
let {{ name }}_s = {{ name }}_paired * {{ name }}_span / (({{ name }}_count - 1) * {{ name }}_paired + 1 - {{ name }}_paired)
{% endmacro %}
ring_clock rate and CLK high phase, steady and boosted
* Written by python -m athwart_sizer benches from athwart_sizer/templates/bench_ring.sp.j2.
{% for line in header %}
{{ line }}
{% endfor %}

.param vref = {{ vref | number }}
.param high_level = {vref + {{ steady_margin | number }}}
.param low_level = {vref - {{ steady_margin | number }}}
.param under_level = 0
.param over_level = 0
{% if netlist %}
.include {{ netlist }}
{% endif %}

* supplies, reference, window taps and flags
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VVH VH 0 {high_level}
VVL VL 0 {low_level}
VUNDER UNDER 0 {under_level * vdd}
VOVER OVER 0 {over_level * vdd}
VEN EN 0 PWL(0 0 {{ enable | number }} 0 {{ (enable + edge) | number }} {vdd})

* CLK load, {{ load_source }}
CLOAD CLK 0 {{ load | number }}

XDUT {{ ports | join(" ") }} ring_clock

* KLU, the sparse solver, for the RC-extracted cell
.option klu

.control
set num_threads=1

* Each case starts with the ring still and EN low, raises EN, lets the ring
* settle and reads a fixed window. Edges are counted, not measured, so a
* ring that stops prints 0 MHz and a high phase of 0 ns. Each crossing is
* interpolated between two samples, and where the pair holds no edge the
* divisor is lifted by 1000 so that it never reaches zero.
{% for case in cases %}

* {{ case.name | upper }}, {{ case.about }}
alterparam high_level = {{ case.high | number }}
alterparam low_level = {{ case.low | number }}
alterparam under_level = {{ case.under }}
alterparam over_level = {{ case.over }}
reset
tran {{ step | number }} {{ case.stop | number }} 0 {{ max_step | number }}
linearize v(VDD) v(CLK) v(xdut.{{ probe_input }}) v(xdut.{{ probe_output }}) vdd#branch
let last_index = length(time) - 1
let step = time[1] - time[0]
let sample_time = time[0,last_index - 1]
let threshold = {{ threshold | number }} * v(VDD)[0]
let in_window = (sample_time ge {{ case.start | number }}) * (sample_time lt {{ case.stop | number }})
{{ crossings("clock", "v(CLK)") }}
{{ pairs("period", "clock", "rise", "clock", "rise") }}
{{ pairs("high", "clock", "rise", "clock", "fall") }}
let rate = 1e-6 * period_paired / (period_s + (1 - period_paired))
let high = 1e9 * high_s
set {{ case.name }}_rate = $&rate
set {{ case.name }}_high = $&high
{% if case.name == "steady" %}
let duty = high * 1e-3 * rate
let supply = -vdd#branch[0,last_index - 1]
let current = 1e6 * mean(supply * in_window) / mean(in_window)
set steady_duty = $&duty
set steady_current = $&current
{{ crossings("input", "v(xdut." + probe_input + ")") }}
{{ crossings("output", "v(xdut." + probe_output + ")") }}
{{ pairs("pull_up", "input", "fall", "output", "rise") }}
{{ pairs("pull_down", "input", "rise", "output", "fall") }}
let pull_up = 1e9 * pull_up_s
let pull_down = 1e9 * pull_down_s
set steady_pull_up = $&pull_up
set steady_pull_down = $&pull_down
{% endif %}
{% endfor %}

* FIGURES
{% for case in cases %}
let {{ case.figure }} = ${{ case.name }}_rate
{% endfor %}
let high_ns = $ceiling_high
let steady_high_ns = $steady_high
let duty = $steady_duty
let supply_ua = $steady_current
let t_pu_ns = $steady_pull_up
let t_pd_ns = $steady_pull_down
{% for figure in figures %}
print {{ figure }}
{% endfor %}
.endc
.end
