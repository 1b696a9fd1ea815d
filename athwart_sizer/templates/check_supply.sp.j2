supply current of main_comparator at {{ clock_hz | number }} Hz
* Written by python -m athwart_sizer.checks supply from athwart_sizer/templates/check_supply.sp.j2.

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

.control
set num_threads=1
tran {{ step | number }} {{ stop_time | number }}

* current out of VDD over whole clock periods
let vdd_current = -i(VDD)
meas tran supply AVG vdd_current FROM={{ window[0] | number }} TO={{ window[1] | number }}
.endc
.end
