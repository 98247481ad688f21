import shutil
from pathlib import Path

import pytest

from sascia import behavioural, measure, spectrum
from sascia.measure import MeasureError

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "sndr_record.json"

# tests/cases/sndr: 3 cycles of 1 us, D high in the last two. Inputs +0.5 and -0.5 V, steps 0.45 (vin - 1) + 0.01:
# -0.215 and -0.665 V, so Cs/Ci = 0.45 / 1 V. Noise 3e-15 + 1.5e-11 / f with points at 100 Hz and 500 kHz, so
# white = 3.03e-15 and flicker = (1.503e-13 - 3.03e-15) 100. Cs is three units of 100 fF on each side
CASE_FIGURES = {"gain_db": 70.0, "gbw_hz": 2e6, "noise_white_v2_hz": 3.03e-15, "noise_flicker_v2": 1.4997e-11,
                "cs_ci": 0.45, "cs_f": 3e-13}
ENVIRONMENT = {"SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(CASES / "sndr" / "cells.spice")}


def copy_case(tmp_path):
    target = tmp_path / "sndr"
    shutil.copytree(CASES / "sndr", target)
    return target


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def figures(run_dir, netlist=None):
    return measure.sndr_figures(run_dir, RECORD, netlist or run_dir / "cells.spice")


def test_case_by_hand():
    found = figures(CASES / "sndr")
    assert found.keys() == CASE_FIGURES.keys()
    for name, value in CASE_FIGURES.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


# noise

def test_log_interpolation_is_exact_on_a_power_law():
    frequencies = [1.0, 10.0, 100.0]
    assert measure.log_value_at(frequencies, [1.0, 0.1, 0.01], 30.0) == pytest.approx(1 / 30, rel=1e-12)


def test_noise_outside_the_sweep_fails():
    columns = {"frequency": [1e3, 1e6], measure.NOISE_COLUMN: [1e-14, 3e-15]}
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.noise_figures(columns)


@pytest.mark.parametrize("density", [0.0, -1e-15])
def test_noise_density_not_positive_fails(density):
    columns = {"frequency": [1.0, 100.0, 5e5, 1e7], measure.NOISE_COLUMN: [1e-11, 1e-13, density, 3e-15]}
    with pytest.raises(MeasureError, match="not positive at 500000 Hz"):
        measure.noise_figures(columns)


@pytest.mark.parametrize("low, fails", [(3.03e-15, True), (3.0301e-15, False)])
def test_flicker_just_past_the_white_level(low, fails):
    columns = {"frequency": [1.0, 100.0, 5e5, 1e7], measure.NOISE_COLUMN: [1e-11, low, 3.03e-15, 3e-15]}
    if fails:
        with pytest.raises(MeasureError, match="does not rise above"):
            measure.noise_figures(columns)
    else:
        assert measure.noise_figures(columns)["noise_flicker_v2"] == pytest.approx(1e-19 * 100, rel=1e-6)


# the figures and their files

@pytest.mark.parametrize("name", ["run.log", measure.SNDR_NOISE_FILE, measure.SNDR_TRAN_FILE, "cells.spice"])
def test_missing_file_fails(tmp_path, name):
    run_dir = copy_case(tmp_path)
    (run_dir / name).unlink()
    with pytest.raises(MeasureError, match="is missing"):
        figures(run_dir)


@pytest.mark.parametrize("old, new, message", [
    ("gbw_hz              =  2.000000e+06\n", "", "gbw_hz was not printed"),
    ("gain_db             =  7.000000e+01", "gain_db             =  nan", "gain_db is nan"),
    ("unit_c_f            =  1.000000e-13", "unit_c_f            =  1.0e-13x", "not a number"),
    ("step_cycle = 2\n", "step_cycle = 2\nstep_cycle = 2\n", "printed 2 times"),
    ("cycles = 3\n", "cycles = 2.5\n", "not a positive whole number"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    run_dir = copy_case(tmp_path)
    replace(run_dir / "run.log", old, new)
    with pytest.raises(MeasureError, match=message):
        figures(run_dir)


@pytest.mark.parametrize("name, old, new, message", [
    (measure.SNDR_NOISE_FILE, "1.5300000000e-13", "1.53e-13e", "not a number"),
    (measure.SNDR_NOISE_FILE, "input_v2_hz", "onoise_spectrum", "columns named input_v2_hz"),
    (measure.SNDR_NOISE_FILE, " 1.0000000000e+07  3.0015000000e-15 \n", " 1.0000000000e+07\n", "fields"),
    (measure.SNDR_TRAN_FILE, " d ", " dd ", "columns named d"),
    (measure.SNDR_TRAN_FILE, "time", "frequency", "does not begin with a time column"),
])
def test_garbled_data_fails(tmp_path, name, old, new, message):
    run_dir = copy_case(tmp_path)
    replace(run_dir / name, old, new)
    with pytest.raises(MeasureError, match=message):
        figures(run_dir)


@pytest.mark.parametrize("old, new, message", [
    ("gbw_hz              =  2.000000e+06", "gbw_hz              = -2.000000e+06", "gbw_hz = -2e"),
    ("gbw_hz              =  2.000000e+06", "gbw_hz              =  0", "gbw_hz = 0 is not positive"),
    ("gain_db             =  7.000000e+01", "gain_db             =  -3", "gain_db = -3 is not positive"),
    ("unit_c_f            =  1.000000e-13", "unit_c_f            =  0", "unit_c_f = 0 is not positive"),
])
def test_figure_out_of_range_fails(tmp_path, old, new, message):
    run_dir = copy_case(tmp_path)
    replace(run_dir / "run.log", old, new)
    with pytest.raises(MeasureError, match=message):
        figures(run_dir)


@pytest.mark.parametrize("gain_db", ["1e-9", "200"])
def test_figure_just_inside_the_range(tmp_path, gain_db):
    run_dir = copy_case(tmp_path)
    replace(run_dir / "run.log", "7.000000e+01", gain_db)
    assert figures(run_dir)["gain_db"] == float(gain_db)


# Cs/Ci from the two steps

def test_steps_swapped_give_a_negative_ratio_which_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    # the inputs of the two cycles exchanged, so the larger step follows the larger input
    text = (run_dir / measure.SNDR_TRAN_FILE).read_text()
    text = text.replace("1.75000000e+00 1.25000000e+00", "@").replace("1.25000000e+00 1.75000000e+00",
                                                                          "1.75000000e+00 1.25000000e+00")
    (run_dir / measure.SNDR_TRAN_FILE).write_text(text.replace("@", "1.25000000e+00 1.75000000e+00"))
    with pytest.raises(MeasureError, match="cs_ci = -0.45 is not positive"):
        figures(run_dir)


def test_equal_inputs_fail(tmp_path):
    run_dir = copy_case(tmp_path)
    text = (run_dir / measure.SNDR_TRAN_FILE).read_text()
    (run_dir / measure.SNDR_TRAN_FILE).write_text(text.replace("1.25000000e+00 1.75000000e+00",
                                                               "1.75000000e+00 1.25000000e+00"))
    with pytest.raises(MeasureError, match="too little to judge"):
        figures(run_dir)


def test_d_low_in_a_step_cycle_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    lines = (run_dir / measure.SNDR_TRAN_FILE).read_text().splitlines()
    # the row at 2.75 us, in phase 2 of the last cycle
    fields = lines[9].split()
    assert float(fields[0]) == pytest.approx(2.75e-6)
    fields[-1] = "2.9e+00"
    lines[9] = " " + " ".join(fields)
    (run_dir / measure.SNDR_TRAN_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="D is not held high in phase 2 of cycle 3"):
        figures(run_dir)


@pytest.mark.parametrize("step_cycle", ["1", "3"])
def test_step_cycle_not_the_second_last_fails(tmp_path, step_cycle):
    run_dir = copy_case(tmp_path)
    replace(run_dir / "run.log", "step_cycle = 2", f"step_cycle = {step_cycle}")
    with pytest.raises(MeasureError, match="not the second last"):
        figures(run_dir)


def test_run_shorter_than_its_cycles_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    replace(run_dir / "run.log", "cycles = 3\n", "cycles = 4\n")
    with pytest.raises(MeasureError, match="not after its 4 cycles"):
        figures(run_dir)


# Cs from the netlist

@pytest.mark.parametrize("old, new, message", [
    (".subckt integrator1 ", ".subckt integrator2 ", "defines subcircuit integrator1 0 times"),
    ("X7 VSS VSS", ".ends\n.subckt integrator1 A\nX7 VSS VSS", "defines subcircuit integrator1 2 times"),
    ("X5 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n", "X5 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 "
     "l=4.85 w=4.85\n", "X5: W = 4.85 um, not the unit's 6.92 um"),
    ("X4 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92 m=2\nX5 csn_t csn_b "
     "sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n", "", "no sky130_fd_pr__cap_mim_m3_1 unit lies between csn_t and csn_b"),
    ("X4 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92 m=2", "X4 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 "
     "l=6.92 m=2", "X4 has no W"),
    ("C1 csp_t csp_b 4.4e-14\n.ends\n", "C1 csp_t csp_b 4.4e-14\n", "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    run_dir = copy_case(tmp_path)
    replace(run_dir / "cells.spice", old, new)
    with pytest.raises(MeasureError, match=message):
        figures(run_dir)


def test_units_of_another_size_than_the_measured_one_fail(tmp_path):
    run_dir = copy_case(tmp_path)
    text = (run_dir / "cells.spice").read_text()
    (run_dir / "cells.spice").write_text(text.replace("l=6.92", "l=7").replace("L=6.92", "L=7"))
    with pytest.raises(MeasureError, match="L = 7 um, not the unit's 6.92 um"):
        figures(run_dir)


@pytest.mark.parametrize("extra_p, extra_n", [(1, 0), (0, 1)])
def test_unequal_sides_give_their_mean(tmp_path, extra_p, extra_n):
    run_dir = copy_case(tmp_path)
    extra = "".join(f"X9{side} {side}_t {side}_b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n"
                    for side, count in (("csp", extra_p), ("csn", extra_n)) if count)
    replace(run_dir / "cells.spice", "C1 csp_t", extra + "C1 csp_t")
    assert figures(run_dir)["cs_f"] == pytest.approx(3.5e-13, rel=1e-9)


# the post script

def run_main(monkeypatch, capsys, run_dir, environment=ENVIRONMENT):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    for name in ("SIGNOFF_TEMP", "SIGNOFF_NETLIST", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(measure, "RECORD", RECORD)
    code = measure.main(["sndr"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.fixture
def fake_loop(monkeypatch):
    """The loop and the spectrum replaced by stand-ins that keep their arguments."""
    calls = {}

    def run(figures, system, temp_c, folder, samples, settle_cycles, seed):
        calls["run"] = dict(figures=figures, temp_c=temp_c, folder=folder, samples=samples, seed=seed)
        return [1.0, -1.0] * (samples // 2)

    def sndr(bits, fs, band_hz, signal_hz=None):
        calls["sndr"] = dict(samples=len(bits), fs=fs, band_hz=band_hz, signal_hz=signal_hz)
        return {"sndr_db": 80.25}

    monkeypatch.setattr(behavioural, "run", run)
    monkeypatch.setattr(spectrum, "sndr", sndr)
    return calls


def test_post_builds_the_loop_from_the_figures(tmp_path, monkeypatch, capsys, fake_loop):
    run_dir = copy_case(tmp_path)
    code, out, err = run_main(monkeypatch, capsys, run_dir, dict(ENVIRONMENT, SIGNOFF_TEMP="125"))
    assert code == 0, err
    printed = measure.read_figures(out, ["sndr_db", *CASE_FIGURES])
    assert printed["sndr_db"] == 80.25
    for name, value in CASE_FIGURES.items():
        assert printed[name] == pytest.approx(value, rel=1e-5)
        assert fake_loop["run"]["figures"][name] == pytest.approx(value, rel=1e-9)
    assert fake_loop["run"]["temp_c"] == 125
    assert fake_loop["run"]["samples"] == 16384 == fake_loop["sndr"]["samples"]
    assert fake_loop["run"]["seed"] == measure.LOOP_SEED
    # 256 kHz and OSR 128 from the system file; the tone of the loop's own choice
    assert fake_loop["sndr"]["fs"] == 256e3 and fake_loop["sndr"]["band_hz"] == 1e3
    assert fake_loop["sndr"]["signal_hz"] == pytest.approx(19 * 256e3 / 16384)


def test_post_takes_the_seed_of_a_mismatch_sample(tmp_path, monkeypatch, capsys, fake_loop):
    code, _, err = run_main(monkeypatch, capsys, copy_case(tmp_path), dict(ENVIRONMENT, SIGNOFF_SEED="7"))
    assert code == 0, err
    assert fake_loop["run"]["seed"] == 7


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_NETLIST": ENVIRONMENT["SIGNOFF_NETLIST"]}, "SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_TEMP": "27"}, "SIGNOFF_NETLIST is not set"),
    (dict(ENVIRONMENT, SIGNOFF_TEMP="hot"), "SIGNOFF_TEMP is not a number"),
    (dict(ENVIRONMENT, SIGNOFF_SEED="x1"), "the behavioural loop"),
])
def test_post_without_its_environment_fails(tmp_path, monkeypatch, capsys, fake_loop, environment, message):
    code, out, err = run_main(monkeypatch, capsys, copy_case(tmp_path), environment)
    assert code != 0 and out == ""
    assert message in err


def test_post_fails_when_the_loop_fails(tmp_path, monkeypatch, capsys, fake_loop):
    def broken(*arguments, **keywords):
        raise behavioural.LoopError("the decision of cycle 300 is 0.2, neither +1 nor -1")

    monkeypatch.setattr(behavioural, "run", broken)
    code, out, err = run_main(monkeypatch, capsys, copy_case(tmp_path))
    assert code != 0 and out == ""
    assert "neither +1 nor -1" in err


def test_post_fails_on_a_nan_sndr(tmp_path, monkeypatch, capsys, fake_loop):
    monkeypatch.setattr(spectrum, "sndr", lambda *arguments: {"sndr_db": float("nan")})
    code, out, err = run_main(monkeypatch, capsys, copy_case(tmp_path))
    assert code != 0 and out == ""
    assert "sndr_db is nan" in err
