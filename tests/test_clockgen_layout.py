"""The clock generator's interface and mirroring, each check against a planted layout fault."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from belowband.fingers import number
from planting import apply_fault

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = ("p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb")
EDGES = {"clk_fs": ("metal3", "north"), "vdd": ("metal2", "west"), "vss": ("metal2", "west")}
EDGES.update({name: ("metal3", "south") for name in OUTPUTS})


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    copy = tmp_path_factory.mktemp("clockgen")
    shutil.copytree(ROOT / "layout", copy / "layout")
    shutil.copytree(ROOT / "belowband", copy / "belowband")
    shutil.copy2(ROOT / "Makefile", copy)
    return copy


def build(folder):
    """Draws and extracts the cell in folder, as `make build/layout/clockgen.spice` does."""
    environment = dict(os.environ, LAYOUT_OUT=str(folder / "build" / "layout"))
    result = subprocess.run(["make", f"PYTHON={sys.executable}", "build/layout/clockgen.spice"],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    box = re.search(r"^clockgen: (\S+) (\S+) (\S+) (\S+) um$", result.stdout, re.M)
    assert box, result.stdout[-2000:]
    return folder / "build" / "layout", [float(value) for value in box.groups()]


def planted(tree, tmp_path, name):
    folder = tmp_path / "tree"
    shutil.copytree(tree, folder)
    apply_fault(folder, name)
    return build(folder)


def ports(layout):
    """Port name to (layer, x, y, index), from the labels in clockgen.mag."""
    lines = (layout / "clockgen.mag").read_text().splitlines()
    found = {}
    for line, after in zip(lines, lines[1:]):
        label = re.match(r"rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", line)
        port = re.match(r"port (\d+) ", after)
        if label and port:
            layer, x1, y1, x2, y2, name = label.groups()
            found[name] = (layer, (int(x1) + int(x2)) / 400, (int(y1) + int(y2)) / 400, int(port.group(1)))
    return found


def interface_errors(found, box):
    west, south, east, north = box
    order = re.search(r"^\.subckt clockgen (.*)$", (ROOT / "cells" / "clockgen.spice").read_text(), re.M)
    order = order.group(1).split()
    errors = []
    if sorted(found) != sorted(order):
        return [f"ports {sorted(found)}, schematic {sorted(order)}"]
    for name, (layer, x, y, index) in found.items():
        if index != order.index(name) + 1:
            errors.append(f"{name}: port {index}, schematic position {order.index(name) + 1}")
        want_layer, edge = EDGES[name]
        distance = {"north": north - y, "south": y - south, "west": x - west, "east": east - x}[edge]
        if layer != want_layer or distance > 0.5:
            errors.append(f"{name}: {layer} {distance:.2f} um from the {edge} edge")
    lines = sorted(OUTPUTS, key=lambda name: found[name][1])
    for true, complement in zip(lines[::2], lines[1::2]):
        if {true, complement} != {true.rstrip("b"), true.rstrip("b") + "b"}:
            errors.append(f"{true} and {complement} side by side")
    for left, right in zip(lines, lines[1:]):
        if found[right][1] - found[left][1] < 1.0:
            errors.append(f"{left} and {right} closer than 1 um")
    return errors


def wiring(layout):
    """Total extracted capacitance on each net, in fF."""
    totals = {}
    for line in (layout / "clockgen.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "cC":
            for net in tokens[1:3]:
                totals[net] = totals.get(net, 0.0) + number(tokens[3]) * 1e15
    return totals


def mirror_errors(totals):
    errors = []
    for one, two in (("p1", "p2"), ("p1b", "p2b"), ("p1e", "p2e"), ("p1eb", "p2eb")):
        if abs(totals[one] - totals[two]) > 0.01 * max(totals[one], totals[two]):
            errors.append(f"{one} {totals[one]:.2f} fF, {two} {totals[two]:.2f} fF")
    return errors


def test_clockgen_interface_and_mirroring(tree, tmp_path):
    folder = tmp_path / "tree"
    shutil.copytree(tree, folder)
    layout, box = build(folder)
    assert interface_errors(ports(layout), box) == []
    totals = wiring(layout)
    assert all(totals[name] > 1.0 for name in OUTPUTS)
    assert mirror_errors(totals) == []


def test_split_pairs_fail_the_interface_check(tree, tmp_path):
    layout, box = planted(tree, tmp_path, "clockgen_split_pairs")
    errors = interface_errors(ports(layout), box)
    assert any("side by side" in error for error in errors), errors


def test_unmirrored_tracks_fail_the_mirror_check(tree, tmp_path):
    layout, box = planted(tree, tmp_path, "clockgen_unmirrored_tracks")
    assert interface_errors(ports(layout), box) == []
    assert mirror_errors(wiring(layout)) != []
