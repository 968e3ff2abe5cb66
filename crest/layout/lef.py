# =============================================================================
#  crest/layout/lef.py    LEF abstracts of crest cells from their GDS
# =============================================================================
"""python -m crest.layout.lef CELL [CELL ...] [--gds DIR] [--cells DIR] [--out DIR]"""

import sys
from pathlib import Path

import klayout.db as db

from crest import row
from crest.layout import each_cell
from crest.netlists import read as schematic

CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rects(region, dbu):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError("a Metal1 shape is not Manhattan")
            boxes.append(tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(boxes, key=lambda b: (b[1], b[0], b[3], b[2]))


def directions(subckt):
    """INPUT for ports that only reach gates, OUTPUT for ports on a drain or source."""
    driven = {net for device in subckt.devices for net in (device.d, device.s)}
    result = {}
    for port in subckt.ports:
        if port in POWER:
            result[port] = "INOUT"
        else:
            result[port] = "OUTPUT" if port in driven else "INPUT"
    return result


def gate_areas(subckt):
    """Gate area in um2 on each net, from the schematic."""
    totals = {}
    for device in subckt.devices:
        totals[device.g] = totals.get(device.g, 0.0) + device.w * device.l * device.m
    return totals


def area(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def cell_class(name):
    for key, value in CLASSES.items():
        if name.startswith(f"crest_{key}_"):
            return value
    return "CORE"


def layer_region(layout, top, name):
    """Every shape of a kit layer under TOP, flat; empty where the layout lacks the layer."""
    index = layout.find_layer(*row.LAYERS[name])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def abstract(gds, cell, subckt):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds} holds no cell {cell}")
    if not top.is_top():
        raise LefError(f"{gds}: {cell} is placed inside another cell, not a top cell")
    dbu = layout.dbu

    def region(name):
        return layer_region(layout, top, name)

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{cell}: no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell}: prBoundary starts at {boundary.p1.to_dtype(dbu)}, not at the origin the LEF gives")
    width, height = round(boundary.width() * dbu, 3), round(boundary.height() * dbu, 3)
    if abs(height - row.ROW_HEIGHT) > 1e-6 or abs(width / row.SITE_WIDTH - round(width / row.SITE_WIDTH)) > 1e-6:
        raise LefError(f"{cell}: {width} x {height} um is not a whole number of {row.SITE_NAME} sites")

    metal, pin_shapes = region("Metal1").merged(), region("Metal1.pin")
    text_index = layout.find_layer(*row.LAYERS["Metal1.text"])
    labels = []
    if text_index is not None:
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                labels.append((shape.text_string, shape.text.trans.disp))

    # SPICE names are read in upper case; the LEF keeps the layout's labels
    pins, spelling, used = {}, {}, db.Region()
    for shape in pin_shapes.each():
        names = {text for text, point in labels if shape.bbox().contains(point)}
        if len(names) != 1:
            raise LefError(f"{cell}: pin shape at {shape.bbox().to_dtype(dbu)} carries {len(names)} labels")
        label = names.pop()
        name = label.upper()
        if spelling.setdefault(name, label) != label:
            raise LefError(f"{cell}: pin {name} is labelled both {spelling[name]} and {label}")
        touching = metal.interacting(db.Region(shape))
        pins.setdefault(name, db.Region())
        pins[name] += touching
        used += touching

    # source and drain Activ, split at the gates, under each pin's contacts
    diffusion = (region("Activ") - region("GatPoly")).merged()
    contacts = region("Cont")
    gates = gate_areas(subckt)

    ports = directions(subckt)
    missing = [port for port in ports if port not in pins]
    extra = [name for name in pins if name not in ports]
    if missing or extra:
        raise LefError(f"{cell}: pins {sorted(spelling.values())} differ from the schematic's ports {subckt.ports}")

    lines = [
        f"MACRO {cell}",
        f"  CLASS {cell_class(cell)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {row.SITE_NAME} ;",
    ]
    for name in subckt.ports:
        lines += [f"  PIN {spelling[name]}", f"    DIRECTION {ports[name]} ;", f"    USE {POWER.get(name, 'SIGNAL')} ;"]
        if name in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            if gates.get(name):
                lines.append(f"      ANTENNAGATEAREA {area(gates[name])} LAYER Metal1 ;")
            drains = diffusion.interacting(contacts.interacting(pins[name]))
            if not drains.is_empty():
                lines.append(f"      ANTENNADIFFAREA {area(drains.area() * dbu * dbu)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {' '.join(number(v) for v in box)} ;" for box in rects(pins[name], dbu)]
        lines += ["    END", f"  END {spelling[name]}"]
    obstruction = metal - used
    if not obstruction.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      RECT {' '.join(number(v) for v in box)} ;" for box in rects(obstruction, dbu)]
        lines.append("  END")
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


HEADER = """# {name}  generated by crest.layout.lef from the cell layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

"""


def site():
    return HEADER.format(name=f"{row.SITE_NAME}.lef") + "\n".join([
        f"SITE {row.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(row.SITE_WIDTH)} BY {number(row.ROW_HEIGHT)} ;",
        f"END {row.SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


def write(cell, gds_dir="build/gds", cells_dir="cells", out_dir="build/lef"):
    subckt = schematic.read_subckt(Path(cells_dir) / f"{cell}.spice", cell)
    text = HEADER.format(name=f"{cell}.lef") + abstract(Path(gds_dir) / f"{cell}.gds", cell, subckt) + "\nEND LIBRARY\n"
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}.lef").write_text(text)
    (out / f"{row.SITE_NAME}.lef").write_text(site())
    return text


def main(argv=None):
    def action(cell, gds_dir, cells_dir, out_dir):
        write(cell, gds_dir, cells_dir, out_dir)
        return f"{cell}: {out_dir}/{cell}.lef"

    return each_cell("crest.layout.lef", "gds", "build/gds", "build/lef", action, argv)


if __name__ == "__main__":
    sys.exit(main())
