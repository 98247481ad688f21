{% extends "integrator_bench.sch.j2" %}
{% set title = "startup: output common mode from a cold start with the SC CMFB, then one step with D held high" %}
{% block commands %}
.control
set num_threads=1

* the loop runs from a cold start; in the last cycle D is held high and the input is a DC
tran {{ tran_step }} {{ stop }} uic
echo cycles = {{ cycles }}
echo step_cycle = {{ step_cycle }}

let outp = v(OUTP)
let outn = v(OUTN)
let inp = v(INP)
let inn = v(INN)
let vrefp = v(VREFP)
let vrefn = v(VREFN)
let vocm = v(VOCM)
let vdd = v(VDD)
let d = v(D)
set wr_singlescale
set wr_vecnames
wrdata {{ data_file }} outp outn inp inn vrefp vrefn vocm vdd d
.endc
{% endblock %}
