v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -130 {{ top }} 130 {{ top }} {}
L 4 -130 {{ bottom }} 130 {{ bottom }} {}
L 4 -130 {{ top }} -130 {{ bottom }} {}
L 4 130 {{ top }} 130 {{ bottom }} {}
{% for pin in pins -%}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 7 {{ pin.x }} {{ pin.y }} {{ pin.stub }} {{ pin.y }} {}
T {{ pin.name | braced }} {{ pin.text_x }} {{ pin.y - 6 }} 0 {{ pin.text_flip }} 0.2 0.2 {}
{% endfor -%}
T {@symname} 0 {{ bottom + 10 }} 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 {{ top - 30 }} 0 0 0.3 0.3 {hcenter=true}
