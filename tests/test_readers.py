# =============================================================================
#  tests/test_readers.py    crest views through yosys, OpenROAD, OpenSTA, Icarus
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

from crest import library
from crest.char import cells, readers
from tests import planted

ROOT       = Path(__file__).resolve().parents[1]
CASES      = Path(__file__).parent / "cases"
FAULTS     = Path(__file__).parent / "faults"
LIB        = ROOT / "lib" / "typ_1p20V_25C" / "crest.lib"
HOLD       = CASES / "readers_c2_hold.v"
WIRES      = {"crest_c2_1": CASES / "readers_c2_wires.v", "crest_c2rn_1": CASES / "readers_c2rn_wires.v"}
C2         = cells.cell("crest_c2_1")
C_ELEMENTS = [name for name in library.cells() if cells.cell(name).kind == "celement"]
NAND       = {"sg13g2_nand2_1": 1}

# the regenerated form: footprints of the library's own, IQ an internal pin
OLD_Z = '    pin (Z) {\n      direction : "output";\n      function : "IQ";\n      internal_node : "IQ";\n'
NEW_Z = ('    pin (IQ) {\n      direction : "internal";\n      internal_node : "IQ";\n    }\n'
         '    pin (Z) {\n      direction : "output";\n      state_function : "IQ";\n')
OLD_FOOTPRINTS = ('cell_footprint : "inv"', 'cell_footprint : "c2"')
NEW_FOOTPRINTS = ('cell_footprint : "crest_inv"', 'cell_footprint : "crest_c2"')


def case_lib(tmp_path, case, form):
    path = CASES / case
    if form == "old":
        return path
    text = path.read_text()
    for old, new in zip((OLD_Z, *OLD_FOOTPRINTS), (NEW_Z, *NEW_FOOTPRINTS)):
        text = text.replace(old, new)
    assert text != path.read_text()
    (tmp_path / case).write_text(text)
    return tmp_path / case


# -----------------------------------------------------------------------------
#  Tool runs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("run", [readers.abc_map, readers.equiv_cells, readers.lib_ports],
                         ids=["abc", "equiv", "sta"])
def test_a_missing_liberty_fails(tmp_path, run):
    with pytest.raises(readers.ReaderError, match="missing.lib: no such file"):
        run(tmp_path, CASES / "missing.lib")


def test_a_tool_that_cannot_start_fails(tmp_path):
    with pytest.raises(readers.ReaderError, match="Permission denied"):
        readers.run([str(CASES / "readers_ports.txt")], tmp_path, "none")


# -----------------------------------------------------------------------------
#  ABC mapping
# -----------------------------------------------------------------------------
def test_abc_maps_onto_the_committed_lib(tmp_path):
    assert readers.abc_map(tmp_path, LIB) == NAND


@pytest.mark.parametrize("form", ["old", "new"])
def test_abc_refuses_the_bare_function_iq(tmp_path, form):
    lib = case_lib(tmp_path, "readers_c2_function.lib", form)
    if form == "old":
        with pytest.raises(readers.ReaderError, match="ABC script did not complete"):
            readers.abc_map(tmp_path / "abc", lib)
    else:
        assert readers.abc_map(tmp_path / "abc", lib) == NAND


STAT = """\
=== crest_nand2 ===

        +----------Local Count, excluding submodules.
        | 
        6 wires
        3 ports
        1 cells
        1   sg13g2_nand2_1

End of script.
"""


def test_abc_counts_read_the_last_stat():
    assert readers.abc_counts(STAT.replace("        1   sg13g2_nand2_1", "        1   $_NAND_", 1) + STAT) == NAND


@pytest.mark.parametrize("log, code, message", [
    (STAT, 1, "yosys exited with code 1"),
    ("ERROR: Can't open input file\n" + STAT, 0, "yosys: ERROR: Can't open"),
    (STAT.replace("sg13g2_nand2_1", "$_NAND_"), 0, r"no mapped cell, only \$_NAND_"),
    (STAT.replace("1 cells", "2 cells"), 0, "2 cells, 1 listed"),
    (STAT.replace("1 cells", "1 cell"), 0, "no cell statistics"),
], ids=["exit", "error", "unmapped", "total", "no-stat"])
def test_abc_counts_refuse_a_failed_or_garbled_log(log, code, message):
    with pytest.raises(readers.ReaderError, match=message):
        readers.abc_counts(log, code)


# -----------------------------------------------------------------------------
#  Equivalent cells
# -----------------------------------------------------------------------------
EQUIV = (CASES / "readers_equiv.txt").read_text()

# the cells that the captured reports of tests/cases were taken on
CASE_CELLS = ["crest_inv_1", "crest_inv_2", "crest_tap_1", "crest_fill_1", "crest_fill_2", "crest_fill_4", "crest_c2_1"]


def test_committed_lib_swaps_only_within_a_structure(tmp_path):
    blocks = readers.equiv_cells(tmp_path, LIB)
    assert readers.equiv_offences(blocks) == []
    assert blocks["crest_inv_1"] == ["crest_inv_1", "crest_inv_2"]


@pytest.mark.parametrize("form, offences", [
    ("old", [("crest_inv_1", "sg13g2_inv_1"), ("crest_inv_1", "sg13g2_inv_2")]),
    ("new", []),
])
def test_bare_footprint_inv_swaps_with_the_kit(tmp_path, form, offences):
    lib = case_lib(tmp_path, "readers_inv_footprint.lib", form)
    blocks = readers.equiv_cells(tmp_path / "equiv", lib, ["crest_inv_1"])
    assert readers.equiv_offences(blocks) == offences


def test_equiv_report_of_the_old_lib():
    blocks = readers.equiv_blocks(EQUIV, CASE_CELLS)
    assert blocks["crest_inv_2"] == ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "crest_inv_1", "crest_inv_2"]
    assert len(readers.equiv_offences(blocks)) == 5


@pytest.mark.parametrize("old, new, message", [
    ("4 cells are equivalent to crest_inv_1", "3 cells are equivalent to crest_inv_1",
     "crest_inv_1: 3 equivalent cells announced, 4 listed"),
    ("\ncrest_c2_1  ", "\ncrest_c2_1 * ", "crest_c2_1: unreadable row"),
    ("equivalent to crest_c2_1 with", "equivalent to crest_c2_1 by", "7 equivalence blocks, 6 of them readable"),
    ("The following 1 cells are equivalent to crest_c2_1", "", "no equivalence block for crest_c2_1"),
    ("\n=====", "\n-----", "7 equivalence blocks, 6 of them readable"),
], ids=["count", "row", "header", "missing", "frame"])
def test_equiv_report_garbled_fails(old, new, message):
    assert old in EQUIV
    with pytest.raises(readers.ReaderError, match=message):
        readers.equiv_blocks(EQUIV.replace(old, new, 1), CASE_CELLS)


@pytest.mark.parametrize("blocks, offences", [
    ({"crest_fill_1": ["crest_fill_1", "crest_fill_2", "crest_fill_4"]}, []),
    ({"crest_inv_1": ["crest_inv_1", "crest_c2_1"]}, [("crest_inv_1", "crest_c2_1")]),
    ({"sg13g2_inv_1": ["sg13g2_inv_1"]}, [("sg13g2_inv_1", "sg13g2_inv_1")]),
], ids=["fill", "structure", "kit"])
def test_offences_are_other_structures_and_other_libraries(blocks, offences):
    assert readers.equiv_offences(blocks) == offences


# -----------------------------------------------------------------------------
#  OpenSTA ports
# -----------------------------------------------------------------------------
PORTS = (CASES / "readers_ports.txt").read_text()


def test_committed_lib_ports_all_have_a_direction(tmp_path):
    ports = readers.lib_ports(tmp_path, LIB)
    assert readers.unknown_ports(ports) == []
    assert ports["crest_c2_1"] == {"IQ": "internal", "Z": "output", "A": "input", "B": "input"}


@pytest.mark.parametrize("form, unknown", [("old", [("crest_c2_1", "IQ")]), ("new", [])])
def test_bare_function_iq_leaves_iq_unknown(tmp_path, form, unknown):
    lib = case_lib(tmp_path, "readers_c2_function.lib", form)
    assert readers.unknown_ports(readers.lib_ports(tmp_path / "sta", lib, ["crest_c2_1"])) == unknown


def test_ports_report_of_the_old_lib():
    ports = readers.sta_ports(PORTS, CASE_CELLS)
    assert ports["crest_inv_1"] == {"Y": "output", "A": "input"} and ports["crest_tap_1"] == {}
    assert readers.unknown_ports(ports) == [("crest_c2_1", "IQ")]


@pytest.mark.parametrize("old, new, code, message", [
    (" IQ unknown", " IQ unknwn", 0, "unreadable port line ' IQ unknwn'"),
    ("Cell crest_tap_1", "Cell crest_tap", 0, "no report of crest_tap_1"),
    ("", "Error: cannot read file crest.lib.\n", 1, "sta exited with code 1: Error: cannot read"),
], ids=["direction", "missing", "exit"])
def test_ports_report_garbled_fails(old, new, code, message):
    with pytest.raises(readers.ReaderError, match=message):
        readers.sta_ports(PORTS.replace(old, new, 1), CASE_CELLS, code)


# -----------------------------------------------------------------------------
#  Icarus
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("level, first", [("x", False), ("z", True)])
@pytest.mark.parametrize("name", C_ELEMENTS)
def test_committed_c_element_gives_the_exact_output_on_an_unknown_input(tmp_path, name, level, first):
    cell = cells.cell(name)
    pins = cell.inputs[:1] if first else None
    assert readers.tour_mismatches(tmp_path, ROOT / "verilog" / f"{name}.v", cell, level, pins) == []


def test_a_model_that_holds_through_an_unknown_input_fails(tmp_path):
    assert readers.tour_mismatches(tmp_path / "x", HOLD, C2) == [
        "A=x B=1 held 0: Z 0, x wanted", "A=0 B=x held 1: Z 1, x wanted",
        "A=1 B=x held 0: Z 0, x wanted", "A=x B=0 held 1: Z 1, x wanted"]
    assert readers.tour_mismatches(tmp_path / "z", HOLD, C2, "z", ("A",)) == [
        "A=z B=1 held 0: Z 0, x wanted", "A=z B=0 held 1: Z 1, x wanted"]


@pytest.mark.parametrize("split", [False, True], ids=["together", "delta"])
@pytest.mark.parametrize("name", C_ELEMENTS)
def test_committed_c_element_gives_the_exact_output_when_two_inputs_change_in_one_step(tmp_path, name, split):
    assert readers.pair_mismatches(tmp_path, ROOT / "verilog" / f"{name}.v", cells.cell(name), split) == []


# the models of 268309c woke on three continuous wires, and these steps
# caught the block between one wire and the next
@pytest.mark.parametrize("name, missed", [
    ("crest_c2_1", ["A=0 B=0 held 0, A=x then B=1: Z 1, x wanted",
                    "A=1 B=1 held 1, A=x then B=0: Z 0, x wanted",
                    "A=0 B=0 held 0, B=x then A=1: Z 1, x wanted"]),
    ("crest_c2rn_1", ["A=1 B=1 RN=0 held 0, RN=1 then B=x: Z 1, x wanted"]),
])
def test_a_model_woken_by_condition_wires_fails_two_inputs_in_one_step(tmp_path, name, missed):
    found = readers.pair_mismatches(tmp_path, WIRES[name], cells.cell(name))
    assert [label for label in missed if label not in found] == []


def planted_models(tmp_path, patch):
    """Models written from the committed Liberty by a copy of the Verilog
    writer with one planted bug."""
    source = planted.patched(tmp_path / "source", FAULTS / patch, ROOT / "crest" / "char" / "verilog.py")
    spec = importlib.util.spec_from_file_location(f"planted_{source.stem}", source)
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    writer.write_all(tmp_path, LIB)
    return tmp_path / "verilog"


@pytest.mark.parametrize("patch", ["verilog_blocking.patch", "verilog_last_branch.patch"])
def test_a_model_whose_last_wake_does_not_decide_fails_the_split_pair_tour(tmp_path, patch):
    found = readers.pair_mismatches(tmp_path / "run", planted_models(tmp_path, patch) / "crest_c2_1.v", C2, True)
    assert "A=0 B=1 held 0, A=1 then B=0: Z 1, 0 wanted" in found


def test_pair_tour_sets_both_inputs_in_both_orders_from_every_stored_state():
    steps, wanted, labels = readers.pair_tour(C2)
    changes = steps[2::3]
    assert len(changes) == len(C2.states()) * 2 * 16
    assert [list(change) for change in changes[:16]] == [["A", "B"]] * 16
    assert [list(change) for change in changes[16:32]] == [["B", "A"]] * 16
    assert {(change["A"], change["B"]) for change in changes[:16]} == {(a, b) for a in "01xz" for b in "01xz"}
    assert "B = 1'bx; A = 1'b1;" in readers.testbench(C2, [{"B": "x", "A": "1"}])
    assert "B = 1'bx; #0 A = 1'b1;" in readers.testbench(C2, [{"B": "x", "A": "1"}], split=True)
    assert labels[2] == "A=0 B=0 held 0, A=0 then B=0" and wanted[2] == "0"


@pytest.mark.parametrize("name, levels, state, output", [
    ("crest_c2_1", {"A": "x", "B": "1"}, 0, "x"),
    ("crest_c2_1", {"A": "1", "B": "x"}, 0, "x"),
    ("crest_c2_1", {"A": "x", "B": "0"}, 0, "0"),
    ("crest_c2_1", {"A": "0", "B": "z"}, 1, "x"),
    ("crest_c2_1", {"A": "x", "B": "z"}, 1, "x"),
    ("crest_c2_1", {"A": "1", "B": "1"}, 0, "1"),
    ("crest_c2rn_1", {"A": "x", "B": "z", "RN": "0"}, 1, "0"),
    ("crest_c2rn_1", {"A": "0", "B": "0", "RN": "x"}, 0, "0"),
    ("crest_c2rn_1", {"A": "1", "B": "1", "RN": "x"}, 1, "x"),
    ("crest_c2rn_1", {"A": "1", "B": "x", "RN": "1"}, 1, "1"),
])
def test_exact_output_is_the_one_value_of_every_completion(name, levels, state, output):
    assert readers.exact(cells.cell(name), levels, state) == output


@pytest.mark.parametrize("levels", [{"A": "q", "B": "1"}, {"A": "1"}, {"A": "1", "B": "1", "C": "0"}],
                         ids=["garbled", "short", "extra"])
def test_exact_output_refuses_a_garbled_or_partial_vector(levels):
    with pytest.raises(readers.ReaderError, match="is not every input of crest_c2_1"):
        readers.exact(C2, levels, 0)


def test_pair_tour_refuses_a_missing_model(tmp_path):
    with pytest.raises(readers.ReaderError, match="no such file"):
        readers.pair_mismatches(tmp_path, CASES / "missing.v", C2)


def test_simulate_reads_every_step(tmp_path):
    steps = [{"A": "1", "B": "1"}, {"A": "0"}, {"B": "0"}, {"B": "z"}]
    assert readers.simulate(tmp_path, HOLD, C2, steps) == ["1", "1", "0", "0"]


@pytest.mark.parametrize("old, new, message", [
    ("(0.3058, 0.3364)", "(2.5, 0.3364)", "a path of 2.5 ns"),
    ("(0.3058, 0.3364)", "(0.3058, 0.1:0.2:0.3)", "unreadable path delay '0.1:0.2:0.3'"),
    ("`timescale 1ns/1ps", "`timescale 1us/1ps", "a path of 336.4 ns"),
    ("`timescale 1ns/1ps", "", "no readable `timescale"),
    ("endmodule", "", "iverilog exited with code"),
    ("  assign Z = IQ;", '  assign Z = IQ;\n  final $fatal(1, "late");', "vvp exited with code 1"),
    ("  assign Z = IQ;", '  assign Z = IQ;\n  initial $error("early");', "vvp: ERROR"),
], ids=["slow", "min-typ-max", "microseconds", "no-timescale", "garbled", "fatal", "error"])
def test_simulate_refuses_a_slow_or_broken_model(tmp_path, old, new, message):
    assert old in HOLD.read_text()
    model = tmp_path / "crest_c2_1.v"
    model.write_text(HOLD.read_text().replace(old, new))
    with pytest.raises(readers.ReaderError, match=message):
        readers.simulate(tmp_path / "run", model, C2, [{"A": "0", "B": "0"}])


def test_simulate_refuses_a_missing_model_or_a_bad_step(tmp_path):
    with pytest.raises(readers.ReaderError, match="no such file"):
        readers.simulate(tmp_path, CASES / "missing.v", C2, [{"A": "0"}])
    with pytest.raises(readers.ReaderError, match="is not an input"):
        readers.simulate(tmp_path, HOLD, C2, [{"A": "2"}])
    with pytest.raises(readers.ReaderError, match="is not an input"):
        readers.simulate(tmp_path, HOLD, C2, [{"Z": "0"}])


def test_sim_values_read_steps_in_their_order():
    assert readers.sim_values("step 1 x\nstep 0 z\nstep 2 0\n", 3) == ["z", "x", "0"]


@pytest.mark.parametrize("log, message", [
    ("step 0 1\nstep 2 0\n", "no output after step 1 of 3"),
    ("step 0 1\nstep 1 q\nstep 2 0\n", "step 1: unreadable output 'q'"),
], ids=["short", "garbled"])
def test_sim_values_refuse_a_short_or_garbled_log(log, message):
    with pytest.raises(readers.ReaderError, match=message):
        readers.sim_values(log, 3)
