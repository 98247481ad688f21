import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sascia import measure, noise, system
from sascia.measure import MeasureError

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "ktc_integrator.json"

# tests/cases/ktc: seven units of 100 fF on side P and 4.8e-9 V^2 across them, run at 27 C
TEMP = {"SIGNOFF_TEMP": "27"}
CS_F = 0.7e-12
NOISE_V2 = 4.8e-9
# kT/C of 0.7 pF at 27 C: 1.380649e-23 J/K x 300.15 K / 0.7e-12 F
KTC_27_V2 = 5.920025676e-9
# specs/pressure_sensor.toml: a -6 dBFS sine of 1 V full scale has 10^-0.6 / 2 V^2, and 84 dB below it leaves
# Pn = 10^-9 / 2 V^2; per sample and side Pn OSR / (4 (1 + alpha)) = 5e-10 x 128 / 8
BUDGET_V2 = 8e-9
# kT/C of 0.7 pF at 125 C: 1.380649e-23 J/K x 398.15 K / 0.7e-12 F
KTC_125_V2 = 7.852934276e-9


def limits(path, row):
    (found,) = [spec for spec in tomllib.loads(Path(path).read_text())["spec"] if spec["name"] == row]
    return found


def copy_case(tmp_path):
    target = tmp_path / "ktc"
    shutil.copytree(CASES / "ktc", target)
    return target


def set_figure(run_dir, name, text):
    log = run_dir / "run.log"
    log.write_text(re.sub(rf"^{name} = .*$", f"{name} = {text}", log.read_text(), flags=re.M))


def run_main(monkeypatch, capsys, run_dir, temp="27", record=RECORD):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setattr(measure, "RECORD", record)
    code = measure.main(["ktc"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def fails(monkeypatch, capsys, run_dir, message, **options):
    code, out, err = run_main(monkeypatch, capsys, run_dir, **options)
    assert code != 0 and out == ""
    assert message in err


def test_case_figures(monkeypatch, capsys, tmp_path):
    code, out, _ = run_main(monkeypatch, capsys, copy_case(tmp_path))
    assert code == 0
    printed = measure.read_figures(out, ["model_ratio", "budget_ratio", "cs_pf"])
    assert printed["cs_pf"] == pytest.approx(0.7, rel=1e-6)
    # 5.920e-9 / 4.8e-9 and 8e-9 / 4.8e-9, to the six digits printed
    assert printed["model_ratio"] == pytest.approx(1.23334, rel=1e-5)
    assert printed["budget_ratio"] == pytest.approx(1.66667, rel=1e-5)


def test_model_ratio_against_hand_calculation():
    figures = measure.ktc_figures(NOISE_V2, CS_F, 27, BUDGET_V2)
    assert figures["model_ratio"] == pytest.approx(KTC_27_V2 / NOISE_V2, rel=1e-9)


def test_budget_by_hand_at_125_c():
    spec = system.load("specs/pressure_sensor.toml")
    assert spec.noise_power == pytest.approx(5e-10, rel=1e-9)
    assert measure.per_sample_budget(spec) == pytest.approx(BUDGET_V2, rel=1e-9)
    figures = measure.ktc_figures(6.4e-9, CS_F, 125, measure.per_sample_budget(spec))
    assert figures["budget_ratio"] == pytest.approx(1.25, rel=1e-9)
    assert figures["model_ratio"] == pytest.approx(KTC_125_V2 / 6.4e-9, rel=1e-9)


@pytest.mark.parametrize("ratio, inside", [(0.999, False), (1.001, True), (1.999, True), (2.001, False)])
def test_model_ratio_just_past_each_limit(monkeypatch, capsys, tmp_path, ratio, inside):
    row = limits("signoff/modulator.limits.toml", "ktc_ratio")
    run_dir = copy_case(tmp_path)
    set_figure(run_dir, "noise_v2", f"{KTC_27_V2 / ratio:.10e}")
    code, out, _ = run_main(monkeypatch, capsys, run_dir)
    assert code == 0
    value = measure.read_figures(out, ["model_ratio"])["model_ratio"]
    assert value == pytest.approx(ratio, rel=1e-5)
    assert (row["min"] <= value <= row["max"]) == inside


@pytest.mark.parametrize("ratio, inside", [(0.999, False), (1.001, True)])
def test_budget_ratio_just_past_its_limit(monkeypatch, capsys, tmp_path, ratio, inside):
    row = limits("signoff/modulator.toml", "ktc_budget")
    run_dir = copy_case(tmp_path)
    set_figure(run_dir, "noise_v2", f"{BUDGET_V2 / ratio:.10e}")
    code, out, _ = run_main(monkeypatch, capsys, run_dir)
    assert code == 0
    value = measure.read_figures(out, ["budget_ratio"])["budget_ratio"]
    assert value == pytest.approx(ratio, rel=1e-5)
    assert (value >= row["min"]) == inside


@pytest.mark.parametrize("text, message", [
    ("nan", "noise_v2 is nan"),
    ("-6.6e-09", "the noise across Cs is -6.6e-09 V^2"),
    ("0", "the noise across Cs is 0 V^2"),
    ("4.8e-09 V^2", "noise_v2 is not a number"),
])
def test_bad_noise_fails(monkeypatch, capsys, tmp_path, text, message):
    run_dir = copy_case(tmp_path)
    set_figure(run_dir, "noise_v2", text)
    fails(monkeypatch, capsys, run_dir, message)


def test_missing_noise_fails(monkeypatch, capsys, tmp_path):
    run_dir = copy_case(tmp_path)
    log = run_dir / "run.log"
    log.write_text(log.read_text().replace("noise_v2 = 4.8000000000e-09\n", ""))
    fails(monkeypatch, capsys, run_dir, "noise_v2 was not printed")


def test_noise_printed_twice_fails(monkeypatch, capsys, tmp_path):
    run_dir = copy_case(tmp_path)
    log = run_dir / "run.log"
    log.write_text(log.read_text() + "noise_v2 = 4.8e-09\n")
    fails(monkeypatch, capsys, run_dir, "noise_v2 was printed 2 times")


def test_missing_log_fails(monkeypatch, capsys, tmp_path):
    run_dir = copy_case(tmp_path)
    (run_dir / "run.log").unlink()
    fails(monkeypatch, capsys, run_dir, "run.log is missing")


@pytest.mark.parametrize("text, message", [
    (None, "cs_unit_ff was not printed"),
    ("nan", "cs_unit_ff is nan"),
    ("-100", "Cs is -7e-13 F"),
])
def test_bad_unit_capacitance_fails(monkeypatch, capsys, tmp_path, text, message):
    run_dir = copy_case(tmp_path)
    if text is None:
        log = run_dir / "run.log"
        log.write_text(log.read_text().replace("cs_unit_ff = 1.0000000000e+02\n", ""))
    else:
        set_figure(run_dir, "cs_unit_ff", text)
    fails(monkeypatch, capsys, run_dir, message)


def edit_cells(run_dir, old, new):
    cells = run_dir / "cells.spice"
    text = cells.read_text()
    assert old in text
    cells.write_text(text.replace(old, new))


def test_missing_cs_fails(monkeypatch, capsys, tmp_path):
    run_dir = copy_case(tmp_path)
    cells = run_dir / "cells.spice"
    cells.write_text(re.sub(r"csp_([tb]) csp_([tb]) sky130", r"csq_\1 csq_\2 sky130", cells.read_text()))
    fails(monkeypatch, capsys, run_dir, "no sky130_fd_pr__cap_mim_m3_1 unit lies between csp_t and csp_b")


def test_units_counted_with_their_multiplier(monkeypatch, capsys, tmp_path):
    run_dir = copy_case(tmp_path)
    edit_cells(run_dir, "w=6.92 m=2", "w=6.92 m=3")
    code, out, _ = run_main(monkeypatch, capsys, run_dir)
    assert code == 0
    assert measure.read_figures(out, ["cs_pf"])["cs_pf"] == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.93",
     "X1: W = 6.93 um, not the unit's 6.92 um"),
    ("X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92",
     "X1 has no W"),
    ("X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92", "X1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92u",
     "X1 w is not a number"),
    ("w=6.92 m=2", "w=6.92 m=0.5", "X4: m = 0.5"),
    (".subckt integrator1", ".subckt integrator2", "defines subcircuit integrator1 0 times"),
    (".ends integrator1", "", "subcircuit integrator1 has no .ends"),
])
def test_garbled_cells_fail(monkeypatch, capsys, tmp_path, old, new, message):
    run_dir = copy_case(tmp_path)
    edit_cells(run_dir, old, new)
    fails(monkeypatch, capsys, run_dir, message)


def test_missing_cells_fails(monkeypatch, capsys, tmp_path):
    run_dir = copy_case(tmp_path)
    (run_dir / "cells.spice").unlink()
    fails(monkeypatch, capsys, run_dir, "cells.spice is missing")


@pytest.mark.parametrize("temp, message", [(None, "SIGNOFF_TEMP is not set"), ("hot", "SIGNOFF_TEMP is not a number")])
def test_bad_temperature_fails(monkeypatch, capsys, tmp_path, temp, message):
    fails(monkeypatch, capsys, copy_case(tmp_path), message, temp=temp)


@pytest.mark.parametrize("old, new, message", [
    ('"name": "CSP"', '"name": "CSQ"', "no capacitor CSP"),
    ('"unit_side_um": 6.92', '"unit_side_um": "6.92"', "capacitor.unit_side_um is not a number"),
    ('"system": "specs/pressure_sensor.toml"', '"system": "specs/nokit.toml"', "cannot read system file"),
])
def test_bad_record_fails(monkeypatch, capsys, tmp_path, old, new, message):
    record = tmp_path / "integrator.json"
    text = RECORD.read_text()
    assert old in text
    record.write_text(text.replace(old, new))
    fails(monkeypatch, capsys, copy_case(tmp_path), message, record=record)


# the kit's unit at the low-capacitance corners (ff_cold and ff_hot), as the ktc deck printed it
LOW_UNIT_F = 86.598e-15


@pytest.mark.xfail(strict=True, reason="sizing counts Cs at the nominal 100 fF unit; at 125 C with the kit's low unit "
                                       "(86.6 fF) the physical kT/C of seven units is 9.07e-9 V^2, over the 8e-9 V^2 "
                                       "per sample that the budget allows, and ktc_budget passes only because .noise "
                                       "reads about 0.75 of kT/C")
def test_physical_ktc_within_budget_at_low_capacitance():
    spec = system.load("specs/pressure_sensor.toml")
    physical = measure.ktc_figures(noise.sampled_noise_power(7 * LOW_UNIT_F, 125), 7 * LOW_UNIT_F, 125,
                                   measure.per_sample_budget(spec))
    assert physical["budget_ratio"] >= limits("signoff/modulator.toml", "ktc_budget")["min"]
