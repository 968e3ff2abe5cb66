# =============================================================================
#  crest/kitloop.py    C-elements against the kit's gate loops
# =============================================================================
"""python3 -m crest.kitloop write OUT      writes OUT/kit_LOOP.sp for every loop
python3 -m crest.kitloop post LOOP       reads $SIGNOFF_DIR/run.log, prints the ratios"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from crest import spicelog

ROOT = Path(__file__).resolve().parents[1]


class KitLoopError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Loops
# -----------------------------------------------------------------------------
# The kit's gate loop of a C-element: X = FIRST(every input), Y =
# sg13g2_o21ai_1(the two falling inputs, Z), Z = sg13g2_nand2_1(X, Y). Z rises
# once every input is high and falls once both falling inputs are low.
@dataclass(frozen=True)
class Loop:
    name: str
    cell: str
    ports: tuple
    inputs: tuple
    falling: tuple
    first: str

    @property
    def deck(self):
        return f"kit_{self.name}.sp"


LOOPS = {
    "c2": Loop("c2", "crest_c2_1", ("A", "B", "Z", "VDD", "VSS"), ("A", "B"), ("A", "B"), "sg13g2_nand2_1"),
}

LOADS = (1, 4)
LOAD_CELL = "sg13g2_inv_1"
STEP_NS = 5.0
EDGE_PS = 50.0
MAX_STEP_PS = 2.0


def loop(name):
    if name not in LOOPS:
        raise KitLoopError(f"no kit loop named {name!r}; choose from {', '.join(LOOPS)}")
    return LOOPS[name]


# -----------------------------------------------------------------------------
#  Vectors
# -----------------------------------------------------------------------------
# One cycle for each input: the other inputs rise, the input rises last and
# sets Z high, the others fall, and a falling input falls last and sets Z low.
# Every cycle starts and ends with every input low and Z low.
@dataclass(frozen=True)
class Event:
    time_ns: float
    input: str
    level: int
    sets: str
    cycle: int


def cycles(loop):
    events, time = [], STEP_NS
    for index, last in enumerate(loop.inputs):
        falls = loop.falling[index % len(loop.falling)]
        for name in loop.inputs:
            if name != last:
                events.append(Event(time, name, 1, "", index))
                time += STEP_NS
        events.append(Event(time, last, 1, "rise", index))
        time += STEP_NS
        for name in loop.inputs:
            if name != falls:
                events.append(Event(time, name, 0, "", index))
                time += STEP_NS
        events.append(Event(time, falls, 0, "fall", index))
        time += STEP_NS
    return events, time


LEVELS = ("0", "{vdd}")


def pwl(events, name):
    points, level = ["0 0"], 0
    for event in events:
        if event.input != name or event.level == level:
            continue
        points.append(f"{event.time_ns:g}n {LEVELS[level]}")
        points.append(f"{event.time_ns + EDGE_PS / 1000:g}n {LEVELS[event.level]}")
        level = event.level
    return f"PWL({' '.join(points)})"


# -----------------------------------------------------------------------------
#  Devices under test
# -----------------------------------------------------------------------------
def duts(loop):
    """(tag, kind, load count) of every copy in the deck."""
    return [(f"{kind[0]}{count}", kind, count) for kind in ("crest", "kit") for count in LOADS]


def instances(loop, tag, kind, count, sources):
    pins = {name: f"{name.lower()}_{tag}" for name in loop.inputs}
    supply, out = f"vdd_{tag}", f"z_{tag}"
    lines = [f"V{supply} {supply} 0 {{vdd}}"]
    lines += [f"V{pins[name]} {pins[name]} 0 {sources[name]}" for name in loop.inputs]
    if kind == "crest":
        nets = {**pins, "Z": out, "VDD": supply, "VSS": "VSS"}
        lines.append(f"x{tag} {' '.join(nets[port] for port in loop.ports)} {loop.cell}")
    else:
        ins = " ".join(pins[name] for name in loop.inputs)
        ors = " ".join(pins[name] for name in loop.falling)
        lines.append(f"x{tag}_x x_{tag} {ins} {supply} VSS {loop.first}")
        lines.append(f"x{tag}_y y_{tag} {ors} {out} {supply} VSS sg13g2_o21ai_1")
        lines.append(f"x{tag}_z {out} x_{tag} y_{tag} {supply} VSS sg13g2_nand2_1")
    lines += [f"x{tag}_load{index} load_{tag}_{index} {out} VDDL VSS {LOAD_CELL}" for index in range(1, count + 1)]
    return lines


# -----------------------------------------------------------------------------
#  Measures
# -----------------------------------------------------------------------------
def measures(loop, tag, events):
    lines, pins = [], {name: f"{name.lower()}_{tag}" for name in loop.inputs}
    for event in events:
        if not event.sets:
            continue
        edge = event.sets
        name = f"{tag}_{edge}_{event.input.lower()}"
        td = f"{event.time_ns - 0.1:g}n"
        lines.append(f".meas tran {name} trig v({pins[event.input]}) val='vdd/2' td={td} {edge}=1 "
                     f"targ v(z_{tag}) val='vdd/2' td={td} {edge}=1")
        lines.append(f".meas tran {name}_ps param='1e12*{name}'")

    for index in range(len(loop.inputs)):
        mine = [event for event in events if event.cycle == index]
        start, stop = mine[0].time_ns, mine[-1].time_ns + STEP_NS
        lines.append(f".meas tran {tag}_q{index} integ i(vvdd_{tag}) from={start:g}n to={stop:g}n")
        lines.append(f".meas tran {tag}_energy{index}_fj param='-1e15*vdd*{tag}_q{index}'")

    for index, name in enumerate(loop.inputs):
        pin = pins[name]
        rise = next(e for e in events if e.cycle == index and e.input == name and e.level == 1)
        fall = next(e for e in events if e.cycle == index and e.input == name and e.level == 0)
        for event, edge in ((rise, "rise"), (fall, "fall")):
            lines.append(f".meas tran {tag}_q{name.lower()}_{edge} integ i(v{pin}) "
                         f"from={event.time_ns:g}n to={event.time_ns + STEP_NS:g}n")
        lines.append(f".meas tran {tag}_cap_{name.lower()}_ff "
                     f"param='1e15*({tag}_q{name.lower()}_fall-{tag}_q{name.lower()}_rise)/(2*vdd)'")
    return lines


def figure_names(loop):
    """Every figure that the deck prints and the post step reads."""
    names = []
    for tag, _, _ in duts(loop):
        names += [f"{tag}_rise_{name.lower()}_ps" for name in loop.inputs]
        names += [f"{tag}_fall_{name.lower()}_ps" for name in sorted(set(loop.falling), key=loop.falling.index)]
        names += [f"{tag}_energy{index}_fj" for index in range(len(loop.inputs))]
        names += [f"{tag}_cap_{name.lower()}_ff" for name in loop.inputs]
    return names


# -----------------------------------------------------------------------------
#  Deck
# -----------------------------------------------------------------------------
RULE = "* " + "=" * 77


def body(loop):
    events, stop = cycles(loop)
    sources = {name: pwl(events, name) for name in loop.inputs}
    lines = [".param vdd=1.2", "", "VSS VSS 0 0", "VVDDL VDDL 0 {vdd}", ""]
    for tag, kind, count in duts(loop):
        lines.append(f"* {kind}, {count} x {LOAD_CELL}")
        lines += instances(loop, tag, kind, count, sources) + [""]
    lines += [".options method=gear", f".tran 1p {stop:g}n 0 {MAX_STEP_PS:g}p", ""]
    for tag, _, _ in duts(loop):
        lines += measures(loop, tag, events) + [""]
    return "\n".join(lines).rstrip() + "\n"


def deck(loop):
    events, _ = cycles(loop)
    order = ", ".join(f"{event.input}{'+' if event.level else '-'}{'*' if event.sets else ''}" for event in events)
    head = [
        f"{loop.cell} against the kit's gate loop",
        RULE,
        f"*  {loop.deck:<16} {loop.cell} beside the kit's gate loop, per edge",
        RULE,
        "* Generated by crest.kitloop (python3 -m crest.kitloop write). Do not edit.",
        "*",
        f"* Kit loop: X = {loop.first}({', '.join(loop.inputs)}), "
        f"Y = sg13g2_o21ai_1({', '.join(loop.falling)}, Z), Z = sg13g2_nand2_1(X, Y).",
        f"* Each copy has its own supply and input sources, and drives 1 or 4 {LOAD_CELL}",
        f"* on a supply of their own. An edge every {STEP_NS:g} ns, {EDGE_PS:g} ps long; * marks",
        "* the input that sets Z:",
        "*   " + order,
        "",
    ]
    return "\n".join(head) + body(loop) + ".end\n"


# -----------------------------------------------------------------------------
#  Log and ratios
# -----------------------------------------------------------------------------
def parse(text, names, where="run"):
    try:
        return spicelog.parse(text, names, where)
    except spicelog.LogError as error:
        raise KitLoopError(str(error)) from None


def slowest(values, tag, edge, inputs):
    """Delay of an edge: the slowest last input, with its name."""
    entries = [(values[f"{tag}_{edge}_{name.lower()}_ps"], name) for name in inputs]
    for delay, name in entries:
        if not delay > 0:
            raise KitLoopError(f"{tag}: {edge} delay with {name} last is {delay:g} ps")
    return max(entries, key=lambda entry: entry[0])


def ratio(kit, crest, what):
    """Kit over crest, so that above 1 means crest is better."""
    if not (kit > 0 and crest > 0):
        raise KitLoopError(f"{what}: kit {kit:g} and crest {crest:g} must both be positive")
    return kit / crest


def worse_edge(rise, fall):
    """The worse of the rise and fall ratios, with its edge."""
    return (rise, "rise") if rise <= fall else (fall, "fall")


def compare(loop, values):
    """Per-load and per-input comparison of the crest cell with its kit loop."""
    falling = tuple(sorted(set(loop.falling), key=loop.falling.index))
    cycles_count = len(loop.inputs)
    figures = {}
    for count in LOADS:
        cells = {}
        for kind in ("crest", "kit"):
            tag = f"{kind[0]}{count}"
            rise, _ = slowest(values, tag, "rise", loop.inputs)
            fall, _ = slowest(values, tag, "fall", falling)
            energies = [values[f"{tag}_energy{index}_fj"] for index in range(cycles_count)]
            if any(not energy > 0 for energy in energies):
                raise KitLoopError(f"{tag}: an energy per cycle is not positive")
            cells[kind] = dict(rise=rise, fall=fall, cycle=rise + fall, energy=sum(energies) / len(energies))

        for what in ("rise", "fall", "cycle", "energy"):
            figures[f"crest_{what}_l{count}"] = cells["crest"][what]
            figures[f"kit_{what}_l{count}"] = cells["kit"][what]
            figures[f"{what}_ratio_l{count}"] = ratio(cells["kit"][what], cells["crest"][what], f"{what} l{count}")
        figures[f"edge_ratio_l{count}"], _ = worse_edge(figures[f"rise_ratio_l{count}"],
                                                        figures[f"fall_ratio_l{count}"])

    for name in loop.inputs:
        pin = name.lower()
        crest, kit = values[f"c1_cap_{pin}_ff"], values[f"k1_cap_{pin}_ff"]
        figures[f"crest_cap_{pin}_ff"] = crest
        figures[f"kit_cap_{pin}_ff"] = kit
        figures[f"cap_{pin}_ratio"] = ratio(kit, crest, f"input {name} capacitance")
    return figures


def ratio_names(loop):
    names = [f"{what}_ratio_l{count}" for count in LOADS for what in ("rise", "fall", "cycle", "energy")]
    return names + [f"cap_{name.lower()}_ratio" for name in loop.inputs]


# -----------------------------------------------------------------------------
#  Commands
# -----------------------------------------------------------------------------
def write(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for item in LOOPS.values():
        (out / item.deck).write_text(deck(item))
        print(f"kitloop: wrote {out / item.deck}")


def post(name):
    item = loop(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise KitLoopError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise KitLoopError(f"{log}: {error}") from None
    figures = compare(item, parse(text, figure_names(item), log))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "write":
            write(argv[1])
        elif len(argv) == 2 and argv[0] == "post":
            post(argv[1])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except KitLoopError as error:
        print(f"crest.kitloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
