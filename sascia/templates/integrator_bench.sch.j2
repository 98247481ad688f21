v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {}
V {}
S {}
E {}
{% from "parts.sch.j2" import label, two_pin %}
T {{ "{" }}{{ title }}{{ "}" }} -1500 -1000 0 0 0.6 0.6 {}
T {supplies, references and reference current, ramped from 0 at a cold start} -1500 -440 0 0 0.4 0.4 {}
{% for source in sources %}
{{ two_pin(source.symbol, source.name, -1440 + 160 * loop.index0, -300, source.node, "0", "value=" ~ (source.value | attr)) }}
{% endfor %}
T {{ "{" }}{{ input_title }}{{ "}" }} -1500 -120 0 0 0.4 0.4 {}
{% for source in inputs %}
{{ two_pin("vsource.sym", source.name, -1440 + 160 * loop.index0, 0, source.node, source.reference, "value=" ~ (source.value | attr)) }}
{% endfor %}
T {bench clocks} -1500 200 0 0 0.4 0.4 {}
{% for clock in clocks %}
{{ two_pin("vsource.sym", "V" ~ clock.name, -1440 + 160 * loop.index0, 320, clock.name, "0", "value=" ~ (clock.value | attr)) }}
{% endfor %}
{% if comparator %}
T {{ "{" }}{{ comparator_title }}{{ "}" }} -1500 520 0 0 0.4 0.4 {}
{% for part in comparator %}
{{ two_pin(part.symbol, part.name, -1440 + 160 * loop.index0, 640, part.top, part.bottom, part.attributes) }}
{% endfor %}
{% endif %}
{% if loop_parts %}
T {{ "{" }}{{ loop_title }}{{ "}" }} -1500 740 0 0 0.4 0.4 {}
{% for part in loop_parts %}
{{ two_pin(part.symbol, part.name, -1440 + 160 * loop.index0, 860, part.top, part.bottom, part.attributes) }}
{% endfor %}
{% endif %}
T {{ "{" }}{{ cell }}{{ "}" }} 240 -300 0 0 0.4 0.4 {}
C {{ "{" }}{{ cace.symbol if cace else "blocks/symbols/" ~ cell ~ ".sym" }}{{ "}" }} 400 0 0 0 {name=xdut}
{% for pin in pins %}
{{ label("xdut", pin.name, 400 + pin.x, pin.y, "0" if pin.name == "VSS" else pin.name, {"top": "up", "bottom": "down"}.get(pin.side, pin.side)) }}
{% endfor %}
{% block extra %}{% endblock %}
C {code_shown.sym} -1500 {{ 1080 if loop_parts else 860 }} 0 0 {name=commands only_toplevel=false value={% filter attr %}{% block commands %}{% endblock %}{% endfilter %}}
{% if cace %}
C {code_shown.sym} -1500 -1500 0 0 {name=cace_conditions only_toplevel=false value={{ cace.header | attr }}}
C {code_shown.sym} -1500 2000 0 0 {name=cace_result only_toplevel=false value={{ cace.footer | attr }}}
{% endif %}
