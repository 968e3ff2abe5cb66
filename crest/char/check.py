# =============================================================================
#  crest/char/check.py    second simulation of typical Liberty figures
# =============================================================================

from pathlib import Path

from liberty.parser import parse_liberty

from crest import ngspice
from crest.char import CharError, cells, corners, run, tables
from crest.char.verilog import VerilogError, one, text

ROOT = Path(__file__).resolve().parents[2]
PROBE = ROOT / "benches" / "probes" / "char_c2_check.sp"
ENERGY_PROBE = ROOT / "benches" / "probes" / "char_c2_energy.sp"
CELL = "crest_c2_1"
CORNER = "typ_1p20V_25C"

# -----------------------------------------------------------------------------
#  Timing probe
# -----------------------------------------------------------------------------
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

# -----------------------------------------------------------------------------
#  Energy probe
# -----------------------------------------------------------------------------
# Each Liberty energy term in a window of its own, at a grid point where the
# held edges are taken, so that two exchanged terms cannot hide in a sum.
ENERGY_SLEW_NS, ENERGY_LOAD_PF = 0.0966, 0.0234
ENERGY_LIMIT_PCT = 5.0

# figure of the probe, its pin, the held side state (none on an output arc), group
TERMS = (
    ("arc_a_rise_fj",        "A", None,    "rise_power"),
    ("arc_a_fall_fj",        "A", None,    "fall_power"),
    ("arc_b_rise_fj",        "B", None,    "rise_power"),
    ("arc_b_fall_fj",        "B", None,    "fall_power"),
    ("held_a_rise_zlow_fj",  "A", "!B&!Z", "rise_power"),
    ("held_a_fall_zlow_fj",  "A", "!B&!Z", "fall_power"),
    ("held_b_rise_zlow_fj",  "B", "!A&!Z", "rise_power"),
    ("held_b_fall_zlow_fj",  "B", "!A&!Z", "fall_power"),
    ("held_a_rise_zhigh_fj", "A", "B&Z",   "rise_power"),
    ("held_a_fall_zhigh_fj", "A", "B&Z",   "fall_power"),
    ("held_b_rise_zhigh_fj", "B", "A&Z",   "rise_power"),
    ("held_b_fall_zhigh_fj", "B", "A&Z",   "fall_power"),
)

# Z at the end of each output edge's window of the energy probe
LEVELS = (("z5", 1), ("z11", 0), ("z13", 1), ("z15", 0))


class CheckError(CharError):
    pass


# -----------------------------------------------------------------------------
#  Liberty figures
# -----------------------------------------------------------------------------
def read_table(table):
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]] if table["index_2"] else None
    values = [[float(value) for value in row] for row in table.get_array("values")]
    return slews, loads, values


def table_value(library, pin, group, slew=SLEW_NS, load=LOAD_PF):
    """A table of crest_c2_1's Z read at one transition and load."""
    kind = "internal_power" if group.endswith("_power") else "timing"
    try:
        output = one(one(library, "cell", CELL), "pin", "Z")
        found = [entry for entry in output.get_groups(kind) if text(entry["related_pin"]) == pin]
        if len(found) != 1:
            raise CheckError(f"{CELL}: {len(found)} {kind} groups of Z related to {pin}, one wanted")
        slews, loads, values = read_table(one(found[0], group))
        return tables.lookup(slews, loads, values, slew, load)
    except VerilogError as error:
        raise CheckError(str(error)) from None
    except tables.TableError as error:
        raise CheckError(f"{CELL} {group} from {pin}: {error}") from None


def held_value(library, pin, when, group, slew=ENERGY_SLEW_NS):
    """A held-edge energy of one input pin, read at one transition."""
    try:
        found = [entry for entry in one(one(library, "cell", CELL), "pin", pin).get_groups("internal_power")
                 if entry["when"] is not None and text(entry["when"]) == when]
        if len(found) != 1:
            raise CheckError(f"{CELL}: {len(found)} internal_power groups of {pin} when {when}, one wanted")
        slews, loads, values = read_table(one(found[0], group))
        if loads is not None or len(values) != 1:
            raise CheckError(f"{CELL} {pin} when {when}: {group} is not a table by transition alone")
        return tables.lookup(slews, (0.0, 1.0), [[value, value] for value in values[0]], slew, 0.0)
    except VerilogError as error:
        raise CheckError(str(error)) from None
    except tables.TableError as error:
        raise CheckError(f"{CELL} {group} of {pin} when {when}: {error}") from None


def energy_terms(library):
    """Every energy term of the energy probe as the Liberty gives it, in fJ."""
    found = {}
    for name, pin, when, group in TERMS:
        if when is None:
            value = table_value(library, pin, group, ENERGY_SLEW_NS, ENERGY_LOAD_PF)
        else:
            value = held_value(library, pin, when, group)
        found[name] = value * 1e3
    return found


# -----------------------------------------------------------------------------
#  Comparison
# -----------------------------------------------------------------------------
def agree(second, table, name, limit, positive=True):
    """The table's figure lies within limit % of the second simulation's. A
    delay or slew must be positive; an energy may take either sign, but both
    figures must take the same one."""
    if positive and not (second > 0 and table > 0):
        raise CheckError(f"{name}: figures {second:g} and {table:g} must both be positive")
    if not positive and not second * table > 0:
        raise CheckError(f"{name}: the Liberty gives {table:.3f}, the second simulation {second:.3f}, "
                         f"which differ in sign or are zero")
    difference = 100 * (table - second) / abs(second)
    if abs(difference) > limit:
        raise CheckError(f"{name}: the Liberty gives {table:.3f}, the second simulation {second:.3f} "
                         f"({difference:+.2f} %, more than {limit:g} %)")
    return difference


def output_levels(terms, vdd):
    """Z settled at the end of each output edge's window of the energy probe."""
    for name, level in LEVELS:
        try:
            tables.settled(terms[name], level, vdd, f"{ENERGY_PROBE.name} {name}")
        except tables.TableError as error:
            raise CheckError(str(error)) from None


def compare_timing(second, table):
    """Every figure of the timing probe within its own limit."""
    lines = []
    for name, _, _, _, limit in PAIRS:
        difference = agree(second[name], table[name], name, limit)
        lines.append(f"{name:<21} {second[name]:10.3f} {table[name]:10.3f} {difference:+9.2f}%")
    return lines


def compare_energy(second, table):
    """Every term on its own; the lines of the report, or the first miss raised."""
    lines = []
    for name, *_ in TERMS:
        difference = agree(second[name], table[name], name, ENERGY_LIMIT_PCT, positive=False)
        lines.append(f"{name:<21} {second[name]:10.3f} {table[name]:10.3f} {difference:+9.2f}%")
    return lines


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------
def probe_deck(probe, corner, netlist):
    title = probe.read_text().splitlines()[0]
    try:
        return ngspice.wrap(title, corner, f".include {netlist}", ngspice.body(probe))
    except ngspice.NgspiceError as error:
        raise CheckError(str(error)) from None


def second_run(folder, probe, corner, netlist, names):
    folder.mkdir(parents=True, exist_ok=True)
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no extracted netlist; run signoff extract first")
    (folder / netlist.name).write_text(netlist.read_text())
    cells.ports(folder / netlist.name, CELL)
    try:
        return run.simulate(folder, probe_deck(probe, corner, netlist.name), corner.temp, names)
    except run.RunError as error:
        raise CheckError(str(error)) from None


def check(out, lib=None, extracted=run.EXTRACTED):
    corner = corners.corner(CORNER)
    lib = Path(lib) if lib else ROOT / "build" / "lib" / CORNER / "crest.lib"
    try:
        library = parse_liberty(lib.read_text())
    except OSError as error:
        raise CheckError(f"{lib}: {error}") from None
    timing = {name: table_value(library, pin, group) * scale for name, pin, group, scale, _ in PAIRS}
    energy = energy_terms(library)

    netlist = Path(extracted) / f"{CELL}.spice"
    second = second_run(Path(out) / "run", PROBE, corner, netlist, [name for name, *_ in PAIRS])
    terms = second_run(Path(out) / "energy", ENERGY_PROBE, corner, netlist,
                       [name for name, *_ in TERMS] + [name for name, _ in LEVELS])
    output_levels(terms, corner.vdd)

    lines = [f"{'figure':<21} {'second':>10} {'Liberty':>10} {'difference':>10}"]
    lines += compare_timing(second, timing) + compare_energy(terms, energy)

    shown = lib.relative_to(ROOT) if lib.is_relative_to(ROOT) else lib
    lines += ["", f"{CELL} alone at {corner.name} against {shown}: check_ figures at {SLEW_NS:g} ns into "
                  f"{LOAD_PF * 1e3:g} fF, crossing times at a 1 ps step; energy terms at {ENERGY_SLEW_NS:g} ns "
                  f"into {ENERGY_LOAD_PF * 1e3:g} fF, one window each"]
    (Path(out) / "check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
