"""Guard-ring rule: every box that the layout generator records must lie inside a closed, contacted tap ring.

The tap of the box's type is merged flat from the GDS (n-tap is tap under nsdm inside the n-well, p-tap is tap under
psdm outside it). A box passes when it lies in a hole of one merged polygon without touching it, and when no point of
that polygon is farther than CONTACT_REACH from a licon under li1, so a ring drawn without contacts fails as well.
Run as python -m sascia.guard GDS BOXFILE [CELL].
"""

import json
import math
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS layers (layer, datatype), as in the kit's klayout/tech/sky130A.lyp
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)
LICON = (66, 44)
LI1 = (67, 20)

TAP_TYPES = ("ntap", "ptap")

# No point of the ring may be farther than this from a contact, in x or in y. It lets a wire cross the ring
# through a short break in the contact row, but not a side without contacts.
CONTACT_REACH = 1.0


class GuardError(ValueError):
    pass


# box file

def _coordinates(name, value):
    if not isinstance(value, list) or len(value) != 4:
        raise GuardError(f"box {name}: box_um is {value!r}, not [x0, y0, x1, y1]")
    for number in value:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise GuardError(f"box {name}: box_um holds {number!r}, not a coordinate in um")
    x0, y0, x1, y1 = value
    if not (x0 < x1 and y0 < y1):
        raise GuardError(f"box {name}: box_um {value} is empty or upside down")
    return value


def load_boxes(path):
    """The cell name and boxes of a box file; anything missing or garbled raises GuardError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GuardError(f"cannot read the box file {path}: {error.strerror}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise GuardError(f"the box file {path} is not JSON: {error}") from None

    if not isinstance(record, dict):
        raise GuardError(f"the box file {path} holds no table")
    cell = record.get("cell")
    if not isinstance(cell, str) or not cell:
        raise GuardError(f"the box file {path} names no cell")
    entries = record.get("boxes")
    if not isinstance(entries, list) or not entries:
        raise GuardError(f"the box file {path} has no box")

    boxes = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise GuardError(f"box entry {entry!r} in {path} has no name")
        name = entry["name"]
        if entry.get("tap") not in TAP_TYPES:
            raise GuardError(f"box {name}: unknown tap type {entry.get('tap')!r}, not ntap or ptap")
        if not isinstance(entry.get("net"), str) or not entry["net"]:
            raise GuardError(f"box {name}: no net")
        boxes.append({"name": name, "tap": entry["tap"], "net": entry["net"],
                      "box_um": _coordinates(name, entry.get("box_um"))})
    names = [box["name"] for box in boxes]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise GuardError(f"the box file {path} repeats {', '.join(repeated)}")
    return cell, boxes


# layout

def load_cell(gds, name):
    if not Path(gds).is_file():
        raise GuardError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GuardError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise GuardError(f"no cell {name} in {gds}")
    return layout, cell


def _layer(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _dbu(layout, name, value):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise GuardError(f"box {name}: {value} um is off the database grid of {layout.dbu} um")
    return round(steps)


class Rings:
    """The merged tap of each type in one cell, with its contacts."""

    def __init__(self, layout, cell):
        self.layout = layout
        taps = _layer(layout, cell, TAP)
        nwell = _layer(layout, cell, NWELL)
        # Corners that only touch are kept apart, so that a ring closed at a single point is open.
        self.taps = {"ntap": (taps & _layer(layout, cell, NSDM) & nwell).merged(True, 0),
                     "ptap": ((taps & _layer(layout, cell, PSDM)) - nwell).merged(True, 0)}
        self.contacts = _layer(layout, cell, LICON) & _layer(layout, cell, LI1)

    def enclosing(self, tap, box):
        """The merged polygon that has the box in one of its holes, or None."""
        clear = db.Region(box.enlarged(1, 1))
        for polygon in self.taps[tap].each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (clear - inside).is_empty():
                    return polygon
        return None

    def bare(self, polygon):
        """The part of the ring that no contact reaches."""
        ring = db.Region(polygon)
        reach = round(CONTACT_REACH / self.layout.dbu)
        return ring - (self.contacts & ring).sized(reach)

    def judge(self, cell_name, box):
        name, tap = box["name"], box["tap"]
        x0, y0, x1, y1 = (_dbu(self.layout, name, value) for value in box["box_um"])
        where = f"{cell_name}/{name}"
        ring = self.enclosing(tap, db.Box(x0, y0, x1, y1))
        if ring is None:
            return False, f"FAIL guard ring {where}: no closed {tap} ring around the box"
        bare = self.bare(ring)
        if not bare.is_empty():
            span = bare.bbox().to_dtype(self.layout.dbu)
            return False, (f"FAIL guard ring {where}: {tap} ring has stretches farther than {CONTACT_REACH} um "
                           f"from a contact, within ({span.left:.3f}, {span.bottom:.3f}) to "
                           f"({span.right:.3f}, {span.top:.3f}) um")
        return True, f"PASS guard ring {where}: closed {tap} ring, contacted along its length"


def check(gds, box_file, cell_name=None):
    """One (passed, line) per box; a box file, GDS or cell that can't be read raises GuardError."""
    named, boxes = load_boxes(box_file)
    if cell_name is not None and cell_name != named:
        raise GuardError(f"the box file {box_file} is for cell {named}, not {cell_name}")
    layout, cell = load_cell(gds, named)
    rings = Rings(layout, cell)
    return [rings.judge(named, box) for box in boxes]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (2, 3):
        print("FAIL guard ring: usage is python -m sascia.guard GDS BOXFILE [CELL]")
        return 2
    try:
        results = check(*args)
    except GuardError as error:
        print(f"FAIL guard ring: {error}")
        return 1
    except Exception as error:
        print(f"FAIL guard ring: the check of {args[1]} crashed: {error!r}")
        return 1
    for _, line in results:
        print(line)
    return 0 if all(passed for passed, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
