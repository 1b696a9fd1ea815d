trip point of main_comparator at {{ corner }}, both histories
* Written by python -m athwart_sizer checks decision from athwart_sizer/templates/decision_trip.sp.j2.

{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
* KLU, the sparse solver, runs the RC-extracted cell about twice as fast
.option klu

* supplies and clock
VDD VDD 0 {{ vdd | number }}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {{ vdd | number }} {{ first_edge | number }} {{ edge | number }} {{ edge | number }} {{ high_time | number }} {{ period | number }})

* inputs, INP steps about INN to set the history, then takes the test input
VINN INN 0 {{ vref | number }}
VINP INP 0 PWL(0 {{ vref | number }})

XDUT VDD VSS CLK INP INN Q QB main_comparator
ESPLIT SPLIT 0 xdut.OUTP xdut.OUTN 1

.control
set num_threads=1
* bisect both trips at once, after a high decision and after a low one
* keep the search in the const plot, since each tran makes its own
let fall_low = {{ -span | number }}
let fall_high = {{ span | number }}
let rise_low = {{ -span | number }}
let rise_high = {{ span | number }}
repeat {{ iterations }}
  setplot const
  let fall_middle = (fall_low + fall_high) / 2
  let rise_middle = (rise_low + rise_high) / 2
  let fall_level = {{ vref | number }} + fall_middle
  let rise_level = {{ vref | number }} + rise_middle
  alter @vinp[pwl] = [ {% for time, value in input_points %}{{ time | number }} {{ value if value is string else value | number }} {% endfor %}]
  tran {{ step | number }} {{ stop_time | number }}
  meas tran set_high FIND v(Q) AT={{ setting_high_read | number }}
  meas tran set_low FIND v(Q) AT={{ setting_low_read | number }}
  meas tran split_fall FIND v(SPLIT) AT={{ fall_read | number }}
  meas tran split_rise FIND v(SPLIT) AT={{ rise_read | number }}
  set fall_decision = $&split_fall
  set rise_decision = $&split_rise
  echo "setting_high = $&set_high"
  echo "setting_low = $&set_low"
  setplot const
  if $fall_decision > 0
    let fall_high = fall_middle
  else
    let fall_low = fall_middle
  end
  if $rise_decision > 0
    let rise_high = rise_middle
  else
    let rise_low = rise_middle
  end
  destroy all
end
setplot const
let trip_fall = (fall_low + fall_high) / 2
let trip_rise = (rise_low + rise_high) / 2
echo "trip_fall = $&trip_fall"
echo "trip_rise = $&trip_rise"
.endc
.end
