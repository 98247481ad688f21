"""Magic layout of the first integrator, drawn from the integrator's and the OTA's sizing records.

The capacitor array stands at the upper left, the switch row under it and the OTA, read as a subcell from its own
GDS, at the right. Between them a field of met3 risers, one for each net, joins the array's met4 exits, the switch
channel's met4 tracks, the OTA's met2 pin leads and the supply rails, so that each layer runs in one direction
only. The switches' phase inputs come from met3 tracks under the row. Every port is pinned at the left edge.
Coordinates are integer nanometres on the 5 nm grid.
"""

from sascia.layout.common import GRID, LayoutError, overlap, square, template, um
from sascia.layout.mim import TRACK as ARRAY_TRACK
from sascia.layout.mim import CapacitorArray
from sascia.layout.ota import Floorplan as OtaFloorplan
from sascia.layout.ota import guard_boxes
from sascia.layout.switches import SwitchRow

CELL = "integrator1"
SUPPLIES = ("VDD", "VSS")

# floorplan
EDGE = 500
PIN_LENGTH = 1000
LEFT = 3000
BLOCK_CLEARANCE = 1000
ARRAY_CLEARANCE = 1500
RISER_GAP = 1500
OTA_GAP = 2000

# wires
TRACK = 400
TRACK_PITCH = 800
LEAD = 300
RISER = 400
RISER_PITCH = 1000
VIA_HALF = 160
VIA2_HALF = 140
# met2 runs this far past a via2 on two opposite sides (via2.4a)
VIA2_OVERLAP = 45
PAD_HALF = 250
VIA_REACH = 250

# least spacing between unrelated shapes, by layer
SPACING = {"metal1": 140, "metal2": 140, "metal3": 300, "metal4": 300}
LAYER_NAMES = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}


def _names(value, what):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        raise LayoutError(f"the sizing record has no {what}")
    if len(set(value)) != len(value):
        raise LayoutError(f"the {what} repeats a name")
    return value


def _connections(record, ota_ports):
    """The OTA's port to net map, one net for every port of the OTA."""
    ota = record.get("ota")
    connections = ota.get("connections") if isinstance(ota, dict) else None
    if not isinstance(connections, dict):
        raise LayoutError("the sizing record has no OTA connections")
    if sorted(connections) != sorted(ota_ports):
        raise LayoutError(f"the OTA connections name {sorted(connections)}, not the OTA's ports {sorted(ota_ports)}")
    for port, net in connections.items():
        if not isinstance(net, str) or not net:
            raise LayoutError(f"OTA port {port} connects to {net!r}, not a net")
    return connections


def _layer(name):
    layer = LAYER_NAMES.get(name, name)
    if layer not in SPACING:
        raise LayoutError(f"a switch terminal on {name}, not on met1 to met4")
    return layer


def _centre(box):
    return ((box[0] + box[2]) // 2 // GRID * GRID, (box[1] + box[3]) // 2 // GRID * GRID)


class Integrator1:
    """Blocks, channels, risers and pins of the first integrator, in nm."""

    def __init__(self, record, ota_record):
        if not isinstance(record, dict):
            raise LayoutError("the integrator record is not a table")
        if record.get("cell") != CELL:
            raise LayoutError(f"the integrator record is for cell {record.get('cell')!r}, not {CELL}")
        self.ports = _names(record.get("ports"), "port list")
        for supply in SUPPLIES:
            if supply not in self.ports:
                raise LayoutError(f"{supply} is not a port")
        self.ota = OtaFloorplan(ota_record)
        self.connections = _connections(record, self.ota.ports)
        self.shapes = []

        # the row's terminal nets set the channel heights, and those the row's own height
        bottom_nets, top_nets = self._terminal_nets(SwitchRow(record, LEFT, 0))
        self.phase_nets = bottom_nets
        self.channel_nets = top_nets

        # bottom up: phase tracks, switch row, switch channel, capacitor array
        self.phase_tracks = {net: EDGE + TRACK // 2 + index * TRACK_PITCH for index, net in enumerate(bottom_nets)}
        row_y = EDGE + len(bottom_nets) * TRACK_PITCH + BLOCK_CLEARANCE
        self.row = SwitchRow(record, LEFT, row_y)
        self.row_top = row_y + self.row.height
        outside = {exit["net"] for exit in CapacitorArray(record).exits} | set(self.connections.values())
        channel_nets = self._channel_order(outside)
        channel_bottom = self.row_top + BLOCK_CLEARANCE
        self.channel_tracks = {net: channel_bottom + TRACK // 2 + index * TRACK_PITCH
                               for index, net in enumerate(channel_nets)}
        array_y = channel_bottom + len(channel_nets) * TRACK_PITCH + ARRAY_CLEARANCE
        self.array = CapacitorArray(record, LEFT, array_y)

        self._ports_placed()
        self._risers()
        self._route()
        self._pins()
        self.width = self.ota_x + self.ota.width + EDGE
        self.height = max(self.array.top, self.ota_y + self.ota.height) + EDGE
        self._check_spacing()

    # terminals and nets

    def _terminal_nets(self, row):
        """Nets with a met2 terminal at the row's bottom edge, and nets with one at its top edge."""
        bottom, top = [], []
        for net, terminals in row.terminals.items():
            for layer, box in terminals:
                if _layer(layer) != "metal2":
                    continue
                side = bottom if _centre(box)[1] < row.y + row.height // 2 else top
                if net not in side:
                    side.append(net)
        for supply in SUPPLIES:
            if supply in bottom or supply in top:
                raise LayoutError(f"the switch row has a signal terminal on {supply}")
        both = sorted(set(bottom) & set(top))
        if both:
            raise LayoutError(f"nets {both} have terminals at both edges of the switch row")
        return bottom, top

    def _channel_order(self, outside):
        """Switch channel nets that leave the row for a pin or a riser, then any port that reaches no terminal or
        supply, such as IREF. A net with one terminal and nowhere else to go is wired inside the row."""
        nets = [net for net in self.channel_nets if net in self.ports or net in outside]
        for port in self.ports:
            if port not in nets and port not in self.phase_nets and port not in SUPPLIES:
                nets.append(port)
        return nets

    def _ports_placed(self):
        nets = set(self.phase_nets) | set(self.channel_tracks) | set(SUPPLIES)
        for port in self.ports:
            if port not in nets:
                raise LayoutError(f"port {port} reaches no switch, capacitor or OTA pin")

    # risers

    def _risers(self):
        """One met3 riser for each net that the array, the OTA or a supply rail brings to the field."""
        # VSS stands first, where the dummy ring's lead meets no other riser
        nets = ["VSS"] + [exit["net"] for exit in self.array.exits] + [self.connections[pin["net"]]
                                                                      for pin in self.ota.pins]
        nets = [net for net in dict.fromkeys(nets) if net != "VDD"] + ["VDD"]
        right = max(self.array.right, self.row.x + self.row.width,
                    max(box[2] for terminals in self.row.terminals.values() for _, box in terminals))
        start = right + RISER_GAP
        self.riser_x = {net: start + index * RISER_PITCH for index, net in enumerate(nets)}
        self.ota_x = -(-(start + (len(nets) - 1) * RISER_PITCH + OTA_GAP) // GRID) * GRID
        self.ota_y = self.row_top + BLOCK_CLEARANCE

    # wiring

    def _add(self, layer, net, box):
        self.shapes.append((layer, net, box, "wire"))
        return box

    def _route(self):
        self.wires = {layer: [] for layer in SPACING}
        self.vias = {"via1": [], "via2": [], "via3": []}
        reach = {net: [] for net in self.riser_x}

        def wire(layer, net, box):
            self.wires[layer].append(self._add(layer, net, box))

        def via(kind, x, y, half=VIA_HALF):
            self.vias[kind].append(square(x, y, half))

        # array exits on met4
        for exit in self.array.exits:
            net, y = exit["net"], exit["y"]
            x = self.riser_x[net]
            wire("metal4", net, (self.array.exit_x - VIA_REACH, y - ARRAY_TRACK // 2, x + VIA_REACH,
                                 y + ARRAY_TRACK // 2))
            via("via3", x, y)
            reach[net].append(y)

        # dummy ring to the VSS riser on met2
        ring = self.array.ring_exit
        x = self.riser_x[ring["net"]]
        wire("metal2", ring["net"], (ring["x"], ring["y"] - LEAD // 2, x + VIA_REACH, ring["y"] + LEAD // 2))
        via("via2", x, ring["y"], VIA2_HALF)
        reach[ring["net"]].append(ring["y"])

        # OTA pin leads on met2
        self.ota_leads = []
        for pin in self.ota.pins:
            net = self.connections[pin["net"]]
            y = self.ota_y + pin["y"]
            x = self.riser_x[net]
            lead = (x - VIA_REACH, y - LEAD // 2, self.ota_x + PIN_LENGTH // 2, y + LEAD // 2)
            self.ota_leads.append({"port": pin["net"], "net": net, "box": lead, "via": square(x, y, VIA2_HALF)})
            self.shapes.append(("metal2", net, lead, "lead"))
            reach[net].append(y)

        # supply rails on met1, out to the left edge and to their risers
        for net in SUPPLIES:
            rails = [box for layer, box in self.row.terminals.get(net, []) if _layer(layer) == "metal1"]
            if not rails:
                raise LayoutError(f"the switch row has no met1 rail of {net}")
            x = self.riser_x[net]
            for box in rails:
                y = _centre(box)[1]
                half = max((box[3] - box[1]) // 2, VIA_HALF)
                wire("metal1", net, (0, box[1], box[0], box[3]))
                wire("metal1", net, (box[2], y - half, x + VIA_REACH, y + half))
                wire("metal2", net, square(x, y, PAD_HALF))
                via("via1", x, y)
                via("via2", x, y)
                reach[net].append(y)

        # switch channel: met2 stubs up from the row's top terminals, met4 tracks to the left edge or a riser
        for net, y in self.channel_tracks.items():
            xs = []
            for layer, box in self.row.terminals.get(net, []):
                if _layer(layer) != "metal2" or net not in self.channel_nets:
                    continue
                x = _centre(box)[0]
                wire("metal2", net, (box[0], box[1], box[2], y + VIA_REACH))
                wire("metal2", net, (x - VIA_HALF, y - VIA_HALF - VIA2_OVERLAP, x + VIA_HALF,
                                     y + VIA_HALF + VIA2_OVERLAP))
                wire("metal3", net, square(x, y, PAD_HALF))
                via("via2", x, y)
                via("via3", x, y)
                xs.append(x)
            if net in self.riser_x:
                xs.append(self.riser_x[net])
                via("via3", self.riser_x[net], y)
                reach[net].append(y)
            if net in self.ports:
                xs.append(0)
            if len(xs) < 2:
                raise LayoutError(f"net {net} of the switch channel connects to nothing else")
            wire("metal4", net, (min(xs) - (0 if min(xs) == 0 else VIA_REACH), y - TRACK // 2,
                                 max(xs) + VIA_REACH, y + TRACK // 2))

        # phase tracks: met2 stubs down from the row's bottom terminals, met3 tracks to the left edge
        for net, y in self.phase_tracks.items():
            xs = []
            for layer, box in self.row.terminals.get(net, []):
                if _layer(layer) != "metal2":
                    continue
                x = _centre(box)[0]
                wire("metal2", net, (box[0], y - VIA_REACH, box[2], box[3]))
                wire("metal2", net, (x - VIA2_HALF, y - VIA2_HALF - VIA2_OVERLAP, x + VIA2_HALF,
                                     y + VIA2_HALF + VIA2_OVERLAP))
                via("via2", x, y, VIA2_HALF)
                xs.append(x)
            if net in self.ports:
                xs.append(0)
            if len(xs) < 2:
                raise LayoutError(f"phase net {net} connects to nothing else")
            wire("metal3", net, (min(xs) - (0 if min(xs) == 0 else VIA_REACH), y - TRACK // 2,
                                 max(xs) + VIA_REACH, y + TRACK // 2))

        # risers
        for net, x in self.riser_x.items():
            if len(reach[net]) < 2:
                raise LayoutError(f"the riser of {net} reaches fewer than two wires")
            wire("metal3", net, (x - RISER // 2, min(reach[net]) - VIA_REACH, x + RISER // 2,
                                 max(reach[net]) + VIA_REACH))

    def _pins(self):
        """A pin at the left edge for every port, on the metal of the track or rail that reaches it."""
        self.pins = []
        for index, port in enumerate(self.ports, 1):
            if port in SUPPLIES:
                layer, box = next((_layer(layer), box) for layer, box in self.row.terminals[port]
                                  if _layer(layer) == "metal1")
                y0, y1 = box[1], box[3]
            elif port in self.phase_tracks:
                layer, y = "metal3", self.phase_tracks[port]
                y0, y1 = y - TRACK // 2, y + TRACK // 2
            else:
                layer, y = "metal4", self.channel_tracks[port]
                y0, y1 = y - TRACK // 2, y + TRACK // 2
            use = "power" if port == "VDD" else "ground" if port == "VSS" else "signal"
            direction = "inout" if port in SUPPLIES else "output" if port in ("OUTP", "OUTN") else "input"
            self.pins.append({"net": port, "index": index, "layer": layer, "box": (0, y0, PIN_LENGTH, y1),
                              "use": use, "direction": direction})

    # checks

    def _check_spacing(self):
        """No two shapes of different nets on one layer come closer than the layer's spacing, and only the pin leads
        enter the OTA."""
        ota = (self.ota_x, self.ota_y, self.ota_x + self.ota.width, self.ota_y + self.ota.height)
        for layer, net, box, kind in self.shapes:
            if kind != "lead" and overlap(box, ota, SPACING[layer]):
                raise LayoutError(f"{layer} of {net} at {box} enters the OTA")
        terminals = [(_layer(layer), net, box) for net, boxes in self.row.terminals.items() for layer, box in boxes]
        shapes = sorted([shape[:3] for shape in self.shapes] + self.array.shapes() + terminals,
                        key=lambda shape: shape[2][0])
        for index, (layer, net, box) in enumerate(shapes):
            gap = SPACING[layer]
            for other_layer, other_net, other in shapes[index + 1:]:
                if other[0] >= box[2] + gap:
                    break
                if other_layer != layer or other_net == net:
                    continue
                if not (box[2] + gap <= other[0] or other[2] + gap <= box[0] or
                        box[3] + gap <= other[1] or other[3] + gap <= box[1]):
                    raise LayoutError(f"{layer} of {net} at {box} comes within {gap} nm of {other_net} at {other}")

    def guard(self):
        return guard_boxes(self.ota, CELL, self.ota_x, self.ota_y)


def render_integrator1(record, ota_record):
    """Magic Tcl of the first integrator, and the OTA's guarded box in the integrator's frame."""
    plan = Integrator1(record, ota_record)
    array = plan.array
    units = [{"name": unit.name, "w": um(unit.side), "x": um(unit.x), "y": um(unit.y)} for unit in array.units]
    text = template("integrator1.tcl.j2").render(
        cell=CELL, width=plan.width, height=plan.height, units=units, array=array,
        switch_lines=plan.row.tcl_lines(), wires=plan.wires, vias=plan.vias, leads=plan.ota_leads,
        ota_x=plan.ota_x, ota_y=plan.ota_y, pins=plan.pins)
    return {f"layout/{CELL}.tcl": text}, plan.guard()
