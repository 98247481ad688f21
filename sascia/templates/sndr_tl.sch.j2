{% extends "integrator_bench.sch.j2" %}
{% set title = "sndr_tl: the transistor-level first integrator in a behavioural second-order CIFF loop" %}
{% block commands %}
* Over 2112 cycles of the extracted cell the SNDR still moves with the simulator's tolerance: at tt it read 73.4 dB
* at the default reltol of 1e-3, 75.6 dB at 1e-4 and 77.6 dB at 1e-5 (9 minutes a run), against 81.2 dB on the
* schematic, so the deck runs at 1e-5.
.options reltol=1e-5
.control
set num_threads=1

* cold start and settling, then the record; only the record is kept
tran {{ period }} {{ stop }} {{ record_start }} {{ tran_step }} uic
echo settle_cycles = {{ settle_cycles }}
echo record_cycles = {{ record_cycles }}
echo signal_cycles = {{ signal_cycles }}
echo band_hz = {{ band_hz }}

* one decision a cycle, in the middle of its phase 2
let d = v(D)
let vdd = v(VDD)
linearize d vdd
set wr_singlescale
set wr_vecnames
wrdata {{ data_file }} d vdd
.endc
{% endblock %}
