import dataclasses
import json
import math
from pathlib import Path

import pytest

from sascia import cli, loop, measure, noise, system
from sascia.loop import LoopStudyError
from sascia.noise import SizingError

SYSTEM = "specs/pressure_sensor.toml"


@pytest.fixture(scope="module")
def spec():
    return system.load(SYSTEM)


@pytest.fixture(scope="module")
def studies(spec):
    return {kind: loop.study(kind, values, spec.osr) for kind, values in loop.SLIDES.items()}


# NTFs of the slides' loops

def test_both_topologies_give_one_ntf():
    assert loop.same_ntf("feedback", loop.SLIDES["feedback"], "feed-forward", loop.SLIDES["feed-forward"])


def test_loop_filter_coefficients_by_hand():
    # CIFB a1 c1 c2 = 0.3 * 0.8 * 2.3, CIFF b1 c1 c2 a3 = 2.3 * 0.8 * 0.3
    for kind in loop.SLIDES:
        filter_in_w = loop.loop_filter(kind, loop.SLIDES[kind]).subs(loop.Z, loop.Z + 1)
        terms = [filter_in_w.coeff(loop.Z, -power) for power in (1, 2, 3)]
        assert [float(term) for term in terms] == pytest.approx([2.3, 1.84, 0.552], rel=1e-12)


def test_denominator_by_hand(studies):
    # (z-1)^3 + 2.3 (z-1)^2 + 1.84 (z-1) + 0.552: z^2 term -3 + 2.3, constant -1 + 2.3 - 1.84 + 0.552
    for result in studies.values():
        assert result["numerator"] == pytest.approx([1, -3, 3, -1])
        assert result["denominator"] == pytest.approx([1, -0.7, 0.24, 0.012], abs=1e-12)


def test_poles_zeros_peak(studies):
    for result in studies.values():
        assert result["zeros"] == pytest.approx([1, 1, 1])
        assert all(abs(pole) < 1 for pole in result["poles"])
        # the peak is at z = -1: -8 / (-8 + 9.2 - 3.68 + 0.552)
        assert result["peak_omega_over_pi"] == 1.0
        assert result["peak"] == pytest.approx(8 / 1.928, rel=1e-9)


def test_suppression_against_small_angle_form(studies, spec):
    # near DC |NTF|^2 ~ w^6 / 0.552^2, so the band keeps (pi/OSR)^7 / (7 pi 0.552^2)
    by_hand = (math.pi / spec.osr) ** 7 / (7 * math.pi * 0.552**2)
    for result in studies.values():
        assert result["inband_gain"] == pytest.approx(by_hand, rel=0.01)
        assert result["suppression_db"] == pytest.approx(121.0, abs=0.05)


def test_osr_comes_from_the_system_file(spec):
    assert spec.osr == 128
    faster = loop.study("feedback", loop.SLIDES["feedback"], 2 * spec.osr)
    # seventh power of the OSR: 21 dB more suppression an octave
    assert faster["suppression_db"] - loop.study("feedback", loop.SLIDES["feedback"], spec.osr)[
        "suppression_db"] == pytest.approx(21.07, abs=0.05)


def test_one_coefficient_changed_changes_the_ntf():
    changed = dict(loop.SLIDES["feed-forward"], c2=0.31)
    assert not loop.same_ntf("feedback", loop.SLIDES["feedback"], "feed-forward", changed)


@pytest.mark.parametrize("kind, values, message", [
    ("feedback", {"a1": 0.3, "a2": 0.8, "a3": 2.3, "c1": 0.8}, "coefficients c2 missing"),
    ("feedback", {**loop.SLIDES["feedback"], "b1": 1.0}, "unknown coefficients b1"),
    ("feed-forward", {**loop.SLIDES["feed-forward"], "b1": "2.3"}, "coefficient b1 is not a finite number"),
    ("feed-forward", {**loop.SLIDES["feed-forward"], "c1": float("nan")}, "coefficient c1 is not a finite number"),
    ("feed-forward", {**loop.SLIDES["feed-forward"], "a2": True}, "coefficient a2 is not a finite number"),
    ("feedback", {**loop.SLIDES["feedback"], "a3": 0}, "coefficient a3 must be positive"),
    ("feedback", None, "must be a table"),
    ("cascade", loop.SLIDES["feedback"], "unknown topology 'cascade'"),
])
def test_garbled_coefficients_stop(kind, values, message):
    with pytest.raises(LoopStudyError, match=message):
        loop.ntf(kind, values)


# state-space simulation against the NTF

@pytest.mark.parametrize("kind", sorted(loop.SLIDES))
def test_simulated_noise_matches_ntf(kind, spec):
    result = loop.compare(kind, loop.SLIDES[kind], spec.osr, engine="pydsm")
    assert result["largest_input"] < loop.COMPARE_LEVELS
    assert result["agrees"], result


@pytest.mark.parametrize("kind, name, factor", [
    # in-band |NTF|^2 goes as 1 / (a1 c1 c2)^2 and 1 / (b1 c1 c2 a3)^2, so these halve or double the prediction
    ("feedback", "a1", 2**-0.5), ("feedback", "a1", 2**0.5),
    ("feed-forward", "c2", 2**-0.5), ("feed-forward", "c2", 2**0.5),
])
def test_comparison_catches_a_factor_of_two(kind, name, factor, spec):
    wrong = dict(loop.SLIDES[kind])
    wrong[name] *= factor
    result = loop.compare(kind, loop.SLIDES[kind], spec.osr, engine="pydsm", predicted_values=wrong)
    assert not result["agrees"], result


def test_numpy_and_pydsm_loops_agree():
    import numpy

    samples = 8 * numpy.sin(2 * math.pi * 5 * numpy.arange(4096) / 4096)
    for kind in loop.SLIDES:
        matrix = loop.abcd(kind, loop.SLIDES[kind])
        first, first_largest = loop.simulate_numpy(matrix, samples, loop.COMPARE_LEVELS)
        second, second_largest = loop.simulate_pydsm(matrix, samples, loop.COMPARE_LEVELS)
        assert (first == second).all()
        # pydsm keeps the quantiser input to about seven digits
        assert first_largest == pytest.approx(second_largest, rel=1e-6)


def test_overloaded_quantiser_stops(spec):
    # a 5-level quantiser is overloaded by these loops at -6 dBFS
    with pytest.raises(LoopStudyError, match="past the 5-level quantiser's range"):
        loop.compare("feedback", loop.SLIDES["feedback"], spec.osr, levels=5, samples=1 << 14)


@pytest.mark.parametrize("value, levels, expected", [
    (0.99, 17, 0), (1.01, 17, 2), (-1.01, 17, -2), (15.0, 17, 16), (40.0, 17, 16), (-40.0, 17, -16),
    (0.01, 2, 1), (-0.01, 2, -1), (5.0, 2, 1),
])
def test_quantiser_levels(value, levels, expected):
    assert loop.quantise(value, levels) == expected


# jitter bounds of the slides

def test_jitter_continuous_time():
    example = loop.JITTER_EXAMPLE
    bound = loop.jitter_continuous(example["fb_hz"], example["osr"], example["amax_vref"], example["snr_db"])
    # 0.7 / (2 sqrt(2) 1e6 sqrt(32 10^8.6)) = 2.19 ps, written 2.2 ps
    assert round(bound * 1e12, 1) == 2.2
    assert bound == pytest.approx(0.7 / (2 * math.sqrt(2) * 1e6 * math.sqrt(32 * 10**8.6)), rel=1e-12)


def test_jitter_discrete_time():
    example = loop.JITTER_EXAMPLE
    bound = loop.jitter_discrete(example["fb_hz"], example["osr"], example["snr_db"])
    # sqrt(32 / 10^8.6) / (2 pi 1e6) = 45.1 ps, written 45 ps
    assert round(bound * 1e12) == 45
    assert bound == pytest.approx(math.sqrt(32 / 10**8.6) / (2 * math.pi * 1e6), rel=1e-12)


def test_jitter_bounds_move_the_slides_way():
    # the continuous-time bound tightens with OSR and the discrete-time bound loosens
    assert loop.jitter_continuous(1e6, 64, 0.7, 86) < loop.jitter_continuous(1e6, 32, 0.7, 86)
    assert loop.jitter_discrete(1e6, 64, 86) > loop.jitter_discrete(1e6, 32, 86)


# current scaling of our own loop

@pytest.fixture(scope="module")
def scaling(spec):
    return loop.scale(spec)


def test_second_integrator_sizing(scaling, spec):
    second = scaling["integrator2"]
    # noise needs well under one unit, so the array's minimum of two sets Cs2, and Ci2 = Cs2 / k2
    assert (second["cs_units"], second["ci_units"]) == (spec.min_units, 4)
    assert second["tail_units"] == 2
    # IREF, the tail and both output branches, and three bias branches, each 0.5 uA
    assert second["supply_ua"] == pytest.approx(0.5 * (2 * 2 + 4))
    assert second["gbw_predicted_mhz"] >= second["gbw_target_mhz"]


def test_first_stage_shaping_by_hand(spec):
    # (1/pi) integral of 4 sin^2(w/2) / k1^2 to pi/OSR over the flat band's pi/OSR, about wb^2 / (3 k1^2)
    band = math.pi / spec.osr
    assert loop.first_stage_shaping(spec) == pytest.approx(band**2 / (3 * 0.25), rel=1e-4)


def test_swing_of_the_noiseless_loop(scaling, spec):
    swings = scaling["swing"]
    assert swings["samples"] == loop.SWING_SAMPLES
    # the first integrator moves k1 (u - v) a cycle, at most 0.5 (1 + 0.5) V
    assert swings["integrator2_step_v"] <= 0.5 * swings["integrator1_peak_v"] + 1e-12
    assert 0.5 < swings["integrator1_peak_v"] < swings["limit_v"]
    assert 0.3 < swings["integrator2_peak_v"] < swings["limit_v"]


@pytest.mark.parametrize("values, index", [([0.3, -0.7, 0.5], 1), ([-0.7, 0.3, 0.5], 0), ([0.5, 0.3, -0.7], 2),
                                           ([0.7, -0.7], 0), ([-0.7, 0.7], 0)])
def test_largest_swing_in_either_order(values, index):
    assert loop.largest(values) == (index, 0.7)


def test_largest_of_nothing_stops():
    with pytest.raises(LoopStudyError, match="no samples"):
        loop.largest([])


def test_swing_past_the_output_stops(spec):
    # a gain of 2 lets the first integrator run past 2 V differential
    with pytest.raises(SizingError, match="integrator1 swings to"):
        loop.scale(dataclasses.replace(spec, integrator_gain=2.0), samples=4096)


def test_array_last_unit_and_one_past(spec):
    # Cs2 of two units and Ci2 of four fill 2 * (2 + 4) = 12 array units
    assert loop.second_capacitor(dataclasses.replace(spec, array_units=12))[0].units == 2
    with pytest.raises(SizingError, match="holds 11 units for Cs2 and Ci2"):
        loop.second_capacitor(dataclasses.replace(spec, array_units=11))


def test_noise_bound_at_the_array_limit(spec):
    # a budget so tight that noise sets Cs2: find its count, then give the array exactly that and one less
    tight = dataclasses.replace(spec, target_snr_db=104)
    capacitor, ci_units = loop.second_capacitor(tight)
    assert capacitor.units > spec.min_units
    unit = spec.unit_ff * 1e-15
    shaping = loop.first_stage_shaping(tight)
    below = noise.inband_noise((capacitor.units - 1) * unit, spec.temp_max_c, spec.osr, spec.noise_excess)
    assert below * shaping > loop.SECOND_NOISE_SHARE * tight.noise_power >= capacitor.noise_power
    needed = noise.array_units_needed(capacitor.units, spec.integrator_gain)
    assert loop.second_capacitor(dataclasses.replace(tight, array_units=needed))[0].units == capacitor.units
    with pytest.raises(SizingError, match=f"needs more than {capacitor.units - 1} units"):
        loop.second_capacitor(dataclasses.replace(tight, array_units=needed - 1))


def test_swing_record_length_must_be_whole(spec):
    with pytest.raises(LoopStudyError, match="whole positive count"):
        loop.swing(spec, samples=1000.5)


def test_loop_record_feeds_the_projected_current(tmp_path):
    cli.size(Path(SYSTEM), tmp_path)
    loop_record = json.loads((tmp_path / "sascia" / loop.RECORD_NAME).read_text())
    integrator_record = json.loads((tmp_path / "sascia" / "integrator.json").read_text())
    assert integrator_record["projected"]["integrator2_ua"] == loop_record["integrator2"]["supply_ua"]
    assert measure.read_record(tmp_path / "sascia" / "integrator.json", [("projected", "integrator2_ua")]) == {
        "projected.integrator2_ua": loop_record["integrator2"]["supply_ua"]}


def test_tables_command_fails_on_a_missing_system_file(tmp_path, capsys):
    assert loop.main([str(tmp_path / "none.toml")]) == 2
    assert "cannot read system file" in capsys.readouterr().err
