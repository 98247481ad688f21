import pytest

from sascia.schematic import SchematicError
from sascia.schematic import ota as ota_sheet
from sascia.schematic.drawing import Drawing, Fet, Frame, Mark, Sheet, connect, overlaps


@pytest.fixture(scope="module")
def record(ota_record):
    return ota_record


# the OTA's sheet: kit fets on the grid, wires that state their net

def drawn(record):
    return ota_sheet._draw(record)[0]


def connect_ota(board, record):
    """The OTA's own check of its sheet, pieces written as the sheet writes them."""
    pieces, _ = connect(board, ota_sheet._label_nets(record, record["devices"]))
    return written(pieces)


def written(pieces):
    return sorted((min(start, end), max(start, end), net) for start, end, net in pieces)


def test_connect_passes_the_drawn_sheet(record):
    pieces = connect_ota(drawn(record), record)
    assert pieces and all(a[0] == b[0] or a[1] == b[1] for a, b, _ in pieces)


def test_connect_refuses_a_missing_wire(record):
    board = drawn(record)
    cascode = next(fet for fet in board.fets if fet.name == "MPCN")
    board.wires = [wire for wire in board.wires if cascode.pin("s") not in wire[:2]]
    with pytest.raises(SchematicError, match=r"nothing reaches pin (S of MPCN|D of MPSN1) \(topn\)"):
        connect_ota(board, record)


def test_connect_refuses_a_wire_through_a_foreign_pin(record):
    board = drawn(record)
    gate = next(fet for fet in board.fets if fet.name == "MPCN").pin("g")
    board.wire("OUTN", (gate[0], gate[1] - 10), (gate[0], gate[1] + 10))
    with pytest.raises(SchematicError, match="touches vbpc"):
        connect_ota(board, record)


def test_connect_refuses_two_nets_meeting_at_a_wire_end(record):
    board = drawn(record)
    drain = next(fet for fet in board.fets if fet.name == "MNCN").pin("s")
    board.wire("OUTN", drain, (drain[0] + 10, drain[1]))
    with pytest.raises(SchematicError, match="OUTN and fn meet"):
        connect_ota(board, record)


def test_connect_refuses_a_net_without_a_name(record):
    board = drawn(record)
    board.marks = [mark for mark in board.marks if mark.net != "tail"]
    with pytest.raises(SchematicError, match="tail has no port, label or node name"):
        connect_ota(board, record)


def test_connect_refuses_a_slanted_wire(record):
    board = drawn(record)
    board.wire("tail", (0, 0), (10, 10))
    with pytest.raises(SchematicError, match="not horizontal or vertical"):
        connect_ota(board, record)


def small(crossing_net):
    """One nfet with its drain wire to the right and a vertical wire of crossing_net across that drain wire."""
    board = Sheet()
    device = {"name": "M1", "model": "sky130_fd_pr__nfet_g5v0d10v5", "d": "a", "g": "b", "s": "c", "b": "c"}
    fet = board.fet(device, 0, 0)
    board.wire("a", fet.pin("d"), (20, -60), (100, -60))
    board.wire("c", fet.pin("b"), fet.pin("s"), (20, 60), (100, 60))
    board.wire("b", fet.pin("g"), (-60, 0))
    board.wire(crossing_net, (60, 60) if crossing_net == "c" else (60, -20), (60, -100))
    for net, point in (("a", (100, -60)), ("c", (100, 60)), ("b", (-60, 0))):
        board.mark("lab_pin", net, *point)
    return board


def test_connect_joins_a_crossing_of_one_net():
    pieces = written(connect(small("a"), set())[0])
    assert ((20, -60), (60, -60), "a") in pieces and ((60, -60), (60, -20), "a") in pieces


def test_connect_keeps_a_crossing_of_two_nets_apart():
    pieces = written(connect(small("c"), set())[0])
    assert ((20, -60), (100, -60), "a") in pieces and ((60, -100), (60, 60), "c") in pieces


def test_overlaps_just_past_the_footprint():
    board = Sheet()
    device = {"name": "M1", "model": "sky130_fd_pr__nfet_g5v0d10v5"}
    first = board.fet(device, 0, 0)
    width = first.box()[2] - first.box()[0]
    board.fet(dict(device, name="M2"), width, 0)
    assert overlaps(board) == []
    board.fets[-1] = Fet(dict(device, name="M2"), width - 1, 0, 0)
    assert overlaps(board) == [("M1", "M2")]


def test_footprints_cover_what_xschem_reports():
    fet = Fet({"name": "MNSN1", "model": "sky130_fd_pr__nfet_g5v0d10v5"}, 0, 0, 0)
    left, top, right, bottom = fet.box()
    assert left <= -34 and top <= -32.5 and right >= 117 and bottom >= 32.5
    flipped = Fet(fet.device, 0, 0, 1).box()
    assert flipped[0] <= -117 and flipped[2] >= 34
    # xschem 3.4.7's instance_bbox of these marks on the sheet drawn from specs/pressure_sensor.toml
    assert Mark("lab_pin", "VDD", 0, 0, 0).box()[0] <= -45.5
    assert Mark("opin", "CMBIAS", 0, 0, 0).box()[2] >= 87
    assert Mark("ipin", "IREF", 0, 0, 0).box()[0] <= -56.8


def test_connect_refuses_a_wire_along_another():
    board = small("a")
    board.wire("a", (20, -60), (60, -60))
    with pytest.raises(SchematicError, match="overlap"):
        connect(board, set())


def test_connect_refuses_a_sheet_wire_that_joins_no_pin():
    board = small("a")
    board.wire("a", (200, 200), (300, 200))
    with pytest.raises(SchematicError, match="joins no pin"):
        connect(board, set())


def test_connect_refuses_a_sheet_net_that_labels_join():
    board = small("a")
    board.wires = [wire for wire in board.wires if wire[2] != "b"]
    board.wire("b", (-20, 0), (-40, 0))
    board.mark("lab_pin", "b", -40, 0)
    with pytest.raises(SchematicError, match="net b is drawn in 2 pieces; an inner net"):
        connect(board, set())
    connect(board, {"b"})


def test_sheet_pieces_of_a_net_keep_the_label_clearance():
    board = small("a")
    board.wires = [wire for wire in board.wires if wire[2] != "b"]
    board.wire("b", (-20, 0), (-40, 0))
    board.mark("lab_pin", "b", -40, 0)
    connect(board, {"b"}, 20)
    with pytest.raises(SchematicError, match="closer than 21"):
        connect(board, {"b"}, 21)


# the integrator's drawing: symbols placed through frames, wires whose net the pins decide

def _pieces(*places):
    drawing = Drawing()
    for x, y, net in places:
        drawing.tag((x, y), net, (-1, 0))
    return drawing


def test_label_clearance_just_past_the_limit():
    connect(_pieces((0, 0, "PHI1"), (200, 0, "PHI1")), {"PHI1"}, 200)
    with pytest.raises(SchematicError, match="closer than 200"):
        connect(_pieces((0, 0, "PHI1"), (199, 0, "PHI1")), {"PHI1"}, 200)


@pytest.mark.parametrize("order", [0, 1])
def test_label_clearance_takes_the_closest_pair(order):
    far, near = [(0, 0, "PHI2"), (600, 0, "PHI2")], [(0, 150, "PHI2")]
    places = far + near if order else near + far
    with pytest.raises(SchematicError, match="150 apart"):
        connect(_pieces(*places), {"PHI2"}, 200)


def test_inner_net_in_two_pieces_is_refused():
    with pytest.raises(SchematicError, match="inner net"):
        connect(_pieces((0, 0, "sump"), (900, 0, "sump")), {"PHI1"}, 200)


def test_wire_between_two_nets_is_refused():
    drawing = _pieces((0, 0, "sump"), (100, 0, "sumn"))
    drawing.route((0, 0), (100, 0))
    with pytest.raises(SchematicError, match="joins sumn and sump"):
        connect(drawing, set(), 200)


def capacitor(drawing, name, x, top, bottom):
    return drawing.place(Frame(), "sky130_fd_pr/cap_mim_m3_1.sym", name, (x, 0), (0, 0), {"c0": top, "c1": bottom},
                         [("name", name)])


def test_connect_refuses_a_pin_that_nothing_reaches():
    drawing = Drawing()
    pins = capacitor(drawing, "C1", 0, "sump", "OUTP")
    drawing.route(pins["c0"], (0, -100))
    drawing.tag((0, -100), "sump", (-1, 0))
    with pytest.raises(SchematicError, match=r"nothing reaches pin C1 of C1 \(OUTP\)"):
        connect(drawing, set(), 200)
    drawing.tag(pins["c1"], "OUTP", (-1, 0))
    connect(drawing, set(), 200)


def test_connect_refuses_a_piece_that_no_label_joins():
    drawing = Drawing()
    for name, x, bottom in (("C1", 0, "x"), ("C2", 1000, "y")):
        pins = capacitor(drawing, name, x, "PHI1", bottom)
        drawing.route(pins["c0"], (x, -100))
        drawing.tag(pins["c1"], bottom, (-1, 0))
    drawing.tag((0, -100), "PHI1", (-1, 0))
    with pytest.raises(SchematicError, match="no label joins the piece at C0 of C2"):
        connect(drawing, {"PHI1"}, 200)
    drawing.tag((1000, -100), "PHI1", (-1, 0))
    connect(drawing, {"PHI1"}, 200)


def test_connect_refuses_a_drawn_net_without_a_name():
    drawing = Drawing()
    first, second = capacitor(drawing, "C1", 0, "sump", "x"), capacitor(drawing, "C2", 100, "sump", "y")
    drawing.route(first["c0"], second["c0"])
    drawing.tag(first["c1"], "x", (-1, 0))
    drawing.tag(second["c1"], "y", (-1, 0))
    with pytest.raises(SchematicError, match="sump has no port, label or node name"):
        connect(drawing, set(), 200)


def test_connect_refuses_a_slanted_route():
    drawing = _pieces((0, 0, "sump"), (100, 100, "sump"))
    drawing.route((0, 0), (100, 100))
    with pytest.raises(SchematicError, match="not horizontal or vertical"):
        connect(drawing, set(), 200)


def test_connect_refuses_two_pins_of_two_nets_at_one_point():
    with pytest.raises(SchematicError, match="nets sumn and sump meet at"):
        connect(_pieces((0, 0, "sump"), (0, 0, "sumn")), {"sump", "sumn"}, 200)


def test_connect_refuses_a_route_along_another():
    drawing = _pieces((0, 0, "sump"), (100, 0, "sump"))
    drawing.route((0, 0), (100, 0))
    drawing.route((50, 0), (100, 0))
    with pytest.raises(SchematicError, match="overlap"):
        connect(drawing, set(), 200)

