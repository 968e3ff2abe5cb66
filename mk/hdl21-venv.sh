#!/usr/bin/env bash
# =============================================================================
#  mk/hdl21-venv.sh    Builds the hdl21 venv, or records why not
# =============================================================================
# usage: mk/hdl21-venv.sh VENV PYTHON_OR_EMPTY PACKAGE...
# Leaves VENV/state holding "ready", or one line that says why the klayout.db
# fallback must be taken. Exits non-zero only on a usage error.
set -u

venv=$1
named=$2
shift 2
[ $# -gt 0 ] || { echo "usage: $0 VENV PYTHON_OR_EMPTY PACKAGE..." >&2; exit 2; }

# hdl21 7.0.0 and ihp-hdl21 7.0.0 declare Requires-Python >=3.7, <3.13
supported() {
    "$1" -c 'import sys; sys.exit(not (3, 11) <= sys.version_info[:2] < (3, 13))' 2>/dev/null
}

candidates=${named:-python3.12 python3.11}
python=
for candidate in $candidates; do
    if command -v "$candidate" >/dev/null 2>&1 && supported "$candidate"; then
        python=$(command -v "$candidate")
        break
    fi
done

rm -rf "$venv"
mkdir -p "$venv"

if [ -z "$python" ]; then
    echo "no Python 3.11 or 3.12 for hdl21 (tried $candidates)" > "$venv/state"
    exit 0
fi

log=$venv/install.log
if ! "$python" -m venv "$venv/env" > "$log" 2>&1 ||
   ! "$venv/env/bin/pip" install --disable-pip-version-check "$@" >> "$log" 2>&1; then
    echo "the hdl21 venv could not be built with $python ($($python -V 2>&1)); see $log" > "$venv/state"
    rm -rf "$venv/env"
    exit 0
fi
echo ready > "$venv/state"
