"""A schematic cell rewritten in the shape of Magic's extracted netlist, to try benches on.

Usage: python3 scripts/magic_shape.py [--cut-wide] [--pre-layout] SCHEMATIC CELL OUT

The cell keeps its ports and inner nets. Its devices are renumbered X0, X1, ... in a shuffled
order, every finger becomes a device of its own, every second device has drain and source
exchanged, and dummies are
added on vss, vdd and the first port that is a PMOS bulk other than vdd. Junction areas and
perimeters are written out, split from the kit's own values for the whole device, so the
junctions stay as the schematic has them. The wire loads (cparasitic) become plain C elements
of the same value. With --cut-wide, a single device wider than 10 um is drawn as fingers of at
most 3 um too, which the models see as narrower devices. Magic writes pre_layout=0, which takes
the kit's allowance for wiring off each gate's overlap capacitance (about 12 % of a 4/0.3 um
PMOS's gate capacitance); --pre-layout keeps it, so that the cell simulates as its schematic.
"""

import math
import random
import sys

import netlist
from netlist import NetlistError

SPLIT_ABOVE = 10e-6
FINGER = 3e-6
Z1, Z2, WMIN = 0.34e-6, 0.38e-6, 0.15e-6
SEED = 1


def kit_junctions(w, ng):
    """(as, ad, ps, pd) of a whole sg13_lv device as the kit's wrapper computes them (as = 0)."""
    wf = max(w / ng, WMIN)
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perimeter = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    return (wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2), wf * Z2 / 2 * ng,
            2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2), (wf + Z2) * ng)


def si(value, unit=""):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m")):
        if abs(value) < scale * 999.5:
            return f"{value / scale:.6g}{suffix}{unit}"
    return f"{value:.6g}{unit}"


def fingers(device, cut_wide=False):
    w, ng = device.size("w"), int(round(device.size("ng") or 1))
    if w <= 0 or device.size("l") <= 0:
        raise NetlistError(f"{device.name}: no w or l")
    if cut_wide and ng == 1 and w > SPLIT_ABOVE:
        ng = math.ceil(w / FINGER - 1e-9)
    return ng


def reshape(cell, cut_wide=False, pre_layout=0):
    """The lines of cell (a netlist.Subckt) in Magic's shape."""
    devices, others, caps = [], [], []
    for item in cell.elements:
        if item.is_mos:
            ng = fingers(item, cut_wide)
            w, l = item.size("w"), item.size("l")
            source_area, drain_area, source_perim, drain_perim = kit_junctions(w, int(round(item.size("ng") or 1)))
            for _ in range(ng):
                devices.append((*item.nodes, item.model, w / ng, l, drain_area / ng, drain_perim / ng,
                                source_area / ng, source_perim / ng))
        elif item.model == "cparasitic":
            caps.append((*item.nodes, netlist.number(item.params["c"])))
        elif item.name.startswith("x"):
            others.append((*item.nodes, item.model, " ".join(f"{k}={v}" for k, v in item.params.items())))
        else:
            raise NetlistError(f"{item.name}: no Magic shape for this element")

    # dummies: on vss, on vdd and on the first port that is a PMOS well other than vdd
    wells = [d[3] for d in devices if d[4].endswith("pmos") and d[3] != "vdd" and d[3] in cell.ports]
    area, _, perimeter, _ = kit_junctions(1e-6, 1)
    for net, model in [("vss", "sg13_lv_nmos"), ("vdd", "sg13_lv_pmos")] + [(net, "sg13_lv_pmos") for net in wells[:1]]:
        devices.append((net, net, net, net, model, 1e-6, 0.5e-6, area, perimeter, area, perimeter))

    rows = [("m", d) for d in devices] + [("x", x) for x in others]
    random.Random(SEED).shuffle(rows)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    mos_count = 0
    for k, (kind, row) in enumerate(rows):
        if kind == "x":
            lines.append(f"X{k} {' '.join(row[:-2])} {row[-2]} {row[-1]}")
            continue
        d, g, s, b, model, w, l, ad, pd, as_, ps = row
        if mos_count % 2:
            d, s, ad, pd, as_, ps = s, d, as_, ps, ad, pd
        mos_count += 1
        lines.append(f"X{k} {d} {g} {s} {b} {model} ad={si(ad)} pd={si(pd)} as={si(as_)} ps={si(ps)} "
                     f"w={si(w)} l={si(l)} pre_layout={pre_layout}")
    for k, (a, b, c) in enumerate(caps):
        lines.append(f"C{k} {a} {b} {si(c)}")
    lines.append(f".ends {cell.name}")
    return lines


def main(argv):
    flags = ("--cut-wide", "--pre-layout")
    cut_wide, pre_layout = (flag in argv for flag in flags)
    args = [a for a in argv[1:] if a not in flags]
    if len(args) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    schematic, name, out = args
    try:
        cells, _ = netlist.read(schematic)
        if name.lower() not in cells:
            raise NetlistError(f"no .subckt {name} in {schematic}")
        lines = reshape(cells[name.lower()], cut_wide, int(pre_layout))
    except NetlistError as error:
        print(f"magic_shape: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as stream:
        stream.write(f"* {name} in the shape of a Magic extraction\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
