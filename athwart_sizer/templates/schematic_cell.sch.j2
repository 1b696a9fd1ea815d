v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% for port in ports -%}
C {{ (port.kind ~ '.sym') | braced }} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor -%}
{% for instance in instances -%}
C {{ instance.symbol | braced }} {{ instance.x }} {{ instance.y }} 0 0 {name={{ instance.name }}}
{% endfor -%}
{% for device in devices -%}
{% if device.resistor -%}
C {{ device.symbol | braced }} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
L={{ device.l }}
mult=1
model={{ device.model }}
spiceprefix=X
}
{% else -%}
C {{ device.symbol | braced }} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
W={{ device.w }}
L={{ device.l }}
nf=1
mult=1
model={{ device.model }}
spiceprefix=X
}
{% endif -%}
{% endfor -%}
{% for label in labels -%}
C {lab_pin.sym} {{ label.x }} {{ label.y }} {{ label.rotation }} {{ label.flip }} {name=l{{ loop.index }} sig_type=std_logic lab={{ label.net }}}
{% endfor -%}
{% for wire in wires -%}
N {{ wire.start[0] }} {{ wire.start[1] }} {{ wire.end[0] }} {{ wire.end[1] }} {}
{% endfor -%}
