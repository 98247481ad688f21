"""Placement, wiring and connectivity of the drawn xschem schematics of every cell.

A cell is drawn either through frames (a mirror or rotation and an offset, so that one side of a differential
circuit is drawn once and mirrored) on a Drawing, or straight on the grid with the kit's fets and their
footprints on a Sheet. Both keep the record's net of every pin, and connect() works out what xschem will join, so
that a short, an open, a dangling or overlapping wire or a label standing in for a short wire is refused before
any file is written.
"""

import math
from dataclasses import dataclass

from sascia.schematic.common import NFET_PINS, PFET_PINS, SYMBOLS, SchematicError

# xschem flips x first and then turns by rot quarter turns: rot 1 takes (x, y) to (-y, x), y pointing down
ORIENTATIONS = {}
for _rot in range(4):
    for _flip in range(2):
        _matrix = ((-1, 0), (0, 1)) if _flip else ((1, 0), (0, 1))
        for _ in range(_rot):
            _matrix = ((-_matrix[1][0], -_matrix[1][1]), (_matrix[0][0], _matrix[0][1]))
        ORIENTATIONS[(_rot, _flip)] = _matrix
MATRICES = {matrix: key for key, matrix in ORIENTATIONS.items()}

IDENTITY = ((1, 0), (0, 1))
MIRROR_Y = ((1, 0), (0, -1))
TRANSPOSE = ((0, 1), (1, 0))
MIRROR_X = ((-1, 0), (0, 1))

# pin offsets of the symbols placed through frames
PINS = {
    "sky130_fd_pr/nfet3_g5v0d10v5.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30)},
    "sky130_fd_pr/pfet3_g5v0d10v5.sym": {"s": (20, -30), "g": (-20, 0), "d": (20, 30)},
    "sky130_fd_pr/cap_mim_m3_1.sym": {"c0": (0, -30), "c1": (0, 30)},
}

# label symbols, each with the direction its text runs from the pin when placed unturned
LABELS = {"lab_pin.sym": (-1, 0), "lab_wire.sym": (-1, 0), "ipin.sym": (-1, 0), "opin.sym": (1, 0),
          "iopin.sym": (1, 0)}

PORT_SYMBOLS = {"ipin": "ipin.sym", "opin": "opin.sym", "iopin": "iopin.sym"}

# footprint of a kit fet with its texts, gate to the left, less the name that grows to the left of x = 5
FET_BOX = (-25, -35, 120, 35)

# width of one character of text per unit of text size, upper case with some margin
CHARACTER = 40

# xschem counts the pins' hidden voltage text down to 16 below the pin
HIDDEN_TEXT = 16


def product(first, second):
    return tuple(tuple(sum(first[row][k] * second[k][column] for k in range(2)) for column in range(2))
                 for row in range(2))


def turn(matrix, point):
    return (matrix[0][0] * point[0] + matrix[0][1] * point[1], matrix[1][0] * point[0] + matrix[1][1] * point[1])


class Frame:
    def __init__(self, matrix=IDENTITY, offset=(0, 0)):
        self.matrix = matrix
        self.offset = offset

    def point(self, local):
        x, y = turn(self.matrix, local)
        return (x + self.offset[0], y + self.offset[1])

    def inner(self, matrix=IDENTITY, offset=(0, 0)):
        """The frame of a part placed at offset with matrix inside this one."""
        return Frame(product(self.matrix, matrix), self.point(offset))


class Drawing:
    """Symbols, wires and labels placed through frames, turned and flipped as xschem does."""

    def __init__(self):
        self.instances = []
        self.wires = []
        self.labels = []
        self.texts = []
        self.pins = []

    def place(self, frame, symbol, name, at, orientation, nets, attributes, pins=None):
        """Places a symbol at local point at with local (rot, flip); nets maps each pin to its record net."""
        table = pins if pins is not None else PINS[symbol]
        missing = set(table) - set(nets)
        if missing:
            raise SchematicError(f"{name}: no net for pin {' '.join(sorted(missing))}")
        matrix = product(frame.matrix, ORIENTATIONS[orientation])
        x, y = frame.point(at)
        self.instances.append({"symbol": symbol, "name": name, "x": x, "y": y,
                               "rot": MATRICES[matrix][0], "flip": MATRICES[matrix][1], "attributes": attributes})
        placed = {}
        for pin, offset in table.items():
            point = (x + turn(matrix, offset)[0], y + turn(matrix, offset)[1])
            self.pins.append({"point": point, "net": nets[pin], "owner": f"{pin.upper()} of {name}"})
            placed[pin] = point
        return placed

    def wire(self, frame, *points):
        """A wire through local points, each step horizontal or vertical."""
        self.route(*[frame.point(point) for point in points])

    def route(self, *points):
        """A wire through points of the page, whose net the pins it joins decide."""
        for start, end in zip(points, points[1:]):
            if start != end:
                self.wires.append((start, end, None))

    def label(self, frame, symbol, net, at, direction, kind="label"):
        """A label whose text runs along local direction from local point at."""
        self.tag(frame.point(at), net, turn(frame.matrix, direction), symbol, kind)

    def tag(self, point, net, direction, symbol="lab_pin.sym", kind="label"):
        """A label at a point of the page whose text runs along direction."""
        natural = LABELS[symbol]
        rot, flip = next(key for key, matrix in ORIENTATIONS.items()
                         if turn(matrix, natural) == direction and (key[1] == 0 or key[0] == 0))
        self.labels.append({"symbol": symbol, "net": net, "x": point[0], "y": point[1], "rot": rot, "flip": flip,
                            "kind": kind})
        self.pins.append({"point": point, "net": net, "owner": f"label {net}", "label": True})

    def text(self, frame, text, at, size=0.3, right_aligned=False):
        x, y = frame.point(at)
        self.texts.append({"text": text, "x": x, "y": y, "size": size, "flip": int(right_aligned)})


@dataclass(frozen=True)
class Fet:
    """A kit fet on the grid, unturned, flipped or not."""

    device: dict
    x: int
    y: int
    flip: int

    @property
    def name(self):
        return self.device["name"]

    @property
    def symbol(self):
        return SYMBOLS[self.device["model"]][0]

    @property
    def model(self):
        return SYMBOLS[self.device["model"]][1]

    def pin(self, terminal):
        dx, dy = (PFET_PINS if "pfet" in self.model else NFET_PINS)[terminal]
        return (self.x - dx if self.flip else self.x + dx, self.y + dy)

    def box(self):
        left, top, right, bottom = FET_BOX
        left = min(left, 5 - len(self.name) * 0.2 * CHARACTER)
        return _placed((left, top, right, bottom), self.x, self.y, self.flip)


@dataclass(frozen=True)
class Mark:
    """A port, a net label (lab_pin) or a node name (lab_wire) at one point of the grid."""

    kind: str
    net: str
    x: int
    y: int
    flip: int

    @property
    def symbol(self):
        return PORT_SYMBOLS.get(self.kind, f"{self.kind}.sym")

    def box(self):
        width = len(self.net) * CHARACTER
        if self.kind == "lab_pin":
            local = (-7.5 - width * 0.33, -8.1, 2, HIDDEN_TEXT)
        elif self.kind == "lab_wire":
            local = (-2.5 - width * 0.27, -17.2, 2, HIDDEN_TEXT)
        elif self.kind == "ipin":
            local = (-18.75 - width * 0.33, -8.8, 2, HIDDEN_TEXT)
        else:
            local = (-2, -9.4, 20 + width * 0.33, HIDDEN_TEXT)
        return _placed(local, self.x, self.y, self.flip)


def _placed(box, x, y, flip):
    left, top, right, bottom = box
    if flip:
        left, right = -right, -left
    return (x + left, y + top, x + right, y + bottom)


class Sheet:
    """Kit fets, ports and labels on the grid, with wires that state their net."""

    def __init__(self):
        self.fets = []
        self.wires = []
        self.marks = []

    def fet(self, device, x, y, flip=0):
        fet = Fet(device, x, y, flip)
        self.fets.append(fet)
        return fet

    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            if start != end:
                self.wires.append((start, end, net))

    def mark(self, kind, net, x, y, flip=0):
        self.marks.append(Mark(kind, net, x, y, flip))

    @property
    def ports(self):
        return [mark for mark in self.marks if mark.kind in PORT_SYMBOLS]

    @property
    def labels(self):
        return [mark for mark in self.marks if mark.kind not in PORT_SYMBOLS]

    @property
    def pins(self):
        result = [{"point": fet.pin(terminal), "net": fet.device[terminal],
                   "owner": f"{terminal.upper()} of {fet.name}"} for fet in self.fets for terminal in "dgsb"]
        result += [{"point": (mark.x, mark.y), "net": mark.net, "owner": f"{mark.kind} {mark.net}", "label": True}
                   for mark in self.marks]
        return result


def overlaps(sheet):
    """Pairs of placed symbols whose footprints overlap."""
    boxes = [(fet.name, fet.box()) for fet in sheet.fets]
    boxes += [(f"{mark.kind} {mark.net} at {mark.x} {mark.y}", mark.box()) for mark in sheet.marks]
    result = []
    for index, (name, box) in enumerate(boxes):
        for other, other_box in boxes[index + 1:]:
            if (box[0] < other_box[2] and other_box[0] < box[2]
                    and box[1] < other_box[3] and other_box[1] < box[3]):
                result.append((name, other))
    return result


# connectivity, by xschem's rule: a pin, label or wire end joins every wire it touches, also in the middle of that
# wire, and two wires that only cross stay apart

def _inside(point, start, end):
    """Whether point lies on the segment strictly between its ends."""
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if point in (start, end):
        return False
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


def _crossing(first, second):
    """The point where a horizontal and a vertical segment cross inside both, or None."""
    for (a1, a2, _), (b1, b2, _) in ((first, second), (second, first)):
        if a1[1] == a2[1] and b1[0] == b2[0]:
            point = (b1[0], a1[1])
            if _inside(point, a1, a2) and _inside(point, b1, b2):
                return point
    return None


def _overlapping(first, second):
    """Two collinear wires sharing more than a point."""
    (a1, a2), (b1, b2) = first, second
    if a1[0] == a2[0] == b1[0] == b2[0]:
        low, high = max(min(a1[1], a2[1]), min(b1[1], b2[1])), min(max(a1[1], a2[1]), max(b1[1], b2[1]))
        return high > low
    if a1[1] == a2[1] == b1[1] == b2[1]:
        low, high = max(min(a1[0], a2[0]), min(b1[0], b2[0])), min(max(a1[0], a2[0]), max(b1[0], b2[0]))
        return high > low
    return False


def _wire_name(start, end, net):
    return f"the wire {start} to {end}" if net is None else f"the wire of {net} from {start} to {end}"


def islands(drawing):
    """Cuts the wires at every joint and groups the pins and pieces of wire that xschem joins.

    The drawing gives pins (point, record net, owner and whether it is a label) and wires (start, end and the net
    the writer meant, or None to leave it to the pins). Wires of one stated net that cross are cut there into a
    junction. Returns the pieces as (start, end, net) in the order of the wires, and the islands of each net.
    Raises SchematicError for a slanted or overlapping wire, two nets at one point or on one wire, a pin that
    nothing reaches and a wire that joins no pin.
    """
    pins, wires = drawing.pins, drawing.wires
    for start, end, net in wires:
        if start[0] != end[0] and start[1] != end[1]:
            raise SchematicError(f"{_wire_name(start, end, net)} is not horizontal or vertical")

    claims = {}
    for start, end, net in wires:
        for point in (start, end):
            claims.setdefault(point, set()).update({net} - {None})
    for pin in pins:
        claims.setdefault(pin["point"], set()).add(pin["net"])
    for index, first in enumerate(wires):
        for second in wires[index + 1:]:
            if first[2] is not None and first[2] == second[2]:
                point = _crossing(first, second)
                if point:
                    claims.setdefault(point, set()).add(first[2])
    for point, nets in claims.items():
        if len(nets) > 1:
            raise SchematicError(f"nets {' and '.join(sorted(nets))} meet at {point}")

    cut = []
    for start, end, net in wires:
        inside = sorted((point for point in claims if _inside(point, start, end)),
                        key=lambda point: abs(point[0] - start[0]) + abs(point[1] - start[1]))
        for point in inside:
            if net is not None and claims[point] - {net}:
                raise SchematicError(f"{_wire_name(start, end, net)} touches {next(iter(claims[point]))} at {point}")
        stops = [start, *inside, end]
        cut.extend(zip(stops, stops[1:]))
    for index, piece in enumerate(cut):
        for other in cut[:index]:
            if _overlapping(piece, other):
                raise SchematicError(f"wires {piece[0]}-{piece[1]} and {other[0]}-{other[1]} overlap")

    reached = {point for piece in cut for point in piece} | {pin["point"] for pin in pins if pin.get("label")}
    for pin in pins:
        if not pin.get("label") and pin["point"] not in reached:
            raise SchematicError(f"nothing reaches pin {pin['owner']} ({pin['net']}) at {pin['point']}")

    parent = {}

    def root(point):
        while parent.setdefault(point, point) != point:
            parent[point] = parent[parent[point]]
            point = parent[point]
        return point

    for start, end in cut:
        parent[root(start)] = root(end)
    groups = {}
    for pin in pins:
        groups.setdefault(root(pin["point"]), {"pins": [], "wires": []})["pins"].append(pin)
    for piece in cut:
        groups.setdefault(root(piece[0]), {"pins": [], "wires": []})["wires"].append(piece)

    by_net = {}
    for island in groups.values():
        nets = {pin["net"] for pin in island["pins"]}
        if not nets:
            raise SchematicError(f"a wire at {island['wires'][0][0]} joins no pin")
        if len(nets) > 1:
            owners = ", ".join(sorted(f"{pin['owner']} ({pin['net']})" for pin in island["pins"]))
            raise SchematicError(f"the drawing joins {' and '.join(sorted(nets))}: {owners}")
        island["net"] = nets.pop()
        by_net.setdefault(island["net"], []).append(island)
    nets = {root(piece[0]): groups[root(piece[0])]["net"] for piece in cut}
    return [(start, end, nets[root(start)]) for start, end in cut], by_net


def island_distance(first, second):
    """Least distance between two islands, over their pins and wires."""

    def boxes(island):
        for pin in island["pins"]:
            yield (pin["point"][0], pin["point"][1], pin["point"][0], pin["point"][1])
        for (x1, y1), (x2, y2) in island["wires"]:
            yield (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    best = math.inf
    for a in boxes(first):
        for b in boxes(second):
            dx = max(0, a[0] - b[2], b[0] - a[2])
            dy = max(0, a[1] - b[3], b[1] - a[3])
            best = min(best, math.hypot(dx, dy))
    return best


def _place(island):
    pin = island["pins"][0]
    return f"{pin['owner']} {pin['point']}"


def check_labels(by_net, labelled_nets, clearance):
    """Holds the label rule: a net drawn in pieces belongs to labelled_nets (ports, gate drives, supplies or bias),
    each of its pieces carries a label of it, and every two pieces lie at least clearance apart, so no label
    stands in for a short wire. Every other net is one island of wires."""
    for net, parts in by_net.items():
        if len(parts) == 1:
            continue
        if net not in labelled_nets:
            raise SchematicError(f"net {net} is drawn in {len(parts)} pieces; an inner net is joined by wires only")
        for part in parts:
            if not any(pin.get("label") for pin in part["pins"]):
                raise SchematicError(f"net {net} is drawn in {len(parts)} pieces, and no label joins the piece at "
                                     f"{_place(part)}")
        for index, first in enumerate(parts):
            for second in parts[index + 1:]:
                distance = island_distance(first, second)
                if distance < clearance:
                    where = " and ".join(_place(part) for part in (first, second))
                    raise SchematicError(f"two pieces of net {net} lie {distance:.0f} apart, closer than "
                                         f"{clearance}, at {where}; join them with a wire")


def connect(drawing, labelled_nets, clearance=0):
    """The pieces of wire of a drawing that holds every check: xschem joins each pin to its record net and to
    nothing else, pieces of a net are joined by labels under the label rule, and every net carries a name, so that
    xschem renames none."""
    pieces, by_net = islands(drawing)
    check_labels(by_net, labelled_nets, clearance)
    for net, parts in by_net.items():
        if not any(pin.get("label") for part in parts for pin in part["pins"]):
            raise SchematicError(f"net {net} has no port, label or node name, so xschem would rename it")
    return pieces, by_net
