"""Magic layout of the folded-cascode OTA, drawn from the sizing record.

Every transistor comes from Magic's own generator and stands in a row: the NMOS mirrors at the bottom, the input
pair in common centroid inside an n-tap guard ring, and the PMOS mirrors on top. Sources and drains climb on met1
to met2 tracks above their row, gates drop to tracks below it, and every net that leaves its channel runs on a met1
trunk at the left edge, where the ports are pinned on met2. Coordinates are integer nanometres on the 5 nm grid.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2

MODELS = {"sky130_fd_pr__pfet_g5v0d10v5": "p", "sky130_fd_pr__nfet_g5v0d10v5": "n"}
GATE_TYPES = {"p": "mvpmos", "n": "mvnmos"}
GROUPS = ("pmirror", "nmirror", "pair", "pcascode", "ncascode", "bias")
BODY_NETS = {"p": "VDD", "n": "VSS"}
TAP_TYPES = {"p": ("mvnsc", "mvnsd"), "n": ("mvpsc", "mvpsd")}
CMFB = "CMFB"

GRID = 5
MIN_W = 420
MIN_L = 500
MAX_SIZE = 100_000

# generator geometry around the gate (nf 1, bottom poly contact only)
DIFF_EXTENSION = 290
CONTACT_OFFSET = 145
GATE_CONTACT_OFFSET = {"p": 320, "n": 275}
GATE_METAL_HALF = 115
POLY_CONTACT_HALF = 165

# wires and vias
WIRE = 260
HALF_WIRE = WIRE // 2
VIA_REACH = 160
MCON_HALF = 85
PITCH = 500
DEVICE_GAP = 500
TRACK_CLEARANCE = 400

# tap strips, drawn around a line of contacts
TAP_CONTACT_HALF = 85
TAP_LI_GROW = 80
TAP_DIFF_GROW = 120
TAP_DIFF = 2 * (TAP_CONTACT_HALF + TAP_DIFF_GROW)
TAP_CLEARANCE = 300

# floorplan
EDGE = 500
PIN_LENGTH = 1000
TRUNK_X0 = 1500
TRUNK_TO_RING = 1000
RING_GAP = 600
GUARD_BOX_INSET = 100
NWELL_ENCLOSURE = 500
NWELL_TO_NDIFF = 1300
MIN_ROW_WIDTH = 30_000
ROW_WIDTH_SLACK = 1.2

TEMPLATE_DIR = Path(__file__).parent / "templates"


class LayoutError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    w: int
    l: int
    group: str = "dummy"
    x: int = 0
    y: int = 0

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def pitch(self):
        return self.l + 2 * DIFF_EXTENSION + DEVICE_GAP

    def terminal_x(self, terminal):
        """Centre of the drain, gate or source contact column; the generator puts the drain on the left."""
        if terminal == "d":
            return self.x - CONTACT_OFFSET
        if terminal == "s":
            return self.x + self.l + CONTACT_OFFSET
        return self.x + self.l // 2 // GRID * GRID

    @property
    def gate_metal_top(self):
        return self.y - GATE_CONTACT_OFFSET[self.kind] + GATE_METAL_HALF

    @property
    def diff_box(self):
        return (self.x - DIFF_EXTENSION, self.y, self.x + self.l + DIFF_EXTENSION, self.y + self.w)


class Row:
    def __init__(self, kind, devices, taps=True):
        self.kind = kind
        self.devices = list(devices)
        self.taps = taps
        self.y = 0

    @property
    def width(self):
        return sum(device.pitch for device in self.devices) - DEVICE_GAP

    @property
    def left(self):
        return self.devices[0].diff_box[0]

    @property
    def right(self):
        return self.devices[-1].diff_box[2]

    @property
    def top(self):
        return self.y + max(device.w for device in self.devices)

    def place_x(self, left):
        for device in self.devices:
            device.x = left + DIFF_EXTENSION
            left += device.pitch

    def place_y(self, y):
        self.y = y
        for device in self.devices:
            device.y = y

    def sd_pins(self):
        return [(getattr(device, terminal), terminal, device) for device in self.devices for terminal in "ds"]

    def gate_pins(self):
        return [(device.g, "g", device) for device in self.devices]


@dataclass
class Track:
    net: str
    side: str
    pins: list
    y: int = 0


def _um(value):
    return f"{value / 1000:.3f}"


def _box(x0, y0, x1, y1):
    return " ".join(_um(value) for value in (x0, y0, x1, y1))


def _square(x, y, half):
    return (x - half, y - half, x + half, y + half)


def _strip(contact, diff, x0, y0, x1, y1):
    """A tap strip around the contact box (x0, y0, x1, y1)."""
    return {"contact": contact, "diff": diff, "box": (x0, y0, x1, y1),
            "li": (x0 - TAP_LI_GROW, y0 - TAP_LI_GROW, x1 + TAP_LI_GROW, y1 + TAP_LI_GROW),
            "diff_box": (x0 - TAP_DIFF_GROW, y0 - TAP_DIFF_GROW, x1 + TAP_DIFF_GROW, y1 + TAP_DIFF_GROW)}


# record checks

def _size(entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"device {entry['name']}: {key} is {value!r}, not a size in um")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID:
        raise LayoutError(f"device {entry['name']}: {key} = {value} um is off the 5 nm grid")
    least = MIN_W if key == "w" else MIN_L
    if not least <= nm <= MAX_SIZE:
        raise LayoutError(f"device {entry['name']}: {key} = {value} um is outside {least / 1000} to "
                          f"{MAX_SIZE / 1000} um")
    return nm


def parse_devices(record):
    entries = record.get("devices") if isinstance(record, dict) else None
    if not isinstance(entries, list) or not entries:
        raise LayoutError("the sizing record has no device list")
    devices = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise LayoutError(f"device entry {entry!r} is not a table")
        if not isinstance(entry.get("name"), str) or not entry["name"]:
            raise LayoutError(f"device entry {entry!r} has no name")
        for key in ("model", "d", "g", "s", "b", "group"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise LayoutError(f"device {entry['name']}: {key} is missing or not a name")
        if entry["model"] not in MODELS:
            raise LayoutError(f"device {entry['name']}: no layout for model {entry['model']}")
        if entry["group"] not in GROUPS:
            raise LayoutError(f"device {entry['name']}: unknown group {entry['group']}")
        kind = MODELS[entry["model"]]
        if entry["b"] != BODY_NETS[kind]:
            raise LayoutError(f"device {entry['name']}: body on {entry['b']}, but every "
                              f"{'n-well' if kind == 'p' else 'substrate tap'} is tied to {BODY_NETS[kind]}")
        devices.append(Device(entry["name"], entry["model"], entry["d"], entry["g"], entry["s"],
                              _size(entry, "w"), _size(entry, "l"), entry["group"]))
    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LayoutError(f"device names repeated: {', '.join(repeated)}")
    return devices


def parse_ports(record, devices):
    ports = record.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise LayoutError("the sizing record has no port list")
    if len(set(ports)) != len(ports):
        raise LayoutError("the port list repeats a port")
    for body in BODY_NETS.values():
        if body not in ports:
            raise LayoutError(f"{body} is not a port")
    nets = {net for device in devices for net in (device.d, device.g, device.s)} | set(BODY_NETS.values())
    for port in ports:
        if port not in nets:
            raise LayoutError(f"port {port} connects to no device")
    return ports


# rows

def _symmetric(devices):
    """One row of unit devices: each branch's pairs mirrored about the middle, single units in the middle."""
    branches = {}
    for device in devices:
        branches.setdefault(device.d, []).append(device)
    pairs, middle = [], []
    while any(len(units) >= 2 for units in branches.values()):
        for units in branches.values():
            if len(units) >= 2:
                pairs.append((units.pop(0), units.pop(0)))
    for units in branches.values():
        middle += units
    return [first for first, _ in pairs] + middle + [second for _, second in reversed(pairs)]


def _interleave(units, rows):
    """Deals the unit devices over the rows, largest branch first, and mirrors every other row."""
    branches = {}
    for device in units:
        branches.setdefault(device.d, []).append(device)
    dealt = [[] for _ in range(rows)]
    index = 0
    for net in sorted(branches, key=lambda net: -len(branches[net])):
        for device in branches[net]:
            dealt[index % rows].append(device)
            index += 1
    lines = [_symmetric(members) for members in dealt if members]
    return [line[::-1] if number % 2 else line for number, line in enumerate(lines)]


def _pair_rows(pair):
    """ABBA over BAAB, with a dummy tied to VDD at each row end; the first row returned is the upper one."""
    if any(device.kind != "p" for device in pair):
        raise LayoutError("the input pair must be PMOS")
    gates = list(dict.fromkeys(device.g for device in pair))
    if len(gates) != 2:
        raise LayoutError(f"the input pair has gate nets {gates}, not two")
    sides = [[device for device in pair if device.g == gate] for gate in gates]
    if len(sides[0]) != len(sides[1]) or len(sides[0]) % 2:
        raise LayoutError("the input pair needs the same even number of segments on each side")
    if len({(device.w, device.l) for device in pair}) != 1:
        raise LayoutError("the input pair's segments differ in size")

    segments = len(sides[0])
    upper = ("ABBA" * segments)[:segments]
    lower = upper.translate(str.maketrans("AB", "BA"))
    rows = []
    for number, pattern in enumerate((upper, lower)):
        line = [sides["AB".index(letter)].pop(0) for letter in pattern]
        ends = [Device(f"DUMMY{2 * number + side + 1}", pair[0].model, "VDD", "VDD", "VDD", pair[0].w, pair[0].l)
                for side in range(2)]
        rows.append(Row("p", [ends[0]] + line + [ends[1]], taps=False))
    return rows


def _narrowest(rows):
    return min(rows, key=lambda row: row.width)


def _mirror_rows(kind, units, cascodes, bias, target_width):
    """Unit devices interleaved in as many rows as the width allows, cascodes beside a row of their sources."""
    rows = []
    if units:
        total = sum(device.pitch for device in units) - DEVICE_GAP
        count = max(1, math.ceil(total / (ROW_WIDTH_SLACK * target_width)))
        rows = [Row(kind, line) for line in _interleave(units, min(count, len(units)))]
    if cascodes:
        sources = {device.s for device in cascodes}
        feeding = [row for row in rows if sources & {device.d for device in row.devices}] or rows
        if feeding:
            _narrowest(feeding).devices.extend(cascodes)
        else:
            rows.append(Row(kind, cascodes))
    for device in bias:
        if rows:
            _narrowest(rows).devices.append(device)
        else:
            rows.append(Row(kind, [device]))
    return rows


def _channel_tracks(below, above):
    """Tracks between two rows: the lower row's sources and drains, then the upper row's gates."""
    tracks = []
    for pins, side in ((below.sd_pins() if below else [], "sd"), (above.gate_pins() if above else [], "gate")):
        for net in dict.fromkeys(net for net, _, _ in pins):
            tracks.append(Track(net, side, [pin for pin in pins if pin[0] == net]))
    return tracks


class Floorplan:
    """Rows, tracks, trunks, taps, guard ring and pins of the OTA, in nm."""

    def __init__(self, record):
        self.devices = parse_devices(record)
        self.ports = parse_ports(record, self.devices)
        groups = {group: [device for device in self.devices if device.group == group] for group in GROUPS}
        if not groups["pair"]:
            raise LayoutError("the record has no input pair")
        self.pair_rows = _pair_rows(groups["pair"])
        target = max(self.pair_rows[0].width, MIN_ROW_WIDTH)
        bias = {kind: [device for device in groups["bias"] if device.kind == kind] for kind in "pn"}
        self.p_rows = _mirror_rows("p", groups["pmirror"], groups["pcascode"], bias["p"], target)
        self.n_rows = _mirror_rows("n", groups["nmirror"], groups["ncascode"], bias["n"], target)
        if not self.n_rows:
            raise LayoutError("the record has no NMOS device, so VSS has no tap")
        for row in self.p_rows + self.n_rows:
            if any(device.kind != row.kind for device in row.devices):
                raise LayoutError(f"a {row.kind}-side row holds a device of the other type")

        # bottom-up: NMOS rows, the pair, PMOS rows
        self.sections = [self.n_rows[::-1], self.pair_rows[::-1], self.p_rows[::-1]]
        self.channels = []
        for rows in self.sections:
            for below, above in zip([None] + rows, rows + [None]):
                self.channels.append(_channel_tracks(below, above))
        self.tracks = [track for channel in self.channels for track in channel]

        self._trunks()
        self._place_x()
        self._place_y()
        self._route()

    @property
    def rows(self):
        return self.pair_rows + self.p_rows + self.n_rows

    def _trunks(self):
        spread = {}
        for index, channel in enumerate(self.channels):
            for track in channel:
                spread.setdefault(track.net, set()).add(index)
        nets = self.ports + [net for net in spread if len(spread[net]) > 1 and net not in self.ports]
        self.trunk_x = {net: TRUNK_X0 + index * PITCH for index, net in enumerate(nets)}

    def _place_x(self):
        self.ring_left = max(self.trunk_x.values()) + HALF_WIRE + TRUNK_TO_RING
        self.rows_left = self.ring_left + TAP_DIFF + RING_GAP
        for row in self.rows:
            row.place_x(self.rows_left)

    def _place_y(self):
        self.taps, self.ties = [], []
        channels = iter(self.channels)
        top = self._stack(self.sections[0], EDGE + HALF_WIRE - TRACK_CLEARANCE, channels)
        n_top = max(row.top for row in self.n_rows)
        ring_bottom = max(top, n_top + NWELL_TO_NDIFF) + NWELL_ENCLOSURE
        inner_bottom = ring_bottom + TAP_DIFF
        inner_top = self._stack(self.sections[1], inner_bottom + RING_GAP + HALF_WIRE - TRACK_CLEARANCE,
                                channels) + RING_GAP
        self._ring_box(inner_bottom, inner_top)
        self.top = self._stack(self.sections[2], inner_top + TAP_DIFF, channels)

    def _stack(self, rows, cursor, channels):
        """Stacks rows upward from cursor with a channel under, between and over them; returns the top."""
        for row in rows + [None]:
            tracks = next(channels)
            y = cursor + TRACK_CLEARANCE - PITCH
            for track in tracks:
                y += PITCH
                track.y = y
            if tracks:
                cursor = y + HALF_WIRE
            if row is None:
                break
            offset = GATE_CONTACT_OFFSET[row.kind]
            if row.taps:
                strip_bottom = cursor + TAP_CLEARANCE
                self._tap_strip(row, strip_bottom + TAP_DIFF // 2)
                row.place_y(strip_bottom + TAP_DIFF + TAP_CLEARANCE + POLY_CONTACT_HALF + offset)
            else:
                row.place_y(cursor + TRACK_CLEARANCE - HALF_WIRE + GATE_METAL_HALF + offset)
            cursor = row.top
        return cursor

    def _tap_strip(self, row, y):
        contact, diff = TAP_TYPES[row.kind]
        self.taps.append(_strip(contact, diff, row.left, y - TAP_CONTACT_HALF, row.right, y + TAP_CONTACT_HALF))
        self.ties.append((BODY_NETS[row.kind], y, row.left))

    def _ring_box(self, inner_bottom, inner_top):
        inner_right = max(row.right for row in self.pair_rows) + RING_GAP
        self.ring_inner = (self.rows_left - RING_GAP, inner_bottom, inner_right, inner_top)
        self.ring_outer = (self.ring_left, inner_bottom - TAP_DIFF, inner_right + TAP_DIFF, inner_top + TAP_DIFF)

    def guard_ring(self):
        """Closed n-tap ring around the pair and its dummies, tied to VDD at the middle of its left side."""
        contact, diff = TAP_TYPES["p"]
        half = TAP_DIFF // 2
        left, bottom = self.ring_outer[0] + half, self.ring_outer[1] + half
        right, top = self.ring_outer[2] - half, self.ring_outer[3] - half
        lines = [(left, bottom, right, bottom), (left, top, right, top),
                 (left, bottom, left, top), (right, bottom, right, top)]
        strips = [_strip(contact, diff, x0 - TAP_CONTACT_HALF, y0 - TAP_CONTACT_HALF, x1 + TAP_CONTACT_HALF,
                         y1 + TAP_CONTACT_HALF) for x0, y0, x1, y1 in lines]
        return {"strips": strips, "tie": self._tie(BODY_NETS["p"], (bottom + top) // 2 // GRID * GRID, left)}

    def _tie(self, net, y, x_end):
        """li from a tap strip to its supply trunk, with an mcon on the trunk."""
        x = self.trunk_x[net]
        return {"net": net, "y": y,
                "li": (x - MCON_HALF - TAP_LI_GROW, y - TAP_CONTACT_HALF - TAP_LI_GROW, x_end,
                       y + TAP_CONTACT_HALF + TAP_LI_GROW),
                "mcon": _square(x, y, MCON_HALF)}

    def _route(self):
        self.stubs, self.vias, self.wires = [], [], []
        reach = {net: [] for net in self.trunk_x}
        for track in self.tracks:
            xs = []
            for net, terminal, device in track.pins:
                x = device.terminal_x(terminal)
                xs.append(x)
                self.vias.append((x, track.y))
                if track.side == "sd":
                    self.stubs.append((x - HALF_WIRE, device.y, x + HALF_WIRE, track.y + VIA_REACH))
                else:
                    self.stubs.append((x - HALF_WIRE, track.y - VIA_REACH, x + HALF_WIRE, device.gate_metal_top))
            left = min(xs) - VIA_REACH
            if track.net in self.trunk_x:
                left = self.trunk_x[track.net] - VIA_REACH
                self.vias.append((self.trunk_x[track.net], track.y))
                reach[track.net].append(track.y)
            self.wires.append((left, track.y - HALF_WIRE, max(xs) + VIA_REACH, track.y + HALF_WIRE))

        self.tie_wires = [self._tie(net, y, x_end) for net, y, x_end in self.ties]
        for tie in self.tie_wires + [self.guard_ring()["tie"]]:
            reach[tie["net"]].append(tie["y"])
        self.pins = self._pins(reach)
        for pin in self.pins:
            reach[pin["net"]].append(pin["y"])
        self.trunks = [(x - HALF_WIRE, min(reach[net]) - VIA_REACH, x + HALF_WIRE, max(reach[net]) + VIA_REACH)
                       for net, x in self.trunk_x.items()]

        p_right = max([row.right for row in self.p_rows] + [self.ring_outer[2]])
        p_top = max(row.top for row in self.p_rows) if self.p_rows else self.ring_outer[3]
        self.nwell = (self.ring_outer[0] - NWELL_ENCLOSURE, self.ring_outer[1] - NWELL_ENCLOSURE,
                      p_right + NWELL_ENCLOSURE, max(p_top, self.ring_outer[3]) + NWELL_ENCLOSURE)
        right = max([wire[2] for wire in self.wires] + [row.right for row in self.rows] + [self.nwell[2]])
        self.width = right + EDGE
        self.height = max(self.top, self.nwell[3]) + EDGE

    def _pins(self, reach):
        """Pins on met2 at the left edge, each at a free height nearest the middle of its trunk."""
        busy = [track.y for track in self.tracks]
        pins = []
        for index, net in enumerate(self.ports):
            goal = (min(reach[net]) + max(reach[net])) // 2 if reach[net] else self.top // 2
            free = [y for y in range(EDGE + HALF_WIRE, self.top - HALF_WIRE, PITCH // 2)
                    if all(abs(y - other) >= PITCH for other in busy)]
            if not free:
                raise LayoutError(f"no room for the pin of {net}")
            y = min(free, key=lambda y: abs(y - goal))
            busy.append(y)
            x = self.trunk_x[net]
            pins.append({"net": net, "index": index + 1, "y": y,
                         "box": (0, y - HALF_WIRE, PIN_LENGTH, y + HALF_WIRE),
                         "lead": (PIN_LENGTH, y - HALF_WIRE, x + VIA_REACH, y + HALF_WIRE),
                         "via": _square(x, y, HALF_WIRE)})
        return pins


def _port_use(net, devices):
    if net == BODY_NETS["p"]:
        return "power", "inout"
    if net == BODY_NETS["n"]:
        return "ground", "inout"
    gates = any(device.g == net for device in devices)
    channels = any(net in (device.d, device.s) for device in devices)
    return "signal", "inout" if gates and channels else "input" if gates else "output"


def _template():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_DIR), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["box"] = lambda box: _box(*box)
    environment.filters["um"] = _um
    return environment.get_template("ota.tcl.j2")


def render_ota(record):
    """Magic Tcl of the OTA, and the box that the input pair's guard ring encloses."""
    plan = Floorplan(record)
    pins = []
    for pin in plan.pins:
        use, direction = _port_use(pin["net"], plan.devices)
        pins.append(dict(pin, use=use, direction=direction))
    devices = [{"name": device.name, "gencell": device.model, "gate_type": GATE_TYPES[device.kind],
                "w": _um(device.w), "l": _um(device.l), "x": _um(device.x), "y": _um(device.y)}
               for row in plan.rows for device in row.devices]

    text = _template().render(
        devices=devices, nwell=plan.nwell, taps=plan.taps, ties=plan.tie_wires, stubs=plan.stubs,
        tracks=plan.wires, trunks=plan.trunks, vias=[_square(x, y, HALF_WIRE) for x, y in plan.vias],
        guard_ring=plan.guard_ring(), pins=pins,
        leads=[pin for pin in pins if pin["net"] != CMFB], feed=next((pin for pin in pins if pin["net"] == CMFB), None),
        width=plan.width, height=plan.height)
    # the box keeps clear of the ring's inner edge, so that no rule sees the ring touch it
    x0, y0, x1, y1 = plan.ring_inner
    box = (x0 + GUARD_BOX_INSET, y0 + GUARD_BOX_INSET, x1 - GUARD_BOX_INSET, y1 - GUARD_BOX_INSET)
    guard = {"cell": "ota", "boxes": [{"name": "input_pair", "tap": "ntap", "net": BODY_NETS["p"],
                                       "box_um": [round(value / 1000, 3) for value in box]}]}
    return {"layout/ota.tcl": text}, guard
