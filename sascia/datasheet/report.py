"""Runs CACE on a block and writes its report and figures to doc/."""

import json
import math
import os
import platform
import statistics
import subprocess
import sys
import time
from pathlib import Path

from sascia import measure
from sascia.datasheet import rows as signoff_rows, sheet

DOC = Path("doc")
FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 80
PROCESS_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
NOTES = {
    "integrator1": "The stretch row sndr_transistor is not part of this datasheet. One transistor-level loop "
                   "takes six to eight minutes, so 27 conditions would take about three core-hours, and signoff "
                   "runs it at tt. Each sndr run post-processes its behavioural loop of 16384 samples in about a "
                   "minute, four runs at a time.",
}


def run(name, source, jobs):
    """Runs CACE on the assembled project of a block, one parameter at a time so that no two xschem processes
    share a home folder, with at most jobs ngspice runs at once."""
    sheet.block(name)
    runs = Path("build/cace") / name / "runs"
    before = set(runs.glob("RUN_*")) if runs.is_dir() else set()
    command = [str(Path(sys.executable).parent / "cace"), f"{name}.yaml", "--source", source, "--jobs", str(jobs),
               "--parallel-parameters", "1", "--no-progress-bar"]
    start = time.monotonic()
    completed = subprocess.run(command, cwd=Path("benches") / name)
    seconds = time.monotonic() - start
    new = sorted(set(runs.glob("RUN_*")) - before)
    # CACE exits with 2 when a limit is missed and with 1 when a parameter has no result; the report lists both,
    # and make fails on the second
    if completed.returncode not in (0, 1, 2) or len(new) != 1:
        print(f"sascia.datasheet: CACE exited with {completed.returncode} and left {len(new)} new runs",
              file=sys.stderr)
        return 1
    status = write(name, new[0], source, seconds)
    return 1 if completed.returncode == 1 else status


def describe_run(source, seconds, runs, commit=None):
    """The run's commit (HEAD unless the run was made at another), machine, CACE, netlist and wall time."""
    dirty = ""
    if commit is None:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True).stdout.strip()
    from importlib.metadata import version
    return (f"Run of commit {commit or 'unknown'}{' with uncommitted changes' if dirty else ''} on "
            f"{platform.node()} ({os.cpu_count()} cores, {platform.machine()}), CACE {version('cace')}, "
            f"{source} netlist, {runs} ngspice runs with figures, wall time {seconds / 60:.1f} minutes.")


def collect(run_dir, parameter):
    """figures.json of every run of a parameter, in CACE's order."""
    folder = run_dir / "parameters" / parameter.name
    found = []
    for path in folder.glob("run_*/**/figures.json"):
        index = tuple(int(part[len("run_"):]) for part in path.relative_to(folder).parts[:-1])
        found.append((index, json.loads(path.read_text()), path.parent))
    if not found:
        raise sheet.SheetError(f"{folder} holds no figures")
    return [(record, path) for _, record, path in sorted(found, key=lambda entry: entry[0])]


def failure(run_dir, parameter):
    """What stopped a parameter: the first post-processing error, else the first ngspice error, else the
    first error that CACE logged for it. Post-processing errors go to the evaluation's standard error, which
    CACE does not log, so they are read back from each run's post.log."""
    folder = run_dir / "parameters" / parameter.name
    for path in sorted(folder.glob("run_*/**/derived.json")):
        found = json.loads(path.read_text())
        if "error" in found:
            return found["error"]
    for path in sorted(folder.glob("run_*/**/post.log")):
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("measure "):
                return line
    for path in sorted(folder.glob("run_*/**/ngspice_stderr.out")):
        for line in path.read_text(errors="replace").splitlines():
            if "error" in line.lower():
                return f"ngspice in {path.parent.relative_to(run_dir)}: {line.strip()}"
    log = run_dir / "error.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if "EvaluateError:" in line and f"/parameters/{parameter.name}/" in line:
                return line.split("EvaluateError:", 1)[1].strip()
    return "CACE left no figures; see its error.log"


def _format(value, row):
    return f"{value / row.scale:.4g}"


def corner_table(parameter, selected, records):
    header = ["process", "temperature (C)", "VDD (V)"] + [f"{row.name} ({row.unit})" if row.unit else row.name
                                                           for row in selected]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for record, _ in records:
        conditions = record["conditions"]
        cells = [conditions["corner"], conditions["temperature"], conditions["vdd"]]
        cells += [_format(record["rows"][row.name], row) for row in selected]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def monte_carlo_table(parameter, selected, records):
    lines = ["| process | row | runs | least | mean | sigma | greatest | mean - 3 sigma | mean + 3 sigma |",
             "|---|---|---|---|---|---|---|---|---|"]
    for process in dict.fromkeys(record["conditions"]["corner"] for record, _ in records):
        for row in selected:
            values = [record["rows"][row.name] / row.scale for record, _ in records
                      if record["conditions"]["corner"] == process]
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            cells = [process, f"{row.name} ({row.unit})", str(len(values)), f"{min(values):.4g}", f"{mean:.4g}",
                     f"{sigma:.3g}", f"{max(values):.4g}", f"{mean - 3 * sigma:.4g}", f"{mean + 3 * sigma:.4g}"]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


# what each statistic of signoff's rows puts against the limits, as its least and greatest value
STATISTICS = {
    "3sigma": "mean plus and minus 3 sigma",
    "mean": "mean",
    "sigma": "sigma",
    "sigma/mean": "sigma over mean",
}


def statistic_span(statistic, values):
    """Least and greatest value of a statistic over the runs of one process; sigma is the sample deviation."""
    if statistic not in STATISTICS:
        raise sheet.SheetError(f"no judgement for statistic {statistic!r}")
    if not values:
        raise sheet.SheetError("no runs")
    mean = statistics.fmean(values)
    if statistic == "mean":
        return mean, mean
    if len(values) < 2:
        raise sheet.SheetError("one run is too few for a sigma")
    sigma = statistics.stdev(values)
    if statistic == "3sigma":
        return mean - 3 * sigma, mean + 3 * sigma
    if statistic == "sigma":
        return sigma, sigma
    if mean == 0:
        raise sheet.SheetError("sigma over a mean of 0")
    return sigma / mean, sigma / mean


def statistic_met(row, low, high):
    return (row.minimum is None or low >= row.minimum) and (row.maximum is None or high <= row.maximum)


def statistic_results(row, records, processes):
    """Runs, span of the statistic and whether it meets the limits, for each process. Every process must have
    exactly the row's samples, each with a figure."""
    values = {process: [] for process in processes}
    for record, folder in records:
        process = record["conditions"]["corner"]
        if process not in values:
            raise sheet.SheetError(f"{folder} is a run at {process}, which is not a process of the datasheet")
        if row.name not in record["rows"]:
            raise sheet.SheetError(f"{folder} has no figure of {row.name}")
        value = record["rows"][row.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise sheet.SheetError(f"{folder} has {row.name} = {value}")
        values[process].append(value / row.scale)
    results = []
    for process, found in values.items():
        if len(found) != row.samples:
            raise sheet.SheetError(f"{row.name} has {len(found)} of {row.samples} runs at {process}")
        low, high = statistic_span(row.statistic, found)
        results.append((process, len(found), low, high, statistic_met(row, low, high)))
    return results


def limits_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    return f"at least {row.minimum:g}" if row.minimum is not None else f"at most {row.maximum:g}"


def statistic_table(row, results):
    unit = f" ({row.unit})" if row.unit else ""
    lines = [f"| process | runs | {STATISTICS.get(row.statistic, row.statistic)}{unit} | limits{unit} | result |",
             "|---|---|---|---|---|"]
    for process, runs, low, high, met in results:
        value = f"{low:.4g} to {high:.4g}" if row.statistic == "3sigma" else f"{low:.4g}"
        lines.append(f"| {process} | {runs} | {value} | {limits_text(row)} | {'met' if met else 'missed'} |")
    return lines


def statistic_rows(this, found):
    """Each Monte Carlo parameter of a block with its rows that a statistic judges."""
    for parameter in this.parameters:
        for row in sheet.parameter_rows(parameter, found):
            if row.statistic:
                yield parameter, row


def statistic_note(parameter, row):
    label = STATISTICS.get(row.statistic, row.statistic)
    return (f"CACE's Status column does not judge {row.name}. Its limits hold for the {label} of the "
            f"{row.samples} runs at each process, while CACE looks at every run on its own, so the datasheet "
            f"gives them to CACE as printed only. The {row.name} table under {parameter.name} judges the row.")


def typical(records, conditions, process):
    for record, path in records:
        named = record["conditions"]
        if (named["corner"] == process and float(named["temperature"]) == conditions.typical_temperature
                and float(named["vdd"]) == conditions.typical_supply):
            return record, path
    raise sheet.SheetError(f"no run at {process}, {conditions.typical_temperature:g} C and "
                           f"{conditions.typical_supply:g} V")


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(figure, path, caption):
    figure.text(0.01, 0.005, caption, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=FIGURE_DPI)


def bode_figure(records, conditions, path, caption):
    pyplot = _pyplot()
    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for process in conditions.processes:
        _, folder = typical(records, conditions, process)
        for load, style in (("phase2", "-"), ("phase1", "--")):
            columns = measure.read_columns(folder / f"bode_{load}.txt", ("gain_mag", "gain_phase"), "frequency")
            label = f"{process}, {'phase 2' if load == 'phase2' else 'phase 1'} load"
            gain_axes.semilogx(columns["frequency"], columns["gain_mag"], style, color=PROCESS_COLOURS[process],
                               label=label, linewidth=1)
            phase_axes.semilogx(columns["frequency"], columns["gain_phase"], style,
                                color=PROCESS_COLOURS[process], linewidth=1)
    gain_axes.axhline(0, color="grey", linewidth=0.5)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.legend(fontsize=6, ncol=2)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title(f"OTA open loop at {conditions.typical_temperature:g} C, {conditions.typical_supply:g} V",
                        fontsize=9)
    _save(figure, path, caption)
    pyplot.close(figure)


def transfer_figure(records, conditions, path, caption):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for process in conditions.processes:
        _, folder = typical(records, conditions, process)
        inputs, outputs = measure.read_sweep(folder / measure.SWEEP_FILE)
        low, high = measure.swing_edges(inputs, outputs)
        colour = PROCESS_COLOURS[process]
        axes.plot([1000 * value for value in inputs], outputs, color=colour, linewidth=1,
                  label=f"{process}, swing {high - low:.2f} Vpp")
        for edge in (low, high):
            axes.axhline(edge, color=colour, linestyle=":", linewidth=0.8)
    axes.set_xlim(-3, 3)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("differential output (V)")
    axes.set_title("OTA DC transfer, swing edges dotted (gain within 6 dB of its peak)", fontsize=9)
    axes.legend(fontsize=7)
    _save(figure, path, caption)
    pyplot.close(figure)


def histogram_figure(records_by_row, path, caption, title):
    pyplot = _pyplot()
    figure, axes_list = pyplot.subplots(1, len(records_by_row), figsize=FIGURE_SIZE, squeeze=False)
    for axes, (row, records) in zip(axes_list[0], records_by_row):
        for process in dict.fromkeys(record["conditions"]["corner"] for record, _ in records):
            values = [record["rows"][row.name] / row.scale for record, _ in records
                      if record["conditions"]["corner"] == process]
            axes.hist(values, bins=12, alpha=0.5, color=PROCESS_COLOURS[process], label=f"{process}, {len(values)} runs")
        for limit in (row.minimum, row.maximum):
            if limit is not None:
                axes.axvline(limit, color="black", linewidth=1)
        axes.set_xlabel(f"{row.name} ({row.unit})")
        axes.set_ylabel("runs")
        axes.legend(fontsize=6)
    figure.suptitle(title, fontsize=9)
    _save(figure, path, caption)
    pyplot.close(figure)


def corners_figure(panels, conditions, path, caption, title):
    """Each row against temperature, a colour for each process and a marker for each supply, limits in black."""
    pyplot = _pyplot()
    columns = 3
    lines = -(-len(panels) // columns)
    figure, axes_grid = pyplot.subplots(lines, columns, figsize=(FIGURE_SIZE[0], 2.2 * lines), squeeze=False)
    markers = dict(zip(conditions.supplies, ("v", "o", "^")))
    for axes, (row, records) in zip([axes for line in axes_grid for axes in line], panels):
        for process in conditions.processes:
            for supply, marker in markers.items():
                points = [(float(record["conditions"]["temperature"]), record["rows"][row.name] / row.scale)
                          for record, _ in records if record["conditions"]["corner"] == process
                          and float(record["conditions"]["vdd"]) == supply]
                axes.plot([x for x, _ in points], [y for _, y in points], marker, color=PROCESS_COLOURS[process],
                          markersize=4, linestyle="none", label=f"{process}, {supply:g} V")
        for limit in (row.minimum, row.maximum):
            if limit is not None:
                axes.axhline(limit, color="black", linewidth=1)
        axes.set_title(f"{row.name} ({row.unit})" if row.unit else row.name, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.set_xlabel("temperature (C)", fontsize=7)
    for axes in [axes for line in axes_grid for axes in line][len(panels):]:
        axes.axis("off")
    handles, labels = axes_grid[0][0].get_legend_handles_labels()
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.005, caption, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    figure.legend(handles, labels, fontsize=6, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 0.02))
    figure.savefig(path, dpi=FIGURE_DPI)
    pyplot.close(figure)


def startup_figure(records, conditions, path, caption):
    """Output common mode less VOCM at the end of each phase 2 from a cold start, as settle_cycles reads it."""
    pyplot = _pyplot()
    clock = measure.read_record(measure.RECORD, [("clock", "fs_hz"), ("clock", "nonoverlap_ns")])
    period, nonoverlap = 1 / clock["clock.fs_hz"], 1e-9 * clock["clock.nonoverlap_ns"]
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for process in conditions.processes:
        _, folder = typical(records, conditions, process)
        columns = measure.read_columns(folder / measure.STARTUP_FILE, ("outp", "outn", "vocm"))
        cycles = int(round(columns["time"][-1] / period))

        def at(name, instant):
            return measure.value_at(columns["time"], columns[name], instant)

        ends = [cycle * period - nonoverlap / 2 for cycle in range(1, cycles + 1)]
        errors = [1000 * ((at("outp", instant) + at("outn", instant)) / 2 - at("vocm", instant)) for instant in ends]
        axes.plot(range(1, cycles + 1), errors, "o-", color=PROCESS_COLOURS[process], markersize=3, linewidth=1,
                  label=process)
    for band in (-1000 * measure.CM_BAND_V, 1000 * measure.CM_BAND_V):
        axes.axhline(band, color="black", linewidth=1)
    axes.set_xlabel("cycle")
    axes.set_ylabel("output common mode - VOCM (mV)")
    axes.set_title(f"Cold start with the SC CMFB, read at the end of each phase 2, "
                   f"{conditions.typical_temperature:g} C, {conditions.typical_supply:g} V\n"
                   "the last cycle steps with D held high", fontsize=8)
    axes.legend(fontsize=7)
    _save(figure, path, caption)
    pyplot.close(figure)


def figures_of(name, collected, found, conditions, caption):
    """File name, title and drawing of each figure of a block's report."""
    typical_text = f"{conditions.typical_temperature:g} C, {conditions.typical_supply:g} V"
    if name == "ota":
        return [(f"{name}_bode.png", "Bode plot", lambda path: bode_figure(
                    collected["ota_ac"], conditions, path, caption)),
                (f"{name}_dc.png", "DC transfer", lambda path: transfer_figure(
                    collected["ota_dc"], conditions, path, caption)),
                (f"{name}_mc.png", "Monte Carlo histograms", lambda path: histogram_figure(
                    [(found["ugf_mc"], collected["ota_ac_mc"]), (found["gain_mc"], collected["ota_ac_mc"])],
                    path, caption, f"OTA under mismatch, {typical_text}"))]
    panels = [(found[row], collected[parameter]) for parameter, row in (
        ("supply", "i_total"), ("startup", "cm_error"), ("startup", "step_error"), ("ktc", "ktc_ratio"),
        ("ktc", "ktc_budget"), ("sndr", "sndr"))]
    return [(f"{name}_corners.png", "Figures over the conditions", lambda path: corners_figure(
                panels, conditions, path, caption, f"{name} over process, temperature and supply")),
            (f"{name}_startup.png", "Cold start", lambda path: startup_figure(
                collected["startup"], conditions, path, caption)),
            (f"{name}_mc.png", "Monte Carlo histogram", lambda path: histogram_figure(
                [(found["i_total_mc"], collected["supply_mc"])], path, caption,
                f"{name} supply current under mismatch, {typical_text}"))]


def write(name, run_dir, source, seconds, commit=None):
    """The report and figures of one CACE run of a block."""
    this = sheet.block(name)
    found = signoff_rows.rows()
    conditions = signoff_rows.conditions()
    summary = run_dir / "summary.md"
    if not summary.is_file():
        raise sheet.SheetError(f"{summary} is missing")

    collected, missing = {}, {}
    for parameter in this.parameters:
        samples = sheet.parameter_rows(parameter, found)[0].samples
        expected = len(conditions.processes) * (samples if parameter.monte_carlo else
                                                len(conditions.temperatures) * len(conditions.supplies))
        try:
            records = collect(run_dir, parameter)
        except sheet.SheetError:
            records = []
        if len(records) == expected:
            collected[parameter.name] = records
        else:
            missing[parameter.name] = f"{failure(run_dir, parameter)} ({len(records)} of {expected} runs " \
                                      "had figures)"
    runs = sum(len(records) for records in collected.values())
    described = describe_run(source, seconds, runs, commit)
    suffix = "" if source == "schematic" else f"_{source}"
    caption = f"{name}, {source} netlist, {run_dir.name}"

    lines = [f"<!-- generated by python -m sascia.datasheet from a CACE run; make cace writes it -->",
             f"# CACE datasheet of {name}, {source} netlist", "", described, "",
             *([NOTES[name], ""] if name in NOTES else []),
             "CACE's own summary of the run follows. Every value is the least, median or greatest over all the "
             "runs of a parameter.", ""]
    lines += [line for line in summary.read_text().splitlines() if not line.startswith("# CACE Summary")]
    judged = list(statistic_rows(this, found))
    for parameter, row in judged:
        lines += ["", statistic_note(parameter, row)]

    status = 0
    for parameter in this.parameters:
        selected = sheet.parameter_rows(parameter, found)
        lines += ["", f"## {parameter.name}: {parameter.display}", ""]
        if parameter.name in missing:
            root = str(Path("build/cace") / name)
            reason = missing[parameter.name].replace(str(Path(root).resolve()) + "/", "")
            lines += [f"No figures. The run stopped with: {reason}"]
        else:
            records = collected[parameter.name]
            if parameter.monte_carlo:
                lines += [f"{selected[0].samples} runs with seeds 1 to {selected[0].samples} at each process, "
                          f"{conditions.typical_temperature:g} C and {conditions.typical_supply:g} V.", ""]
                lines += monte_carlo_table(parameter, selected, records)
            else:
                lines += corner_table(parameter, selected, records)

        for row in [row for other, row in judged if other is parameter]:
            lines += ["", f"### {row.name}, {STATISTICS.get(row.statistic, row.statistic)}", ""]
            try:
                if parameter.name in missing:
                    raise sheet.SheetError(f"{parameter.name} has no figures")
                lines += statistic_table(row, statistic_results(row, collected[parameter.name],
                                                                conditions.processes))
            except sheet.SheetError as error:
                lines += [f"Not judged, because {error}."]
                status = 1

    figures = figures_of(name, collected, found, conditions, caption) if source == "schematic" and not missing else []
    if figures:
        lines += ["", "## Figures", ""]
        for file_name, title, draw in figures:
            draw(DOC / file_name)
            lines += [f"![{title}]({file_name})", ""]

    path = DOC / f"{name}_cace{suffix}.md"
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"sascia.datasheet: wrote {path}; {described}")
    if status:
        print(f"sascia.datasheet: a row of {name} that a statistic judges was left unjudged", file=sys.stderr)
    return status
