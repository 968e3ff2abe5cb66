# =============================================================================
#  crest/layout/pictures.py    cell layouts drawn with their DRC markers
# =============================================================================
"""python -m crest.layout.pictures [CELL ...] [--gds DIR] [--run DIR] [--out DIR] [--lyp FILE] [--no-markers]"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from crest import library, row
from crest.layout import where
from crest.layout.lef import layer_region

KIT_LYP = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Picture
PIXELS_PER_UM = 150
MARGIN        = 0.6          # um round the cell
BACKGROUND    = "#000000"    # the kit's colours are chosen for a dark screen

# Marker layer, clear of every layer of the kit
MARKER_LAYER  = db.LayerInfo(1000, 0, "DRC markers")
MARKER_COLOUR = 0xff2020
MARKER_FRAME  = 0xffff00
MARKER_HALO   = 30           # dbu past a marker's extent, so a thin one shows


class PictureError(ValueError):
    pass


def kit_lyp():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    return Path(root) / KIT_LYP


# ----------------------------------------------------------------------------
# Markers
# ----------------------------------------------------------------------------
def gds_regions(layout, top):
    return {name: layer_region(layout, top, name) for name in row.LAYERS}


def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: cannot be read: {error}") from None
    return layout


def markers_of(cell, gds, run):
    """The markers of CELL in the run, in its own dbu, checked as crest.layout.where checks them."""
    layout = read_gds(gds)
    found = where.read_run(run, cell)
    return where.located(found, gds_regions(layout, layout.top_cell()), gds)


def mark(layout, top, markers):
    index = layout.insert_layer(MARKER_LAYER)
    shapes = top.shapes(index)
    for marker in markers:
        extent = db.Box()
        for part in marker.parts:
            extent += part.bbox()
            shapes.insert(part)
        shapes.insert(extent.enlarged(MARKER_HALO, MARKER_HALO))
        shapes.insert(db.Text(marker.rule, db.Trans(extent.center().x, extent.top + MARKER_HALO)))


def marker_properties():
    node = lay.LayerPropertiesNode()
    node.source = f"{MARKER_LAYER.layer}/{MARKER_LAYER.datatype}"
    node.name = MARKER_LAYER.name
    node.fill_color = MARKER_COLOUR
    node.frame_color = MARKER_FRAME
    node.dither_pattern = 5
    node.width = 3
    return node


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
def draw(cell, gds, lyp, out, markers):
    """Write out/CELL.png: the layout in the kit's colours, the markers over it."""
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot be read: {error}") from None
    try:
        view.load_layer_props(str(lyp))
    except RuntimeError as error:
        raise PictureError(f"{lyp}: cannot be read: {error}") from None
    if view.begin_layers().at_end():
        raise PictureError(f"{lyp}: no layer")

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    mark(layout, top, markers)
    view.insert_layer(view.end_layers(), marker_properties())
    view.max_hier()

    box = top.dbbox().enlarged(MARGIN, MARGIN)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.png"
    view.save_image_with_options(str(path), round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM),
                                 0, 2, 0, box, False)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crest.layout.pictures")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--run", default="build/signoff/crest", help="signoff run folder whose DRC markers are drawn")
    parser.add_argument("--out", default="build/pictures")
    parser.add_argument("--lyp", help="layer properties; default: the kit's")
    parser.add_argument("--no-markers", action="store_true", help="draw the layouts alone, reading no run")
    args = parser.parse_args(argv)

    try:
        cells = args.cells or library.cells()
        lyp = Path(args.lyp) if args.lyp else kit_lyp()
        if not lyp.is_file():
            raise PictureError(f"{lyp}: no such layer properties file")
    except (library.LibraryError, PictureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = 0
    for cell in cells:
        gds = Path(args.gds) / f"{cell}.gds"
        try:
            if not gds.is_file():
                raise PictureError(f"{gds}: no such layout")
            markers = [] if args.no_markers else markers_of(cell, gds, args.run)
            path = draw(cell, gds, lyp, Path(args.out), markers)
        except (PictureError, where.WhereError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        count = "" if args.no_markers else f", {len(markers)} DRC marker{'s' * (len(markers) != 1)}"
        print(f"{cell}: {path}{count}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
