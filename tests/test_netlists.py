# =============================================================================
#  tests/test_netlists.py    SPICE reader and committed cell netlists
# =============================================================================

from pathlib import Path

import pytest

from crest.netlists.read import Device, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"

INVERTER = [
    Device("mn", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74, 0.13, 1, 1),
    Device("mp", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.12, 0.13, 1, 1),
]


def write_case(folder, body):
    path = folder / "case.spice"
    path.write_text(f"* case\n.subckt case_inv A Y VDD VSS\n{body}\n.ends\n")
    return path


# -----------------------------------------------------------------------------
#  Reader, good input
# -----------------------------------------------------------------------------


def test_reads_one_line_form():
    cell = read_subckt(CASES / "netlist_good.spice", "case_inv")
    assert cell.name == "case_inv"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.devices == INVERTER


def test_continuation_form_reads_the_same():
    cell = read_subckt(CASES / "netlist_continuation.spice", "CASE_INV")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.devices == INVERTER


def test_picks_the_named_subcircuit():
    cell = read_subckt(CASES / "netlist_good.spice", "case_other")
    assert cell.ports == ["P", "Q"]
    assert [device.name for device in cell.devices] == ["other"]


@pytest.mark.parametrize("text, width", [
    ("w=100u", 100.0),
    ("w=1e-4", 100.0),
    ("w='0.15u'", 0.15),
    ("w=150N", 0.15),
    ("w=0.00015m", 0.15),
])
def test_value_forms(tmp_path, text, width):
    path = write_case(tmp_path, f"Xmn Y A VSS VSS sg13_lv_nmos {text} l=0.13u")
    assert read_subckt(path, "case_inv").devices[0].w == width


# -----------------------------------------------------------------------------
#  Reader, errors
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("case, cell, message", [
    ("netlist_garbled.spice", "case_inv", r"garbled\.spice:4: cannot split into words"),
    ("netlist_missing_w.spice", "case_inv", "mp has no w"),
    ("netlist_unknown_model.spice", "case_inv", "unknown device model nokit_nmos"),
    ("netlist_missing_subckt.spice", "case_inv", "no subcircuit case_inv"),
    ("netlist_wrong_nets.spice", "case_inv", "has 3 nets"),
    ("netlist_absent.spice", "case_inv", "no such netlist file"),
])
def test_bad_case_files_raise(case, cell, message):
    with pytest.raises(ValueError, match=message):
        read_subckt(CASES / case, cell)


@pytest.mark.parametrize("body, message", [
    ("Xmn Y A VSS VSS sg13_lv_nmos w=100.1u l=0.13u", "outside 0 to 100 um"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0 l=0.13u", "outside 0 to 100 um"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74 l=0.13u", "plain number is read in metres"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u", "mn has no l"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74um l=0.13u", "cannot read w=0.74um"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w={2*wn} l=0.13u", "cannot read w="),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=0", "ng=0 is not a positive whole number"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1.5", "m=1.5 is not a positive whole number"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u w=0.8u l=0.13u", "gives w twice"),
    ("Xmn Y A VSS VSS w=0.74u sg13_lv_nmos l=0.13u", "follows the parameters"),
    ("Xmn Y A VSS VSS VDD sg13_lv_nmos w=0.74u l=0.13u", "has 5 nets"),
    ("Mmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "not a subcircuit call"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nXMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "appears twice"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w= l=0.13u", "cannot split into words"),
    (".subckt case_inner A\n.ends", ".subckt inside case_inv"),
])
def test_bad_lines_raise(tmp_path, body, message):
    with pytest.raises(ValueError, match=message):
        read_subckt(write_case(tmp_path, body), "case_inv")


@pytest.mark.parametrize("text, message", [
    ("+ A Y\n.subckt case_inv A Y\n.ends\n", "nothing to continue"),
    (".subckt case_inv A Y\n", "case_inv has no .ends"),
    (".ends\n", ".ends outside a subcircuit"),
    (".subckt case_inv A Y\n.ends\n.subckt case_inv A Y\n.ends\n", "defined twice"),
    (".subckt case_inv A A\n.ends\n", "port A is listed twice"),
])
def test_bad_structure_raises(tmp_path, text, message):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_subckt(path, "case_inv")


# -----------------------------------------------------------------------------
#  Committed cell netlists
# -----------------------------------------------------------------------------

C2_TOPOLOGY = {
    "mna1": ("sg13_lv_nmos", "zb", "A", "n1", "VSS"),
    "mnb1": ("sg13_lv_nmos", "n1", "B", "VSS", "VSS"),
    "mnb2": ("sg13_lv_nmos", "zb", "B", "n2", "VSS"),
    "mna2": ("sg13_lv_nmos", "n2", "A", "VSS", "VSS"),
    "mpa1": ("sg13_lv_pmos", "zb", "A", "p1", "VDD"),
    "mpb1": ("sg13_lv_pmos", "p1", "B", "VDD", "VDD"),
    "mpb2": ("sg13_lv_pmos", "zb", "B", "p2", "VDD"),
    "mpa2": ("sg13_lv_pmos", "p2", "A", "VDD", "VDD"),
    "mnkz1": ("sg13_lv_nmos", "zb", "Z", "kn1", "VSS"),
    "mnka": ("sg13_lv_nmos", "kn1", "A", "VSS", "VSS"),
    "mnkz2": ("sg13_lv_nmos", "zb", "Z", "kn2", "VSS"),
    "mnkb": ("sg13_lv_nmos", "kn2", "B", "VSS", "VSS"),
    "mpkz1": ("sg13_lv_pmos", "zb", "Z", "kp1", "VDD"),
    "mpka": ("sg13_lv_pmos", "kp1", "A", "VDD", "VDD"),
    "mpkz2": ("sg13_lv_pmos", "zb", "Z", "kp2", "VDD"),
    "mpkb": ("sg13_lv_pmos", "kp2", "B", "VDD", "VDD"),
    "mnz": ("sg13_lv_nmos", "Z", "zb", "VSS", "VSS"),
    "mpz": ("sg13_lv_pmos", "Z", "zb", "VDD", "VDD"),
}

# Stack members share one width, and so does each keeper stack.
C2_EQUAL_WIDTHS = [
    ("mna1", "mnb1", "mnb2", "mna2"),
    ("mpa1", "mpb1", "mpb2", "mpa2"),
    ("mnkz1", "mnka", "mnkz2", "mnkb"),
    ("mpkz1", "mpka", "mpkz2", "mpkb"),
]


def test_c2_topology():
    cell = read_subckt(CELLS / "crest_c2_1.spice", "crest_c2_1")
    assert cell.ports == ["A", "B", "Z", "VDD", "VSS"]
    found = {device.name: (device.model, device.d, device.g, device.s, device.b) for device in cell.devices}
    assert found == C2_TOPOLOGY
    assert {(device.l, device.ng, device.m) for device in cell.devices} == {(0.13, 1, 1)}

    width = {device.name: device.w for device in cell.devices}
    for group in C2_EQUAL_WIDTHS:
        assert len({width[name] for name in group}) == 1, group


def test_inverter_cell():
    cell = read_subckt(CELLS / "crest_inv_1.spice", "crest_inv_1")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.devices == INVERTER


@pytest.mark.parametrize("name", ["crest_tap_1", "crest_fill_1", "crest_fill_2", "crest_fill_4"])
def test_physical_cells_are_empty(name):
    cell = read_subckt(CELLS / f"{name}.spice", name)
    assert cell.ports == ["VDD", "VSS"]
    assert cell.devices == []


def test_every_cell_file_reads():
    files = sorted(CELLS.glob("*.spice"))
    assert files
    for path in files:
        text = path.read_text()
        assert text.startswith(f"* {path.stem}: schematic netlist\n"), path
        assert "Do not edit this file" in text, path
        assert read_subckt(path, path.stem).name == path.stem
