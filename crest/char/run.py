# =============================================================================
#  crest/char/run.py    ngspice runs of the characteriser on a process pool
# =============================================================================

import os
import resource
import shutil
import sys
from concurrent.futures import Executor, Future, ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from crest import ngspice, spicelog
from crest.char import CharError, cells, corners, decks

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
SEED = 1


class RunError(CharError):
    pass


# -----------------------------------------------------------------------------
#  Jobs
# -----------------------------------------------------------------------------
# A job names its cell, corner and deck; everything it reads is copied into
# its own folder, so jobs may run in any order on any worker.
@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    kind: str
    point: decks.Point = None
    state: int = 0
    vector: tuple = ()

    @property
    def label(self):
        if self.kind == "timing":
            return self.point.name
        if self.kind == "held":
            return f"held_t{self.point.slew}"
        return f"leak_{''.join(str(value) for value in self.vector)}_{self.state}"


def jobs(cell, corner, grid=decks.GRID):
    found = [Job(cell.name, corner.name, "leakage", state=state, vector=tuple(vector[pin] for pin in cell.inputs))
             for vector, state in cell.states()]
    if cell.timed:
        found += [Job(cell.name, corner.name, "timing", point) for point in grid.points()]
    if cell.held_edges():
        found += [Job(cell.name, corner.name, "held", decks.Point(slew, grid.held_load, grid))
                  for slew in range(len(grid.slews))]
    return found


# -----------------------------------------------------------------------------
#  One run
# -----------------------------------------------------------------------------
def check_run(text, temp, names, where):
    """The figures of one log; a failed, early-stopped or silent run is refused."""
    try:
        values = spicelog.parse(text, names, where)
        ngspice.check_temperature(text, temp, where)
    except (spicelog.LogError, ngspice.NgspiceError) as error:
        raise RunError(str(error)) from None
    return values


def simulate(folder, deck, temp, names):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = ngspice.run(folder, deck, [f"set rndseed={SEED}"])
    except ngspice.NgspiceError as error:
        raise RunError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = check_run(log, temp, names, folder)
    values["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return values


def run_job(job, out, extracted=EXTRACTED, sources=None):
    cell = cells.cell(job.cell, sources)
    corner = corners.corner(job.corner)
    folder = Path(out) / job.corner / job.cell / job.label
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(extracted) / f"{cell.name}.spice"
    if not netlist.is_file():
        raise RunError(f"{netlist}: no extracted netlist; run signoff extract first")
    shutil.copy(netlist, folder / netlist.name)
    ports = cells.ports(folder / netlist.name, cell.name)

    if job.kind == "leakage":
        vector = dict(zip(cell.inputs, job.vector))
        deck = decks.leakage_deck(cell, corner, vector, job.state, ports, netlist.name)
        return simulate(folder, deck, corner.temp, decks.leakage_names(cell))

    if job.kind == "held":
        deck, sequence, _ = decks.held_deck(cell, corner, job.point, ports, netlist.name)
        return simulate(folder, deck, corner.temp, decks.held_names(sequence))

    deck, sequence, _ = decks.timing_deck(cell, corner, job.point, ports, netlist.name)
    return simulate(folder, deck, corner.temp, decks.timing_names(sequence))


# -----------------------------------------------------------------------------
#  Pool
# -----------------------------------------------------------------------------
def workers():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


class Progress:
    """One line once every run of a cell at a corner is back, with the runs
    done out of all."""

    def __init__(self, job_list, stream=sys.stdout):
        self.left = {}
        for job in job_list:
            self.left[job.cell, job.corner] = self.left.get((job.cell, job.corner), 0) + 1
        self.total = dict(self.left)
        self.runs = len(job_list)
        self.finished = 0
        self.stream = stream

    def done(self, job):
        key = job.cell, job.corner
        self.left[key] -= 1
        self.finished += 1
        if not self.left[key]:
            print(f"char: {job.cell} at {job.corner}, {self.total[key]} runs; {self.finished} of {self.runs} done",
                  file=self.stream, flush=True)


def run_all(job_list, out, executor=None, extracted=EXTRACTED, sources=None):
    """Every job's figures in submission order; any failure is raised after all are back."""
    executor = executor or ProcessPoolExecutor(max_workers=workers())
    progress = Progress(job_list)
    print(f"char: {progress.runs} runs of {len(progress.total)} cells and corners on {workers()} workers", flush=True)
    with executor as pool:
        futures = []
        for job in job_list:
            future = pool.submit(run_job, job, str(out), str(extracted), sources and str(sources))
            future.add_done_callback(lambda _, job=job: progress.done(job))
            futures.append(future)

    failures = [(job, future.exception()) for job, future in zip(job_list, futures) if future.exception()]
    if failures:
        job, error = failures[0]
        raise RunError(f"{len(failures)} of {len(job_list)} runs failed; first: {job.cell} {job.corner} "
                       f"{job.label}: {error}")
    return [future.result() for future in futures]


class ReverseExecutor(Executor):
    """Runs every submitted job in this process, last first, when it shuts down."""

    def __init__(self):
        self.queue = []

    def submit(self, function, *args, **kwargs):
        future = Future()
        self.queue.append((future, function, args, kwargs))
        return future

    def shutdown(self, wait=True, *, cancel_futures=False):
        for future, function, args, kwargs in reversed(self.queue):
            try:
                future.set_result(function(*args, **kwargs))
            except Exception as error:
                future.set_exception(error)
        self.queue = []
