# =============================================================================
#  crest/spicelog.py    figures and errors read from an ngspice log
# =============================================================================

import math
import re

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|\bfailed!", re.I)

# what ngspice prints after a measure's value
TRAILERS = ("at=", "from=", "targ=")


class LogError(Exception):
    pass


def check_errors(text, where="run"):
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise LogError(f"{where}: ngspice: {errors[0]}")


def parse(text, names, where="run"):
    """The figures named, from the lines 'name = number' of an ngspice log."""
    if not text.strip():
        raise LogError(f"{where}: the run printed nothing")
    check_errors(text, where)

    wanted, values = {name.lower() for name in names}, {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, word, rest = match[1].lower(), match[2], match[3].strip()
        if word.lower() == "failed":
            raise LogError(f"{where}: the measure {name} failed")
        try:
            value = float(word)
        except ValueError:
            raise LogError(f"{where}: garbled figure line: {line.strip()}") from None
        if not math.isfinite(value) or rest and not rest.startswith(TRAILERS):
            raise LogError(f"{where}: garbled figure line: {line.strip()}")
        values[name] = value

    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise LogError(f"{where}: missing figure {', '.join(missing)}")
    return values
