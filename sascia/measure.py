"""Post-processing of the OTA benches, run by signoff after each run of a deck.

signoff starts it from the repository root without the project's environment, so it uses the standard library
only. It reads the run's folder ($SIGNOFF_DIR), prints its figures as "name = number", and exits non-zero with
no figure when the run left nothing it can trust.
"""

import math
import os
import re
import sys
from pathlib import Path

PHASE_MARGINS = ("pm_phase2_deg", "pm_phase1_deg")
SWEEP_FILE = "ota_dc.txt"
GAIN_DROP_DB = 6.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class MeasureError(Exception):
    pass


def read_figures(text, names):
    """The values printed under each of names, each exactly once and finite."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2).strip())

    values = {}
    for name, printed in found.items():
        if not printed:
            raise MeasureError(f"{name} was not printed")
        if len(printed) > 1:
            raise MeasureError(f"{name} was printed {len(printed)} times")
        values[name] = _finite(printed[0], name)
    return values


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {text}")
    return value


def phase_margin(figures):
    """The smaller of the phase-2 and phase-1 margins."""
    return min(figures[name] for name in PHASE_MARGINS)


def read_sweep(path):
    """Differential input and output of the DC sweep, from the columns named vid and vod."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0]
    if "vid" not in header or "vod" not in header:
        raise MeasureError(f"{path} has no vid and vod columns")
    input_column, output_column = header.index("vid"), header.index("vod")

    inputs, outputs = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        inputs.append(_finite(fields[input_column], f"{path} line {number}"))
        outputs.append(_finite(fields[output_column], f"{path} line {number}"))

    if len(inputs) < 3:
        raise MeasureError(f"{path} holds {len(inputs)} points")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasureError(f"{path}: the input does not rise from point to point")
    return inputs, outputs


def _incremental_gain(inputs, outputs):
    """Slope of each step and the output at its middle."""
    gains, middles = [], []
    for index in range(len(inputs) - 1):
        gains.append((outputs[index + 1] - outputs[index]) / (inputs[index + 1] - inputs[index]))
        middles.append((outputs[index] + outputs[index + 1]) / 2)
    return gains, middles


def _edge(gains, middles, inside, outside, threshold):
    """Output where the gain falls through the threshold between two neighbouring steps."""
    fraction = (gains[inside] - threshold) / (gains[inside] - gains[outside])
    return middles[inside] + fraction * (middles[outside] - middles[inside])


def swing(inputs, outputs, drop_db=GAIN_DROP_DB):
    """Differential output range, around the gain peak, over which the incremental gain stays within drop_db of it."""
    gains, middles = _incremental_gain(inputs, outputs)
    peak = max(range(len(gains)), key=gains.__getitem__)
    if gains[peak] <= 0:
        raise MeasureError("the output never rises with the input")
    threshold = gains[peak] * 10 ** (-drop_db / 20)

    low = peak
    while low > 0 and gains[low - 1] >= threshold:
        low -= 1
    high = peak
    while high < len(gains) - 1 and gains[high + 1] >= threshold:
        high += 1
    if low == 0 or high == len(gains) - 1:
        raise MeasureError(f"the gain stays within {drop_db:g} dB of its peak up to an end of the sweep")

    return _edge(gains, middles, high, high + 1, threshold) - _edge(gains, middles, low, low - 1, threshold)


def offset(inputs, outputs):
    """Differential input where the differential output crosses zero, nearest the gain peak."""
    gains, _ = _incremental_gain(inputs, outputs)
    peak = max(range(len(gains)), key=gains.__getitem__)

    crossings = []
    for index in range(len(inputs) - 1):
        before, after = outputs[index], outputs[index + 1]
        if before == 0:
            crossings.append((index, inputs[index]))
        elif before * after < 0:
            crossings.append((index, inputs[index] - before * (inputs[index + 1] - inputs[index]) / (after - before)))
    if outputs[-1] == 0:
        crossings.append((len(inputs) - 1, inputs[-1]))
    if not crossings:
        raise MeasureError("the output never crosses zero")
    return min(crossings, key=lambda crossing: abs(crossing[0] - peak))[1]


def ota_ac(run_dir):
    log = Path(run_dir) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    figures = read_figures(log.read_text(errors="replace"), PHASE_MARGINS)
    return {"pm_deg": phase_margin(figures)}


def ota_dc(run_dir):
    inputs, outputs = read_sweep(Path(run_dir) / SWEEP_FILE)
    return {"swing_vpp": swing(inputs, outputs), "offset_mv": 1000 * offset(inputs, outputs)}


BENCHES = {"ota_ac": ota_ac, "ota_dc": ota_dc}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sascia.measure {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[argv[0]](run_dir)
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
