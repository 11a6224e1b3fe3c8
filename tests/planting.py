"""Applies a planted test bug (a patch in tests/faults) to a copy of the tree."""

import subprocess
from pathlib import Path

FAULTS = Path(__file__).resolve().parent / "faults"


def apply_fault(folder, name):
    """Patches the copy in folder with tests/faults/<name>.patch; a patch that does not apply fails the test."""
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{name}.patch")], cwd=folder,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
