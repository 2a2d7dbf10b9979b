"""Merge the parallel MOS fingers of a flat Magic extraction into one multi-finger device each.

Magic extracts every finger as a device of its own, which multiplies ngspice's device count by the
finger count. Fingers that share gate, body, model, length and finger width, and join the same two
diffusion nets, are written as one device with nf fingers, the total width, and each net's diffusion
area and perimeter summed, as the schematics write them. Every other line (resistors, capacitors,
wiring capacitance) passes through unchanged.

    python3 scripts/merge_fingers.py build/extracted/bias.spice build/merged/bias.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def number(text):
    """A SPICE number with its scale suffix (1.02172k is 1021.72)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value, suffix = match.groups()
    return float(value) * SCALE.get((suffix or "").lower(), 1.0)


def parse_device(line):
    tokens = line.split()
    model_index = next((i for i, token in enumerate(tokens) if MOS.fullmatch(token)), None)
    if model_index != 5:
        return None
    params = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        params[key.lower()] = value
    extra = set(params) - set(SIZES)
    if extra or any(key not in params for key in ("w", "l")):
        raise ValueError(f"unexpected MOS parameters in: {line}")
    values = {key: number(params.get(key, "0")) for key in SIZES}
    drain, gate, source, body = tokens[1:5]
    return tokens[0], drain, gate, source, body, tokens[5], values


def merge(lines):
    """Merged netlist lines, and the MOS device counts before and after."""
    groups = OrderedDict()
    out = []
    before = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, body, model, values = device
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, round(values["w"], 4), round(values["l"], 4))
        if key not in groups:
            groups[key] = {"name": name, "nets": OrderedDict(((drain, [0.0, 0.0]), (source, [0.0, 0.0]))),
                           "count": 0, "line": len(out)}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        group["nets"][drain][0] += values["ad"]
        group["nets"][drain][1] += values["pd"]
        group["nets"][source][0] += values["as"]
        group["nets"][source][1] += values["ps"]
    for (model, gate, body, ends, width, length), group in groups.items():
        nets = list(group["nets"])
        drain, source = (nets[0], nets[1]) if len(nets) == 2 else (nets[0], nets[0])
        if drain == source:
            area, perimeter = group["nets"][drain]
            drain_sizes = source_sizes = (area / 2, perimeter / 2)
        else:
            drain_sizes, source_sizes = group["nets"][drain], group["nets"][source]
        count = group["count"]
        out[group["line"]] = (
            f"{group['name']} {drain} {gate} {source} {body} {model} w={width * count:.6g} l={length:.6g} "
            f"nf={count} ad={drain_sizes[0]:.6g} pd={drain_sizes[1]:.6g} "
            f"as={source_sizes[0]:.6g} ps={source_sizes[1]:.6g}")
    return out, before, len(groups)


def main(source, target):
    text = Path(source).read_text()
    if ".subckt" not in text or ".ends" not in text:
        sys.exit(f"merge_fingers: {source} holds no whole subcircuit")
    lines = text.replace("\n+", " ").splitlines()
    merged, before, after = merge(lines)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    header = f"* merged from {source} by scripts/merge_fingers.py: {before} MOS fingers as {after} devices"
    Path(target).write_text("\n".join([header] + merged) + "\n")
    print(f"{target}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
