import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sascia import guard

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"

# test ring in nm: a 20 um square, 410 nm wide, with a contact every 340 nm along its middle
OUTER = (0, 0, 20_000, 20_000)
WIDTH = 410
CONTACT = 170
CONTACT_PITCH = 340
IMPLANT_GROW = 125
WELL_GROW = 500
BOX_UM = [1.0, 1.0, 19.0, 19.0]
INNER = (WIDTH, WIDTH, OUTER[2] - WIDTH, OUTER[3] - WIDTH)


def strips(x0, y0, x1, y1, width=WIDTH):
    """Bottom, top, left and right sides of a ring of the given outer edge."""
    return [db.Box(x0, y0, x1, y0 + width), db.Box(x0, y1 - width, x1, y1),
            db.Box(x0, y0, x0 + width, y1), db.Box(x1 - width, y0, x1, y1)]


def contact_row(side, skip=None):
    """Contacts along the middle of one side; skip is an (x0, x1) or (y0, y1) span left without any."""
    along_x = side.width() > side.height()
    start, end = (side.left, side.right) if along_x else (side.bottom, side.top)
    middle = side.center().y if along_x else side.center().x
    contacts = []
    for low in range(start + 40, end - CONTACT - 39, CONTACT_PITCH):
        if skip and low + CONTACT > skip[0] and low < skip[1]:
            continue
        if along_x:
            contacts.append(db.Box(low, middle - CONTACT // 2, low + CONTACT, middle + CONTACT // 2))
        else:
            contacts.append(db.Box(middle - CONTACT // 2, low, middle + CONTACT // 2, low + CONTACT))
    return contacts


def ring(tap="ntap", sides=None, contacts=True, well=True):
    """Shapes of a contacted ring, as layer to boxes."""
    sides = sides or strips(*OUTER)
    implant = guard.NSDM if tap == "ntap" else guard.PSDM
    shapes = {guard.TAP: list(sides), implant: [side.enlarged(IMPLANT_GROW, IMPLANT_GROW) for side in sides],
              guard.LI1: list(sides), guard.LICON: []}
    if contacts:
        for side in sides:
            shapes[guard.LICON] += contact_row(side)
    if tap == "ntap" and well:
        shapes[guard.NWELL] = [db.Box(*OUTER).enlarged(WELL_GROW, WELL_GROW)]
    return shapes


def merge(*layouts):
    merged = {}
    for shapes in layouts:
        for layer, boxes in shapes.items():
            merged.setdefault(layer, []).extend(boxes)
    return merged


def write_gds(path, shapes, cell="demo", child=None):
    """A GDS of one cell; with child, the shapes go in a subcell placed at that offset in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    holder = top
    if child is not None:
        holder = layout.create_cell("inner")
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(*child)))
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            holder.shapes(index).insert(box)
    layout.write(str(path))
    return path


def write_boxes(path, boxes, cell="demo"):
    path.write_text(json.dumps({"cell": cell, "boxes": boxes}))
    return path


def box(name="pair", tap="ntap", box_um=None):
    return {"name": name, "tap": tap, "net": "VDD" if tap == "ntap" else "VSS", "box_um": box_um or BOX_UM}


def run(tmp_path, shapes, boxes, capsys, child=None):
    gds = write_gds(tmp_path / "demo.gds", shapes, child=child)
    box_file = write_boxes(tmp_path / "demo.guard.json", boxes)
    status = guard.main([str(gds), str(box_file)])
    return status, capsys.readouterr().out.splitlines()


def passes(tmp_path, shapes, capsys, tap="ntap", box_um=None, child=None):
    status, lines = run(tmp_path, shapes, [box(tap=tap, box_um=box_um)], capsys, child=child)
    assert len(lines) == 1
    assert (status == 0) == lines[0].startswith("PASS guard ring demo/pair")
    assert status == 0 or lines[0].startswith("FAIL guard ring demo/pair")
    return status == 0


def nm_to_um(values):
    return [value / 1000 for value in values]


# closed rings

def test_closed_ntap_ring_passes(tmp_path, capsys):
    status, lines = run(tmp_path, ring(), [box()], capsys)
    assert status == 0
    assert lines == ["PASS guard ring demo/pair: closed ntap ring, contacted along its length"]


def test_closed_ptap_ring_passes(tmp_path, capsys):
    assert passes(tmp_path, ring("ptap"), capsys, tap="ptap")


def test_ring_in_a_subcell_passes(tmp_path, capsys):
    assert passes(tmp_path, ring(), capsys, box_um=[6.0, -2.0, 24.0, 16.0], child=(5000, -3000))


def test_shapes_inside_the_hole_do_not_matter(tmp_path, capsys):
    island = {guard.TAP: [db.Box(5000, 5000, 6000, 6000)], guard.NSDM: [db.Box(4875, 4875, 6125, 6125)],
              guard.LI1: [db.Box(5000, 5000, 6000, 6000)]}
    assert passes(tmp_path, merge(ring(), island), capsys)


# open rings

@pytest.mark.parametrize("layer", [guard.TAP, guard.NSDM, guard.NWELL])
def test_gap_of_one_grid_step_fails(tmp_path, capsys, layer):
    shapes = ring()
    x = 10_000
    if layer == guard.NWELL:
        well = shapes[guard.NWELL][0]
        shapes[guard.NWELL] = [db.Box(well.left, well.bottom, x, well.top), db.Box(x + 5, well.bottom, well.right, well.top)]
    else:
        bottom = shapes[layer][0]
        shapes[layer][0:1] = [db.Box(bottom.left, bottom.bottom, x, bottom.top),
                              db.Box(x + 5, bottom.bottom, bottom.right, bottom.top)]
    status, lines = run(tmp_path, shapes, [box()], capsys)
    assert status == 1
    assert lines == ["FAIL guard ring demo/pair: no closed ntap ring around the box"]


def test_sides_meeting_at_a_corner_only_fail(tmp_path, capsys):
    x0, y0, x1, y1 = OUTER
    sides = [db.Box(x0, y0, x1, y0 + WIDTH), db.Box(x0, y1 - WIDTH, x1 - WIDTH, y1),
             db.Box(x0, y0, x0 + WIDTH, y1), db.Box(x1 - WIDTH, y0, x1, y1 - WIDTH)]
    assert not passes(tmp_path, ring(sides=sides), capsys)


def test_gap_bridged_by_the_other_tap_fails(tmp_path, capsys):
    shapes = ring()
    bottom = shapes[guard.TAP][0]
    shapes[guard.TAP][0:1] = [db.Box(bottom.left, bottom.bottom, 9000, bottom.top),
                              db.Box(11_000, bottom.bottom, bottom.right, bottom.top)]
    shapes[guard.NSDM][0] = db.Box(-IMPLANT_GROW, -IMPLANT_GROW, 9000, WIDTH + IMPLANT_GROW)
    shapes[guard.NSDM].append(db.Box(11_000, -IMPLANT_GROW, OUTER[2] + IMPLANT_GROW, WIDTH + IMPLANT_GROW))
    bridge = {guard.TAP: [db.Box(9000, 0, 11_000, WIDTH)], guard.PSDM: [db.Box(9000, -IMPLANT_GROW, 11_000,
                                                                                WIDTH + IMPLANT_GROW)]}
    assert not passes(tmp_path, merge(shapes, bridge), capsys)


# wrong type

@pytest.mark.parametrize("drawn, asked", [("ptap", "ntap"), ("ntap", "ptap")])
def test_ring_of_the_wrong_tap_type_fails(tmp_path, capsys, drawn, asked):
    shapes = ring(drawn)
    # the well as the asked type wants it, so that only the implant is wrong
    shapes[guard.NWELL] = [db.Box(*OUTER).enlarged(WELL_GROW, WELL_GROW)] if asked == "ntap" else []
    status, lines = run(tmp_path, shapes, [box(tap=asked)], capsys)
    assert status == 1
    assert lines == [f"FAIL guard ring demo/pair: no closed {asked} ring around the box"]


def test_ntap_ring_outside_the_nwell_fails(tmp_path, capsys):
    assert not passes(tmp_path, ring(well=False), capsys)


def test_ptap_ring_inside_an_nwell_fails(tmp_path, capsys):
    shapes = ring("ptap")
    shapes[guard.NWELL] = [db.Box(*OUTER).enlarged(WELL_GROW, WELL_GROW)]
    assert not passes(tmp_path, shapes, capsys, tap="ptap")


def test_ring_drawn_in_diff_fails(tmp_path, capsys):
    shapes = ring()
    shapes[(65, 20)] = shapes.pop(guard.TAP)
    assert not passes(tmp_path, shapes, capsys)


# where the box lies

@pytest.mark.parametrize("box_nm, passed", [
    ((INNER[0] + 5, INNER[1] + 5, INNER[2] - 5, INNER[3] - 5), True),
    ((INNER[0], INNER[1] + 5, INNER[2] - 5, INNER[3] - 5), False),
    ((INNER[0] - 5, INNER[1] + 5, INNER[2] - 5, INNER[3] - 5), False),
    ((INNER[0] + 5, INNER[1] + 5, INNER[2] + 5, INNER[3] - 5), False),
    ((5000, 5000, 25_000, 15_000), False),
    ((-5000, -5000, 25_000, 25_000), False),
    ((30_000, 30_000, 40_000, 40_000), False),
    ((100, 5000, 300, 6000), False),
], ids=["clear by 5 nm", "touching", "straddling left", "straddling right", "across a side", "around the ring",
        "outside", "in the ring"])
def test_box_must_lie_in_the_hole(tmp_path, capsys, box_nm, passed):
    assert passes(tmp_path, ring(), capsys, box_um=nm_to_um(box_nm)) == passed


# contacts

def test_ring_without_contacts_fails(tmp_path, capsys):
    status, lines = run(tmp_path, ring(contacts=False), [box()], capsys)
    assert status == 1
    assert lines == ["FAIL guard ring demo/pair: ntap ring has stretches farther than 1.0 um from a contact, "
                     "within (0.000, 0.000) to (20.000, 20.000) um"]


def test_contacts_without_li_fail(tmp_path, capsys):
    shapes = ring()
    shapes[guard.LI1] = []
    assert not passes(tmp_path, shapes, capsys)


@pytest.mark.parametrize("beyond, passed", [(0, True), (5, False)])
def test_break_in_the_contact_row(tmp_path, capsys, beyond, passed):
    """On the bottom side, contacts end at x = 5000 and start again twice the reach plus beyond later."""
    shapes = ring(contacts=False)
    sides = strips(*OUTER)
    middle = WIDTH // 2
    shapes[guard.LICON] = [contact for side in sides[1:] for contact in contact_row(side)]
    reach = round(guard.CONTACT_REACH * 1000)
    gap = 2 * reach + beyond
    shapes[guard.LICON] += [db.Box(5000 - CONTACT, middle - CONTACT // 2, 5000, middle + CONTACT // 2),
                            db.Box(5000 + gap, middle - CONTACT // 2, 5000 + gap + CONTACT, middle + CONTACT // 2)]
    # the rest of the side, fully reached: contacts from either end
    shapes[guard.LICON] += [db.Box(x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
                            for x in range(5000 - CONTACT, -1, -reach)]
    shapes[guard.LICON] += [db.Box(x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
                            for x in range(5000 + gap, OUTER[2] - CONTACT, reach)]
    assert passes(tmp_path, shapes, capsys) == passed


# several boxes

@pytest.mark.parametrize("first_passes", [True, False])
def test_one_failing_box_fails_the_cell(tmp_path, capsys, first_passes):
    good, bad = box("inside"), box("outside", box_um=[30.0, 30.0, 40.0, 40.0])
    boxes = [good, bad] if first_passes else [bad, good]
    status, lines = run(tmp_path, ring(), boxes, capsys)
    assert status == 1
    verdicts = [line.split()[0] + " " + line.split()[3].rstrip(":") for line in lines]
    expected = ["PASS demo/inside", "FAIL demo/outside"]
    assert verdicts == (expected if first_passes else expected[::-1])


# inputs that must fail

GARBLED = {
    "not json": "{\"cell\": \"demo\", \"boxes\": [",
    "empty file": "",
    "a list": "[]",
    "no cell": json.dumps({"boxes": [box()]}),
    "cell not a name": json.dumps({"cell": 3, "boxes": [box()]}),
    "no boxes key": json.dumps({"cell": "demo"}),
    "no box at all": json.dumps({"cell": "demo", "boxes": []}),
    "boxes not a list": json.dumps({"cell": "demo", "boxes": box()}),
    "box not a table": json.dumps({"cell": "demo", "boxes": ["pair"]}),
    "no name": json.dumps({"cell": "demo", "boxes": [{key: value for key, value in box().items() if key != "name"}]}),
    "no net": json.dumps({"cell": "demo", "boxes": [{key: value for key, value in box().items() if key != "net"}]}),
    "no tap": json.dumps({"cell": "demo", "boxes": [{key: value for key, value in box().items() if key != "tap"}]}),
    "unknown tap type": json.dumps({"cell": "demo", "boxes": [box(tap="nwell")]}),
    "tap in capitals": json.dumps({"cell": "demo", "boxes": [box(tap="NTAP")]}),
    "three coordinates": json.dumps({"cell": "demo", "boxes": [box(box_um=[1.0, 1.0, 19.0])]}),
    "coordinate a string": json.dumps({"cell": "demo", "boxes": [box(box_um=[1.0, 1.0, "19", 19.0])]}),
    "coordinate a bool": json.dumps({"cell": "demo", "boxes": [box(box_um=[1.0, True, 19.0, 19.0])]}),
    "coordinate NaN": json.dumps({"cell": "demo", "boxes": [box(box_um=[1.0, float("nan"), 19.0, 19.0])]}),
    "upside down": json.dumps({"cell": "demo", "boxes": [box(box_um=[1.0, 19.0, 19.0, 1.0])]}),
    "empty box": json.dumps({"cell": "demo", "boxes": [box(box_um=[1.0, 1.0, 1.0, 19.0])]}),
    "off the database grid": json.dumps({"cell": "demo", "boxes": [box(box_um=[1.0005, 1.0, 19.0, 19.0])]}),
    "repeated name": json.dumps({"cell": "demo", "boxes": [box(), box()]}),
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_box_file_fails(tmp_path, capsys, text):
    gds = write_gds(tmp_path / "demo.gds", ring())
    box_file = tmp_path / "demo.guard.json"
    box_file.write_text(text)
    assert guard.main([str(gds), str(box_file)]) == 1
    (line,) = capsys.readouterr().out.splitlines()
    assert line.startswith("FAIL guard ring: ")


def test_missing_box_file_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "demo.gds", ring())
    assert guard.main([str(gds), str(tmp_path / "none.guard.json")]) == 1
    assert capsys.readouterr().out.startswith("FAIL guard ring: cannot read the box file")


def test_missing_gds_fails(tmp_path, capsys):
    box_file = write_boxes(tmp_path / "demo.guard.json", [box()])
    assert guard.main([str(tmp_path / "demo.gds"), str(box_file)]) == 1
    assert capsys.readouterr().out.startswith("FAIL guard ring: no GDS at")


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "demo.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    box_file = write_boxes(tmp_path / "demo.guard.json", [box()])
    assert guard.main([str(gds), str(box_file)]) == 1
    assert capsys.readouterr().out.startswith("FAIL guard ring: ")


def test_cell_not_found_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "demo.gds", ring())
    box_file = write_boxes(tmp_path / "demo.guard.json", [box()], cell="other")
    assert guard.main([str(gds), str(box_file)]) == 1
    assert capsys.readouterr().out == f"FAIL guard ring: no cell other in {gds}\n"


def test_cell_argument_must_match_the_box_file(tmp_path, capsys):
    gds = write_gds(tmp_path / "demo.gds", ring())
    box_file = write_boxes(tmp_path / "demo.guard.json", [box()])
    assert guard.main([str(gds), str(box_file), "demo"]) == 0
    assert guard.main([str(gds), str(box_file), "inner"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("FAIL guard ring: ")


def test_crash_fails(tmp_path, capsys, monkeypatch):
    def crash(*args):
        raise RuntimeError("out of memory")
    monkeypatch.setattr(guard, "Rings", crash)
    status, lines = run(tmp_path, ring(), [box()], capsys)
    assert status == 1
    assert lines == [f"FAIL guard ring: the check of {tmp_path / 'demo.guard.json'} crashed: "
                     "RuntimeError('out of memory')"]


@pytest.mark.parametrize("count", [1, 4])
def test_wrong_argument_count_fails(capsys, count):
    assert guard.main(["x"] * count) != 0
    assert capsys.readouterr().out.startswith("FAIL guard ring: usage")


# make check-guard, run over a build folder of our own with the layouts taken as built

def check_guard(folder):
    return subprocess.run(["make", "--no-print-directory", "-f", str(MAKEFILE), "-o", "layouts",
                           f"PYTHON={sys.executable}", "check-guard"],
                          cwd=folder, capture_output=True, text=True, timeout=120)


def build_folder(tmp_path, cells):
    """build/gds and build/sascia for cells given as name to (shapes or None for no GDS, box list)."""
    for name, (shapes, boxes) in cells.items():
        (tmp_path / "build/gds").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build/sascia").mkdir(parents=True, exist_ok=True)
        if shapes is not None:
            write_gds(tmp_path / f"build/gds/{name}.gds", shapes, cell=name)
        write_boxes(tmp_path / f"build/sascia/{name}.guard.json", boxes, cell=name)
    return tmp_path


def test_make_check_guard_passes_every_cell(tmp_path):
    folder = build_folder(tmp_path, {"one": (ring(), [box()]), "two": (ring("ptap"), [box(tap="ptap")])})
    run = check_guard(folder)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == ["PASS guard ring one/pair: closed ntap ring, contacted along its length",
                                       "PASS guard ring two/pair: closed ptap ring, contacted along its length"]


@pytest.mark.parametrize("failing", ["one", "two"])
def test_make_check_guard_fails_on_one_failing_cell(tmp_path, failing):
    cells = {"one": (ring(), [box()]), "two": (ring(), [box()])}
    cells[failing] = (ring(contacts=False), [box()])
    run = check_guard(build_folder(tmp_path, cells))
    assert run.returncode != 0
    assert f"check-guard: guard ring check of {failing} failed" in run.stdout
    assert sum(line.startswith("PASS guard ring") for line in run.stdout.splitlines()) == 1


def test_make_check_guard_fails_on_a_box_file_without_gds(tmp_path):
    run = check_guard(build_folder(tmp_path, {"one": (ring(), [box()]), "two": (None, [box()])}))
    assert run.returncode != 0
    assert "FAIL guard ring: no GDS at build/gds/two.gds" in run.stdout


def test_make_check_guard_fails_without_box_files(tmp_path):
    (tmp_path / "build/sascia").mkdir(parents=True)
    run = check_guard(tmp_path)
    assert run.returncode != 0
    assert "check-guard: no guard ring box file in build/sascia" in run.stdout


# the real OTA, built by make before pytest runs

def test_ota_guard_ring_passes():
    gds, box_file = ROOT / "build/gds/ota.gds", ROOT / "build/sascia/ota.guard.json"
    assert gds.is_file() and box_file.is_file(), "build/gds/ota.gds or its box file is missing; run make first"
    run = subprocess.run([sys.executable, "-m", "sascia.guard", str(gds), str(box_file)], capture_output=True,
                         text=True, timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout == "PASS guard ring ota/input_pair: closed ntap ring, contacted along its length\n"
