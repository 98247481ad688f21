v {xschem version=3.4.7 file_version=1.2
* {{ generator }}
}
G {}
K {}
V {}
S {}
E {}
{% from "parts.sch.j2" import label, two_pin %}
T {ktc: .noise across side P's Cs with the sampling path held in phase 1} -1500 -1000 0 0 0.6 0.6 {}
T {supply, references, reference current and the sampled level} -1500 -440 0 0 0.4 0.4 {}
{% for source in sources %}
{{ two_pin(source.symbol, source.name, -1440 + 160 * loop.index0, -300, source.node, "0", "value=" ~ (source.value | attr)) }}
{% endfor %}
T {clocks held: phase 1 pfets on, its nfets at phase1_nfets, phase 2 off} -1500 200 0 0 0.4 0.4 {}
{% for clock in clocks %}
{{ two_pin("vsource.sym", "V" ~ clock.name, -1440 + 160 * loop.index0, 320, clock.name, "0", "value=" ~ (clock.value | attr)) }}
{% endfor %}
T {one Cs unit alone, whose capacitance the AC analysis reads from the kit's model} -1500 500 0 0 0.4 0.4 {}
{{ two_pin("vsource.sym", "VCUNIT", -1440, 620, "CUNIT", "0", "value=" ~ ("dc 0 ac 1" | attr)) }}
{{ two_pin("sky130_fd_pr/cap_mim_m3_1.sym", "CUNIT", -1280, 620, "CUNIT", "0", "model=cap_mim_m3_1 W=" ~ unit_side ~ " L=" ~ unit_side ~ " MF=1 spiceprefix=X") }}
T {{ "{" }}{{ cell }}{{ "}" }} 240 -300 0 0 0.4 0.4 {}
C {{ "{" }}{{ cace.symbol if cace else "blocks/symbols/" ~ cell ~ ".sym" }}{{ "}" }} 400 0 0 0 {name=xdut}
{% for pin in pins %}
{{ label("xdut", pin.name, 400 + pin.x, pin.y, "0" if pin.name == "VSS" else pin.name, {"top": "up", "bottom": "down"}.get(pin.side, pin.side)) }}
{% endfor %}
C {code_shown.sym} -1500 800 0 0 {name=commands only_toplevel=false value={% filter attr %}
.param phase1_nfets=0 vsample={{ vsample }}
.option rshunt={{ rshunt }}

.control
set num_threads=1
set sqrnoise

* one Cs unit, fF
ac lin 1 {{ unit_frequency }} {{ unit_frequency }}
let {{ unit_figure }} = 1e15 * imag(-i(VCUNIT)) / (2 * pi * {{ unit_frequency }})
print {{ unit_figure }}

* integrated noise across Cs, V^2
noise v(xdut.{{ top }}, xdut.{{ bottom }}) VINP dec {{ points }} {{ band_start }} {{ band_stop }}
setplot noise2
let {{ noise_figure }} = onoise_total
print {{ noise_figure }}
.endc
{% endfilter %}}
{% if cace %}
C {code_shown.sym} -1500 -1500 0 0 {name=cace_conditions only_toplevel=false value={{ cace.header | attr }}}
C {code_shown.sym} -1500 2000 0 0 {name=cace_result only_toplevel=false value={{ cace.footer | attr }}}
{% endif %}
