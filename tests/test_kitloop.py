# =============================================================================
#  tests/test_kitloop.py    kit gate-loop bench: vectors, log and ratios
# =============================================================================

from dataclasses import replace
from pathlib import Path

import pytest

from crest import kitloop
from crest.kitloop import (LOADS, LOOPS, KitLoopError, Loop, compare, cycles, deck, figure_names, main, parse,
                           ratio, slowest, worse_edge)

CASES = Path(__file__).parent / "cases"
C2 = LOOPS["c2"]
C24 = Loop("c24", "crest_c24_1", ("A", "B", "C", "D", "Z", "VDD", "VSS"), ("A", "B", "C", "D"), ("A", "B"),
           "sg13g2_nand4_1")


def good():
    return (CASES / "kitloop_c2.log").read_text()


def values():
    return parse(good(), figure_names(C2))


# -----------------------------------------------------------------------------
#  Vectors
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("item", [C2, C24], ids=["c2", "c24"])
def test_each_setting_edge_is_where_a_c_element_switches(item):
    levels, z = {name: 0 for name in item.inputs}, 0
    for event in cycles(item)[0]:
        levels[event.input] = event.level
        if all(levels.values()):
            new = 1
        elif not any(levels[name] for name in item.falling):
            new = 0
        else:
            new = z
        assert event.sets == ("rise" if new > z else "fall" if new < z else "")
        z = new
    assert z == 0 and not any(levels.values())


@pytest.mark.parametrize("item", [C2, C24], ids=["c2", "c24"])
def test_every_input_sets_a_rising_edge_and_every_falling_input_a_falling_one(item):
    events = cycles(item)[0]
    assert {event.input for event in events if event.sets == "rise"} == set(item.inputs)
    assert {event.input for event in events if event.sets == "fall"} == set(item.falling)


def test_c24_loop_takes_its_own_first_gate():
    text = deck(C24)
    assert "xk1_x x_k1 a_k1 b_k1 c_k1 d_k1 vdd_k1 VSS sg13g2_nand4_1" in text
    assert "xk1_y y_k1 a_k1 b_k1 z_k1 vdd_k1 VSS sg13g2_o21ai_1" in text
    assert "xc4 a_c4 b_c4 c_c4 d_c4 z_c4 vdd_c4 VSS crest_c24_1" in text


def test_every_copy_drives_its_own_load_count():
    text = deck(C2)
    for count in LOADS:
        for kind in "ck":
            assert text.count(f"x{kind}{count}_load") == count


def test_deck_measures_every_figure_that_the_post_step_reads():
    text = deck(C2)
    for name in figure_names(C2):
        assert f".meas tran {name} " in text


def test_committed_deck_is_the_generated_one():
    assert (Path(kitloop.ROOT) / "benches" / "kit_c2.sp").read_text() == deck(C2)


# -----------------------------------------------------------------------------
#  Log
# -----------------------------------------------------------------------------
def test_good_log_gives_every_figure():
    found = values()
    assert set(found) == set(figure_names(C2))
    assert found["c1_rise_a_ps"] == pytest.approx(144.018)


def test_missing_measure_fails():
    text = "\n".join(line for line in good().splitlines() if not line.startswith("k4_fall_b_ps"))
    with pytest.raises(KitLoopError, match="missing figure k4_fall_b_ps"):
        parse(text, figure_names(C2))


def test_failed_measure_fails():
    text = good().replace("c4_rise_b_ps        =  1.66030e+02", "c4_rise_b_ps        =  failed")
    with pytest.raises(KitLoopError, match="c4_rise_b_ps failed"):
        parse(text, figure_names(C2))


def test_garbled_log_fails():
    text = good().replace("k1_cap_a_ff         =  5.68152e+00", "k1_cap_a_ff         =  5.68.152e+00")
    with pytest.raises(KitLoopError, match="garbled figure line"):
        parse(text, figure_names(C2))


def test_trailing_words_on_a_figure_fail():
    text = good().replace("k1_cap_a_ff         =  5.68152e+00", "k1_cap_a_ff         =  5.68152e+00 fF")
    with pytest.raises(KitLoopError, match="garbled figure line"):
        parse(text, figure_names(C2))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_a_figure_that_is_not_a_number_fails(word):
    text = good().replace("k1_cap_a_ff         =  5.68152e+00", f"k1_cap_a_ff         =  {word}")
    with pytest.raises(KitLoopError, match="garbled figure line"):
        parse(text, figure_names(C2))


def test_empty_log_fails():
    with pytest.raises(KitLoopError, match="printed nothing"):
        parse("\n", figure_names(C2))


def test_ngspice_error_fails():
    with pytest.raises(KitLoopError, match="ngspice"):
        parse(good() + "\nError: no such vector z_c1\n", figure_names(C2))


# -----------------------------------------------------------------------------
#  Ratios and picks
# -----------------------------------------------------------------------------
def test_ratio_is_kit_over_crest_when_crest_is_faster():
    assert ratio(150.0, 100.0, "rise") == pytest.approx(1.5)


def test_ratio_is_kit_over_crest_when_crest_is_slower():
    assert ratio(100.0, 150.0, "rise") == pytest.approx(2 / 3)


@pytest.mark.parametrize("kit, crest", [(0.0, 100.0), (100.0, 0.0), (-1.0, 100.0), (100.0, float("nan"))])
def test_ratio_of_a_figure_that_is_not_positive_fails(kit, crest):
    with pytest.raises(KitLoopError, match="must both be positive"):
        ratio(kit, crest, "rise")


@pytest.mark.parametrize("rise_a, rise_b, picked", [(120.0, 110.0, "A"), (110.0, 120.0, "B")])
def test_slowest_last_input_sets_the_edge(rise_a, rise_b, picked):
    found = {"c1_rise_a_ps": rise_a, "c1_rise_b_ps": rise_b}
    assert slowest(found, "c1", "rise", ("A", "B")) == (120.0, picked)


def test_a_negative_delay_fails():
    with pytest.raises(KitLoopError, match="delay with B last"):
        slowest({"c1_rise_a_ps": 120.0, "c1_rise_b_ps": -3.0}, "c1", "rise", ("A", "B"))


@pytest.mark.parametrize("rise, fall, picked", [(0.6, 1.1, (0.6, "rise")), (1.1, 0.6, (0.6, "fall"))])
def test_worse_edge_is_the_lower_ratio(rise, fall, picked):
    assert worse_edge(rise, fall) == picked


def test_compare_gives_kit_over_crest_per_edge_and_load():
    found = values()
    figures = compare(C2, found)
    rise_crest = max(found["c1_rise_a_ps"], found["c1_rise_b_ps"])
    rise_kit = max(found["k1_rise_a_ps"], found["k1_rise_b_ps"])
    assert figures["rise_ratio_l1"] == pytest.approx(rise_kit / rise_crest)
    assert figures["rise_ratio_l1"] < 1 < figures["fall_ratio_l1"]
    assert figures["edge_ratio_l1"] == figures["rise_ratio_l1"]
    cycle = figures["crest_rise_l4"] + figures["crest_fall_l4"]
    assert figures["crest_cycle_l4"] == pytest.approx(cycle)
    energy = (found["c4_energy0_fj"] + found["c4_energy1_fj"]) / 2
    assert figures["crest_energy_l4"] == pytest.approx(energy)
    assert figures["cap_b_ratio"] == pytest.approx(found["k1_cap_b_ff"] / found["c1_cap_b_ff"])


def test_swapped_copies_invert_every_ratio():
    found = values()
    swapped = {}
    for name, value in found.items():
        tag = name[0]
        swapped[{"c": "k", "k": "c"}[tag] + name[1:]] = value
    straight, turned = compare(C2, found), compare(C2, swapped)
    for name in kitloop.ratio_names(C2):
        assert straight[name] * turned[name] == pytest.approx(1.0)


def test_energy_that_is_not_positive_fails():
    found = dict(values(), k1_energy1_fj=0.0)
    with pytest.raises(KitLoopError, match="energy per cycle"):
        compare(C2, found)


# -----------------------------------------------------------------------------
#  Post step
# -----------------------------------------------------------------------------
def test_post_prints_every_ratio(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(good())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "c2"]) == 0
    printed = capsys.readouterr().out
    for name in kitloop.ratio_names(C2):
        assert f"\n{name} = " in "\n" + printed


def test_post_without_a_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "c2"]) == 1
    assert "run.log" in capsys.readouterr().err


def test_post_without_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["post", "c2"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_of_an_unknown_loop_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(good())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "c3"]) == 1
    assert "no kit loop named 'c3'" in capsys.readouterr().err
