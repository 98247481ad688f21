"""Rows and corners of the signoff configuration, as the datasheets use them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIGURATION = Path("signoff/modulator.toml")

# factor from a row's unit to the SI unit that CACE scales its limits to
UNIT_SCALE = {"MHz": 1e6, "uA": 1e-6, "mV": 1e-3, "%": 1e-2}


class RowsError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    samples: int
    stretch: bool
    statistic: str

    @property
    def scale(self):
        return UNIT_SCALE.get(self.unit, 1.0)


@dataclass(frozen=True)
class Conditions:
    processes: tuple
    passives: dict
    temperatures: tuple
    supplies: tuple
    typical_temperature: float
    typical_supply: float


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RowsError(f"{path} is garbled: {error}") from None


def load(configuration=CONFIGURATION):
    """The configuration's own table and the included locked one, in that order."""
    own = _load(configuration)
    included = own.get("include")
    if not isinstance(included, str):
        raise RowsError(f"{configuration} includes no limits file")
    return own, _load(Path(configuration).parent.parent / included)


def _number(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RowsError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def rows(configuration=CONFIGURATION):
    """Every [[spec]] row by name, from the locked file and the configuration's own rows."""
    found = {}
    for table in load(configuration)[::-1]:
        for entry in table.get("spec", []):
            name = entry.get("name")
            figure = entry.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str) or figure.count(".") != 1:
                raise RowsError(f"a row without a name or a BENCH.FIGURE: {entry!r}")
            if name in found:
                raise RowsError(f"row {name} is given twice")
            minimum, maximum = _number(entry, "min", name), _number(entry, "max", name)
            if minimum is None and maximum is None:
                raise RowsError(f"row {name} has neither min nor max")
            if minimum is not None and maximum is not None and minimum > maximum:
                raise RowsError(f"row {name}: min {minimum:g} is above max {maximum:g}")
            samples = entry.get("samples", 0)
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
                raise RowsError(f"row {name}: samples is not a count: {samples!r}")
            bench, _, figure_name = figure.partition(".")
            found[name] = Row(name, bench, figure_name, minimum, maximum, str(entry.get("unit", "")),
                              str(entry.get("about", "")), samples, bool(entry.get("stretch", False)),
                              str(entry.get("statistic", "")))
    return found


def conditions(configuration=CONFIGURATION):
    """Processes, the passives that each is paired with, and the span of temperature and supply over the
    locked corners; the typical corner gives the typical values."""
    _, locked = load(configuration)
    corners = locked.get("corner", [])
    if not corners:
        raise RowsError("the limits file has no corners")

    processes, passives, temperatures, supplies = [], {}, [], []
    typical = None
    for corner in corners:
        name = corner.get("name", "?")
        process = corner.get("process")
        if not isinstance(process, str):
            raise RowsError(f"corner {name} has no process")
        pair = (corner.get("res", "typical"), corner.get("cap", "typical"))
        if passives.setdefault(process, pair) != pair:
            raise RowsError(f"process {process} is paired with {passives[process]} and with {pair}")
        if process not in processes:
            processes.append(process)
        temperatures.append(_number(corner, "temp", name))
        supplies.append(_number(corner, "vdd", name))
        if None in (temperatures[-1], supplies[-1]):
            raise RowsError(f"corner {name} has no temp or no vdd")
        if name == "tt":
            typical = corner
    if typical is None:
        raise RowsError("the limits file has no tt corner")

    typical_temperature, typical_supply = float(typical["temp"]), float(typical["vdd"])
    return Conditions(
        processes=tuple(processes),
        passives=passives,
        temperatures=(min(temperatures), typical_temperature, max(temperatures)),
        supplies=(min(supplies), typical_supply, max(supplies)),
        typical_temperature=typical_temperature,
        typical_supply=typical_supply,
    )
