"""Post-processing of CACE's runs, called from the evaluation script of each datasheet parameter.

CACE runs ngspice in a folder of its own and keeps the standard output as ngspice_stdout.out. Each run folder
gets that output as run.log and the cell's netlist as cells.spice, as signoff leaves a run for its post script,
and sascia.measure runs on it from the project's root as signoff starts it. The figures of each run go to
figures.json for the report. CACE hangs on output to the standard output inside an evaluation script, so
messages go to the standard error stream of the process.
"""

import concurrent.futures
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from sascia import measure

NGSPICE_OUTPUT = "ngspice_stdout.out"
FIGURES_FILE = "figures.json"
DERIVED_FILE = "derived.json"
CONDITIONS_FILE = "conditions.yaml"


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


def run_conditions(folder):
    """Conditions of one run, as CACE wrote them beside its testbench."""
    path = folder / CONDITIONS_FILE
    if not path.is_file():
        raise EvaluateError(f"{path} is missing")
    try:
        found = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise EvaluateError(f"{path} is garbled: {error}") from None
    if not isinstance(found, dict):
        raise EvaluateError(f"{path} holds no conditions")
    return found


def parse_figures(text):
    """Figures printed as "name = number", each once."""
    figures = {}
    for line in text.splitlines():
        match = measure.FIGURE_LINE.match(line)
        if not match:
            raise EvaluateError(f"an unparsed line of sascia.measure: {line!r}")
        name = match.group(1)
        if name in figures:
            raise EvaluateError(f"sascia.measure printed {name} twice")
        try:
            figures[name] = float(match.group(2))
        except ValueError:
            raise EvaluateError(f"sascia.measure printed {name} as {match.group(2).strip()!r}") from None
    return figures


def bench_figures(bench, folder, root):
    """Figures of a run, from sascia.measure started in the project's root with the run folder and conditions
    as signoff gives them."""
    output = folder / NGSPICE_OUTPUT
    if not output.is_file():
        raise EvaluateError(f"{output} is missing")
    shutil.copyfile(output, folder / "run.log")
    conditions = run_conditions(folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=str(conditions.get("corner")),
                       SIGNOFF_PROCESS=str(conditions.get("corner")), SIGNOFF_VDD=str(conditions.get("vdd")),
                       SIGNOFF_TEMP=str(conditions.get("temperature")), SIGNOFF_SEED=str(conditions.get("seed")))
    if conditions.get("DUT_path"):
        shutil.copyfile(conditions["DUT_path"], folder / measure.CELLS_FILE)
        environment["SIGNOFF_NETLIST"] = str(folder / measure.CELLS_FILE)

    completed = subprocess.run([sys.executable, "-m", "sascia.measure", bench], cwd=root, env=environment,
                               capture_output=True, text=True)
    (folder / "post.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise EvaluateError(f"{folder}: sascia.measure {bench} exited with {completed.returncode}: "
                            f"{completed.stderr.strip()}")
    return parse_figures(completed.stdout)


def _derive(bench, folder, root):
    """bench_figures of one run into its folder, or the reason it has none."""
    try:
        result = {"figures": bench_figures(bench, folder, root)}
    except EvaluateError as error:
        result = {"error": str(error)}
    (folder / DERIVED_FILE).write_text(json.dumps(result) + "\n")


def parameter_folders(simpath, samples):
    """Every run folder of the parameter that simpath belongs to."""
    top = Path(simpath).parent if samples is None else Path(simpath).parent.parent
    pattern = "run_*" if samples is None else "run_*/run_*"
    return sorted(folder for folder in top.glob(pattern) if folder.is_dir())


def derive_all(bench, simpath, samples, root, workers):
    """Derives the figures of every run of the parameter at once, workers at a time, when the first condition
    set is evaluated. CACE calls the script once for each condition set in turn, and a bench whose
    post-processing takes a minute (sndr) would otherwise run one at a time."""
    pending = [folder for folder in parameter_folders(simpath, samples) if not (folder / DERIVED_FILE).is_file()]
    if not pending:
        return
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda folder: _derive(bench, folder, root), pending))


def derived_figures(folder):
    path = folder / DERIVED_FILE
    if not path.is_file():
        raise EvaluateError(f"{path} is missing")
    result = json.loads(path.read_text())
    if "error" in result:
        raise EvaluateError(result["error"])
    return result["figures"]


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


def postprocess(bench, rows, conditions, root, samples=None, workers=1):
    """Values of each row over the runs of one condition set, as CACE's script_variables want them. With
    samples, the runs are collated over the seed condition. root is the project's."""
    folders = run_folders(conditions.get("simpath"), samples)
    if workers > 1:
        derive_all(bench, conditions["simpath"], samples, root, workers)

    values = {row.name: [] for row in rows}
    for folder in folders:
        derived = derived_figures(folder) if workers > 1 else bench_figures(bench, folder, root)
        found = {row.name: row_value(row, derived, folder) for row in rows}
        named = run_conditions(folder)
        record = {"conditions": {key: str(named.get(key)) for key in ("corner", "temperature", "vdd", "seed")},
                  "rows": found, "derived": derived}
        (folder / FIGURES_FILE).write_text(json.dumps(record, indent=1) + "\n")
        for name, value in found.items():
            values[name].append(value)
    return values


def report(message):
    print(message, file=sys.__stderr__, flush=True)
