kick of sense at {{ corner }}
* Written by python -m athwart_sizer.checks kick from athwart_sizer/templates/check_kick.sp.j2.

{% for line in header %}
{{ line }}
{% endfor %}
* KLU, the sparse solver, runs the RC-extracted cell about three times faster
.option klu
.param vdd = {{ vdd | number }}
.param centre = {{ vout | number }}
.include {{ netlist }}

* supplies, reference and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {{ vref | number }}
VCLK CLK 0 PULSE(0 {vdd} {{ first_edge | number }} {{ edge | number }} {{ edge | number }} {{ high_time | number }} {{ period | number }})

* VOUT held at the centre
VOUT VOUT 0 {centre}

XDUT {{ ports | join(" ") }} sense

.control
set num_threads=1

* centre where the ladder puts VFB at VREF
op
let estimate = {{ vref | number }} * v(VOUT) / v(xdut.VFB)
print estimate
set centre_v = $&estimate
alterparam centre = $centre_v
reset

* stop at the end of the last measured high phase
tran {{ step | number }} {{ stop_time | number }} 0 {{ max_step | number }}
let split = v(xdut.VFB) - v(xdut.VREFC)

* VFB and the input difference over each measured high phase
{% for index, start, end in windows %}
meas tran vfb_before_{{ index }} FIND v(xdut.VFB) AT={{ start | number }}
meas tran vfb_high_{{ index }} MAX v(xdut.VFB) FROM={{ start | number }} TO={{ end | number }}
meas tran vfb_low_{{ index }} MIN v(xdut.VFB) FROM={{ start | number }} TO={{ end | number }}
meas tran split_before_{{ index }} FIND split AT={{ start | number }}
meas tran split_high_{{ index }} MAX split FROM={{ start | number }} TO={{ end | number }}
meas tran split_low_{{ index }} MIN split FROM={{ start | number }} TO={{ end | number }}
{% endfor %}
.endc
.end
