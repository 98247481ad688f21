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
