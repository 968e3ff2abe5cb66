# =============================================================================
#  tests/test_layout.py    row numbers, stick parser, generator and LEF
# =============================================================================
import os
from pathlib import Path

import klayout.db as db
import pytest

from crest import row
from crest.layout import generate, lef, stick
from crest.netlists import read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INV = read.read_subckt(ROOT / "cells" / "crest_inv_1.spice", "crest_inv_1")


def build(name):
    return generate.CellLayout(stick.read(CASES / name)).build()


def builds_or_refuses(name, ok, message):
    if ok:
        assert build(name).width > 0
    else:
        with pytest.raises(generate.LayoutError, match=message):
            build(name)


def checked(name):
    parsed = stick.read(CASES / name)
    generate.check_devices(parsed, INV)
    return generate.CellLayout(parsed).build()


# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------
def test_kit_on_machine_is_taken():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / row.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    assert models.is_file(), f"{models} is not on this machine"
    assert row.check_kit(row.KIT) == row.KIT


def test_kit_not_on_machine_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        row.check_kit("nokit")


def test_plan_bands_are_clear():
    assert [band.name for band in row.check_bands()][0] == "vss_stripe"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gap, ok", [(0.21, True), (0.20, False), (-0.01, False)])
def test_band_spacing_limit(gap, ok, order):
    lower = row.Band("lower", 0.0, 1.0)
    upper = row.Band("upper", round(1.0 + gap, 3), 2.0)
    bands = (lower, upper)[::order]
    if ok:
        assert row.check_bands(bands)
    else:
        with pytest.raises(ValueError, match="upper"):
            row.check_bands(bands)


def test_band_overlap_named():
    with pytest.raises(ValueError, match="overlaps"):
        row.check_bands((row.NMOS, row.Band("intruder", 2.0, 2.3)))


@pytest.mark.parametrize("width, ok", [(0.21, True), (0.20, False)])
def test_pin_width_limit(width, ok):
    if ok:
        assert len(row.check_pin(width, 1.0, 5.0, 0.96)) >= 3
    else:
        with pytest.raises(ValueError, match="wide"):
            row.check_pin(width, 1.0, 5.0, 0.96)


@pytest.mark.parametrize("bottom, top, ok", [(0.84, 1.68, True), (0.85, 1.68, False), (0.84, 1.67, False)])
def test_pin_track_span_limit(bottom, top, ok):
    if ok:
        assert row.check_pin(0.21, bottom, top, 0.48) == [0.84, 1.26, 1.68]
    else:
        with pytest.raises(ValueError, match="free tracks"):
            row.check_pin(0.21, bottom, top, 0.48)


def test_pin_off_track_refused():
    with pytest.raises(ValueError, match="off"):
        row.check_pin(0.21, 1.0, 5.0, 0.97)


def test_widest_fingers_follow_bands():
    assert row.NMOS_MAX_WIDTH == 0.95
    assert row.PMOS_MAX_WIDTH == 1.78


# ----------------------------------------------------------------------------
# Stick parser
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("stick_garbled.stick", "unknown command 'gaurd'"),
    ("stick_unknown_command.stick", "unknown command 'frob'"),
    ("stick_incomplete.stick", "end on a diffusion net"),
    ("stick_no_cell.stick", "no cell line"),
    ("stick_twice.stick", "drawn twice"),
    ("stick_bad_coordinate.stick", "cannot be read"),
    ("stick_strip_short.stick", "takes X0 : ITEM"),
])
def test_stick_refused(name, message):
    with pytest.raises(stick.StickError, match=message):
        stick.read(CASES / name)


def test_missing_stick_file():
    with pytest.raises(stick.StickError, match="no such stick"):
        stick.read(CASES / "absent.stick")


def test_stick_reads_devices_and_nets():
    parsed = stick.read(CASES / "stick_inv_good.stick")
    devices = {device.name: device for device in parsed.devices}
    assert (devices["mn"].left, devices["mn"].gate, devices["mn"].right) == ("VSS", "A", "Y")
    assert devices["mp"].width == 1.12


# ----------------------------------------------------------------------------
# Generator against the schematic
# ----------------------------------------------------------------------------
def test_good_inverter_builds_on_four_sites():
    layout = checked("stick_inv_good.stick")
    assert layout.width == 1.92


@pytest.mark.parametrize("name, message", [
    ("stick_missing_device.stick", "mp of the schematic is not drawn"),
    ("stick_extra_device.stick", "mq is drawn but not in the schematic"),
    ("stick_wrong_width.stick", "drawn 0.7/0.13"),
    ("stick_wrong_net.stick", "joins VSS and Z"),
    ("stick_wrong_gate.stick", "gate is Y"),
    ("stick_wrong_kind.stick", "mp is drawn as nmos, the schematic has sg13_lv_pmos"),
    ("stick_wrong_length.stick", "drawn 0.74/0.135 um"),
])
def test_device_mismatch_refused(name, message):
    parsed = stick.read(CASES / name)
    with pytest.raises(generate.LayoutError, match=message):
        generate.check_devices(parsed, INV)


@pytest.mark.parametrize("name, message", [
    ("stick_pin_narrow.stick", "0.200 um wide, under 0.21"),
    ("stick_pin_offtrack.stick", "off the"),
    ("stick_pin_short.stick", "free tracks"),
    ("stick_too_wide.stick", "leaves the band"),
    ("stick_unknown_name.stick", "unknown name 'mx'"),
])
def test_layout_refused(name, message):
    with pytest.raises(generate.LayoutError, match=message):
        build(name)


@pytest.mark.parametrize("name, ok", [
    ("stick_guard_left_ok.stick", True),       # right end 4.80 um away
    ("stick_guard_right_far.stick", False),    # right end 4.81 um away
    ("stick_guard_left_far.stick", False),     # left end 4.81 um away
    ("stick_guard_two_ok.stick", True),
    ("stick_guard_two_right_far.stick", False),
    ("stick_guard_two_left_far.stick", False),
    ("stick_guard_none.stick", False),
])
def test_guard_contact_reach(name, ok):
    builds_or_refuses(name, ok, "guard|contact")


@pytest.mark.parametrize("name, ok", [
    ("stick_edge_keep_ok.stick", True),        # guard pad 0.110 um from the left edge
    ("stick_edge_keep_close.stick", False),    # 0.105 um
])
def test_metal_edge_keep(name, ok):
    if ok:
        assert build(name).width == 0.96
    else:
        with pytest.raises(generate.LayoutError, match="Metal1 comes 0.105 um from the left edge"):
            build(name)


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------
def cell_layout(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is not built; run make layouts"
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def texts(layout, cell):
    index = layout.find_layer(*row.LAYERS["Metal1.text"])
    return {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}


def test_c2_labels_every_probed_net():
    layout, cell = cell_layout("crest_c2_1")
    assert {"zb", "n1", "n2", "p1", "p2", "kn1", "kn2", "kp1", "kp2", "A", "B", "Z", "VDD", "VSS"} <= texts(layout, cell)


def test_c2_bands_hold():
    layout, cell = cell_layout("crest_c2_1")
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*row.LAYERS["Activ"])))
    well = db.Region(cell.begin_shapes_rec(layout.find_layer(*row.LAYERS["NWell"]))).bbox()
    assert well.top == round(row.NWELL.top * 1000) and well.bottom == round(row.NWELL.bottom * 1000)
    width = cell.bbox_per_layer(layout.find_layer(*row.LAYERS["prBoundary"])).width()
    for band in (row.P_GUARD, row.N_GUARD):
        stripe = db.Box(0, round(band.bottom * 1000), width, round(band.top * 1000))
        assert (db.Region(stripe) - activ).is_empty(), band.name


def test_fills_are_whole_sites():
    for sites in (1, 2, 4):
        layout, cell = cell_layout(f"crest_fill_{sites}")
        box = cell.bbox_per_layer(layout.find_layer(*row.LAYERS["prBoundary"]))
        assert box.width() == sites * 480 and box.height() == 6720


# ----------------------------------------------------------------------------
# LEF writer
# ----------------------------------------------------------------------------
def small_gds(tmp_path, width, labels, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("crest_fill_1")
    cell.shapes(layout.layer(*row.LAYERS["prBoundary"])).insert(db.Box(0, 0, width, 6720))
    for net, box in (("VSS", db.Box(0, -240, width, 240)), ("VDD", db.Box(0, 6480, width, 6960))):
        cell.shapes(layout.layer(*row.LAYERS["Metal1"])).insert(box)
        cell.shapes(layout.layer(*row.LAYERS["Metal1.pin"])).insert(box)
        if net in labels:
            cell.shapes(layout.layer(*row.LAYERS["Metal1.text"])).insert(db.Text(net, db.Trans(box.center() - db.Point(0, 0))))
    for points in extra:
        cell.shapes(layout.layer(*row.LAYERS["Metal1"])).insert(db.Polygon([db.Point(x, y) for x, y in points]))
    path = tmp_path / "crest_fill_1.gds"
    layout.write(str(path))
    return path


def test_lef_of_a_fill(tmp_path):
    subckt = read.read_subckt(ROOT / "cells" / "crest_fill_1.spice", "crest_fill_1")
    text = lef.abstract(small_gds(tmp_path, 480, ("VDD", "VSS")), "crest_fill_1", subckt)
    assert "CLASS CORE SPACER" in text and "SIZE 0.48 BY 6.72" in text and "USE GROUND" in text


def test_lef_refuses_an_unlabelled_pin(tmp_path):
    subckt = read.read_subckt(ROOT / "cells" / "crest_fill_1.spice", "crest_fill_1")
    with pytest.raises(lef.LefError, match="0 labels"):
        lef.abstract(small_gds(tmp_path, 480, ("VDD",)), "crest_fill_1", subckt)


def test_lef_refuses_a_part_site(tmp_path):
    subckt = read.read_subckt(ROOT / "cells" / "crest_fill_1.spice", "crest_fill_1")
    with pytest.raises(lef.LefError, match="whole number"):
        lef.abstract(small_gds(tmp_path, 490, ("VDD", "VSS")), "crest_fill_1", subckt)


def test_lef_refuses_pins_that_are_not_ports(tmp_path):
    subckt = read.read_subckt(ROOT / "cells" / "crest_inv_1.spice", "crest_inv_1")
    with pytest.raises(lef.LefError, match="differ from the schematic"):
        lef.abstract(small_gds(tmp_path, 480, ("VDD", "VSS")), "crest_fill_1", subckt)


@pytest.mark.parametrize("points", [
    [(100, 1000), (300, 1000), (100, 1200)],
    [(100, 1000), (300, 1000), (301, 1200), (100, 1200)],
])
def test_lef_refuses_a_slanted_shape(tmp_path, points):
    subckt = read.read_subckt(ROOT / "cells" / "crest_fill_1.spice", "crest_fill_1")
    with pytest.raises(lef.LefError, match="not Manhattan"):
        lef.abstract(small_gds(tmp_path, 480, ("VDD", "VSS"), [points]), "crest_fill_1", subckt)


def test_lef_input_and_output_directions():
    ports = lef.directions(INV)
    assert ports == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_row_datasheet_is_current():
    from crest import rowdoc
    assert (ROOT / "doc" / "row.rst").read_text() == rowdoc.text(), "run python3 -m crest.rowdoc doc/row.rst"


def test_lef_antenna_areas_of_the_inverter():
    # hand values: gate 0.13 x (0.74 + 1.12); drain 0.34 um of Activ past each gate
    subckt = read.read_subckt(ROOT / "cells" / "crest_inv_1.spice", "crest_inv_1")
    text = lef.abstract(ROOT / "build" / "gds" / "crest_inv_1.gds", "crest_inv_1", subckt)
    assert "ANTENNAGATEAREA 0.2418 LAYER Metal1" in text
    assert f"ANTENNADIFFAREA {round(0.34 * 0.74 + 0.34 * 1.12, 4)} LAYER Metal1" in text


@pytest.mark.parametrize("name, ok", [
    ("stick_poly_gap_ok.stick", True),        # 2.785 to 2.915 um, inside the 2.78 to 3.12 um gap
    ("stick_poly_gap_low.stick", False),      # bottom at 2.775 um
    ("stick_poly_gap_high.stick", False),     # top at 3.125 um
    ("stick_poly_on_guard.stick", False),
])
def test_poly_stays_in_its_bands(name, ok):
    builds_or_refuses(name, ok, "GatPoly")


def test_stacked_gates_without_a_contact():
    layout = build("stick_stacked_ok.stick")
    first, second = layout.placed["ma"], layout.placed["mb"]
    assert round(second.x - first.x, 3) == row.UNCONTACTED_PITCH
    activ = layout.shapes["Activ"].merged()
    gate = layout.box(second.x - 0.065, second.bottom - 0.18, second.x + 0.065, second.top + 0.18)
    crossing = (activ & db.Region(gate)).bbox()
    assert crossing.height() == 600, "the first device's Activ must not widen the second gate"


def test_stacked_gates_of_unequal_width_refused():
    with pytest.raises(generate.LayoutError, match="share one Activ range"):
        build("stick_stacked_unequal.stick")


def test_strip_without_device_refused():
    with pytest.raises(stick.StickError, match="no device"):
        stick.read(CASES / "stick_strip_without_device.stick")


@pytest.mark.parametrize("nmos, message", [
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1", "ng = 2"),
    ("Xmn Y A VSS Y sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1", "mn bulk is Y, the row ties it to VSS"),
])
def test_schematic_variant_refused(tmp_path, nmos, message):
    netlist = tmp_path / "crest_inv_1.spice"
    netlist.write_text(".subckt crest_inv_1 A Y VDD VSS\n" + nmos + "\n"
                       "Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n.ends\n")
    parsed = stick.read(CASES / "stick_inv_good.stick")
    with pytest.raises(generate.LayoutError, match=message):
        generate.check_devices(parsed, read.read_subckt(netlist, "crest_inv_1"))
