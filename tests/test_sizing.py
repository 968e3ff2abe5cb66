# =============================================================================
#  tests/test_sizing.py    log parser and verdicts of the C2 sizing sweep
# =============================================================================

from pathlib import Path

import pytest

from crest.sizing import (BENCH_NAMES, LIMIT_PCT, Point, Sizes, SizingError, agree, candidate, first_flip, grade, lightest,
                          main, parse_log, schematic_devices, summarise, worst)

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
#  Parser
# -----------------------------------------------------------------------------
def test_good_log_gives_every_figure():
    values = parse_log(read("sizing_good.log"), BENCH_NAMES)
    assert set(values) == set(BENCH_NAMES)
    assert values["seq2_zb_pct"] == pytest.approx(0.357743)
    assert values["bump1_zb_pct"] == pytest.approx(0.3577433)


def test_garbled_line_raises():
    with pytest.raises(SizingError, match="garbled"):
        parse_log(read("sizing_garbled.log"), BENCH_NAMES)


def test_trailing_text_after_number_raises():
    text = read("sizing_good.log").replace("seq1_z_pct          =  8.07319e-01",
                                           "seq1_z_pct          =  8.07319e-0 1")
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
#  Worst value
# -----------------------------------------------------------------------------
def test_worst_picks_greater_in_either_order():
    low, high = (1.5, "tt_1p20V_25C"), (2.5, "ss_0p81V_m40C")
    assert worst([low, high]) == high
    assert worst([high, low]) == high


# -----------------------------------------------------------------------------
#  Limit
# -----------------------------------------------------------------------------
def test_grade_either_side_of_limit():
    assert grade(LIMIT_PCT + 0.01, LIMIT_PCT) == "fail"
    assert grade(LIMIT_PCT - 0.01, LIMIT_PCT) == "pass"


def figures(zb_pct):
    values = parse_log(read("sizing_good.log"), BENCH_NAMES)
    values["seq1_zb_pct"] = zb_pct
    return values


@pytest.mark.parametrize("zb_pct, verdict", [(LIMIT_PCT + 0.01, "fails limit"), (LIMIT_PCT - 0.01, "within limit")])
def test_verdict_either_side_of_limit(zb_pct, verdict):
    sizes = candidate("drawn")
    results = [(sizes, Point("ss", 0.81, -40), figures(zb_pct), [])]
    assert summarise(results, [sizes])[0]["verdict"] == verdict


# -----------------------------------------------------------------------------
#  Command line
# -----------------------------------------------------------------------------
def test_unknown_candidate_exits_non_zero(tmp_path, capsys):
    assert main(["qcrit-c2", "--candidate", "nosuch", "--out", str(tmp_path)]) == 1
    assert "no candidate named 'nosuch'" in capsys.readouterr().err


# -----------------------------------------------------------------------------
#  Choice among candidates
# -----------------------------------------------------------------------------
def summary(sizes):
    return dict(sizes=sizes, verdict="meets targets")


@pytest.mark.parametrize("order", [1, -1])
def test_lightest_skips_what_the_row_cannot_draw(order):
    light_but_wide = Sizes("wide_keeper", 0.30, 0.30, 0.90, 0.30, 0.30, 0.30)
    drawable = Sizes("narrow", 0.45, 0.60, 0.60, 1.35, 0.60, 1.12)
    assert not light_but_wide.drawable() and drawable.drawable()
    rows = [summary(light_but_wide), summary(drawable)][::order]
    assert lightest(rows)["sizes"].name == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_lightest_takes_least_width(order):
    small = Sizes("small", 0.45, 0.60, 0.60, 1.35, 0.60, 1.12)
    large = Sizes("large", 0.60, 0.90, 0.60, 1.35, 0.60, 1.12)
    assert lightest([summary(small), summary(large)][::order])["sizes"].name == "small"


def test_schematic_without_a_role_is_refused(tmp_path):
    netlist = tmp_path / "crest_c2_1.spice"
    netlist.write_text(".subckt crest_c2_1 A B Z VDD VSS\nXmq1 Z A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1\n.ends\n")
    with pytest.raises(SizingError, match="no sizing role"):
        schematic_devices(netlist)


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
