"""python -m sascia.datasheet write|assemble|run|report BLOCK"""

import argparse
import sys
from pathlib import Path

from sascia.datasheet import rows, sheet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sascia.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    for command, about in (("write", "write benches/BLOCK/BLOCK.yaml from the signoff configuration"),
                           ("assemble", "assemble the CACE project of BLOCK under build/cace"),
                           ("run", "run CACE on BLOCK, then write its report and figures to doc/"),
                           ("report", "write the report and figures of a finished CACE run to doc/")):
        sub = commands.add_parser(command, help=about)
        sub.add_argument("block")
        if command in ("run", "report"):
            sub.add_argument("--source", default="schematic", choices=("schematic", "layout", "pex", "rcx"))
            sub.add_argument("--jobs", type=int, default=4)
        if command == "report":
            sub.add_argument("--run", required=True, help="CACE's run folder")
            sub.add_argument("--seconds", type=float, required=True, help="wall time of the run")
            sub.add_argument("--commit", help="commit the run was made at, when it is not HEAD")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            path = Path("benches") / arguments.block / f"{arguments.block}.yaml"
            path.write_text(sheet.datasheet_text(arguments.block))
            print(f"sascia.datasheet: wrote {path}")
        elif arguments.command == "assemble":
            print(f"sascia.datasheet: assembled {sheet.assemble(arguments.block)}")
        else:
            from sascia.datasheet import report
            if arguments.command == "run":
                return report.run(arguments.block, arguments.source, arguments.jobs)
            return report.write(arguments.block, Path(arguments.run), arguments.source, arguments.seconds,
                                arguments.commit)
    except (rows.RowsError, sheet.SheetError) as error:
        print(f"sascia.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
