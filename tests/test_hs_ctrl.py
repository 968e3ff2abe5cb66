# =============================================================================
#  tests/test_hs_ctrl.py    hs_ctrl mapping, testbench and broken blocks
# =============================================================================

import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from crest import library
from tests import planted

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
RTL = BLOCK / "hs_ctrl.v"
GENERIC = BLOCK / "celements.v"
BENCH = BLOCK / "hs_ctrl_tb.v"
PASS = "hs_ctrl tb: PASS 1000 handshakes"

ALLOWED = {"crest_c2_1", "crest_c2rn_1", "crest_inv_1", "crest_inv_2",
           "crest_tap_1", "crest_fill_1", "crest_fill_2", "crest_fill_4"}
REQUIRED = {"crest_c2_1", "crest_c2rn_1", "crest_inv_1", "crest_inv_2"}
OTHERS = ("cells other than crest_c2_1, crest_c2rn_1, crest_inv_1, crest_inv_2, crest_tap_1, "
          "crest_fill_1, crest_fill_2, crest_fill_4 remain after mapping")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# -----------------------------------------------------------------------------
#  Runners
# -----------------------------------------------------------------------------
def synthesise(rtl, netlist, cells=None):
    cells = library.cells() if cells is None else cells
    return subprocess.run(
        [tool("yosys"), "-Q", "-q", "-c", str(BLOCK / "synth_crest.tcl"), "--", str(rtl), str(netlist), *cells],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def simulate(tmp_path, sources, options=()):
    """The testbench's last line, or the compiler's complaint."""
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", *options, "-o", str(binary), str(BENCH),
         *map(str, sources)], capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0:
        return f"compile error: {compiled.stderr.strip()}"
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=60)
    lines = run.stdout.strip().splitlines()
    return lines[-1] if lines else f"no output, exit {run.returncode}"


def patched(tmp_path, patch):
    """A copy of block/hs_ctrl.v in tmp_path with one planted bug applied."""
    return planted.patched(tmp_path, patch, RTL)


def instances(netlist):
    text = netlist.read_text()
    return Counter(re.findall(r"^\s*(\S+)\s+\S+\s*\($", text, re.MULTILINE)), text


def make_command(*goals):
    """make on the Makefile, with mk/hs_ctrl.mk added until the Makefile includes it."""
    included = re.search(r"^include\s+mk/hs_ctrl\.mk\s*$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    files = [] if included else ["-f", "Makefile", "-f", "mk/hs_ctrl.mk"]
    return [tool("make"), "--no-print-directory", *files, *goals]


# -----------------------------------------------------------------------------
#  Block
# -----------------------------------------------------------------------------
def test_rtl_passes(tmp_path):
    assert simulate(tmp_path, [RTL, GENERIC]) == PASS


def test_mapped_netlist_holds_allowed_and_required_cells(tmp_path):
    netlist = tmp_path / "hs_ctrl.v"
    result = synthesise(RTL, netlist)
    assert result.returncode == 0, result.stderr
    counts, text = instances(netlist)
    assert counts == {"crest_c2_1": 1, "crest_c2rn_1": 4, "crest_inv_1": 4, "crest_inv_2": 1}
    assert set(counts) <= ALLOWED and REQUIRED <= set(counts)
    assert "assign" not in text and "1'b" not in text
    assert re.search(r"^\s+4\s+crest_c2rn_1$", result.stdout, re.MULTILINE)


def test_mapped_netlist_passes(tmp_path):
    netlist = tmp_path / "hs_ctrl.v"
    assert synthesise(RTL, netlist).returncode == 0
    models = sorted((ROOT / "verilog").glob("crest_*.v"))
    assert simulate(tmp_path, [netlist, *models], ["-gspecify"]) == PASS


# -----------------------------------------------------------------------------
#  Mapping refusals
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("hs_ctrl_glue.v", f"{OTHERS}: $_AND_ (1)"),
    ("hs_ctrl_constant.v", f"{OTHERS}: constant_one (1)"),
    ("hs_ctrl_feedthrough.v", f"{OTHERS}: $_BUF_ (1)"),
    ("hs_ctrl_kit_cell.v", "cells other than the generic modules and Yosys's own remain after elaboration: "
                           "sg13g2_and2_1 (1)"),
])
def test_mapping_refuses_other_cells(tmp_path, case, message):
    netlist = tmp_path / "hs_ctrl.v"
    result = synthesise(CASES / case, netlist)
    assert result.returncode != 0
    assert f"synth_crest: {message}" in result.stderr.splitlines()
    assert not netlist.exists()


def test_buffer_maps_once_the_library_has_crest_buf_1(tmp_path):
    netlist = tmp_path / "hs_ctrl.v"
    result = synthesise(CASES / "hs_ctrl_feedthrough.v", netlist, [*library.cells(), "crest_buf_1"])
    assert result.returncode == 0, result.stderr
    counts, _ = instances(netlist)
    assert counts == {"crest_c2rn_1": 1, "crest_inv_1": 1, "crest_buf_1": 1}


@pytest.mark.parametrize("rtl, arguments, message", [
    (CASES / "hs_ctrl_garbled.v", None, "syntax error"),
    (CASES / "hs_ctrl_undriven.v", None, "Wire hs_ctrl.\\acknowledge is used but has no driver"),
    (CASES / "hs_ctrl_missing.v", None, "not found"),
    (RTL, [], "usage"),
])
def test_mapping_fails_on_bad_input(tmp_path, rtl, arguments, message):
    netlist = tmp_path / "hs_ctrl.v"
    result = synthesise(rtl, netlist, arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert not netlist.exists()


# -----------------------------------------------------------------------------
#  Testbench on broken blocks
# -----------------------------------------------------------------------------
FAIL = "hs_ctrl tb: FAIL "
DEADLOCK = FAIL + "deadlock, no edge at the ports for 100.0 ns"


BROKEN = [
    ("hs_ctrl_silent.v", DEADLOCK + " (0 in, 0 out"),
    ("hs_ctrl_no_inverter.patch", DEADLOCK + " (1 in, 0 out"),
    ("hs_ctrl_spurious.patch", FAIL + "spurious token, out_req rose before any token entered"),
    ("hs_ctrl_swapped_ack.patch", FAIL + "spurious token, out_req rose before any token entered"),
    ("hs_ctrl_twice.v", FAIL + "token left twice, out_req rose with no token inside (1 in, 1 out"),
    ("hs_ctrl_extra.patch", FAIL + "token left twice, out_req rose with no token inside (1000 in, 1000 out"),
    ("hs_ctrl_held.patch", DEADLOCK + " (1000 in, 1000 out"),
    ("hs_ctrl_reset_polarity.patch", FAIL + "not clear after reset: in_ack x, out_req x"),
    ("hs_ctrl_and_stage1.patch", FAIL + "in_ack went to 0 out of turn, in_req 1"),
    ("hs_ctrl_and_stage3.patch", FAIL + "out_req went to 0 out of turn, out_ack 0"),
]
PLANTED = sorted([case for case, _ in BROKEN if case.endswith(".patch")]
                 + ["hs_ctrl_serves.patch", "hs_ctrl_slow.patch"])


@pytest.mark.parametrize("case, message", BROKEN)
def test_bench_fails_on_broken_block(tmp_path, case, message):
    block = patched(tmp_path, FAULTS / case) if case.endswith(".patch") else CASES / case
    last = simulate(tmp_path, [block, GENERIC])
    assert last.startswith(message), last


@pytest.mark.parametrize("served, expected", [
    (999, DEADLOCK + " (1000 in, 999 out"),
    (1000, PASS),
])
def test_bench_counts_every_handshake(tmp_path, served, expected):
    block = patched(tmp_path, FAULTS / "hs_ctrl_serves.patch")
    last = simulate(tmp_path, [block, GENERIC], [f"-DSERVE={served}"])
    assert last.startswith(expected), last


@pytest.mark.parametrize("late, expected", [
    (99.5, PASS),
    (100.5, DEADLOCK + " (0 in, 0 out"),
])
def test_watchdog_limit(tmp_path, late, expected):
    block = patched(tmp_path, FAULTS / "hs_ctrl_slow.patch")
    last = simulate(tmp_path, [block, GENERIC], [f"-DSLOW_NS={late}"])
    assert last.startswith(expected), last


def test_bench_fails_without_a_block(tmp_path):
    assert simulate(tmp_path, [CASES / "hs_ctrl_garbled.v", GENERIC]).startswith("compile error")
    assert simulate(tmp_path, [GENERIC]).startswith("compile error")


# -----------------------------------------------------------------------------
#  Planted bugs
# -----------------------------------------------------------------------------
def test_every_planted_bug_applies_cleanly(tmp_path):
    patches = sorted(FAULTS.glob("hs_ctrl_*.patch"))
    assert [patch.name for patch in patches] == PLANTED
    for patch in patches:
        patched(tmp_path / patch.stem, patch)


def test_patch_at_an_offset_applies(tmp_path):
    expected = patched(tmp_path / "exact", FAULTS / "hs_ctrl_no_inverter.patch").read_text()
    assert patched(tmp_path / "offset", CASES / "hs_ctrl_offset.patch").read_text() == expected


UNCLEAN = "does not apply cleanly to block/hs_ctrl.v: patching file block/hs_ctrl.v"


@pytest.mark.parametrize("case, complaint, detail", [
    ("hs_ctrl_garbled.patch", UNCLEAN, "**** unexpected end of file in patch"),
    ("hs_ctrl_stale.patch", UNCLEAN, "Hunk #1 FAILED at 23."),
    ("hs_ctrl_fuzzy.patch", UNCLEAN, "Hunk #1 FAILED at 23."),
    ("hs_ctrl_reversed.patch", UNCLEAN, "Hunk #1 FAILED at 23."),
    ("hs_ctrl_unmarked.patch", "does not begin by saying it is a deliberate test bug", ""),
    ("hs_ctrl_missing.patch", "not found", ""),
])
def test_broken_patch_is_refused(tmp_path, case, complaint, detail):
    with pytest.raises(pytest.fail.Exception) as refusal:
        patched(tmp_path, CASES / case)
    message = str(refusal.value)
    assert message.startswith(f"{case} {complaint}") and detail in message, message


def test_fuzzy_case_needs_exactly_one_line_of_fuzz(tmp_path):
    (tmp_path / "block").mkdir()
    shutil.copyfile(RTL, tmp_path / "block" / "hs_ctrl.v")
    case = CASES / "hs_ctrl_fuzzy.patch"
    trial = [tool("patch"), "-p1", "-d", str(tmp_path), "--force", "--dry-run", "-i", str(case)]

    for fuzz, returncode, output in [(0, 1, "Hunk #1 FAILED at 23."), (1, 0, "Hunk #1 succeeded at 23 with fuzz 1.")]:
        run = subprocess.run([*trial, f"--fuzz={fuzz}"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=60)
        assert run.returncode == returncode and output in run.stdout, run.stdout + run.stderr


# -----------------------------------------------------------------------------
#  Make targets
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case, complaint", [
    (RTL, None),
    (CASES / "hs_ctrl_silent.v", "hs_ctrl: the rtl testbench did not pass"),
    (CASES / "hs_ctrl_finishes.v", "hs_ctrl: the rtl testbench did not pass"),
    (CASES / "hs_ctrl_missing.v", "hs_ctrl_missing.v: No such file or directory"),
])
def test_make_wants_the_pass_line(tmp_path, case, complaint):
    run = subprocess.run(
        make_command("hs-ctrl-rtl", f"HS_CTRL_RTL={case} {GENERIC}", f"HS_CTRL_SIM={tmp_path}"),
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    if complaint is None:
        assert run.returncode == 0, run.stdout + run.stderr
        assert run.stdout.splitlines()[-1] == PASS
    else:
        assert run.returncode != 0
        assert complaint in run.stderr
