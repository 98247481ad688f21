"""SNDR of a modulator's bitstream in its signal band.

The record is weighted with a periodic Hann window and transformed at the in-band bins only, so any length
works and the module needs no more than the standard library (signoff's post scripts run without the project's
environment). Powers are scaled so that a sine on a bin reads its mean square summed over its three bins.
"""

import cmath
import math
from numbers import Real

WINDOW = "hann"
# the bins either side of a tone on a bin that the Hann window reaches
LEAKAGE = 1
# bins 0 and 1 hold the DC term and its leakage
FIRST_NOISE_BIN = 2
FIRST_SIGNAL_BIN = FIRST_NOISE_BIN + LEAKAGE


class SpectrumError(ValueError):
    pass


def _record(values, what):
    if values is None:
        raise SpectrumError(f"no {what}")
    if isinstance(values, (str, bytes)):
        raise SpectrumError(f"the {what} is text, not a sequence of numbers")
    try:
        items = list(values)
    except TypeError:
        raise SpectrumError(f"the {what} is not a sequence: {values!r}") from None
    if not items:
        raise SpectrumError(f"the {what} is empty")

    record = []
    for index, value in enumerate(items):
        if isinstance(value, bool) or not isinstance(value, Real):
            raise SpectrumError(f"{what} sample {index} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise SpectrumError(f"{what} sample {index} is {value}")
        record.append(value)
    return record


def _band_bin(length, fs, band_hz):
    if isinstance(fs, bool) or not isinstance(fs, Real) or not math.isfinite(fs) or fs <= 0:
        raise SpectrumError(f"the sampling rate must be a positive number, got {fs!r}")
    if isinstance(band_hz, bool) or not isinstance(band_hz, Real) or not math.isfinite(band_hz):
        raise SpectrumError(f"the band must be a number, got {band_hz!r}")
    if not 0 < band_hz <= fs / 2:
        raise SpectrumError(f"the band {band_hz:g} Hz is outside 0 to fs/2 = {fs / 2:g} Hz")

    # a band edge that falls on a bin up to rounding keeps that bin
    last = math.floor(band_hz * length / fs + 1e-9)
    if last < FIRST_SIGNAL_BIN + LEAKAGE + 1:
        raise SpectrumError(f"a {length}-sample record has bins up to {last} in the {band_hz:g} Hz band, "
                            f"fewer than a tone at bin {FIRST_SIGNAL_BIN} and one noise bin need")
    return last


def _powers(record, last):
    """Hann-weighted power of bins 0 to last, one-sided and scaled for noise (2 |X|^2 / (N sum w^2))."""
    length = len(record)
    window = [0.5 - 0.5 * math.cos(2 * math.pi * index / length) for index in range(length)]
    weighted = [value * weight for value, weight in zip(record, window)]
    scale = 2 / (length * sum(weight * weight for weight in window))
    turns = [cmath.exp(-2j * math.pi * index / length) for index in range(length)]

    powers = []
    for bin_number in range(last + 1):
        term = sum(value * turns[index * bin_number % length] for index, value in enumerate(weighted))
        powers.append(scale * abs(term) ** 2)
    return powers


def band_power(values, fs, band_hz):
    """In-band power of a finite real record, bins 2 to floor(band_hz N / fs), in the record's units squared."""
    record = _record(values, "record")
    last = _band_bin(len(record), fs, band_hz)
    powers = _powers(record, last)
    return sum(powers[FIRST_NOISE_BIN:])


def analyse(values, fs, band_hz, signal_hz=None):
    """SNDR of any finite real record, as sndr() gives it for a bitstream."""
    record = _record(values, "record")
    length = len(record)
    last = _band_bin(length, fs, band_hz)
    powers = _powers(record, last + LEAKAGE)

    if signal_hz is None:
        signal_bin = max(range(FIRST_SIGNAL_BIN, last + 1), key=powers.__getitem__)
    else:
        if isinstance(signal_hz, bool) or not isinstance(signal_hz, Real) or not math.isfinite(signal_hz):
            raise SpectrumError(f"the signal frequency must be a number, got {signal_hz!r}")
        signal_bin = round(signal_hz * length / fs)
        if not FIRST_SIGNAL_BIN <= signal_bin <= last:
            raise SpectrumError(f"the signal at {signal_hz:g} Hz falls on bin {signal_bin}, outside bins "
                                f"{FIRST_SIGNAL_BIN} to {last} of the band")

    signal_bins = list(range(signal_bin - LEAKAGE, signal_bin + LEAKAGE + 1))
    noise_bins = [index for index in range(FIRST_NOISE_BIN, last + 1) if index not in signal_bins]
    signal_power = sum(powers[index] for index in signal_bins)
    noise_power = sum(powers[index] for index in noise_bins)
    if noise_power <= 0:
        raise SpectrumError("the record has no power in its noise bins")
    if signal_power <= 0:
        raise SpectrumError(f"the record has no power in bins {signal_bins[0]} to {signal_bins[-1]}")

    return {
        "sndr_db": 10 * math.log10(signal_power / noise_power),
        "signal_bin": signal_bin,
        "signal_hz": signal_bin * fs / length,
        "signal_power": signal_power,
        "noise_power": noise_power,
        "window": WINDOW,
        "samples": length,
        "bin_hz": fs / length,
        "signal_bins": signal_bins,
        "noise_bins": noise_bins,
    }


def sndr(bits, fs, band_hz, signal_hz=None):
    """SNDR of a single-bit modulator's output over its band.

    bits holds the decisions as +1 and -1 (0/1 is refused, so that a stream of the wrong coding fails rather
    than reading a DC term). Any length works, but the record must be coherent: the tone must lie on a bin,
    because a periodic Hann window leaks an off-bin tone far into the noise bins. The result holds:

    sndr_db        signal power over noise and distortion power, dB
    signal_bin     the tone's bin, signal_hz rounded to a bin, or the largest bin from 3 up to the band edge
    signal_bins    signal_bin - 1 to signal_bin + 1, summed as the signal
    noise_bins     bins 2 (the first above DC's leakage into bin 1) to floor(band_hz N / fs), less signal_bins
    signal_power, noise_power   in full-scale units squared (times VREF^2 for V^2)
    window, samples, bin_hz, signal_hz

    A missing, empty, non-finite, non-binary or stuck bitstream, a band outside 0 to fs/2 or too few bins for a tone
    and one noise bin, and a signal outside bins 3 to the band edge raise SpectrumError.
    """
    record = _record(bits, "bitstream")
    for index, value in enumerate(record):
        if value not in (1.0, -1.0):
            raise SpectrumError(f"bitstream sample {index} is {value:g}, not +1 or -1")
    # a stuck stream has nothing but round-off in its bins, which would read as some SNDR
    if len(set(record)) < 2:
        raise SpectrumError(f"the bitstream stays at {record[0]:+g} for all {len(record)} samples")
    return analyse(record, fs, band_hz, signal_hz)
