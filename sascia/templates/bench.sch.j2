v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {}
V {}
S {}
E {}
{% from "parts.sch.j2" import label, two_pin, vcvs %}
T {{ "{" }}{{ title }}{{ "}" }} -900 -1000 0 0 0.6 0.6 {}
T {supply and reference current} -900 -440 0 0 0.4 0.4 {}
{{ two_pin("vsource.sym", "VVDD", -840, -300, "VDD", "0", "value=\\{vdd\\}") }}
{{ two_pin("isource.sym", "IIREF", -680, -300, "IREF", "0", "value=" ~ iref_ua ~ "u") }}
{{ two_pin("vsource.sym", "VVCM", -520, -300, "VCM", "0", "value=" ~ vcmi) }}
T {bench CMFB} -900 -120 0 0 0.4 0.4 {}
{{ two_pin("bsource.sym", "BCMFB", -840, 0, "CMFB", "0", "VAR=V FUNC=" ~ (cmfb_function | attr)) }}
T {{ "{" }}{{ cell }}{{ "}" }} -60 -340 0 0 0.4 0.4 {}
C {{ "{" }}{{ cace.symbol if cace else "blocks/symbols/" ~ cell ~ ".sym" }}{{ "}" }} 200 -100 0 0 {name=xdut}
{% for pin in pins %}
{{ label("xdut", pin.name, 200 + pin.x, -100 + pin.y, "0" if pin.name == "VSS" else pin.name, {"top": "up", "bottom": "down"}.get(pin.side, pin.side)) }}
{% endfor %}
{% block bench %}{% endblock %}
C {code_shown.sym} -900 760 0 0 {name=commands only_toplevel=false value={% filter attr %}{% block commands %}{% endblock %}{% endfilter %}}
{% if cace %}
C {code_shown.sym} -900 -1500 0 0 {name=cace_conditions only_toplevel=false value={{ cace.header | attr }}}
C {code_shown.sym} -900 1600 0 0 {name=cace_result only_toplevel=false value={{ cace.footer | attr }}}
{% endif %}
