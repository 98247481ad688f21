"""Reads a system file (TOML) into checked numbers.

Every key the sizing needs is listed in FIELDS with its allowed range. A missing key, a value that is not a
number or a value outside its range stops with SystemFileError, which names the key and the file.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SystemFileError(ValueError):
    pass


# (section, key, lowest, highest)
FIELDS = [
    ("clock", "fs_hz", 1e3, 100e6),
    ("loop", "osr", 8, 4096),
    ("loop", "order", 1, 2),
    ("loop", "quantizer_bits", 1, 1),
    ("loop", "target_snr_db", 40, 130),
    ("supply", "vdd_min", 2.5, 3.6),
    ("supply", "vdd_nom", 2.5, 3.6),
    ("supply", "vdd_max", 2.5, 3.6),
    ("supply", "current_max_ua", 0.1, 10000),
    ("supply", "current_rest_ua", 0, 10000),
    # the span of the gm/ID tables' sweep, which sizing interpolates inside; written out here because signoff's
    # post imports this module with the standard library only, and sascia.gmid needs numpy
    ("temperature", "min_c", -40, 125),
    ("temperature", "max_c", -40, 125),
    ("signal", "vref_diff", 0.1, 3.0),
    ("signal", "test_level_dbfs", -60, 0),
    ("signal", "vcm_in", 0.5, 2.5),
    ("bias", "vcmi", 0.3, 2.0),
    ("bias", "vocm", 0.5, 2.5),
    ("bias", "iref_ua", 0.05, 100),
    ("ota", "gbw_per_fs", 2, 20),
    ("ota", "noise_excess", 0, 10),
    ("capacitor", "unit_ff", 10, 1000),
    ("capacitor", "min_units", 1, 16),
    ("capacitor", "array_units", 4, 4096),
    ("capacitor", "integrator_gain", 0.05, 4),
]


@dataclass(frozen=True)
class System:
    path: str
    fs_hz: float
    osr: int
    order: int
    quantizer_bits: int
    target_snr_db: float
    vdd_min: float
    vdd_nom: float
    vdd_max: float
    current_max_ua: float
    current_rest_ua: float
    temp_min_c: float
    temp_max_c: float
    vref_diff: float
    test_level_dbfs: float
    vcm_in: float
    vcmi: float
    vocm: float
    iref_ua: float
    gbw_per_fs: float
    noise_excess: float
    unit_ff: float
    min_units: int
    array_units: int
    integrator_gain: float

    @property
    def signal_power(self):
        """Mean square of the differential test sine, V^2."""
        peak = self.vref_diff * 10 ** (self.test_level_dbfs / 20)
        return peak**2 / 2

    @property
    def noise_power(self):
        """In-band noise power that the target SNR allows, V^2."""
        return self.signal_power / 10 ** (self.target_snr_db / 10)


def _number(table, section, key, path):
    where = f"{section}.{key} in {path}"
    if section not in table or not isinstance(table[section], dict):
        raise SystemFileError(f"missing section [{section}] ({where})")
    if key not in table[section]:
        raise SystemFileError(f"missing key {where}")
    value = table[section][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SystemFileError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise SystemFileError(f"{where} is not finite: {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SystemFileError(f"cannot read system file {path}: {error.strerror}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SystemFileError(f"garbled system file {path}: {error}") from None

    values = {}
    for section, key, lowest, highest in FIELDS:
        value = _number(table, section, key, path)
        if not lowest <= value <= highest:
            span = " C, the span of the gm/ID tables" if section == "temperature" else ""
            raise SystemFileError(
                f"{section}.{key} in {path} is {value:g}, outside {lowest:g} to {highest:g}{span}")
        values[(section, key)] = value

    for section, key in [("loop", "osr"), ("loop", "order"), ("loop", "quantizer_bits"),
                         ("capacitor", "min_units"), ("capacitor", "array_units")]:
        if values[(section, key)] != int(values[(section, key)]):
            raise SystemFileError(f"{section}.{key} in {path} must be a whole number")

    if not values[("supply", "vdd_min")] <= values[("supply", "vdd_nom")] <= values[("supply", "vdd_max")]:
        raise SystemFileError(f"supply in {path}: vdd_min <= vdd_nom <= vdd_max does not hold")
    if values[("temperature", "min_c")] >= values[("temperature", "max_c")]:
        raise SystemFileError(f"temperature in {path}: min_c must be below max_c")
    if values[("supply", "current_rest_ua")] >= values[("supply", "current_max_ua")]:
        raise SystemFileError(f"supply in {path}: current_rest_ua leaves nothing of current_max_ua")

    get = lambda section, key: values[(section, key)]
    return System(
        path=str(path),
        fs_hz=get("clock", "fs_hz"),
        osr=int(get("loop", "osr")),
        order=int(get("loop", "order")),
        quantizer_bits=int(get("loop", "quantizer_bits")),
        target_snr_db=get("loop", "target_snr_db"),
        vdd_min=get("supply", "vdd_min"),
        vdd_nom=get("supply", "vdd_nom"),
        vdd_max=get("supply", "vdd_max"),
        current_max_ua=get("supply", "current_max_ua"),
        current_rest_ua=get("supply", "current_rest_ua"),
        temp_min_c=get("temperature", "min_c"),
        temp_max_c=get("temperature", "max_c"),
        vref_diff=get("signal", "vref_diff"),
        test_level_dbfs=get("signal", "test_level_dbfs"),
        vcm_in=get("signal", "vcm_in"),
        vcmi=get("bias", "vcmi"),
        vocm=get("bias", "vocm"),
        iref_ua=get("bias", "iref_ua"),
        gbw_per_fs=get("ota", "gbw_per_fs"),
        noise_excess=get("ota", "noise_excess"),
        unit_ff=get("capacitor", "unit_ff"),
        min_units=int(get("capacitor", "min_units")),
        array_units=int(get("capacitor", "array_units")),
        integrator_gain=get("capacitor", "integrator_gain"),
    )
