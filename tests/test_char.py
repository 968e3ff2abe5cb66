# =============================================================================
#  tests/test_char.py    characteriser, Liberty and Verilog writers
# =============================================================================

from pathlib import Path

import pytest

from crest.char import cells, check, corners, decks, liberty, run, tables, verilog
from crest.char.__main__ import characterise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
INV = cells.cell("crest_inv_1")
C2 = cells.cell("crest_c2_1")
TYP = corners.corner("typ_1p20V_25C")
GOOD = CASES / "char_inv_good.log"
EXACT = {"rel": 1e-6, "abs": 0}
INV_NAMES = decks.timing_names(decks.steps(INV, decks.Point(0, 0)))


# -----------------------------------------------------------------------------
#  Measurement reader
# -----------------------------------------------------------------------------
def test_reader_takes_a_whole_run():
    values = run.check_run(GOOD.read_text(), 25, INV_NAMES, "good")
    assert values["s1_t50"] == pytest.approx(3.12807e-09, **EXACT)
    assert values["stop_vdd"] == pytest.approx(1.2)


@pytest.mark.parametrize("case, message", [
    ("char_inv_missing.log", "missing figure s1_t50"),
    ("char_inv_garbled.log", "garbled figure line"),
    ("char_inv_stopped.log", "out of interval"),
    ("char_inv_cold.log", "not 25 C"),
])
def test_reader_refuses_a_bad_run(case, message):
    with pytest.raises(run.RunError, match=message):
        run.check_run((CASES / case).read_text(), 25, INV_NAMES, case)


def test_reader_refuses_a_run_short_of_its_stop_time():
    text = "\n".join(line for line in GOOD.read_text().splitlines() if not line.startswith("stop_vdd"))
    with pytest.raises(run.RunError, match="missing figure stop_vdd"):
        run.check_run(text, 25, INV_NAMES, "short")


def test_reader_refuses_a_silent_run():
    with pytest.raises(run.RunError, match="printed nothing"):
        run.check_run("", 25, INV_NAMES, "empty")


def test_reader_refuses_a_run_with_no_analysis():
    text = "\n".join(line for line in GOOD.read_text().splitlines() if "Doing analysis" not in line)
    with pytest.raises(run.RunError, match="no analysis"):
        run.check_run(text, 25, INV_NAMES, "no analysis")


def test_every_deck_ends_with_a_measure_past_its_last_window():
    deck, sequence, window = decks.timing_deck(C2, TYP, decks.Point(3, 3), ("A", "B", "Z", "VDD", "VSS"), "c2.spice")
    last = decks.LEAD_NS + len(sequence) * window
    assert f"stop_vdd find v(vdd) at={decks.number(last + decks.TAIL_NS / 2)}n" in deck
    assert f" {decks.number(last + decks.TAIL_NS)}n 0 " in deck


# -----------------------------------------------------------------------------
#  Side states and tables
# -----------------------------------------------------------------------------
FAST = tables.Entry("B", delay=0.10, slew=0.05, energy=1.0)
SLOW = tables.Entry("!B", delay=0.12, slew=0.04, energy=2.0)


@pytest.mark.parametrize("entries", [[FAST, SLOW], [SLOW, FAST]])
def test_worst_side_state_is_the_slowest_in_either_order(entries):
    assert tables.worst(entries) == SLOW


def test_worst_side_state_needs_a_state():
    with pytest.raises(tables.TableError):
        tables.worst([])


INDEX_1, INDEX_2 = (0.1, 0.5, 2.0), (0.01, 0.1)
VALUES = [[1.0, 2.0], [3.0, 6.0], [5.0, 9.0]]


def test_lookup_between_points():
    # a quarter of the way down 0.1 to 0.5 and half across 0.01 to 0.1
    assert tables.lookup(INDEX_1, INDEX_2, VALUES, 0.2, 0.055) == pytest.approx(0.75 * 1.5 + 0.25 * 4.5)
    assert tables.lookup(INDEX_1, INDEX_2, VALUES, 2.0, 0.1) == 9.0
    assert tables.lookup(INDEX_1, INDEX_2, VALUES, 0.1, 0.01) == 1.0


@pytest.mark.parametrize("first, second", [(2.0 * 1.000001, 0.05), (0.1 * 0.999999, 0.05),
                                           (1.0, 0.1 * 1.000001), (1.0, 0.01 * 0.999999)])
def test_lookup_refuses_a_point_just_past_the_index(first, second):
    with pytest.raises(tables.TableError, match="outside the index"):
        tables.lookup(INDEX_1, INDEX_2, VALUES, first, second)


@pytest.mark.parametrize("value, fails", [(1.2 - 0.0239, False), (1.2 - 0.0241, True), (0.0239, True)])
def test_settled_output_within_two_percent_of_its_rail(value, fails):
    if fails:
        with pytest.raises(tables.TableError, match="not settled"):
            tables.settled(value, 1, 1.2, "edge")
    else:
        tables.settled(value, 1, 1.2, "edge")


def inverter_runs(supply=3e-11, gate=1e-12, order="good"):
    """Leakage and one timing run of crest_inv_1 read from the good log."""
    point = decks.Point(0, 0)
    leak_jobs = run.jobs(INV, TYP, decks.Grid((decks.SLEWS_NS[0],), (decks.LOADS_PF[0],)))
    low = {"supply_a": supply, "in_a_a": 0.0, "out_v": 1.2}
    high = {"supply_a": supply, "in_a_a": gate, "out_v": 0.0}
    values = run.check_run(GOOD.read_text(), 25, INV_NAMES, "good")
    if order == "swapped":
        values["s0_t20"], values["s0_t80"] = values["s0_t80"], values["s0_t20"]
    return leak_jobs, [low, high, values], point


def test_leakage_counts_every_source_and_energy_the_supply_alone():
    jobs, results, _ = inverter_runs()
    leaks = tables.leakage(INV, TYP, jobs, results)
    assert leaks[(1,), 0] == pytest.approx(((3e-11 + 1e-12) * 1.2, 3e-11 * 1.2), **EXACT)
    assert leaks[(0,), 1] == pytest.approx((3e-11 * 1.2, 3e-11 * 1.2), **EXACT)


def test_leakage_refuses_a_source_that_takes_power():
    jobs, results, _ = inverter_runs(supply=-1e-12)
    with pytest.raises(tables.TableError, match="no leakage"):
        tables.leakage(INV, TYP, jobs, results)


def test_leakage_refuses_a_missing_state():
    jobs, results, _ = inverter_runs()
    with pytest.raises(tables.TableError, match="no leakage run"):
        tables.leakage(INV, TYP, jobs[1:], results[1:])


def test_edges_take_delay_from_the_input_midpoint_and_energy_less_the_load():
    jobs, results, point = inverter_runs()
    leaks = tables.leakage(INV, TYP, jobs, results)
    fall, rise = tables.edges(INV, TYP, point, results[-1], leaks)
    ramp = decks.SLEWS_NS[0] / 0.6 * 1e-9
    assert fall["delay"] == pytest.approx(2.03525e-09 - (2e-9 + ramp / 2), **EXACT)
    assert rise["slew"] == pytest.approx(3.13578e-09 - 3.12238e-09, **EXACT)
    window = decks.window_ns(INV, point) * 1e-9
    load = decks.LOADS_PF[0] * 1e-12
    assert rise["energy"] == pytest.approx(5.17458e-15 * 1.2 - 3e-11 * 1.2 * window - load * 1.2 ** 2, **EXACT)
    assert fall["energy"] == pytest.approx(-5.45986e-16 * 1.2 - 3e-11 * 1.2 * window, **EXACT)
    assert rise["cap"] == pytest.approx(4.65975e-15 / 1.2, **EXACT)
    assert fall["cap"] == pytest.approx(4.67265e-15 / 1.2, **EXACT)


def test_edges_refuse_crossings_out_of_order():
    jobs, results, point = inverter_runs(order="swapped")
    leaks = tables.leakage(INV, TYP, jobs, results)
    with pytest.raises(tables.TableError, match="out of order"):
        tables.edges(INV, TYP, point, results[-1], leaks)


def test_reduce_refuses_a_missing_grid_point():
    grid = decks.Grid((decks.SLEWS_NS[0],), decks.LOADS_PF[:2])
    jobs, results, _ = inverter_runs()
    jobs = run.jobs(INV, TYP, grid)[:-1]
    assert [job.label for job in jobs] == ["leak_0_1", "leak_1_0", "t0_0"]
    with pytest.raises(tables.TableError, match="no timing run at t0_1$"):
        tables.reduce(INV, TYP, jobs, results, grid)


# -----------------------------------------------------------------------------
#  Corners and cells
# -----------------------------------------------------------------------------
def test_corners_are_the_specification_four():
    assert [corner.name for corner in corners.corners()] == [
        "typ_1p20V_25C", "slow_1p08V_125C", "typ_0p90V_25C", "slow_0p81V_m40C"]
    assert corners.corner("slow_0p81V_m40C") == corners.Corner("slow_0p81V_m40C", "ss", 0.81, -40)


def test_a_corner_outside_the_specification_fails():
    with pytest.raises(corners.CornerError, match="not in the specification"):
        corners.corner("nokit_1p20V_25C")


@pytest.mark.parametrize("case, message", [("limits_nokit.toml", "kit 'nokit'"),
                                           ("limits_garbled_corner.toml", "garbled corner"),
                                           ("missing_limits.toml", "No such file")])
def test_limits_of_another_kit_or_garbled_fail(case, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.corners(CASES / case)


def test_c2_sequence_sets_every_arc_once():
    sequence = C2.sequence()
    assert sequence == [("B", 1), ("A", 1), ("B", 0), ("A", 0), ("A", 1), ("B", 1), ("A", 0), ("B", 0)]
    switching = [(step.pin, step.after) for step in decks.steps(C2, decks.Point(0, 0)) if step.switches]
    assert switching == [("A", 1), ("A", 0), ("B", 1), ("B", 0)]


def test_c2_holds_in_six_states():
    states = [(tuple(vector[pin] for pin in C2.inputs), state) for vector, state in C2.states()]
    assert states == [((0, 0), 0), ((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1), ((1, 1), 1)]


def test_unknown_cell_and_bad_views_fail():
    with pytest.raises(cells.CellError, match="no characterisation entry"):
        cells.cell("crest_nand9_1")
    with pytest.raises(cells.CellError, match="no readable SIZE"):
        cells.area("lef_no_size", CASES)
    with pytest.raises(cells.CellError, match="no subcircuit crest_inv_2"):
        cells.ports(CASES / "netlist_good.spice", "crest_inv_2")


def test_area_of_the_committed_lef():
    assert cells.area("crest_c2_1") == pytest.approx(41.9328)


# -----------------------------------------------------------------------------
#  Liberty and Verilog text
# -----------------------------------------------------------------------------
def test_statetable_rows_of_two_and_three_inputs():
    assert liberty.statetable(C2).count(": N") == 2
    three = cells.Cell("crest_c3_1", "celement", ("A", "B", "C"), "Z")
    text = liberty.statetable(three)
    assert "L L L : - : L" in text and "H H H : - : H" in text and text.count(": N") == 6


def test_when_of_a_c_element_names_its_output():
    assert liberty.when(C2, {"A": 1, "B": 0}, 1) == "A&!B&Z"
    assert liberty.when(INV, {"A": 1}, 0) == "A"


def test_verilog_expression_refuses_what_the_writer_never_writes():
    assert verilog.expression("!(A&B)") == "!(A & B)"
    with pytest.raises(verilog.VerilogError):
        verilog.expression("A+B")


def test_committed_verilog_takes_the_middle_of_the_typical_tables():
    from liberty.parser import parse_liberty
    library = parse_liberty((ROOT / "lib" / "typ_1p20V_25C" / "crest.lib").read_text())
    name, text = verilog.module(library.get_group("cell", "crest_c2_1"))
    timing = [group for group in library.get_group("cell", "crest_c2_1").get_group("pin", "Z").get_groups("timing")
              if verilog.text(group["related_pin"]) == "B"][0]
    rise = float(timing.get_group("cell_rise").get_array("values")[3][3])
    fall = float(timing.get_group("cell_fall").get_array("values")[3][3])
    assert f"(B => Z) = ({rise:.4f}, {fall:.4f});" in text
    assert "always @(A or B)" in text and "IQ = 1'b1" in text
    assert (ROOT / "verilog" / "crest_c2_1.v").read_text().endswith(text)


def test_verilog_refuses_a_statetable_row_it_cannot_read():
    from liberty.parser import parse_liberty
    text = ('library (x) { cell (c) { statetable ("A B", "IQ") { table : "L L : - : L, H : - : H"; } '
            'pin (Z) { direction : "output"; function : "IQ"; } } }')
    cell = parse_liberty(text).get_group("cell", "c")
    with pytest.raises(verilog.VerilogError, match="statetable row"):
        verilog.module(cell)


# -----------------------------------------------------------------------------
#  Second simulation
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("table, fails", [(101.99, False), (102.01, True), (98.01, False), (97.99, True)])
def test_check_agrees_within_its_limit(table, fails):
    if fails:
        with pytest.raises(check.CheckError, match="more than 2 %"):
            check.agree(100.0, table, "delay", 2.0)
    else:
        check.agree(100.0, table, "delay", 2.0)


def test_check_refuses_a_liberty_without_the_cell_or_table():
    from liberty.parser import parse_liberty
    with pytest.raises(check.CheckError, match="0 cell groups named crest_c2_1"):
        check.table_value(parse_liberty(kit_text("0.1, 0.2")), "A", "cell_rise")
    library = parse_liberty(kit_text("0.1, 0.2").replace("sg13g2_inv_1", "crest_c2_1").replace("(Y)", "(Z)"))
    with pytest.raises(check.CheckError, match="0 internal_power groups of Z related to A"):
        check.table_value(library, "A", "rise_power")
    with pytest.raises(check.CheckError, match="0 cell_rise groups"):
        check.table_value(parse_liberty(kit_text("0.1, 0.2").replace("sg13g2_inv_1", "crest_c2_1")
                                        .replace("(Y)", "(Z)").replace("cell_rise", "cell_risen")), "A", "cell_rise")
    with pytest.raises(check.CheckError, match="0 timing groups of Z related to B"):
        check.table_value(library, "B", "cell_rise")


def test_check_refuses_a_figure_that_is_not_positive():
    with pytest.raises(check.CheckError, match="positive"):
        check.agree(100.0, -3.0, "energy", 5.0)


def test_check_reads_the_committed_table_at_the_probe_point():
    from liberty.parser import parse_liberty
    library = parse_liberty((ROOT / "lib" / "typ_1p20V_25C" / "crest.lib").read_text())
    cell = library.get_group("cell", "crest_c2_1")
    timing = [group for group in cell.get_group("pin", "Z").get_groups("timing")
              if verilog.text(group["related_pin"]) == "A"][0]
    assert check.table_value(library, "A", "cell_rise") == float(
        timing.get_group("cell_rise").get_array("values")[5][2])


# -----------------------------------------------------------------------------
#  Pool
# -----------------------------------------------------------------------------
SMALL = decks.Grid((decks.SLEWS_NS[0], decks.SLEWS_NS[3]), (decks.LOADS_PF[0], decks.LOADS_PF[3]))


def test_pool_and_reverse_order_give_the_same_liberty(tmp_path):
    extracted = ROOT / "build" / "extracted" / "crest_inv_1.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing; make extracted runs signoff extract")
    pool = characterise(["typ_1p20V_25C"], ["crest_inv_1"], tmp_path / "pool", grid=SMALL)
    reverse = characterise(["typ_1p20V_25C"], ["crest_inv_1"], tmp_path / "reverse", run.ReverseExecutor(), SMALL)
    text = pool[0].read_text()
    assert text == reverse[0].read_text()
    assert 'index_1 ("0.0186, 0.3294");' in text and "cell (crest_inv_1)" in text

    # the small grid lies inside the probe's index no more
    from liberty.parser import parse_liberty
    library = parse_liberty(text.replace("crest_inv_1", "crest_c2_1").replace("pin (Y)", "pin (Z)"))
    with pytest.raises(check.CheckError, match="outside the index"):
        check.table_value(library, "A", "cell_rise")


def test_reverse_executor_completes_last_first():
    order = []
    executor = run.ReverseExecutor()
    with executor as pool:
        futures = [pool.submit(order.append, number) for number in range(4)]
    assert order == [3, 2, 1, 0] and all(future.done() for future in futures)


def test_run_all_names_the_first_failure(tmp_path):
    jobs = run.jobs(INV, TYP, decks.Grid((decks.SLEWS_NS[0],), (decks.LOADS_PF[0],)))
    with pytest.raises(run.RunError, match=r"3 of 3 runs failed; first: crest_inv_1 typ_1p20V_25C leak_0_1: "
                                           r".*no extracted netlist"):
        run.run_all(jobs, tmp_path / "char", run.ReverseExecutor(), extracted=tmp_path)


# -----------------------------------------------------------------------------
#  Kit inverters
# -----------------------------------------------------------------------------
def test_loads_scale_with_drive_but_the_lightest():
    assert decks.GRID.scaled(cells.cell("crest_inv_2")) == (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)
    assert decks.GRID.scaled(INV) == decks.LOADS_PF


def test_kit_errors_are_ours_against_the_kit_in_either_order():
    from crest.char import kit
    assert kit.errors([[1.1, 0.9]], [[1.0, 1.0]]) == pytest.approx([10.0, -10.0])
    assert kit.errors([[1.0]], [[1.25]]) == pytest.approx([-20.0])


ROW = '"' + ", ".join(["1"] * 7) + '"'
TABLE = ('%s (t) { index_1 ("{slews}"); index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"); '
         'values (' + ", ".join([ROW] * 7) + '); }')
KIT_TEXT = ('library (k) { cell (sg13g2_inv_1) { pin (Y) { direction : "output"; function : "!A"; '
            'timing () { related_pin : "A"; '
            + " ".join(TABLE % name for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            + ' } } } }')


def kit_text(slews):
    return KIT_TEXT.replace("{slews}", slews)


def test_kit_tables_refuse_two_timing_groups():
    from liberty.parser import parse_liberty
    from crest.char import kit
    text = kit_text("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074")
    start = text.index("timing ()")
    doubled = text[:start] + text[start:-6] + " " + text[start:-6] + text[-6:]
    with pytest.raises(kit.KitError, match="2 timing groups, one wanted"):
        kit.kit_tables(parse_liberty(doubled), cells.cell("sg13g2_inv_1"))


def test_kit_tables_refuse_another_index_or_cell():
    from liberty.parser import parse_liberty
    from crest.char import kit
    other = parse_liberty(kit_text("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.6"))
    kit.kit_tables(parse_liberty(kit_text("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074")),
                   cells.cell("sg13g2_inv_1"))
    with pytest.raises(kit.KitError, match="not the characteriser's grid"):
        kit.kit_tables(other, cells.cell("sg13g2_inv_1"))
    with pytest.raises(kit.KitError, match="0 cell groups named sg13g2_inv_2"):
        kit.kit_tables(other, cells.cell("sg13g2_inv_2"))
