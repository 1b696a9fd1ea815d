delay of main_comparator to Q and QB at {{ corner }}
* Written by python -m athwart_sizer.checks delay from athwart_sizer/templates/check_delay.sp.j2.

.lib {{ library }} {{ process }}
.temp {{ temperature | number }}
.param vdd = {{ vdd | number }}
.include {{ netlist }}

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {{ first_edge | number }} {{ edge | number }} {{ edge | number }} {{ high_time | number }} {{ period | number }})

* inputs, INP alternates about INN from one cycle to the next
VINN INN 0 {{ vref | number }}
VINP INP 0 PWL({% for time, value in input_points %}{{ time | number }} {{ value | number }}{{ " " if not loop.last }}{% endfor %})

XDUT VDD VSS CLK INP INN Q QB main_comparator

* reset check, the higher of OUTP and OUTN
BDECISION DECISION 0 V=max(v(xdut.OUTP), v(xdut.OUTN))

.control
set num_threads=1
tran {{ step | number }} {{ stop_time | number }}

* OUTP and OUTN low at each measured edge, then Q and QB within the margin of their rails
{% for cycle, edge_time, rising, falling in measured %}
meas tran level_{{ cycle }} FIND v(DECISION) AT={{ edge_time | number }}
meas tran rise_{{ cycle }} TRIG v(CLK) VAL={{ half_vdd | number }} RISE={{ cycle }} TARG v({{ rising }}) VAL={{ high_level | number }} TD={{ edge_time | number }} RISE=1
meas tran fall_{{ cycle }} TRIG v(CLK) VAL={{ half_vdd | number }} RISE={{ cycle }} TARG v({{ falling }}) VAL={{ low_level | number }} TD={{ edge_time | number }} FALL=1
{% endfor %}
.endc
.end
