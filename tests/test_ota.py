import math

import pytest

from sascia import ota, system
from sascia.noise import SizingError


@pytest.fixture(scope="module")
def spec():
    return system.load("specs/pressure_sensor.toml")


@pytest.fixture(scope="module")
def record(spec):
    return ota.record(ota.size(spec))


def test_gbw_against_hand_calculation(record):
    # high-value MiM: 2.23 fF/um^2 over (side + 0.245 um)^2
    unit = 2.23e-15 * (6.92 + 0.245) ** 2
    half = 2.23e-15 * (4.85 + 0.245) ** 2
    next_stage = 2.23e-15 * (9.85 + 0.245) ** 2
    assert unit == pytest.approx(114.5e-15, rel=1e-3)

    cp = record["pair"]["cgg_pf"] * 1e-12 + 0.04e-12
    ci, cs = 14 * unit, 7 * unit
    load = next_stage + unit + unit + half + ci * (cs + cp) / (ci + cs + cp) + 0.15e-12
    assert record["load"]["phase2_pf"] * 1e-12 == pytest.approx(load, rel=1e-3)
    assert 1.2e-12 < load < 1.4e-12

    gm = record["pair"]["gm_id"] * 1e-6
    assert record["pair"]["gm_us"] * 1e-6 == pytest.approx(gm, rel=1e-6)
    gbw = gm / (2 * math.pi * load)
    assert record["gbw"]["predicted_mhz"] * 1e6 == pytest.approx(gbw, rel=1e-3)
    assert gbw >= 6 * 256e3


def test_tail_is_four_units(record):
    assert record["bias"]["tail_units"] == 4
    assert record["pair"]["current_ua"] == pytest.approx(1.0)
    assert record["bias"]["supply_current_ua"] == pytest.approx(6.0)
    tails = [d for d in record["devices"] if d["name"].startswith("MPT")]
    assert len(tails) == 4
    assert all(d["d"] == "tail" and d["g"] == "IREF" for d in tails)


def test_pair_gm_id_in_range(record):
    # the kit gives about 14 for the 40/4 pair at 1 uA, ss and 125 C
    assert 12.5 < record["pair"]["gm_id"] < 16


def test_every_branch_is_unit_devices(record):
    units = [d for d in record["devices"] if d["group"] in ("pmirror", "nmirror")]
    assert {(d["w"], d["l"]) for d in units if d["group"] == "pmirror"} == {ota.UNIT_PFET}
    assert {(d["w"], d["l"]) for d in units if d["group"] == "nmirror"} == {ota.UNIT_NFET}
    names = [d["name"] for d in record["devices"]]
    assert len(names) == len(set(names))


def test_light_phase1_load(record):
    assert record["load"]["phase1_pf"] < record["load"]["phase2_pf"] / 2
    assert 0.8 < record["load"]["beta_phase1"] < 0.9
    assert 0.55 < record["load"]["beta_phase2"] < 0.65


def test_current_budget_exceeded(spec):
    tight = spec.__class__(**{**spec.__dict__, "current_rest_ua": spec.current_max_ua - 5.9})
    with pytest.raises(SizingError, match="supply budget"):
        ota.size(tight)
    fits = spec.__class__(**{**spec.__dict__, "current_rest_ua": spec.current_max_ua - 6.0})
    assert ota.size(fits).tail_units == 4
