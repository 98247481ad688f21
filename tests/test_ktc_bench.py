import json
import math
import os
import re
import tomllib
from pathlib import Path

import pytest
from conftest import netlist_lines, rendered, run_xschem

from sascia import gmid, measure
from sascia.schematic import integrator_benches, ktc_bench

(RATIO_ROW,) = [row for row in tomllib.loads(Path("signoff/modulator.limits.toml").read_text())["spec"]
                 if row["name"] == "ktc_ratio"]
PARAMETERS = ".param phase1_nfets=0 vsample=1.5"


@pytest.fixture(scope="module")
def record(build):
    return json.loads((build / "sascia" / "integrator.json").read_text())


def netlist(build, folder):
    return run_xschem(folder, rendered(build), "benches/integrator1/ktc.sch", "ktc.spice")


def source_value(lines, name):
    matches = [line.split(None, 3)[3] for line in lines if line.split()[0] == name]
    assert len(matches) == 1, name
    return matches[0]


def frequency(text):
    scale = {"k": 1e3, "meg": 1e6, "g": 1e9}
    number, suffix = re.fullmatch(r"([\d.e+-]+)(k|meg|g)?", text.lower()).groups()
    return float(number) * scale.get(suffix, 1)


def test_generator_named_at_the_top(build):
    lines = (build / "views" / "benches" / "integrator1" / "ktc.sch").read_text().splitlines()
    assert lines[0].startswith("v {xschem version=")
    assert lines[1] == "* " + integrator_benches.GENERATOR


@pytest.mark.xschem
def test_deck_holds_phase_one_with_pfets_on(tmp_path, build, record):
    lines = netlist_lines(netlist(build, tmp_path))
    assert [line.split() for line in lines if line.startswith("xdut ")] == [
        ["xdut"] + ["GND" if port == "VSS" else port for port in record["ports"]] + [record["cell"]]]
    assert source_value(lines, "VVDD") == "{vdd}"
    # nfets of phase 1 at phase1_nfets (0 here), its pfets on, phase 2 off
    for name in ("PHI1", "PHI1E"):
        assert source_value(lines, "V" + name) == "{phase1_nfets * vdd}"
    for name, level in (("PHI1B", "0"), ("PHI1EB", "0"), ("PHI2", "0"), ("PHI2E", "0"), ("PHI2B", "{vdd}"),
                        ("PHI2EB", "{vdd}")):
        assert source_value(lines, "V" + name) == level, name
    for name in ("VVCMI", "VINN"):
        assert source_value(lines, name) == "{vsample}"
    assert source_value(lines, "VINP") == "dc {vsample} ac 1"
    assert PARAMETERS in lines
    assert not any(line.lower().startswith((".lib", ".include")) for line in lines)

    # the probe unit is the record's unit
    side = f"{record['capacitor']['unit_side_um']:g}"
    assert [line.split()[1:6] for line in lines if line.startswith("XCUNIT ")] == [
        ["CUNIT", "GND", "sky130_fd_pr__cap_mim_m3_1", f"W={side}", f"L={side}"]]


@pytest.mark.xschem
def test_noise_band_and_dc_path(tmp_path, build, record):
    lines = netlist_lines(netlist(build, tmp_path))
    commands = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert commands[0] == "set num_threads=1"
    assert "set sqrnoise" in commands
    (noise,) = [line.split() for line in commands if line.startswith("noise ")]
    (cs,) = [entry for entry in record["capacitors"] if entry["name"] == "CSP"]
    assert noise[:5] == ["noise", f"v(xdut.{cs['top']},", f"xdut.{cs['bottom']})", "VINP", "dec"]
    start, stop = frequency(noise[6]), frequency(noise[7])

    (option,) = [line for line in lines if line.startswith(".option rshunt=")]
    rshunt = float(option.split("=")[1])
    # the smallest node that only capacitors reach holds two MiM units (the CMFB sense capacitors)
    smallest_f = 2 * 100e-15
    assert 1 / (2 * math.pi * rshunt * smallest_f) < start / 100
    # the sampling corner with the record's bound on Ron, two gates in series
    sampling_hz = 1 / (2 * math.pi * 1e-9 * record["switch"]["sampling_tau_ns"])
    assert stop > 100 * sampling_hz
    assert start < sampling_hz / 1000


def run_ktc(tmp_path, build, phase1_nfets, vsample, corner="tt", temp=27, vdd=3.3):
    """The ktc deck on the schematic under the kit's models, and its figures from measure.ktc."""
    text = netlist(build, tmp_path)
    assert text.count(PARAMETERS) == 1
    text = text.replace(PARAMETERS, f".param phase1_nfets={phase1_nfets} vsample={vsample}")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = "\n".join([f"* ktc at {corner}", f".lib {library} {corner}", f".temp {temp}", f".param vdd={vdd}",
                      *text.splitlines()[1:]]) + "\n"
    output = gmid.run_ngspice(deck, tmp_path)
    (tmp_path / "run.log").write_text(output)
    (tmp_path / "cells.spice").write_text(text)
    return measure.ktc(tmp_path, build / "sascia" / "integrator.json", {"SIGNOFF_TEMP": str(temp)})


@pytest.mark.ngspice
@pytest.mark.xschem
def test_pfet_path_at_tt(tmp_path, build):
    figures = run_ktc(tmp_path, build, 0, 1.5)
    assert figures["cs_pf"] == pytest.approx(0.7, rel=1e-3)
    assert RATIO_ROW["min"] <= figures["model_ratio"] <= RATIO_ROW["max"]


@pytest.mark.ngspice
@pytest.mark.xschem
@pytest.mark.xfail(strict=True, reason="kit noise model: with the nfets of the transmission gates fully on at 1.0 V, "
                                       ".noise reads about 0.35 of kT/C at tt, so model_ratio is near 2.9")
def test_transmission_gates_at_one_volt_at_tt(tmp_path, build):
    figures = run_ktc(tmp_path, build, 1, 1.0)
    assert RATIO_ROW["min"] <= figures["model_ratio"] <= RATIO_ROW["max"]
