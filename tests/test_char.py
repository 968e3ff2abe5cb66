# =============================================================================
#  tests/test_char.py    characteriser, Liberty and Verilog writers
# =============================================================================

import io
import re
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
#  Held edges
# -----------------------------------------------------------------------------
def test_c2_holds_its_output_on_eight_input_edges():
    found = [(edge.pin, edge.value, edge.side, edge.state) for edge in C2.held_edges()]
    assert found == [("A", 1, (("B", 0),), 0), ("A", 0, (("B", 0),), 0),
                     ("A", 1, (("B", 1),), 1), ("A", 0, (("B", 1),), 1),
                     ("B", 1, (("A", 0),), 0), ("B", 0, (("A", 0),), 0),
                     ("B", 1, (("A", 1),), 1), ("B", 0, (("A", 1),), 1)]
    assert INV.held_edges() == [] and INV.held_tour() == []


def test_held_tour_takes_every_held_edge_once_from_every_input_low():
    vector, state = {"A": 0, "B": 0}, 0
    named = []
    for pin, value, held in C2.held_tour():
        assert vector[pin] != value
        if held:
            assert (held.pin, held.value, held.side, held.state) == (pin, value, (tuple((other, vector[other])
                                                                              for other in C2.inputs if other != pin)), state)
            named.append(held)
        vector[pin] = value
        after = C2.settle(vector, state)
        assert held is None or after == state
        state = after
    assert sorted(named, key=repr) == sorted(C2.held_edges(), key=repr)


def test_held_tour_refuses_an_edge_that_no_input_sequence_reaches():
    with pytest.raises(cells.CellError, match="no input sequence reaches"):
        C2.path({"A": 0, "B": 0}, 0, [cells.Held("A", 1, (("B", 0),), 1)])


def test_held_runs_take_every_transition_at_the_second_load():
    held = [job for job in run.jobs(C2, TYP) if job.kind == "held"]
    assert [job.label for job in held] == [f"held_t{slew}" for slew in range(7)]
    assert {job.point.load for job in held} == {1} and held[0].point.load_pf(C2) == 0.0234
    assert not [job for job in run.jobs(INV, TYP) if job.kind == "held"]


HELD_GRID = decks.Grid((decks.SLEWS_NS[1],), decks.LOADS_PF[:2])


def c2_held_values(unsettled=None):
    """One held run of crest_c2_1: edge i draws (i + 1) fC from the supply."""
    values = {"stop_vdd": 1.2}
    for index, step in enumerate(decks.held_steps(C2, decks.Point(0, 1, HELD_GRID))):
        values[f"h{index}_end"] = step.after * 1.2 if index != unsettled else 0.6
        if step.held:
            values[f"h{index}_q"] = -(index + 1) * 1e-15
    return values


def c2_leaks():
    return {(tuple(vector[pin] for pin in C2.inputs), state): (2e-10, 1e-10) for vector, state in C2.states()}


def test_held_energy_is_the_supply_less_its_leakage_by_edge_and_side_state():
    job = run.Job("crest_c2_1", TYP.name, "held", decks.Point(0, 1, HELD_GRID))
    found = tables.held(C2, TYP, [job], [c2_held_values()], c2_leaks(), HELD_GRID)
    window = decks.window_ns(C2, decks.Point(0, 1, HELD_GRID)) * 1e-9
    steps = decks.held_steps(C2, decks.Point(0, 1, HELD_GRID))
    assert sorted(found) == sorted({(edge.pin, edge.side, edge.state) for edge in C2.held_edges()})
    for index, step in enumerate(steps):
        if step.held:
            edge = "rise" if step.value else "fall"
            energy = ((index + 1) * 1e-15 * 1.2 - 1e-10 * window) / tables.PJ
            assert found[step.held.pin, step.held.side, step.held.state][edge] == pytest.approx([energy], **EXACT)
    assert steps[0].held.value == 1 and found["A", (("B", 0),), 0]["rise"] == pytest.approx(
        [(1e-15 * 1.2 - 1e-10 * window) / tables.PJ], **EXACT)


def test_held_energy_refuses_a_missing_run_or_a_moved_output():
    job = run.Job("crest_c2_1", TYP.name, "held", decks.Point(0, 1, HELD_GRID))
    with pytest.raises(tables.TableError, match="no held-edge run at t0"):
        tables.held(C2, TYP, [], [], c2_leaks(), HELD_GRID)
    with pytest.raises(tables.TableError, match="held_t0 edge 2: output at 0.6 V"):
        tables.held(C2, TYP, [job], [c2_held_values(unsettled=2)], c2_leaks(), HELD_GRID)


def test_held_energy_refuses_a_tour_that_misses_an_edge(monkeypatch):
    import dataclasses
    steps = decks.held_steps

    def short(cell, point):
        found = steps(cell, point)
        return found[:-1] + [dataclasses.replace(found[-1], held=None)]

    monkeypatch.setattr(decks, "held_steps", short)
    job = run.Job("crest_c2_1", TYP.name, "held", decks.Point(0, 1, HELD_GRID))
    with pytest.raises(tables.TableError, match="held edges .* measured, .* wanted"):
        tables.held(C2, TYP, [job], [c2_held_values()], c2_leaks(), HELD_GRID)


def test_held_deck_measures_the_supply_over_each_held_window():
    deck, sequence, window = decks.held_deck(C2, TYP, decks.Point(1, 1), ("A", "B", "Z", "VDD", "VSS"), "c2.spice")
    assert "cload z 0 0.0234p" in deck
    for index, step in enumerate(sequence):
        measure = (f".meas tran h{index}_q integ i(vvdd) from={decks.number(step.start)}n "
                   f"to={decks.number(step.start + window)}n")
        assert (measure in deck) == bool(step.held)
    assert decks.held_names(sequence).count("stop_vdd") == 1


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
    with pytest.raises(cells.CellError, match="crest_nand9_1 has no source in crest/netlists/sources"):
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


def committed_library():
    from liberty.parser import parse_liberty
    return parse_liberty((ROOT / "lib" / "typ_1p20V_25C" / "crest.lib").read_text())


def test_every_verilog_delay_is_the_second_transition_and_second_load():
    library = committed_library()
    checked = 0
    for cell in library.get_groups("cell"):
        name, text = verilog.module(cell)
        assert (ROOT / "verilog" / f"{name}.v").read_text().endswith(text)
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                rise = float(timing.get_group("cell_rise").get_array("values")[1][1])
                fall = float(timing.get_group("cell_fall").get_array("values")[1][1])
                related = verilog.text(timing["related_pin"])
                output = verilog.text(pin.args[0])
                assert f"({related} => {output}) = ({rise:.4f}, {fall:.4f});" in text
                checked += 1
    assert checked == 7, "inverters one arc each, crest_c2_1 two, crest_c2rn_1 three"


def test_verilog_reads_the_state_function_of_a_c_element():
    _, text = verilog.module(committed_library().get_group("cell", "crest_c2_1"))
    assert "module crest_c2_1 (Z, A, B);" in text and "assign Z = IQ;" in text
    assert "always @(A or B) begin" in text


SIMPLE = ('library (x) {{ cell (c) {{ {table} pin (Z) {{ direction : "output"; {function} '
          'timing () {{ related_pin : "A"; cell_rise (t) {{ values ("1, 1", "1, {rise}"); }} '
          'cell_fall (t) {{ values ("1, 1", "1, {fall}"); }} }} }} pin (A) {{ direction : "input"; }} }} }}')


@pytest.mark.parametrize("rise, fall", [(0.2, -0.1), (-0.1, 0.2), (0.2, 0.0)])
def test_verilog_refuses_a_delay_that_is_not_positive_on_either_edge(rise, fall):
    from liberty.parser import parse_liberty
    text = SIMPLE.format(table="", function='function : "A";', rise=rise, fall=fall)
    with pytest.raises(verilog.VerilogError, match="not positive"):
        verilog.module(parse_liberty(text).get_group("cell", "c"))


def test_verilog_refuses_an_output_without_a_function():
    from liberty.parser import parse_liberty
    text = SIMPLE.format(table="", function="", rise=0.2, fall=0.2)
    with pytest.raises(verilog.VerilogError, match="no function"):
        verilog.module(parse_liberty(text).get_group("cell", "c"))


@pytest.mark.parametrize("table", ['"L L : - : L, H : - : H"', '"L L : - : L, H H : L : H"',
                                   '"L L : - : L, H X : - : H"'])
def test_verilog_refuses_a_statetable_row_it_cannot_read(table):
    from liberty.parser import parse_liberty
    text = SIMPLE.format(table=f'statetable ("A B", "IQ") {{ table : {table}; }}', function='state_function : "IQ";',
                         rise=0.2, fall=0.2)
    with pytest.raises(verilog.VerilogError, match="statetable row"):
        verilog.module(parse_liberty(text).get_group("cell", "c"))


def c2_statetable():
    from liberty.parser import parse_liberty
    text = "library (x) { cell (c) {" + liberty.statetable(C2) + "} }"
    return parse_liberty(text).get_group("cell", "c").get_group("statetable")


def model_node(body, vector, node):
    """The node after one wake of the generated always block, the conditions
    read as Python; an input is '0', '1', 'x' or 'z'."""
    def value(condition):
        condition = condition.replace("&&", " and ").replace("||", " or ").replace("!==", "!=")
        condition = re.sub(r"!(?!=)", " not ", condition).replace("1'b", "").replace("IQ", "node")
        condition = re.sub(r"\b([01])\b", r"'\1'", condition)
        return eval(condition, {}, dict(vector, node=node, **wires))

    wires = {}
    for line in body:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.+);", line)
        if match:
            wires[match[1]] = value(match[2])
    for line in body:
        match = re.fullmatch(r"\s*(?:else )?if \((.+)\) IQ <= 1'b(\w);", line)
        if match and value(match[1]):
            return match[2]
    return node


def stored_cases():
    """Every stored state of crest_c2_1 with each input in turn at x or z."""
    for vector, state in C2.states():
        for pin in C2.inputs:
            for unknown in "xz":
                completions = {C2.settle(dict(vector, **{pin: level}), state) for level in (0, 1)}
                expected = str(state) if completions == {state} else "x"
                yield {name: str(level) for name, level in vector.items()} | {pin: unknown}, str(state), expected


@pytest.mark.parametrize("vector, state, expected", list(stored_cases()))
def test_model_goes_to_x_only_where_an_unknown_input_could_change_the_state(vector, state, expected):
    assert model_node(verilog.statetable_body(c2_statetable()), vector, state) == expected


def test_model_reading_fails_on_a_model_that_holds_through_x():
    body = [line for line in verilog.statetable_body(c2_statetable()) if "1'bx" not in line]
    assert model_node(body, {"A": "x", "B": "1"}, "0") == "0"


def test_model_conditions_name_the_rows_that_an_unknown_input_could_select():
    body = "\n".join(verilog.statetable_body(c2_statetable()))
    assert "always @(A or B) begin" in body
    assert "may_clear = (A !== 1'b1 && B !== 1'b1);" in body
    assert "may_set   = (A !== 1'b0 && B !== 1'b0);" in body
    assert "may_hold  = (A !== 1'b1 && B !== 1'b0) || (A !== 1'b0 && B !== 1'b1);" in body
    assert "if (!may_set && !may_hold) IQ <= 1'b0;" in body
    assert "else if (!may_clear && !may_hold) IQ <= 1'b1;" in body
    assert "else if (may_clear && IQ !== 1'b0 || may_set && IQ !== 1'b1) IQ <= 1'bx;" in body
    assert "else IQ <= IQ;" in body


# every figure distinct: transition in the tenths, load in the hundredths,
# pin B adds 0.001 and the falling edge 0.0001
WRITE_GRID = decks.Grid(decks.SLEWS_NS[:2], decks.LOADS_PF[:3])


def c2_data():
    def grid_of(base):
        return [[base + 0.1 * slew + 0.01 * load for load in range(3)] for slew in range(2)]

    arcs = {}
    for pin, offset in (("A", 1.0), ("B", 1.001)):
        for edge, shift in (("rise", 0.0), ("fall", 0.0001)):
            arcs[pin, edge] = {name: grid_of(offset + shift + scale) for name, scale in
                               (("delay", 0.0), ("slew", 2.0), ("energy", 4.0))}
    cap = {"mean": 0.006, "rise": 0.0061, "fall": 0.0059, "rise_range": (0.005, 0.007), "fall_range": (0.005, 0.007)}
    held = {(edge.pin, edge.side, edge.state): {} for edge in C2.held_edges()}
    for edge in C2.held_edges():
        sign = 1 if edge.value else -1
        held[edge.pin, edge.side, edge.state]["rise" if edge.value else "fall"] = [sign * (0.004 + slew / 1e4)
                                                                                  for slew in range(2)]
    return {"grid": WRITE_GRID, "arcs": arcs, "pins": {"A": cap, "B": cap}, "held": held,
            "leakage": {(tuple(vector[pin] for pin in C2.inputs), state): (3e-10, 2e-10)
                        for vector, state in C2.states()}}


def written_c2():
    from liberty.parser import parse_liberty
    text = liberty.library(TYP, [(C2, 41.9328, c2_data())], WRITE_GRID)
    return parse_liberty(text).get_group("cell", "crest_c2_1"), text


def test_liberty_writes_a_c_element_in_the_kit_form_for_state_holding_cells():
    cell, text = written_c2()
    assert verilog.text(cell["cell_footprint"]) == "crest_c2"
    internal = cell.get_group("pin", "IQ")
    assert verilog.text(internal["direction"]) == "internal" and verilog.text(internal["internal_node"]) == "IQ"
    output = cell.get_group("pin", "Z")
    assert verilog.text(output["state_function"]) == "IQ" and output["function"] is None
    assert 'function : "IQ"' not in text.replace("state_function", "")


def test_footprints_name_the_structure_and_no_kit_one():
    assert [liberty.footprint(cells.cell(name)) for name in ("crest_inv_1", "crest_inv_2", "crest_c2_1",
                                                             "crest_tap_1", "crest_fill_4")] == [
        "crest_inv", "crest_inv", "crest_c2", "crest_tap", "crest_fill"]


@pytest.mark.parametrize("pin", ["A", "B"])
def test_liberty_tables_keep_their_pin_edge_and_orientation(pin):
    cell, _ = written_c2()
    data = c2_data()
    output = cell.get_group("pin", "Z")
    timing = [group for group in output.get_groups("timing") if verilog.text(group["related_pin"]) == pin]
    power = [group for group in output.get_groups("internal_power") if verilog.text(group["related_pin"]) == pin]
    assert len(timing) == 1 and len(power) == 1
    for group, parent, edge, figure in (("cell_rise", timing[0], "rise", "delay"),
                                        ("fall_transition", timing[0], "fall", "slew"),
                                        ("rise_power", power[0], "rise", "energy"),
                                        ("fall_power", power[0], "fall", "energy")):
        values = [[float(value) for value in row] for row in parent.get_group(group).get_array("values")]
        assert len(values) == 2 and [len(row) for row in values] == [3, 3]
        assert sum(values, []) == pytest.approx(sum(data["arcs"][pin, edge][figure], []), **EXACT)


def test_liberty_held_edges_by_side_state_on_each_input():
    cell, text = written_c2()
    assert 'power_lut_template (passive_energy_7) {' in text
    found = {}
    for pin in ("A", "B"):
        for group in cell.get_group("pin", pin).get_groups("internal_power"):
            for edge in ("rise", "fall"):
                found[pin, verilog.text(group["when"]), edge] = [
                    float(value) for value in group.get_group(f"{edge}_power").get_array("values")[0]]
    assert sorted(found) == sorted((pin, when, edge) for pin, when in (("A", "!B&!Z"), ("A", "B&Z"),
                                                                       ("B", "!A&!Z"), ("B", "A&Z"))
                                   for edge in ("rise", "fall"))
    assert found["A", "!B&!Z", "rise"] == pytest.approx([0.004, 0.0041], **EXACT)
    assert found["B", "A&Z", "fall"] == pytest.approx([-0.004, -0.0041], **EXACT)


def test_liberty_of_an_inverter_has_no_held_edges_or_internal_pin():
    data = c2_data()
    data["held"] = {}
    data["arcs"] = {("A", edge): figures for (pin, edge), figures in data["arcs"].items() if pin == "A"}
    data["leakage"] = {((0,), 1): (1e-10, 1e-10), ((1,), 0): (1e-10, 1e-10)}
    text = liberty.library(TYP, [(INV, 12.9024, data)], WRITE_GRID)
    assert "passive_energy_7" not in text and "pin (IQ)" not in text and 'function : "!A";' in text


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


@pytest.mark.parametrize("name, limit", [("check_rise_ps", 2), ("check_rslew_ps", 2), ("check_fall_ps", 2),
                                         ("check_fslew_ps", 2), ("check_rise_fj", 5), ("check_fall_fj", 5)])
@pytest.mark.parametrize("sign", [1, -1])
def test_timing_probe_holds_each_figure_to_its_own_limit(name, limit, sign):
    second = {pair[0]: 100.0 for pair in check.PAIRS}
    check.compare_timing(second, dict(second, **{name: 100 + sign * (limit - 0.01)}))
    with pytest.raises(check.CheckError, match=f"{name}: .* more than {limit} %"):
        check.compare_timing(second, dict(second, **{name: 100 + sign * (limit + 0.01)}))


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


@pytest.mark.parametrize("table, fails", [(-4.7249, False), (-4.7251, True), (-4.2751, False), (-4.2749, True)])
def test_energy_check_takes_either_sign_within_its_limit(table, fails):
    # 5 % of -4.5 fJ puts the edges at -4.725 and -4.275
    if fails:
        with pytest.raises(check.CheckError, match="more than 5 %"):
            check.agree(-4.5, table, "held", 5.0, positive=False)
    else:
        check.agree(-4.5, table, "held", 5.0, positive=False)


@pytest.mark.parametrize("second, table", [(-4.45, 3.50), (3.50, -4.45), (0.0, 1.0), (1.0, 0.0)])
def test_energy_check_refuses_terms_of_other_signs(second, table):
    with pytest.raises(check.CheckError, match="differ in sign or are zero"):
        check.agree(second, table, "held", 5.0, positive=False)


def test_energy_terms_of_the_committed_liberty():
    terms = check.energy_terms(committed_library())
    assert sorted(terms) == sorted(name for name, *_ in check.TERMS)
    assert all(terms[name] > 10 for name in ("arc_a_rise_fj", "arc_b_rise_fj", "arc_a_fall_fj", "arc_b_fall_fj"))
    assert all((terms[name] < 0) == ("_rise_" in name) for name in terms if name.startswith("held_"))
    assert check.compare_energy(terms, terms)


@pytest.mark.parametrize("factor, fails", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_energy_check_holds_each_term_to_five_percent(factor, fails):
    terms = check.energy_terms(committed_library())
    moved = dict(terms, held_b_fall_zhigh_fj=terms["held_b_fall_zhigh_fj"] * factor)
    if fails:
        with pytest.raises(check.CheckError, match="held_b_fall_zhigh_fj.*more than 5 %"):
            check.compare_energy(terms, moved)
    else:
        check.compare_energy(terms, moved)


@pytest.mark.parametrize("name, value, fails", [("z5", 1.2 - 0.0239, False), ("z5", 1.2 - 0.0241, True),
                                               ("z11", 0.0239, False), ("z15", 0.0241, True), ("z13", 0.0, True)])
def test_energy_probe_output_settles_at_each_edge(name, value, fails):
    levels = {"z5": 1.2, "z11": 0.0, "z13": 1.2, "z15": 0.0} | {name: value}
    if fails:
        with pytest.raises(check.CheckError, match=f"{name}: output at"):
            check.output_levels(levels, 1.2)
    else:
        check.output_levels(levels, 1.2)


def exchanged(text, first, second):
    """The Liberty text with two table groups' names exchanged."""
    return text.replace(first, "@").replace(second, first).replace("@", second)


@pytest.mark.parametrize("first, second, name", [
    ('rise_power (energy_7x7_x1)', 'fall_power (energy_7x7_x1)', "arc_a_rise_fj"),
    ('rise_power (passive_energy_7)', 'fall_power (passive_energy_7)', "held_a_rise_zlow_fj"),
    ('when : "!B&!Z"', 'when : "B&Z"', "held_a_rise_zlow_fj"),
])
def test_energy_check_fails_on_two_exchanged_terms(first, second, name):
    from liberty.parser import parse_liberty
    text = (ROOT / "lib" / "typ_1p20V_25C" / "crest.lib").read_text()
    truth = check.energy_terms(parse_liberty(text))
    swapped = check.energy_terms(parse_liberty(exchanged(text, first, second)))
    with pytest.raises(check.CheckError, match=name):
        check.compare_energy(truth, swapped)


def test_energy_check_refuses_a_missing_held_group():
    from liberty.parser import parse_liberty
    text = (ROOT / "lib" / "typ_1p20V_25C" / "crest.lib").read_text().replace('when : "B&Z"', 'when : "B&!Z"')
    with pytest.raises(check.CheckError, match="0 internal_power groups of A when B&Z"):
        check.energy_terms(parse_liberty(text))


# -----------------------------------------------------------------------------
#  Pool
# -----------------------------------------------------------------------------
SMALL = decks.Grid((decks.SLEWS_NS[0], decks.SLEWS_NS[3]), (decks.LOADS_PF[0], decks.LOADS_PF[3]))


def test_pool_and_reverse_order_give_the_same_liberty(tmp_path):
    for name in ("crest_inv_1", "crest_c2_1"):
        extracted = ROOT / "build" / "extracted" / f"{name}.spice"
        if not extracted.is_file():
            pytest.fail(f"{extracted} is missing; make extracted runs signoff extract")
    names = ["crest_inv_1", "crest_c2_1"]
    pool = characterise(["typ_1p20V_25C"], names, tmp_path / "pool", grid=SMALL)
    reverse = characterise(["typ_1p20V_25C"], names, tmp_path / "reverse", run.ReverseExecutor(), SMALL)
    text = pool[0].read_text()
    assert text == reverse[0].read_text()
    assert 'index_1 ("0.0186, 0.3294");' in text and "cell (crest_inv_1)" in text
    assert text.count('when : "!B&!Z";') == 1
    assert text.count("rise_power (passive_energy_7)") == text.count("fall_power (passive_energy_7)") == 4

    # the small grid lies inside the probe's index no more
    from liberty.parser import parse_liberty
    with pytest.raises(check.CheckError, match="outside the index"):
        check.table_value(parse_liberty(text), "A", "cell_rise")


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


def test_progress_line_as_each_cell_and_corner_completes():
    grid = decks.Grid((decks.SLEWS_NS[0],), (decks.LOADS_PF[0],))
    slow = corners.corner("slow_1p08V_125C")
    jobs = run.jobs(INV, TYP, grid) + run.jobs(INV, slow, grid)
    stream = io.StringIO()
    progress = run.Progress(jobs, stream)
    for job in jobs[3:] + jobs[:3]:
        progress.done(job)
    assert stream.getvalue().splitlines() == [
        "char: crest_inv_1 at slow_1p08V_125C, 3 runs; 3 of 6 done",
        "char: crest_inv_1 at typ_1p20V_25C, 3 runs; 6 of 6 done",
    ]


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
