import math
import shutil
from pathlib import Path

import pytest

from sascia import measure, spectrum
from sascia.measure import MeasureError

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "integrator.json"

# tests/cases/sndr_tl: 2 settling and 8 record cycles of 1 us, each decision read 0.75 us into its cycle, with D
# at 3.3, 0, 3.299, 0.001, 3.0, 0.3, 3.3 and 3.3 V against VDD 3.3 V
PERIOD = 1e-6
CASE_BITS = [1, -1, 1, -1, 1, -1, 1, 1]
CASE_ROWS = len(CASE_BITS)

# the longer run folder written by make_run: the test record's 1 MHz and an OSR of 128
FS = 1e6
BAND_HZ = FS / 256
SAMPLES = 2048
SIGNAL_CYCLES = 3
SETTLE_CYCLES = 16


def copy_case(tmp_path):
    target = tmp_path / "sndr_tl"
    shutil.copytree(CASES / "sndr_tl", target)
    return target


def decisions_file(run_dir):
    return run_dir / measure.SNDR_TL_FILE


def edit(path, row, column, value):
    """Sets one value of the decision file, counting data rows from 0."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    fields = lines[row + 1].split()
    fields[index] = value if isinstance(value, str) else f"{value:.10e}"
    lines[row + 1] = " " + "  ".join(fields) + " "
    path.write_text("\n".join(lines) + "\n")


def read_case(run_dir, settle_cycles=2, record_cycles=CASE_ROWS):
    return measure.read_decisions(decisions_file(run_dir), PERIOD, settle_cycles, record_cycles)


def ideal_loop(samples, settle_cycles, signal_cycles):
    """Decisions of the ideal second-order CIFF loop at Cs/Ci = 0.5 with a -6 dBFS sine."""
    first = second = 0.0
    bits = []
    for cycle in range(settle_cycles + samples):
        signal = 0.5 * math.sin(2 * math.pi * signal_cycles * cycle / samples)
        bit = 1 if 0.25 * signal + first + second >= 0 else -1
        first, second = first + 0.5 * (signal - bit), second + 0.5 * first
        bits.append(bit)
    return bits[settle_cycles:]


def make_run(folder, bits, settle_cycles=SETTLE_CYCLES, signal_cycles=SIGNAL_CYCLES, band_hz=BAND_HZ):
    folder.mkdir()
    period = 1 / FS
    rows = [" time            d               vdd            "]
    for index, bit in enumerate(bits):
        time = (settle_cycles + index + measure.DECISION_INSTANT) * period
        rows.append(f" {time:.8e}  {3.3 if bit > 0 else 0.0:.8e}  {3.3:.8e} ")
    decisions_file(folder).write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"settle_cycles = {settle_cycles}\nrecord_cycles = {len(bits)}\n"
                                    f"signal_cycles = {signal_cycles}\nband_hz = {band_hz:.9g}\n")
    return folder


def run_main(monkeypatch, capsys, run_dir):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setattr(measure, "RECORD", RECORD)
    code = measure.main(["sndr_tl"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def main_fails(monkeypatch, capsys, run_dir, message):
    code, out, err = run_main(monkeypatch, capsys, run_dir)
    assert code != 0 and out == ""
    assert message in err


# bit extraction

def test_decisions_case_by_hand():
    assert read_case(CASES / "sndr_tl") == CASE_BITS


@pytest.mark.parametrize("fraction, bit", [
    (measure.D_HIGH + 1e-6, 1),
    (measure.D_HIGH - 1e-6, None),
    (1 - measure.D_HIGH - 1e-6, -1),
    (1 - measure.D_HIGH + 1e-6, None),
])
def test_decision_levels_around_the_limits(tmp_path, fraction, bit):
    run_dir = copy_case(tmp_path)
    edit(decisions_file(run_dir), 3, "d", fraction * 3.3)
    if bit is None:
        with pytest.raises(MeasureError, match="neither high nor low"):
            read_case(run_dir)
    else:
        assert read_case(run_dir)[3] == bit


def test_decision_levels_follow_vdd(tmp_path):
    # 3.0 V reads high against 3.3 V and garbled against 3.6 V
    run_dir = copy_case(tmp_path)
    edit(decisions_file(run_dir), 4, "vdd", 3.6)
    with pytest.raises(MeasureError, match="neither high nor low"):
        read_case(run_dir)


@pytest.mark.parametrize("shift, inside", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_decision_instant_around_the_tolerance(tmp_path, shift, inside):
    run_dir = copy_case(tmp_path)
    edit(decisions_file(run_dir), 5, "time", (2 + 5 + measure.DECISION_INSTANT + shift *
                                              measure.DECISION_TOLERANCE) * PERIOD)
    if inside:
        assert read_case(run_dir) == CASE_BITS
    else:
        with pytest.raises(MeasureError, match="not in phase 2 of cycle 7"):
            read_case(run_dir)


@pytest.mark.parametrize("settle_cycles, record_cycles, message", [
    (3, CASE_ROWS, "not in phase 2 of cycle 3"),
    (1, CASE_ROWS, "not in phase 2 of cycle 1"),
    (2, CASE_ROWS + 1, "holds 8 decisions, not the 9"),
    (2, CASE_ROWS - 1, "holds 8 decisions, not the 7"),
])
def test_counts_that_disagree_with_the_decisions_fail(settle_cycles, record_cycles, message):
    with pytest.raises(MeasureError, match=message):
        read_case(CASES / "sndr_tl", settle_cycles, record_cycles)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:4] + lines[5:], "holds 7 decisions"),
    (lambda lines: lines + [" 1.07500000e-05  3.30000000e+00  3.30000000e+00 "], "holds 9 decisions"),
    (lambda lines: lines[:4] + [lines[3]] + lines[5:], "does not rise"),
    (lambda lines: lines[:3] + [lines[3].replace("3.29900000e+00", "3.299OOOOOe+00")] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + [lines[3].replace("3.29900000e+00", "nan")] + lines[4:], "is nan"),
    (lambda lines: lines[:3] + [" ".join(lines[3].split()[:2])] + lines[4:], "has 2 fields, not 3"),
    (lambda lines: [lines[0].replace(" d ", " v(d) ")] + lines[1:], "0 columns named d"),
    (lambda lines: [lines[0].replace("vdd", "d")] + lines[1:], "2 columns named d"),
    (lambda lines: lines[:1], "holds 0 points"),
    (lambda lines: [], "is empty"),
])
def test_garbled_decisions_fail(tmp_path, damage, message):
    run_dir = copy_case(tmp_path)
    path = decisions_file(run_dir)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_case(run_dir)


def test_decisions_without_vdd_fail(tmp_path):
    run_dir = copy_case(tmp_path)
    edit(decisions_file(run_dir), 2, "vdd", 0.0)
    with pytest.raises(MeasureError, match="VDD is 0 V at decision 2"):
        read_case(run_dir)


def test_missing_decisions_fail(tmp_path, monkeypatch, capsys):
    run_dir = copy_case(tmp_path)
    decisions_file(run_dir).unlink()
    main_fails(monkeypatch, capsys, run_dir, "sndr_tl.txt is missing")


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    run_dir = copy_case(tmp_path)
    (run_dir / "run.log").unlink()
    main_fails(monkeypatch, capsys, run_dir, "run.log is missing")


@pytest.mark.parametrize("old, new, message", [
    ("record_cycles = 8\n", "", "record_cycles was not printed"),
    ("settle_cycles = 2\n", "settle_cycles = 2.5\n", "not a positive whole number"),
    ("signal_cycles = 1\n", "signal_cycles = 1\nsignal_cycles = 1\n", "printed 2 times"),
    ("band_hz = 125000\n", "", "band_hz was not printed"),
    ("band_hz = 125000\n", "band_hz = 125 kHz\n", "band_hz is not a number"),
    ("settle_cycles = 2\n", "settle_cycles = 3\n", "not in phase 2 of cycle 3"),
])
def test_garbled_log_fails(tmp_path, monkeypatch, capsys, old, new, message):
    run_dir = copy_case(tmp_path)
    log = run_dir / "run.log"
    log.write_text(log.read_text().replace(old, new))
    main_fails(monkeypatch, capsys, run_dir, message)


def test_hand_case_is_too_short_for_a_spectrum(monkeypatch, capsys):
    # eight decisions leave no noise bin beside the tone, which must fail rather than print a figure
    main_fails(monkeypatch, capsys, CASES / "sndr_tl", "spectrum:")


# figures

def test_sndr_of_an_ideal_loop(tmp_path, monkeypatch, capsys):
    bits = ideal_loop(SAMPLES, SETTLE_CYCLES, SIGNAL_CYCLES)
    code, out, _ = run_main(monkeypatch, capsys, make_run(tmp_path / "run", bits))
    assert code == 0
    printed = measure.read_figures(out, ["sndr_db", "signal_dbfs"])
    expected = spectrum.sndr(bits, FS, BAND_HZ, SIGNAL_CYCLES * FS / SAMPLES)
    assert printed["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-4)
    assert printed["sndr_db"] > 75
    # the loop's signal transfer is one, so the tone reads the input's -6 dBFS
    assert printed["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_sndr_falls_with_flipped_decisions():
    bits = ideal_loop(SAMPLES, SETTLE_CYCLES, SIGNAL_CYCLES)
    clean = measure.sndr_tl_figures(bits, FS, BAND_HZ, SIGNAL_CYCLES)["sndr_db"]
    for index in range(100, SAMPLES, 200):
        bits[index] = -bits[index]
    assert measure.sndr_tl_figures(bits, FS, BAND_HZ, SIGNAL_CYCLES)["sndr_db"] < clean - 10


@pytest.mark.parametrize("signal_cycles", [9, 1])
def test_tone_outside_the_signal_bins_fails(tmp_path, monkeypatch, capsys, signal_cycles):
    bits = ideal_loop(SAMPLES, SETTLE_CYCLES, SIGNAL_CYCLES)
    run_dir = make_run(tmp_path / "run", bits, signal_cycles=signal_cycles)
    main_fails(monkeypatch, capsys, run_dir, "outside bins")


def test_stuck_decisions_fail(tmp_path, monkeypatch, capsys):
    run_dir = make_run(tmp_path / "run", [1] * SAMPLES)
    main_fails(monkeypatch, capsys, run_dir, "spectrum:")
