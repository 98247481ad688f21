import math

import numpy as np
import pytest

from sascia import spectrum
from sascia.spectrum import SpectrumError

FS = 256e3
BAND = 1e3
SAMPLES = 16384
SIGNAL_BIN = 19


def tone(bin_number, amplitude, samples=SAMPLES, phase=0.3):
    index = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * bin_number * index / samples + phase)


def hann_powers(record):
    samples = len(record)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    return 2 * np.abs(np.fft.rfft(record * window)) ** 2 / (samples * np.sum(window**2))


def test_sine_with_harmonics_reads_its_mean_squares():
    # signal 0.125 V^2 over harmonics and two small tones 75.2 dB below it in all
    signal = tone(SIGNAL_BIN, 0.5)
    others = [(2 * SIGNAL_BIN, 1e-4), (3 * SIGNAL_BIN, 5e-5), (7, 3e-5), (44, 2e-5)]
    record = signal + sum(tone(bin_number, amplitude) for bin_number, amplitude in others)
    expected = 10 * math.log10(0.125 / sum(amplitude**2 / 2 for _, amplitude in others))

    result = spectrum.analyse(record, FS, BAND)
    assert result["sndr_db"] == pytest.approx(expected, abs=1e-6)
    assert result["signal_bin"] == SIGNAL_BIN
    assert result["signal_bins"] == [18, 19, 20]
    assert result["noise_bins"] == [index for index in range(2, 65) if index not in (18, 19, 20)]
    assert result["window"] == "hann"
    assert result["signal_power"] == pytest.approx(0.125, rel=1e-9)


@pytest.mark.parametrize("target_db", [75.05, 74.95])
def test_either_side_of_75_db(target_db):
    # one distortion tone sets the SNDR a tenth of a dB either side of the 75 dB row
    amplitude = 0.5 * 10 ** (-target_db / 20)
    record = tone(SIGNAL_BIN, 0.5) + tone(3 * SIGNAL_BIN, amplitude)
    result = spectrum.analyse(record, FS, BAND, signal_hz=SIGNAL_BIN * FS / SAMPLES)
    assert result["sndr_db"] == pytest.approx(target_db, abs=1e-6)
    assert (result["sndr_db"] >= 75) == (target_db > 75)


def test_white_noise_against_numpy_fft():
    generator = np.random.default_rng(5)
    record = tone(SIGNAL_BIN, 0.5) + generator.normal(0, 1e-3, SAMPLES)
    powers = hann_powers(record)
    noise_bins = [index for index in range(2, 65) if abs(index - SIGNAL_BIN) > 1]
    expected = 10 * math.log10(powers[18:21].sum() / powers[noise_bins].sum())
    assert spectrum.analyse(record, FS, BAND)["sndr_db"] == pytest.approx(expected, abs=1e-9)

    # white noise of variance s^2 puts 2 s^2 / N in each bin
    noise = spectrum.analyse(record, FS, BAND)["noise_power"]
    assert noise == pytest.approx(1e-6 * 2 * len(noise_bins) / SAMPLES, rel=0.4)


@pytest.mark.parametrize("larger, smaller", [(11, 29), (29, 11)])
def test_largest_in_band_tone_is_the_signal(larger, smaller):
    record = tone(larger, 0.5) + tone(smaller, 0.05)
    result = spectrum.analyse(record, FS, BAND)
    assert result["signal_bin"] == larger
    assert result["sndr_db"] == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("signal, noise", [(0.5, 0.05), (0.05, 0.5)])
def test_signal_named_below_or_above_the_noise(signal, noise):
    record = tone(SIGNAL_BIN, signal) + tone(41, noise)
    result = spectrum.analyse(record, FS, BAND, signal_hz=SIGNAL_BIN * FS / SAMPLES)
    assert result["sndr_db"] == pytest.approx(20 * math.log10(signal / noise), abs=1e-6)


def test_dc_and_out_of_band_tones_are_left_out():
    record = tone(SIGNAL_BIN, 0.5) + tone(1000, 0.3) + 0.2 + tone(40, 5e-3)
    assert spectrum.analyse(record, FS, BAND)["sndr_db"] == pytest.approx(40, abs=1e-6)


def test_band_power_of_white_noise():
    generator = np.random.default_rng(6)
    record = generator.normal(0, 1e-3, SAMPLES)
    powers = hann_powers(record)
    assert spectrum.band_power(record, FS, BAND) == pytest.approx(powers[2:65].sum(), rel=1e-9)


def test_bitstream_of_plus_and_minus_one():
    # a first-order loop's output on a sine reads as a signal well above its noise
    record = tone(SIGNAL_BIN, 0.5)
    state, bits = 0.0, []
    for value in record:
        bit = 1 if state >= 0 else -1
        state += value - bit
        bits.append(bit)
    result = spectrum.sndr(bits, FS, BAND)
    assert result["signal_bin"] == SIGNAL_BIN
    assert 50 < result["sndr_db"] < 80
    assert spectrum.sndr(np.array(bits, dtype=float), FS, BAND)["sndr_db"] == result["sndr_db"]


@pytest.mark.parametrize("bits", [
    None, [], "1-1-1", b"\x01\xff", [1, -1, 0] * 2000, [1, -1, 2] * 2000, [1, -1, math.nan] * 2000,
    [1, -1, math.inf] * 2000, [1, -1, "1"] * 2000, [True, False] * 3000, [0, 1] * 3000, 5,
])
def test_missing_or_garbled_bitstream_fails(bits):
    with pytest.raises(SpectrumError):
        spectrum.sndr(bits, FS, BAND)


@pytest.mark.parametrize("level", [1, -1])
def test_stuck_bitstream_fails(level):
    with pytest.raises(SpectrumError, match="stays at"):
        spectrum.sndr([level] * SAMPLES, FS, BAND)


@pytest.mark.parametrize("band", [0, -1e3, FS / 2 * 1.001, math.nan, None, "1e3"])
def test_band_outside_zero_to_half_fs_fails(band):
    with pytest.raises(SpectrumError):
        spectrum.sndr([1, -1] * 8192, FS, band)


def test_band_at_half_fs_is_allowed():
    record = tone(SIGNAL_BIN, 0.5, samples=256) + tone(100, 1e-3, samples=256)
    assert spectrum.analyse(record, FS, FS / 2)["sndr_db"] == pytest.approx(54, abs=0.1)


@pytest.mark.parametrize("signal_hz", [0, 2 * FS / SAMPLES, 1.1e3, -300, math.nan])
def test_signal_outside_the_band_fails(signal_hz):
    with pytest.raises(SpectrumError):
        spectrum.analyse(tone(SIGNAL_BIN, 0.5), FS, BAND, signal_hz=signal_hz)


def test_record_too_short_for_the_band_fails():
    with pytest.raises(SpectrumError):
        spectrum.sndr([1, -1] * 512, FS, BAND)
