# =============================================================================
#  crest/char/tables.py    run figures reduced to Liberty tables
# =============================================================================

from dataclasses import dataclass, field

from crest.char import CharError, decks

PS = 1e-12
NS = 1e-9
PF = 1e-12
PJ = 1e-12


class TableError(CharError):
    pass


# -----------------------------------------------------------------------------
#  Table lookup
# -----------------------------------------------------------------------------
# Bilinear between grid points; a query past either end of an index is
# refused, because a table says nothing out there.
def lookup(index_1, index_2, values, first, second):
    def bracket(index, value, name):
        if not index[0] <= value <= index[-1]:
            raise TableError(f"{name} {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
        for place in range(len(index) - 1):
            if value <= index[place + 1]:
                low, high = index[place], index[place + 1]
                return place, (value - low) / (high - low)
        return len(index) - 2, 1.0

    row, across = bracket(index_1, first, "transition")
    column, down = bracket(index_2, second, "load")
    corner = lambda r, c: values[row + r][column + c]
    top = corner(0, 0) * (1 - down) + corner(0, 1) * down
    bottom = corner(1, 0) * (1 - down) + corner(1, 1) * down
    return top * (1 - across) + bottom * across


# -----------------------------------------------------------------------------
#  Arcs
# -----------------------------------------------------------------------------
@dataclass
class Arc:
    pin: str
    sense: str
    states: list = field(default_factory=list)


@dataclass(frozen=True)
class Entry:
    """One side state's figures at one grid point."""
    state: str
    delay: float
    slew: float
    energy: float


def worst(entries):
    """The slowest side state at one grid point; its slew and energy go with it."""
    if not entries:
        raise TableError("no side state was measured")
    return max(entries, key=lambda entry: entry.delay)


def settled(value, rail, vdd, where):
    if abs(value - rail * vdd) > decks.SETTLED_PCT / 100 * vdd:
        raise TableError(f"{where}: output at {value:.4g} V by the end of its window, not settled at {rail * vdd:g} V")


# -----------------------------------------------------------------------------
#  Reduction
# -----------------------------------------------------------------------------
def leakage(cell, corner, jobs, results):
    """Leakage power in W of every held state, keyed (vector, state): from every
    source, as Liberty gives it, and from the supply alone, as edge energy is taken."""
    found = {}
    for job, values in zip(jobs, results):
        if job.kind != "leakage":
            continue
        where = f"{cell.name} {corner.name} {job.label}"
        if cell.kind == "tie":
            for pin, name in zip(cell.outputs, decks.output_names(cell)):
                settled(values[name], cell.level(pin), corner.vdd, f"{where} {pin}")
        else:
            settled(values["out_v"], job.state, corner.vdd, where)
        supply = values["supply_a"] * corner.vdd
        power = supply + sum(values[f"in_{pin.lower()}_a"] * level * corner.vdd
                             for pin, level in zip(cell.inputs, job.vector))
        if supply <= 0 or power <= 0:
            raise TableError(f"{where}: the sources deliver {power:.4g} W and the supply {supply:.4g} W, "
                             f"which is no leakage")
        found[job.vector, job.state] = power, supply
    missing = [(tuple(vector[pin] for pin in cell.inputs), state) for vector, state in cell.states()
               if (tuple(vector[pin] for pin in cell.inputs), state) not in found]
    if missing:
        raise TableError(f"{cell.name} {corner.name}: no leakage run for {missing}")
    return found


def edges(cell, corner, point, values, leaks):
    """Each input edge of one run: its arc figures, input charge and energy."""
    vdd = corner.vdd
    ramp = point.slew_ns * decks.RAMP_PER_SLEW * NS
    window = decks.window_ns(cell, point) * NS
    load = point.load_pf(cell) * PF
    where = f"{cell.name} {corner.name} {point.name}"

    vector = {pin: 0 for pin in cell.inputs}
    found = []
    for index, step in enumerate(decks.steps(cell, point)):
        name = f"s{index}"
        vector[step.pin] = step.value
        settled(values[f"{name}_end"], step.after, vdd, f"{where} edge {index}")

        _, held = leaks[tuple(vector[pin] for pin in cell.inputs), step.after]
        energy = -values[f"{name}_q"] * vdd - held * window
        if step.switches and step.after:
            energy -= load * vdd * vdd
        charge = -values[f"{name}_qin"] * (1 if step.value else -1)

        record = {"step": step, "energy": energy, "cap": charge / vdd,
                  "side": "&".join(pin if vector[pin] else f"!{pin}" for pin in cell.inputs if pin != step.pin)}
        if step.switches:
            low, middle, high = (values[f"{name}_t{pct}"] for pct in
                                 (decks.SLEW_LOW_PCT, decks.DELAY_PCT, decks.SLEW_HIGH_PCT))
            if not (low < middle < high if step.after else high < middle < low):
                raise TableError(f"{where} edge {index}: crossings out of order ({low:.4g}, {middle:.4g}, {high:.4g} s)")
            record["delay"] = middle - (step.start * NS + ramp / 2)
            record["slew"] = abs(high - low)
        found.append(record)
    return found


def held(cell, corner, jobs, results, leaks, grid=decks.GRID):
    """Energy of every held edge at each input transition, in pJ, keyed by the
    pin, the other inputs and the held output, then by edge."""
    runs = {job.point.slew: values for job, values in zip(jobs, results) if job.kind == "held"}
    edges = cell.held_edges()
    if not edges:
        return {}
    missing = [f"t{slew}" for slew in range(len(grid.slews)) if slew not in runs]
    if missing:
        raise TableError(f"{cell.name} {corner.name}: no held-edge run at {', '.join(missing)}")

    found = {}
    for slew in range(len(grid.slews)):
        point = decks.Point(slew, grid.held_load, grid)
        window = decks.window_ns(cell, point) * NS
        where = f"{cell.name} {corner.name} held_t{slew}"
        values = runs[slew]
        vector = {pin: 0 for pin in cell.inputs}
        for index, step in enumerate(decks.held_steps(cell, point)):
            vector[step.pin] = step.value
            settled(values[f"h{index}_end"], step.after, corner.vdd, f"{where} edge {index}")
            if not step.held:
                continue
            _, supply = leaks[tuple(vector[pin] for pin in cell.inputs), step.after]
            energy = -values[f"h{index}_q"] * corner.vdd - supply * window
            key = step.held.pin, step.held.side, step.held.state
            found.setdefault(key, {}).setdefault("rise" if step.value else "fall", []).append(energy / PJ)

    taken = sorted((edge.pin, edge.side, edge.state, "rise" if edge.value else "fall") for edge in edges)
    measured = sorted((*key, edge) for key, by_edge in found.items() for edge in by_edge)
    if taken != measured or any(len(values) != len(grid.slews) for by_edge in found.values()
                                for values in by_edge.values()):
        raise TableError(f"{cell.name} {corner.name}: held edges {measured} measured, {taken} wanted")
    return found


def reduce(cell, corner, jobs, results, grid=decks.GRID):
    """Tables, capacitances and leakage of one cell at one corner."""
    leaks = leakage(cell, corner, jobs, results)
    if not cell.timed:
        return {"arcs": {}, "pins": {}, "leakage": leaks, "held": {}, "grid": grid}
    runs = {job.point: values for job, values in zip(jobs, results) if job.kind == "timing"}
    missing = [point.name for point in grid.points() if point not in runs]
    if missing:
        raise TableError(f"{cell.name} {corner.name}: no timing run at {', '.join(missing[:3])}")

    arcs, caps = {}, {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for point in grid.points():
        here = (point.slew, point.load) == grid.middle
        for record in edges(cell, corner, point, runs[point], leaks):
            step = record["step"]
            caps[step.pin]["rise" if step.value else "fall"].append((record["cap"], here))
            if step.switches:
                key = step.pin, "rise" if step.after else "fall"
                arcs.setdefault(key, {}).setdefault((point.slew, point.load), []).append(
                    Entry(record["side"], record["delay"] / NS, record["slew"] / NS, record["energy"] / PJ))

    tables = {}
    for key, by_point in arcs.items():
        picked = {place: worst(entries) for place, entries in by_point.items()}
        tables[key] = {figure: [[getattr(picked[slew, load], figure) for load in range(len(grid.loads))]
                                for slew in range(len(grid.slews))]
                       for figure in ("delay", "slew", "energy")}
    wanted = [(pin, sense) for pin in cell.inputs for sense in ("rise", "fall")]
    if sorted(tables) != sorted(wanted):
        raise TableError(f"{cell.name} {corner.name}: arcs {sorted(tables)} measured, {sorted(wanted)} wanted")

    pins = {}
    for pin, senses in caps.items():
        entry = {}
        for sense, values in senses.items():
            middle = [cap for cap, here in values if here]
            if not middle:
                raise TableError(f"{cell.name} {corner.name}: pin {pin} has no {sense} edge at the middle point")
            entry[sense] = sum(middle) / len(middle) / PF
            entry[f"{sense}_range"] = (min(cap for cap, _ in values) / PF, max(cap for cap, _ in values) / PF)
        entry["mean"] = (entry["rise"] + entry["fall"]) / 2
        pins[pin] = entry
    return {"arcs": tables, "pins": pins, "leakage": leaks, "held": held(cell, corner, jobs, results, leaks, grid),
            "grid": grid}
