v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {}
V {}
S {}
E {}
{% for text in texts %}
T {{ "{" }}{{ text.text }}{{ "}" }} {{ text.x }} {{ text.y }} 0 {{ text.flip }} {{ text.size }} {{ text.size }} {}
{% endfor %}
{% for port in ports %}
C {{ "{" }}{{ port.symbol }}{{ "}" }} {{ port.x }} {{ port.y }} {{ port.rot }} {{ port.flip }} {name=p{{ loop.index }} lab={{ port.net }}}
{% endfor %}
{% for wire in wires %}
N {{ wire.x1 }} {{ wire.y1 }} {{ wire.x2 }} {{ wire.y2 }} {lab={{ wire.net }}}
{% endfor %}
{% for instance in instances %}
C {{ "{" }}{{ instance.symbol }}{{ "}" }} {{ instance.x }} {{ instance.y }} {{ instance.rot }} {{ instance.flip }} {{ "{" }}{% for key, value in instance.attributes %}{{ key }}={{ value }}{{ "\n" if not loop.last }}{% endfor %}{{ "}" }}
{% endfor %}
{% for label in labels %}
C {{ "{" }}{{ label.symbol }}{{ "}" }} {{ label.x }} {{ label.y }} {{ label.rot }} {{ label.flip }} {name=l{{ loop.index }} sig_type=std_logic lab={{ label.net }}}
{% endfor %}
