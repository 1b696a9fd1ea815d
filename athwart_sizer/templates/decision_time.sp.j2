decision time of main_comparator through {{ buffer }} at {{ corner }}, {{ runs | map(attribute="name") | join(" then ") }} input
* Written by python -m athwart_sizer checks decision from athwart_sizer/templates/decision_time.sp.j2.

{% for line in header %}
{{ line }}
{% endfor %}
.include {{ cells }}
.include {{ netlist }}
* KLU, the sparse solver, runs the RC-extracted cell about twice as fast
.option klu

* supplies and clock, as the first input needs them
VDD VDD 0 {{ vdd | number }}
VSS VSS 0 0
VCLK CLK 0 PULSE({{ runs[0].pulse | map("number") | join(" ") }})

* inputs, a setting step before each test input, taken from the trip of the same history
VINN INN 0 {{ vref | number }}
VINP INP 0 PWL({% for time, value in runs[0].input_points %}{{ time | number }} {{ value | number }}{{ " " if not loop.last }}{% endfor %})

XDUT VDD VSS CLK INP INN Q QB main_comparator

* LOAD
* one buffer each into the select pins of the register bits and the wiring allowance
XBUFFERQ Q VSS VSS VDD VDD SELECTQ sky130_fd_sc_hd__{{ buffer }}
XBUFFERQB QB VSS VSS VDD VDD SELECTQB sky130_fd_sc_hd__{{ buffer }}
CWIREQ SELECTQ 0 {{ wiring | number }}
CWIREQB SELECTQB 0 {{ wiring | number }}
{% for index in range(pins) %}
XMUXQ{{ index }} VSS VDD SELECTQ VSS VSS VDD VDD MUXQ{{ index }} sky130_fd_sc_hd__mux2_1
XMUXQB{{ index }} VSS VDD SELECTQB VSS VSS VDD VDD MUXQB{{ index }} sky130_fd_sc_hd__mux2_1
{% endfor %}

* reset check, the higher of OUTP and OUTN
BRESET RESET 0 V=max(v(xdut.OUTP), v(xdut.OUTN))

.control
set num_threads=1
set norefvalue
* Load the cells once for every input, since expanding the 80 mux2_1 cells
* takes about as long as one transient.
{% for run in runs %}

* {{ run.name | upper }} INPUT, {{ (run.step_v * 1000) | number }} mV beyond the trip
{% if not loop.first %}
delete all
alter @vclk[pulse] = [ {{ run.pulse | map("number") | join(" ") }} ]
alter @vinp[pwl] = [ {% for time, value in run.input_points %}{{ time | number }} {{ value | number }} {% endfor %}]
{% endif %}
{% set cycle, edge_time, rising, falling = run.measured[-1] %}
* stop once the probe is read and both selects of the last edge have settled
stop when time > {{ (edge_time + probe_delay) | number }} when v({{ rising }}) > {{ high_level | number }} when v({{ falling }}) < {{ low_level | number }}
tran {{ step | number }} {{ run.stop_time | number }}

* OUTP and OUTN low at each measured edge, then both selects within the margin of their rails
{% for cycle, edge_time, rising, falling in run.measured %}
meas tran {{ run.name }}_level_{{ cycle }} FIND v(RESET) AT={{ edge_time | number }}
meas tran {{ run.name }}_rise_{{ cycle }} TRIG v(CLK) VAL={{ half_vdd | number }} RISE={{ cycle }} TARG v({{ rising }}) VAL={{ high_level | number }} TD={{ edge_time | number }} RISE=1
meas tran {{ run.name }}_fall_{{ cycle }} TRIG v(CLK) VAL={{ half_vdd | number }} RISE={{ cycle }} TARG v({{ falling }}) VAL={{ low_level | number }} TD={{ edge_time | number }} FALL=1
meas tran {{ run.name }}_outp_{{ cycle }} FIND v(xdut.OUTP) AT={{ (edge_time + probe_delay) | number }}
meas tran {{ run.name }}_outn_{{ cycle }} FIND v(xdut.OUTN) AT={{ (edge_time + probe_delay) | number }}
{% endfor %}
{% endfor %}
.endc
.end
