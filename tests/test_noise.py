import math

import pytest

from sascia import noise, system
from sascia.noise import SizingError


@pytest.fixture
def spec():
    return system.load("specs/pressure_sensor.toml")


def test_ktc_hand_value():
    # kT at 125 C is 5.497e-21 J, over 1 pF
    assert noise.sampled_noise_power(1e-12, 125) == pytest.approx(5.497e-9, rel=1e-3)


def test_cs_against_hand_calculation(spec):
    # Cs >= 4 kT (1 + alpha) / (OSR Pn) with Pn = 0.125 V^2 / 10^8.4
    kt = 1.380649e-23 * 398.15
    pn = 0.125 / 10**8.4
    cs_min = 4 * kt * (1 + 1.0) / (128 * pn)
    assert cs_min == pytest.approx(0.691e-12, rel=2e-3)
    capacitor = noise.size_sampling_capacitor(spec)
    assert capacitor.units == math.ceil(cs_min / 100e-15) == 7
    assert capacitor.noise_power <= capacitor.budget
    assert noise.inband_noise(6 * 100e-15, 125, 128, 1.0) > capacitor.budget


def test_kt_times_c_would_give_minimum(spec, monkeypatch):
    # the kT/C fault: a formula off by C^2 makes every Cs pass at the minimum
    monkeypatch.setattr(noise, "sampled_noise_power", lambda c, t: 1.380649e-23 * (t + 273.15) * c)
    assert noise.size_sampling_capacitor(spec).units == spec.min_units


def test_array_limit(spec):
    # 12 units of Cs need 2 * (12 + 24) = 72 array units, 13 need 78
    assert noise.array_units_needed(12, 0.5) == 72
    assert noise.array_units_needed(13, 0.5) == 78
    snr_for_12 = 10 * math.log10(spec.signal_power / noise.inband_noise(12e-13, 125, 128, 1.0))
    fits = spec.__class__(**{**spec.__dict__, "target_snr_db": snr_for_12 - 0.01})
    assert noise.size_sampling_capacitor(fits).units == 12
    past = spec.__class__(**{**spec.__dict__, "target_snr_db": snr_for_12 + 0.01})
    with pytest.raises(SizingError, match="array holds 72 units"):
        noise.size_sampling_capacitor(past)


def test_nonpositive_capacitance():
    with pytest.raises(SizingError):
        noise.sampled_noise_power(0.0, 27)
