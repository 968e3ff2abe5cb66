# =============================================================================
#  tests/test_netlists.py    netlist paths, writer, reader and comparer
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from crest import library
from crest.netlists import compare, fallback, read, sources, write
from crest.netlists.read import Device, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY_SOURCES = CASES / "library_sources"
CELLS = ROOT / "cells"
HDL21_VENV = ROOT / "build" / "venv-hdl21"
IN_CI = os.environ.get("CI") == "true"

INVERTER = [
    Device("mn", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74, 0.13, 1, 1),
    Device("mp", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.12, 0.13, 1, 1),
]

SOURCES = {cell.name: cell for cell, _ in write.cells()}


def write_case(folder, body):
    path = folder / "case.spice"
    path.write_text(f"* case\n.subckt case_inv A Y VDD VSS\n{body}\n.ends\n")
    return path


def widened(netlist, device, width):
    circuit = next(netlist.each_circuit())
    circuit.device_by_name(device).set_parameter("W", width)
    return netlist


# -----------------------------------------------------------------------------
#  Reader, good input
# -----------------------------------------------------------------------------
def test_reads_one_line_form():
    cell = read_subckt(CASES / "netlist_one_line.spice", "case_inv")
    assert cell.name.lower() == "case_inv"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.devices == INVERTER


def test_reads_vlsirtools_form():
    assert read_subckt(CASES / "netlist_vlsirtools.spice", "case_inv").devices == INVERTER


def test_picks_the_named_subcircuit():
    cell = read_subckt(CASES / "netlist_one_line.spice", "case_other")
    assert cell.ports == ["P", "Q"]
    assert [device.name for device in cell.devices] == ["other"]


@pytest.mark.xfail(strict=True, reason="klayout.db's reader takes a '$' inline comment as nets and a model, "
                                       "so the line is refused as a call of an unknown model")
def test_reads_dollar_comment():
    assert read_subckt(CASES / "netlist_good.spice", "case_inv").devices == INVERTER


@pytest.mark.xfail(strict=True, reason="klayout.db's reader ends a statement at a comment line "
                                       "between continuation lines")
def test_reads_comment_inside_continuation():
    assert read_subckt(CASES / "netlist_continuation.spice", "CASE_INV").devices == INVERTER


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
    ("netlist_garbled.spice", "case_inv", r"garbled\.spice, line 4"),
    ("netlist_missing_w.spice", "case_inv", "mp has no w"),
    ("netlist_unknown_model.spice", "case_inv", "calls nokit_nmos, an unknown device model"),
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
    ("Xmn Y A VSS VSS sg13_lv_nmos w={2*wn} l=0.13u", "mn has no w, or one that cannot be read"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=0", "ng=0 is not a positive whole number"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1.5", "m=1.5 is not a positive whole number"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng={2*n}", "mn has an ng that cannot be read"),
    ("Xmn Y A VSS VSS VDD sg13_lv_nmos w=0.74u l=0.13u", "has 5 nets"),
    ("Mmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "not a subcircuit call"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nXMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "appears twice"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w= l=0.13u", "line 3: a parameter has an empty value"),
    ("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u\n+ l=", "line 3: a parameter has an empty value"),
])
def test_bad_lines_raise(tmp_path, body, message):
    with pytest.raises(ValueError, match=message):
        read_subckt(write_case(tmp_path, body), "case_inv")


def reader_miss(text, message, reason):
    """A refusal that klayout.db's reader does not make, kept as a listed miss."""
    return pytest.param(text, message, marks=pytest.mark.xfail(strict=True, reason=f"klayout.db's reader {reason}"))


@pytest.mark.parametrize("body, message", [
    reader_miss("Xmn Y A VSS VSS sg13_lv_nmos w=0.74um l=0.13u", "cannot read w=0.74um",
                "takes 0.74um as 0.74u, as ngspice does"),
    reader_miss("Xmn Y A VSS VSS sg13_lv_nmos w=0.74u w=0.8u l=0.13u", "gives w twice",
                "keeps the last of two equal keys"),
    reader_miss("Xmn Y A VSS VSS w=0.74u sg13_lv_nmos l=0.13u", "follows the parameters",
                "takes the last word that is not a parameter as the model"),
    reader_miss(".subckt case_inner A\n.ends", ".subckt inside case_inv",
                "takes a nested .subckt as a definition of its own"),
])
def test_bad_lines_the_reader_takes(tmp_path, body, message):
    with pytest.raises(ValueError, match=message):
        read_subckt(write_case(tmp_path, body), "case_inv")


@pytest.mark.parametrize("text, message", [
    (".subckt case_inv A Y\n.ends\n.subckt case_inv A Y\n.ends\n", "Redefinition of circuit CASE_INV"),
    (".subckt case_inv A A\n.ends\n", "port A of CASE_INV is listed twice"),
    reader_miss("+ A Y\n.subckt case_inv A Y\n.ends\n", "nothing to continue",
                "warns and skips a leading continuation line"),
    reader_miss(".subckt case_inv A Y\n", "case_inv has no .ends", "closes an open .subckt at the end of the file"),
    reader_miss(".ends\n", ".ends outside a subcircuit", "skips an .ends outside a subcircuit"),
])
def test_bad_structure_raises(tmp_path, text, message):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_subckt(path, "case_inv")


# -----------------------------------------------------------------------------
#  Writer
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("value, text", [(0.3, "0.3u"), (1.35, "1.35u"), (0.13, "0.13u"), (0.305, "0.305u"),
                                         (100.0, "100u")])
def test_sizes_written(value, text):
    assert write.um(value) == text


@pytest.mark.parametrize("value", [0.3025, 0.002, 0.0, -0.3])
def test_sizes_off_grid_refused(value):
    with pytest.raises(ValueError, match="multiple of the kit's 0.005 um grid"):
        write.um(value)


@pytest.mark.parametrize("value", [0.0, 1.5, -1.0])
def test_counts_refused(value):
    with pytest.raises(ValueError, match="not a positive whole number"):
        write.whole(value)


def test_written_form(tmp_path):
    path = tmp_path / "crest_inv_1.spice"
    write.write(fallback.elaborate(SOURCES["crest_inv_1"]), path, "crest.netlists.sources.inverter")
    assert path.read_text().splitlines()[4:] == [
        ".SUBCKT crest_inv_1 A Y VDD VSS",
        "Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1",
        "Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1",
        ".ENDS crest_inv_1",
    ]
    assert read_subckt(path, "crest_inv_1").devices == INVERTER


# -----------------------------------------------------------------------------
#  Comparer
# -----------------------------------------------------------------------------
def test_comparer_finds_equal_cells_equal():
    assert compare.differences(fallback.elaborate(SOURCES["crest_c2_1"]),
                               read.read_netlist(CASES / "netlist_c2_committed.spice")) == []


@pytest.mark.parametrize("order", ["changed first", "changed second"])
def test_comparer_finds_a_width_change(order):
    changed = widened(fallback.elaborate(SOURCES["crest_c2_1"]), "mnb1", 0.35)
    committed = read.read_netlist(CASES / "netlist_c2_committed.spice")
    pair = (changed, committed) if order == "changed first" else (committed, changed)
    found = compare.differences(*pair)
    assert any(line.startswith("device mnb1 / mnb1 has other sizes") for line in found), found


def test_comparer_finds_swapped_ports(tmp_path):
    text = (CASES / "netlist_c2_committed.spice").read_text()
    path = tmp_path / "swapped.spice"
    path.write_text(text.replace(".SUBCKT crest_c2_1 A B Z", ".SUBCKT crest_c2_1 B A Z"))
    found = compare.differences(fallback.elaborate(SOURCES["crest_c2_1"]), read.read_netlist(path))
    assert "CREST_C2_1: ports A B Z VDD VSS / B A Z VDD VSS" in found


def test_comparer_finds_another_cell():
    found = compare.differences(fallback.elaborate(SOURCES["crest_inv_1"]),
                                read.read_netlist(CASES / "netlist_c2_committed.spice"))
    assert "cells CREST_INV_1 / CREST_C2_1" in found


# -----------------------------------------------------------------------------
#  Fallback against the committed netlists
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(SOURCES))
def test_fallback_matches_committed(name):
    assert compare.differences(fallback.elaborate(SOURCES[name]), read.read_netlist(CELLS / f"{name}.spice")) == []


def test_fallback_width_change_caught_against_committed():
    changed = widened(fallback.elaborate(SOURCES["crest_c2_1"]), "mpz", 1.20)
    assert compare.differences(changed, read.read_netlist(CELLS / "crest_c2_1.spice"))


def test_committed_files_are_the_cells():
    assert sorted(path.stem for path in CELLS.glob("*.spice")) == sorted(SOURCES)


@pytest.mark.parametrize("name", sorted(SOURCES))
def test_committed_file_names_no_path(name):
    text = (CELLS / f"{name}.spice").read_text()
    assert text.startswith(f"* {name}: schematic netlist\n")
    assert "Do not edit this file" in text
    assert not {"hdl21", "fallback", "klayout", "vlsir"} & set(text.lower().replace(".", " ").split())


# -----------------------------------------------------------------------------
#  hdl21 path against the fallback
# -----------------------------------------------------------------------------
def hdl21_python():
    state = HDL21_VENV / "state"
    if state.is_file() and state.read_text().strip() == "ready":
        return HDL21_VENV / "env" / "bin" / "python"
    why = state.read_text().strip() if state.is_file() else "build/venv-hdl21 was not made (NETLIST_PATH=fallback?)"
    if IN_CI:
        pytest.fail(f"CI must run the hdl21 path, but {why}")
    pytest.skip(f"the hdl21 path is not built on this machine: {why}")


@pytest.fixture(scope="module")
def both_paths(tmp_path_factory):
    python = hdl21_python()
    folder = tmp_path_factory.mktemp("paths")
    subprocess.run([str(python), "-m", "crest.netlists.write", "--path", "hdl21", str(folder / "hdl21")],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    write.main(["--path", "fallback", str(folder / "fallback")])
    return folder


@pytest.mark.parametrize("name", sorted(SOURCES))
def test_paths_give_equal_circuits(both_paths, name):
    hdl21 = read.read_netlist(both_paths / "hdl21" / f"{name}.spice")
    assert compare.differences(fallback.elaborate(SOURCES[name]), hdl21) == []


@pytest.mark.parametrize("name", sorted(SOURCES))
def test_paths_give_equal_bytes(both_paths, name):
    assert (both_paths / "hdl21" / f"{name}.spice").read_bytes() == (both_paths / "fallback" / f"{name}.spice").read_bytes()


def test_paths_width_change_caught(both_paths):
    hdl21 = read.read_netlist(both_paths / "hdl21" / "crest_c2_1.spice")
    changed = widened(fallback.elaborate(SOURCES["crest_c2_1"]), "mna2", 0.35)
    found = compare.differences(changed, hdl21)
    assert any(line.startswith("device mna2 / mna2 has other sizes") for line in found), found


# -----------------------------------------------------------------------------
#  Library list
# -----------------------------------------------------------------------------
def test_library_lists_every_source_once():
    assert [cell.name for cell, _ in write.cells()] == library.cells()
    assert sorted(library.cells()) == sorted(sources.defined())


@pytest.mark.parametrize("case, message", [
    ("library_absent.toml", "No such file"),
    ("library_garbled.toml", "library_garbled.toml"),
    ("library_no_cells.toml", "no \\[library\\] cells list"),
    ("library_empty.toml", "no \\[library\\] cells list"),
    ("library_bad_name.toml", "cell name 'inv_1' is not crest_NAME"),
    ("library_twice.toml", "crest_inv_1 listed twice"),
])
def test_library_list_refused(case, message):
    with pytest.raises(library.LibraryError, match=message):
        library.cells(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("library_unknown_cell.toml", "crest_nand_9 has no source in tests/cases/library_sources"),
    ("library_short.toml", "crest_fill_1 has a source but is not in \\[library\\] cells"),
])
def test_library_against_sources_refused(case, message):
    with pytest.raises(library.LibraryError, match=message):
        write.cells(CASES / case, LIBRARY_SOURCES)


def test_library_order_is_kept():
    assert [cell.name for cell, _ in write.cells(CASES / "library_reordered.toml", LIBRARY_SOURCES)] == \
        ["crest_c2_1", "crest_inv_1", "crest_fill_1", "crest_tap_1"]


def test_library_cases_read_their_own_sources():
    assert sorted(sources.defined(LIBRARY_SOURCES)) == ["crest_c2_1", "crest_fill_1", "crest_inv_1", "crest_tap_1"]
    with pytest.raises(sources.SourceError, match="no folder of cell sources"):
        sources.defined(CASES / "library_absent")


def test_cell_defined_twice_refused(tmp_path):
    for name in ("first", "second"):
        (tmp_path / f"{name}.py").write_text('from crest.netlists.devices import Cell\n'
                                             'crest_x_1 = Cell("crest_x_1", kind="tap")\n')
    with pytest.raises(ValueError, match=r"crest_x_1 is defined in both \S*first.py and \S*second.py"):
        sources.defined(tmp_path)


def test_library_command_prints_the_list():
    run = subprocess.run([sys.executable, "-m", "crest.library"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.split() == library.cells()
