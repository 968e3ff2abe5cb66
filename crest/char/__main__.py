# =============================================================================
#  crest/char/__main__.py    characterisation and view commands
# =============================================================================
"""python3 -m crest.char cells                                    the library cells that have logic
python3 -m crest.char lib [--corner NAME]... [--cell NAME]...   build/lib/CORNER/crest.lib
python3 -m crest.char verilog                                  build/verilog/CELL.v from the typical Liberty
python3 -m crest.char check                                    one grid point and each energy term, simulated again
python3 -m crest.char kit                                      the kit's inverters against the kit's tables"""

import argparse
import sys
from pathlib import Path

from crest import library
from crest.char import CharError, cells, corners, decks, liberty, run, tables
from crest.netlists import sources

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"


def ordered(names, folder=None):
    """C-elements first: they take most of the runs."""
    found = [cells.cell(name, folder) for name in names]
    return sorted(found, key=lambda cell: cell.kind != "celement")


def library_cells():
    """The library's cells, each with a source whose description is sound."""
    try:
        return [source.name for source, _ in sources.listed()]
    except sources.SourceError as error:
        raise cells.CellError(str(error)) from None


def characterise(corner_names, cell_names, out=BUILD, executor=None, grid=decks.GRID,
                 extracted=run.EXTRACTED, folder=None, lef=ROOT / "lef"):
    """Liberty of CELL_NAMES at each corner; FOLDER and LEF give sources and
    abstracts other than the library's."""
    picked = [corners.corner(name) for name in corner_names]
    chosen = ordered(cell_names, folder)
    job_list = []
    for corner in picked:
        for cell in (cell for cell in chosen if cell.logic):
            job_list += run.jobs(cell, corner, grid)

    results = run.run_all(job_list, Path(out) / "char", executor, extracted, folder)

    written = []
    for corner in picked:
        cpu = sum(values["cpu_s"] for job, values in zip(job_list, results) if job.corner == corner.name)
        entries = []
        for cell in sorted(chosen, key=lambda cell: cell_names.index(cell.name)):
            data = None
            if cell.logic:
                mine = [(job, values) for job, values in zip(job_list, results)
                        if job.cell == cell.name and job.corner == corner.name]
                data = tables.reduce(cell, corner, [job for job, _ in mine], [values for _, values in mine], grid)
            entries.append((cell, cells.area(cell.name, lef), data))
        path = Path(out) / "lib" / corner.name / "crest.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(corner, entries, grid))
        print(f"char: {path}, {cpu / 60:.2f} core-minutes of ngspice", flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crest.char")
    parser.add_argument("command", choices=("cells", "lib", "verilog", "check", "kit"))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    try:
        if args.command == "cells":
            print(" ".join(cell.name for cell in ordered(library_cells()) if cell.logic))
        elif args.command == "lib":
            corner_names = args.corner or [corner.name for corner in corners.corners()]
            characterise(corner_names, args.cell or library_cells(), Path(args.out))
        elif args.command == "verilog":
            from crest.char import verilog
            verilog.write_all(Path(args.out))
        elif args.command == "check":
            from crest.char import check
            check.check(Path(args.out) / "char" / "check")
        else:
            from crest.char import kit
            kit.compare(Path(args.out) / "char_kit")
    except (CharError, library.LibraryError, ImportError) as error:
        print(f"crest.char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
