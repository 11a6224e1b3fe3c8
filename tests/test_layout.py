"""The layout scripts' own checks, each against a planted map error."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from planting import apply_fault

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """A copy of what `make layout` reads, with the capacitor netlist taken as built."""
    copy = tmp_path_factory.mktemp("layout")
    shutil.copytree(ROOT / "layout", copy / "layout")
    shutil.copytree(ROOT / "belowband", copy / "belowband")
    (copy / "cells").mkdir()
    shutil.copy2(ROOT / "cells" / "capacitors.spice", copy / "cells")
    shutil.copy2(ROOT / "Makefile", copy)
    return copy


def make_layout(folder):
    environment = dict(os.environ, LAYOUT_OUT=str(folder / "build" / "layout"))
    return subprocess.run(["make", "-o", "cells/capacitors.spice", f"PYTHON={sys.executable}", "sections"],
                          cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)


def planted(tree, tmp_path, name):
    folder = tmp_path / "tree"
    shutil.copytree(tree, folder)
    apply_fault(folder, name)
    return make_layout(folder)


def test_layout_draws_and_prints_every_centroid(tree, tmp_path):
    folder = tmp_path / "tree"
    shutil.copytree(tree, folder)
    result = make_layout(folder)
    assert result.returncode == 0, result.stderr[-2000:]
    lines = [line for line in result.stdout.splitlines() if " centroid " in line]
    assert {line.split()[0] for line in lines} == {"section1", "biquad_lowq", "biquad_highq"}
    assert len(lines) == 9 + 7 + 7
    for name in ("section1", "biquad_lowq", "biquad_highq"):
        assert (folder / "build" / "layout" / f"{name}.gds").is_file()
        assert (folder / "build" / "layout" / f"{name}.spice").is_file()


def test_two_swapped_cells_fail_the_centroid_check(tree, tmp_path):
    result = planted(tree, tmp_path, "layout_map_swap")
    assert result.returncode != 0
    assert "biquad_highq: a capacitor centroid lies" in result.stderr


def test_a_missing_unit_fails_the_count_check(tree, tmp_path):
    result = planted(tree, tmp_path, "layout_map_count")
    assert result.returncode != 0
    assert "F (cap_b2a_cf) has 12 units" in result.stderr
