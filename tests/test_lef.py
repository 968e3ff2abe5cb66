# =============================================================================
#  tests/test_lef.py    LEF writer refusals and antenna gate areas
# =============================================================================
from pathlib import Path

import klayout.db as db
import pytest

from crest import row
from crest.layout import lef
from crest.netlists import read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FILL = read.read_subckt(ROOT / "cells" / "crest_fill_1.spice", "crest_fill_1")
INV = read.read_subckt(ROOT / "cells" / "crest_inv_1.spice", "crest_inv_1")

# Drawn sizes in database units
SITE         = round(row.SITE_WIDTH / row.DBU)
HEIGHT       = round(row.ROW_HEIGHT / row.DBU)
INPUT        = db.Box(120, 2000, 360, 3000)
SECOND_INPUT = db.Box(120, 4000, 360, 5000)
OUTPUT       = db.Box(600, 2000, 840, 3000)


def write_gds(path, cell, pins, width=2 * SITE, height=HEIGHT, boundary=row.LAYERS["prBoundary"]):
    layout = db.Layout()
    layout.dbu = row.DBU
    top = layout.create_cell(cell)
    if boundary:
        top.shapes(layout.layer(*boundary)).insert(db.Box(0, 0, width, height))

    metal, pin, text = (layout.layer(*row.LAYERS[name]) for name in ("Metal1", "Metal1.pin", "Metal1.text"))
    for box, labels in pins:
        top.shapes(metal).insert(box)
        top.shapes(pin).insert(box)
        for label in labels:
            top.shapes(text).insert(db.Text(label, db.Trans(box.center())))

    layout.write(str(path))
    return path


def rails(width=2 * SITE, height=HEIGHT, vdd=("VDD",), vss=("VSS",)):
    return [(db.Box(0, -240, width, 240), vss), (db.Box(0, height - 240, width, height + 240), vdd)]


def inverter_pins():
    return rails() + [(INPUT, ("A",)), (OUTPUT, ("Y",))]


# ----------------------------------------------------------------------------
# Antenna gate area
# ----------------------------------------------------------------------------
# hand values: l = 0.13 um times the summed w x m of the devices on A
MULTIPLIED = [
    ("lef_inv_nmos_m2", 0.13 * (2 * 0.74 + 1.12), "0.338"),
    ("lef_inv_pmos_m3", 0.13 * (0.74 + 3 * 1.12), "0.533"),
]


@pytest.mark.parametrize("cell, gate, text", MULTIPLIED, ids=[case[0] for case in MULTIPLIED])
def test_gate_area_counts_the_multiplier(cell, gate, text):
    subckt = read.read_subckt(CASES / "lef_multiplier.spice", cell)
    assert lef.gate_areas(subckt) == {"A": pytest.approx(gate)}


def test_gate_area_of_single_devices():
    assert lef.gate_areas(INV) == {"A": pytest.approx(0.13 * (0.74 + 1.12))}


@pytest.mark.parametrize("cell, gate, text", MULTIPLIED, ids=[case[0] for case in MULTIPLIED])
def test_gate_area_in_the_abstract(tmp_path, cell, gate, text):
    subckt = read.read_subckt(CASES / "lef_multiplier.spice", cell)
    abstract = lef.abstract(write_gds(tmp_path / f"{cell}.gds", cell, inverter_pins()), cell, subckt)
    assert f"ANTENNAGATEAREA {text} LAYER Metal1 ;" in abstract


def test_writer_refuses_a_garbled_multiplier(tmp_path):
    cell = "lef_garbled_multiplier"
    write_gds(tmp_path / f"{cell}.gds", cell, inverter_pins())
    with pytest.raises(ValueError, match=f"{cell}.spice"):
        lef.write(cell, tmp_path, CASES, tmp_path / "lef")
    assert not (tmp_path / "lef").exists()


# ----------------------------------------------------------------------------
# Layout file and cell
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("drawn, asked, ok", [
    ("crest_fill_1", "crest_fill_1", True),
    ("crest_fill_2", "crest_fill_1", False),
    ("crest_fill_1", "crest_fill_2", False),
])
def test_layout_must_hold_the_cell(tmp_path, drawn, asked, ok):
    path = write_gds(tmp_path / "cell.gds", drawn, rails())
    if ok:
        assert lef.abstract(path, asked, FILL).startswith(f"MACRO {asked}\n")
    else:
        with pytest.raises(lef.LefError, match=f"holds no cell {asked}$"):
            lef.abstract(path, asked, FILL)


def test_layout_cell_must_be_a_top_cell(tmp_path):
    path = write_gds(tmp_path / "cell.gds", "crest_fill_1", rails())
    layout = db.Layout()
    layout.read(str(path))
    wrapper = layout.create_cell("wrapper")
    wrapper.insert(db.CellInstArray(layout.cell("crest_fill_1").cell_index(), db.Trans()))
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="crest_fill_1 is placed inside another cell"):
        lef.abstract(path, "crest_fill_1", FILL)


@pytest.mark.parametrize("shift, ok", [((0, 0), True), ((SITE, 0), False), ((0, -5), False)])
def test_boundary_starts_at_the_origin(tmp_path, shift, ok):
    path = write_gds(tmp_path / "crest_fill_1.gds", "crest_fill_1", rails())
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("crest_fill_1").transform(db.Trans(db.Vector(*shift)))
    layout.write(str(path))
    if ok:
        assert "SIZE 0.96 BY 6.72 ;" in lef.abstract(path, "crest_fill_1", FILL)
    else:
        with pytest.raises(lef.LefError, match="not at the origin"):
            lef.abstract(path, "crest_fill_1", FILL)


def test_missing_layout_is_refused(tmp_path):
    path = tmp_path / "crest_fill_1.gds"
    with pytest.raises(RuntimeError, match=r"crest_fill_1\.gds"):
        lef.abstract(path, "crest_fill_1", FILL)


def test_truncated_layout_is_refused(tmp_path):
    path = write_gds(tmp_path / "crest_fill_1.gds", "crest_fill_1", rails())
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(RuntimeError, match=r"crest_fill_1\.gds"):
        lef.abstract(path, "crest_fill_1", FILL)


@pytest.mark.parametrize("gds, spice", [(False, True), (True, False)])
def test_writer_refuses_a_missing_input(tmp_path, gds, spice):
    cells = tmp_path / "cells"
    cells.mkdir()
    if gds:
        write_gds(tmp_path / "crest_fill_1.gds", "crest_fill_1", rails())
    if spice:
        (cells / "crest_fill_1.spice").write_text((ROOT / "cells" / "crest_fill_1.spice").read_text())
    with pytest.raises((RuntimeError, ValueError), match="crest_fill_1"):
        lef.write("crest_fill_1", tmp_path, cells, tmp_path / "lef")
    assert not (tmp_path / "lef").exists()


# ----------------------------------------------------------------------------
# Boundary and sites
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("boundary, ok", [
    (row.LAYERS["prBoundary"], True),
    (None, False),
    ((row.LAYERS["prBoundary"][0], 0), False),
], ids=["drawn", "none", "datatype_0"])
def test_boundary_is_required(tmp_path, boundary, ok):
    path = write_gds(tmp_path / "crest_fill_1.gds", "crest_fill_1", rails(), boundary=boundary)
    if ok:
        assert "SIZE 0.96 BY 6.72 ;" in lef.abstract(path, "crest_fill_1", FILL)
    else:
        with pytest.raises(lef.LefError, match="crest_fill_1: no prBoundary"):
            lef.abstract(path, "crest_fill_1", FILL)


# one site height too tall, and one grid step either side of each limit
@pytest.mark.parametrize("width, height, ok", [
    (SITE,          HEIGHT,          True),
    (3 * SITE,      HEIGHT,          True),
    (SITE - 5,      HEIGHT,          False),
    (SITE + 5,      HEIGHT,          False),
    (SITE,          HEIGHT - 5,      False),
    (SITE,          HEIGHT + 5,      False),
    (SITE,          2 * HEIGHT,      False),
])
def test_boundary_is_whole_sites(tmp_path, width, height, ok):
    path = write_gds(tmp_path / "crest_fill_1.gds", "crest_fill_1", rails(width, height), width, height)
    size = [lef.number(value * row.DBU) for value in (width, height)]
    if ok:
        assert f"SIZE {size[0]} BY {size[1]} ;" in lef.abstract(path, "crest_fill_1", FILL)
    else:
        with pytest.raises(lef.LefError, match=f"{size[0]} x {size[1]} um is not a whole number of {row.SITE_NAME}"):
            lef.abstract(path, "crest_fill_1", FILL)


# ----------------------------------------------------------------------------
# Pin labels
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("labels, count", [
    (("VDD",),        1),
    (("VDD", "VDD"),  1),
    ((),              0),
    (("VDD", "VSS"),  2),
    (("VSS", "VDD"),  2),
    (("VDD", "vdd"),  2),
], ids=lambda value: "-".join(value) or "none" if isinstance(value, tuple) else str(value))
def test_one_label_per_pin_shape(tmp_path, labels, count):
    path = write_gds(tmp_path / "crest_fill_1.gds", "crest_fill_1", rails(vdd=labels))
    if count == 1:
        assert "PIN VDD\n" in lef.abstract(path, "crest_fill_1", FILL)
    else:
        with pytest.raises(lef.LefError, match=f"carries {count} labels"):
            lef.abstract(path, "crest_fill_1", FILL)


@pytest.mark.parametrize("first, second, ok", [
    ("A", "A", True),
    ("a", "a", True),
    ("A", "a", False),
    ("a", "A", False),
])
def test_one_spelling_per_pin(tmp_path, first, second, ok):
    pins = rails() + [(INPUT, (first,)), (SECOND_INPUT, (second,)), (OUTPUT, ("Y",))]
    path = write_gds(tmp_path / "crest_inv_1.gds", "crest_inv_1", pins)
    if ok:
        abstract = lef.abstract(path, "crest_inv_1", INV)
        pin = abstract.split(f"  PIN {first}\n")[1].split(f"  END {first}\n")[0]
        assert "RECT 0.12 2 0.36 3 ;" in pin and "RECT 0.12 4 0.36 5 ;" in pin
    else:
        with pytest.raises(lef.LefError, match="pin A is labelled both (A and a|a and A)$"):
            lef.abstract(path, "crest_inv_1", INV)


# ----------------------------------------------------------------------------
# Pins against the schematic's ports
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("subckt, pins, ok", [
    (FILL, [],                                                 True),
    (FILL, [(INPUT, ("A",))],                                  False),
    (INV,  [(INPUT, ("A",)), (OUTPUT, ("Y",))],                True),
    (INV,  [(INPUT, ("A",))],                                  False),
    (INV,  [(INPUT, ("A",)), (OUTPUT, ("Y",)), (SECOND_INPUT, ("B",))], False),
    (INV,  [(INPUT, ("A",)), (OUTPUT, ("Z",))],                False),
], ids=["fill", "fill_extra_A", "inv", "inv_missing_Y", "inv_extra_B", "inv_Z_for_Y"])
def test_pins_are_the_ports(tmp_path, subckt, pins, ok):
    path = write_gds(tmp_path / "cell.gds", "cell", rails() + pins)
    if ok:
        assert lef.abstract(path, "cell", subckt).count("  PIN ") == len(subckt.ports)
    else:
        with pytest.raises(lef.LefError, match="differ from the schematic's ports"):
            lef.abstract(path, "cell", subckt)
