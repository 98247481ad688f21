"""Post-processing of CACE's runs, called from the evaluation script of each datasheet parameter.

CACE runs ngspice in a folder of its own and keeps the standard output as ngspice_stdout.out. Each run folder
gets that output as run.log, the folder signoff would give sascia.measure, and the figures of the run in
figures.json for the report. CACE hangs on output to the standard output inside an evaluation script, so
messages go to the standard error stream of the process.
"""

import json
import math
import shutil
import sys
from pathlib import Path

from sascia import measure

NGSPICE_OUTPUT = "ngspice_stdout.out"
FIGURES_FILE = "figures.json"


class EvaluateError(Exception):
    pass


def run_folders(simpath, samples):
    """The folders of one condition set: the folder itself, or with samples the collated runs beside it, in the
    order of their index."""
    if not simpath:
        raise EvaluateError("CACE gave no run folder (simpath)")
    simpath = Path(simpath)
    if samples is None:
        return [simpath]

    parent = simpath.parent
    folders = []
    for folder in parent.glob("run_*"):
        index = folder.name[len("run_"):]
        if folder.is_dir() and index.isdigit():
            folders.append((int(index), folder))
    folders.sort()
    if [index for index, _ in folders] != list(range(samples)):
        raise EvaluateError(f"{parent} holds runs {[index for index, _ in folders]}, not 0 to {samples - 1}")
    return [folder for _, folder in folders]


def bench_figures(bench, folder, options):
    """Figures that sascia.measure derives from a run, as signoff gathers them; options go to its function."""
    output = folder / NGSPICE_OUTPUT
    if not output.is_file():
        raise EvaluateError(f"{output} is missing")
    shutil.copyfile(output, folder / "run.log")
    try:
        post = measure.BENCHES[bench]
    except KeyError:
        raise EvaluateError(f"sascia.measure has no bench {bench}") from None
    try:
        return post(folder, **options)
    except measure.MeasureError as error:
        raise EvaluateError(f"{folder}: {error}") from None


def row_value(row, derived, folder):
    """A row's figure in the SI unit that CACE judges it in: derived by sascia.measure, else printed once."""
    if row.figure in derived:
        value = derived[row.figure]
    else:
        try:
            value = measure.read_log(folder, (row.figure,))[row.figure]
        except measure.MeasureError as error:
            raise EvaluateError(f"{folder}: {error}") from None
    if not math.isfinite(value):
        raise EvaluateError(f"{folder}: {row.figure} is {value}")
    return value * row.scale


def postprocess(bench, rows, conditions, samples=None, options=None):
    """Values of each row over the runs of one condition set, as CACE's script_variables want them. With
    samples, the runs are collated over the seed condition."""
    values = {row.name: [] for row in rows}
    for index, folder in enumerate(run_folders(conditions.get("simpath"), samples)):
        derived = bench_figures(bench, folder, options or {})
        found = {row.name: row_value(row, derived, folder) for row in rows}
        named = {key: conditions.get(key) for key in ("corner", "temperature", "vdd", "seed")}
        if samples is not None:
            named["seed"] = list(named["seed"])[index]
        record = {"conditions": {key: str(value) for key, value in named.items()}, "rows": found,
                  "derived": derived}
        (folder / FIGURES_FILE).write_text(json.dumps(record, indent=1) + "\n")
        for name, value in found.items():
            values[name].append(value)
    return values


def report(message):
    print(message, file=sys.__stderr__, flush=True)
