"""A generated xschem sheet as points and segments, and the checks it must pass before it is written.

The connectivity check follows xschem's own rules: a pin, label or wire end joins every wire it touches, also in
the middle of that wire, and two wires that only cross stay apart. Wires of one net that cross are split there
into a junction, so the written sheet joins everything at wire ends.
"""

from dataclasses import dataclass

from sascia.schematic.common import NFET_PINS, PFET_PINS, SYMBOLS, SchematicError

PORT_SYMBOLS = {"ipin": "ipin.sym", "opin": "opin.sym", "iopin": "iopin.sym"}

# footprint of a kit fet with its texts, gate to the left, less the name that grows to the left of x = 5
FET_BOX = (-25, -35, 120, 35)

# width of one character of text per unit of text size, upper case with some margin
CHARACTER = 40

# xschem counts the pins' hidden voltage text down to 16 below the pin
HIDDEN_TEXT = 16


@dataclass(frozen=True)
class Fet:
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
    """A port, a net label (lab_pin) or a node name (lab_wire) at one point."""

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


def connect(sheet):
    """Splits the wires at every joint and checks that the sheet connects each pin to its record net.

    Returns the split wires. Raises SchematicError for a wire that is neither horizontal nor vertical, for two nets
    that touch, for a pin that nothing reaches, for a net drawn in pieces that no label joins and for a net that
    would have no name in xschem's netlist.
    """
    for start, end, net in sheet.wires:
        if start[0] != end[0] and start[1] != end[1]:
            raise SchematicError(f"the wire of {net} from {start} to {end} is not horizontal or vertical")

    claims = {}
    for start, end, net in sheet.wires:
        for point in (start, end):
            claims.setdefault(point, set()).add(net)
    pins = []
    for fet in sheet.fets:
        for terminal in "dgsb":
            point, net = fet.pin(terminal), fet.device[terminal]
            pins.append((point, net, f"{terminal.upper()} of {fet.name}"))
            claims.setdefault(point, set()).add(net)
    for mark in sheet.marks:
        claims.setdefault((mark.x, mark.y), set()).add(mark.net)

    for index, first in enumerate(sheet.wires):
        for second in sheet.wires[index + 1:]:
            if first[2] == second[2]:
                point = _crossing(first, second)
                if point:
                    claims.setdefault(point, set()).add(first[2])

    for point, nets in claims.items():
        if len(nets) > 1:
            raise SchematicError(f"nets {' and '.join(sorted(nets))} meet at {point}")

    pieces = set()
    for start, end, net in sheet.wires:
        stops = [start, end]
        for point, nets in claims.items():
            if _inside(point, start, end):
                if net not in nets:
                    raise SchematicError(f"the wire of {net} from {start} to {end} touches {next(iter(nets))}"
                                         f" at {point}")
                stops.append(point)
        stops.sort()
        pieces.update((a, b, net) for a, b in zip(stops, stops[1:]))

    parent = {point: point for point in claims}

    def root(point):
        while parent[point] != point:
            parent[point] = parent[parent[point]]
            point = parent[point]
        return point

    for start, end, _ in pieces:
        parent[root(start)] = root(end)
    named = {}
    for mark in sheet.marks:
        named.setdefault(mark.net, []).append((mark.x, mark.y))
    for points in named.values():
        for point in points[1:]:
            parent[root(point)] = root(points[0])

    touched = {point for start, end, _ in pieces for point in (start, end)}
    touched.update((mark.x, mark.y) for mark in sheet.marks)
    groups = {}
    for point, net, what in pins:
        if point not in touched:
            raise SchematicError(f"nothing reaches pin {what} ({net}) at {point}")
        groups.setdefault(net, set()).add(root(point))
    for net, roots in groups.items():
        if len(roots) > 1:
            raise SchematicError(f"net {net} is drawn in {len(roots)} pieces")
        if net not in named:
            raise SchematicError(f"net {net} has no port, label or node name, so xschem would rename it")
    return sorted(pieces)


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
