"""Command line: python -m sascia size SYSTEM_FILE"""

import argparse
import json
import sys
from pathlib import Path

from sascia import integrator, layout, loop, ota, schematic, system
from sascia.gmid import TableError
from sascia.layout import LayoutError
from sascia.noise import SizingError
from sascia.schematic import SchematicError
from sascia.system import SystemFileError


def size(system_file, build):
    """Sizes the blocks and renders every view before writing any file, so an error leaves the build as it was."""
    spec = system.load(system_file)
    ota_sizing = ota.size(spec)
    record = ota.record(ota_sizing)
    loop_record = loop.scale(spec)
    integrator_sizing = integrator.size(spec, ota_sizing, loop_record["integrator2"]["supply_ua"])
    integrator_record = integrator.record(integrator_sizing, record, spec)

    views = {}
    views.update(schematic.render_ota(record))
    views.update(schematic.render_benches(record))
    views.update(schematic.render_integrator1(integrator_record, views["blocks/symbols/ota.sym"]))
    views.update(schematic.render_integrator_benches(integrator_record, spec))
    views.update(schematic.render_sndr(integrator_record, record, spec))
    views.update(schematic.render_ktc_bench(integrator_record, spec))
    layout_views, guard = layout.render_ota(record)
    views.update(layout_views)
    integrator_views, integrator_guard = layout.render_integrator1(integrator_record, record)
    views.update(integrator_views)

    outputs = {
        build / "sascia" / "ota.json": json.dumps(record, indent=1) + "\n",
        build / "sascia" / "ota.guard.json": json.dumps(guard, indent=1) + "\n",
        build / "sascia" / "integrator.json": json.dumps(integrator_record, indent=1) + "\n",
        build / "sascia" / "integrator1.guard.json": json.dumps(integrator_guard, indent=1) + "\n",
        build / "sascia" / loop.RECORD_NAME: json.dumps(loop_record, indent=1) + "\n",
    }
    for name, text in views.items():
        outputs[build / "views" / name] = text

    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sascia")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size the blocks of a system file and write their views")
    sizing.add_argument("system_file")
    sizing.add_argument("--build", default="build", help="build folder (default build)")
    args = parser.parse_args(argv)

    try:
        record = size(Path(args.system_file), Path(args.build))
    except (SystemFileError, SizingError, TableError, LayoutError, SchematicError, loop.LoopStudyError) as error:
        print(f"sascia: {error}", file=sys.stderr)
        return 2
    load = record["load"]
    print(f"sascia: Cs {load['cs_units']} units, Ci {load['ci_units']} units, "
          f"tail {record['bias']['tail_units']} x {record['bias']['iref_ua']:g} uA, "
          f"GBW {record['gbw']['predicted_mhz']:.2f} MHz predicted at {record['pair']['sizing_corner']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
