"""A SPICE netlist read by nets: subcircuits, their elements and the paths to a cell's instances.

Benches find a cell's devices here by the nets they sit on, never by name: an extracted cell
keeps the schematic's ports and inner nets, while its devices are renumbered, split into one
device a finger, and may have drain and source exchanged.
"""

import re
from dataclasses import dataclass, field

MOS = re.compile(r"(?i)^sg13_(lv|hv)_([np])mos$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TWO_NODES = "rcldvib"


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: str = ""

    @property
    def is_mos(self):
        return bool(MOS.match(self.model))

    @property
    def polarity(self):
        match = MOS.match(self.model)
        return match[2].lower() if match else ""

    def size(self, name):
        return number(self.params.get(name, "0"))


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list


def number(text):
    """A SPICE number with its scale suffix (3u, 1.02p, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped, in lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()[:60]!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in out]


def element(line):
    """The Element of an instance or two-terminal line; None for lines of other kinds."""
    tokens = line.split()
    kind = tokens[0][0]
    if kind == "x":
        plain = [t for t in tokens[1:] if "=" not in t]
        if len(plain) < 2:
            raise NetlistError(f"instance without nodes and subcircuit: {line[:80]!r}")
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                params[key] = value
        return Element(tokens[0], plain[:-1], plain[-1], params)
    if kind in TWO_NODES:
        if len(tokens) < 3:
            raise NetlistError(f"element with too few nodes: {line[:80]!r}")
        return Element(tokens[0], tokens[1:3], value=" ".join(tokens[3:]))
    return None


def parse(text):
    """({name: Subckt}, [top-level elements]) of a netlist's text."""
    cells, top, inside = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            if inside:
                raise NetlistError(f".subckt {inside.name} has no .ends before {line[:60]!r}")
            tokens = line.split()
            if len(tokens) < 3:
                raise NetlistError(f".subckt without a name or ports: {line[:60]!r}")
            inside = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t], [])
        elif word == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            if inside.name in cells:
                raise NetlistError(f"two definitions of {inside.name}")
            cells[inside.name] = inside
            inside = None
        elif word.startswith("."):
            continue
        else:
            found = element(line)
            if found:
                (inside.elements if inside else top).append(found)
    if inside:
        raise NetlistError(f".subckt {inside.name} has no .ends")
    return cells, top


def read(path):
    try:
        with open(path) as stream:
            return parse(stream.read())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None


def instance_paths(cells, top, cell):
    """Dot-separated instance paths, from the top level, of every instance of cell."""
    found = []

    def walk(elements, prefix, depth):
        if depth > 20:
            raise NetlistError("instances nested more than 20 deep")
        for item in elements:
            if not item.name.startswith("x") or item.model not in cells:
                continue
            path = f"{prefix}{item.name}"
            if len(item.nodes) != len(cells[item.model].ports):
                raise NetlistError(f"{path}: {len(item.nodes)} nodes for the {len(cells[item.model].ports)} "
                                   f"ports of {item.model}")
            if item.model == cell:
                found.append(path)
            else:
                walk(cells[item.model].elements, path + ".", depth + 1)

    walk(top, "", 0)
    return found


def channel(device):
    """(drain, source) of a MOS element as written."""
    if len(device.nodes) != 4:
        raise NetlistError(f"{device.name}: a MOS needs four nodes, has {len(device.nodes)}")
    return device.nodes[0], device.nodes[2]


def supply_devices(cell, supply, other=None):
    """The MOS devices of cell with drain or source on supply (and, if other is given, the far
    end of the channel on one of those nets), in either order. A device with both ends on
    supply (a dummy) carries no current and is left out."""
    supply = supply.lower()
    picked = []
    for device in cell.elements:
        if not device.is_mos:
            continue
        drain, source = channel(device)
        if (drain == supply) == (source == supply):
            continue
        far = source if drain == supply else drain
        if other is not None and far not in other:
            continue
        picked.append(device)
    return picked


def channel_current(path, device):
    """ngspice's name for the channel current of a kit MOS at path (its wrapper's PSP device).
    PSP reports it, and its terminal currents, with drain and source ordered by the bias, never
    as written: a device with one end on the highest supply draws exactly this from it."""
    return f"@n.{path}.{device.name}.n{device.model}[ids]"
