{% extends "bench.sch.j2" %}
{% set title = "ota_dc: differential DC transfer, swept along the output" %}
{% block bench %}
T {differential input, set by a unity loop from the output to a swept target} -900 160 0 0 0.4 0.4 {}
{{ two_pin("vsource.sym", "VTARGET", -360, -300, "TARGET", "0", "value=0") }}
{{ vcvs("EINP", -560, 300, "INP", "VCM", "DIFF", "0", 0.5) }}
{{ vcvs("EINN", -360, 300, "INN", "VCM", "DIFF", "0", -0.5) }}
{{ vcvs("EOUT", -560, 500, "OUTD", "0", "OUTP", "OUTN", 1) }}
{{ vcvs("EDIFF", -360, 500, "DIFF", "0", "TARGET", "OUTD", 1) }}
{% endblock %}
{% block commands %}
* signoff runs ngspice in HSPICE compatibility, where every point of a DC sweep is solved from the start. The
* extra iterations keep those solves off gmin stepping, and the tighter reltol keeps the gain curve smooth.
.options itl1=2000 reltol=1e-5
.control
set num_threads=1

* control voltage at balance over the replica bias, the common-mode error of an SC CMFB refreshed from CMBIAS,
* and the static current from VDD, which carries IREF too
op
let cm_shift_mv = 1000 * (v(CMFB) - v(CMBIAS))
let cmfb_v = v(CMFB)
let supply_ua = -1e6 * i(VVDD)
print cm_shift_mv cmfb_v supply_ua

* every MOSFET's operating point at balance, for the post's saturation margin
show m : vds vdsat id gm

* sweep along the output, so the steps are even there
dc VTARGET -4 4 8m
let vid = v(INP) - v(INN)
let vod = v(OUTP) - v(OUTN)
set wr_singlescale
set wr_vecnames
wrdata ota_dc.txt vid vod
.endc
{% endblock %}
