"""Merges the parallel fingers of a Magic extraction into multi-finger devices for simulation.

Magic extracts every finger of a drawn transistor as a device of its own, which makes a section about
twice as slow to simulate as its schematic. Fingers that share gate, bulk, model and size and join the
same two diffusion nets become one device with their total width, nf equal to their count, and their
summed junction areas and perimeters, which is how the schematic writes them. The kit's mismatch model
then sees the device's whole area, as it does in the schematic.
"""

import argparse
import re
import sys
from pathlib import Path

from belowband import model

DIFFUSION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def split_parameters(tokens):
    """Nodes (the model or value last) and lower-case parameters of an element line."""
    if all("=" in token for token in tokens[1:]):
        raise NetlistError(f"element without nodes: {' '.join(tokens)}")
    nodes, last, params = model.split_instance(tokens)
    return nodes + [last], {key.lower(): value for key, value in params.items()}


def number(text):
    """A SPICE number, with its scale suffix (Magic writes large junction areas as 1.04k).

    Unlike model.number it takes no unit name after the scale, which Magic never writes.
    """
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * model.SCALES.get(match.group(2), 1.0)


def safe(node):
    """Magic's names of unlabelled nets hold '/' and '#', which a deck can't take."""
    return re.sub(r"[/#]", "_", node).rstrip("_")


def merge(text, name=None):
    """The merged netlist; with a name, the subcircuit takes it."""
    lines = text.replace("\n+", " ").splitlines()
    out, groups, order = [], {}, []
    inside = False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            inside = True
            if name:
                tokens[1] = name
            out.append(" ".join(safe(token) for token in tokens))
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            for index, key in enumerate(order, 1):
                out.append(device_line(index, key, groups[key]))
            groups, order = {}, []
            inside = False
            out.append(line)
            continue
        if head.startswith("x") and "fet" in line:
            nodes, params = split_parameters(tokens)
            if len(nodes) != 5 or any(key not in params for key in ("w", "l") + DIFFUSION):
                raise NetlistError(f"transistor line not understood: {line}")
            if "m" in params or "nf" in params:
                raise NetlistError(f"transistor already multiplied: {line}")
            drain, gate, source, bulk, model = nodes
            low, high = sorted((drain, source))
            key = (model, gate, bulk, low, high, params["w"], params["l"])
            if key not in groups:
                groups[key] = {area: 0.0 for area in DIFFUSION} | {"count": 0}
                order.append(key)
            group = groups[key]
            group["count"] += 1
            # junctions follow their terminal: the merged drain is the lower-named net
            sides = DIFFUSION if drain == low else ("as", "ad", "ps", "pd")
            for area, side in zip(DIFFUSION, sides):
                group[area] += number(params[side])
            continue
        if head[0] in "xcr":
            nodes, params = split_parameters(tokens)
            out.append(" ".join([tokens[0]] + [safe(node) for node in nodes[:-1]] + nodes[-1:]
                                + [f"{key}={value}" for key, value in params.items()]))
            continue
        out.append(line)
    if inside:
        raise NetlistError("no .ends")
    return "\n".join(out) + "\n"


def device_line(index, key, group):
    model, gate, bulk, low, high, width, length = key
    count = group["count"]
    width = number(width) * count
    return (f"XM{index} {safe(low)} {safe(gate)} {safe(high)} {safe(bulk)} {model} w={width:g} l={length} nf={count} "
            + " ".join(f"{area}={group[area]:.6g}" for area in DIFFUSION))


def count_transistors(text):
    return sum(1 for line in text.splitlines() if line[:1] in "xX" and "fet" in line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belowband.fingers", description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--name", help="name of the merged subcircuit")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        merged = merge(text, args.name)
    except (OSError, NetlistError) as error:
        print(f"belowband.fingers: {error}", file=sys.stderr)
        return 1
    before, after = count_transistors(text), count_transistors(merged)
    if before == 0:
        print(f"belowband.fingers: {args.netlist} holds no transistor", file=sys.stderr)
        return 1
    header = f"* Generated by belowband.fingers from {args.netlist}; do not edit.\n"
    Path(args.out).write_text(header + merged)
    print(f"{args.netlist}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
