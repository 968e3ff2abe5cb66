# =============================================================================
#  crest/char/verilog.py    behavioural Verilog models from the Liberty
# =============================================================================

import re
from pathlib import Path

from liberty.parser import parse_liberty

from crest.char import CharError, corners

ROOT = Path(__file__).resolve().parents[2]


class VerilogError(CharError):
    pass


def typical():
    """The first typical corner of the specification gives the model's delays."""
    for corner in corners.corners():
        if corner.process == "tt":
            return corner
    raise VerilogError("the specification has no typical corner")


def text(value):
    return str(value).strip().strip('"')


def one(parent, kind, name=None):
    """The single group of a kind, and of a name where one is given."""
    found = [group for group in parent.get_groups(kind) if name is None or text(group.args[0]) == name]
    if len(found) != 1:
        raise VerilogError(f"{len(found)} {kind} groups{' named ' + name if name else ''}, one wanted")
    return found[0]


# -----------------------------------------------------------------------------
#  Functions
# -----------------------------------------------------------------------------
TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[!&|^()'*+]|\S)")


def expression(function):
    """A Liberty function as a Verilog expression; only ! & | ^, brackets and
    a constant 0 or 1."""
    if function.strip() in ("0", "1"):
        return f"1'b{function.strip()}"
    out = []
    for word in TOKEN.findall(function):
        if re.fullmatch(r"[A-Za-z_]\w*", word) or word in "()":
            out.append(word)
        elif word in "!&|^":
            out.append({"!": "!", "&": " & ", "|": " | ", "^": " ^ "}[word])
        else:
            raise VerilogError(f"function {function!r}: {word!r} is not written by crest/char")
    return "".join(out)


def statetable_rows(group):
    """The rows of a one-node statetable as (levels by input, outcome L, H or N)."""
    inputs = text(group.args[0]).split()
    rows = []
    for row in re.split(r"\s*,\s*", text(group["table"]).replace("\\", " ")):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or parts[1] != ["-"] \
                or parts[2] not in (["L"], ["H"], ["N"]) or not set(parts[0]) <= {"L", "H", "-"}:
            raise VerilogError(f"statetable row {row!r} is not one this writer reads")
        rows.append((dict(zip(inputs, parts[0])), parts[2][0]))
    return rows


def could(rows, outcome):
    """A Verilog condition: some value of the unknown inputs selects a row of OUTCOME."""
    terms = []
    for levels, result in rows:
        if result == outcome:
            pins = [f"{pin} !== 1'b{1 if level == 'L' else 0}" for pin, level in levels.items() if level != "-"]
            terms.append(" && ".join(pins) if pins else "1'b1")
    return " || ".join(f"({term})" for term in terms) if terms else "1'b0"


def statetable_body(group):
    """The always block of a one-node statetable whose rows clear, set or hold
    the node. The node goes to x where an input at x or z could change it.

    The block wakes on the inputs and works out the three conditions itself,
    so that no condition lags an input. Every wake assigns the node without
    blocking, from its value at the start of the time step, so the last wake
    of a step decides whatever order the inputs changed in."""
    rows = statetable_rows(group)
    inputs = text(group.args[0]).split()
    node = text(group.args[1])
    return [
        "  reg    may_clear, may_set, may_hold;",
        "",
        f"  always @({' or '.join(inputs)}) begin",
        f"    may_clear = {could(rows, 'L')};",
        f"    may_set   = {could(rows, 'H')};",
        f"    may_hold  = {could(rows, 'N')};",
        f"    if (!may_set && !may_hold) {node} <= 1'b0;",
        f"    else if (!may_clear && !may_hold) {node} <= 1'b1;",
        f"    else if (may_clear && {node} !== 1'b0 || may_set && {node} !== 1'b1) {node} <= 1'bx;",
        f"    else {node} <= {node};",
        "  end",
    ]


# -----------------------------------------------------------------------------
#  Modules
# -----------------------------------------------------------------------------
# the second transition and second load of the index, near a fan-out of four
DELAY_POINT = (1, 1)


def delay(table):
    values = table.get_array("values")
    return float(values[DELAY_POINT[0]][DELAY_POINT[1]])


def module(cell):
    name = text(cell.args[0])
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    outputs = [pin for pin, group in pins.items() if text(group["direction"]) == "output"]
    inputs = [pin for pin, group in pins.items() if text(group["direction"]) == "input"]

    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(outputs + inputs)});"]
    lines += [f"  output {pin};" for pin in outputs] + [f"  input  {pin};" for pin in inputs]

    tables = cell.get_groups("statetable")
    if tables:
        lines.append(f"  reg    {text(tables[0].args[1])};")
        lines += statetable_body(tables[0])
    if outputs:
        lines.append("")
    for pin in outputs:
        function = pins[pin]["function"] or pins[pin]["state_function"]
        if function is None:
            raise VerilogError(f"{name}: output {pin} has no function")
        lines.append(f"  assign {pin} = {expression(text(function))};")

    paths = []
    for pin in outputs:
        for timing in pins[pin].get_groups("timing"):
            related = text(timing["related_pin"])
            rise, fall = delay(timing.get_group("cell_rise")), delay(timing.get_group("cell_fall"))
            if min(rise, fall) <= 0:
                raise VerilogError(f"{name}: delay {related} to {pin} is not positive")
            paths.append(f"    ({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
    lines += ["", "  specify"] + paths + ["  endspecify", "endmodule", "`endcelldefine", ""]
    return name, "\n".join(lines)


def write_all(out, lib=None):
    lib = Path(lib) if lib else Path(out) / "lib" / typical().name / "crest.lib"
    try:
        library = parse_liberty(lib.read_text())
    except OSError as error:
        raise VerilogError(f"{lib}: {error}") from None
    folder = Path(out) / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in library.get_groups("cell"):
        name, body = module(cell)
        header = ("// " + "=" * 77 + "\n"
                  f"//  {name}.v    behavioural model, generated by crest/char/verilog.py\n"
                  "// " + "=" * 77 + "\n"
                  f"// delays: {lib.parent.name}, second transition and second load\n")
        (folder / f"{name}.v").write_text(header + body)
        written.append(name)
    print(f"verilog: {len(written)} models to {folder}")
    return written
