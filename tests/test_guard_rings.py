"""Guard-ring straps of the drawn sections, counted in the built .mag files."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from planting import apply_fault

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("section1", "biquad_lowq", "biquad_highq")

# sky130A .mag files are written at magscale 1 2, 5 nm a unit
UNITS_PER_UM = 200.0
RING_WIDTH = 1.0
MAX_GAP_UM = 5.0
RING_LAYERS = ("psubdiff", "psubdiffcont")
CONTACT_LAYER = "viali"


class RingError(Exception):
    pass


def read_mag(text):
    """Paint of a .mag file by layer, as rectangles in um."""
    layers, layer = {}, None
    for line in text.splitlines():
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(word) / UNITS_PER_UM for word in line.split()[1:5])
            layers.setdefault(layer, []).append((x1, y1, x2, y2))
    return layers


def touching(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def rings(layers):
    """Bounding boxes of the p-tap rings: connected pieces of diffusion and contact paint."""
    pieces = [rect for layer in RING_LAYERS for rect in layers.get(layer, [])]
    groups = []
    for rect in pieces:
        joined = [group for group in groups if any(touching(rect, other) for other in group)]
        merged = [rect] + [member for group in joined for member in group]
        groups = [group for group in groups if group not in joined] + [merged]
    boxes = []
    for group in groups:
        box = (min(r[0] for r in group), min(r[1] for r in group), max(r[2] for r in group), max(r[3] for r in group))
        area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in group)
        perimeter = 2 * (box[2] - box[0] + box[3] - box[1] - 2 * RING_WIDTH)
        if abs(area - perimeter * RING_WIDTH) > 0.05 * area:
            raise RingError(f"p-tap at {box} is not a {RING_WIDTH} um ring")
        boxes.append(box)
    return boxes


def along(box, x, y):
    """Position of a point on the ring's centre line, counted anticlockwise from its south-west corner."""
    xa, ya = box[0] + RING_WIDTH / 2, box[1] + RING_WIDTH / 2
    xb, yb = box[2] - RING_WIDTH / 2, box[3] - RING_WIDTH / 2
    width, height = xb - xa, yb - ya
    near = RING_WIDTH / 2
    if abs(y - ya) <= near:
        return x - xa
    if abs(x - xb) <= near:
        return width + y - ya
    if abs(y - yb) <= near:
        return width + height + xb - x
    if abs(x - xa) <= near:
        return 2 * width + height + yb - y
    return None


def ring_gaps(layers):
    """Contact count, centre-line length and longest stretch without a contact, ring by ring."""
    # Magic keeps no metal1 paint under a contact, so the contact's m1 is
    # metal1 paint that touches it, or a via1 stacked on it.
    metal = layers.get("metal1", []) + layers.get("via1", [])
    contacts = [((r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for r in layers.get(CONTACT_LAYER, [])
                if any(touching(r, m) for m in metal)]
    result = []
    for box in rings(layers):
        length = 2 * (box[2] - box[0] + box[3] - box[1] - 2 * RING_WIDTH)
        places = []
        for x, y in contacts:
            if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                place = along(box, x, y)
                if place is not None:
                    places.append(place)
        places.sort()
        if not places:
            result.append((0, length, length))
            continue
        gaps = [b - a for a, b in zip(places, places[1:])] + [length - places[-1] + places[0]]
        result.append((len(places), length, max(gaps)))
    return result


def check_rings(text, label):
    """Two rings, each with an mcon under m1 at least every MAX_GAP_UM of its length."""
    found = ring_gaps(read_mag(text))
    if len(found) != 2:
        raise RingError(f"{label}: {len(found)} guard rings, expected 2")
    for count, length, gap in found:
        if gap > MAX_GAP_UM:
            raise RingError(f"{label}: {count} contacts on a {length:.1f} um ring, {gap:.1f} um without one")
    return found


@pytest.mark.parametrize("cell", SECTIONS)
def test_built_rings_are_strapped(cell):
    path = ROOT / "build" / "layout" / f"{cell}.mag"
    assert path.is_file(), f"{path} is missing (make layout)"
    for count, length, gap in check_rings(path.read_text(), cell):
        assert count >= length / MAX_GAP_UM


def ring_mag(rings, metal=True):
    """A .mag text of 10 x 20 um rings at the given x offsets, each with mcon at the given centre-line points."""
    def rect(x1, y1, x2, y2):
        return "rect " + " ".join(str(round(v * UNITS_PER_UM)) for v in (x1, y1, x2, y2))

    lines = ["magic", "tech sky130A", "magscale 1 2", "<< psubdiff >>"]
    for offset in rings:
        for x1, y1, x2, y2 in ((0, 0, 10, 1), (0, 19, 10, 20), (0, 1, 1, 19), (9, 1, 10, 19)):
            lines.append(rect(x1 + offset, y1, x2 + offset, y2))
    lines.append("<< viali >>")
    for offset, contacts in rings.items():
        for x, y in contacts:
            lines.append(rect(x + offset - 0.085, y - 0.085, x + offset + 0.085, y + 0.085))
    if metal:
        lines.append("<< metal1 >>")
        for offset, contacts in rings.items():
            for x, y in contacts:
                lines.append(rect(x + offset + 0.085, y - 0.2, x + offset + 0.3, y + 0.2))
    return "\n".join(lines + ["<< end >>"]) + "\n"


# 9 + 19 + 9 + 19 um of centre line, contacts 3 um apart on the south and east sides only
SOUTH_EAST = [(0.5 + 3 * i, 0.5) for i in range(4)] + [(9.5, 0.5 + 3 * i) for i in range(1, 7)]
ALL_ROUND = SOUTH_EAST + [(9.5 - 3 * i, 19.5) for i in range(4)] + [(0.5, 19.5 - 3 * i) for i in range(1, 7)]


def test_known_rings():
    found = ring_gaps(read_mag(ring_mag({0: SOUTH_EAST, 20: ALL_ROUND})))
    assert sorted(found) == [(10, 56, pytest.approx(56 - 27)), (20, 56, pytest.approx(3))]
    assert ring_gaps(read_mag(ring_mag({0: SOUTH_EAST}, metal=False))) == [(0, 56, 56)]
    assert len(check_rings(ring_mag({0: ALL_ROUND, 20: ALL_ROUND}), "known")) == 2


@pytest.mark.parametrize("rings, message", [
    ({0: ALL_ROUND, 20: [(4.5, 0.5)]}, "1 contacts on a 56.0 um ring"),
    ({0: ALL_ROUND, 20: SOUTH_EAST}, "29.0 um without one"),
    ({0: ALL_ROUND}, "1 guard rings"),
])
def test_sparse_or_missing_rings_fail(rings, message):
    with pytest.raises(RingError, match=message):
        check_rings(ring_mag(rings), "known")


def test_planted_single_tie_fails(tmp_path):
    folder = tmp_path / "tree"
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "cells").mkdir()
    shutil.copy2(ROOT / "cells" / "capacitors.spice", folder / "cells")
    apply_fault(folder, "guard_ring_single_tie")
    out = folder / "build" / "layout"
    environment = dict(os.environ, LAYOUT_OUT=str(out))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    for script in ("tgate", "ota", "section1"):
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/run.tcl"],
                                cwd=folder, env=dict(environment, LAYOUT_SCRIPT=f"layout/{script}.tcl"),
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stderr[-2000:]
    with pytest.raises(RingError, match="contacts on a"):
        check_rings((out / "section1.mag").read_text(), "section1")
