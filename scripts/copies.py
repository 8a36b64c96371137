"""Bench copies of a cell's devices, read through the nets of the circuit around them.

An extracted cell keeps its nets' names but renumbers its devices, so a bench never probes a
device inside a transconductor. It copies the device from cells/transconductor.spice instead:
each terminal of the copy follows the net that the device sits on, through a unity voltage-
controlled source, and the copy's operating point is read from its own instance.
"""

import os
import re

import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "transconductor.spice")


class CopyError(Exception):
    pass


def devices(path=CELL):
    """{name: (model, d, g, s, b, size text)} of the MOS devices of a cell's schematic."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise CopyError(f"cannot read {path}: {error}") from None
    found = {}
    for name, d, g, s, b, model, size in re.findall(
            r"(?m)^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", text):
        found[name.lower()] = (model, d.lower(), g.lower(), s.lower(), b.lower(), size.strip())
    if not found:
        raise CopyError(f"{path} holds no sg13_lv device")
    return found


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise CopyError(f"no .subckt {name}")
    return [port.lower() for port in match.group(1).split()]


def instances(text, parent, cell):
    """{instance: [nets]} of the instances of cell inside .subckt parent."""
    body = re.search(rf"(?ims)^\.subckt\s+{parent}\b.*?^\.ends", text)
    if not body:
        raise CopyError(f"no .subckt {parent}")
    found = {}
    for line in body.group(0).splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0][0] in "xX" and tokens[-1].lower() == cell.lower():
            found[tokens[0].lower()] = [net.lower() for net in tokens[1:-1]]
    return found


class Level:
    """One instance on the way down: its name, its subcircuit's ports and its nets in the parent."""

    def __init__(self, name, ports, nets):
        if len(ports) != len(nets):
            raise CopyError(f"{name}: {len(nets)} nets for {len(ports)} ports")
        self.name = name.lower()
        self.ports = dict(zip(ports, nets))


def resolve(net, levels, ground=("0", "gnd")):
    """The simulator's name of net, seen inside the innermost of levels (outermost first)."""
    net = net.lower()
    for depth in range(len(levels) - 1, -1, -1):
        level = levels[depth]
        if net not in level.ports:
            return ".".join([lv.name for lv in levels[:depth + 1]] + [net])
        net = level.ports[net]
    return "0" if net in ground else net


def copy_lines(tag, device, cell, levels):
    """The copy xcp_TAG of a cell device: four followers and the device. Returns the lines."""
    if device not in cell:
        raise CopyError(f"no device {device} in the cell")
    model, *terminals, size = cell[device]
    lines, nodes = [], []
    for role, net in zip("dgsb", terminals):
        node = f"cp_{tag}_{role}"
        lines.append(f"ecp_{tag}_{role} {node} 0 {resolve(net, levels)} 0 1")
        nodes.append(node)
    lines.append(f"xcp_{tag} {' '.join(nodes)} {model} {size}")
    return lines


def quantity(tag, model, what):
    """The operating-point quantity of copy xcp_TAG (vds, vgs, vth, vdss, ids, ...)."""
    return f"@n.xcp_{tag}.n{model}[{what}]"


def require_nets(netlist_path, cell, names, subckt="transconductor"):
    """Every net that the copies of names follow must be a net of subckt as simulated: in an
    extraction, a net left without its label would be a new, floating node of the copy's
    follower, read silently as 0 V."""
    try:
        simulated = netlist.read(netlist_path)[0].get(subckt)
    except netlist.NetlistError as error:
        raise CopyError(f"{netlist_path}: {error}") from None
    if simulated is None:
        raise CopyError(f"{netlist_path} holds no subcircuit {subckt}")
    nets = set(simulated.ports)
    for item in simulated.elements:
        nets.update(item.nodes)
    missing = sorted({net for name in names for net in cell[name][1:5] if net not in nets})
    if missing:
        raise CopyError(f"nets {', '.join(missing)} of the schematic's {subckt} are not in {netlist_path}")
