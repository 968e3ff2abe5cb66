# =============================================================================
#  crest/char/kit.py    the kit's inverters through the crest characteriser
# =============================================================================

import statistics
from pathlib import Path

from liberty.parser import parse_liberty

from crest.char import CharError, cells, corners, run, tables
from crest.char.verilog import VerilogError, one

# corners at which the kit ships a Liberty file
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
GROUPS = (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
          ("rise_transition", "rise", "slew"), ("fall_transition", "fall", "slew"))


class KitError(CharError):
    pass


def kit_library(corner):
    path = corners.kit_stdcell() / "lib" / f"sg13g2_stdcell_{corner}.lib"
    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise KitError(f"{path}: {error}") from None


def kit_tables(library, cell):
    """The kit's own tables of an inverter, refused unless on the characteriser's grid."""
    try:
        timing = one(one(one(library, "cell", cell.name), "pin", cell.output), "timing")
        groups = {name: one(timing, name) for name, _, _ in GROUPS}
    except VerilogError as error:
        raise KitError(f"{cell.name}: {error}") from None
    found = {}
    for name, table in groups.items():
        slews = tuple(float(value) for value in table.get_array("index_1")[0])
        loads = tuple(float(value) for value in table.get_array("index_2")[0])
        grid = run.decks.GRID.slews + run.decks.GRID.scaled(cell)
        if len(slews + loads) != len(grid) or any(abs(a - b) > 1e-9 for a, b in zip(slews + loads, grid)):
            raise KitError(f"{cell.name} {name}: the kit's index {slews} by {loads} is not the characteriser's grid")
        found[name] = [[float(value) for value in row] for row in table.get_array("values")]
    return found


def errors(ours, theirs):
    """Per cent error of every table entry, ours against the kit's."""
    return [100 * (mine - kit) / kit for row_mine, row_kit in zip(ours, theirs)
            for mine, kit in zip(row_mine, row_kit)]


def compare(out):
    picked = [corners.corner(name) for name in CORNERS]
    job_list = [job for corner in picked for cell in cells.KIT_CELLS.values() for job in run.jobs(cell, corner)]
    results = run.run_all(job_list, Path(out) / "runs")

    lines = [f"{'corner':<16} {'cell':<13} {'table':<16} {'median %':>9} {'least %':>8} {'most %':>8}"]
    middle = [f"{'corner':<16} {'cell':<13} {'rise ps':>8} {'fall ps':>8} {'energy fJ':>10} {'cap fF':>7} "
              f"{'leak pW':>8}"]
    for corner in picked:
        library = kit_library(corner.name)
        for cell in cells.KIT_CELLS.values():
            mine = [(job, values) for job, values in zip(job_list, results)
                    if job.cell == cell.name and job.corner == corner.name]
            data = tables.reduce(cell, corner, [job for job, _ in mine], [values for _, values in mine])
            theirs = kit_tables(library, cell)
            arcs, (slew, load) = data["arcs"], data["grid"].middle
            rise, fall = arcs[cell.inputs[0], "rise"], arcs[cell.inputs[0], "fall"]
            leaks = [power for power, _ in data["leakage"].values()]
            middle.append(f"{corner.name:<16} {cell.name:<13} {rise['delay'][slew][load] * 1e3:8.1f} "
                          f"{fall['delay'][slew][load] * 1e3:8.1f} "
                          f"{(rise['energy'][slew][load] + fall['energy'][slew][load]) * 1e3:10.2f} "
                          f"{data['pins'][cell.inputs[0]]['mean'] * 1e3:7.2f} {sum(leaks) / len(leaks) * 1e12:8.1f}")
            for name, edge, figure in GROUPS:
                found = errors(data["arcs"][cell.inputs[0], edge][figure], theirs[name])
                lines.append(f"{corner.name:<16} {cell.name:<13} {name:<16} {statistics.median(found):+9.2f} "
                             f"{min(found):+8.2f} {max(found):+8.2f}")
    lines += ["", "the kit's extracted inverters characterised by crest/char, against the kit's own Liberty",
              "", *middle, "", "the same runs at the middle grid point"]
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "compare.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
