follow of sense at {{ corner }}
* Written by python -m athwart_sizer.checks kick from athwart_sizer/templates/check_kick_follow.sp.j2.

{% for line in header %}
{{ line }}
{% endfor %}
* KLU, the sparse solver, runs the RC-extracted cell about three times faster
.option klu
.param vdd = {{ vdd | number }}
.include {{ netlist }}

* supplies, reference and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {{ vref | number }}
VCLK CLK 0 PULSE(0 {vdd} {{ first_edge | number }} {{ edge | number }} {{ edge | number }} {{ high_time | number }} {{ period | number }})

* VOUT below the trip point, then above it, then below again
VOUT VOUT 0 PWL({% for time, value in vout_points %}{{ time | number }} {{ value | number }}{{ " " if not loop.last }}{% endfor %})

XDUT {{ ports | join(" ") }} sense

.control
set num_threads=1
set norefvalue
* stop once QB has followed the downward step, since nothing later is read
stop when time > {{ down_time | number }} when v(QB) > {{ high_level | number }}
tran {{ step | number }} {{ stop_time | number }} 0 {{ max_step | number }}

* output low before each step, then the time to its new rail
meas tran q_before_up FIND v(Q) AT={{ up_time | number }}
meas tran follow_up TRIG AT={{ up_time | number }} TARG v(Q) VAL={{ high_level | number }} TD={{ up_time | number }} RISE=1
meas tran qb_before_down FIND v(QB) AT={{ down_time | number }}
meas tran follow_down TRIG AT={{ down_time | number }} TARG v(QB) VAL={{ high_level | number }} TD={{ down_time | number }} RISE=1
.endc
.end
