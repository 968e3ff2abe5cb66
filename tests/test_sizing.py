# =============================================================================
#  tests/test_sizing.py    log parser and verdicts of the C2 sizing sweep
# =============================================================================

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from crest.sizing import (BENCH, BENCH_NAMES, CANDIDATES, CHOSEN, FIGURES, JOIN_NAMES, JOINS, LEVEL_NAMES, LIMIT_PCT, MAX_FINGERS,
                          PER_SEQUENCE,
                          KIT_CHECK_PCT, QCRIT_HIGH_FC, RAILS, STATE_CHECKS, TARGET_Z_PCT, TARGET_ZB_PCT, Part, Point,
                          Sizes, SizingError, agree, candidate, check_divider, check_temperature, extracted_cells,
                          best_edge, fastest, fingers, first_flip, flipped, grade, kit_agree, kit_check, kit_summary,
                          least, least_charge, main, whole,
                          parse_log, preset_lines,
                          schematic_devices, separation, split_parts, split_table, state_faults, subcircuits,
                          summarise, worst)

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
#  Parser
# -----------------------------------------------------------------------------
def test_good_log_gives_every_figure():
    values = parse_log(read("sizing_good.log"), BENCH_NAMES)
    assert set(values) == set(BENCH_NAMES)
    assert values["seq2_zb_pct"] == pytest.approx(4.67380)
    assert values["bump_lead_zb_pct"] == pytest.approx(4.673804)
    assert values["z_fall_ps"] == pytest.approx(137.077)
    assert values["driven_seq2_z_pct"] == pytest.approx(1.461836)


def test_garbled_line_raises():
    with pytest.raises(SizingError, match="garbled"):
        parse_log(read("sizing_garbled.log"), BENCH_NAMES)


def test_trailing_text_after_number_raises():
    text = read("sizing_good.log").replace("seq1_z_pct          =  2.04606e+00",
                                           "seq1_z_pct          =  2.04606e+0 0")
    with pytest.raises(SizingError, match="garbled"):
        parse_log(text, BENCH_NAMES)


def test_missing_figure_raises():
    with pytest.raises(SizingError, match="missing figure seq1_z_pct"):
        parse_log(read("sizing_missing.log"), BENCH_NAMES)


def test_empty_log_raises():
    with pytest.raises(SizingError, match="printed nothing"):
        parse_log(read("sizing_empty.log"), BENCH_NAMES)


def test_failed_measure_raises():
    with pytest.raises(SizingError, match="seq1_zb_pct failed"):
        parse_log(read("sizing_failed.log"), BENCH_NAMES)


def test_ngspice_error_raises():
    text = read("sizing_good.log") + "doAnalyses: TRAN:  Timestep too small; time = 1.3e-07\n"
    with pytest.raises(SizingError, match="Timestep too small"):
        parse_log(text, BENCH_NAMES)


# -----------------------------------------------------------------------------
#  Temperature of the run
# -----------------------------------------------------------------------------
def test_log_at_the_point_temperature_is_taken():
    check_temperature(read("sizing_good.log"), 25)


@pytest.mark.parametrize("temp", ["125.000000", "25.020000"])
def test_log_at_another_temperature_refused(temp):
    text = read("sizing_good.log").replace("TEMP = 25.000000", f"TEMP = {temp}")
    with pytest.raises(SizingError, match="not 25 C"):
        check_temperature(text, 25)


def test_garbled_temperature_refused():
    text = read("sizing_good.log").replace("TEMP = 25.000000", "TEMP = 25.0.0")
    with pytest.raises(SizingError, match="garbled temperature"):
        check_temperature(text, 25)


def test_log_without_an_analysis_refused():
    lines = [line for line in read("sizing_good.log").splitlines() if not line.startswith("Doing analysis")]
    with pytest.raises(SizingError, match="ran no analysis"):
        check_temperature("\n".join(lines), 25)


# -----------------------------------------------------------------------------
#  Worst value
# -----------------------------------------------------------------------------
def test_worst_picks_greater_in_either_order():
    low, high = (1.5, "tt_1p20V_25C"), (2.5, "ss_0p81V_m40C")
    assert worst([low, high]) == high
    assert worst([high, low]) == high


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_a_nan_in_either_order(order):
    lost, high = (float("nan"), "tt_0p90V_125C"), (2.5, "ss_0p81V_m40C")
    assert worst([lost, high][::order])[1] == "tt_0p90V_125C"


# -----------------------------------------------------------------------------
#  Limit, targets and held state
# -----------------------------------------------------------------------------
def test_grade_either_side_of_limit():
    assert grade(LIMIT_PCT + 0.01, LIMIT_PCT) == "fail"
    assert grade(LIMIT_PCT - 0.01, LIMIT_PCT) == "pass"


def figures(**changes):
    values = parse_log(read("sizing_good.log"), BENCH_NAMES)
    values.update(changes)
    return values


def test_good_log_holds_its_state():
    assert state_faults(figures()) == []


@pytest.mark.parametrize("name", STATE_CHECKS)
@pytest.mark.parametrize("margin, lost", [(0.01, True), (0.0, False)])
def test_state_either_side_of_limit(name, margin, lost):
    level = LIMIT_PCT + margin if name.startswith("low") else 100 - LIMIT_PCT - margin
    faults = state_faults(figures(**{name: level}))
    assert faults == ([name.removesuffix("_z_pct")] if lost else [])


FIRST = Sizes("first", 0.60, 0.90, 0.60, 1.35, 0.60, 1.12)


def verdict(values, faults=()):
    sizes = FIRST
    return summarise([(sizes, Point("ss", 0.81, -40), values, list(faults))], [sizes])[0]["verdict"]


def test_good_log_meets_targets():
    assert verdict(figures()) == "meets targets"


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("margin, expected", [(0.01, "fails limit"), (0.0, "within limit")])
def test_verdict_either_side_of_limit(figure, margin, expected):
    assert verdict(figures(**{figure: LIMIT_PCT + margin})) == expected


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("margin, expected", [(0.01, "within limit"), (0.0, "meets targets")])
def test_verdict_either_side_of_target(figure, margin, expected):
    target = TARGET_ZB_PCT if "_zb_" in figure else TARGET_Z_PCT
    assert verdict(figures(**{figure: target + margin})) == expected


def test_lost_state_fails_limit():
    assert verdict(figures(), ["low_end"]) == "fails limit"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_worst_point_and_edge(order):
    sizes = FIRST
    cool = (sizes, Point("tt", 1.20, 25), figures(seq1_zb_pct=4.0, seq2_z_pct=2.5, z_fall_ps=150.0), [])
    hot = (sizes, Point("ss", 0.81, 125), figures(seq2_zb_pct=6.0, seq1_z_pct=1.0, z_rise_ps=300.0), [])
    row = summarise([cool, hot][::order], [sizes])[0]
    assert row["zb"] == (6.0, "ss_0p81V_125C")
    assert row["z"] == (2.5, "tt_1p20V_25C")
    assert row["delay"] == (300.0, "ss_0p81V_125C")


# -----------------------------------------------------------------------------
#  Command line
# -----------------------------------------------------------------------------
def test_unknown_candidate_exits_non_zero(tmp_path, capsys):
    assert main(["qcrit-c2", "--candidate", "nosuch", "--out", str(tmp_path)]) == 1
    assert "no candidate named 'nosuch'" in capsys.readouterr().err


# -----------------------------------------------------------------------------
#  Choice among candidates
# -----------------------------------------------------------------------------
NARROW = Sizes("narrow", 0.30, 0.60, 0.60, 1.35, 0.60, 1.12)
WIDE = Sizes("wide", 0.40, 0.90, 0.60, 1.35, 0.60, 1.12)


def summary(sizes, delay, verdict="meets targets"):
    return dict(sizes=sizes, delay=(delay, "ss_0p81V_m40C"), verdict=verdict)


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_skips_what_the_row_cannot_draw(order):
    fast_but_wide = Sizes("wide_stack", 0.50, 0.30, 0.60, 0.30, 0.30, 0.30)
    assert not fast_but_wide.drawable() and NARROW.drawable()
    rows = [summary(fast_but_wide, 100.0), summary(NARROW, 200.0)][::order]
    assert fastest(rows)["sizes"].name == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_takes_least_delay(order):
    rows = [summary(NARROW, 180.0), summary(WIDE, 140.0)][::order]
    assert fastest(rows)["sizes"].name == "wide"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("short", ["within limit", "fails limit"])
def test_fastest_takes_only_what_meets_targets(order, short):
    rows = [summary(NARROW, 180.0), summary(WIDE, 140.0, short)][::order]
    assert fastest(rows)["sizes"].name == "narrow"


def test_fastest_of_none_meeting_targets():
    assert fastest([summary(NARROW, 180.0, "within limit")]) is None


# -----------------------------------------------------------------------------
#  Schematic roles
# -----------------------------------------------------------------------------
def test_schematic_without_a_role_is_refused(tmp_path):
    netlist = tmp_path / "crest_c2_1.spice"
    netlist.write_text(".subckt crest_c2_1 A B Z VDD VSS\nXmq1 Z A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1\n.ends\n")
    with pytest.raises(SizingError, match="no sizing role"):
        schematic_devices(netlist)


# -----------------------------------------------------------------------------
#  Single fingers of the drawn row
# -----------------------------------------------------------------------------
LIMITS = [
    ("wns", "mna1", 0.43, 0.44),
    ("wps", "mpb2", 1.26, 1.27),
    ("wnk", "mnkz1", 0.61, 0.62),
    ("wpk", "mpka", 1.44, 1.45),
    ("wnz", "mnz", 0.64, 0.65),
    ("wpz", "mpz", 1.47, 1.48),
]


@pytest.mark.parametrize("width, whole_width", [(0.435, 0.43), (0.43, 0.43), (1.445, 1.44), (0.639999999, 0.64)])
def test_drawable_width_is_a_whole_number_of_10_nm(width, whole_width):
    assert whole(width) == whole_width


@pytest.mark.parametrize("size, name, limit, past", LIMITS)
def test_drawable_either_side_of_limit(size, name, limit, past):
    base = candidate("stack_n030")
    count = MAX_FINGERS[size]
    assert replace(base, **{size: round(limit * count, 3)}).drawable()
    assert not replace(base, **{size: round(past * count, 3)}).drawable()


def test_only_inverter_and_keepers_take_two_fingers():
    assert {size for size, count in MAX_FINGERS.items() if count == 2} == {"wnk", "wpk", "wnz", "wpz"}
    assert MAX_FINGERS["wns"] == MAX_FINGERS["wps"] == 1


@pytest.mark.parametrize("size, name, limit, past", LIMITS)
def test_fingers_either_side_of_limit(size, name, limit, past):
    assert fingers(name, limit) == 1
    assert fingers(name, past) == 2


def test_drawn_stacks_fit_their_limit():
    assert candidate(CHOSEN).drawable()
    assert not Sizes("stack_narrow", 0.45, 0.60, 0.60, 1.35, 0.60, 1.12).drawable()


def test_every_candidate_is_drawable():
    assert all(sizes.drawable() for sizes in CANDIDATES)


def netlist_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"X{name} "))


def test_wide_keeper_and_output_take_two_fingers_in_the_wrapper():
    text = subcircuits(Sizes("keeper_n_wide", 0.60, 0.90, 0.90, 1.35, 0.74, 1.12))
    for name in ("mna1", "mnkz1", "mnka", "mnkz2", "mnkb", "mnz"):
        assert " ng=2 " in netlist_line(text, name)
    for name in ("mpa1", "mpkz1", "mpz"):
        assert " ng=1 " in netlist_line(text, name)


def test_load_inverter_keeps_its_drawn_fingers():
    text = subcircuits(Sizes("keeper_n_wide", 0.60, 0.90, 0.90, 1.35, 0.74, 1.12)).split(".subckt crest_inv_1")[1]
    assert "w=0.74u l=0.13u ng=1 " in netlist_line(text, "mn")
    assert "w=1.12u l=0.13u ng=1 " in netlist_line(text, "mp")


# -----------------------------------------------------------------------------
#  Flip after a pulse, either side of VDD/2
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("state, z_peak, zb_end, expected", [
    ("zb_high", 0.01,  0.601, False),
    ("zb_high", 0.01,  0.599, True),
    ("zb_high", 0.599, 1.19,  False),
    ("zb_high", 0.601, 1.19,  True),
    ("zb_low",  1.19,  0.599, False),
    ("zb_low",  1.19,  0.601, True),
    ("zb_low",  0.601, 0.01,  False),
    ("zb_low",  0.599, 0.01,  True),
])
def test_flip_by_z_or_by_zb(state, z_peak, zb_end, expected):
    z_before = 0.0 if state == "zb_high" else 1.2
    values = dict(z_peak=z_peak, zb_end=zb_end, z_before=z_before)
    assert flipped(values, Point("tt", 1.20, 25), state) is expected


@pytest.mark.parametrize("state, z_before, message", [
    ("zb_high", 0.121, "not low"),
    ("zb_low",  1.079, "not high"),
])
def test_flip_refused_when_z_did_not_hold(state, z_before, message):
    values = dict(z_peak=0.6, zb_end=0.6, z_before=z_before)
    with pytest.raises(SizingError, match=message):
        flipped(values, Point("tt", 1.20, 25), state)


@pytest.mark.parametrize("state, z_before", [("zb_high", 0.119), ("zb_low", 1.081)])
def test_flip_taken_when_z_held(state, z_before):
    values = dict(z_peak=0.6, zb_end=0.6, z_before=z_before)
    assert flipped(values, Point("tt", 1.20, 25), state) is False


@pytest.mark.parametrize("values", [dict(z_peak=0.01, zb_end=1.19), dict(z_peak=0.01, zb_end=1.19, z_before=float("nan"))])
def test_flip_without_z_before_refused(values):
    with pytest.raises(SizingError, match="no figure z_before"):
        flipped(values, Point("tt", 1.20, 25), "zb_high")


# -----------------------------------------------------------------------------
#  Least charge over the hold vectors
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_least_charge_of_two_vectors_in_either_order(order):
    assert least_charge([(24.5, True), (26.1, True)][::order]) == "24.5"


@pytest.mark.parametrize("order", [1, -1])
def test_vector_that_never_flipped_gives_no_marker(order):
    assert least_charge([(26.1, True), (QCRIT_HIGH_FC, False)][::order]) == "26.1"


def test_no_vector_flipped_is_marked():
    assert least_charge([(QCRIT_HIGH_FC, False), (QCRIT_HIGH_FC, False)]) == f">{QCRIT_HIGH_FC:.1f}"


def test_least_charge_of_nothing_refused():
    with pytest.raises(SizingError, match="no hold vector"):
        least_charge([])


# -----------------------------------------------------------------------------
#  Second simulation of a critical charge
# -----------------------------------------------------------------------------
def test_first_flip_of_a_clean_sweep():
    assert first_flip([24.0, 24.1, 24.2, 24.3], [False, False, True, True]) == 24.2


def test_first_flip_in_either_order():
    charges, flips = [24.3, 24.2, 24.1, 24.0], [True, True, False, False]
    assert first_flip(charges, flips) == 24.2


@pytest.mark.parametrize("charges, flips, message", [
    ([24.0, 24.1, 24.2], [False, True, False], "not at every greater"),
    ([24.0, 24.1], [False, False], "no charge"),
    ([24.0, 24.1], [True, True], "already flips"),
    ([], [], "empty"),
    ([24.0, 24.1], [False], "short"),
])
def test_bad_sweep_refused(charges, flips, message):
    with pytest.raises(SizingError, match=message):
        first_flip(charges, flips)


@pytest.mark.parametrize("bisected, swept, ok", [
    (24.5, 24.3, True),     # 0.2 fC apart, within 0.1 resolution and 0.1 step
    (24.5, 24.29, False),   # just past
    (24.29, 24.5, False),   # the other way round
])
def test_bisection_agrees_with_sweep(bisected, swept, ok):
    if ok:
        assert agree(bisected, swept, 0.1) == 0.2
    else:
        with pytest.raises(SizingError, match="linear sweep"):
            agree(bisected, swept, 0.1)


# -----------------------------------------------------------------------------
#  Coupling and charge sharing apart
# -----------------------------------------------------------------------------
def held(**levels):
    """Preset-run levels at the joining edges, every node on its rail unless given."""
    control = {join.level: (100.0 if RAILS[join.node] == "VDD" else 0.0) for join in JOINS}
    control.update(levels)
    return control


@pytest.mark.parametrize("node, level, offset, separated", [
    ("n1", 98.0,  2.0,  True),
    ("n1", 97.99, 2.01, False),
    ("n2", 102.0, 2.0,  True),
    ("n2", 102.01, 2.01, False),
    ("p1", 2.0,   2.0,  True),
    ("p1", 2.01,  2.01, False),
    ("p2", -2.01, 2.01, False),
])
def test_separation_either_side_of_the_limit(node, level, offset, separated):
    join = next(join for join in JOINS if join.node == node)
    found = separation(join, held(**{join.level: level}))
    assert found[0] == pytest.approx(offset)
    assert found[1] is separated


def test_node_at_the_other_rail_is_not_separated():
    join = next(join for join in JOINS if join.node == "p2")
    assert separation(join, held(**{join.level: 100.0})) == (100.0, False)


@pytest.mark.parametrize("level", [None, float("nan")])
def test_separation_without_the_edge_measure_refused(level):
    control = held()
    if level is None:
        del control[JOINS[4].level]
    else:
        control[JOINS[4].level] = level
    with pytest.raises(SizingError, match=JOINS[4].level):
        separation(JOINS[4], control)


def test_split_parts_of_each_window():
    plain = {name: 5.0 for name in JOIN_NAMES}
    control = held(**{JOINS[2].level: 29.4}) | {name: 3.0 for name in JOIN_NAMES}
    control[JOIN_NAMES[0]] = -0.4
    parts = split_parts(plain, control)
    assert len(parts) == len(JOINS)
    assert (parts[0].glitch, parts[0].coupling, parts[0].sharing) == (5.0, 0.0, 5.0)
    assert (parts[1].glitch, parts[1].coupling, parts[1].sharing) == (5.0, 3.0, 2.0)
    assert parts[2].offset == pytest.approx(70.6)
    assert (parts[2].separated, parts[2].coupling, parts[2].sharing) == (False, None, None)


@pytest.mark.parametrize("side", ["plain", "control"])
def test_split_without_a_window_refused(side):
    runs = {"plain": {name: 5.0 for name in JOIN_NAMES}, "control": held() | {name: 3.0 for name in JOIN_NAMES}}
    del runs[side][JOIN_NAMES[-1]]
    with pytest.raises(SizingError, match=JOIN_NAMES[-1]):
        split_parts(runs["plain"], runs["control"])


def split_logs():
    names = FIGURES + PER_SEQUENCE + JOIN_NAMES + LEVEL_NAMES
    return parse_log(read("sizing_split_plain.log"), names), parse_log(read("sizing_split_preset.log"), names)


def test_split_of_a_preset_run():
    parts = {part.join.window: part for part in split_parts(*split_logs())}
    assert parts["dip1 n1 30-40 ns"].separated
    assert parts["dip_swap n1 80-90 ns"].offset == pytest.approx(70.5745, abs=1e-4)
    assert not parts["dip_swap n1 80-90 ns"].separated
    lines = split_table(parts.values())
    assert len(lines) == 1 + len(JOINS) + 3
    assert any(line.startswith("dip_swap n1 80-90 ns") and "   no " in line for line in lines)


def part(window, separated, glitch, sharing=None):
    join = next(join for join in JOINS if join.window == window)
    return Part(join, 100.0, 0.0 if separated else 30.0, separated, glitch,
                glitch - sharing if separated else None, sharing)


@pytest.mark.parametrize("order", [1, -1])
def test_split_table_takes_most_sharing_of_the_separated(order):
    parts = [part("dip1 n1 30-40 ns", True, 0.5, 0.2), part("bump1 p1 150-160 ns", True, 0.4, 0.3),
             part("dip_swap n1 80-90 ns", False, 9.0)][::order]
    assert "most charge sharing 0.30 % in bump1 p1 150-160 ns" in split_table(parts)[-2]


@pytest.mark.parametrize("order", [1, -1])
def test_split_table_takes_greatest_glitch_of_the_rest(order):
    parts = [part("dip_swap n1 80-90 ns", False, 1.9), part("dip_lead n2 110-120 ns", False, 8.97),
             part("dip1 n1 30-40 ns", True, 0.5, 0.2)][::order]
    assert "greatest glitch 8.97 % in dip_lead n2 110-120 ns" in split_table(parts)[-1]


def test_preset_run_with_a_failed_edge_measure_refused():
    text = read("sizing_split_preset.log")
    line = next(line for line in text.splitlines() if line.startswith("edge_dip_lead_n2_pct"))
    with pytest.raises(SizingError, match="edge_dip_lead_n2_pct failed"):
        parse_log(text.replace(line, "edge_dip_lead_n2_pct = failed"), JOIN_NAMES + LEVEL_NAMES)


def extracted_folder(tmp_path, c2_text):
    (tmp_path / "crest_c2_1.spice").write_text(c2_text)
    (tmp_path / "crest_inv_1.spice").write_text(".subckt crest_inv_1 A Y VDD VSS\n.ends crest_inv_1\n")
    return tmp_path


C2_EXTRACTED = (".subckt crest_c2_1 A B Z VDD VSS\n"
                "X0 zb A n1 VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                "X1 zb B n2 VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                "X2 zb A p1 VDD sg13_lv_pmos w=0.6u l=0.13u\n"
                "Cw0 p2 zb 1e-17\n"
                ".ends crest_c2_1\n")


def test_preset_switches_go_inside_the_cell(tmp_path):
    plain, controlled = extracted_cells(extracted_folder(tmp_path, C2_EXTRACTED))
    assert "Spreset" not in plain
    cell = controlled.split(".ends crest_c2_1")[0]
    for node, rail in RAILS.items():
        assert f"Spreset_{node} {node} {rail} preset_{node} VSS crest_preset" in cell


def test_preset_of_a_missing_net_refused(tmp_path):
    with pytest.raises(SizingError, match="no net p2"):
        extracted_cells(extracted_folder(tmp_path, C2_EXTRACTED.replace("Cw0 p2 zb", "Cw0 p3 zb")))


@pytest.mark.parametrize("text", [C2_EXTRACTED.replace(".ends crest_c2_1\n", ""),
                                  C2_EXTRACTED + ".subckt other A\n.ends other\n"])
def test_extracted_cell_without_one_end_refused(tmp_path, text):
    with pytest.raises(SizingError, match="expected one .ends"):
        extracted_cells(extracted_folder(tmp_path, text))


def test_split_without_an_extracted_netlist_refused(tmp_path):
    with pytest.raises(SizingError, match="no extracted netlist"):
        extracted_cells(tmp_path)


def switch_times(node):
    """(closes, opens) of the preset switch of one node, ns, from its PWL control."""
    line = next(line for line in preset_lines() if line.startswith(f"Vpreset_{node} "))
    points = line.split("PWL(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) for word in points[0::2]]
    levels = [float(word) for word in points[1::2]]
    edges = [(times[index - 1], times[index], levels[index]) for index in range(1, len(times))
             if levels[index] != levels[index - 1]]
    closes = [end for _, end, level in edges if level == 1]
    opens = [end for _, end, level in edges if level == 0]
    return closes, opens


@pytest.mark.parametrize("node", RAILS)
def test_preset_opens_before_each_joining_edge(node):
    joins = [join for join in JOINS if join.node == node]
    closes, opens = switch_times(node)
    assert len(opens) == len(joins)
    for join, closing, opening in zip(joins, closes, opens):
        assert join.start - 10 < closing < opening
        assert opening == pytest.approx(join.edge - 0.01)


def bench_inputs():
    """Breakpoints (ns, level 0 or 1) of the A and B sources of the bench."""
    text = BENCH.read_text().replace("\n+", " ")
    inputs = {}
    for name in ("A", "B"):
        words = re.search(rf"^V{name} {name} 0 PWL\(([^)]*)\)", text, re.M)[1].split()
        inputs[name] = [(float(time.rstrip("n")), 0 if level == "0" else 1)
                        for time, level in zip(words[0::2], words[1::2])]
    return inputs


def level_at(points, time):
    for before, after in zip(points, points[1:]):
        if before[0] <= time <= after[0]:
            return before[1] + (after[1] - before[1]) * (time - before[0]) / (after[0] - before[0])
    return points[-1][1]


# gate next to zb and gate next to the rail, and the level that turns each on
GATES = {"n1": ("A", "B", 1), "n2": ("B", "A", 1), "p1": ("A", "B", 0), "p2": ("B", "A", 0)}


@pytest.mark.parametrize("join", JOINS, ids=lambda join: f"{join.sequence}_{join.node}")
def test_joining_edge_is_the_bench_edge(join):
    inputs = bench_inputs()
    zb_side, rail_side, on = GATES[join.node]
    assert level_at(inputs[zb_side], join.edge) == pytest.approx(1 - on)
    assert level_at(inputs[zb_side], join.edge + 0.05) == pytest.approx(on)
    rail_on = level_at(inputs[rail_side], join.edge) == pytest.approx(on)
    assert rail_on is join.sequence.endswith("_swap")


# -----------------------------------------------------------------------------
#  Coupling part against the capacitive divider
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("coupling, ok", [
    (6.0, True), (5.99, False),      # half the lesser divider, and just under
    (14.0, True), (14.01, False),    # the greater divider, and just over
])
def test_coupling_within_the_divider(order, coupling, ok):
    dividers = [12.0, 14.0][::order]
    if ok:
        assert check_divider(coupling, dividers) == (12.0, 14.0)
    else:
        with pytest.raises(SizingError, match="outside"):
            check_divider(coupling, dividers)


@pytest.mark.parametrize("dividers", [[-12.0, 14.0], [0.0, 14.0], [14.0, 0.0]])
def test_divider_of_the_wrong_sense_refused(dividers):
    with pytest.raises(SizingError, match="wrong sense"):
        check_divider(8.0, dividers)


def test_small_divider_of_the_right_sense_taken():
    assert check_divider(8.0, [0.01, 14.0]) == (0.01, 14.0)


@pytest.mark.parametrize("coupling, dividers", [(float("nan"), [12.0, 14.0]), (8.0, [12.0]), (8.0, [12.0, float("inf")])])
def test_garbled_divider_refused(coupling, dividers):
    with pytest.raises(SizingError, match="one finite figure"):
        check_divider(coupling, dividers)


# -----------------------------------------------------------------------------
#  Second simulation of the kit loop's edges
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", [101.99, 98.01])
def test_kit_check_agrees_inside_its_margin(bench):
    assert abs(kit_agree(100.0, bench, "k1_rise_b_ps")) < KIT_CHECK_PCT


@pytest.mark.parametrize("bench", [102.01, 97.99])
def test_kit_check_refuses_just_past_its_margin(bench):
    with pytest.raises(SizingError, match="second simulation"):
        kit_agree(100.0, bench, "k1_rise_b_ps")


def test_kit_check_refuses_a_swapped_edge():
    with pytest.raises(SizingError, match="k1_fall_b_ps"):
        kit_agree(142.39, 82.41, "k1_fall_b_ps")


@pytest.mark.parametrize("second, bench", [(0.0, 82.0), (82.0, -1.0)])
def test_kit_check_refuses_a_delay_that_is_not_positive(second, bench):
    with pytest.raises(SizingError, match="must both be positive"):
        kit_agree(second, bench, "k1_rise_b_ps")


def test_kit_check_without_a_signoff_log_fails(tmp_path):
    with pytest.raises(SizingError, match="run signoff run"):
        kit_check(tmp_path / "out", tmp_path / "run.log")


def test_kit_check_with_a_log_missing_its_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.000000\nk1_rise_b_ps        =  8.24100e+01\n")
    with pytest.raises(SizingError, match="missing figure k1_fall_b_ps"):
        kit_check(tmp_path / "out", log)


# -----------------------------------------------------------------------------
#  Kit loop scores of the sweep
# -----------------------------------------------------------------------------
def kit_figures(rise=1.0, fall=1.0, cycle=1.0, energy=1.0, cap_a=1.0, cap_b=1.0):
    figures = {"cap_a_ratio": cap_a, "cap_b_ratio": cap_b}
    for count in (1, 4):
        figures.update({f"rise_ratio_l{count}": rise, f"fall_ratio_l{count}": fall,
                        f"cycle_ratio_l{count}": cycle, f"energy_ratio_l{count}": energy})
    return figures


TT = Point("tt", 1.20, 25)
SS = Point("ss", 0.81, -40)


@pytest.mark.parametrize("order", [1, -1])
def test_least_takes_the_lower_ratio(order):
    assert least(*[(0.9, "tt"), (0.7, "ss")][::order]) == (0.7, "ss")


def test_least_takes_a_nan_as_lowest():
    assert math.isnan(least((0.7, "ss"), (float("nan"), "tt"))[0])
    assert math.isnan(least((float("nan"), "tt"), (0.7, "ss"))[0])


@pytest.mark.parametrize("order", [1, -1])
def test_kit_summary_takes_the_least_corner(order):
    results = [(NARROW, TT, kit_figures(rise=0.8)), (NARROW, SS, kit_figures(rise=0.6))][::order]
    assert kit_summary(results)["narrow"]["rise"] == (0.6, "ss_0p81V_m40C l1")


@pytest.mark.parametrize("rise, fall, edge", [(0.6, 1.1, (0.6, "rise")), (1.1, 0.6, (0.6, "fall"))])
def test_kit_summary_scores_the_worse_edge(rise, fall, edge):
    mine = kit_summary([(NARROW, TT, kit_figures(rise=rise, fall=fall))])["narrow"]
    assert mine["edge"][0] == edge[0]
    assert mine[edge[1]] == mine["edge"]


@pytest.mark.parametrize("cap_a, cap_b, pin", [(0.8, 0.9, "A"), (0.9, 0.8, "B")])
def test_kit_summary_takes_the_worse_input(cap_a, cap_b, pin):
    mine = kit_summary([(NARROW, TT, kit_figures(cap_a=cap_a, cap_b=cap_b))])["narrow"]
    assert mine["cap"] == (0.8, f"tt_1p20V_25C {pin}")


@pytest.mark.parametrize("least", ["rise", "fall", "energy", "cap_a", "cap_b"])
def test_shortfall_is_the_worst_target_against_the_kit(least):
    ratios = dict(rise=0.9, fall=0.95, energy=0.92, cap_a=0.93, cap_b=0.94, cycle=0.5)
    ratios[least] = 0.7
    mine = kit_summary([(NARROW, TT, kit_figures(**ratios))])["narrow"]
    assert mine["shortfall"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_best_edge_takes_the_greatest_worse_edge(order):
    rows = [summary(NARROW, 180.0), summary(WIDE, 140.0)][::order]
    kit = kit_summary([(NARROW, TT, kit_figures(rise=0.7)), (WIDE, TT, kit_figures(fall=0.6))])
    assert best_edge(rows, kit)["sizes"].name == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_best_edge_takes_only_what_meets_targets(order):
    rows = [summary(NARROW, 180.0), summary(WIDE, 140.0, "within limit")][::order]
    kit = kit_summary([(NARROW, TT, kit_figures(rise=0.6)), (WIDE, TT, kit_figures(rise=0.9))])
    assert best_edge(rows, kit)["sizes"].name == "narrow"


def test_best_edge_of_none_run_against_the_kit():
    assert best_edge([summary(NARROW, 180.0)], {}) is None


# -----------------------------------------------------------------------------
#  Pulse of the critical charge runs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("state", ["zb_high", "zb_low"])
def test_pulse_of_45_fc_is_1_ma(state):
    from crest.sizing import FALL_TAU, RISE_TAU, qcrit_deck
    deck = qcrit_deck(candidate(CHOSEN), TT, state, (1, 0), 45.0)
    amplitudes = re.findall(r"EXP\(0 (\S+) ", deck)
    assert len(amplitudes) == 1
    amplitude = float(amplitudes[0])
    assert amplitude == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert amplitude * (FALL_TAU - RISE_TAU) == pytest.approx(45e-15, rel=1e-6, abs=0)
