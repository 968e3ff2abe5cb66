# =============================================================================
#  crest/sizing.py    sizing sweep and glitch split of the static C2
# =============================================================================

import argparse
import csv
import math
import os
import shutil
import sys
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from crest import kitloop, ngspice, spicelog
from crest.netlists import read
from crest.row import BUSSED_MAX_WIDTH, CLEARED_MAX_WIDTH, GATE_LENGTH, KIT, STACKED_MAX_WIDTH

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "charge_sharing_c2.sp"
WORKERS = os.cpu_count() or 1

# -----------------------------------------------------------------------------
#  Targets and limit, % of VDD
# -----------------------------------------------------------------------------
LIMIT_PCT = 10.0
TARGET_ZB_PCT = 9.0
TARGET_Z_PCT = 3.0

FIGURES = ("seq1_zb_pct", "seq2_zb_pct", "seq1_z_pct", "seq2_z_pct")
SEQUENCES = ("dip1", "dip2", "dip_swap", "dip_lead", "bump1", "bump2", "bump_swap", "bump_lead")
PER_SEQUENCE = tuple(f"{sequence}_{node}_pct" for sequence in SEQUENCES for node in ("zb", "z"))
STATE_CHECKS = ("low_start_z_pct", "low_end_z_pct", "high_start_z_pct", "high_end_z_pct")
DELAYS = ("z_rise_ps", "z_fall_ps")
DRIVEN = tuple(f"driven_{figure}" for figure in FIGURES) + ("driven_a_fall_ps", "driven_a_rise_ps")
BENCH_NAMES = FIGURES + PER_SEQUENCE + STATE_CHECKS + DELAYS + DRIVEN
KIT_GLITCH = ("kit_seq1_y_pct", "kit_seq2_y_pct", "kit_seq1_z_pct", "kit_seq2_z_pct")


class SizingError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Corner and temperature points
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m")
        return f"{self.process}_{volts}V_{degrees}C"


POINTS = (
    Point("tt", 1.20, -40), Point("tt", 1.20, 25), Point("tt", 1.20, 125),
    Point("ss", 1.08, -40), Point("ss", 1.08, 125),
    Point("tt", 0.90, -40), Point("tt", 0.90, 25), Point("tt", 0.90, 125),
    Point("ss", 0.81, -40), Point("ss", 0.81, 125),
)

QCRIT_POINTS = (Point("tt", 1.20, 25), Point("tt", 0.90, 25))

# the four corners of the specification, at their own temperatures
KIT_POINTS = (Point("tt", 1.20, 25), Point("ss", 1.08, 125), Point("tt", 0.90, 25), Point("ss", 0.81, -40))


# -----------------------------------------------------------------------------
#  Schematic of the static C2
# -----------------------------------------------------------------------------
# The topology is the drawn cell's own schematic, so the sweep and the layout
# can never size two different circuits. Each device takes its width by role.
ROLES = (
    ("mnk", "wnk"), ("mpk", "wpk"),
    ("mna", "wns"), ("mnb", "wns"), ("mpa", "wps"), ("mpb", "wps"),
    ("mnz", "wnz"), ("mpz", "wpz"),
)


def role(name):
    for prefix, size in ROLES:
        if name.startswith(prefix):
            return size
    raise SizingError(f"device {name} of crest_c2_1 has no sizing role")


def schematic_devices(path=ROOT / "cells" / "crest_c2_1.spice"):
    """(name, nodes, role) of every device of the drawn C2, from its schematic."""
    try:
        subckt = read.read_subckt(path, "crest_c2_1")
    except ValueError as error:
        raise SizingError(str(error)) from None
    return tuple((device.name, f"{device.d} {device.g} {device.s} {device.b}", role(device.name))
                 for device in subckt.devices)


def inverter_sizes(path=ROOT / "cells" / "crest_inv_1.spice"):
    """(width, fingers) of the NMOS and the PMOS of the drawn inverter."""
    try:
        subckt = read.read_subckt(path, "crest_inv_1")
    except ValueError as error:
        raise SizingError(str(error)) from None
    sizes = {device.name: (device.w, device.ng) for device in subckt.devices}
    return sizes["mn"], sizes["mp"]


C2_DEVICES = schematic_devices()

# Widest single finger that the drawn C2 row holds, by role. A stack draws its
# B gate at the A gate's edge, clear of the bus, so that the stack node keeps
# one Activ range and the uncontacted pitch. The B gate still passes under the
# A bar, which leaves the stacks the narrowest limit of the row. A keeper's B
# or Z gate sits on its bus and passes under the A bar. The output inverter's
# gates clear a bus and reach the gate-contact row.
#
# A column's contacts are centred on its Activ, so a contacted device's width
# must be a whole number of 10 nm to keep them on the 5 nm grid; the limits
# are rounded down to it.
def whole(width):
    return round(math.floor(round(width / 0.01, 6)) * 0.01, 2)


DRAWABLE = {
    "wns": whole(min(STACKED_MAX_WIDTH["nmos"], CLEARED_MAX_WIDTH["nmos"])),
    "wps": whole(min(STACKED_MAX_WIDTH["pmos"], CLEARED_MAX_WIDTH["pmos"])),
    "wnk": whole(min(BUSSED_MAX_WIDTH["nmos"], CLEARED_MAX_WIDTH["nmos"])),
    "wpk": whole(min(BUSSED_MAX_WIDTH["pmos"], CLEARED_MAX_WIDTH["pmos"])),
    "wnz": whole(CLEARED_MAX_WIDTH["nmos"]),
    "wpz": whole(CLEARED_MAX_WIDTH["pmos"]),
}


# The output inverter and the keepers may take two fingers, as crest_inv_2
# does; a stack's node must stay one uncontacted Activ range, so a stack
# device keeps one finger.
MAX_FINGERS = {"wns": 1, "wps": 1, "wnk": 2, "wpk": 2, "wnz": 2, "wpz": 2}


def fingers(name, width):
    return math.ceil(round(width / DRAWABLE[role(name)], 6))


# -----------------------------------------------------------------------------
#  Candidate sizes, um
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sizes:
    name: str
    wns: float
    wps: float
    wnk: float
    wpk: float
    wnz: float
    wpz: float

    def widths(self):
        return [(name, getattr(self, size)) for name, _, size in C2_DEVICES]

    def drawable(self):
        return all(getattr(self, size) <= DRAWABLE[size] * MAX_FINGERS[size] + 1e-9 for size in DRAWABLE)

    def total_width(self):
        return round(sum(width for _, width in self.widths()), 3)


CANDIDATES = (
    #     name                     wns    wps   wnk   wpk   wnz   wpz
    Sizes("stack_n030",            0.30,  0.60, 0.60, 1.35, 0.60, 1.12),
    Sizes("inverter_2f",           0.30,  0.60, 0.60, 1.35, 1.20, 2.24),
    Sizes("wide_n",                0.43,  0.60, 0.60, 1.35, 1.20, 2.24),
    Sizes("wide_n_p075",           0.43,  0.75, 0.60, 1.35, 1.20, 2.24),
    Sizes("wide_n_p045",           0.43,  0.45, 0.60, 1.20, 1.20, 2.24),
    Sizes("wide_n_kp120",          0.43,  0.60, 0.60, 1.20, 1.20, 2.24),
    Sizes("wide_n_p075_kp120",     0.43,  0.75, 0.60, 1.20, 1.20, 2.24),
    Sizes("wide_n_k055",           0.43,  0.60, 0.55, 1.15, 1.20, 2.24),
    Sizes("wide_n_k045",           0.43,  0.60, 0.45, 1.00, 1.20, 2.24),
    Sizes("wide_n_keeper_2f",      0.43,  0.60, 1.20, 2.70, 1.20, 2.24),
    Sizes("wide_n_inverter_15",    0.43,  0.60, 0.60, 1.20, 0.90, 1.70),
    Sizes("wide_n_inverter_1f",    0.43,  0.60, 0.60, 1.20, 0.60, 1.12),
    Sizes("wide_n_p075_inv_25",    0.43,  0.75, 0.60, 1.20, 1.28, 2.94),
)

# Under the glitch targets and at the kit loop's critical charge or above, the
# smallest worst shortfall against the kit loop
CHOSEN = "wide_n_k055"


def candidate(name):
    for sizes in CANDIDATES:
        if sizes.name == name:
            return sizes
    raise SizingError(f"no candidate named {name!r}; choose from {', '.join(s.name for s in CANDIDATES)}")


# -----------------------------------------------------------------------------
#  Wrapper subcircuits
# -----------------------------------------------------------------------------
INVERTER_SIZES = inverter_sizes()


def device(name, nodes, width, count):
    kind = "nmos" if name.startswith("mn") else "pmos"
    return f"X{name} {nodes} sg13_lv_{kind} w={width:g}u l={GATE_LENGTH:g}u ng={count} m=1"


def subcircuits(sizes, injection=""):
    lines = [".subckt crest_c2_1 A B Z VDD VSS"]
    for name, nodes, size in C2_DEVICES:
        width = getattr(sizes, size)
        lines.append(device(name, nodes, width, fingers(name, width)))
    lines += [injection] if injection else []
    lines += [".ends", "", ".subckt crest_inv_1 A Y VDD VSS"]
    lines += [device("mn", "Y A VSS VSS", *INVERTER_SIZES[0]), device("mp", "Y A VDD VDD", *INVERTER_SIZES[1])]
    lines += [".ends"]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
#  Wrapper decks and runs
# -----------------------------------------------------------------------------
def kit_folder():
    try:
        return ngspice.kit_folder()
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None


def bench_body(path=BENCH):
    return ngspice.body(path)


def wrapper(title, point, cells, body):
    try:
        return ngspice.wrap(title, point, cells, body)
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None


def run_deck(folder, text):
    try:
        return ngspice.run(folder, text)
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None


# -----------------------------------------------------------------------------
#  Log parsing
# -----------------------------------------------------------------------------
def parse_log(text, names, where="run"):
    try:
        return spicelog.parse(text, names, where)
    except spicelog.LogError as error:
        raise SizingError(str(error)) from None


def check_temperature(text, temp, where="run"):
    try:
        ngspice.check_temperature(text, temp, where)
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None


def simulate(folder, text, temp, names):
    """Run one deck and return its figures, refusing a run at the wrong temperature."""
    log = run_deck(folder, text)
    check_temperature(log, temp, folder)
    return parse_log(log, names, folder)


# -----------------------------------------------------------------------------
#  Verdicts
# -----------------------------------------------------------------------------
def worst(entries):
    """The (value, where) pair with the greatest value; a NaN counts as worst."""
    entries = list(entries)
    if not entries:
        raise SizingError("no figures to compare")
    for entry in entries:
        if math.isnan(entry[0]):
            return entry
    return max(entries, key=lambda entry: entry[0])


def grade(value, limit):
    return "pass" if value <= limit else "fail"


def state_faults(values):
    """Held intervals whose setting vector did not take, or whose state did not hold."""
    faults = []
    for name in STATE_CHECKS:
        level = values[name]
        if (level > LIMIT_PCT) if name.startswith("low") else (level < 100 - LIMIT_PCT):
            faults.append(name.removesuffix("_z_pct"))
    return faults


# -----------------------------------------------------------------------------
#  Process pool
# -----------------------------------------------------------------------------
def run_all(function, jobs):
    """Run the jobs on at most WORKERS processes; the first failure stops the rest."""
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future in done and future.exception():
                pool.shutdown(cancel_futures=True)
                raise future.exception()
        return [future.result() for future in futures]


# -----------------------------------------------------------------------------
#  Charge-sharing sweep
# -----------------------------------------------------------------------------
KIT_CELLS = ("sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_inv_1")


def kit_cells(folder=None):
    """The kit loop's cells as signoff extract writes them."""
    folder = Path(folder) if folder else EXTRACTED
    texts = []
    for cell in KIT_CELLS:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise SizingError(f"no {path}; run signoff extract signoff/crest.toml {' '.join(KIT_CELLS)}")
        texts.append(path.read_text())
    return "\n".join(texts)


def sweep_run(sizes, point, out):
    folder = out / "runs" / sizes.name / point.name
    title = f"crest_c2_1 charge-sharing replay, {sizes.name} at {point.name}"
    cells = subcircuits(sizes) + "\n" + kit_cells()
    values = simulate(folder, wrapper(title, point, cells, bench_body()), point.temp, BENCH_NAMES + KIT_GLITCH)
    return sizes, point, values, state_faults(values)


def kit_run(sizes, point, out):
    """The kit comparison bench on the candidate's schematic and the extracted kit loop."""
    item = kitloop.loop("c2")
    folder = out / "kit" / sizes.name / point.name
    title = f"crest_c2_1 against the kit loop, {sizes.name} at {point.name}"
    cells = subcircuits(sizes) + "\n" + kit_cells()
    values = simulate(folder, wrapper(title, point, cells, kitloop.body(item)), point.temp, kitloop.figure_names(item))
    try:
        return sizes, point, kitloop.compare(item, values)
    except kitloop.KitLoopError as error:
        raise SizingError(f"{folder}: {error}") from None


def summarise(results, candidates=CANDIDATES):
    rows = []
    for sizes in candidates:
        mine = [result for result in results if result[0] == sizes]
        zb = worst((max(values["seq1_zb_pct"], values["seq2_zb_pct"]), point.name) for _, point, values, _ in mine)
        z = worst((max(values["seq1_z_pct"], values["seq2_z_pct"]), point.name) for _, point, values, _ in mine)
        delay = worst((max(values[name] for name in DELAYS), point.name) for _, point, values, _ in mine)
        lost = sorted({f"{point.name}:{fault}" for _, point, _, faults in mine for fault in faults})
        if lost or grade(zb[0], LIMIT_PCT) == "fail" or grade(z[0], LIMIT_PCT) == "fail":
            verdict = "fails limit"
        elif grade(zb[0], TARGET_ZB_PCT) == "pass" and grade(z[0], TARGET_Z_PCT) == "pass":
            verdict = "meets targets"
        else:
            verdict = "within limit"
        rows.append(dict(sizes=sizes, zb=zb, z=z, delay=delay, lost=lost, verdict=verdict))
    return rows


def fastest(rows):
    """Least worst-edge delay among the drawable candidates that meet the targets."""
    meeting = [row for row in rows if row["verdict"] == "meets targets" and row["sizes"].drawable()]
    if not meeting:
        return None
    return min(meeting, key=lambda row: row["delay"][0])


def kit_summary(results):
    """Least ratio of every kind over the corners and loads, per candidate, with where it fell."""
    found = {}
    for sizes, point, figures in results:
        mine = found.setdefault(sizes.name, {})
        for count in kitloop.LOADS:
            for what in ("rise", "fall", "cycle", "energy"):
                entry = (figures[f"{what}_ratio_l{count}"], f"{point.name} l{count}")
                mine[what] = least(mine.get(what), entry)
        cap = min((figures[name], name.split("_")[1].upper()) for name in figures if name.startswith("cap_"))
        mine["cap"] = least(mine.get("cap"), (cap[0], f"{point.name} {cap[1]}"))
    for mine in found.values():
        mine["edge"] = least(mine["rise"], mine["fall"])
        mine["shortfall"] = 1 - min(mine[what][0] for what in ("rise", "fall", "energy", "cap"))
    return found


def least(held, entry):
    """The lower of two (ratio, where) pairs; a NaN counts as lowest."""
    if held is None or math.isnan(entry[0]):
        return entry
    if math.isnan(held[0]):
        return held
    return entry if entry[0] < held[0] else held


def best_edge(rows, kit):
    """Greatest worse-edge ratio among the drawable candidates that meet the targets."""
    meeting = [row for row in rows if row["verdict"] == "meets targets" and row["sizes"].drawable()
               and row["sizes"].name in kit]
    if not meeting:
        return None
    return max(meeting, key=lambda row: kit[row["sizes"].name]["edge"][0])


def front_table(rows, kit):
    head = (f"{'candidate':<22} {'zb %':>5} {'Z %':>5}  {'rise':>5} {'fall':>5} {'cycle':>5} "
            f"{'energy':>6} {'cap':>5}  {'worse edge at':<24} shortfall")
    lines = [head, "-" * len(head)]
    for row in rows:
        name = row["sizes"].name
        if name not in kit:
            continue
        mine = kit[name]
        lines.append(f"{name:<22} {row['zb'][0]:5.2f} {row['z'][0]:5.2f}  {mine['rise'][0]:5.3f} "
                     f"{mine['fall'][0]:5.3f} {mine['cycle'][0]:5.3f} {mine['energy'][0]:6.3f} "
                     f"{mine['cap'][0]:5.3f}  {mine['edge'][1]:<24} {mine['shortfall']:.3f}")
    return "\n".join(lines)


def sweep_table(rows):
    head = (f"{'candidate':<28} {'wns':>5} {'wps':>5} {'wnk':>5} {'wpk':>5} {'wnz':>5} {'wpz':>5} "
            f"{'drawn':>5} {'width':>6}  {'zb %':>6} {'at':<14} {'Z %':>6} {'at':<14} {'ps':>6} {'at':<14} verdict")
    lines = [head, "-" * len(head)]
    for row in rows:
        sizes = row["sizes"]
        lines.append(
            f"{sizes.name:<28} {sizes.wns:5.2f} {sizes.wps:5.2f} {sizes.wnk:5.2f} {sizes.wpk:5.2f} "
            f"{sizes.wnz:5.2f} {sizes.wpz:5.2f} {'yes' if sizes.drawable() else 'no':>5} {sizes.total_width():6.2f}  "
            f"{row['zb'][0]:6.2f} {row['zb'][1]:<14} {row['z'][0]:6.2f} {row['z'][1]:<14} "
            f"{row['delay'][0]:6.1f} {row['delay'][1]:<14} {row['verdict']}")
        if row["lost"]:
            lines.append(f"{'':<28} state lost: {', '.join(row['lost'])}")
    return "\n".join(lines)


def write_csv(path, results):
    fields = ["candidate", "wns", "wps", "wnk", "wpk", "wnz", "wpz", "point", "process", "vdd", "temp",
              *BENCH_NAMES, "state"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for sizes, point, values, faults in results:
            writer.writerow([sizes.name, sizes.wns, sizes.wps, sizes.wnk, sizes.wpk, sizes.wnz, sizes.wpz,
                             point.name, point.process, point.vdd, point.temp,
                             *(f"{values[name]:.4f}" for name in BENCH_NAMES), " ".join(faults) or "held"])


def write_kit_csv(path, results):
    names = kitloop.ratio_names(kitloop.loop("c2"))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["candidate", "point", *names])
        for sizes, point, figures in results:
            writer.writerow([sizes.name, point.name, *(f"{figures[name]:.4f}" for name in names)])


def sweep(out):
    shutil.rmtree(out / "runs", ignore_errors=True)
    shutil.rmtree(out / "kit", ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(sizes, point, out) for sizes in CANDIDATES for point in POINTS]
    results = run_all(sweep_run, jobs)
    write_csv(out / "results.csv", results)
    rows = summarise(results)

    # kit loop beside every candidate under the zb target
    under = [row["sizes"] for row in rows if not row["lost"] and grade(row["zb"][0], TARGET_ZB_PCT) == "pass"]
    kit_results = run_all(kit_run, [(sizes, point, out) for sizes in under for point in KIT_POINTS])
    write_kit_csv(out / "kit.csv", kit_results)
    kit = kit_summary(kit_results)

    text = [sweep_table(rows), ""]
    meeting = sum(row["verdict"] == "meets targets" for row in rows)
    text.append(f"meeting the glitch targets: {meeting} of {len(rows)}")
    best = fastest(rows)
    if best is None:
        text.append("no drawable candidate meets the glitch targets")
    else:
        text.append(f"fastest meeting them: {best['sizes'].name}")
    text += ["", "against the kit loop, least ratio kit / crest over the four corners and both loads:", "",
             front_table(rows, kit), ""]
    best = best_edge(rows, kit)
    text.append("best worse-edge ratio meeting the targets: " + (best["sizes"].name if best else "none"))
    text.append(f"chosen: {CHOSEN}")
    text += ["", f"runs: {len(results)} replays, {len(kit_results)} kit comparisons; bench "
                 f"{BENCH.relative_to(ROOT)}, glitches in % of VDD, worst-edge delay A to Z in ps"]
    (out / "table.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))


# -----------------------------------------------------------------------------
#  Critical charge of zb
# -----------------------------------------------------------------------------
# Double-exponential pulse, 5 ps rise and 50 ps fall; its charge is
# amplitude x (50 ps - 5 ps).
RISE_TAU = 5e-12
FALL_TAU = 50e-12
INJECT_AT = 3e-9
STOP = 6e-9
QCRIT_HIGH_FC = 102.4
QCRIT_STEPS = 10
QCRIT_NAMES = ("z_peak", "zb_end", "z_before")

# stored state: (level of zb, set vector, hold vectors)
STATES = {
    "zb_high": ("high", (0, 0), ((1, 0), (0, 1))),
    "zb_low": ("low", (1, 1), ((1, 0), (0, 1))),
}


def qcrit_deck(sizes, point, state, hold, charge_fc):
    level, start, _ = STATES[state]
    amplitude = charge_fc * 1e-15 / (FALL_TAU - RISE_TAU)
    pulse = f"EXP(0 {amplitude:.6e} {INJECT_AT:g} {RISE_TAU:g} {INJECT_AT:g} {FALL_TAU:g})"

    # The pulse source sits inside the cell, because ngspice cannot attach an
    # element to a node of a subcircuit from the top level.
    injection = f"Iinject zb VSS {pulse}" if level == "high" else f"Iinject VDD zb {pulse}"

    def source(name, first, second):
        return f"V{name} {name} 0 PWL(0 {{{first}*vdd}} 1n {{{first}*vdd}} 1.05n {{{second}*vdd}})"

    z_peak = "max" if level == "high" else "min"
    body = "\n".join([
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        source("A", start[0], hold[0]),
        source("B", start[1], hold[1]),
        "xdut  A B Z VDD VSS crest_c2_1",
        "xload Z y VDD VSS crest_inv_1",
        ".options method=gear",
        f".tran 1p {STOP:g} 0 2p",
        f".meas tran z_peak {z_peak} v(z) from={INJECT_AT:g} to={STOP:g}",
        f".meas tran zb_end find v(xdut.zb) at={STOP:g}",
        f".meas tran z_before find v(z) at={INJECT_AT:g}",
    ])
    title = f"crest_c2_1 critical charge of zb, {sizes.name} at {point.name}, {state}, {charge_fc:.2f} fC"
    return wrapper(title, point, subcircuits(sizes, injection), body)


def flipped(values, point, state):
    missing = [name for name in QCRIT_NAMES if not math.isfinite(values.get(name, math.nan))]
    if missing:
        raise SizingError(f"{point.name} {state}: no figure {', '.join(missing)}")

    half = point.vdd / 2
    if STATES[state][0] == "high":
        if values["z_before"] > 0.1 * point.vdd:
            raise SizingError(f"{point.name} {state}: Z is not low before the pulse")
        return values["z_peak"] > half or values["zb_end"] < half
    if values["z_before"] < 0.9 * point.vdd:
        raise SizingError(f"{point.name} {state}: Z is not high before the pulse")
    return values["z_peak"] < half or values["zb_end"] > half


def bisect(sizes, point, state, hold, out):
    """Least charge that flips the cell, to QCRIT_HIGH_FC / 2**QCRIT_STEPS."""
    low, high, seen = 0.0, QCRIT_HIGH_FC, False
    vector = f"{hold[0]}{hold[1]}"
    for step in range(QCRIT_STEPS):
        middle = (low + high) / 2
        folder = out / "runs" / sizes.name / point.name / f"{state}_{vector}" / f"step{step:02d}"
        values = simulate(folder, qcrit_deck(sizes, point, state, hold, middle), point.temp, QCRIT_NAMES)
        if flipped(values, point, state):
            high, seen = middle, True
        else:
            low = middle
    return point, state, vector, round(high, 2), seen


def least_charge(found):
    """Least charge over the hold vectors that flipped, or '>' the bisection's top if none did."""
    if not found:
        raise SizingError("no hold vector to summarise")
    flipping = [charge for charge, seen in found if seen]
    if not flipping:
        return f">{QCRIT_HIGH_FC:.1f}"
    return f"{min(flipping):.1f}"


def qcrit(out, names):
    chosen = [candidate(name) for name in names]
    shutil.rmtree(out / "runs", ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(sizes, point, state, hold, out) for sizes in chosen
            for point in QCRIT_POINTS for state, (_, _, holds) in STATES.items() for hold in holds]
    results = run_all(bisect, jobs)

    with open(out / "qcrit.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["candidate", "point", "state", "hold", "qcrit_fc", "flipped"])
        for sizes, (point, state, vector, charge, seen) in zip((job[0] for job in jobs), results):
            writer.writerow([sizes.name, point.name, state, vector, f"{charge:.2f}", int(seen)])

    # least over the hold vectors, weakest state last
    columns = [(point, state) for point in QCRIT_POINTS for state in STATES]
    head = f"{'candidate':<28} " + " ".join(f"{point.name + ' ' + state:>22}" for point, state in columns)
    lines = [head, "-" * len(head)]
    for sizes in chosen:
        cells = []
        for point, state in columns:
            found = [(charge, seen) for job, (where, which, _, charge, seen) in zip(jobs, results)
                     if job[0] == sizes and where == point and which == state]
            cells.append(f"{least_charge(found):>22}")
        lines.append(f"{sizes.name:<28} " + " ".join(cells))
    lines += ["", f"fC, bisection over 0 to {QCRIT_HIGH_FC:g} fC in {QCRIT_STEPS} steps, least charge that flipped",
              "under either hold vector, '>' where neither flipped"]
    (out / "qcrit.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# -----------------------------------------------------------------------------
#  Second simulation of one critical charge
# -----------------------------------------------------------------------------
CHECK_POINT = Point("tt", 1.20, 25)
CHECK_SPAN_FC = 1.0
CHECK_STEP_FC = 0.1


def first_flip(charges, flips):
    """Least charge of a linear sweep that flips, where every greater one flips too."""
    if len(charges) != len(flips) or not charges:
        raise SizingError("the charge sweep is empty or short")
    pairs = sorted(zip(charges, flips))
    flipping = [charge for charge, flip in pairs if flip]
    if not flipping:
        raise SizingError(f"no charge up to {pairs[-1][0]:.2f} fC flipped the cell")
    first = flipping[0]
    if any(not flip for charge, flip in pairs if charge > first):
        raise SizingError(f"the sweep flips at {first:.2f} fC but not at every greater charge")
    if pairs[0][1]:
        raise SizingError(f"the sweep already flips at its least charge, {pairs[0][0]:.2f} fC")
    return first


def agree(bisected, swept, step):
    """The bisection's result lies within one resolution and one sweep step of the sweep's."""
    resolution = QCRIT_HIGH_FC / 2 ** QCRIT_STEPS
    if abs(bisected - swept) > resolution + step + 1e-9:
        raise SizingError(f"bisection gives {bisected:.2f} fC, the linear sweep {swept:.2f} fC")
    return round(bisected - swept, 2)


def sweep_one(sizes, point, state, hold, charge, out):
    folder = out / "runs" / "sweep" / state / f"{charge:06.2f}"
    values = simulate(folder, qcrit_deck(sizes, point, state, hold, charge), point.temp, QCRIT_NAMES)
    return flipped(values, point, state)


def qcrit_check(out, name):
    sizes = candidate(name)
    shutil.rmtree(out / "runs", ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"{'state':<8} {'hold':>4} {'bisection fC':>13} {'linear sweep fC':>16} {'difference':>10}"]
    for state, (_, _, holds) in STATES.items():
        hold = holds[0]
        _, _, vector, bisected, seen = bisect(sizes, CHECK_POINT, state, hold, out)
        if not seen:
            raise SizingError(f"{state}: no charge up to {QCRIT_HIGH_FC} fC flipped the cell")
        count = int(round(2 * CHECK_SPAN_FC / CHECK_STEP_FC)) + 1
        charges = [round(bisected - CHECK_SPAN_FC + index * CHECK_STEP_FC, 2) for index in range(count)]
        flips = run_all(sweep_one, [(sizes, CHECK_POINT, state, hold, charge, out) for charge in charges])
        swept = first_flip(charges, flips)
        lines.append(f"{state:<8} {vector:>4} {bisected:13.2f} {swept:16.2f} {agree(bisected, swept, CHECK_STEP_FC):10.2f}")
    lines += ["", f"{sizes.name} at {CHECK_POINT.name}, linear sweep in {CHECK_STEP_FC} fC steps"]
    (out / "check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# -----------------------------------------------------------------------------
#  Second simulation of the kit loop's edges
# -----------------------------------------------------------------------------
KIT_CHECK = ROOT / "benches" / "probes" / "kit_c2_check.sp"
KIT_CHECK_LOG = ROOT / "build" / "signoff" / "crest" / "spec" / "kit_c2" / "typ_1p20V_25C" / "run.log"
KIT_CHECK_PCT = 2.0
KIT_CHECK_PAIRS = (("check_rise_b_ps", "k1_rise_b_ps"), ("check_fall_b_ps", "k1_fall_b_ps"))


def kit_agree(second, bench, name):
    """The bench's figure lies within KIT_CHECK_PCT of the second simulation's."""
    if not (second > 0 and bench > 0):
        raise SizingError(f"{name}: delays {second:g} ps and {bench:g} ps must both be positive")
    difference = 100 * (bench - second) / second
    if abs(difference) > KIT_CHECK_PCT:
        raise SizingError(f"{name}: kit_c2 gives {bench:.2f} ps, the second simulation {second:.2f} ps "
                          f"({difference:+.2f} %, more than {KIT_CHECK_PCT:g} %)")
    return difference


def kit_check(out, log=KIT_CHECK_LOG):
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SizingError(f"{log}: {error}; run signoff run signoff/crest.toml first") from None
    try:
        bench = kitloop.parse(text, [name for _, name in KIT_CHECK_PAIRS], log)
    except kitloop.KitLoopError as error:
        raise SizingError(str(error)) from None

    point = Point("tt", 1.20, 25)
    title = f"kit gate-loop C2, second simulation at {point.name}"
    second = simulate(out / "runs", wrapper(title, point, kit_cells(), bench_body(KIT_CHECK)), point.temp,
                      [name for name, _ in KIT_CHECK_PAIRS])
    lines = [f"{'figure':<14} {'second ps':>10} {'kit_c2 ps':>10} {'difference':>10}"]
    for ours, theirs in KIT_CHECK_PAIRS:
        difference = kit_agree(second[ours], bench[theirs], theirs)
        lines.append(f"{theirs:<14} {second[ours]:10.2f} {bench[theirs]:10.2f} {difference:+9.2f}%")
    lines += ["", f"kit loop alone at {point.name}, one sg13g2_inv_1, crossing times at a 0.5 ps step, "
                  f"against {Path(log).relative_to(ROOT) if Path(log).is_relative_to(ROOT) else log}"]
    out.mkdir(parents=True, exist_ok=True)
    (out / "check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# -----------------------------------------------------------------------------
#  Coupling and charge sharing apart, on the extracted cell
# -----------------------------------------------------------------------------
# The control run closes an ideal switch from each stack node to zb's held
# rail in the vector before every edge that joins the node to zb, and opens it
# 10 ps before that edge. A node that still holds the rail at the edge meets zb
# at zb's own level, so what is left of the glitch is coupling, and the
# difference is charge sharing.
#
# In a lead window the node is joined by the second edge, 50 ps after the
# first, so the switch is held through the leading edge, which turns the
# rail-side device off. In a swap one edge turns the rail-side device off and
# the zb-side device on, and no switch can hold the node there without also
# holding zb. Each node is measured at its joining edge, and a window whose
# node has left the rail is reported but not split.
SPLIT_POINT = Point("ss", 0.81, -40)
EXTRACTED = ROOT / "build" / "extracted"
SEPARATED_PCT = 2.0

# zb's held rail at each stack node
RAILS = {"n1": "VDD", "n2": "VDD", "p1": "VSS", "p2": "VSS"}


@dataclass(frozen=True)
class Join:
    sequence: str
    node: str
    start: float        # joining vector, ns
    edge: float         # edge that joins the node to zb, ns

    @property
    def name(self):
        return f"join_{self.sequence}_{self.node}_zb_pct"

    @property
    def level(self):
        return f"edge_{self.sequence}_{self.node}_pct"

    @property
    def window(self):
        return f"{self.sequence} {self.node} {self.start:g}-{self.start + 10:g} ns"


JOINS = (
    Join("dip1",      "n1", 30,  30),     Join("dip2",      "n2", 70,  70),
    Join("dip_swap",  "n1", 80,  80),     Join("dip_swap",  "n2", 90,  90),
    Join("dip_lead",  "n1", 100, 100.05), Join("dip_lead",  "n2", 110, 110.05),
    Join("bump1",     "p1", 150, 150),    Join("bump2",     "p2", 190, 190),
    Join("bump_swap", "p1", 200, 200),    Join("bump_swap", "p2", 210, 210),
    Join("bump_lead", "p1", 220, 220.05), Join("bump_lead", "p2", 230, 230.05),
)
JOIN_NAMES = tuple(join.name for join in JOINS)
LEVEL_NAMES = tuple(join.level for join in JOINS)


def join_measures():
    lines = []
    for join in JOINS:
        depth = "100*(vdd-v(xdut.zb))/vdd" if join.sequence.startswith("dip") else "100*v(xdut.zb)/vdd"
        lines.append(f".meas tran {join.name} max par('{depth}') from={join.start:g}n to={join.start + 10:g}n")
        lines.append(f".meas tran {join.level} find par('100*v(xdut.{join.node})/vdd') at={join.edge:g}n")
    return "\n".join(lines)


def preset_lines():
    lines = [".model crest_preset sw vt=0.5 vh=0 ron=1 roff=1e15"]
    for node, rail in RAILS.items():
        points = ["0 0"]
        for join in (join for join in JOINS if join.node == node):
            close, open_ = join.start - 9.5, join.edge - 0.02
            points.append(f"{close:g}n 0 {close + 0.01:g}n 1 {open_:g}n 1 {open_ + 0.01:g}n 0")
        lines.append(f"Vpreset_{node} preset_{node} VSS PWL({' '.join(points)})")
        lines.append(f"Spreset_{node} {node} {rail} preset_{node} VSS crest_preset")
    return lines


def extracted_cells(folder=EXTRACTED):
    """The extracted crest_c2_1 and crest_inv_1, and the same C2 with the preset switches."""
    texts = []
    for cell in ("crest_c2_1", "crest_inv_1"):
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise SizingError(f"{path}: no extracted netlist; run signoff extract signoff/crest.toml first")
        texts.append(path.read_text())
    lines = texts[0].splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise SizingError(f"{folder / 'crest_c2_1.spice'}: expected one .ends, found {len(ends)}")
    nodes = {word for line in lines if line[:1] in "XxCc" for word in line.split()[1:]}
    missing = [node for node in RAILS if node not in nodes]
    if missing:
        raise SizingError(f"{folder / 'crest_c2_1.spice'}: no net {', '.join(missing)}")
    controlled = lines[:ends[0]] + preset_lines() + lines[ends[0]:]
    plain = "\n".join([texts[0], texts[1]])
    return plain, "\n".join(["\n".join(controlled), texts[1]])


def split_run(kind, cells, out):
    folder = out / kind
    body = bench_body() + "\n" + join_measures()
    title = f"crest_c2_1 extracted, {kind} run at {SPLIT_POINT.name}"
    return simulate(folder, wrapper(title, SPLIT_POINT, cells, body), SPLIT_POINT.temp,
                    FIGURES + PER_SEQUENCE + JOIN_NAMES + LEVEL_NAMES)


def separation(join, control):
    """Distance of the joined node from zb's held rail at its edge, % of VDD, and whether it is separated."""
    level = control.get(join.level, math.nan)
    if not math.isfinite(level):
        raise SizingError(f"no figure {join.level} in the preset run")
    offset = abs(level - (100.0 if RAILS[join.node] == "VDD" else 0.0))
    return offset, offset <= SEPARATED_PCT


@dataclass(frozen=True)
class Part:
    join: Join
    level: float        # joined node at its edge in the preset run, % of VDD
    offset: float       # from zb's held rail, % of VDD
    separated: bool
    glitch: float
    coupling: float | None
    sharing: float | None


def split_parts(plain, control):
    """Every joining window, with coupling and charge sharing where the preset held the node."""
    parts = []
    for join in JOINS:
        if join.name not in plain or join.name not in control:
            raise SizingError(f"no figure {join.name} in both runs")
        offset, separated = separation(join, control)
        coupling = max(control[join.name], 0.0) if separated else None
        sharing = plain[join.name] - coupling if separated else None
        parts.append(Part(join, control[join.level], offset, separated, plain[join.name], coupling, sharing))
    return parts


# Second simulation of the coupling part: the small-signal gain from A to zb
# at 100 GHz, where the keepers cannot answer, is the capacitive divider that
# an instant A edge sees. The A fall of dip2 (B low, Z low) is compared with
# the divider before and after the edge. The 50 ps edge lets the keepers win
# back part of it, so it must lie between half the lesser and the greater.
# ngspice runs an AC analysis only with a .print, and its measures need a
# point either side of the one they find.
DIVIDER_HZ = 100e9


def divider_deck(level, cells):
    body = "\n".join([
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VA A 0 DC {{{level}*vdd}} AC 1",
        "VB B 0 DC 0",
        "xdut A B Z VDD VSS crest_c2_1",
        "xload Z y VDD VSS crest_inv_1",
        ".nodeset v(xdut.zb)={vdd} v(z)=0",
        f".ac lin 3 {0.9 * DIVIDER_HZ:g} {1.1 * DIVIDER_HZ:g}",
        ".print ac vm(xdut.zb) vp(xdut.zb)",
        f".meas ac divider_size find vm(xdut.zb) at={DIVIDER_HZ:g}",
        f".meas ac divider_phase find vp(xdut.zb) at={DIVIDER_HZ:g}",
        ".meas ac divider_pct param='100*divider_size*cos(divider_phase)'",
    ])
    title = f"crest_c2_1 extracted, A to zb divider with A at {level} x VDD, {SPLIT_POINT.name}"
    return wrapper(title, SPLIT_POINT, cells, body)


def divider_run(level, cells, out):
    folder = out / f"divider_a{level}"
    return simulate(folder, divider_deck(level, cells), SPLIT_POINT.temp, ("divider_pct",))["divider_pct"]


def check_divider(coupling, dividers):
    """The coupling part of an A edge against the capacitive divider of both A levels."""
    if len(dividers) != 2 or not all(math.isfinite(value) for value in (coupling, *dividers)):
        raise SizingError("the divider needs one finite figure for each A level")
    least, greatest = min(dividers), max(dividers)
    if least <= 0:
        raise SizingError(f"A couples into zb with the wrong sense ({least:.2f} %)")
    if not least / 2 <= coupling <= greatest:
        raise SizingError(f"coupling part {coupling:.2f} % lies outside {least / 2:.2f} % to {greatest:.2f} %")
    return least, greatest


def split_table(parts):
    head = (f"{'window':<26} {'edge ns':>8} {'node V':>7} {'off %':>6} {'separated':>9} "
            f"{'glitch %':>9} {'coupling %':>11} {'sharing %':>10}")
    lines = [head]
    for part in parts:
        coupling, sharing = (f"{part.coupling:11.2f}", f"{part.sharing:10.2f}") if part.separated \
            else (f"{'-':>11}", f"{'-':>10}")
        lines.append(f"{part.join.window:<26} {part.join.edge:8.2f} {part.level * SPLIT_POINT.vdd / 100:7.3f} "
                     f"{part.offset:6.2f} {'yes' if part.separated else 'no':>9} {part.glitch:9.2f} "
                     f"{coupling} {sharing}")

    lines.append("")
    held = [part for part in parts if part.separated]
    if held:
        most = max(held, key=lambda part: part.sharing)
        lines.append(f"separated: {len(held)} of {len(parts)} windows, most charge sharing "
                     f"{most.sharing:.2f} % in {most.join.window}")
    loose = [part for part in parts if not part.separated]
    if loose:
        most = max(loose, key=lambda part: part.glitch)
        lines.append(f"not separated: {len(loose)} of {len(parts)} windows, greatest glitch "
                     f"{most.glitch:.2f} % in {most.join.window}")
    return lines


def split(out):
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    plain_cells, control_cells = extracted_cells()
    plain, control = run_all(split_run, [("plain", plain_cells, out), ("preset", control_cells, out)])
    dividers = run_all(divider_run, [(1, plain_cells, out), (0, plain_cells, out)])
    check_divider(control["dip2_zb_pct"], dividers)

    lines = split_table(split_parts(plain, control))
    lines += ["", f"{'figure':<26} {'glitch %':>9} {'preset %':>11}"]
    for name in FIGURES + PER_SEQUENCE:
        if "_zb_" in name:
            lines.append(f"{name:<26} {plain[name]:9.2f} {control[name]:11.2f}")
    lines += ["", f"A fall of dip2 with the nodes preset: {control['dip2_zb_pct']:.2f} %; capacitive divider "
              f"A to zb at {DIVIDER_HZ / 1e9:g} GHz: {dividers[0]:.2f} % (A high), {dividers[1]:.2f} % (A low)"]
    lines += ["", f"extracted crest_c2_1 at {SPLIT_POINT.name}, zb in % of VDD; coupling is the glitch left",
              "with the joined node preset to zb's held rail, never taken below zero; a node more than",
              f"{SEPARATED_PCT:g} % of VDD from that rail at its edge is not separated and enters neither column"]
    (out / "split.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# -----------------------------------------------------------------------------
#  Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crest.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep_parser = commands.add_parser("c2", help="charge-sharing sweep of crest_c2_1")
    sweep_parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing" / "c2")
    qcrit_parser = commands.add_parser("qcrit-c2", help="critical charge of zb in crest_c2_1")
    qcrit_parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing" / "qcrit_c2")
    qcrit_parser.add_argument("--candidate", nargs="+", default=[CHOSEN])
    check_parser = commands.add_parser("qcrit-check", help="one critical charge by bisection and by a linear sweep")
    check_parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing" / "qcrit_check")
    check_parser.add_argument("--candidate", default=CHOSEN)
    kit_parser = commands.add_parser("kit-check", help="the kit loop's edges of kit_c2 by a second simulation")
    kit_parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing" / "kit_check")
    split_parser = commands.add_parser("split-c2", help="coupling and charge sharing apart on the extracted C2")
    split_parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing" / "split_c2")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "c2":
            sweep(arguments.out)
        elif arguments.command == "qcrit-c2":
            qcrit(arguments.out, arguments.candidate)
        elif arguments.command == "split-c2":
            split(arguments.out)
        elif arguments.command == "kit-check":
            kit_check(arguments.out)
        else:
            qcrit_check(arguments.out, arguments.candidate)
    except SizingError as error:
        print(f"crest.sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
