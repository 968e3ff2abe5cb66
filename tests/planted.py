# =============================================================================
#  tests/planted.py    planted bugs applied to copies of project files
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def patched(tmp_path, patch, source):
    """A copy of SOURCE, a path in the project, in tmp_path with one planted bug applied."""
    if not patch.is_file():
        pytest.fail(f"{patch.name} not found", pytrace=False)
    if not patch.read_text().startswith("Deliberate test bug"):
        pytest.fail(f"{patch.name} does not begin by saying it is a deliberate test bug", pytrace=False)

    relative = Path(source).resolve().relative_to(ROOT)
    copy = tmp_path / relative
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / relative, copy)

    # Fuzz is refused so that a patch left stale by a change to the source
    # fails here instead of planting its bug somewhere else.
    command = shutil.which("patch")
    assert command, "patch is not on PATH"
    run = subprocess.run(
        [command, "-p1", "-d", str(tmp_path), "--force", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        output = " ".join((run.stdout + run.stderr).split())
        pytest.fail(f"{patch.name} does not apply cleanly to {relative}: {output}", pytrace=False)
    return copy
