import math
import os
import re

import pytest

from sascia import gmid

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
HEADER = ",".join(gmid.COLUMNS)


def operating_point(device, corner, temp, l, w, current, vsb, tmp_path):
    """DC operating point of one transistor at a forced drain current, |Vds| = 1 V."""
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    instance = f"@m.x1.msky130_fd_pr__{device}"

    # the gate follows a high-gain servo that holds the drain 1 V from the source
    if device == PFET:
        circuit = [
            "vwell well 0 3.3",
            f"vsource s 0 {3.3 - vsb}",
            f"vref ref 0 {3.3 - vsb - 1.0}",
            f"ibias d 0 {current}",
            "eservo g 0 d ref 10000",
            f"x1 d g s well sky130_fd_pr__{device} w={w} l={l} nf=1",
        ]
    else:
        circuit = [
            "vdd vdd 0 3.3",
            f"vsource s 0 {vsb}",
            f"vref ref 0 {vsb + 1.0}",
            f"ibias vdd d {current}",
            "eservo g 0 ref d 10000",
            f"x1 d g s 0 sky130_fd_pr__{device} w={w} l={l} nf=1",
        ]
    names = ("gm", "id", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat")
    deck = "\n".join([
        "* gm/ID table check",
        f".lib {library} {corner}",
        f".temp {temp}",
        *circuit,
        ".control",
        "op",
        "print v(s) v(d) v(g) " + " ".join(f"{instance}[{name}]" for name in names),
        ".endc",
        ".end",
    ]) + "\n"
    output = gmid.run_ngspice(deck, tmp_path)

    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)", output, re.MULTILINE):
        values[name.split("[")[-1].rstrip("]")] = float(value)
    assert abs(abs(values["v(s)"] - values["v(d)"]) - 1.0) < 1e-3
    assert abs(abs(values["id"]) - current) < 1e-3 * current
    return {
        "gm_id": values["gm"] / abs(values["id"]),
        "cgg_w": (values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]) / w,
        "gds_id": values["gds"] / abs(values["id"]),
        "vgs": abs(values["v(g)"] - values["v(s)"]),
        "vdsat": values["vdsat"],
    }


@pytest.mark.ngspice
def test_input_pair_point_matches_simulation(tmp_path):
    simulated = operating_point(PFET, "ss", 125, 4, 40, 1e-6, 0.8, tmp_path)
    data = gmid.table(PFET, "ss", 125)
    for column in ("gm_id", "cgg_w"):
        value = data.lookup(column, "id_w", 1e-6 / 40, l=4, vsb=0.8)
        assert value == pytest.approx(simulated[column], rel=0.05, abs=0)


@pytest.mark.ngspice
def test_input_pair_point_between_temperatures_matches_simulation(tmp_path):
    # the default pair's 25 nA/um at 85 C, between the 27 and 125 C tables; 2 percent catches a 5 percent error
    simulated = operating_point(PFET, "ss", 85, 4, 40, 1e-6, 0.8, tmp_path)
    data = gmid.table(PFET, "ss", 85)
    for column in ("gm_id", "cgg_w", "gds_id"):
        value = data.lookup(column, "id_w", 1e-6 / 40, l=4, vsb=0.8)
        assert value == pytest.approx(simulated[column], rel=0.02, abs=0)
        for error in (0.95, 1.05):
            assert value * error != pytest.approx(simulated[column], rel=0.02, abs=0)
    assert data.lookup("vgs", "id_w", 1e-6 / 40, l=4, vsb=0.8) == pytest.approx(simulated["vgs"], abs=0.01)


@pytest.mark.ngspice
def test_output_branch_source_vdsat_matches_simulation(tmp_path):
    # a 5/20 pfet unit at 0.5 uA, ss, -40 C: BSIM's own Vdsat, against the table's at the same density
    simulated = operating_point(PFET, "ss", -40, 20, 5, 0.5e-6, 0.0, tmp_path)
    value = gmid.table(PFET, "ss", -40).lookup("vdsat", "id_w", 0.5e-6 / 5, l=20)
    assert 0.2 < simulated["vdsat"] < 0.35
    assert value == pytest.approx(simulated["vdsat"], abs=0.01)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the W = 10 um table misses the narrow-width shift of a 1 um nfet, "
                   "gm/ID comes out about 8 percent high")
def test_narrow_nfet_point_matches_simulation(tmp_path):
    simulated = operating_point(NFET, "tt", 27, 8, 1, 0.5e-6, 0.0, tmp_path)
    data = gmid.table(NFET, "tt", 27)
    assert data.lookup("gm_id", "id_w", 0.5e-6, l=8) == pytest.approx(simulated["gm_id"], rel=0.05)


def test_committed_tables_load():
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            for temp in gmid.TEMPS:
                data = gmid.table(device, corner, temp)
                assert data.lengths == [0.5, 1, 2, 4, 8, 12, 16, 20]
                assert data.vsb == [0.0, 0.4, 0.8, 1.2, 1.6, 2.0]

    # row l_um = 4, vsb = 0.8, vgs = 1.2
    data = gmid.table(PFET, "ss", 125)
    assert data.lookup("gm_id", "id_w", 3.7656e-08, l=4, vsb=0.8) == 13.295
    assert data.lookup("cgg_w", "vgs", 1.2, l=4, vsb=0.8) == 5.7176e-15
    assert data.lookup("vdsat", "vgs", 1.2, l=4, vsb=0.8) == 0.12673


# small tables

def write_case(tmp_path, lines, first=gmid.GENERATOR):
    path = tmp_path / f"{PFET}_tt_27.csv"
    path.write_text("\n".join([first, "# corner tt, temperature 27 C, W 10 um, nf 1, |Vds| 1 V", *lines]) + "\n")
    return path


GOOD_ROWS = [
    HEADER,
    "4,0,0.5,20,1e-9,3e-15,0.05,0.1",
    "4,0,1,15,1e-8,4e-15,0.04,0.15",
    "4,0,1.5,5,1e-6,5e-15,0.03,0.2",
    "4,0.4,0.5,22,1e-10,3e-15,0.05,0.1",
    "4,0.4,1,17,1e-9,4e-15,0.04,0.15",
    "4,0.4,1.5,7,1e-7,5e-15,0.03,0.2",
]


def test_missing_file(tmp_path):
    with pytest.raises(gmid.TableError, match=f"{PFET}_ss_125.csv"):
        gmid.table(PFET, "ss", 125, folder=tmp_path)


def test_garbled_number(tmp_path):
    rows = list(GOOD_ROWS)
    rows[2] = "4,0,1,15,1e-8x,4e-15,0.04,0.15"
    path = write_case(tmp_path, rows)
    with pytest.raises(gmid.TableError, match=re.escape(f"{path}:5")):
        gmid.table(PFET, "tt", 27, folder=tmp_path)


def test_missing_column(tmp_path):
    rows = [row.rsplit(",", 1)[0] for row in GOOD_ROWS]
    path = write_case(tmp_path, rows)
    with pytest.raises(gmid.TableError, match=f"{re.escape(str(path))}.*vdsat"):
        gmid.table(PFET, "tt", 27, folder=tmp_path)


def test_header_without_generator(tmp_path):
    path = write_case(tmp_path, GOOD_ROWS, first="# l_um, vsb, vgs")
    with pytest.raises(gmid.TableError, match=re.escape(f"{path}:1")):
        gmid.table(PFET, "tt", 27, folder=tmp_path)


def test_grid_points(tmp_path):
    write_case(tmp_path, GOOD_ROWS)
    data = gmid.table(PFET, "tt", 27, folder=tmp_path)
    assert data.lookup("gm_id", "id_w", 1e-8, l=4) == 15
    assert data.lookup("id_w", "gm_id", 15, l=4) == pytest.approx(1e-8, rel=1e-12)
    assert data.lookup("cgg_w", "vgs", 1.5, l=4, vsb=0.4) == 5e-15


def test_interpolation(tmp_path):
    write_case(tmp_path, GOOD_ROWS)
    data = gmid.table(PFET, "tt", 27, folder=tmp_path)
    assert data.lookup("gm_id", "id_w", 1e-7, l=4) == pytest.approx(10)
    assert data.lookup("gm_id", "vgs", 1.0, l=4, vsb=0.1) == pytest.approx(15.5)


def test_limits(tmp_path):
    write_case(tmp_path, GOOD_ROWS)
    data = gmid.table(PFET, "tt", 27, folder=tmp_path)
    cases = [
        dict(y="gm_id", x="id_w", value=1.01e-6, l=4),
        dict(y="gm_id", x="id_w", value=0.99e-9, l=4),
        dict(y="gm_id", x="id_w", value=0.0, l=4),
        dict(y="id_w", x="gm_id", value=20.01, l=4),
        dict(y="id_w", x="gm_id", value=4.99, l=4),
        dict(y="gm_id", x="vgs", value=1.51, l=4),
        dict(y="gm_id", x="vgs", value=1.0, l=2),
        dict(y="gm_id", x="vgs", value=1.0, l=4, vsb=0.41),
        dict(y="gm_id", x="vgs", value=1.0, l=4, vsb=-0.01),
        dict(y="gm_id", x="vth", value=1.0, l=4),
    ]
    for case in cases:
        with pytest.raises(gmid.TableError):
            data.lookup(**case)


def test_interpolated_vsb_needs_both_curves(tmp_path):
    # the vsb = 0.4 curve does not reach 1e-6 A/um, so vsb = 0.2 must not take it from vsb = 0 alone
    write_case(tmp_path, GOOD_ROWS)
    data = gmid.table(PFET, "tt", 27, folder=tmp_path)
    assert data.lookup("gm_id", "id_w", 1e-6, l=4) == 5
    with pytest.raises(gmid.TableError):
        data.lookup("gm_id", "id_w", 1e-6, l=4, vsb=0.2)


def test_gm_id_above_the_hump(tmp_path):
    rows = [
        HEADER,
        "4,0,0.2,30,1e-12,3e-15,0.05,0.07",
        "4,0,0.4,17,1e-11,3e-15,0.05,0.09",
        "4,0,0.6,18,1e-10,3e-15,0.05,0.11",
        "4,0,0.8,10,1e-8,4e-15,0.04,0.13",
        "4,0,1.0,5,1e-7,5e-15,0.03,0.15",
    ]
    write_case(tmp_path, rows)
    data = gmid.table(PFET, "tt", 27, folder=tmp_path)
    assert data.lookup("vgs", "gm_id", 18, l=4) == 0.6
    with pytest.raises(gmid.TableError):
        data.lookup("vgs", "gm_id", 18.01, l=4)
    assert data.lookup("gm_id", "vgs", 0.2, l=4) == 30


# blends between two swept temperatures

def write_temperature(tmp_path, temp, rows):
    path = tmp_path / f"{PFET}_tt_{temp}.csv"
    path.write_text("\n".join([gmid.GENERATOR, f"# corner tt, temperature {temp} C", HEADER, *rows]) + "\n")


COLD_ROWS = ["4,0,0.5,20,1e-9,3e-15,0.05,0.1", "4,0,1,15,1e-8,4e-15,0.04,0.15", "4,0,1.5,5,1e-6,5e-15,0.03,0.2"]
HOT_ROWS = ["4,0,0.5,18,1e-8,3.5e-15,0.06,0.1", "4,0,1,12,1e-7,4.5e-15,0.05,0.15", "4,0,1.5,6,5e-7,5.5e-15,0.04,0.2"]


@pytest.fixture
def halfway(tmp_path):
    # 76 C is halfway from 27 to 125 C
    write_temperature(tmp_path, 27, COLD_ROWS)
    write_temperature(tmp_path, 125, HOT_ROWS)
    return gmid.table(PFET, "tt", 76, folder=tmp_path)


def test_blend_at_equal_current_density(halfway):
    # at 1e-8 A/um the cold table is at 1.0 V and gm/ID 15, the hot one at 0.5 V and 18
    assert halfway.lookup("vgs", "id_w", 1e-8, l=4) == pytest.approx(0.75)
    assert halfway.lookup("gm_id", "id_w", 1e-8, l=4) == pytest.approx(16.5)
    assert halfway.lookup("cgg_w", "id_w", 1e-8, l=4) == pytest.approx(3.75e-15, rel=1e-9)
    assert halfway.lookup("gds_id", "id_w", 1e-8, l=4) == pytest.approx(0.05)

    # 1e-7 A/um is halfway in ln(ID/W) along the cold curve, 1.25 V and gm/ID 10, and a hot row, 1.0 V and 12
    assert halfway.lookup("vgs", "id_w", 1e-7, l=4) == pytest.approx(1.125)
    assert halfway.lookup("gm_id", "id_w", 1e-7, l=4) == pytest.approx(11)
    assert halfway.lookup("id_w", "vgs", 1.125, l=4) == pytest.approx(1e-7, rel=1e-9)
    assert halfway.lookup("id_w", "gm_id", 11, l=4) == pytest.approx(1e-7, rel=1e-9)


def test_blend_ends_at_the_top_of_the_sweep(halfway):
    # both tables end at 1.5 V, with 1e-6 and 5e-7 A/um, blended there at equal Vgs
    assert halfway.lookup("gm_id", "vgs", 1.5, l=4) == pytest.approx(5.5)
    assert halfway.lookup("id_w", "vgs", 1.5, l=4) == pytest.approx(math.sqrt(1e-6 * 5e-7), rel=1e-9)
    with pytest.raises(gmid.TableError):
        halfway.lookup("gm_id", "vgs", 1.51, l=4)


def test_blend_needs_both_tables(halfway):
    # below 1e-8 A/um only the cold table has rows, above 7.07e-7 A/um neither
    with pytest.raises(gmid.TableError, match="_27.csv and _125.csv at 76 C"):
        halfway.lookup("gm_id", "id_w", 0.99e-8, l=4)
    with pytest.raises(gmid.TableError):
        halfway.lookup("gm_id", "id_w", 7.1e-7, l=4)


def test_swept_temperature_given_as_float_reads_its_table(tmp_path):
    write_temperature(tmp_path, 27, COLD_ROWS)
    assert gmid.table(PFET, "tt", 27.0, folder=tmp_path).lookup("gm_id", "vgs", 1.0, l=4) == 15


def test_blend_without_its_upper_table(tmp_path):
    write_temperature(tmp_path, 27, COLD_ROWS)
    with pytest.raises(gmid.TableError, match=f"{PFET}_tt_125.csv: cannot read"):
        gmid.table(PFET, "tt", 76, folder=tmp_path)


def test_temperature_outside_the_sweep(tmp_path):
    write_temperature(tmp_path, 27, COLD_ROWS)
    write_temperature(tmp_path, 125, HOT_ROWS)
    for temp in (125.5, -40.5):
        with pytest.raises(gmid.TableError, match=f"{temp:g} C is outside the swept span, -40 to 125 C"):
            gmid.table(PFET, "tt", temp, folder=tmp_path)
