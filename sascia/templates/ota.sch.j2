v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {}
V {}
S {}
E {}
T {{ "{" }}{{ cell }}{{ "}" }} -400 -200 0 0 0.6 0.6 {}
{% for port in ports %}
C {{ "{" }}{{ port.kind }}.sym{{ "}" }} -340 {{ loop.index0 * port_pitch }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor %}
{% for row in rows %}
T {{ "{" }}{{ row.group }}{{ "}" }} -60 {{ row.y - 110 }} 0 0 0.4 0.4 {}
{% for device in row.instances %}
C {{ "{" }}{{ device.symbol }}{{ "}" }} {{ device.x }} {{ row.y }} 0 0 {name={{ device.name }}
W={{ device.w }}
L={{ device.l }}
nf=1
mult=1
model={{ device.model }}
spiceprefix=X
}
{% for label in device.labels %}
{% if label.pin != (label.x, label.y) %}
N {{ label.pin[0] }} {{ label.pin[1] }} {{ label.x }} {{ label.y }} {lab={{ label.net }}}
{% endif %}
C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ label.flip }} {name=l_{{ device.name }}_{{ loop.index }} lab={{ label.net }}}
{% endfor %}
{% endfor %}
{% endfor %}
