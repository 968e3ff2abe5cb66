# =============================================================================
#  tests/test_study.py    kit comparison rows read back from a report
# =============================================================================

import csv
import json
from pathlib import Path

import pytest

from crest.study import CONFIG, StudyError, check, comparison_rows, load, main, places

CASES = Path(__file__).parent / "cases"
ROWS = comparison_rows(load(CONFIG))


def write_report(folder, rows=ROWS, skip=(), notes=None, value="1.05", stretch=None):
    """A report of signoff's layout with a value at every place, less those skipped.

    signoff lists a stretch row only in the spec check's notes."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    names = list(rows) if stretch is None else stretch
    if notes is None:
        notes = [f"stretch row {name}, met: {value} kit / crest (at least 1) at typ_1p20V_25C" for name in names]
    items = [{"name": "glitch_c2_seq1_zb", "status": "pass", "text": "8.9663 % of VDD (at most 10)"}]
    report = {"verdict": "open", "checks": {"spec": {"status": "open", "notes": notes, "items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["glitch_c2_seq1_zb", "typ_1p20V_25C temp=-40", "4.49894", "% of VDD", "layout"])
        for name, wanted in rows.items():
            for where in wanted:
                if (name, where) not in skip:
                    writer.writerow([name, where, value, "kit / crest", "layout"])
    return folder / "report.json"


# -----------------------------------------------------------------------------
#  Rows
# -----------------------------------------------------------------------------
def test_every_kit_ratio_and_kit_glitch_is_a_comparison_row():
    assert "kit_c2_rise_l1" in ROWS and "kit_c2_fall_l4" in ROWS and "kit_c2_glitch_seq1_y" in ROWS
    assert len(ROWS["kit_c2_rise_l1"]) == 4
    assert len(ROWS["kit_c2_glitch_seq1_y"]) == 8


def test_a_corner_named_again_adds_its_keys():
    corners = load(CASES / "study_corner_lib.toml")["corner"]
    assert [corner["name"] for corner in corners] == [
        "typ_1p20V_25C", "slow_1p08V_125C", "typ_0p90V_25C", "slow_0p81V_m40C"]
    assert corners[2]["vdd"] == 0.90 and corners[2]["lib"] == ["lib/typ_0p90V_25C/crest.lib"]


def test_a_corner_named_again_with_another_value_fails():
    with pytest.raises(StudyError, match="gives vdd twice"):
        load(CASES / "study_corner_clash.toml")


def test_places_cover_every_corner_and_temperature():
    corners = [{"name": "typ"}, {"name": "slow"}]
    assert places({"at": {"temp": [-40, 125]}}, corners) == ["typ temp=-40", "typ temp=125",
                                                             "slow temp=-40", "slow temp=125"]
    assert places({"corners": ["typ"]}, corners) == ["typ"]


def test_a_configuration_without_comparison_rows_fails(tmp_path):
    config = tmp_path / "bare.toml"
    config.write_text('[[corner]]\nname = "typ"\n[[spec]]\nname = "glitch"\n')
    with pytest.raises(StudyError, match="no comparison row"):
        comparison_rows(load(config))


def test_a_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "bare.toml"
    config.write_text('[[spec]]\nname = "kit_rise"\n')
    with pytest.raises(StudyError, match="no corner"):
        comparison_rows(load(config))


# -----------------------------------------------------------------------------
#  Report
# -----------------------------------------------------------------------------
def test_complete_report_passes(tmp_path):
    found = check(write_report(tmp_path))
    assert set(found) == set(ROWS)


def test_one_value_missing_fails(tmp_path):
    place = ("kit_c2_fall_l4", ROWS["kit_c2_fall_l4"][-1])
    with pytest.raises(StudyError, match=f"kit_c2_fall_l4: no value at {place[1]}"):
        check(write_report(tmp_path, skip={place}))


def test_one_kit_glitch_value_missing_fails(tmp_path):
    place = ("kit_c2_glitch_seq2_z", ROWS["kit_c2_glitch_seq2_z"][0])
    with pytest.raises(StudyError, match="kit_c2_glitch_seq2_z: no value at"):
        check(write_report(tmp_path, skip={place}))


def test_an_empty_value_counts_as_missing(tmp_path):
    report = write_report(tmp_path)
    values = tmp_path / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    lines = [line.replace(",1.05,", ",,") if line.startswith("kit_c2_cap_a,") else line for line in lines]
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="kit_c2_cap_a: no value"):
        check(report)


def test_a_note_of_an_unmeasured_row_fails(tmp_path):
    notes = [f"stretch row {name}, met: 1.05" for name in ROWS if name != "kit_c2_cap_b"]
    notes.append("stretch row kit_c2_cap_b, not measured: the post step failed")
    with pytest.raises(StudyError, match="kit_c2_cap_b: stretch row kit_c2_cap_b, not measured"):
        check(write_report(tmp_path, notes=notes))


def test_a_missed_row_with_every_value_passes(tmp_path):
    notes = [f"stretch row {name}, missed: 0.49 kit / crest (at least 1)" for name in ROWS]
    assert set(check(write_report(tmp_path, notes=notes))) == set(ROWS)


def test_a_row_absent_from_the_report_fails(tmp_path):
    stretch = [name for name in ROWS if name != "kit_c2_energy_l1"]
    with pytest.raises(StudyError, match="kit_c2_energy_l1: not in the report"):
        check(write_report(tmp_path, stretch=stretch))


def test_a_note_of_a_longer_row_name_does_not_stand_for_the_row(tmp_path):
    stretch = [name if name != "kit_c2_rise_l1" else "kit_c2_rise_l10" for name in ROWS]
    with pytest.raises(StudyError, match="kit_c2_rise_l1: not in the report"):
        check(write_report(tmp_path, stretch=stretch))


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(StudyError, match="garbled value '1.0.5'"):
        check(write_report(tmp_path, value="1.0.5"))


def test_a_value_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(StudyError, match="not a number"):
        check(write_report(tmp_path, value="nan"))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(StudyError, match="no spec check in the report"):
        check(tmp_path / "report.json")


def test_a_report_without_a_spec_check_fails(tmp_path):
    report = write_report(tmp_path)
    report.write_text(json.dumps({"verdict": "fail", "checks": {}}))
    with pytest.raises(StudyError, match="no spec check"):
        check(report)


def test_missing_values_file_fails(tmp_path):
    report = write_report(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(StudyError, match="values.csv"):
        check(report)


def test_values_without_columns_fail(tmp_path):
    report = write_report(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("figure;number\n")
    with pytest.raises(StudyError, match="no row, where and value columns"):
        check(report)


def test_command_fails_on_a_report_with_one_value_missing(tmp_path, capsys):
    place = ("kit_c2_rise_l1", ROWS["kit_c2_rise_l1"][0])
    assert main(["check", str(write_report(tmp_path, skip={place}))]) == 1
    assert "kit_c2_rise_l1: no value at" in capsys.readouterr().err


def test_command_passes_a_complete_report(tmp_path, capsys):
    assert main(["check", str(write_report(tmp_path))]) == 0
    assert f"{len(ROWS)} kit comparison rows measured at every corner" in capsys.readouterr().out
