# =============================================================================
#  crest/study.py    kit comparison rows read back from the report
# =============================================================================
"""python3 -m crest.study check [REPORT]    fails when a kit comparison row lacks a value"""

import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "crest.toml"
REPORT = ROOT / "build" / "signoff" / "crest" / "report.json"
PREFIX = "kit_"


class StudyError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Rows and the places each must be measured
# -----------------------------------------------------------------------------
def load(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    included = config.get("include")
    if included:
        parent = load(ROOT / included)
        config["spec"] = parent.get("spec", []) + config.get("spec", [])
        config["corner"] = merged(parent.get("corner", []), config.get("corner", []), path)
    return config


def merged(first, second, path):
    """Corners of both files; one named twice takes the keys of both, and none may differ."""
    corners = {}
    for corner in first + second:
        name = corner.get("name")
        known = corners.setdefault(name, {})
        for key, value in corner.items():
            if key in known and known[key] != value:
                raise StudyError(f"{path}: corner {name} gives {key} twice, as {known[key]!r} and {value!r}")
            known[key] = value
    return list(corners.values())


def places(row, corners):
    """Every 'where' of values.csv at which the row must have a value."""
    names = row.get("corners") or [corner["name"] for corner in corners]
    temps = row.get("at", {}).get("temp")
    if not temps:
        return [name for name in names]
    return [f"{name} temp={temp:g}" for name in names for temp in temps]


def comparison_rows(config):
    corners = config.get("corner", [])
    if not corners:
        raise StudyError("the configuration names no corner")
    rows = {row["name"]: places(row, corners) for row in config.get("spec", [])
            if row.get("name", "").startswith(PREFIX)}
    if not rows:
        raise StudyError(f"the configuration has no comparison row ({PREFIX}*)")
    return rows


# -----------------------------------------------------------------------------
#  Report
# -----------------------------------------------------------------------------
def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"].get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: no spec check in the report ({error.__class__.__name__}: {error})") from None
    return {item.get("name"): item for item in items}, notes


def read_values(path):
    path = Path(path)
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise StudyError(f"{path}: no row, where and value columns")
            for line, record in enumerate(reader, start=2):
                key = (record["row"], record["where"])
                word = (record["value"] or "").strip()
                if not word:
                    continue
                try:
                    value = float(word)
                except ValueError:
                    raise StudyError(f"{path}:{line}: garbled value {word!r}") from None
                if not math.isfinite(value):
                    raise StudyError(f"{path}:{line}: value {word!r} is not a number")
                values[key] = value
    except OSError as error:
        raise StudyError(f"{path}: {error}") from None
    return values


def check(report_path=REPORT, config_path=CONFIG):
    """Every comparison row has a value at every place; returns the rows' worst values."""
    rows = comparison_rows(load(config_path))
    items, notes = read_report(report_path)
    values = read_values(Path(report_path).parent / "spec" / "values.csv")

    # signoff reports a stretch row in the spec check's notes, and any other row as an item
    problems = []
    for name, wanted in rows.items():
        mine = [note for note in notes if note.startswith(f"stretch row {name},")]
        if name not in items and not mine:
            problems.append(f"{name}: not in the report")
            continue
        unmeasured = [note for note in mine if note.startswith(f"stretch row {name}, not measured")]
        if unmeasured:
            problems.append(f"{name}: {unmeasured[0]}")
        missing = [where for where in wanted if (name, where) not in values]
        if missing:
            problems.append(f"{name}: no value at {', '.join(missing)}")
    if problems:
        raise StudyError("kit comparison incomplete:\n  " + "\n  ".join(problems))
    return {name: [values[(name, where)] for where in wanted] for name, wanted in rows.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] != "check" or len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = check(argv[1] if len(argv) == 2 else REPORT)
    except StudyError as error:
        print(f"crest.study: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        print(f"study: {name:<24} {len(values)} values, least {min(values):.4g}, greatest {max(values):.4g}")
    print(f"study: {len(found)} kit comparison rows measured at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
