"""Placement, wiring and connectivity of a drawn xschem schematic.

Symbols are placed through frames (a mirror or rotation and an offset), so that one side of a differential circuit
can be drawn once and mirrored. The drawing keeps the record's net of every pin and works out which pins its wires
join, so that a wire to the wrong pin, a short or a label standing in for a short wire is refused before any file
is written.
"""

import math

from sascia.schematic.common import SchematicError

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

# pin offsets of the symbols we place
PINS = {
    "sky130_fd_pr/nfet3_g5v0d10v5.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30)},
    "sky130_fd_pr/pfet3_g5v0d10v5.sym": {"s": (20, -30), "g": (-20, 0), "d": (20, 30)},
    "sky130_fd_pr/cap_mim_m3_1.sym": {"c0": (0, -30), "c1": (0, 30)},
}

# label symbols, each with the direction its text runs from the pin when placed unturned
LABELS = {"lab_pin.sym": (-1, 0), "lab_wire.sym": (-1, 0), "ipin.sym": (-1, 0), "opin.sym": (1, 0),
          "iopin.sym": (1, 0)}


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
            self.pins.append({"point": point, "net": nets[pin], "owner": f"{name}.{pin}"})
            placed[pin] = point
        return placed

    def wire(self, frame, *points):
        """A wire through local points, each step horizontal or vertical."""
        self.route(*[frame.point(point) for point in points])

    def route(self, *points):
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise SchematicError(f"wire {start} to {end} is not horizontal or vertical")
            if start != end:
                self.wires.append((start, end))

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


def _on_segment(point, segment):
    (x1, y1), (x2, y2) = segment
    return (min(x1, x2) <= point[0] <= max(x1, x2)) and (min(y1, y2) <= point[1] <= max(y1, y2))


def split_wires(drawing):
    """Cuts every wire at each pin, label or wire end that lies inside it, so that each joint is at wire ends."""
    points = {pin["point"] for pin in drawing.pins}
    for start, end in drawing.wires:
        points.update((start, end))
    result = []
    for start, end in drawing.wires:
        inside = sorted((point for point in points
                         if point not in (start, end) and _on_segment(point, (start, end))),
                        key=lambda point: abs(point[0] - start[0]) + abs(point[1] - start[1]))
        stops = [start, *inside, end]
        result.extend(zip(stops, stops[1:]))
    drawing.wires = result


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


def islands(drawing):
    """Groups of pins and wires that the drawing joins: pins at one point, wire ends and points inside a wire."""
    parent = {}

    def find(item):
        while parent.setdefault(item, item) != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    def join(first, second):
        parent[find(first)] = find(second)

    for index, (start, end) in enumerate(drawing.wires):
        for other in drawing.wires[:index]:
            if _overlapping((start, end), other):
                raise SchematicError(f"wires {start}-{end} and {other[0]}-{other[1]} overlap")
        join(("wire", index), ("point", start))
        join(("wire", index), ("point", end))
    wire_points = {point for wire in drawing.wires for point in wire}
    for point in wire_points | {pin["point"] for pin in drawing.pins}:
        for index, wire in enumerate(drawing.wires):
            if _on_segment(point, wire):
                join(("point", point), ("wire", index))

    groups = {}
    for pin in drawing.pins:
        groups.setdefault(find(("point", pin["point"])), {"pins": [], "wires": []})["pins"].append(pin)
    for index, wire in enumerate(drawing.wires):
        root = find(("wire", index))
        groups.setdefault(root, {"pins": [], "wires": []})["wires"].append(wire)
    return list(groups.values())


def island_nets(drawing):
    """Each island with its one net; two record nets on one island are a short of the drawing."""
    result = []
    for island in islands(drawing):
        nets = {pin["net"] for pin in island["pins"]}
        if not nets:
            raise SchematicError(f"a wire at {island['wires'][0][0]} joins no pin")
        if len(nets) > 1:
            owners = ", ".join(sorted(f"{pin['owner']} ({pin['net']})" for pin in island["pins"]))
            raise SchematicError(f"the drawing joins {' and '.join(sorted(nets))}: {owners}")
        island["net"] = nets.pop()
        result.append(island)
    return result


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


def check_labels(drawing, labelled_nets, clearance):
    """Holds the label rule: an island that only a label ties to the rest of its net belongs to a net in
    labelled_nets (ports and gate drives), and lies at least clearance from every other island of that net, so
    no label stands in for a short wire. Every other net is one island of wires."""
    by_net = {}
    for island in island_nets(drawing):
        by_net.setdefault(island["net"], []).append(island)
    for net, parts in by_net.items():
        if len(parts) == 1:
            continue
        if net not in labelled_nets:
            raise SchematicError(f"net {net} is drawn in {len(parts)} pieces; an inner net is joined by wires only")
        for index, first in enumerate(parts):
            for second in parts[index + 1:]:
                distance = island_distance(first, second)
                if distance < clearance:
                    where = " and ".join(_place(part) for part in (first, second))
                    raise SchematicError(f"two pieces of net {net} lie {distance:.0f} apart, closer than "
                                         f"{clearance}, at {where}; join them with a wire")
    return by_net
