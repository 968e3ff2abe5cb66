# =============================================================================
#  crest/ngspice.py    one ngspice batch run in a folder of its own
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

from crest import spicelog
from crest.row import KIT

TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class NgspiceError(Exception):
    pass


def kit_folder():
    """The kit's ngspice folder, refused unless its MOS corner library is there."""
    if "PDK_ROOT" not in os.environ:
        raise NgspiceError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise NgspiceError(f"no cornerMOSlv.lib under {folder}")
    return folder


def body(path):
    """A deck less its title line and .end, as signoff reads it."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def wrap(title, point, cells, text):
    """A whole deck: the kit's MOS models at the point's process, its temperature and vdd."""
    models = kit_folder() / "models" / "cornerMOSlv.lib"
    return "\n".join([
        f"* {title}",
        f".lib {models} mos_{point.process}",
        f".temp {point.temp:g}",
        "",
        cells,
        "",
        text,
        "",
        f".param vdd={point.vdd:g}",
        ".end",
        "",
    ])


def run(folder, text, init=()):
    """Run deck.sp in FOLDER with one thread; the log is returned and kept as run.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)

    # ngspice reads .spiceinit from the working folder; the copy also pins one thread
    spiceinit = (kit_folder() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("\n".join([spiceinit, "set num_threads=1", *init, ""]))

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout)
    (folder / "run.err").write_text(done.stderr)
    try:
        spicelog.check_errors(done.stdout + "\n" + done.stderr, folder)
    except spicelog.LogError as error:
        raise NgspiceError(str(error)) from None
    if done.returncode != 0:
        raise NgspiceError(f"{folder}: ngspice exited with code {done.returncode}")
    return done.stdout


def check_temperature(text, temp, where="run"):
    """Refuse a log with no analysis, or one run at another temperature."""
    try:
        found = {float(value) for value in TEMPERATURE.findall(text)}
    except ValueError:
        raise NgspiceError(f"{where}: garbled temperature line") from None
    if not found:
        raise NgspiceError(f"{where}: the deck ran no analysis")
    if any(abs(value - temp) > 0.01 for value in found):
        raise NgspiceError(f"{where}: ran at {sorted(found)} C, not {temp:g} C")
