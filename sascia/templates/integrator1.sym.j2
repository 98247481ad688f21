v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
schematic=blocks/{{ cell }}.sch
}
V {}
S {}
E {}
L 4 {{ box.left }} {{ box.top }} {{ box.right }} {{ box.top }} {}
L 4 {{ box.right }} {{ box.top }} {{ box.right }} {{ box.bottom }} {}
L 4 {{ box.right }} {{ box.bottom }} {{ box.left }} {{ box.bottom }} {}
L 4 {{ box.left }} {{ box.bottom }} {{ box.left }} {{ box.top }} {}
{% for pin in pins %}
L 7 {{ pin.x }} {{ pin.y }} {{ pin.stub[0] }} {{ pin.stub[1] }} {}
{% endfor %}
{% for pin in pins %}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.dir }}}
{% endfor %}
{% for pin in pins %}
{% if pin.side == "left" %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ box.left + 5 }} {{ pin.y - 6 }} 0 0 0.2 0.2 {}
{% elif pin.side == "right" %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ box.right - 5 }} {{ pin.y - 6 }} 0 1 0.2 0.2 {}
{% elif pin.side == "top" %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.x }} {{ box.top + 5 }} 0 0 0.2 0.2 {hcenter=true}
{% else %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.x }} {{ box.bottom - 20 }} 0 0 0.2 0.2 {hcenter=true}
{% endif %}
{% endfor %}
T {@symname} 20 -20 0 0 0.4 0.4 {hcenter=true}
T {@name} {{ box.right + 5 }} {{ box.top - 20 }} 0 0 0.25 0.25 {}
