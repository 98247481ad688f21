"""The sndr bench: the OTA on its own as in ota_ac, for its gain, GBW and input noise, and the integrator on its
own with bench clocks, for Cs/Ci. Its post script builds the behavioural loop from these figures.

The OTA's nets carry a prefix, so that the two cells share only ground. The OTA has its own constant supply and
reference current, because the integrator's are ramped from 0 for a cold start under uic.
"""

from sascia.measure import SNDR_NOISE_FILE, SNDR_TRAN_FILE
from sascia.schematic.benches import CMFB_GAIN, _load_side
from sascia.schematic.common import environment, field, number
from sascia.schematic.integrator_benches import EDGE, _context, _time, _volts
from sascia.schematic.ota import ports as ota_ports, symbol_pins as ota_symbol_pins

PREFIX = "OTA_"

# cold start with D alternating from low, so the output returns near zero every second cycle, then two cycles
# with D held high and a DC input each, as fractions of the reference difference
LOOP_CYCLES = 6
STEP_INPUTS = (0.5, -0.5)

# noise sweep, points per decade
NOISE_START_HZ = 1
NOISE_STOP_HZ = 10e6
NOISE_POINTS = 20


def _ota_part(ota_record):
    load = field(ota_record, "load", "the OTA record")
    bias = field(ota_record, "bias", "the OTA record")
    vocm = number(field(bias, "vocm", "bias"))
    pins = [dict(pin, net="0" if pin["name"] == "VSS" else PREFIX + pin["name"])
            for pin in ota_symbol_pins(ota_ports(ota_record))]
    return {
        "ota_cell": field(ota_record, "cell", "the OTA record"),
        "ota_pins": pins,
        "prefix": PREFIX,
        "cmfb_function": f"v({PREFIX}CMBIAS) + {CMFB_GAIN:g} * ((v({PREFIX}OUTP) + v({PREFIX}OUTN)) / 2 - {vocm})",
        "ota_iref_ua": number(field(bias, "iref_ua", "bias")),
        "ota_vcm": number(field(bias, "vcmi", "bias")),
        "cp_pf": number(field(load, "cp_pf", "load")),
        "wiring_pf": number(field(load, "wiring_pf", "load")),
        "unit_side": number(field(load, "mim_unit_side_um", "load")),
        "loads": [{"side": side, "rows": _load_side(load, side, 2800, y0, PREFIX)}
                  for side, y0 in (("P", -1400), ("N", 100))],
        "noise_start": number(NOISE_START_HZ),
        "noise_stop": number(NOISE_STOP_HZ),
        "noise_points": NOISE_POINTS,
        "noise_file": SNDR_NOISE_FILE,
    }


def render_sndr(integrator_record, ota_record, system, cace=None):
    cycles = LOOP_CYCLES + len(STEP_INPUTS)
    context, _, period, nonoverlap = _context(integrator_record, system, cycles)

    # every change falls in the non-overlap gap before a cycle's phase 1, as in startup
    def change(cycle):
        return (cycle - 1) * period - nonoverlap / 2 - EDGE / 2

    def staircase(levels):
        points = [f"0 {levels[0]}"]
        for cycle, (before, after) in enumerate(zip(levels, levels[1:]), start=2):
            if after != before:
                points += [f"{_time(change(cycle))} {before}", f"{_time(change(cycle) + EDGE)} {after}"]
        return f"pwl({' '.join(points)})"

    step_cycle = LOOP_CYCLES + 1
    half_inputs = ["0"] * LOOP_CYCLES + [_volts(fraction * system.vref_diff / 2) for fraction in STEP_INPUTS]
    decisions = ["{vdd}" if cycle >= step_cycle or cycle % 2 == 0 else "0" for cycle in range(1, cycles + 1)]
    context.update({
        "input_title": "input at its common mode, then a DC in each of the last two cycles; D alternates, then is "
                       "held high",
        "inputs": [
            {"name": "VINP", "node": "INP", "reference": "INCM", "value": staircase(half_inputs)},
            {"name": "VINN", "node": "INN", "reference": "INCM",
             "value": staircase([level if level == "0" else _volts(-float(level)) for level in half_inputs])},
            {"name": "VD", "node": "D", "reference": "0", "value": staircase(decisions)},
        ],
        "comparator": [],
        "cycles": cycles,
        "step_cycle": step_cycle,
        "tran_file": SNDR_TRAN_FILE,
    })
    context.update(_ota_part(ota_record))
    return {"benches/integrator1/sndr.sch": environment().get_template("sndr.sch.j2").render(context, cace=cace)}
