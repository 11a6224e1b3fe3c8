"""The model read from a flat extraction of the analog core against the same sections one by one."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from belowband import design, model

ROOT = Path(__file__).resolve().parents[1]
SECTIONS = (("xs1", "section1", "vin n1"), ("xb1", "biquad_lowq", "n1 n2"), ("xb2", "biquad_highq", "n2 vout"))
CLOCK_NETS = "p1 p1b p2 p2b p1e p1eb p2e p2eb"

CORE = ".subckt belowband_core vdd vss vin vout vref ibias clk_fs\n" + "".join(
    f"{name} {signal} vref {CLOCK_NETS} ibias vdd vss {cell}\n" for name, cell, signal in SECTIONS) + \
    f"xclockgen clk_fs {CLOCK_NETS} vdd vss clockgen\nxbias ibias vss bias\n.ends belowband_core\n"

TOP = """.subckt belowband vdd vss vin vout vref ibias clk range rst_n
xprescaler clk rst_n range clk_fs vdd vss prescaler
xcore vdd vss vin vout vref ibias clk_fs belowband_core
.ends belowband
"""


def flat_core(cells, rename_ports=True):
    """The three sections' schematics flattened as an extraction names them: xs1.vga inside a
    section, the core's name on a net that leaves it, capacitors as MIM cells and gates as lvt
    transistors. Two clock-generator transistors with their gates on clock lines come along."""
    capacitors = model.read_subckts((cells / "capacitors.spice").read_text())
    lines = [".subckt belowband_core vdd vss vin vout vref ibias clk_fs"]
    count = 0
    for prefix, cell, signal in SECTIONS:
        ports, elements = model.read_subckts((cells / f"{cell}.spice").read_text())[cell]
        outside = dict(zip(ports, [*signal.split(), "vref", *CLOCK_NETS.split(), "ibias", "vdd", "vss"]))

        def net(name):
            if name in outside:
                return outside[name] if rename_ports else f"{prefix}.{name}"
            return name if name in ("0",) else f"{prefix}.{name}"

        for tokens in elements:
            nodes, sub, _ = model.split_instance(tokens)
            nodes = [net(node) for node in nodes]
            count += 1
            if sub.startswith("cap_"):
                for unit in capacitors[sub][1]:
                    count += 1
                    lines.append(f"x{count} {nodes[0]} {nodes[1]} {' '.join(unit[3:])}")
            elif sub == "tgate":
                a, b, clk, clkb, vdd, vss = nodes
                lines.append(f"x{count} {a} {clk} {b} {vss} sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15")
                lines.append(f"x{count}p {a} {clkb} {b} {vdd} sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35")
            elif sub == "ota_core":
                lines.append(f"x{count} {nodes[5]} {nodes[0]} {nodes[6]} {nodes[5]} sky130_fd_pr__nfet_01v8_lvt w=1 l=1")
                lines.append(f"x{count}b {nodes[2]} {nodes[1]} {nodes[7]} {nodes[5]} sky130_fd_pr__nfet_01v8_lvt w=1 l=1")
                lines.append(f"x{count}c {nodes[2]} {nodes[3]} {nodes[5]} {nodes[5]} sky130_fd_pr__nfet_01v8_lvt w=1 l=1")
    lines += ["xg1 xclockgen.off p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
              "xg2 xclockgen.off p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
              "cg1 xclockgen.off vss 5f", ".ends belowband_core"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def root(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("capacitors", "section1", "biquad_lowq", "biquad_highq"):
        shutil.copy2(ROOT / "cells" / f"{name}.spice", cells)
    (cells / "belowband_core.spice").write_text(CORE)
    (cells / "belowband.spice").write_text(TOP)
    return tmp_path


@pytest.fixture(scope="module")
def spec():
    return design.read_spec(ROOT / "spec" / "filter.toml")


@pytest.mark.parametrize("rename_ports, uses", [(True, False), (False, False), (True, True)])
def test_flat_core_equals_the_sections(spec, root, tmp_path, rename_ports, uses):
    blocks = model.ideal_blocks(spec)
    netlist = tmp_path / "flat.spice"
    text = flat_core(root / "cells", rename_ports)
    if uses:
        # as Magic names a use that was not given the instance's name
        for prefix, cell, _ in SECTIONS:
            text = text.replace(f" {prefix}.", f" {cell}_0.")
    netlist.write_text(text)
    hierarchical = model.build(spec, blocks, root=root)
    flat = model.build(spec, blocks, netlist, root=root)
    frequencies = np.array([1e3, 4e3, 7e3, 10e3])
    assert np.allclose(flat.sampled(frequencies), hierarchical.sampled(frequencies), rtol=1e-9, atol=0)
    assert flat.feedback_factor("s1a", 2) == pytest.approx(hierarchical.feedback_factor("s1a", 2))
    assert any((a, b) == ("xclockgen.off", "vss") and value == pytest.approx(5e-15) for a, b, value in flat.circuit.plates)
    assert all("xclockgen" not in (a + b) for a, b, _ in flat.circuit.switches)


def test_flat_core_with_a_lost_island_name_fails(spec, root, tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(flat_core(root / "cells").replace("xs1.vga ", "a_100_200 "))
    with pytest.raises(model.ModelError, match="no plate on the island of s1a"):
        model.build(spec, model.ideal_blocks(spec), netlist, root=root)


def test_flat_core_with_other_ports_fails(spec, root, tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(flat_core(root / "cells").replace("vin vout vref ibias clk_fs", "vin vout vref clk_fs ibias", 1))
    with pytest.raises(model.ModelError, match="ports"):
        model.build(spec, model.ideal_blocks(spec), netlist, root=root)
