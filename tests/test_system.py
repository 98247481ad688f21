import shutil

import pytest
from conftest import edited_file

from sascia import system
from sascia.system import SystemFileError

DEFAULT = "specs/pressure_sensor.toml"


def edited(tmp_path, old, new):
    return edited_file(tmp_path, DEFAULT, old, new)


def test_default_file_reads():
    spec = system.load(DEFAULT)
    assert spec.fs_hz == 256e3
    assert spec.osr == 128
    # -6 dBFS of a 1 V peak is 0.501 V peak, close to the plan's 0.125 V^2
    assert spec.signal_power == pytest.approx(0.1256, rel=1e-3)
    assert spec.noise_power == pytest.approx(0.1256 / 10**8.4, rel=1e-3)


def test_missing_key_names_key_and_file(tmp_path):
    path = edited(tmp_path, r"^osr = 128\n", "")
    with pytest.raises(SystemFileError, match=r"loop\.osr.*edited\.toml"):
        system.load(path)


def test_missing_section(tmp_path):
    path = edited(tmp_path, r"^\[bias\]\n", "[bias_typo]\n")
    with pytest.raises(SystemFileError, match=r"\[bias\].*edited\.toml"):
        system.load(path)


def test_garbled_number(tmp_path):
    path = edited(tmp_path, r"^fs_hz = 256e3", 'fs_hz = "256 kHz"')
    with pytest.raises(SystemFileError, match=r"clock\.fs_hz.*not a number"):
        system.load(path)


def test_garbled_toml(tmp_path):
    path = edited(tmp_path, r"^vocm = 1.5", "vocm = 1..5")
    with pytest.raises(SystemFileError, match="garbled"):
        system.load(path)


def test_value_just_past_range(tmp_path):
    path = edited(tmp_path, r"^vdd_max = 3.6", "vdd_max = 3.61")
    with pytest.raises(SystemFileError, match=r"supply\.vdd_max.*3\.61"):
        system.load(path)


def test_value_at_range_end_reads(tmp_path):
    path = edited(tmp_path, r"^vdd_max = 3.6", "vdd_max = 3.6")
    assert system.load(path).vdd_max == 3.6


def test_whole_number_required(tmp_path):
    path = edited(tmp_path, r"^osr = 128", "osr = 128.5")
    with pytest.raises(SystemFileError, match="whole number"):
        system.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(SystemFileError, match="cannot read"):
        system.load(tmp_path / "absent.toml")


def test_cli_error_leaves_build_alone(tmp_path):
    from sascia import cli

    build = tmp_path / "build"
    (build / "sascia").mkdir(parents=True)
    kept = build / "sascia" / "ota.json"
    kept.write_text("earlier build\n")
    path = edited(tmp_path, r"^iref_ua = 0.5", "iref_ua = nan")
    assert cli.main(["size", str(path), "--build", str(build)]) == 2
    assert kept.read_text() == "earlier build\n"
    assert sorted(p.name for p in build.rglob("*")) == ["ota.json", "sascia"]
