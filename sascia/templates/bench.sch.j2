v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {}
V {}
S {}
E {}
{% macro label(owner, pin, x, y, net, side) -%}
{% if net == "0" -%}
C {gnd.sym} {{ x }} {{ y }} 0 0 {name=g_{{ owner }}_{{ pin }} lab=GND}
{%- else -%}
C {lab_pin.sym} {{ x }} {{ y }} {{ {"up": 1, "down": 3, "left": 0, "right": 0}[side] }} {{ 1 if side == "right" else 0 }} {name=l_{{ owner }}_{{ pin }} lab={{ net }}}
{%- endif %}
{%- endmacro %}
{% macro two_pin(symbol, name, x, y, top, bottom, attributes) -%}
C {{ "{" }}{{ symbol }}{{ "}" }} {{ x }} {{ y }} 0 0 {name={{ name }} {{ attributes }}}
{{ label(name, "top", x, y - 30, top, "up") }}
{{ label(name, "bottom", x, y + 30, bottom, "down") }}
{%- endmacro %}
{% macro vcvs(name, x, y, plus, minus, control_plus, control_minus, gain) -%}
C {vcvs.sym} {{ x }} {{ y }} 0 0 {name={{ name }} value={{ gain }}}
{{ label(name, "p", x, y - 30, plus, "up") }}
{{ label(name, "m", x, y + 30, minus, "down") }}
{{ label(name, "cp", x - 40, y - 20, control_plus, "left") }}
{{ label(name, "cm", x - 40, y + 20, control_minus, "left") }}
{%- endmacro %}
T {{ "{" }}{{ title }}{{ "}" }} -900 -1000 0 0 0.6 0.6 {}
T {supply and reference current} -900 -440 0 0 0.4 0.4 {}
{{ two_pin("vsource.sym", "VVDD", -840, -300, "VDD", "0", "value=\\{vdd\\}") }}
{{ two_pin("isource.sym", "IIREF", -680, -300, "IREF", "0", "value=" ~ iref_ua ~ "u") }}
{{ two_pin("vsource.sym", "VVCM", -520, -300, "VCM", "0", "value=" ~ vcmi) }}
T {bench CMFB} -900 -120 0 0 0.4 0.4 {}
{{ two_pin("bsource.sym", "BCMFB", -840, 0, "CMFB", "0", "VAR=V FUNC=" ~ (cmfb_function | attr)) }}
T {{ "{" }}{{ cell }}{{ "}" }} -60 -340 0 0 0.4 0.4 {}
C {blocks/symbols/{{ cell }}.sym} 200 -100 0 0 {name=xdut}
{% for pin in pins %}
{{ label("xdut", pin.name, 200 + pin.x, -100 + pin.y, "0" if pin.name == "VSS" else pin.name, {"top": "up", "bottom": "down"}.get(pin.side, pin.side)) }}
{% endfor %}
{% block bench %}{% endblock %}
C {code_shown.sym} -900 760 0 0 {name=commands only_toplevel=false value={% filter attr %}{% block commands %}{% endblock %}{% endfilter %}}
