"""The kT/C bench: the first integrator held in phase 1 and a .noise of the voltage across side P's Cs.

Every clock is a DC level. Phase 2 is off, and phase 1 has its pfets on and, by default, its nfets off, since the
kit's nfet_g5v0d10v5 reads too little thermal noise when fully on. The parameter phase1_nfets = 1 turns the nfets
of phase 1 on as well, which gives the transmission-gate case of the study.
"""

from sascia.measure import KTC_NOISE, KTC_UNIT
from sascia.schematic.common import SchematicError, environment, field
from sascia.schematic.integrator1 import ports, symbol_pins
from sascia.schematic.integrator_benches import GENERATOR

# Nodes that only capacitors reach (the summing nodes, and the CMFB control node with the refresh capacitors that
# phase 1 joins to it) get their DC path from rshunt. Each holds at least two MiM units (0.2 pF), so its corner
# 1 / (2 pi rshunt C) lies below 0.8 Hz, three decades under the band's start. The sampling path's own corner is
# near 6 MHz at tt, and on the schematic at tt the band of 1 kHz to 10 GHz reads 0.12 percent less than one from
# 1 Hz to 100 GHz.
RSHUNT = "1e12"
BAND_START = "1k"
BAND_STOP = "10G"
POINTS_PER_DECADE = 20
UNIT_FREQUENCY = "1e6"


def _volts(value):
    return f"{value:.6g}"


def _levels(record, system):
    bias = field(record, "bias", "the record")
    return [
        ("vsource.sym", "VVDD", "VDD", "{vdd}"),
        ("vsource.sym", "VVREFP", "VREFP", _volts(system.vcm_in + system.vref_diff / 2)),
        ("vsource.sym", "VVREFN", "VREFN", _volts(system.vcm_in - system.vref_diff / 2)),
        ("vsource.sym", "VVOCM", "VOCM", _volts(float(field(bias, "vocm", "bias")))),
        ("isource.sym", "IIREF", "IREF", _volts(float(field(bias, "iref_ua", "bias"))) + "u"),
        ("vsource.sym", "VVCMI", "VCMI", "{vsample}"),
        ("vsource.sym", "VINP", "INP", "dc {vsample} ac 1"),
        ("vsource.sym", "VINN", "INN", "{vsample}"),
        ("vsource.sym", "VD", "D", "0"),
    ]


def _clocks():
    """Phase 1 with its pfets on and its nfets at phase1_nfets, phase 2 off."""
    levels = {
        "PHI1": "{phase1_nfets * vdd}", "PHI1E": "{phase1_nfets * vdd}", "PHI1B": "0", "PHI1EB": "0",
        "PHI2": "0", "PHI2E": "0", "PHI2B": "{vdd}", "PHI2EB": "{vdd}",
    }
    return [{"name": name, "value": value} for name, value in levels.items()]


def _sampling_capacitor(record):
    """Top and bottom plate nets of side P's Cs."""
    capacitors = field(record, "capacitors", "the record")
    found = [entry for entry in capacitors if isinstance(entry, dict) and entry.get("name") == "CSP"]
    if len(found) != 1:
        raise SchematicError(f"the sizing record has {len(found)} capacitors named CSP, not one")
    return field(found[0], "top", "CSP"), field(found[0], "bottom", "CSP")


def render_ktc(record, system, cace=None):
    pins, _ = symbol_pins(ports(record))
    top, bottom = _sampling_capacitor(record)
    context = {
        "generator": GENERATOR,
        "cell": field(record, "cell", "the record"),
        "pins": pins,
        "sources": [{"symbol": symbol, "name": name, "node": node, "value": value}
                    for symbol, name, node, value in _levels(record, system)],
        "clocks": _clocks(),
        "vsample": _volts(system.vcm_in),
        "top": top,
        "bottom": bottom,
        "rshunt": RSHUNT,
        "band_start": BAND_START,
        "band_stop": BAND_STOP,
        "points": POINTS_PER_DECADE,
        "noise_figure": KTC_NOISE,
        "unit_figure": KTC_UNIT,
        "unit_frequency": UNIT_FREQUENCY,
        "unit_side": _volts(float(field(field(record, "capacitor", "the record"), "unit_side_um", "capacitor"))),
    }
    return environment().get_template("ktc.sch.j2").render(context, cace=cace)


def render_ktc_bench(record, system):
    return {"benches/integrator1/ktc.sch": render_ktc(record, system)}
