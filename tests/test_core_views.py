"""The core's Verilog view against the LEF of its drawn layout, and a planted view that drops a port."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from planting import apply_fault

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "cells" / "belowband_core.v"
LEF = ROOT / "build" / "layout" / "belowband_core.lef"

LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


class ViewError(Exception):
    pass


def verilog_ports(path, module="belowband_core"):
    """Ordered (name, direction) of a module's ANSI port list; any other line in it is an error."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not header:
        raise ViewError(f"{path}: no module {module} with a port list")
    ports = []
    for item in header.group(1).split(","):
        item = item.strip()
        match = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+)?([A-Za-z_]\w*)", item)
        if not match:
            raise ViewError(f"{path}: unread port declaration: {item!r}")
        ports.append((match.group(2), match.group(1)))
    return ports


def lef_pins(path, macro="belowband_core"):
    """Ordered (name, direction) of a macro's pins; a pin without a direction is an error."""
    text = path.read_text()
    body = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}", text, re.S | re.M)
    if not body:
        raise ViewError(f"{path}: no macro {macro}")
    pins = []
    for name, block in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", body.group(1), re.S | re.M):
        direction = re.search(r"DIRECTION (\w+) ;", block)
        if not direction or direction.group(1) not in LEF_DIRECTIONS:
            raise ViewError(f"{path}: pin {name} has no direction")
        pins.append((name, LEF_DIRECTIONS[direction.group(1)]))
    if not pins:
        raise ViewError(f"{path}: macro {macro} has no pins")
    return pins


def icarus(folder, sources):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, so the view can't be compiled")
    return subprocess.run(["iverilog", "-g2012", "-o", str(folder / "view.vvp"), *map(str, sources)],
                          capture_output=True, text=True, timeout=60)


def instance_check(folder, view, pins):
    """Icarus compiles a top that connects every LEF pin by name."""
    nets = ", ".join(name for name, _ in pins)
    connections = ", ".join(f".{name}({name})" for name, _ in pins)
    top = folder / "core_pins_top.v"
    top.write_text(f"module core_pins_top;\n  wire {nets};\n  belowband_core dut ({connections});\nendmodule\n")
    return icarus(folder, [view, top])


@pytest.fixture(scope="module")
def pins():
    if not LEF.is_file():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing: run `make layout` first")
    return lef_pins(LEF)


def test_lef_has_the_schematic_ports(pins):
    schematic = (ROOT / "cells" / "belowband_core.spice").read_text()
    ports = re.search(r"^\.subckt belowband_core (.*)$", schematic, re.M).group(1).split()
    assert [name for name, _ in pins] == ports


def test_view_compiles_and_matches_the_lef(pins, tmp_path):
    result = icarus(tmp_path, [VIEW])
    assert result.returncode == 0, result.stdout + result.stderr
    assert verilog_ports(VIEW) == pins
    result = instance_check(tmp_path, VIEW, pins)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_dropped_port_is_caught(pins, tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy2(VIEW, tmp_path / "cells")
    apply_fault(tmp_path, "core_view_missing_port")
    planted = tmp_path / "cells" / "belowband_core.v"
    assert icarus(tmp_path, [planted]).returncode == 0
    assert verilog_ports(planted) != pins
    assert instance_check(tmp_path, planted, pins).returncode != 0
