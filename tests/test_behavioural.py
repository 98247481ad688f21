import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from sascia import behavioural, noise, spectrum, system
from sascia.behavioural import LoopError

SYSTEM = "specs/pressure_sensor.toml"
HOT = 125

# an amplifier close enough to ideal that it moves no decision of the first few hundred cycles
IDEAL = {"gain_db": 120, "gbw_hz": 100e6, "noise_white_v2_hz": 0, "noise_flicker_v2": 0, "cs_ci": 0.5,
         "cs_f": 0.7e-12}
# the plan's OTA: 60 dB, 6 fs, white noise that gives 1.5e-10 V^2 in band, 1/f noise that gives 1.0e-10 V^2
# from 15 Hz to 1 kHz
PLAN = {"gain_db": 60, "gbw_hz": 1.536e6, "noise_white_v2_hz": 1.5e-14, "noise_flicker_v2": 2.38e-11,
        "cs_ci": 0.5, "cs_f": 0.7e-12}

# the plan's Hann record of 16384 samples: quantisation 4e-10 V^2 median and 1e-9 V^2 in a bad tone bin, so
# at least 81 dB. The difference equations of the loop give 83.2 to 87.6 dB over the prime bins 5 to 61.
QUANTISATION_SNDR_DB = (81.0, 90.0)
# in-band kT/C of two 16384-sample runs against its expectation: one run's ratio spread 15 percent (six runs,
# 0.86 to 1.27), so the mean of two spreads about 11 percent and a factor of two lands 3 sigma outside
KTC_RATIO = (0.65, 1.35)


@pytest.fixture(scope="module")
def spec():
    return system.load(SYSTEM)


def band(spec):
    return spec.fs_hz / (2 * spec.osr)


def reference_bits(spec, samples, settle_cycles, bin_number=None):
    """Decisions of the loop's difference equations, input sampled at the end of phase 1."""
    first_gain = second_gain = spec.integrator_gain
    weights = behavioural.coefficients(spec)
    peak = spec.vref_diff * 10 ** (spec.test_level_dbfs / 20)
    if bin_number is None:
        bin_number = behavioural.signal_bin(samples, spec)
    frequency = bin_number * spec.fs_hz / samples
    first = second = 0.0
    bits = []
    for cycle in range(settle_cycles + samples):
        value = peak * math.sin(2 * math.pi * frequency * (cycle + 0.5) / spec.fs_hz) / spec.vref_diff
        total = weights["input"] * value + weights["first"] * first + weights["second"] * second
        bit = 1.0 if total >= 0 else -1.0
        first, second = first + first_gain * (value - bit), second + second_gain * first
        bits.append(bit)
    return bits[settle_cycles:]


def ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not installed"


def test_coefficients_of_the_scaled_loop(spec):
    # v = x + 2 y1 + y2 with y1 = y1' / 0.5 and y2 = y2' / 0.25, times 0.25
    assert behavioural.coefficients(spec) == {"input": 0.25, "first": 1.0, "second": 1.0, "linear_gain": 4.0}


def test_reference_equations_give_the_plans_quantisation_noise(spec):
    # the difference equations alone, over the prime bins 5 to 61 of a 16384-sample record
    powers = []
    for bin_number in (5, 7, 11, 13, 17, 19, 23, 29, 31, 37, 41, 43, 47, 53, 59, 61):
        bits = reference_bits(spec, 16384, 256, bin_number)
        powers.append(spectrum.sndr(bits, spec.fs_hz, band(spec))["noise_power"] * spec.vref_diff**2)
    powers.sort()
    assert 2e-10 < powers[len(powers) // 2] < 6e-10
    assert powers[-1] < 1e-9


def test_signal_bin_is_prime_and_in_the_lower_third(spec):
    assert behavioural.signal_bin(16384, spec) == 19
    assert behavioural.signal_bin(4096, spec) == 5
    assert behavioural.signal_bin(2048, spec) == 3
    with pytest.raises(LoopError):
        behavioural.signal_bin(1024, spec)


def test_deck_injects_the_shared_kt_over_c(spec):
    deck = behavioural.loop_deck(PLAN, spec, HOT, 16384, 256, 1)
    sources = re.findall(r"^Vdraw\S+ \S+ 0 dc 0 trnoise\((\S+) (\S+) 0 0\)$", deck, re.M)
    assert len(sources) == 4
    for amplitude, step in sources:
        assert float(amplitude) ** 2 == pytest.approx(noise.sampled_noise_power(0.7e-12, HOT), rel=1e-5)
        assert float(step) == pytest.approx(0.5 / spec.fs_hz, rel=1e-8)


def test_kt_times_c_fault_leaves_the_loop_almost_silent(spec, monkeypatch):
    monkeypatch.setattr(noise, "sampled_noise_power", lambda c, t: 1.380649e-23 * (t + 273.15) * c)
    deck = behavioural.loop_deck(PLAN, spec, HOT, 16384, 256, 1)
    amplitudes = re.findall(r"^Vdraw\S+ \S+ 0 dc 0 trnoise\((\S+) ", deck, re.M)
    assert len(amplitudes) == 4
    assert all(float(amplitude) ** 2 < 1e-30 for amplitude in amplitudes)


def test_deck_ota_noise_amplitudes(spec):
    deck = behavioural.loop_deck(PLAN, spec, HOT, 16384, 256, 1)
    white, step, alpha, flicker = map(float, re.search(r"^Vota noise 0 dc 0 trnoise\((\S+) (\S+) (\S+) (\S+)\)$",
                                                       deck, re.M).groups())
    assert 2 * white**2 * step == pytest.approx(1.5e-14, rel=1e-5)
    assert alpha == 1
    assert flicker**2 / math.pi == pytest.approx(2.38e-11, rel=1e-5)
    # an even number of steps a period, about ten per 1/GBW
    points = 1 / (spec.fs_hz * step)
    assert points == pytest.approx(round(points), abs=1e-6) and round(points) % 2 == 0
    assert 10 <= round(points) / (1.536e6 / spec.fs_hz) < 11


def test_deck_without_noise_or_with_a_linear_quantiser(spec):
    deck = behavioural.loop_deck(IDEAL, spec, HOT, 2048, 0, 1, noise_sources=())
    assert "trnoise" not in deck
    assert "v(sum) >= 0 ? 1 : -1" in deck
    linear = behavioural.loop_deck(IDEAL, spec, HOT, 2048, 0, 1, linear_gain=4, signal=False)
    assert "Bcompare compare 0 v = 4 * v(sum) / vref" in linear
    assert re.search(r"^Vinp inp cmin sin\(0 0\.0+e\+00 ", linear, re.M)


def test_deck_amplifier_and_capacitors(spec):
    figures = dict(IDEAL, gain_db=60, gbw_hz=1.5e6, cs_ci=0.47, cs_f=0.8e-12)
    deck = behavioural.loop_deck(figures, spec, HOT, 2048, 0, 1)
    gm = float(re.search(r"^Gm pole 0 input 0 (\S+)$", deck, re.M).group(1))
    resistance = float(re.search(r"^Rout pole 0 (\S+)$", deck, re.M).group(1))
    capacitance = float(re.search(r"^Cpole pole 0 (\S+)$", deck, re.M).group(1))
    assert gm * resistance == pytest.approx(1000, rel=1e-6)
    assert gm / (2 * math.pi * capacitance) == pytest.approx(1.5e6, rel=1e-6)
    assert float(re.search(r"^Cs1p \S+ \S+ (\S+)$", deck, re.M).group(1)) == pytest.approx(0.8e-12, rel=1e-5)
    assert float(re.search(r"^Ci1p \S+ \S+ (\S+)$", deck, re.M).group(1)) == pytest.approx(0.8e-12 / 0.47,
                                                                                          rel=1e-5)


@pytest.mark.parametrize("name", behavioural.FIGURES)
@pytest.mark.parametrize("value", [KeyError, math.nan, math.inf, "1", None, True, -1.0])
def test_missing_or_garbled_figure_fails(spec, name, value):
    figures = dict(PLAN)
    if value is KeyError:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(LoopError):
        behavioural.loop_deck(figures, spec, HOT, 2048, 0, 1)


def test_unknown_noise_source_or_count_fails(spec):
    with pytest.raises(LoopError):
        behavioural.loop_deck(PLAN, spec, HOT, 2048, 0, 1, noise_sources=("ktc", "shot"))
    for samples, settle in ((0, 0), (2048.5, 0), (2048, -1)):
        with pytest.raises(LoopError):
            behavioural.loop_deck(PLAN, spec, HOT, samples, settle, 1)


def write_rows(path, rows):
    path.write_text("".join(f" {time:.8e} {value:.8e} \n" for time, value in rows))


def test_decisions_are_read_at_the_end_of_each_cycle(tmp_path):
    period = 1 / 256e3
    write_rows(tmp_path / "d.txt", [(index * period, (-1) ** index) for index in range(11)])
    assert behavioural.read_decisions(tmp_path / "d.txt", period, 4, 6) == [-1, 1, -1, 1, -1, 1]


# -0.997913 is the held level of cycle 7458 in the sndr run at ss_cold of the CI run of e97d0c3, where the
# comparator flipped within a few latch time constants of the latch opening
@pytest.mark.parametrize("value, bit", [(1.0, 1.0), (-1.0, -1.0), (-0.997913, -1.0), (0.5, 1.0), (-0.5, -1.0),
                                        (1.0009, 1.0)])
def test_a_held_level_decides_by_its_side(value, bit):
    assert behavioural._bit(value, 7458) == bit


@pytest.mark.parametrize("value", [0.4999, -0.4999, 0.0, 1.0011, -1.0011])
def test_a_level_near_zero_or_past_full_scale_is_no_decision(value):
    with pytest.raises(LoopError, match="neither"):
        behavioural._bit(value, 7458)


@pytest.mark.parametrize("garble", ["missing", "empty", "short", "text", "nan", "three", "time"])
def test_missing_or_garbled_decisions_fail(tmp_path, garble):
    period = 1 / 256e3
    rows = [(index * period, 1.0) for index in range(11)]
    path = tmp_path / "d.txt"
    if garble == "missing":
        pass
    elif garble == "empty":
        path.write_text("")
    elif garble == "short":
        write_rows(path, rows[:10])
    elif garble == "text":
        write_rows(path, rows)
        path.write_text(path.read_text().replace("1.00000000e+00", "one", 1))
    elif garble == "nan":
        write_rows(path, rows)
        path.write_text(path.read_text().replace("1.00000000e+00", "nan", 1))
    elif garble == "three":
        write_rows(path, rows)
        path.write_text(path.read_text() + " 1 2 3\n")
    elif garble == "time":
        write_rows(path, rows[:5] + [(5.5 * period, 1.0)] + rows[6:])
    with pytest.raises(LoopError):
        behavioural.read_decisions(path, period, 4, 6)


@pytest.mark.ngspice
def test_noiseless_loop_follows_its_difference_equations(spec, tmp_path):
    # 2048 cycles, about 3 s. Each cycle of the circuit is held against one step of the difference equations
    # from the circuit's own state, since the whole streams part after a few hundred cycles (an error of 1e-6 V
    # a cycle, integrated twice, moves a decision whose sum lies near zero)
    ngspice_present()
    samples = 2048
    deck = behavioural.loop_deck(IDEAL, spec, HOT, samples, 0, 1, noise_sources=())
    states = "v(decision) v(y1p) v(y1n) v(y2p) v(y2n)"
    deck = deck.replace("save v(decision)", f"save {states}").replace("wrdata decisions.txt v(decision)",
                                                                      f"wrdata decisions.txt {states}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "loop.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "loop.spice"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "decisions.txt").read_text().splitlines()]
    assert len(rows) >= samples + 1

    peak = spec.vref_diff * 10 ** (spec.test_level_dbfs / 20)
    frequency = behavioural.signal_bin(samples, spec) * spec.fs_hz / samples
    weights = behavioural.coefficients(spec)
    worst = 0.0
    for cycle in range(samples):
        before, after = rows[cycle], rows[cycle + 1]
        first, second = (before[3] - before[5]) / spec.vref_diff, (before[7] - before[9]) / spec.vref_diff
        value = peak * math.sin(2 * math.pi * frequency * (cycle + 0.5) / spec.fs_hz) / spec.vref_diff
        total = weights["input"] * value + weights["first"] * first + weights["second"] * second
        bit = 1.0 if after[1] > 0 else -1.0
        assert abs(after[1] - bit) < behavioural.BIT_TOLERANCE
        if abs(total) > 1e-4:
            assert bit == (1.0 if total >= 0 else -1.0), cycle
        first_next = first + spec.integrator_gain * (value - bit)
        second_next = second + spec.integrator_gain * first
        worst = max(worst, abs(first_next - (after[3] - after[5]) / spec.vref_diff),
                    abs(second_next - (after[7] - after[9]) / spec.vref_diff))
    assert worst < 1e-5


@pytest.mark.ngspice
def test_noiseless_loop_is_quantisation_limited(spec, tmp_path):
    # 16640 cycles, about 21 s; the range needs the plan's 16384-sample record
    ngspice_present()
    bits = behavioural.run(IDEAL, spec, HOT, tmp_path, noise_sources=())
    result = spectrum.sndr(bits, spec.fs_hz, band(spec))
    assert result["signal_bin"] == 19
    assert QUANTISATION_SNDR_DB[0] < result["sndr_db"] < QUANTISATION_SNDR_DB[1]


def ktc_ratio(spec, folder, seed, figures=PLAN, samples=16384):
    """In-band noise of the linear loop with only kT/C on, over 4 kT/(Cs OSR) counted over the same bins."""
    gain = behavioural.coefficients(spec)["linear_gain"]
    values = behavioural.run(figures, spec, HOT, folder, samples=samples, seed=seed, noise_sources=("ktc",),
                             linear_gain=gain, signal=False)
    measured = spectrum.band_power(values, spec.fs_hz, band(spec)) * spec.vref_diff**2
    # bins 2 to 64 of the 64 bins of the band, 2 sigma^2 / N each
    bins = round(band(spec) * samples / spec.fs_hz) - 1
    expected = noise.inband_noise(figures["cs_f"], HOT, spec.osr, 0) * bins / round(band(spec) * samples
                                                                                   / spec.fs_hz)
    return measured / expected


@pytest.mark.ngspice
def test_injected_kt_over_c_with_a_linear_quantiser(spec, tmp_path):
    # two 16640-cycle runs side by side, about 18 s
    ngspice_present()
    with ThreadPoolExecutor(max_workers=2) as pool:
        ratios = list(pool.map(lambda seed: ktc_ratio(spec, tmp_path / f"run{seed}", seed), (1, 2)))
    mean = sum(ratios) / len(ratios)
    assert KTC_RATIO[0] < mean < KTC_RATIO[1], ratios


def sampled_ratio(spec, folder, figures=PLAN, samples=2048, settle_cycles=64):
    """Per-sample input noise of the linear loop with only kT/C on, over 4 kT/Cs of the plan's Cs.

    With the comparator replaced by 1 / k^2 the output is (2 z^-1 - z^-2) times the input noise, which is
    undone by n[k] = (y[k + 1] + n[k - 1]) / 2 (the start-up error halves every cycle)."""
    gain = behavioural.coefficients(spec)["linear_gain"]
    values = behavioural.run(figures, spec, HOT, folder, samples=samples, settle_cycles=settle_cycles,
                             noise_sources=("ktc",), linear_gain=gain, signal=False)
    inputs, previous = [], 0.0
    for index in range(len(values) - 1):
        previous = (values[index + 1] + previous) / 2
        inputs.append(previous * spec.vref_diff)
    inputs = inputs[32:]
    variance = sum(value * value for value in inputs) / len(inputs)
    return variance / (4 * noise.sampled_noise_power(PLAN["cs_f"], HOT))


@pytest.mark.ngspice
def test_injected_kt_over_c_per_sample(spec, tmp_path):
    # two 2112-cycle runs side by side, about 4 s. The variance of 2000 samples spreads 3 percent (four
    # 8192-sample runs read 0.99 to 1.03), so the band holds five sigma. Half the Cs at the same Cs/Ci
    # doubles the injected noise and must land outside it
    ngspice_present()
    halved = dict(PLAN, cs_f=PLAN["cs_f"] / 2)
    with ThreadPoolExecutor(max_workers=2) as pool:
        plain, doubled = pool.map(lambda item: sampled_ratio(spec, tmp_path / item[0], item[1]),
                                  (("plain", PLAN), ("halved", halved)))
    assert 0.85 < plain < 1.15
    assert not 0.85 < doubled < 1.15
    assert doubled == pytest.approx(2, rel=0.15)
