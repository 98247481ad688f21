"""Command line: python -m sascia.crossings corners CONFIG
                python -m sascia.crossings table CONFIG LOG RUN OUT --benches BENCH...

Writes the tables of the corner crossings study from the figures that `signoff sim` printed in `make crossings`.
The rows of the configuration and its included files judge every figure that has a row, at each corner, and for
each row the corner of least margin is picked among the crossings (the corners of the configuration itself) and
among the included, locked corners.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

RUN_KEYS = ("commit", "date", "machine", "jobs", "seconds")

PASSIVES = {"low": "low-value", "high": "high-value"}


class StudyError(Exception):
    pass


def _load(path, root, seen):
    if path in seen:
        raise StudyError(f"{path} includes itself")
    try:
        text = (root / path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} is not TOML: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for included in includes:
        more_corners, more_rows = _load(included, root, seen | {path})
        corners += more_corners
        rows += more_rows
    own = [dict(corner, own=not seen) for corner in data.get("corner", [])]
    return own + corners, rows + data.get("spec", [])


def configuration(path, root="."):
    """Corners (crossings first, each with own=True) and rows of a signoff configuration with its includes."""
    corners, rows = _load(str(path), Path(root), frozenset())
    if not any(corner["own"] for corner in corners):
        raise StudyError(f"{path} sets no corner of its own")
    names = [corner["name"] for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StudyError(f"corners set twice: {', '.join(repeated)}")
    return corners, rows


def figures(text, benches):
    """Figures of each run, keyed by (bench, corner), from the lines 'BENCH CORNER: name=value, ...'."""
    runs = {}
    closed = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Not a sign-off."):
            closed = True
            continue
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or not words or words[0] not in benches:
            continue
        if len(words) != 2:
            raise StudyError(f"line {number} is not one bench at one corner: {line!r}")
        values = {}
        for item in rest.split(", "):
            name, equals, value = item.strip().partition("=")
            try:
                if not equals or not name.isidentifier():
                    raise ValueError
                values[name] = float(value)
            except ValueError:
                raise StudyError(f"line {number} has a garbled figure {item!r}") from None
        key = tuple(words)
        if key in runs:
            raise StudyError(f"line {number} repeats the run of {key[0]} at {key[1]}")
        runs[key] = values
        closed = False
    if not runs:
        raise StudyError("the log holds no figures of " + ", ".join(benches))
    if not closed:
        raise StudyError("the log stops before signoff's closing line 'Not a sign-off.'")
    return runs


def run_record(text):
    record = {}
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if equals:
            record[key.strip()] = value.strip()
    missing = [key for key in RUN_KEYS if not record.get(key)]
    if missing:
        raise StudyError("the run record lacks " + ", ".join(missing))
    try:
        record["seconds"] = int(record["seconds"])
        record["jobs"] = int(record["jobs"])
    except ValueError:
        raise StudyError("the run record's seconds and jobs must be whole numbers") from None
    return record


def judged(row, corner, benches):
    """Whether a row judges its figure at this corner in this study."""
    bench = row["figure"].split(".")[0]
    if bench not in benches or row.get("stretch") or row.get("samples") or row.get("at"):
        return False
    return corner in row.get("corners", [corner])


def margin(value, row):
    """Distance inside the nearer limit, negative past it; nan counts as past every limit."""
    if math.isnan(value):
        return -math.inf
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(values, row):
    """The (corner, value) of least margin; the first one given wins a tie."""
    return min(values, key=lambda item: margin(item[1], row))


def worse(crossing, locked, row):
    """Whether the worst crossing has less margin than the worst locked corner."""
    if crossing is None or locked is None:
        return False
    return margin(crossing[1], row) < margin(locked[1], row)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return f"{value:.5g}"


class Study:
    def __init__(self, corners, rows, runs, benches):
        self.corners = corners
        self.benches = list(benches)
        self.runs = runs
        names = {corner["name"] for corner in corners}
        stray = sorted({corner for _, corner in runs if corner not in names})
        if stray:
            raise StudyError("the log holds corners that the configuration does not set: " + ", ".join(stray))
        self.rows = [row for row in rows if any(judged(row, corner["name"], benches) for corner in corners)]
        self.left_out = [row for row in rows if row not in self.rows]
        self.absent = [(bench, corner["name"]) for bench in self.benches for corner in corners
                       if (bench, corner["name"]) not in runs]
        self.names = {bench: [] for bench in self.benches}
        for bench in self.benches:
            for corner in corners:
                for name in runs.get((bench, corner["name"]), {}):
                    if name not in self.names[bench]:
                        self.names[bench].append(name)
        self.holes = [(f"{bench}.{name}", corner) for (bench, corner), values in runs.items()
                      for name in self.names[bench] if name not in values]

    def value(self, figure, corner):
        bench, name = figure.split(".", 1)
        return self.runs.get((bench, corner), {}).get(name)

    def misses(self, figure, corner):
        """Rows that the figure misses at this corner, or that have no value to judge."""
        result = []
        for row in self.rows:
            if row["figure"] == figure and judged(row, corner, self.benches):
                value = self.value(figure, corner)
                if value is None or margin(value, row) < 0:
                    result.append(row)
        return result

    def summary(self, row):
        """Worst crossing, worst locked corner and the row's status over every corner."""
        picked = {}
        for own in (True, False):
            values = [(corner["name"], self.value(row["figure"], corner["name"])) for corner in self.corners
                      if corner["own"] == own and judged(row, corner["name"], self.benches)]
            present = [item for item in values if item[1] is not None]
            picked[own] = worst(present, row) if present else None
        status = "missed" if any(row in self.misses(row["figure"], corner["name"]) for corner in self.corners
                                 ) else "met"
        return picked[True], picked[False], status

    def failed(self):
        if self.absent or self.holes:
            return True
        return any(self.summary(row)[2] == "missed" for row in self.rows)


def _list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def _picked(item):
    return "none" if item is None else f"{number(item[1])} at {item[0]}"


def render(study, record):
    corners = study.corners
    crossings = sum(corner["own"] for corner in corners)
    minutes, seconds = divmod(record["seconds"], 60)
    lines = [
        ".. Generated by python -m sascia.crossings from the figures that make crossings printed. Do not edit.",
        "",
        f"The tables come from ``make crossings`` at commit {record['commit']} on {record['date']}, on "
        f"{record['machine']}. It took {minutes} min {seconds} s of wall time for {len(study.runs)} runs "
        f"({len(study.benches)} benches at {crossings} crossings and {len(corners) - crossings} locked corners, "
        f"at most {record['jobs']} at a time).",
        "",
    ]
    if study.absent:
        lines += ["These runs printed no figures: "
                  + ", ".join(f"{bench} at {corner}" for bench, corner in study.absent) + ".", ""]
    if study.holes:
        lines += ["These figures are missing where other corners printed them: "
                  + ", ".join(f"{figure} at {corner}" for figure, corner in study.holes) + ".", ""]

    body = []
    for corner in corners:
        passives = PASSIVES.get(corner.get("cap"), "nominal")
        body.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}", passives,
                     "crossing" if corner["own"] else "locked"])
    lines += _list_table("Corners", ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives", "Set"], body)

    body = []
    for row in study.rows:
        crossing, locked, status = study.summary(row)
        body.append([row["name"], f"``{row['figure']}``", f"{limit_text(row)} {row.get('unit', '')}".strip(),
                     _picked(crossing), _picked(locked), "yes" if worse(crossing, locked, row) else "no", status])
    lines += _list_table("Rows at every corner", ["Row", "Figure", "Limit", "Worst crossing", "Worst locked corner",
                                                  "Crossing worse", "Status"], body)
    if study.left_out:
        lines += ["Rows not judged in this study (their bench is not run, or they are stretch or mismatch rows): "
                  + ", ".join(row["name"] for row in study.left_out) + ".", ""]

    for bench in study.benches:
        names = study.names[bench]
        body = []
        for corner in corners:
            cells = [corner["name"]]
            for name in names:
                figure = f"{bench}.{name}"
                value = study.value(figure, corner["name"])
                cell = "none" if value is None else number(value)
                if study.misses(figure, corner["name"]):
                    cell += " (miss)"
                cells.append(cell)
            body.append(cells)
        lines += _list_table(f"Figures of {bench}", ["Corner"] + names, body)
    return "\n".join(lines).rstrip() + "\n"


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read the {what} {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sascia.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    corners_command = commands.add_parser("corners")
    corners_command.add_argument("config")
    table_command = commands.add_parser("table")
    table_command.add_argument("config")
    table_command.add_argument("log")
    table_command.add_argument("run")
    table_command.add_argument("out")
    table_command.add_argument("--benches", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        corners, rows = configuration(args.config)
        if args.command == "corners":
            print(",".join(corner["name"] for corner in corners))
            return 0
        runs = figures(_read(args.log, "log"), args.benches)
        record = run_record(_read(args.run, "run record"))
        study = Study(corners, rows, runs, args.benches)
        text = render(study, record)
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    return 1 if study.failed() else 0


if __name__ == "__main__":
    sys.exit(main())
