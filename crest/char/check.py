# =============================================================================
#  crest/char/check.py    second simulation of one Liberty grid point
# =============================================================================

from pathlib import Path

from liberty.parser import parse_liberty

from crest import ngspice
from crest.char import CharError, cells, corners, run, tables
from crest.char.verilog import VerilogError, one, text

ROOT = Path(__file__).resolve().parents[2]
PROBE = ROOT / "benches" / "probes" / "char_c2_check.sp"
CELL = "crest_c2_1"
CORNER = "typ_1p20V_25C"

# the probe's input transition and load, a grid point of the typical Liberty
SLEW_NS, LOAD_PF = 1.263, 0.039

# figure of the probe, its pin, output edge and Liberty group, and its limit
PAIRS = (
    ("check_rise_ps",  "A", "cell_rise",       1e3, 2.0),
    ("check_rslew_ps", "A", "rise_transition", 1e3, 2.0),
    ("check_fall_ps",  "B", "cell_fall",       1e3, 2.0),
    ("check_fslew_ps", "B", "fall_transition", 1e3, 2.0),
    ("check_rise_fj",  "A", "rise_power",      1e3, 5.0),
    ("check_fall_fj",  "B", "fall_power",      1e3, 5.0),
)


class CheckError(CharError):
    pass


def table_value(library, pin, group):
    """A table of crest_c2_1's Z read at the probe's transition and load."""
    kind = "internal_power" if group.endswith("_power") else "timing"
    try:
        output = one(one(library, "cell", CELL), "pin", "Z")
        found = [entry for entry in output.get_groups(kind) if text(entry["related_pin"]) == pin]
        if len(found) != 1:
            raise CheckError(f"{CELL}: {len(found)} {kind} groups of Z related to {pin}, one wanted")
        table = one(found[0], group)
    except VerilogError as error:
        raise CheckError(str(error)) from None
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in table.get_array("values")]
    try:
        return tables.lookup(slews, loads, values, SLEW_NS, LOAD_PF)
    except tables.TableError as error:
        raise CheckError(f"{CELL} {group} from {pin}: {error}") from None


def agree(second, table, name, limit):
    """The table's figure lies within limit % of the second simulation's."""
    if not (second > 0 and table > 0):
        raise CheckError(f"{name}: figures {second:g} and {table:g} must both be positive")
    difference = 100 * (table - second) / second
    if abs(difference) > limit:
        raise CheckError(f"{name}: the Liberty gives {table:.3f}, the second simulation {second:.3f} "
                         f"({difference:+.2f} %, more than {limit:g} %)")
    return difference


def probe_deck(corner, netlist):
    title = PROBE.read_text().splitlines()[0]
    try:
        return ngspice.wrap(title, corner, f".include {netlist}", ngspice.body(PROBE))
    except ngspice.NgspiceError as error:
        raise CheckError(str(error)) from None


def check(out, lib=None, extracted=run.EXTRACTED):
    corner = corners.corner(CORNER)
    lib = Path(lib) if lib else ROOT / "build" / "lib" / CORNER / "crest.lib"
    try:
        library = parse_liberty(lib.read_text())
    except OSError as error:
        raise CheckError(f"{lib}: {error}") from None
    tables = {name: table_value(library, pin, group) * scale for name, pin, group, scale, _ in PAIRS}

    folder = Path(out) / "run"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(extracted) / f"{CELL}.spice"
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no extracted netlist; run signoff extract first")
    (folder / netlist.name).write_text(netlist.read_text())
    cells.ports(folder / netlist.name, CELL)
    try:
        second = run.simulate(folder, probe_deck(corner, netlist.name), corner.temp, [name for name, *_ in PAIRS])
    except run.RunError as error:
        raise CheckError(str(error)) from None

    lines = [f"{'figure':<16} {'second':>10} {'Liberty':>10} {'difference':>10}"]
    for name, pin, group, _, limit in PAIRS:
        difference = agree(second[name], tables[name], name, limit)
        lines.append(f"{name:<16} {second[name]:10.3f} {tables[name]:10.3f} {difference:+9.2f}%")
    shown = lib.relative_to(ROOT) if lib.is_relative_to(ROOT) else lib
    lines += ["", f"{CELL} alone at {corner.name}, {SLEW_NS:g} ns into {LOAD_PF * 1e3:g} fF, crossing times at "
                  f"a 1 ps step, against {shown}"]
    (Path(out) / "check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
