# =============================================================================
#  tests/test_kinds.py    cell descriptions and the kinds they name
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from crest.char import cells, corners, decks, liberty, readers, run, tables, verilog
from crest.char.__main__ import characterise
from crest.netlists import fallback, sources, write
from crest.netlists.devices import KINDS as KIND_NAMES, Cell

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KINDS = CASES / "sources_kinds"
UNKNOWN = CASES / "sources_unknown_kind"
CORNER = "typ_1p20V_25C"

# the first two transitions and loads of the index keep the runs few
SMALL = decks.Grid(decks.SLEWS_NS[:2], decks.LOADS_PF[:2])


# -----------------------------------------------------------------------------
#  Descriptions
# -----------------------------------------------------------------------------
def test_series_depth_of_the_library():
    described = sources.defined()
    depths = {name: described[name][0].series_depth() for name in ("crest_inv_1", "crest_c2_1", "crest_c2rn_1")}
    assert depths == {"crest_inv_1": 1, "crest_c2_1": 2, "crest_c2rn_1": 3}
    assert cells.cell("crest_c2rn_1").depth == 3 and cells.cell("crest_fill_1").depth == 1


def stacked(nmos, pmos):
    """An output node y over NMOS and PMOS stacks of the given heights."""
    cell = Cell("crest_s_1", ("A",), ("Y",), kind="inverter")
    for kind, height, rail in (("nmos", nmos, "VSS"), ("pmos", pmos, "VDD")):
        nets = ["Y", *[f"{kind}{index}" for index in range(1, height)], rail]
        for index in range(height):
            getattr(cell, kind)(f"m{kind}{index}", d=nets[index], g="A", s=nets[index + 1], w=0.5)
    return cell


@pytest.mark.parametrize("nmos, pmos, depth", [(3, 1, 3), (1, 3, 3), (2, 2, 2), (4, 2, 4)])
def test_series_depth_takes_the_deeper_side(nmos, pmos, depth):
    assert stacked(nmos, pmos).series_depth() == depth


def test_series_depth_takes_the_shorter_path_to_a_rail():
    cell = stacked(3, 1)
    cell.nmos("mshort", d="Y", g="A", s="VSS", w=0.5)
    assert cell.series_depth() == 1


def test_series_depth_without_a_shared_node():
    cell = Cell("crest_s_1", (), ("HI", "LO"), kind="tie")
    cell.pmos("mp", d="HI", g="LO", s="VDD", w=0.5)
    cell.nmos("mn", d="LO", g="HI", s="VSS", w=0.5)
    assert cell.series_depth() == 0


@pytest.mark.parametrize("depth, extra", [(1, 0.0), (2, 0.0), (3, 1.0), (4, 2.0)])
def test_window_grows_past_the_second_series_transistor(depth, extra):
    point = decks.Point(0, 0, SMALL)
    plain = cells.Cell("crest_s_1", "celement", ("A", "B"), ("Z",))
    deeper = cells.Cell("crest_s_1", "celement", ("A", "B"), ("Z",), depth=depth)
    assert decks.window_ns(deeper, point) - decks.window_ns(plain, point) == pytest.approx(extra * decks.SETTLE_NS)


def test_library_sources_describe_every_cell():
    described = {name: cells.cell(name) for name in sources.defined()}
    assert all(cell.kind in KIND_NAMES for cell in described.values())
    assert [described[name].kind for name in ("crest_inv_1", "crest_c2_1", "crest_tap_1", "crest_fill_4")] == \
        ["inverter", "celement", "tap", "fill"]
    assert described["crest_inv_2"].drive == 2 and described["crest_c2_1"].outputs == ("Z",)


@pytest.mark.parametrize("cell", [
    Cell("crest_a_1", ("A",), ("Y",), kind="inverter"),
    Cell("crest_a_1", ("A",), ("X",), kind="buffer", drive=4),
    Cell("crest_a_1", (), ("HI", "LO"), kind="tie"),
    Cell("crest_a_1", (), ("LO",), kind="tie"),
    Cell("crest_a_1", ("A", "B"), ("Z",), kind="celement"),
    Cell("crest_a_1", ("A", "B", "RN"), ("Z",), kind="celement", reset="RN"),
    Cell("crest_a_1", kind="tap"),
    Cell("crest_a_1", kind="fill"),
])
def test_sound_descriptions_pass(cell):
    assert cell.problems() == []


@pytest.mark.parametrize("cell, message", [
    (Cell("crest_a_1", ("A", "B"), ("Y",), kind="nand"), "kind 'nand' is not one of inverter, buffer, tie"),
    (Cell("crest_a_1", ("A",), ("Y",)), "kind '' is not one of"),
    (Cell("crest_a_1", ("A", "B"), ("Y",), kind="inverter"), "kind inverter has one input and one output, not 2 and 1"),
    (Cell("crest_a_1", ("A",), ("X", "Y"), kind="buffer"), "kind buffer has one input and one output, not 1 and 2"),
    (Cell("crest_a_1", ("A",), ("Z",), kind="celement"), "kind celement has two or more inputs"),
    (Cell("crest_a_1", ("A", "RN"), ("Z",), kind="celement", reset="RN"), "kind celement has two or more inputs"),
    (Cell("crest_a_1", ("A", "B"), ("Z",), kind="celement", reset="RN"), "reset RN is not an input"),
    (Cell("crest_a_1", ("A",), ("Y",), kind="inverter", reset="A"), "reset A is not an input of a kind celement"),
    (Cell("crest_a_1", ("A",), ("HI",), kind="tie"), "kind tie has no input"),
    (Cell("crest_a_1", (), ("ONE",), kind="tie"), "its outputs are HI or LO"),
    (Cell("crest_a_1", (), (), kind="tie"), "kind tie has no input"),
    (Cell("crest_a_1", ("A",), (), kind="tap"), "kind tap has no input or output"),
    (Cell("crest_a_1", (), ("Y",), kind="fill"), "kind fill has no input or output"),
    (Cell("crest_a_1", ("A",), ("Y",), kind="inverter", drive=0), "drive 0 is not a whole number"),
    (Cell("crest_a_1", ("A",), ("Y",), kind="inverter", drive=1.5), "drive 1.5 is not a whole number"),
    (Cell("crest_a_1", ("A",), ("A",), kind="inverter"), "a pin is named twice"),
    (Cell("crest_a_1", ("A", "B"), ("VDD",), kind="celement"), "a pin is named twice"),
])
def test_unsound_descriptions_refused(cell, message):
    assert any(message in problem for problem in cell.problems()), cell.problems()


def test_unknown_kind_names_the_source_file_and_the_kinds():
    with pytest.raises(sources.SourceError,
                       match=r"^tests/cases/sources_unknown_kind/cells.py: crest_nand_1: kind 'nand' is not one of "
                             r"inverter, buffer, tie, celement, tap, fill$"):
        sources.defined(UNKNOWN)
    with pytest.raises(cells.CellError, match="sources_unknown_kind/cells.py: crest_nand_1"):
        cells.cell("crest_inv_1", UNKNOWN)


def project_copy(folder):
    """The Makefile and what it reads as it starts, without sticks or views."""
    for name in ("Makefile", "mk", "crest", "signoff"):
        copy = shutil.copytree if (ROOT / name).is_dir() else shutil.copy
        copy(ROOT / name, folder / name)


def make(folder, *arguments):
    return subprocess.run(["make", *arguments, f"PYTHON={sys.executable}"], cwd=folder,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("module, cell, message", [
    ("nand.py", 'Cell("crest_nand_1", ("A", "B"), ("Y",), kind="nand")',
     "crest.char: crest/netlists/sources/nand.py: crest_nand_1: kind 'nand' is not one of"),
    ("extra.py", 'Cell("crest_buf_1", ("A",), ("X",), kind="buffer")',
     "crest.char: signoff/crest.toml: crest_buf_1 has a source but is not in [library] cells"),
])
def test_make_passes_the_refusal_on_before_any_run(tmp_path, module, cell, message):
    """A copy of the project with a source of unknown kind, or one not listed:
    make stops as it reads the Makefile, with the characteriser's own message."""
    project_copy(tmp_path)
    name = cell.split('"')[1]
    (tmp_path / "crest" / "netlists" / "sources" / module).write_text(
        f"from crest.netlists.devices import Cell\n{name} = {cell}\n")
    done = make(tmp_path, "-n", "views")
    assert done.returncode != 0
    assert message in done.stderr
    assert "crest.layout" not in done.stdout and "signoff" not in done.stdout


@pytest.mark.parametrize("cell", ["", "crest_nand_1", "crest_inv_1 crest_c2_1"])
def test_make_drawn_takes_one_library_cell(tmp_path, cell):
    project_copy(tmp_path)
    done = make(tmp_path, "-n", "drawn", f"CELL={cell}")
    assert done.returncode != 0
    assert "drawn takes CELL=NAME, one of the [library] cells of signoff/crest.toml: crest_inv_1" in done.stderr


def test_make_drawn_names_a_missing_stick_before_any_build(tmp_path):
    project_copy(tmp_path)
    done = make(tmp_path, "drawn", "CELL=crest_inv_1")
    assert done.returncode != 0
    assert "sticks/crest_inv_1.stick is missing; write the stick of crest_inv_1" in done.stderr
    assert not (tmp_path / "build").exists()


# -----------------------------------------------------------------------------
#  Logic of the new kinds
# -----------------------------------------------------------------------------
BUF = cells.cell("crest_buf_1", KINDS)
TIE = cells.cell("crest_tie_1", KINDS)
C2RN = cells.cell("crest_c2rn_1", KINDS)


def test_reset_clears_whatever_the_other_inputs_are():
    for vector in cells.vectors(C2RN.inputs):
        for state in (0, 1):
            settled = C2RN.settle(vector, state)
            if not vector["RN"]:
                assert settled == 0
            elif vector["A"] == vector["B"]:
                assert settled == vector["A"]
            else:
                assert settled == state


def test_reset_sequence_measures_both_edges_of_every_input():
    switching = {(step.pin, step.after) for step in decks.steps(C2RN, decks.Point(0, 0)) if step.switches}
    assert switching == {(pin, value) for pin in C2RN.inputs for value in (0, 1)}
    assert decks.steps(C2RN, decks.Point(0, 0))[0].pin == "RN"


def test_reset_statetable_clears_on_rn_low():
    rows = verilog.statetable_rows(parse_liberty(
        "library (x) { cell (y) {" + liberty.statetable(C2RN) + "} }").get_groups("cell")[0].get_groups("statetable")[0])
    clears = [levels for levels, outcome in rows if outcome == "L"]
    assert len(rows) == 8 and len(clears) == 5 and all(levels["RN"] == "L" for levels in clears[:1] + clears[2:])
    assert [levels for levels, outcome in rows if outcome == "H"] == [{"A": "H", "B": "H", "RN": "H"}]


def test_buffer_and_tie_have_no_held_edges():
    assert BUF.held_edges() == [] and TIE.held_edges() == [] and TIE.sequence() == []
    assert BUF.settle({"A": 1}, 0) == 1 and BUF.settle({"A": 0}, 1) == 0
    assert TIE.states() == [({}, 1)] and (TIE.level("HI"), TIE.level("LO")) == (1, 0)


def test_tie_leakage_deck_has_no_source_and_reads_both_outputs():
    deck = decks.leakage_deck(TIE, corners.corner(CORNER), {}, 1, ("HI", "LO", "VDD", "VSS"), "crest_tie_1.spice")
    assert "vin_" not in deck and ".nodeset" not in deck
    assert "let out_hi_v = v(hi)" in deck and "let out_lo_v = v(lo)" in deck


def test_tie_takes_one_leakage_run_and_no_timing():
    jobs = run.jobs(TIE, corners.corner(CORNER), SMALL)
    assert [(job.kind, job.vector, job.state) for job in jobs] == [("leakage", (), 1)]
    assert len(run.jobs(BUF, corners.corner(CORNER), SMALL)) == 2 + 4


@pytest.mark.parametrize("high, low, fails", [(1.2, 0.0, False), (1.18, 0.02, False),
                                              (1.17, 0.0, True), (1.2, 0.03, True), (0.0, 1.2, True)])
def test_tie_outputs_must_settle_at_their_levels(high, low, fails):
    corner = corners.corner(CORNER)
    job, = run.jobs(TIE, corner, SMALL)
    values = {"supply_a": 2e-11, "out_hi_v": high, "out_lo_v": low}
    if fails:
        with pytest.raises(tables.TableError, match="not settled"):
            tables.leakage(TIE, corner, [job], [values])
    else:
        assert tables.leakage(TIE, corner, [job], [values]) == {((), 1): (pytest.approx(2.4e-11), pytest.approx(2.4e-11))}


# -----------------------------------------------------------------------------
#  New kinds through the characteriser
# -----------------------------------------------------------------------------
# Schematic netlists stand in for extracted ones; the runs are the
# characteriser's own, at one corner and on a 2 x 2 grid.
@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    out = tmp_path_factory.mktemp("kinds")
    netlists, abstracts = out / "extracted", out / "lef"
    netlists.mkdir()
    abstracts.mkdir()
    for cell, module in sources.defined(KINDS).values():
        write.write(fallback.elaborate(cell), netlists / f"{cell.name}.spice", module)
        (abstracts / f"{cell.name}.lef").write_text(f"MACRO {cell.name}\n  SIZE 1.92 BY 6.72 ;\nEND {cell.name}\n")
    names = ["crest_buf_1", "crest_tie_1", "crest_c2rn_1"]
    path, = characterise([CORNER], names, out, grid=SMALL, extracted=netlists, folder=KINDS, lef=abstracts)
    verilog.write_all(out, path)
    return out, parse_liberty(path.read_text())


def lib_cell(library, name):
    return verilog.one(library, "cell", name)


def test_tie_liberty_has_constant_outputs_and_leakage(characterised):
    _, library = characterised
    tie = lib_cell(library, "crest_tie_1")
    pins = {verilog.text(pin.args[0]): pin for pin in tie.get_groups("pin")}
    assert {name: verilog.text(pin["function"]) for name, pin in pins.items()} == {"HI": "1", "LO": "0"}
    assert all(verilog.text(pin["direction"]) == "output" and not pin.get_groups("timing") for pin in pins.values())
    assert 0 < float(tie["cell_leakage_power"]) < 1e4
    assert verilog.text(tie["cell_footprint"]) == "crest_tie"


def test_tie_model_drives_its_levels(characterised, tmp_path):
    out, _ = characterised
    model = (out / "verilog" / "crest_tie_1.v").read_text()
    assert "assign HI = 1'b1;" in model and "assign LO = 1'b0;" in model
    bench = tmp_path / "bench.v"
    bench.write_text("module bench; wire hi, lo; crest_tie_1 dut (.HI(hi), .LO(lo));\n"
                     "initial #1 $display(\"levels %b %b\", hi, lo); endmodule\n")
    shutil.copy(out / "verilog" / "crest_tie_1.v", tmp_path / "crest_tie_1.v")
    subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "crest_tie_1.v"], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert "levels 1 0" in done.stdout


def test_buffer_liberty_is_positive_unate_on_its_function(characterised):
    _, library = characterised
    buf = lib_cell(library, "crest_buf_1")
    output = verilog.one(buf, "pin", "X")
    assert verilog.text(output["function"]) == "A" and verilog.text(buf["cell_footprint"]) == "crest_buf"
    timing = output.get_groups("timing")[0]
    assert verilog.text(timing["timing_sense"]) == "positive_unate"
    assert all(verilog.delay(timing.get_group(table)) > 0 for table in ("cell_rise", "cell_fall"))


def test_reset_c_element_liberty_times_rn_and_holds_its_edges(characterised):
    _, library = characterised
    c2rn = lib_cell(library, "crest_c2rn_1")
    output = verilog.one(c2rn, "pin", "Z")
    assert verilog.text(output["state_function"]) == "IQ"
    related = sorted(verilog.text(timing["related_pin"]) for timing in output.get_groups("timing"))
    assert related == ["A", "B", "RN"]

    # RN rising with A and B high sets Z, and with Z high RN cannot fall unless A and B are high
    held = verilog.one(c2rn, "pin", "RN").get_groups("internal_power")
    assert sorted(verilog.text(group["when"]) for group in held) == ["!A&!B&!Z", "!A&B&!Z", "A&!B&!Z"]
    assert all(group.get_groups("rise_power") and group.get_groups("fall_power") for group in held)


def test_reset_c_element_model_against_its_logic_with_unknown_inputs(characterised, tmp_path):
    out, _ = characterised
    for level in ("x", "z"):
        assert readers.tour_mismatches(tmp_path / level, out / "verilog" / "crest_c2rn_1.v", C2RN, level) == []
    assert readers.pair_mismatches(tmp_path / "pairs", out / "verilog" / "crest_c2rn_1.v", C2RN) == []
