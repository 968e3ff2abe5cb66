# =============================================================================
#  crest/layout/where.py    DRC markers of a cell traced to stick lines
# =============================================================================
"""python3 -m crest.layout.where CELL [--run DIR] [--gds DIR] [--sticks DIR]"""

import argparse
import hashlib
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from crest import row
from crest.layout.lef import layer_region

DECKS = ("front", "back", "extra")
TOP = "checked"
MATCHED = ("Activ", "GatPoly", "Cont", "Metal1")    # layers that stay inside a cell
NEAR = 0.0015                                       # um; the report rounds places to 1 nm

# rule families of the kit's deck and the layers each one judges
FAMILIES = {
    "Act": ("Activ",),
    "Gat": ("GatPoly",),
    "Cnt": ("Cont",),
    "M1":  ("Metal1",),
    "pSD": ("pSD",),
    "NW":  ("NWell",),
}


class WhereError(ValueError):
    pass


@dataclass
class Origin:
    layer: str
    box: db.Box
    line: int


@dataclass
class Marker:
    rule: str
    description: str
    deck: Path
    parts: list                          # edges and polygons, top cell um as read, cell dbu once located
    place: tuple = (0.0, 0.0)            # um, centre of the marker in the cell
    lines: list = field(default_factory=list)


@dataclass
class Finding:
    rule: str
    count: int
    places: list


def rule_layers(rule):
    """The layers a rule judges, by its name; None when the name names none."""
    family = rule.split(".", 1)[0]
    if family in FAMILIES:
        return FAMILIES[family]

    # the deck's checks of one drawn layer, such as metal1_drw_Offgrid
    for name in row.LAYERS:
        stem = name.lower().replace(".", "_")
        stem = stem if "_" in stem else f"{stem}_drw"
        if rule.lower().startswith(f"{stem}_"):
            return (name,)
    return None


# ----------------------------------------------------------------------------
# Generator's side: origins and stick
# ----------------------------------------------------------------------------
HEADER = re.compile(r"stick (\S+) sha256=([0-9a-f]{64})")


def read_origins(path, cell):
    """The stick named by CELL.origins, its digest and every shape with its line."""
    if not path.is_file():
        raise WhereError(f"{path}: no such file; crest.layout.generate writes it beside {cell}.gds")
    text = path.read_text().splitlines()
    header = HEADER.fullmatch(text[0].strip()) if text else None
    if header is None:
        raise WhereError(f"{path}:1: the first line does not name the stick and its sha256")
    origins = []
    for number, line in enumerate(text[1:], 2):
        words = line.split()
        try:
            layer, edges, drawn = words[0], [float(word) for word in words[1:5]], int(words[5])
            if len(words) != 6 or layer not in row.LAYERS or drawn < 1:
                raise ValueError
        except (IndexError, ValueError):
            raise WhereError(f"{path}:{number}: cannot read {line!r}") from None
        box = db.Box(*(round(edge / row.DBU) for edge in edges))
        origins.append(Origin(layer, box, drawn))
    if not origins:
        raise WhereError(f"{path}: no shape")
    return header.group(1), header.group(2), origins


def read_stick(path, digest, origins_path, origins):
    """Lines of the stick that drew the cell; refused once it has changed."""
    if not path.is_file():
        raise WhereError(f"{path}: no such stick file")
    data = path.read_bytes()
    if hashlib.sha256(data).hexdigest() != digest:
        raise WhereError(f"{path}: changed since {origins_path} was written; generate the cell and run signoff again")
    text = data.decode().splitlines()
    beyond = max(origin.line for origin in origins)
    if beyond > len(text):
        raise WhereError(f"{origins_path}: names line {beyond} of {path}, which has {len(text)}")
    return text


# ----------------------------------------------------------------------------
# Signoff's side: report and marker databases
# ----------------------------------------------------------------------------
PLACE = r"\((-?\d+(?:\.\d+)?), (-?\d+(?:\.\d+)?)\)"
FAILED = re.compile(rf"KLayout: (\d+) of '.*' at ({PLACE}(?:, {PLACE})*)(?: and (\d+) more)?", re.S)


def finding(rule, text):
    """Count and places of a failing drc item's text, or None if it reads otherwise."""
    match = FAILED.fullmatch(text)
    if match is None:
        return None
    places = [(float(x), float(y)) for x, y in re.findall(PLACE, match.group(2))]
    count, more = int(match.group(1)), int(match.group(7) or 0)
    if len(places) + more != count:
        return None
    return Finding(rule, count, places)


def read_report(path, cell):
    """Cells of the run in the order of the drc items, and CELL's failing rules."""
    if not path.is_file():
        raise WhereError(f"{path}: no such report")
    try:
        items = json.loads(path.read_text())["checks"]["drc"]["items"]
    except (ValueError, UnicodeDecodeError) as error:
        raise WhereError(f"{path}: cannot be read: {error}") from None
    except (KeyError, TypeError):
        raise WhereError(f"{path}: no drc check with items; run signoff's drawn group") from None
    if not isinstance(items, list) or not items:
        raise WhereError(f"{path}: the drc check has no items")

    cells, findings = [], {}
    for item in items:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise WhereError(f"{path}: drc item {item!r} cannot be read")
        owner, _, rule = item["name"].partition("/")
        if owner not in cells:
            cells.append(owner)
        if owner != cell:
            continue
        if item["status"] == "pass" and not rule:
            continue
        found = finding(rule, item["text"]) if item["status"] == "fail" and rule else None
        if found is None:
            raise WhereError(f"{path}: drc item {item['name']} ({item['status']}) cannot be read: {item['text']}")
        findings[rule] = found
    if cell not in cells:
        raise WhereError(f"{path}: {cell} is not a cell of the run ({', '.join(cells)})")
    return cells, findings


def value_parts(text):
    """Edges and polygons of one marker value, in um; none for a plain annotation."""
    value = rdb.RdbItemValue.from_s(text)
    if value.is_edge_pair():
        pair = value.edge_pair()
        return [pair.first, pair.second]
    if value.is_edge():
        return [value.edge()]
    if value.is_box():
        return [db.DPolygon(value.box())]
    if value.is_polygon():
        return [value.polygon()]
    if value.is_path():
        return [value.path().polygon()]
    return []


def read_markers(path):
    """Markers of one deck's database, in the top cell's um."""
    if not path.is_file():
        raise WhereError(f"{path}: no such marker database")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise WhereError(f"{path}: cannot be read: {error}") from None
    if root.tag != "report-database" or (root.findtext("top-cell") or "").strip() != TOP:
        raise WhereError(f"{path}: not a marker database of the top cell {TOP}")
    items = root.find("items")
    if items is None:
        raise WhereError(f"{path}: no items section")
    descriptions = {(category.findtext("name") or "").strip(): (category.findtext("description") or "").strip()
                    for category in root.iter("category")}

    markers = []
    for number, item in enumerate(items.findall("item"), 1):
        rule = (item.findtext("category") or "").strip()
        if len(rule) > 1 and rule[0] == rule[-1] == "'":
            rule = rule[1:-1]
        named = f"{path}: item {number}"
        if rule not in descriptions:
            raise WhereError(f"{named} names the category {rule!r}, which the database does not hold")
        if (item.findtext("cell") or "").strip() != TOP:
            raise WhereError(f"{named} ({rule}) lies in the cell {item.findtext('cell')!r}, not {TOP}")
        parts = []
        for value in item.iterfind("values/value"):
            try:
                parts += value_parts((value.text or "").strip())
            except RuntimeError as error:
                raise WhereError(f"{named} ({rule}): cannot read {value.text!r}: {error}") from None
        if not parts:
            raise WhereError(f"{named} ({rule}) has no shape")
        markers.append(Marker(rule, descriptions[rule], path, parts))
    return markers


# ----------------------------------------------------------------------------
# Cells in the checked array
# ----------------------------------------------------------------------------
# Signoff checks the library as one flat top cell, checked, in drc/checked.gds.
# Each cell of the run has a row of its own, the rows stacked upward in the
# order of the drc items of report.json, and the cell stands unflipped in the
# middle of its row, between taps or between the neighbours it is checked
# against. Rows are told apart by the bottoms of their prBoundary boxes. A
# marker belongs to the cell whose box holds the marker's centre, and its place
# in the cell's own um is that centre less the box's lower left corner, which
# is the place the report gives. Before any marker is traced, the cell's
# shapes are matched against its box, and the report's places against the
# markers found.
def read_checked(path):
    if not path.is_file():
        raise WhereError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WhereError(f"{path}: cannot be read: {error}") from None
    top = layout.cell(TOP)
    if top is None or abs(layout.dbu - row.DBU) > 1e-12:
        raise WhereError(f"{path}: no top cell {TOP} in {row.DBU} um units")
    return layout, top


def place_of(path, layout, top, cells, cell):
    """The box of CELL's own instance in the checked array."""
    index = layout.find_layer(*row.LAYERS["prBoundary"])
    boxes = [] if index is None else [found.shape().bbox().transformed(found.trans())
                                      for found in top.begin_shapes_rec(index).each()]
    rows = {}
    for box in boxes:
        rows.setdefault(box.bottom, []).append(box)
    if len(rows) != len(cells):
        raise WhereError(f"{path}: {len(rows)} rows of cells for the {len(cells)} cells of the run")
    row_boxes = sorted(rows[sorted(rows)[cells.index(cell)]], key=lambda box: box.left)
    if len(row_boxes) % 2 == 0:
        raise WhereError(f"{path}: the row of {cell} holds {len(row_boxes)} cells, and none stands in the middle")
    return row_boxes[len(row_boxes) // 2]


def drawn_regions(boxes):
    """Regions of (layer, db.Box) pairs, by layer."""
    regions = {}
    for layer, box in boxes:
        regions.setdefault(layer, db.Region()).insert(box)
    return regions


def check_place(path, layout, top, box, drawn, source, cell):
    """Refuse a place that does not hold the cell's shapes as drawn now."""
    shift = db.Trans(box.left, box.bottom)
    bound = db.Region(box)
    boundary = drawn.get("prBoundary", db.Region()).bbox().transformed(shift)
    if boundary != box or any(not ((drawn.get(layer, db.Region()).transformed(shift) & bound)
                                   ^ (layer_region(layout, top, layer) & bound)).is_empty() for layer in MATCHED):
        raise WhereError(f"{path}: the place of {cell} does not hold the shapes of {source}; "
                         "the GDS changed after the run, so run signoff again")


def under(parts, box):
    """True if a marker's edges or area touch a shape's box along a length or over an area."""
    for part in parts:
        if isinstance(part, db.Edge):
            if part.is_degenerate():
                if box.contains(part.p1):
                    return True
                continue
            clipped = part.clipped(box)
            if clipped is not None and not clipped.is_degenerate():
                return True
        elif not (db.Region(part) & db.Region(box)).is_empty():
            return True
    return False


def check_findings(path, cell, findings, markers):
    """The report's count and places of each failing rule against the markers found."""
    found = {}
    for marker in markers:
        found.setdefault(marker.rule, []).append(marker)
    for rule in sorted(set(found) | set(findings)):
        mine, theirs = found.get(rule, []), findings.get(rule)
        count = theirs.count if theirs else 0
        missed = [place for place in (theirs.places if theirs else [])
                  if not any(abs(place[0] - marker.place[0]) <= NEAR and abs(place[1] - marker.place[1]) <= NEAR
                             for marker in mine)]
        if count != len(mine) or missed:
            raise WhereError(f"{path}: the report gives {cell}/{rule} {count} marker{'s' * (count != 1)}, "
                             f"the databases {len(mine)} in the cell's place"
                             + (f"; none at {missed[0]}" if missed else ""))


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------
@dataclass
class Run:
    folder: Path
    cell: str
    cells: list
    findings: dict
    markers: list
    layout: db.Layout
    top: db.Cell

    @property
    def report(self):
        return self.folder / "report.json"

    @property
    def checked(self):
        return self.folder / "drc" / "checked.gds"


def read_run(folder, cell):
    folder = Path(folder)
    if not folder.is_dir():
        raise WhereError(f"{folder}: no signoff run folder; run signoff's drawn group first")
    cells, findings = read_report(folder / "report.json", cell)
    markers = [marker for deck in DECKS for marker in read_markers(folder / "drc" / f"{deck}.lyrdb")]
    layout, top = read_checked(folder / "drc" / "checked.gds")
    return Run(folder, cell, cells, findings, markers, layout, top)


def located(run, drawn, source):
    """The run's markers on its cell, moved to the cell's own dbu and checked against the report."""
    box = place_of(run.checked, run.layout, run.top, run.cells, run.cell)
    check_place(run.checked, run.layout, run.top, box, drawn, source, run.cell)

    # markers whose centre lies in the cell's box, moved to its own origin
    shift = db.Trans(-box.left, -box.bottom)
    own = box.moved(-box.left, -box.bottom)
    mine = []
    for marker in run.markers:
        parts = [part.to_itype(row.DBU).transformed(shift) for part in marker.parts]
        extent = db.Box()
        for part in parts:
            extent += part.bbox()
        centre = extent.center()
        if own.contains(centre):
            mine.append(Marker(marker.rule, marker.description, marker.deck, parts,
                               (round(centre.x * row.DBU, 4), round(centre.y * row.DBU, 4))))
    check_findings(run.report, run.cell, run.findings, mine)
    return sorted(mine, key=lambda marker: (marker.rule, marker.place[1], marker.place[0]))


def trace(cell, run="build/signoff/crest", gds="build/gds", sticks="sticks"):
    """CELL's markers in the run, each with its place and the stick lines under it."""
    found = read_run(run, cell)
    origins_path = Path(gds) / f"{cell}.origins"
    _, digest, origins = read_origins(origins_path, cell)
    stick_path = Path(sticks) / f"{cell}.stick"
    text = read_stick(stick_path, digest, origins_path, origins)

    markers = located(found, drawn_regions((origin.layer, origin.box) for origin in origins), origins_path)
    for marker in markers:
        layers = rule_layers(marker.rule)
        lines = {origin.line for origin in origins
                 if (layers is None or origin.layer in layers) and under(marker.parts, origin.box)}
        marker.lines = [(line, text[line - 1].strip()) for line in sorted(lines)]
    return markers, stick_path


def shown(cell, run, markers, stick_path):
    if not markers:
        return [f"{cell}: no DRC marker in {run}"]
    lines = [f"{cell}: {len(markers)} DRC marker{'s' * (len(markers) != 1)} in {run}"]
    for marker in markers:
        x, y = (f"{value:.4f}".rstrip("0").rstrip(".") for value in marker.place)
        lines.append(f"{marker.rule} at ({x}, {y}) um, {marker.deck.parent.name}/{marker.deck.name}: {marker.description}")
        layers = rule_layers(marker.rule)
        if not marker.lines:
            lines.append(f"    no {' or '.join(layers) + ' ' if layers else ''}shape of {stick_path} lies under it")
        for number, text in marker.lines:
            lines.append(f"    {stick_path}:{number:<4} {text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crest.layout.where")
    parser.add_argument("cell")
    parser.add_argument("--run", default="build/signoff/crest", help="signoff run folder")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds and CELL.origins")
    parser.add_argument("--sticks", default="sticks", help="folder of CELL.stick")
    args = parser.parse_args(argv)
    try:
        markers, stick_path = trace(args.cell, args.run, args.gds, args.sticks)
    except WhereError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(shown(args.cell, args.run, markers, stick_path)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
