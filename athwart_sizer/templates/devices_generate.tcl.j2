{% for device in devices %}
load {{ device.cell }}_generator
box 0 0 0 0
{% if device.resistor -%}
magic::gencell sky130::{{ device.model }} unit w {{ device.w }} l {{ device.l }} m 1 nx 1 snake 0 guard 0 vias 1
{% else -%}
magic::gencell sky130::{{ device.model }} unit w {{ device.w }} l {{ device.l }} m 1 nf 1 topc 1 botc 0 glc 1 grc 0 viagb 100 viagt 0 viagl 0 viagr 0
{% endif -%}
flatten -nolabels {{ device.cell }}
load {{ device.cell }}
gds write {{ device.path }}
puts "written {{ device.cell }}"
{% endfor %}
quit -noprompt
