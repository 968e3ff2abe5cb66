# =============================================================================
#  tests/test_setup.py    hdl21 venv script and its fallback reasons
# =============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "mk" / "hdl21-venv.sh"

# answers the version check as a Python 3.12 would, and fails to make a venv
FAILING_PYTHON = """#!/bin/sh
case "$1" in
    -c) exit 0 ;;
    -V) echo "Python 3.12.0"; exit 0 ;;
    *)  echo "venv: cannot make $3" >&2; exit 1 ;;
esac
"""

# answers the version check as a Python 3.13 would
NEWER_PYTHON = """#!/bin/sh
[ "$1" = -c ] && exit 1
exit 0
"""


def run(tmp_path, python, *packages):
    venv = tmp_path / "venv-hdl21"
    done = subprocess.run(["bash", str(SCRIPT), str(venv), python, *packages],
                          capture_output=True, text=True, timeout=60)
    state = (venv / "state").read_text().strip() if (venv / "state").is_file() else None
    return done, venv, state


def fake(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    path.chmod(0o755)
    return str(path)


def test_missing_python_takes_the_fallback(tmp_path):
    done, venv, state = run(tmp_path, "nokit-python3", "hdl21==7.0.0")
    assert done.returncode == 0
    assert state == "no Python 3.11 or 3.12 for hdl21 (tried nokit-python3)"
    assert not (venv / "env").exists()


def test_newer_python_takes_the_fallback(tmp_path):
    python = fake(tmp_path, "python3.13", NEWER_PYTHON)
    done, venv, state = run(tmp_path, python, "hdl21==7.0.0")
    assert done.returncode == 0
    assert state == f"no Python 3.11 or 3.12 for hdl21 (tried {python})"


def test_failed_install_takes_the_fallback(tmp_path):
    python = fake(tmp_path, "python3.12", FAILING_PYTHON)
    done, venv, state = run(tmp_path, python, "hdl21==7.0.0")
    assert done.returncode == 0
    assert state.startswith(f"the hdl21 venv could not be built with {python} (Python 3.12.0)")
    assert "venv: cannot make" in (venv / "install.log").read_text()
    assert not (venv / "env").exists()


def test_no_packages_is_a_usage_error(tmp_path):
    done, venv, state = run(tmp_path, "")
    assert done.returncode == 2
    assert state is None
