import json
import math
import re
import subprocess
from pathlib import Path

import pytest
from conftest import netlist_lines, rendered, run_xschem
from test_integrator_benches import run_deck

from sascia import measure
from sascia.schematic import sndr as sndr_bench

CONFIG = "signoff/modulator.toml"
EXTRACTED = Path("build/extracted/integrator1.spice")
BOLTZMANN = 1.380649e-23

# Cs/Ci of the transient against the netlist's own capacitors. Finite gain (76 dB, beta 0.6) costs 0.03 percent
# and the couplings across the sides (about 5 fF from one side's Cs to the other's, 4 fF from OUTP to sumn)
# about 1 percent, which the netlist count leaves out
RATIO_TOLERANCE = 0.02
# white noise against the thermal noise of the pair, the NMOS sinks and the PMOS top sources, each 8kT/(3 gm)
# referred to the input by (gm / gm_pair)^2. The cascodes, whose noise the folding node's capacitance lets
# through at high frequency, and the kit's excess over 2/3 in moderate inversion come on top, so the run may
# lie above the estimate by up to 30 percent, and below it by no more than 10
NOISE_LOW, NOISE_HIGH = 0.9, 1.3


@pytest.fixture(scope="module")
def bench_netlist(build, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sndr_netlist")
    return run_xschem(folder, rendered(build), "benches/integrator1/sndr.sch", "sndr.spice")


def subcircuit(lines, name):
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return start, end


def capacitance(lines, cell, top, bottom, unit_f):
    """MiM units between the two nets, either way round, times unit_f, and every extracted coupling between them."""
    start, end = subcircuit(lines, cell)
    total = 0.0
    for line in lines[start + 1:end]:
        fields = line.split()
        if sorted(fields[1:3]) != sorted([top, bottom]):
            continue
        if measure.MIM_MODEL in fields:
            total += unit_f
        elif fields[0].upper().startswith("C"):
            total += float(fields[3])
    return total


@pytest.mark.ngspice
@pytest.mark.xschem
def test_cs_ci_against_the_extracted_capacitors(tmp_path, build, bench_netlist):
    # signoff's extraction of the built layout; make must have built build/gds/integrator1.gds
    subprocess.run(["signoff", "extract", CONFIG, "integrator1"], check=True, capture_output=True, timeout=300)
    extracted = netlist_lines(EXTRACTED.read_text())

    # the bench with the schematic's integrator1 swapped for the extracted one
    lines = bench_netlist.splitlines()
    start, end = subcircuit(lines, "integrator1")
    deck = "\n".join(lines[:start] + lines[end + 1:] + [f".include {EXTRACTED.resolve()}"]) + "\n"
    (tmp_path / "run.log").write_text(run_deck(deck, tmp_path, "sndr bench, extracted integrator1, at tt"))
    record = build / "sascia" / "integrator.json"
    figures = measure.sndr_figures(tmp_path, record, EXTRACTED)

    unit_f = measure.read_log(tmp_path, ["unit_c_f"])["unit_c_f"]
    nets = {entry["name"]: (entry["top"], entry["bottom"]) for entry in json.loads(record.read_text())["capacitors"]}
    ratios = [capacitance(extracted, "integrator1", *nets[f"CS{side}"], unit_f)
              / capacitance(extracted, "integrator1", *nets[f"CI{side}"], unit_f) for side in "PN"]
    assert figures["cs_ci"] == pytest.approx(sum(ratios) / 2, rel=RATIO_TOLERANCE)
    # the units alone, 7 over 14
    assert figures["cs_ci"] == pytest.approx(0.5, rel=RATIO_TOLERANCE)
    assert figures["cs_f"] == pytest.approx(7 * unit_f, rel=1e-9)


@pytest.mark.ngspice
@pytest.mark.xschem
def test_white_noise_against_the_thermal_noise_by_hand(tmp_path, build, bench_netlist):
    ota_record = json.loads((build / "sascia" / "ota.json").read_text())
    devices = {group: [device for device in ota_record["devices"] if device["group"] == group and device["d"] == drain]
               for group, drain in (("pair", "fn"), ("nmirror", "fn"), ("pmirror", "topn"))}
    probes = []
    for group, members in devices.items():
        for device in members:
            kind = device["model"].removeprefix("sky130_fd_pr__")
            probes.append(f"print @m.xota.x{device['name'].lower()}.msky130_fd_pr__{kind}[gm]")

    lines = netlist_lines(bench_netlist)
    start, end = lines.index(".control"), lines.index(".endc")
    control = lines[start:end + 1]
    control[control.index("op") + 1:control.index("op") + 1] = probes
    output = run_deck(bench_netlist, tmp_path, "sndr bench, schematic, at tt", control=control)
    (tmp_path / "run.log").write_text(output)
    noise = measure.noise_figures(measure.read_columns(tmp_path / measure.SNDR_NOISE_FILE, (measure.NOISE_COLUMN,),
                                                       "frequency"))

    gm = {group: sum(float(re.search(rf"@m\.xota\.x{device['name'].lower()}\.\S+\[gm\] = (\S+)", output).group(1))
                     for device in members) for group, members in devices.items()}
    per_device = 8 * BOLTZMANN * (27 + 273.15) / (3 * gm["pair"])
    pair = 2 * per_device
    estimate = pair * (1 + gm["nmirror"] / gm["pair"] + gm["pmirror"] / gm["pair"])
    assert noise["noise_white_v2_hz"] > pair
    assert NOISE_LOW < noise["noise_white_v2_hz"] / estimate < NOISE_HIGH


@pytest.mark.ngspice
@pytest.mark.xschem
@pytest.mark.xfail(strict=True, reason="the kit's flicker noise falls more slowly than 1/f: PSD x f at 1 kHz is "
                                       "about 1.3 times that at 100 Hz, and at 15.6 Hz about 0.8 times, so a pure 1/f "
                                       "coefficient taken at 100 Hz misstates the band's ends")
def test_flicker_coefficient_holds_over_the_band(tmp_path, bench_netlist):
    (tmp_path / "run.log").write_text(run_deck(bench_netlist, tmp_path, "sndr bench, schematic, at tt"))
    columns = measure.read_columns(tmp_path / measure.SNDR_NOISE_FILE, (measure.NOISE_COLUMN,), "frequency")
    noise = measure.noise_figures(columns)
    for frequency in (256e3 / 16384, 1e3):
        coefficient = (measure.log_value_at(columns["frequency"], columns[measure.NOISE_COLUMN], frequency)
                       - noise["noise_white_v2_hz"]) * frequency
        # the coefficient is about 3e-12 V^2, under approx's default absolute tolerance of 1e-12
        assert coefficient == pytest.approx(noise["noise_flicker_v2"], rel=0.1, abs=0), frequency


@pytest.mark.xschem
def test_bench_deck(bench_netlist, build):
    lines = netlist_lines(bench_netlist)
    instances = {line.split()[0]: line.split() for line in lines if line.split()[0] in ("xdut", "xota")}
    assert instances["xdut"][-1] == "integrator1" and instances["xota"][-1] == "ota"
    # the two cells share ground and nothing else
    ota_nets = set(instances["xota"][1:-1]) - {"GND"}
    assert all(net.startswith(sndr_bench.PREFIX) for net in ota_nets)
    assert not ota_nets & set(instances["xdut"][1:-1])

    commands = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert commands[0] == "set num_threads=1"
    tran = [line.split() for line in commands if line.startswith("tran ")]
    printed = measure.read_figures("\n".join(line.removeprefix("echo ") for line in commands
                                             if line.startswith("echo ")), measure.SNDR_COUNTS)
    period = 1 / json.loads((build / "sascia" / "integrator.json").read_text())["clock"]["fs_hz"]
    assert len(tran) == 1 and tran[0][3] == "uic"
    assert float(tran[0][2]) == pytest.approx(printed["cycles"] * period, rel=1e-9)
    assert printed["step_cycle"] == printed["cycles"] - 1 == sndr_bench.LOOP_CYCLES + 1
    noise = [line.split() for line in commands if line.startswith("noise ")]
    assert len(noise) == 1 and noise[0][3] == "VAC"
    assert float(noise[0][7]) > measure.WHITE_HZ and float(noise[0][6]) < measure.FLICKER_HZ
    assert math.isclose(float(noise[0][6]), sndr_bench.NOISE_START_HZ)
