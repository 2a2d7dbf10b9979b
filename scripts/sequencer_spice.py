#!/usr/bin/env python3
"""Write a routed sequencer as one flat transistor-level SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# subcircuit ports in order, and the RTL that the flow reads
DESIGNS = {
    "sequencer": (["clk", "rst_n", "wake", "en", "hold", "ready", "vdd", "vss"],
                  ["rtl/sequencer.sv"]),
    "sequencer_eq": (["clk", "rst_n", "wake", "order", "en1", "en2", "hold", "ready",
                      "pin1", "dump1", "load1", "pin2", "dump2", "vdd", "vss"],
                     ["rtl/sequencer.sv", "rtl/sequencer_eq.sv"]),
}
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def fail(message):
    sys.exit(f"sequencer_spice: {message}")


def read_cells(path):
    """Return {cell: (pins, device lines)} from the kit's cell netlist."""
    cells = {}
    name = None
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, pins, body = words[1], words[2:], []
        elif words[0].lower() == ".ends" and name:
            cells[name] = (pins, body)
            name = None
        elif name:
            body.append(words)
    return cells


def with_junctions(parameters):
    """Add drain and source junctions from the width, as one 0.29 um diffusion strip on each side.

    The kit's cell netlist gives none, and ngspice would take them as zero. Sizes there are in
    scaled units (w=650000u is 0.65 um under the kit's scale of 1e-6), so the estimates are too."""
    names = {word.split("=", 1)[0].lower() for word in parameters}
    if names & {"ad", "as", "pd", "ps"}:
        return parameters
    width = next((word.split("=", 1)[1] for word in parameters if word.lower().startswith("w=")), None)
    if width is None:
        fail(f"device without a width: {' '.join(parameters)}")
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", width)
    if not match:
        fail(f"unreadable width {width}")
    microns = float(match.group(1)) * (1e-6 if match.group(2) else 1)
    area, perimeter = 0.29 * microns, 2 * (microns + 0.29)
    return [*parameters, f"ad={area:.4g}", f"as={area:.4g}", f"pd={perimeter:.4g}", f"ps={perimeter:.4g}"]


def net_name(verilog_net):
    """Turn a Verilog net (escaped or bit-selected) into a SPICE node name."""
    net = verilog_net.strip().lstrip("\\").strip()
    if re.fullmatch(r"\d*'[hbd][0-9a-fA-FxXzZ]+", net):
        fail(f"constant {net} on a cell pin; run hilomap so a tie cell drives it")
    return net.replace("[", "_").replace("]", "").replace("$", "_")


def read_gate_netlist(path, design, ports):
    """Return the instances [(cell, instance, {pin: net})] and the assign aliases."""
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    body = re.search(rf"\bmodule\s+{design}\s*\((.*?)\);(.*)\bendmodule", text, re.S)
    if not body:
        fail(f"no module {design} in {path}")
    signals = [port for port in ports if port not in SUPPLIES.values()]
    found = {net_name(port) for port in body.group(1).split(",") if port.strip()}
    if found != set(signals):
        fail(f"module {design} in {path} has the ports {', '.join(sorted(found))}, not {', '.join(signals)}")
    instances, aliases = [], []
    for statement in body.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        assign = re.fullmatch(r"assign (\S+(?: \])?) = (\S+(?: \])?)", statement)
        if assign:
            aliases.append((assign.group(1), assign.group(2)))
            continue
        instance = re.fullmatch(r"(sky130_fd_sc_hd__\w+) (\S+) \((.*)\)", statement)
        if not instance:
            fail(f"cannot parse '{statement}'")
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", instance.group(3)))
        label = "c" + re.sub(r"\W", "_", instance.group(2)).strip("_")
        instances.append((instance.group(1), label, pins))
    return instances, aliases


def read_net_capacitance(path):
    """Return {net: total capacitance in F} from the SPEF's *D_NET lines, mapped names included."""
    text = path.read_text()
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|UF)\s*$", text, re.M)
    if not units:
        fail(f"no *C_UNIT in {path}")
    scale = float(units.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}[units.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS", 1)[0], re.M))

    totals = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        words = line.split()
        if len(words) != 3:
            fail(f"cannot parse '{line}' in {path}")
        net = names.get(words[1], words[1]).replace("\\", "")
        try:
            totals[net_name(net)] = float(words[2]) * scale
        except ValueError:
            fail(f"cannot parse '{line}' in {path}")
    if not totals:
        fail(f"no *D_NET in {path}")
    return totals


def resolve_aliases(aliases, ports):
    """Map every aliased net onto one name, preferring a port."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(net_name(left)), find(net_name(right))
        if a in ports and b in ports and a != b:
            fail(f"ports {a} and {b} are shorted by an assign")
        if a in ports:
            a, b = b, a
        parent[a] = b
    return find


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default="sequencer", choices=DESIGNS,
                        help="read build/DESIGN/DESIGN.v and .spef, write build/DESIGN/DESIGN.spice")
    design = parser.parse_args().design
    ports, sources = DESIGNS[design]
    views = ROOT / "build" / design
    gate_netlist, parasitics, output = (views / f"{design}.{kind}" for kind in ("v", "spef", "spice"))

    for path in (gate_netlist, parasitics):
        if not path.exists():
            fail(f"{path} is missing; run make {design} first")
    cells = read_cells(CELL_SPICE)
    instances, aliases = read_gate_netlist(gate_netlist, design, ports)
    find = resolve_aliases(aliases, ports)
    wires = {}
    for net, capacitance in read_net_capacitance(parasitics).items():
        wires[find(net)] = wires.get(find(net), 0.0) + capacitance

    lines = [
        f"* Generated by scripts/sequencer_spice.py from {' and '.join(sources)} through the OpenROAD flow",
        f"* (routed netlist build/{design}/{design}.v, parasitics build/{design}/{design}.spef,",
        "* cells from sky130_fd_sc_hd). Do not edit.",
        "",
        f".subckt {design} " + " ".join(ports),
    ]
    pins_on = {}
    for cell, instance, connections in instances:
        if cell not in cells:
            fail(f"unknown cell {cell} (instance {instance})")
        pins, devices = cells[cell]
        nodes = {}
        for pin in pins:
            if pin in SUPPLIES:
                nodes[pin] = SUPPLIES[pin]
            elif pin in connections:
                nodes[pin] = find(net_name(connections[pin])) if connections[pin].strip() else None
            else:
                nodes[pin] = None
            if nodes[pin] is None:
                nodes[pin] = f"{instance}_{pin}"
        extra = set(connections) - set(pins)
        if extra:
            fail(f"instance {instance} connects pins {sorted(extra)} that {cell} does not have")

        for net in connections.values():
            if net.strip():
                pins_on[find(net_name(net))] = pins_on.get(find(net_name(net)), 0) + 1

        lines.append(f"* {instance} {cell}")
        for words in devices:
            parameters = [i for i, word in enumerate(words) if "=" in word]
            if words[0][0].upper() != "X" or not parameters:
                fail(f"{cell}: cannot inline device line '{' '.join(words)}'")
            model = parameters[0] - 1
            terminals = [nodes.get(word, f"{instance}_{word}") for word in words[1:model]]
            lines.append(" ".join([f"X{instance}_{words[0][1:]}", *terminals, words[model], *with_junctions(words[model + 1:])]))

    # Each net's total capacitance from the SPEF, coupling included, goes to vss. A net on a
    # single pin, such as an unused half-adder sum, has no wire and no entry in the SPEF.
    unrouted = sorted(net for net, count in pins_on.items() if count > 1 and net not in wires)
    if unrouted:
        fail(f"nets without parasitics in {parasitics.name}: {', '.join(unrouted)}")
    stray = sorted(set(wires) - set(pins_on))
    if stray:
        fail(f"{parasitics.name} holds nets that no cell connects: {', '.join(stray)}")
    lines.append("* wire")
    for net in sorted(wires):
        lines.append(f"Cwire_{net} {net} vss {wires[net] * 1e15:.4g}f")
    lines += [f".ends {design}", ""]

    output.write_text("\n".join(lines))
    print(f"wrote {output.relative_to(ROOT)}: {len(instances)} cells")


if __name__ == "__main__":
    main()
