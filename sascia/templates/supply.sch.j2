{% extends "integrator_bench.sch.j2" %}
{% set title = "supply: average currents of the integrator and its references, with the SC CMFB from a cold start" %}
{% block commands %}
.control
set num_threads=1

* cold start, then the measured cycles
tran {{ tran_step }} {{ stop }} uic
echo startup_cycles = {{ startup_cycles }}
echo measured_cycles = {{ measured_cycles }}

* current out of each source
let ivdd = -i(VVDD)
let ivrefp = -i(VVREFP)
let ivrefn = -i(VVREFN)
let ivcmi = -i(VVCMI)
let ivocm = -i(VVOCM)
set wr_singlescale
set wr_vecnames
wrdata {{ data_file }} ivdd ivrefp ivrefn ivcmi ivocm
.endc
{% endblock %}
