# =============================================================================
#  tests/test_where.py    DRC markers traced to stick lines
# =============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from crest import row
from crest.layout import generate, lef, pictures, where

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REAL = "where_pad_near_pin"
NO_MARKER = "no DRC marker"

# Lines of the pad-near-pin stick
PAD_LINE   = 14       # pc A mp-0.155,pgc
PIN_Y      = 18       # pin Y v2 1.0 5.5
CELL_LINE  = 4        # cell crest_inv_1
GUARD_LINE = 20       # guard v3

# the cells of the run that the cases in tests/cases were written against
RUN_CELLS = ["crest_inv_1", "crest_inv_2", "crest_tap_1", "crest_fill_1", "crest_fill_2", "crest_fill_4", "crest_c2_1"]
RUN_CONFIG = """\
include = "signoff/crest.limits.toml"

[library]
cells     = [{cells}]
layout    = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
lef       = ["lef/{{cell}}.lef", "lef/crest_site.lef"]
tap       = "crest_tap_1"
"""


@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    """signoff's drc run on the library's cells with crest_inv_1 drawn from the pad-near-pin stick."""
    project = tmp_path_factory.mktemp("where_project")
    (project / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "crest.limits.toml", project / "signoff")
    (project / "signoff" / "where.toml").write_text(RUN_CONFIG.format(cells=", ".join(f'"{cell}"' for cell in RUN_CELLS)))
    sticks = project / "sticks"
    sticks.mkdir()
    for cell in RUN_CELLS:
        shutil.copy(CASES / f"{REAL}.stick" if cell == "crest_inv_1" else ROOT / "sticks" / f"{cell}.stick",
                    sticks / f"{cell}.stick")
        generate.generate(cell, sticks, ROOT / "cells", project / "build" / "gds")
    shutil.copytree(ROOT / "cells", project / "cells")
    (project / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "crest_site.lef", project / "lef")
    assert lef.main([*RUN_CELLS, "--gds", str(project / "build" / "gds"), "--cells", str(project / "cells"),
                     "--out", str(project / "lef")]) == 0
    done = subprocess.run(["signoff", "run", "signoff/where.toml", "--only", "drc"], cwd=project,
                          capture_output=True, text=True, timeout=600)
    assert done.stdout.splitlines()[-1].startswith("SIGNOFF FAIL where"), done.stdout + done.stderr
    assert "fail crest_inv_1/M1.b: KLayout: 1 of" in done.stdout, done.stdout
    return project / "build" / "signoff" / "where"


def generated(tmp_path, cell, stick):
    """CELL drawn from a stick into tmp_path/gds, the stick kept as tmp_path/sticks/CELL.stick."""
    sticks = tmp_path / "sticks"
    sticks.mkdir(exist_ok=True)
    shutil.copy(stick, sticks / f"{cell}.stick")
    generate.generate(cell, sticks, ROOT / "cells", tmp_path / "gds")
    return tmp_path / "gds", sticks


def run_folder(tmp_path, real, report=None, back=None, front=None, extra=None):
    """A copy of the pad-near-pin run, with any of its files replaced."""
    folder = tmp_path / "run"
    (folder / "drc").mkdir(parents=True)
    shutil.copy(report or real / "report.json", folder / "report.json")
    for deck, source in (("front", front), ("back", back), ("extra", extra)):
        shutil.copy(source or real / "drc" / f"{deck}.lyrdb", folder / "drc" / f"{deck}.lyrdb")
    shutil.copy(real / "drc" / "checked.gds", folder / "drc" / "checked.gds")
    return folder


def looked_up(capsys, cell, run, gds, sticks):
    code = where.main([cell, "--run", str(run), "--gds", str(gds), "--sticks", str(sticks)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def inverter(tmp_path, real, **replaced):
    gds, sticks = generated(tmp_path, "crest_inv_1", CASES / f"{REAL}.stick")
    return run_folder(tmp_path, real, **replaced), gds, sticks


def traced_lines(markers):
    return [[line for line, _ in marker.lines] for marker in markers]


# ----------------------------------------------------------------------------
# Origins written by the generator
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["crest_inv_1", "crest_tap_1", "crest_c2_1"])
def test_origins_cover_every_shape_of_the_gds(tmp_path, cell):
    gds, _ = generated(tmp_path, cell, ROOT / "sticks" / f"{cell}.stick")
    named, _, origins = where.read_origins(gds / f"{cell}.origins", cell)
    assert named == str(tmp_path / "sticks" / f"{cell}.stick")
    drawn = where.drawn_regions((origin.layer, origin.box) for origin in origins)
    layout = db.Layout()
    layout.read(str(gds / f"{cell}.gds"))
    top = layout.top_cell()
    for layer in row.LAYERS:
        if layer == "Metal1.text":
            continue
        assert (lef.layer_region(layout, top, layer) ^ drawn.get(layer, db.Region())).is_empty(), layer


def test_row_shapes_carry_the_cell_line_and_guards_their_own(tmp_path):
    gds, _ = generated(tmp_path, "crest_inv_1", ROOT / "sticks" / "crest_inv_1.stick")
    _, _, origins = where.read_origins(gds / "crest_inv_1.origins", "crest_inv_1")
    width = round(4 * row.SITE_WIDTH / row.DBU)
    rails = [origin for origin in origins if origin.layer == "Metal1" and origin.box.width() == width]
    stripes = [origin for origin in origins if origin.layer == "Activ" and origin.box.width() == width]
    assert len(rails) == 2 and len(stripes) == 4
    assert {origin.line for origin in rails + stripes} == {CELL_LINE}
    assert {origin.line for origin in origins if origin.layer in ("NWell", "pSD", "prBoundary")} == {CELL_LINE}
    guard_x = round((row.vertical_track(3) - row.M1_PAD / 2) / row.DBU)
    pads = [origin for origin in origins if origin.layer == "Metal1" and origin.box.left == guard_x]
    assert len(pads) == 2 and {origin.line for origin in pads} == {GUARD_LINE}


# ----------------------------------------------------------------------------
# Rules and report text
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rule, layers", [
    ("M1.b",               ("Metal1",)),
    ("Gat.d",              ("GatPoly",)),
    ("Cnt.g1",             ("Cont",)),
    ("Act.a",              ("Activ",)),
    ("pSD.c1",             ("pSD",)),
    ("NW.b1",              ("NWell",)),
    ("metal1_drw_Offgrid", ("Metal1",)),
    ("metal1_pin_Offgrid", ("Metal1.pin",)),
    ("M1Fil.a2",           None),
    ("CntB.a",             None),
    ("LU.a",               None),
])
def test_rule_names_give_their_layers(rule, layers):
    assert where.rule_layers(rule) == layers


def test_failing_item_text_is_read_with_its_places():
    found = where.finding("M1.b", "KLayout: 8 of '5.16. M1.b: Min. Metal1 space or notch: 0.18μm.' "
                                  "at (0.45, 3.37), (1.47, 2.53), (1.13, 2.53) and 5 more")
    assert (found.count, found.places) == (8, [(0.45, 3.37), (1.47, 2.53), (1.13, 2.53)])
    found = where.finding("M1.b", "KLayout: 2 of '5.16. M1.b: Min. Metal1 space or notch: 0.18μm.' "
                                  "at (0.767, 1.87), (0.767, 4.03)")
    assert (found.count, found.places) == (2, [(0.767, 1.87), (0.767, 4.03)])


def test_item_text_whose_count_disagrees_is_not_read():
    assert where.finding("M1.b", "KLayout: 3 of 'M1.b' at (0.767, 1.87), (0.767, 4.03)") is None


# ----------------------------------------------------------------------------
# Markers traced
# ----------------------------------------------------------------------------
def test_pad_near_pin_names_the_pad_and_the_pin(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run)
    code, out, err = looked_up(capsys, "crest_inv_1", run, gds, sticks)
    assert code == 0, err
    assert "M1.b at (0.767, 4.03) um, drc/back.lyrdb" in out
    assert f"{sticks}/crest_inv_1.stick:{PAD_LINE}   pc    A mp-0.155,pgc" in out
    assert f"{sticks}/crest_inv_1.stick:{PIN_Y}   pin   Y v2 1.0 5.5" in out
    markers, _ = where.trace("crest_inv_1", run, gds, sticks)
    assert traced_lines(markers) == [[PAD_LINE, PIN_Y]]


def test_pad_near_pin_from_the_command_line(tmp_path, real_run):
    run, gds, sticks = inverter(tmp_path, real_run)
    done = subprocess.run([sys.executable, "-m", "crest.layout.where", "crest_inv_1", "--run", str(run),
                           "--gds", str(gds), "--sticks", str(sticks)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"crest_inv_1.stick:{PAD_LINE} " in done.stdout and f"crest_inv_1.stick:{PIN_Y} " in done.stdout


def test_marker_on_one_shape_names_its_line_alone(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run, report=CASES / "where_one_shape.json", back=CASES / "where_one_shape.lyrdb")
    code, out, err = looked_up(capsys, "crest_inv_1", run, gds, sticks)
    assert code == 0, err
    assert "M1.a at (0.95, 2.75) um" in out
    markers, _ = where.trace("crest_inv_1", run, gds, sticks)
    assert traced_lines(markers) == [[PIN_Y]]


def test_marker_on_no_shape_says_so(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run, report=CASES / "where_no_shape.json", back=CASES / "where_no_shape.lyrdb")
    code, out, err = looked_up(capsys, "crest_inv_1", run, gds, sticks)
    assert code == 0, err
    assert "M1.b at (1.385, 2.25) um" in out
    assert f"no Metal1 shape of {sticks}/crest_inv_1.stick lies under it" in out
    assert ".stick:" not in out


@pytest.mark.parametrize("cell", ["crest_fill_1", "crest_tap_1"])
def test_markers_on_the_neighbours_stay_with_them(tmp_path, real_run, capsys, cell):
    run = run_folder(tmp_path, real_run)
    gds, sticks = generated(tmp_path, cell, ROOT / "sticks" / f"{cell}.stick")

    # the inverters beside the cell carry the fault in its own row
    found = where.read_run(run, cell)
    box = where.place_of(found.checked, found.layout, found.top, found.cells, cell).to_dtype(row.DBU)
    beside = [marker for marker in found.markers if box.bottom < marker.parts[0].p1.y < box.top]
    assert len(beside) == 2
    assert not any(box.contains(marker.parts[0].bbox().center()) for marker in beside)

    code, out, err = looked_up(capsys, cell, run, gds, sticks)
    assert code == 0, err
    assert out == f"{cell}: {NO_MARKER} in {run}\n"


# ----------------------------------------------------------------------------
# What cannot be read fails
# ----------------------------------------------------------------------------
def refused(capsys, cell, run, gds, sticks, named):
    """A non-zero exit whose message starts from the file named."""
    code, out, err = looked_up(capsys, cell, run, gds, sticks)
    assert code != 0
    assert f"{named}:" in err, err
    assert NO_MARKER not in out


@pytest.mark.parametrize("removed", ["report.json", "drc/front.lyrdb", "drc/back.lyrdb", "drc/extra.lyrdb",
                                     "drc/checked.gds"])
def test_missing_run_file_fails(tmp_path, real_run, capsys, removed):
    run, gds, sticks = inverter(tmp_path, real_run)
    (run / removed).unlink()
    refused(capsys, "crest_inv_1", run, gds, sticks, str(run / removed))


def test_missing_run_folder_fails(tmp_path, real_run, capsys):
    _, gds, sticks = inverter(tmp_path, real_run)
    refused(capsys, "crest_inv_1", tmp_path / "nowhere", gds, sticks, str(tmp_path / "nowhere"))


def test_missing_origins_fails(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run)
    (gds / "crest_inv_1.origins").unlink()
    refused(capsys, "crest_inv_1", run, gds, sticks, str(gds / "crest_inv_1.origins"))


def test_cell_not_in_the_run_fails(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run)
    refused(capsys, "crest_buf_1", run, gds, sticks, str(run / "report.json"))


@pytest.mark.parametrize("deck, case", [
    ("back",  "where_garbled.lyrdb"),
    ("front", "where_no_items.lyrdb"),
    ("extra", "where_bad_value.lyrdb"),
])
def test_garbled_marker_database_fails(tmp_path, real_run, capsys, deck, case):
    run, gds, sticks = inverter(tmp_path, real_run, **{deck: CASES / case})
    refused(capsys, "crest_inv_1", run, gds, sticks, str(run / "drc" / f"{deck}.lyrdb"))


@pytest.mark.parametrize("case", ["where_garbled.json", "where_no_drc.json", "where_unread_item.json"])
def test_garbled_report_fails(tmp_path, real_run, capsys, case):
    run, gds, sticks = inverter(tmp_path, real_run, report=CASES / case, back=real_run / "drc" / "front.lyrdb")
    refused(capsys, "crest_inv_1", run, gds, sticks, str(run / "report.json"))


def test_report_that_disagrees_with_the_markers_fails(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run, report=CASES / "where_all_pass.json")
    refused(capsys, "crest_inv_1", run, gds, sticks, str(run / "report.json"))


def test_garbled_origins_fail(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run)
    origins = gds / "crest_inv_1.origins"
    lines = origins.read_text().splitlines()
    origins.write_text("\n".join(lines[:5] + ["Metal1 0.400 3.900 0.660"] + lines[6:]) + "\n")
    refused(capsys, "crest_inv_1", run, gds, sticks, f"{origins}:6")


def test_stick_changed_since_the_layout_fails(tmp_path, real_run, capsys):
    run, gds, sticks = inverter(tmp_path, real_run)
    stick = sticks / "crest_inv_1.stick"
    stick.write_text("# moved down a line\n" + stick.read_text())
    refused(capsys, "crest_inv_1", run, gds, sticks, str(stick))


def test_layout_changed_since_the_run_fails(tmp_path, real_run, capsys):
    run = run_folder(tmp_path, real_run)
    mended = tmp_path / "mended.stick"
    mended.write_text((CASES / f"{REAL}.stick").read_text().replace("mp-0.155,pgc", "mp-0.175,pgc"))
    gds, sticks = generated(tmp_path, "crest_inv_1", mended)
    refused(capsys, "crest_inv_1", run, gds, sticks, str(run / "drc" / "checked.gds"))


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------
def marker_pixels(path):
    """Pixels of the marker frame's colour in a picture."""
    image = lay.PixelBuffer.read_png(str(path))
    frame = pictures.MARKER_FRAME
    return sum((image.pixel(x, y) & 0xffffff) == frame for x in range(image.width()) for y in range(image.height()))


def test_picture_shows_the_marker(tmp_path, real_run, capsys):
    run, gds, _ = inverter(tmp_path, real_run)
    assert pictures.main(["crest_inv_1", "--gds", str(gds), "--run", str(run), "--out", str(tmp_path / "marked")]) == 0
    assert pictures.main(["crest_inv_1", "--gds", str(gds), "--no-markers", "--out", str(tmp_path / "plain")]) == 0
    assert "crest_inv_1.png, 1 DRC marker" in capsys.readouterr().out
    assert marker_pixels(tmp_path / "marked" / "crest_inv_1.png") > 100
    assert marker_pixels(tmp_path / "plain" / "crest_inv_1.png") == 0


def drawn_or_refused(capsys, tmp_path, run, gds, *options):
    code = pictures.main(["crest_inv_1", "--gds", str(gds), "--run", str(run), "--out", str(tmp_path / "out"), *options])
    drawn = (tmp_path / "out" / "crest_inv_1.png").exists()
    return code, drawn, capsys.readouterr().err


def test_picture_without_its_layout_fails(tmp_path, real_run, capsys):
    run, gds, _ = inverter(tmp_path, real_run)
    (gds / "crest_inv_1.gds").unlink()
    code, drawn, err = drawn_or_refused(capsys, tmp_path, run, gds)
    assert code != 0 and not drawn
    assert f"{gds / 'crest_inv_1.gds'}:" in err


def test_picture_without_the_layer_colours_fails(tmp_path, real_run, capsys):
    run, gds, _ = inverter(tmp_path, real_run)
    code, drawn, err = drawn_or_refused(capsys, tmp_path, run, gds, "--lyp", str(tmp_path / "kit.lyp"))
    assert code != 0 and not drawn
    assert f"{tmp_path / 'kit.lyp'}:" in err


def test_picture_without_the_run_fails(tmp_path, real_run, capsys):
    run, gds, _ = inverter(tmp_path, real_run)
    shutil.rmtree(run)
    code, drawn, err = drawn_or_refused(capsys, tmp_path, run, gds)
    assert code != 0 and not drawn
    assert f"{run}:" in err
