OTA of the first integrator
===========================

The OTA is a fully differential folded cascode with a PMOS input pair, built from nfet_g5v0d10v5 and
pfet_g5v0d10v5 at 3.3 V. Every branch is a whole number of unit current devices mirrored from IREF, so the OTA
draws 12 times IREF (6 uA at 0.5 uA) and the tail is 4 units. The common-mode feedback is not inside the cell.
The sinks under the folding nodes are driven from the port CMFB, which the integrator's switched-capacitor CMFB
will drive, and the testbenches close a continuous-time common-mode loop through it.

The cell also exports CMBIAS, the gate voltage of a diode-connected replica of one sink unit carrying one unit
current. The SC CMFB refreshes its capacitors from CMBIAS. In steady state such a CMFB leaves the output common
mode at VOCM plus the difference between the control voltage that the sinks need and its refresh bias, so a
replica bias keeps that difference near zero over corners (see cm_shift below), where a fixed bias would not.

Sizing
------

SASCIA sizes the pair's current at ss and 125 C, with high-value MiM in the load and the pair's own gate
capacitance taken from the gm/ID tables, iterating until the load and the current agree. The gain-bandwidth
target is 6 fs = 1.536 MHz. The numbers below are the sizing record (build/sascia/ota.json) that ``make`` wrote from
specs/pressure_sensor.toml at commit b485842.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Phase-2 load per output at ss_hot, high-value MiM
     - 1.303 pF
   * - Phase-1 load per output at ff_cold, low-value MiM (lightest)
     - 0.490 pF
   * - Feedback factor, phase 2 and phase 1 (nominal)
     - 0.593 and 0.846
   * - Pair gm/ID at 1 uA, ss, 125 C, source 0.82 V below the well
     - 14.2 1/V
   * - Pair gate capacitance per side at that point
     - 0.221 pF
   * - Tail, and current per pair device
     - 4 units, 1.0 uA
   * - Predicted GBW at ss_hot
     - 1.73 MHz

Devices
-------

Unit devices are repeated instances, never multiplied. The pair is four 10/4 segments per side, laid out in
common centroid.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - W/L (um)
     - Drain, gate, source
     - Role
   * - MPREF
     - pfet
     - 2/8
     - IREF, IREF, VDD
     - reference diode
   * - MPT1 to MPT4
     - pfet
     - 2/8
     - tail, IREF, VDD
     - tail, 4 units
   * - MPSN1, MPSN2 and MPSP1, MPSP2
     - pfet
     - 2/8
     - topn or topp, IREF, VDD
     - output branch sources, 2 units each
   * - MPF1, MPF2
     - pfet
     - 2/8
     - CMBIAS or vbnc, IREF, VDD
     - bias feeders
   * - MPA1 to MPA4, MPB1 to MPB4
     - pfet
     - 10/4
     - fn or fp, INP or INN, tail
     - input pair, INP folds into the OUTN branch
   * - MPCN, MPCP
     - pfet
     - 8/1
     - OUTN or OUTP, vbpc, topn or topp
     - PMOS cascodes
   * - MNCN, MNCP
     - nfet
     - 4/1
     - OUTN or OUTP, vbnc, fn or fp
     - NMOS cascodes
   * - MNSN1 to MNSN4, MNSP1 to MNSP4
     - nfet
     - 1/8
     - fn or fp, CMFB, VSS
     - sinks under CMFB control, 4 units each
   * - MNREP
     - nfet
     - 1/8
     - CMBIAS, CMBIAS, VSS
     - replica of one sink unit
   * - MNF1
     - nfet
     - 1/8
     - vbpc, CMBIAS, VSS
     - sink of the PMOS cascode bias
   * - MNBC, MPBC
     - nfet, pfet
     - 0.42/8, 1/8
     - vbnc or vbpc, diode
     - cascode bias diodes

The pfets' n-wells are tied to VDD, including the pair's. The cascode gates come from the two diodes, which are
narrow and long so that they track the cascodes' thresholds over temperature and leave the unit sources a few
hundred millivolts of drain-source voltage at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, 0 V
   * - INP, INN
     - input
     - common mode VCMI = 1.0 V in the integrator
   * - OUTP, OUTN
     - output
     - VOCM = 1.5 V common mode
   * - IREF
     - input
     - 0.5 uA drawn out of the pin by the bench
   * - CMFB
     - input
     - gate of the sinks, about 1.0 to 1.2 V
   * - CMBIAS
     - output
     - replica bias for the SC CMFB's refresh

Schematic
---------

blocks/ota.sch is drawn by sascia.schematic from the sizing record, the way a textbook draws a folded cascode.
The input pair sits in the middle with the tail above it, and each folding branch stands in its own column beside
the pair, with the PMOS source at the top, the two cascodes in the middle and the NMOS sinks at the bottom. The
right half is the mirror image of the left. The bias branches are at the left, each PMOS feeder over the NMOS it
feeds and each mirror next to its diode. The roles are found from the record's groups and nets, so a resized OTA
is drawn the same way.

Wires join the pins that belong together, for example a source bank to its cascode, the pair's sources to the
tail and the gates of every mirror row on one bus. A wire that only crosses another one is not joined to it, as
in xschem. Net labels stand only on the supplies (VDD, VSS) and on bias nets, which are the nets of a
diode-connected device (IREF, CMBIAS, vbnc, vbpc). The internal nodes tail, topn, topp, fn and fp carry a name on
their own wire (lab_wire) so that the netlist keeps the record's net names. Before the sheet is written, the
generator checks that the drawn wires connect every pin to its record net and nothing else, and that no two
symbols overlap.

The picture below was made by ``make doc/ota_schematic.png`` (xschem's SVG print, drawn by librsvg through
sascia.picture) from the sheet of this commit.

.. image:: ota_schematic.png
   :alt: OTA schematic

Layout
------

The layout is written by sascia.layout as Magic Tcl (layout/ota.tcl) and is 52.1 by 79.6 um (4146 um^2). The
NMOS rows lie at the bottom, the input pair in the middle and the PMOS rows at the top. The pair's two rows
(A B B A over B A A B) have a dummy at each end and sit, with the closed n-tap guard ring around them, in an
n-well of their own, which the ring ties to VDD. The PMOS rows have a separate n-well, 2.5 um above the pair's
(Magic's sky130A rule nwell.8 asks 2.0 um between HV n-wells). The unit mirrors are interleaved by drain net, and
every row's run of units has a dummy of the unit's size at each end, tied off on VDD (PMOS) or VSS (NMOS); the
cascodes and bias diodes of a row follow that dummy. Every row has its own tap strip. Routing uses li, met1
and met2 only, so met3 and met4 stay free for the integrator's capacitor arrays.

Figures
-------

The figures below are from ``signoff run signoff/modulator.toml`` at commit b485842, run by .ci/run on a clean
clone with an empty HOME on two cores, on the extracted layout (Magic, coupling capacitance only, 626 fF of
wiring). The same figures came out of the run at commit cd7efdb on eight cores, where lock also passed (a clean
clone has no locked copy beside it to compare). drc, lvs, pex, lef and rebuilt passed, and the verdict was
SIGNOFF OPEN because the integrator's rows are not built yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - 40 samples at tt
   * - gain (dB)
     - at least 60
     - 76.41
     - 75.54
     - 76.43
     - 75.78
     - 76.05
     - 74.40 to 77.50
   * - ugf (MHz)
     - at least 1.3
     - 2.230
     - 2.310
     - 1.641
     - 2.904
     - 2.076
     - 2.149 to 2.321
   * - pm (deg)
     - at least 55
     - 77.88
     - 78.73
     - 78.39
     - 77.57
     - 77.11
     - 77.74 to 78.01
   * - swing (Vpp)
     - at least 2.0
     - 3.494
     - 3.620
     - 2.991
     - 3.825
     - 3.185
     - 3.444 to 3.599
   * - supply current (uA), no row
     -
     - 5.94
     - 5.88
     - 5.95
     - 5.94
     - 5.99
     -
   * - cm_shift (mV)
     - -100 to 100
     - 0.93
     - 0.06
     - 0.85
     - 1.02
     - 1.48
     - -5.90 to 9.31
   * - offset (mV), stretch
     - -5 to 5 (3 sigma)
     -
     -
     -
     -
     -
     - 5.96 (3 sigma), missed

The ugf row is read with the phase-2 load. pm is the smaller of two margins taken in the same run: the OTA's own
margin at its unity-gain frequency with the phase-2 load (82.5 to 84.2 degrees), and the loop's margin where
beta times A crosses unity with the lightest phase-1 load and feedback factor (77.1 to 78.7 degrees, at 3.2 to
5.0 MHz). The phase-1 margin is the smaller one at every corner.

The supply current is the VDD source's current in ota_dc (supply_ua), which carries IREF too. It agrees with the 12 unit currents of 0.5 uA
that the sizing plans for within 2 percent. cm_shift is the CMFB control voltage at balance minus CMBIAS. The control voltage itself (cmfb_v) ranged from 1.015 V
(ff_hot) to 1.173 V (ss_cold) in the same run, so
an SC CMFB refreshed from the fixed VCMI of 1.0 V would have left the output common mode 15 to 173 mV above VOCM.

The stretch row offset is missed: mean plus three sigma is 5.96 mV against 5 mV. The plan expects about 1.3 mV
of sigma from the 40/4 pair alone, and the current sources add to it. In one trial on the schematic (``signoff sim ... ota_dc --schematic --corner tt`` with units of 4/16 and 2/16 in place of 2/8 and
1/8), sigma fell from 2.25 to 1.65 mV and the 3 sigma figure to 5.07 mV, while the cell grew from 80 to 116 um
in height. We kept the smaller units in this release.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - Method
   * - ota_ac
     - gain_db, ugf_mhz, pm_deg (and pm_phase2_deg, pm_phase1_deg, balance_mv, outcm_v)
     - Open-loop AC with the integrator's load on each output built from the kit's MiM units, so that it follows
       the capacitor corner. A differential DC servo (1 GOhm into 1 F) biases every mismatch sample at balance,
       and the bench CMFB drives CMFB from CMBIAS plus 30 times the output common-mode error. The phase-1 case
       switches Cs, the next stage and the feed-forward capacitor away with bench resistors and alterparam, in
       the same sample.
   * - ota_dc
     - swing_vpp, offset_mv, cm_shift_mv, cmfb_v, supply_ua
     - DC transfer swept along the differential output by a bench unity loop, 8 mV steps from -4 to 4 V. Swing
       is the output range around the gain peak where the incremental gain stays within 6 dB of the peak.
       Offset is the input where the output crosses zero.

The post-processing (sascia.measure) is tested in tests/test_measure.py on synthetic curves.
