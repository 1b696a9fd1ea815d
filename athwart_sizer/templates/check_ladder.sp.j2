taps of ladder at {{ corner }}
* Written by python -m athwart_sizer.checks ladder from athwart_sizer/templates/check_ladder.sp.j2.

.lib {{ library }} {{ process }}
.temp {{ temperature | number }}
.include {{ netlist }}

VOUT VOUT 0 {{ vout | number }}
VSS VSS 0 0

XDUT {{ ports | join(" ") }} ladder

.control
set num_threads=1
op
{% for tap in taps %}
let tap_{{ tap }} = v({{ tap }})
print tap_{{ tap }}
{% endfor %}
.endc
.end
