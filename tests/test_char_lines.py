# =============================================================================
#  tests/test_char_lines.py    characteriser lines held to exact figures
# =============================================================================

import os
import re

import pytest

from crest import ngspice
from crest.char import cells, corners, decks, tables, verilog
from test_char import C2, EXACT, INV, TYP, inverter_runs, kit_text

INV_PORTS = ("A", "Y", "VDD", "VSS")
C2_PORTS  = ("A", "B", "Z", "VDD", "VSS")
ONE_POINT = decks.Grid((decks.SLEWS_NS[0],), (decks.LOADS_PF[0],))
KIT_SLEWS = ", ".join(f"{slew:g}" for slew in decks.SLEWS_NS)


# -----------------------------------------------------------------------------
#  Leakage and pin capacitance
# -----------------------------------------------------------------------------
def test_leakage_takes_no_power_from_an_input_held_low():
    jobs, results, _ = inverter_runs()
    low = next(values for job, values in zip(jobs, results) if job.kind == "leakage" and job.vector == (0,))
    low["in_a_a"] = 2e-12
    leaks = tables.leakage(INV, TYP, jobs, results)
    assert leaks[(0,), 1] == pytest.approx((3e-11 * 1.2, 3e-11 * 1.2), **EXACT)


def test_pin_capacitance_is_kept_by_the_input_edge():
    jobs, results, _ = inverter_runs()
    pin = tables.reduce(INV, TYP, jobs, results, ONE_POINT)["pins"]["A"]
    assert pin["rise"] == pytest.approx(4.67265e-15 / 1.2 / tables.PF, **EXACT)
    assert pin["fall"] == pytest.approx(4.65975e-15 / 1.2 / tables.PF, **EXACT)


# -----------------------------------------------------------------------------
#  Timing and leakage decks
# -----------------------------------------------------------------------------
def inverter_deck():
    deck, sequence, window = decks.timing_deck(INV, TYP, decks.Point(0, 0), INV_PORTS, "inv.spice")
    return deck.splitlines(), sequence, window


def test_crossings_are_taken_at_a_share_of_vdd():
    lines, sequence, _ = inverter_deck()
    found = {}
    for line in lines:
        match = re.fullmatch(r"\.meas tran s(\d+)_t(\d+) when v\(y\)=(\S+) (?:rise|fall)=1 td=\S+", line)
        if match:
            found[int(match[1]), int(match[2])] = float(match[3])
    assert sorted(found) == [(index, pct) for index in range(len(sequence)) for pct in (20, 50, 80)]
    for (_, pct), level in found.items():
        assert level == pytest.approx(pct / 100 * TYP.vdd, **EXACT)


def test_edge_charge_is_drawn_from_the_supply():
    lines, sequence, window = inverter_deck()
    for index, step in enumerate(sequence):
        start, end = decks.number(step.start), decks.number(step.start + window)
        assert f".meas tran s{index}_q integ i(vvdd) from={start}n to={end}n" in lines


@pytest.mark.parametrize("state", [0, 1])
def test_leakage_deck_starts_the_output_in_its_state(state):
    deck = decks.leakage_deck(C2, TYP, {"A": 0, "B": 1}, state, C2_PORTS, "c2.spice")
    levels = re.findall(r"^\.nodeset v\(z\)=(\S+)$", deck, re.M)
    assert len(levels) == 1
    assert float(levels[0]) == pytest.approx(state * TYP.vdd, **EXACT)


# -----------------------------------------------------------------------------
#  Kit index
# -----------------------------------------------------------------------------
def test_kit_tables_refuse_an_index_short_of_the_grid():
    from liberty.parser import parse_liberty
    from crest.char import kit
    whole = kit_text(KIT_SLEWS)
    short = whole.replace('0.18, 0.3");', '0.18");')
    assert short != whole
    with pytest.raises(kit.KitError, match="not the characteriser's grid"):
        kit.kit_tables(parse_liberty(short), cells.cell("sg13g2_inv_1"))


# -----------------------------------------------------------------------------
#  ngspice exit
# -----------------------------------------------------------------------------
# The stand-in prints nothing, so only the exit code can give the failure away.
def test_run_refuses_a_non_zero_exit_with_a_quiet_log(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(ngspice.NgspiceError, match="ngspice exited with code 3$"):
        ngspice.run(tmp_path / "run", "* quiet\n.end\n")
    assert (tmp_path / "run" / "run.log").read_text() == ""


# -----------------------------------------------------------------------------
#  Verilog corner
# -----------------------------------------------------------------------------
def test_verilog_delays_come_from_the_first_typical_corner():
    assert verilog.typical() == corners.corner("typ_1p20V_25C")
