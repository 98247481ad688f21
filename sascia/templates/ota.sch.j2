v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {}
V {}
S {}
E {}
T {{ "{" }}{{ cell }}{{ "}" }} -260 -220 0 0 0.6 0.6 {}
{% for wire in sheet.wires %}
N {{ wire[0][0] }} {{ wire[0][1] }} {{ wire[1][0] }} {{ wire[1][1] }} {lab={{ wire[2] }}}
{% endfor %}
{% for port in sheet.ports %}
C {{ "{" }}{{ port.symbol }}{{ "}" }} {{ port.x }} {{ port.y }} 0 {{ port.flip }} {name=p{{ loop.index }} lab={{ port.net }}}
{% endfor %}
{% for fet in sheet.fets %}
C {{ "{" }}{{ fet.symbol }}{{ "}" }} {{ fet.x }} {{ fet.y }} 0 {{ fet.flip }} {name={{ fet.name }}
W={{ number(fet.device.w) }}
L={{ number(fet.device.l) }}
nf=1
mult=1
model={{ fet.model }}
spiceprefix=X
}
{% endfor %}
{% for label in sheet.labels %}
C {{ "{" }}{{ label.symbol }}{{ "}" }} {{ label.x }} {{ label.y }} 0 {{ label.flip }} {name=l{{ loop.index }} lab={{ label.net }}}
{% endfor %}
