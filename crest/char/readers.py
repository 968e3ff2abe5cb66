# =============================================================================
#  crest/char/readers.py    crest views as outside tools read them
# =============================================================================

import itertools
import os
import re
import subprocess
from pathlib import Path

from crest import library
from crest.char import CharError, corners

ROOT      = Path(__file__).resolve().parents[2]
CORNER    = "typ_1p20V_25C"
CREST_LIB = ROOT / "lib" / CORNER / "crest.lib"
LEF       = ROOT / "lef"
OUT       = ROOT / "build" / "readers"


class ReaderError(CharError):
    pass


# -----------------------------------------------------------------------------
#  Kit views and tool runs
# -----------------------------------------------------------------------------
def kit_lib():
    return corners.kit_stdcell() / "lib" / f"sg13g2_stdcell_{CORNER}.lib"


def need(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise ReaderError(f"{path}: no such file")


def run(command, folder, name):
    """Run COMMAND in FOLDER; its output is kept as NAME.log and returned with the exit code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a failed abc leaves its scratch folder behind, so keep it in the run's own
    environment = dict(os.environ, TMPDIR=str(folder.resolve()))
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise ReaderError(f"{command[0]}: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode


ERROR = re.compile(r"^(?:ERROR\b|\[ERROR|Error\b).*$", re.M)


def finished(log, code, tool):
    """Refuse a run that exited with a code or printed an error line."""
    errors = ERROR.findall(log)
    if code != 0:
        raise ReaderError(f"{tool} exited with code {code}" + (f": {errors[0]}" if errors else ""))
    if errors:
        raise ReaderError(f"{tool}: {errors[0]}")


# -----------------------------------------------------------------------------
#  ABC mapping onto both Liberty files
# -----------------------------------------------------------------------------
NAND = """\
module crest_nand2 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = ~(A & B);
endmodule
"""

STAT_CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$")
STAT_ROW   = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")


def abc_counts(log, code=0):
    """Cell counts of the last yosys stat; yosys' own $ cells are not mapped."""
    finished(log, code, "yosys")
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if STAT_CELLS.match(line)]
    if not starts:
        raise ReaderError("yosys printed no cell statistics")
    total = int(STAT_CELLS.match(lines[starts[-1]])[1])
    counts = {}
    for line in lines[starts[-1] + 1:]:
        row = STAT_ROW.match(line)
        if not row:
            break
        counts[row[2]] = int(row[1])
    if sum(counts.values()) != total:
        raise ReaderError(f"yosys stat: {total} cells, {sum(counts.values())} listed")
    if not [name for name in counts if not name.startswith("$")]:
        raise ReaderError(f"no mapped cell, only {', '.join(counts) or 'none'}")
    return counts


def abc_map(folder=OUT / "abc", lib=CREST_LIB):
    """A two-input NAND mapped by ABC onto the kit's and the crest Liberty."""
    kit, lib = kit_lib(), Path(lib).resolve()
    need(kit, lib)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nand2.v").write_text(NAND)
    script = f"read_verilog nand2.v; synth -top crest_nand2; abc -liberty {kit} -liberty {lib}; stat"
    log, code = run(["yosys", "-p", script], folder, "yosys")
    return abc_counts(log, code)


# -----------------------------------------------------------------------------
#  Equivalent cells in OpenROAD
# -----------------------------------------------------------------------------
TOP = """\
module crest_top (A, Y);
  input  A;
  output Y;

  crest_inv_1 inverter (.A(A), .Y(Y));
endmodule
"""

BLOCK     = re.compile(r"^The following (\d+) cells are equivalent to (\S+) with matching cell_footprint:\n"
                       r"=+\n\s+Cell\b.*\n.*\n=+\n((?:.*\n)*?)-+$", re.M)
EQUIV_ROW = re.compile(r"^(\w+)(?:\s+\S+){5}$")


def equiv_blocks(report, names, code=0):
    """The cells listed as equivalent to each of NAMES, by report_equiv_cells."""
    finished(report, code, "openroad")
    headers = [line for line in report.splitlines() if line.startswith("The following")]
    found = list(BLOCK.finditer(report))
    if len(found) != len(headers):
        raise ReaderError(f"{len(headers)} equivalence blocks, {len(found)} of them readable")

    blocks = {}
    for match in found:
        count, cell = int(match[1]), match[2]
        rows = []
        for line in match[3].splitlines():
            row = EQUIV_ROW.match(line)
            if not row:
                raise ReaderError(f"{cell}: unreadable row {line!r}")
            rows.append(row[1])
        if len(rows) != count:
            raise ReaderError(f"{cell}: {count} equivalent cells announced, {len(rows)} listed")
        blocks[cell] = rows

    missing = [name for name in names if name not in blocks]
    if missing:
        raise ReaderError(f"no equivalence block for {', '.join(missing)}")
    return blocks


def structure(name):
    return re.sub(r"_\d+$", "", name)


def equiv_offences(blocks):
    """Pairs of a cell and a listed cell that is not a crest cell of the same structure."""
    return [(cell, listed) for cell, rows in blocks.items() for listed in rows
            if not listed.startswith("crest_") or structure(listed) != structure(cell)]


def equiv_cells(folder=OUT / "equiv", lib=CREST_LIB, names=None, lef=LEF):
    names = list(names or library.cells())
    kit, lib, lef = corners.kit_stdcell(), Path(lib).resolve(), Path(lef).resolve()
    lefs = [kit / "lef" / "sg13g2_tech.lef", kit / "lef" / "sg13g2_stdcell.lef", lef / "crest_site.lef",
            *[lef / f"{name}.lef" for name in library.cells()]]
    need(*lefs, kit_lib(), lib)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(TOP)

    # without a linked design report_equiv_cells says only that no network is linked
    script = [*[f"read_lef {path}" for path in lefs],
              f"read_liberty {kit_lib()}",
              f"read_liberty {lib}",
              "read_verilog top.v",
              "link_design crest_top",
              *[f"report_equiv_cells -match_cell_footprint {name}" for name in names]]
    (folder / "equiv.tcl").write_text("\n".join(script) + "\n")
    report, code = run(["openroad", "-no_init", "-no_splash", "-exit", "equiv.tcl"], folder, "openroad")
    return equiv_blocks(report, names, code)


# -----------------------------------------------------------------------------
#  Ports in OpenSTA
# -----------------------------------------------------------------------------
DIRECTIONS = ("input", "output", "tristate", "bidirect", "internal", "ground", "power", "unknown")
PORT       = re.compile(r"^ (\S+) (\S+)(?: .*)?$")


def sta_ports(report, names, code=0):
    """Port directions of each of NAMES, by report_lib_cell."""
    finished(report, code, "sta")
    cells, ports = {}, None
    for line in report.splitlines():
        if line.startswith("Cell "):
            ports = cells.setdefault(line.split()[1], {})
        elif ports is None or line.startswith(("Library ", "File ")):
            continue
        elif line.startswith(" "):
            port = PORT.match(line)
            if not port or port[2] not in DIRECTIONS:
                raise ReaderError(f"unreadable port line {line!r}")
            ports[port[1]] = port[2]
        else:
            ports = None

    missing = [name for name in names if name not in cells]
    if missing:
        raise ReaderError(f"no report of {', '.join(missing)}")
    return cells


def unknown_ports(cells):
    return [(cell, port) for cell, ports in cells.items() for port, direction in ports.items()
            if direction == "unknown"]


def lib_ports(folder=OUT / "sta", lib=CREST_LIB, names=None):
    names = list(names or library.cells())
    lib = Path(lib).resolve()
    need(lib)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = [f"read_liberty {lib}", *[f"report_lib_cell {name}" for name in names]]
    (folder / "ports.tcl").write_text("\n".join(script) + "\n")
    report, code = run(["sta", "-no_init", "-no_splash", "-exit", "ports.tcl"], folder, "sta")
    return sta_ports(report, names, code)


# -----------------------------------------------------------------------------
#  Icarus Verilog
# -----------------------------------------------------------------------------
# Each step waits WAIT_NS before its output is read, and a model is refused
# unless its slowest path is under LONGEST_NS, so no edge is read in flight.
WAIT_NS    = 5
LONGEST_NS = 1
LEVELS     = ("0", "1", "x", "z")

TIMESCALE = re.compile(r"^\s*`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/", re.M)
SPECIFY   = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)
DELAYS    = re.compile(r"\)\s*=\s*\(([^)]*)\)\s*;")
UNITS_NS  = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1, "ps": 1e-3, "fs": 1e-6}
STEP      = re.compile(r"^step (\d+) (\S+)$", re.M)


def longest_delay(model):
    """The slowest specify path of a model, in ns."""
    scale = TIMESCALE.search(model)
    if not scale:
        raise ReaderError("the model has no readable `timescale")
    unit = int(scale[1]) * UNITS_NS[scale[2]]
    delays = []
    for block in SPECIFY.findall(model):
        for values in DELAYS.findall(block):
            for value in values.split(","):
                try:
                    delays.append(float(value) * unit)
                except ValueError:
                    raise ReaderError(f"unreadable path delay {value.strip()!r}") from None
    return max(delays, default=0.0)


def testbench(cell, steps, split=False):
    """A bench that applies each step, waits, and prints the output. SPLIT sets
    each input of a step after the first one delta cycle later, by #0."""
    pins = ", ".join(f".{pin}({pin})" for pin in (cell.output, *cell.inputs))
    lines = ["`timescale 1ns/1ps",
             "module crest_bench;",
             f"  reg  {', '.join(cell.inputs)};",
             f"  wire {cell.output};",
             "",
             f"  {cell.name} under_test ({pins});",
             "",
             "  initial begin"]
    for number, step in enumerate(steps):
        for pin, level in step.items():
            if pin not in cell.inputs or level not in LEVELS:
                raise ReaderError(f"step {number}: {pin} = {level!r} is not an input of {cell.name} "
                                  f"set to 0, 1, x or z")
        settings = (" #0 " if split else " ").join(f"{pin} = 1'b{level};" for pin, level in step.items())
        lines.append(f'    {settings} #{WAIT_NS} $display("step {number} %b", {cell.output});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def sim_values(log, count):
    """The output printed after each of COUNT steps."""
    found = {}
    for number, level in STEP.findall(log):
        if level not in LEVELS:
            raise ReaderError(f"step {number}: unreadable output {level!r}")
        found[int(number)] = level
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise ReaderError(f"no output after step {missing[0]} of {count}")
    return [found[number] for number in range(count)]


def simulate(folder, model, cell, steps, split=False):
    """The output of CELL's model after each step, as 0 1 x or z."""
    model = Path(model).resolve()
    need(model)
    longest = longest_delay(model.read_text())
    if longest >= LONGEST_NS:
        raise ReaderError(f"{model}: a path of {longest:g} ns; the bench reads {WAIT_NS} ns after each step "
                          f"and takes paths under {LONGEST_NS} ns")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(testbench(cell, steps, split))

    # iverilog drops specify paths unless told -gspecify, and the bench's wait is set against them
    log, code = run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", str(model)], folder, "iverilog")
    finished(log, code, "iverilog")

    log, code = run(["vvp", "-n", "bench.vvp"], folder, "vvp")
    finished(log, code, "vvp")
    return sim_values(log, len(steps))


# -----------------------------------------------------------------------------
#  C-elements with unknown inputs
# -----------------------------------------------------------------------------
def exact(cell, levels, state):
    """The output after LEVELS (0 1 x or z by input) from STATE: the one value
    that every completion of the unknown inputs settles to, else x."""
    if sorted(levels) != sorted(cell.inputs) or not set(levels.values()) <= set(LEVELS):
        raise ReaderError(f"{named(levels)} is not every input of {cell.name} at 0, 1, x or z")
    unknown = [pin for pin in cell.inputs if levels[pin] in ("x", "z")]
    settled = set()
    for values in itertools.product((0, 1), repeat=len(unknown)):
        vector = {pin: int(levels[pin]) for pin in cell.inputs if pin not in unknown}
        settled.add(cell.settle(dict(vector, **dict(zip(unknown, values))), state))
    return str(settled.pop()) if len(settled) == 1 else "x"


def named(levels):
    return " ".join(f"{pin}={value}" for pin, value in levels.items())


def tour(cell, changes):
    """Steps to every stored state, then one step of inputs from CHANGES(levels,
    state), which yields each step with its label; with the output each wants."""
    steps, wanted, labels = [], [], []
    for vector, state in cell.states():
        levels = {pin: str(vector[pin]) for pin in cell.inputs}
        held = named(levels)
        for change, label in changes(levels, state):
            steps += [{pin: str(state) for pin in cell.inputs}, levels, change]
            wanted += [str(state), str(state), exact(cell, dict(levels, **change), state)]
            labels += [f"start {state}", f"{held} held {state}", label]
    return steps, wanted, labels


def unknown_tour(cell, level="x", pins=None):
    """Every stored state, then one input at LEVEL."""
    def changes(levels, state):
        for pin in pins or cell.inputs:
            yield {pin: level}, f"{named(dict(levels, **{pin: level}))} held {state}"
    return tour(cell, changes)


def pair_tour(cell):
    """Every stored state, then two inputs set in one time step, in both
    orders, each to 0, 1, x or z."""
    def changes(levels, state):
        for first, second in itertools.permutations(cell.inputs, 2):
            for one, two in itertools.product(LEVELS, repeat=2):
                yield {first: one, second: two}, f"{named(levels)} held {state}, {first}={one} then {second}={two}"
    return tour(cell, changes)


def mismatches(folder, model, cell, steps, wanted, labels, split=False):
    """Steps at which the model's output is not the one wanted."""
    found = simulate(folder, model, cell, steps, split)
    return [f"{label}: {cell.output} {got}, {want} wanted"
            for label, want, got in zip(labels, wanted, found) if got != want]


def tour_mismatches(folder, model, cell, level="x", pins=None):
    """Steps of the unknown-input tour at which the model's output is not the exact one."""
    return mismatches(folder, model, cell, *unknown_tour(cell, level, pins))


def pair_mismatches(folder, model, cell, split=False):
    """Steps of the two-input tour at which the model's output is not the exact
    one; SPLIT sets the second input one delta cycle after the first."""
    return mismatches(folder, model, cell, *pair_tour(cell), split)
