#!/usr/bin/env python3
"""Layout of cells/transconductor.spice from the kit's PCells (library SG13_dev).

    python3 layout/transconductor.py [OUT.gds]      default build/layout/transconductor.gds

Fingers reach Metal2 tracks in the channel below their band (source, drain, ties) and in the
one above it (gate); a net on more than one channel, a MIM or the vss plane gets a Metal3 spine."""

import os
import statistics
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
import rules  # noqa: E402

CELL = "transconductor"
PORTS = "inp inn outp outn cmo cmi vc1 vc2 vcm vx vbn vbp vdd vss".split()

# name, type, w and l (um), the schematic's ng, then drain gate source bulk
DEVICES = """
M1a   pmos  5.4   0.5  2  x1    inp   vc1   vc2
M2a   pmos  5.4   0.5  2  x1    inn   vc2   vc2
M1b   pmos  5.4   0.5  2  x2    inn   vc1   vc2
M2b   pmos  5.4   0.5  2  x2    inp   vc2   vc2
R1    pmos  1.46  0.5  2  y     inp   vc1   vc2
R2    pmos  1.46  0.5  2  y     inn   vc2   vc2
R3    pmos  1.46  0.5  2  y     inn   vc1   vc2
R4    pmos  1.46  0.5  2  y     inp   vc2   vc2
Ya    pmos  5.4   0.3  2  d     g1    y     y
Yb    pmos  5.4   0.3  2  d     g2    y     y
D     nmos  5     1    1  d     d     vss   vss
DO    nmos  2     1    1  d     vbn   vss   vss
Sa    nmos  4.5   1    1  x1    d     vss   vss
Sb    nmos  4.5   1    1  x2    d     vss   vss
Oa1   nmos  3     1    1  so3   d     vss   vss
Oa2   nmos  16    0.5  2  outp  d     so3   vss
Ob1   nmos  3     1    1  so4   d     vss   vss
Ob2   nmos  16    0.5  2  outn  d     so4   vss
MLa   nmos  2     2    1  x1    cml   vss   vss
MLb   nmos  2     2    1  x2    cml   vss   vss
MCa   pmos  8     0.3  2  outp  g1    x1    x1
MCb   pmos  8     0.3  2  outn  g2    x2    x2
MSa1  nmos  3     1    1  ss1   d     vss   vss
MSa2  nmos  12    1    2  outp  cmi   ss1   vss
MSb1  nmos  3     1    1  ss2   d     vss   vss
MSb2  nmos  12    1    2  outn  cmi   ss2   vss
MA1a  nmos  8     2    2  a1a   x1    t1    vss
MA2a  nmos  8     2    2  a2a   vx    t1    vss
MTa   nmos  3     1    1  t1    vbn   vss   vss
PA1a  pmos  3     0.5  2  a1a   a1a   vdd   vdd
PA2a  pmos  3     0.5  2  a2a   a2a   vdd   vdd
PO1a  pmos  3     0.5  2  m1    a1a   vdd   vdd
PO2a  pmos  3     0.5  2  g1    a2a   vdd   vdd
NMa   nmos  3     0.5  2  m1    m1    vss   vss
NOa   nmos  3     0.5  2  g1    m1    vss   vss
MA1b  nmos  8     2    2  a1b   x2    t2    vss
MA2b  nmos  8     2    2  a2b   vx    t2    vss
MTb   nmos  3     1    1  t2    vbn   vss   vss
PA1b  pmos  3     0.5  2  a1b   a1b   vdd   vdd
PA2b  pmos  3     0.5  2  a2b   a2b   vdd   vdd
PO1b  pmos  3     0.5  2  m2    a1b   vdd   vdd
PO2b  pmos  3     0.5  2  g2    a2b   vdd   vdd
NMb   nmos  3     0.5  2  m2    m2    vss   vss
NOb   nmos  3     0.5  2  g2    m2    vss   vss
KTp   pmos  8     1    1  tp    vbp   vdd   vdd
KSp   pmos  6     0.5  2  vss   outp  tp    tp
KRp1  pmos  1     0.5  2  cmo   vcm   tp    tp
KRp2  pmos  5     0.5  2  cml   vcm   tp    tp
KTn   pmos  8     1    1  tn    vbp   vdd   vdd
KSn   pmos  6     0.5  2  vss   outn  tn    tn
KRn1  pmos  1     0.5  2  cmo   vcm   tn    tn
KRn2  pmos  5     0.5  2  cml   vcm   tn    tn
KI    nmos  0.67  1    1  cmo   vbn   vss   vss
KL    nmos  1     2    1  cml   cml   vss   vss
KX    nmos  1.5   1    1  cml   vbn   vss   vss
"""

# name, w and l (um), top plate, bottom plate
CAPS = """
CI    23     23     cmo   vss
CGp   16.25  16.25  outp  vss
CGn   16.25  16.25  outn  vss
CXa   9.6    9.6    inp   x1
CXb   9.6    9.6    inn   x2
CC1   7      7      g1    vss
CC2   7      7      g2    vss
"""

# placement plan: group -> type, well net, finger rows from the bottom up;
# d is a dummy (every terminal on the well net, or vss), T a tie (ntap to the well, ptap to vss).
# A two-row group is a cross-coupled quad: its upper row is its lower row reversed.
GROUPS = {
    "sinks_a": ("nmos", None, ["T Oa2 MSa2 MSa2 Oa2"]),
    "sinks_b": ("nmos", None, ["Ob2 MSb2 MSb2 Ob2 T"]),
    "mirror": ("nmos", None, ["T d MLa MSa1 Oa1 Sa D Sb Ob1 MSb1 MLb d T"]),
    "amp_a": ("nmos", None, ["T d MA1a MA2a MA2a MA1a d MTa NMa NOa NOa NMa T"]),
    "amp_b": ("nmos", None, ["T NMb NOb NOb NMb MTb d MA1b MA2b MA2b MA1b d T"]),
    "singles": ("nmos", None, ["KX KL T KI DO"]),
    "loads_a": ("pmos", "vdd", ["T d PA1a PA2a PO1a PO2a PO2a PO1a PA2a PA1a d"]),
    "loads_b": ("pmos", "vdd", ["d PA1b PA2b PO1b PO2b PO2b PO1b PA2b PA1b d T"]),
    "cell": ("pmos", "vc2", ["T d R3 R2 M1b M2b M2a M1a R1 R4 d T",
                             "T d R4 R1 M1a M2a M2b M1b R2 R3 d T"]),
    "cascode_a": ("pmos", "x1", ["T MCa MCa"]),
    "cascode_b": ("pmos", "x2", ["MCb MCb T"]),
    "replica": ("pmos", "y", ["T Ya Yb Yb Ya"]),
    "sense_p": ("pmos", "tp", ["T d KSp KRp2 KRp1 KRp1 KRp2 KSp d"]),
    "sense_n": ("pmos", "tn", ["d KSn KRn2 KRn1 KRn1 KRn2 KSn d T"]),
    "tails": ("pmos", "vdd", ["T KTp KTn T"]),
}

# devices whose fingers share one centroid
MATCHED = [
    ("M1a", "M1b"), ("M2a", "M2b"), ("R1", "R2", "R3", "R4"), ("Ya", "Yb"),
    ("MA1a", "MA2a"), ("MA1b", "MA2b"), ("NMa", "NOa"), ("NMb", "NOb"),
    ("PA1a", "PA2a", "PO1a", "PO2a"), ("PA1b", "PA2b", "PO1b", "PO2b"),
    ("KSp", "KRp1", "KRp2"), ("KSn", "KRn1", "KRn2"),
]

# bands from the bottom: (group, row) left to right, centred on the cell's axis
BANDS = [
    [("sinks_a", 0), ("mirror", 0), ("sinks_b", 0)],
    [("amp_a", 0), ("singles", 0), ("amp_b", 0)],
    [("loads_a", 0), ("cell", 0), ("loads_b", 0)],
    [("cascode_a", 0), ("cell", 1), ("cascode_b", 0)],
    [("sense_p", 0), ("replica", 0), ("tails", 0), ("sense_n", 0)],
]

# differential pairs, side a first: their tracks and spines mirror each other
PAIRS = [
    ("inp", "inn"), ("outp", "outn"), ("x1", "x2"), ("g1", "g2"), ("a1a", "a1b"),
    ("a2a", "a2b"), ("m1", "m2"), ("t1", "t2"), ("so3", "so4"), ("ss1", "ss2"), ("tp", "tn"),
]

# spines of the other nets, from the axis outwards (first on the axis, then left, right, ...);
# bias lines and rails get one each side, so that the pairs' tracks cross the same nets
CENTRE_SPINES = ["cmo", "cml", "d", "y"] + [net for net in ("vbn", "vc1", "vc2", "vdd", "vss") for side in "ab"]

# MIM rows from the top of the device area down
CAP_ROWS = [["CGp", "CI", "CGn"], ["CXa", "CXb"], ["CC1", "CC2"]]

# --- geometry (um) ---
GRID = 0.005
ACT_GAP = 0.4          # between fingers' diffusions
TIE_GAP = 0.6          # between a tie and a finger
TIE = 1.0              # ntap1 and ptap1 size (NBL.a wants a 1 um ntap)
WELL_MARGIN = 0.5      # NWell beyond diffusions
WELL_SPACE = 3.5       # wells of different nets (NW.b1 1.8, NBL.c 3.2 between their ntaps)
WELL_NPLUS = 1.5       # NWell to N+ and substrate ties (NW.d, NBL.e)
ITEM_GAP = 0.8         # between groups in a band
STRIP = 0.16           # Metal1 stub width
PAD_X, PAD_Y = 0.21, 0.29   # Metal1 under a Via1
VIA = 0.19
TRACK = 0.24           # Metal2 track and Metal3 spine width
PITCH = 0.5            # tracks
SPINE_PITCH = 1.0
TRACK_END = 0.15
TRACK_MIN = 0.7        # Mn.d minimum area
TRACK_CLEAR = 0.35
ROW_CLEAR = 0.35       # between a channel's nearest track and the diffusion
HEAD = 0.33            # gate contact centre above the diffusion
HEAD_TOP = 0.48
CAP_GAP = 2.0          # between MIMs of a row
CAP_ROW_GAP = 3.0      # between Metal5 plates of MIM rows
TAP_DROP = 1.3         # MIM tap via below its plate
HOLE = 1.0             # half size of the vss plane's hole around a tap's Metal5 pad
PLATE_GAP = 1.0        # vss plane to a signal MIM's own Metal5 plate (wide-line space 0.6)
PLATE = 0.6            # Metal5 beyond a MIM (MIM.c)
TM1_INSET = 0.54       # TopMetal1 plate inside the MIM
TM1_PAD = 0.82
M4_PAD = 0.2           # half size: the via stack's own Metal4 is under Mn.d's area

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "Metal2.label": (10, 25),
}


class Device:
    def __init__(self, line):
        name, kind, w, l, ng, drain, gate, source, bulk = line.split()
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = float(w), float(l), int(ng)
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk


class Finger:
    """One token of a row: a device's finger, a dummy or a tie, placed at x (left edge)."""

    def __init__(self, token, group, kind):
        self.token, self.group, self.kind = token, group, kind
        self.device = None
        self.w = self.l = None
        self.x = self.y = 0.0
        self.flipped = False

    @property
    def is_tie(self):
        return self.token == "T"

    @property
    def is_dummy(self):
        return self.token == "d"


def snap(value):
    return round(value / GRID) * GRID


def size(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise SystemExit(f"{CELL}: PCell {name} {params} drew nothing")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, flipped=False):
        trans = db.DTrans(db.DTrans.M90 if flipped else db.DTrans.R0, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return [box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.each())]

    def via1(self, x, y):
        self.box("Metal1", x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)
        self.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def via2(self, x, y):
        self.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(self, text, x, y):
        self.top.shapes(self.layers["Metal2.label"]).insert(db.DText(text, db.DTrans(x, y)))


class FingerShape:
    """Where a single-finger PCell has its diffusion, strips and gate (unflipped, origin 0)."""

    def __init__(self, drawing, cell):
        active = max(drawing.shapes(cell, "Activ"), key=lambda b: b.area())
        strips = sorted(drawing.shapes(cell, "Metal1"), key=lambda b: b.center().x)
        gate = max(drawing.shapes(cell, "GatPoly"), key=lambda b: b.area())
        self.width = active.width()
        self.left = strips[0].center().x
        self.right = strips[-1].center().x
        self.gate = gate.center().x
        self.gate_x0, self.gate_x1 = gate.left, gate.right


def read_devices():
    devices = {}
    for line in DEVICES.strip().splitlines():
        device = Device(line)
        devices[device.name] = device
    return devices


def build_rows(devices):
    """Fingers of every group row, with their sizes; checks the plan against the table."""
    rows = {}
    count = {name: 0 for name in devices}
    for group, (kind, well, patterns) in GROUPS.items():
        for index, pattern in enumerate(patterns):
            fingers = [Finger(token, group, kind) for token in pattern.split()]
            for finger in fingers:
                if finger.is_tie or finger.is_dummy:
                    continue
                device = devices[finger.token]
                if device.kind != kind:
                    raise SystemExit(f"{CELL}: {device.name} is {device.kind}, group {group} is {kind}")
                bulk = well if kind == "pmos" else "vss"
                if device.bulk != bulk:
                    raise SystemExit(f"{CELL}: {device.name}'s bulk {device.bulk} is not {bulk}")
                finger.device = device
                count[device.name] += 1
            rows[group, index] = fingers
    for name, fingers in count.items():
        if fingers < devices[name].ng:
            raise SystemExit(f"{CELL}: {name} has {fingers} fingers in the plan, ng = {devices[name].ng}")

    for fingers in rows.values():
        for finger in fingers:
            if finger.device is not None:
                finger.w = snap(finger.device.w / count[finger.device.name])
                finger.l = finger.device.l
                if abs(finger.w * count[finger.device.name] - finger.device.w) > 1e-6:
                    raise SystemExit(f"{CELL}: {finger.device.name} does not split into "
                                     f"{count[finger.device.name]} fingers on the grid")
                if finger.w > 10 or (finger.w < 0.3 and round(finger.w / 0.01, 6) % 1):
                    raise SystemExit(f"{CELL}: {finger.device.name}'s fingers of {finger.w} um")
        for index, finger in enumerate(fingers):
            if finger.is_dummy:
                # a dummy copies its nearest real neighbour
                for step in range(1, len(fingers)):
                    for other in (index + step, index - step):
                        if 0 <= other < len(fingers) and fingers[other].device is not None:
                            finger.w, finger.l = fingers[other].w, fingers[other].l
                            break
                    if finger.w is not None:
                        break
    return rows


def finger_cell(drawing, finger):
    if finger.is_tie:
        name = "ntap1" if finger.kind == "pmos" else "ptap1"
        return drawing.pcell(name, w=size(TIE), l=size(TIE))
    return drawing.pcell(finger.kind, w=size(finger.w), l=size(finger.l), ng="1")


def row_width(fingers, shapes):
    x = 0.0
    for index, finger in enumerate(fingers):
        if index:
            x += TIE_GAP if finger.is_tie or fingers[index - 1].is_tie else ACT_GAP
        finger.x = x
        x += TIE if finger.is_tie else shapes[finger].width
    return x


def item_gap(left, right):
    kinds = (GROUPS[left][0], GROUPS[right][0])
    if kinds == ("nmos", "nmos"):
        return ITEM_GAP
    if kinds == ("pmos", "pmos"):
        if GROUPS[left][1] == GROUPS[right][1]:
            raise SystemExit(f"{CELL}: groups {left} and {right} share a well: make them one group")
        return WELL_SPACE + 2 * WELL_MARGIN
    return WELL_NPLUS + WELL_MARGIN


def place_bands_x(rows, shapes):
    for band in BANDS:
        widths = [row_width(rows[item], shapes) for item in band]
        gaps = [item_gap(band[k][0], band[k + 1][0]) for k in range(len(band) - 1)]
        x = -(sum(widths) + sum(gaps)) / 2
        for k, item in enumerate(band):
            for finger in rows[item]:
                finger.x = snap(finger.x + x)
                width = TIE if finger.is_tie else shapes[finger].width
                finger.flipped = finger.x + width / 2 > 1e-6
            x += widths[k] + (gaps[k] if k < len(gaps) else 0)


def terminals(finger, shape):
    """(x, net) of the source/drain strips and of the gate, at the finger's placed x."""
    device = finger.device
    if finger.is_dummy:
        net = GROUPS[finger.group][1] or "vss"
        left = right = gate = net
    else:
        left, right, gate = device.source, device.drain, device.gate
    if finger.flipped:
        strips = [(finger.x + shape.width - shape.left, left), (finger.x + shape.width - shape.right, right)]
    else:
        strips = [(finger.x + shape.left, left), (finger.x + shape.right, right)]
    return strips, (finger.x + shape.gate, gate)


def connections(rows, shapes):
    """Points of each channel: channel 2k below band k, 2k + 1 above it."""
    points = {}
    for k, band in enumerate(BANDS):
        below, above = points.setdefault(2 * k, []), points.setdefault(2 * k + 1, [])
        for item in band:
            for finger in rows[item]:
                if finger.is_tie:
                    net = GROUPS[finger.group][1] or "vss"
                    below.append((finger.x + TIE / 2, net))
                    continue
                strips, gate = terminals(finger, shapes[finger])
                below.extend(strips)
                if not finger.is_dummy:
                    above.append(gate)
    return points


def mirror_of(net):
    for a, b in PAIRS:
        if net == a:
            return b
        if net == b:
            return a
    return None


def place_spines(points, cap_nets):
    channels = {}
    for channel, pts in points.items():
        for x, net in pts:
            channels.setdefault(net, set()).add(channel)
    needed = {net for net, used in channels.items() if len(used) > 1} | set(cap_nets) | {"vss"}
    # a pair gets spines when either side needs one
    needed |= {mirror_of(net) for net in needed if mirror_of(net)}

    spines = {}
    centre = [net for net in CENTRE_SPINES if net in needed]
    missing = {net for net in needed if mirror_of(net) is None} - set(centre)
    if missing:
        raise SystemExit(f"{CELL}: nets {sorted(missing)} need a spine: list them in CENTRE_SPINES")
    for k, net in enumerate(centre):
        spines.setdefault(net, []).append(((k + 1) // 2) * SPINE_PITCH * (-1 if k % 2 else 1))
    edge = max((abs(x) for xs in spines.values() for x in xs), default=0)

    xs = {net: [x for pts in points.values() for x, n in pts if n == net] for net in needed}
    lefts = []
    for a, b in PAIRS:
        if a in needed:
            desired = (statistics.median(xs[a]) - statistics.median(xs[b])) / 2
            lefts.append((desired, a, b))
    x = -edge
    for desired, a, b in sorted(lefts, reverse=True):
        x = snap(min(desired, x - SPINE_PITCH))
        spines[a], spines[b] = [x], [-x]
    return spines


def pack_tracks(points, spines):
    """Track intervals of every channel, packed into slots; mirrored nets share a slot when
    they can."""
    tracks = {}
    for channel, pts in points.items():
        nets = {}
        for x, net in pts:
            nets.setdefault(net, []).append(x)
        intervals = {}
        for net, xs in nets.items():
            ends = xs + spines.get(net, [])
            x0, x1 = min(ends) - TRACK_END, max(ends) + TRACK_END
            if x1 - x0 < TRACK_MIN:
                middle = (x0 + x1) / 2
                x0, x1 = middle - TRACK_MIN / 2, middle + TRACK_MIN / 2
            intervals[net] = (x0, x1)
        def clash(a, b):
            return a[0] < b[1] + TRACK_CLEAR and b[0] < a[1] + TRACK_CLEAR

        units, seen = [], set()
        for net in sorted(intervals, key=lambda n: intervals[n][0]):
            if net in seen:
                continue
            other = mirror_of(net)
            unit = [net, other] if other in intervals else [net]
            seen.update(unit)
            units.append(unit)

        # a pair shares one slot, or else takes two neighbouring slots
        slots, placed = [], {}

        def free(slot, net):
            return slot >= len(slots) or not any(clash(intervals[net], taken) for taken in slots[slot])

        for unit in units:
            together = len(unit) == 2 and not clash(intervals[unit[0]], intervals[unit[1]])
            steps = [0] * len(unit) if together or len(unit) == 1 else [0, 1]
            slot = 0
            while not all(free(slot + step, net) for step, net in zip(steps, unit)):
                slot += 1
            for step, net in zip(steps, unit):
                while len(slots) <= slot + step:
                    slots.append([])
                slots[slot + step].append(intervals[net])
                placed[net] = slot + step
        tracks[channel] = (len(slots), {net: (placed[net], intervals[net], nets[net]) for net in intervals})
    return tracks


def band_keeps(band, rows, shapes):
    """Rectangles (x0, y0, x1, y1 relative to the diffusion's bottom) that wells and N+ keep
    apart, each with its kind and net."""
    keeps = []
    for item in band:
        group = item[0]
        kind, well = GROUPS[group][:2]
        fingers = rows[item]
        x0 = min(f.x for f in fingers)
        x1 = max(f.x + (TIE if f.is_tie else shapes[f].width) for f in fingers)
        height = max(TIE if f.is_tie else f.w for f in fingers)
        if kind == "pmos":
            keeps.append(("well", well, (x0 - WELL_MARGIN, -WELL_MARGIN, x1 + WELL_MARGIN, height + WELL_MARGIN)))
        else:
            keeps.append(("nplus", None, (x0, -0.2, x1, height + 0.2)))
    return keeps


def keep_space(a, b):
    if a[0] == "well" and b[0] == "well":
        return 0.7 if a[1] == b[1] else WELL_SPACE
    if a[0] == "nplus" and b[0] == "nplus":
        return 0.0
    return WELL_NPLUS


def place_bands_y(rows, shapes, tracks):
    """Bottom of each band's diffusion and its channels' first track, bands pushed apart where
    wells and N+ need it."""
    placed = []
    y = 0.0
    layout_y = []
    for k, band in enumerate(BANDS):
        below = tracks[2 * k][0]
        above = tracks[2 * k + 1][0]
        height = max(TIE if f.is_tie else f.w + HEAD_TOP for item in band for f in rows[item])
        first_below = y
        row = first_below + max(below - 1, 0) * PITCH + PAD_Y / 2 + ROW_CLEAR
        keeps = band_keeps(band, rows, shapes)
        push = 0.0
        for kind, net, (x0, y0, x1, y1) in keeps:
            for other in placed:
                o_kind, o_net, (ox0, oy0, ox1, oy1) = other
                space = keep_space((kind, net), (o_kind, o_net))
                if space and x0 < ox1 + space and ox0 < x1 + space:
                    push = max(push, oy1 + space - (row + y0))
        first_below += push
        row += push
        first_above = row + height + ROW_CLEAR + PAD_Y / 2
        layout_y.append((first_below, row, first_above))
        for kind, net, (x0, y0, x1, y1) in keeps:
            placed.append((kind, net, (x0, row + y0, x1, row + y1)))
        y = first_above + max(above - 1, 0) * PITCH + PITCH
    return layout_y


def draw_finger(drawing, finger, shape, cell, row):
    finger.y = row
    x = finger.x + (shape.width if finger.flipped else 0)
    drawing.place(cell, snap(x), snap(row), finger.flipped)
    gx = finger.x + shape.gate
    head = row + finger.w + HEAD
    drawing.box("GatPoly", finger.x + (shape.width - shape.gate_x1 if finger.flipped else shape.gate_x0),
                row + finger.w,
                finger.x + (shape.width - shape.gate_x0 if finger.flipped else shape.gate_x1),
                head)
    drawing.place(drawing.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1",
                                vn_columns=1, vn_rows=1), snap(gx), snap(head))
    if finger.is_dummy:
        # dummy gate to its own outer strip
        strips, _ = terminals(finger, shape)
        sx = strips[0][0]
        drawing.box("Metal1", sx - STRIP / 2, row + finger.w - 0.1, sx + STRIP / 2, head + STRIP / 2)
        drawing.box("Metal1", min(sx, gx) - STRIP / 2, head - STRIP / 2, max(sx, gx) + STRIP / 2, head + STRIP / 2)
    return head


def draw(drawing, rows, shapes, spines, tracks, bands_y):
    track_y = {}
    for k, band in enumerate(BANDS):
        first_below, row, first_above = bands_y[k]
        for channel, first in ((2 * k, first_below), (2 * k + 1, first_above)):
            for net, (slot, (x0, x1), xs) in tracks[channel][1].items():
                track_y[channel, net] = first + slot * PITCH
        for item in band:
            for finger in rows[item]:
                if finger.is_tie:
                    finger.y = row
                    drawing.place(finger_cell(drawing, finger), snap(finger.x), snap(row))
                    continue
                draw_finger(drawing, finger, shapes[finger], finger_cell(drawing, finger), row)

        # stubs: strips and ties down, gates up
        for item in band:
            for finger in rows[item]:
                if finger.is_tie:
                    net = GROUPS[finger.group][1] or "vss"
                    x = finger.x + TIE / 2
                    y = track_y[2 * k, net]
                    drawing.box("Metal1", x - STRIP / 2, y, x + STRIP / 2, row + 0.1)
                    drawing.via1(x, y)
                    continue
                strips, (gx, gnet) = terminals(finger, shapes[finger])
                for x, net in strips:
                    y = track_y[2 * k, net]
                    drawing.box("Metal1", x - STRIP / 2, y, x + STRIP / 2, row + 0.1)
                    drawing.via1(x, y)
                if not finger.is_dummy:
                    y = track_y[2 * k + 1, gnet]
                    head = row + finger.w + HEAD
                    drawing.box("Metal1", gx - STRIP / 2, head, gx + STRIP / 2, y)
                    drawing.via1(gx, y)

        # pSD over every PMOS row and its gaps, NWell per group below
        for item in band:
            kind = GROUPS[item[0]][0]
            if kind != "pmos":
                continue
            run = []
            for finger in rows[item] + [None]:
                if finger is None or finger.is_tie:
                    if run:
                        drawing.box("pSD", run[0].x - 0.18, row - 0.3,
                                    run[-1].x + shapes[run[-1]].width + 0.18,
                                    row + max(f.w for f in run) + 0.3)
                    run = []
                else:
                    run.append(finger)

    for group, (kind, well, patterns) in GROUPS.items():
        if kind != "pmos":
            continue
        fingers = [f for index in range(len(patterns)) for f in rows[group, index]]
        x0 = min(f.x for f in fingers) - WELL_MARGIN
        x1 = max(f.x + (TIE if f.is_tie else shapes[f].width) for f in fingers) + WELL_MARGIN
        y0 = min(f.y for f in fingers) - WELL_MARGIN
        y1 = max(f.y + (TIE if f.is_tie else f.w) for f in fingers) + WELL_MARGIN
        drawing.box("NWell", x0, y0, x1, y1)

    # tracks
    for (channel, net), y in track_y.items():
        slot, (x0, x1), xs = tracks[channel][1][net]
        drawing.box("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        for x in spines.get(net, []):
            drawing.via2(x, y)
    return track_y


def draw_caps(drawing, spines, device_top):
    """MIM rows over the devices: top plates down to their spines below each MIM, bottom plates
    on a vss plane of Metal5, or on a plate of their own cut out of it where the bottom is a
    signal net (tapped from its spine under the plate)."""
    caps = {}
    for line in CAPS.strip().splitlines():
        name, w, l, top, bottom = line.split()
        caps[name] = (float(w), float(l), top, bottom)

    plates, taps, holes, floating = [], [], [], []
    y_top = device_top
    for row in CAP_ROWS:
        height = max(caps[name][1] for name in row) + 2 * PLATE
        y_bottom = y_top - height
        # from the axis outwards, each MIM at its spines unless a neighbour is in the way
        def wanted(name):
            w, l, top, bottom = caps[name]
            xs = [spines[top][0]] + ([spines[bottom][0]] if bottom != "vss" else [])
            return sum(xs) / len(xs)

        order = sorted(row, key=lambda name: abs(wanted(name)))
        edge = {1: None, -1: None}
        centres = {}
        for name in order:
            w, l, top, bottom = caps[name]
            x = wanted(name)
            side = (x > 1e-6) - (x < -1e-6)
            if side == 0:
                centres[name] = 0.0
                edge = {1: w / 2, -1: w / 2}
                continue
            least = CAP_GAP / 2 + w / 2 if edge[side] is None else edge[side] + CAP_GAP + w / 2
            centres[name] = snap(side * max(abs(x), least))
            edge[side] = abs(centres[name]) + w / 2
            if abs(centres[name] - spines[top][0]) > w / 2 - TM1_INSET - TM1_PAD:
                raise SystemExit(f"{CELL}: MIM {name} cannot sit over its {top} spine at {spines[top][0]:.2f} um")
            if bottom != "vss" and abs(centres[name] - spines[bottom][0]) > w / 2 + PLATE - 1.0:
                raise SystemExit(f"{CELL}: MIM {name} cannot sit over its {bottom} spine at {spines[bottom][0]:.2f} um")
        for name in row:
            w, l, top, bottom = caps[name]
            cx = centres[name]
            cy = y_bottom + PLATE + l / 2 + (height - 2 * PLATE - l) / 2
            cell = drawing.pcell("cmim", w=size(w), l=size(l))
            drawing.place(cell, snap(cx - w / 2), snap(cy - l / 2))
            plate = (cx - w / 2 - PLATE, cy - l / 2 - PLATE, cx + w / 2 + PLATE, cy + l / 2 + PLATE)
            plates.append(plate)
            x = spines[top][0]
            ty = snap(cy - l / 2 - PLATE - TAP_DROP)
            taps.append((top, x, ty))
            holes.append((x - HOLE, ty - HOLE, x + HOLE, ty + HOLE))
            # top plate down to the tap
            drawing.box("TopMetal1", x - TM1_PAD, ty - TM1_PAD, x + TM1_PAD, cy - l / 2 + TM1_INSET + 1.0)
            drawing.place(drawing.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1",
                                        vn_columns=1, vn_rows=1), snap(x), ty)
            drawing.box("Metal4", x - M4_PAD, ty - M4_PAD, x + M4_PAD, ty + M4_PAD)
            if bottom != "vss":
                floating.append(plate)
                holes.append((plate[0] - PLATE_GAP, plate[1] - PLATE_GAP,
                              plate[2] + PLATE_GAP, plate[3] + PLATE_GAP))
                bx, by = spines[bottom][0], snap(cy)
                drawing.place(drawing.pcell("via_stack", b_layer="Metal3", t_layer="Metal5",
                                            vn_columns=1, vn_rows=1), snap(bx), by)
                drawing.box("Metal4", bx - M4_PAD, by - M4_PAD, bx + M4_PAD, by + M4_PAD)
                taps.append((bottom, bx, by))
        y_top = y_bottom - CAP_ROW_GAP

    # vss plane over every MIM row, with holes for the taps between rows and the signal plates
    dbu = drawing.layout.dbu
    plane = db.Region(db.DBox(min(p[0] for p in plates), min(p[1] for p in plates),
                              max(p[2] for p in plates), max(p[3] for p in plates)).to_itype(dbu))
    cut = db.Region()
    for hole in holes:
        cut.insert(db.DBox(*hole).to_itype(dbu))
    # close the slivers of plane between neighbouring holes (Metal5 width and space)
    close = round(0.3 / dbu)
    plane -= cut.merged().sized(close).sized(-close)
    drawing.top.shapes(drawing.layers["Metal5"]).insert(plane)

    ground = []
    for x0, y0, x1, y1 in plates:
        if (x0, y0, x1, y1) in floating:
            continue
        for x in spines["vss"]:
            if x0 + 1 < x < x1 - 1:
                y = snap((y0 + y1) / 2)
                drawing.place(drawing.pcell("via_stack", b_layer="Metal3", t_layer="Metal5",
                                            vn_columns=1, vn_rows=1), snap(x), y)
                drawing.box("Metal4", x - M4_PAD, y - M4_PAD, x + M4_PAD, y + M4_PAD)
                ground.append((x, y))
    if not ground:
        raise SystemExit(f"{CELL}: the vss spine passes under no MIM, so the plane has no tie")
    return taps, ground


def draw_spines(drawing, spines, track_y, taps, ground):
    for net, xs in spines.items():
        for x in xs:
            ys = [y for (channel, n), y in track_y.items() if n == net]
            ys += [ty for n, tx, ty in taps if n == net and tx == x]
            ys += [gy for gx, gy in ground if net == "vss" and gx == x]
            y0, y1 = min(ys) - TRACK_END, max(ys) + TRACK_END
            if y1 - y0 < TRACK_MIN:
                y1 = y0 + TRACK_MIN
            drawing.box("Metal3", x - TRACK / 2, y0, x + TRACK / 2, y1)


def check_centroids(rows, shapes):
    centres = {}
    for (group, index), fingers in rows.items():
        for finger in fingers:
            if finger.device is None:
                continue
            cx = finger.x + shapes[finger].width / 2
            cy = finger.y + finger.w / 2
            centres.setdefault(finger.device.name, []).append((cx, cy, len(GROUPS[group][2])))
    for matched in MATCHED:
        points = {name: centres[name] for name in matched}
        reference = None
        for name, pts in points.items():
            cx = sum(p[0] for p in pts) / len(pts)
            cy = sum(p[1] for p in pts) / len(pts)
            rows_used = pts[0][2]
            if reference is None:
                reference = (cx, cy, name)
                continue
            if abs(cx - reference[0]) > 0.01 or (rows_used > 1 and abs(cy - reference[1]) > 0.01):
                raise SystemExit(f"{CELL}: {name}'s centroid ({cx:.3f}, {cy:.3f}) is not "
                                 f"{reference[2]}'s ({reference[0]:.3f}, {reference[1]:.3f})")


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join("build", "layout", CELL + ".gds")
    drawing = Drawing()
    devices = read_devices()
    rows = build_rows(devices)
    shapes = {}
    for fingers in rows.values():
        for finger in fingers:
            if not finger.is_tie:
                shapes[finger] = FingerShape(drawing, finger_cell(drawing, finger))

    place_bands_x(rows, shapes)
    points = connections(rows, shapes)
    cap_nets = [line.split()[3] for line in CAPS.strip().splitlines()]
    spines = place_spines(points, cap_nets)
    tracks = pack_tracks(points, spines)
    bands_y = place_bands_y(rows, shapes, tracks)
    track_y = draw(drawing, rows, shapes, spines, tracks, bands_y)
    check_centroids(rows, shapes)

    device_top = max(track_y.values()) + PITCH
    taps, ground = draw_caps(drawing, spines, device_top)
    draw_spines(drawing, spines, track_y, taps, ground)

    # port labels on a Metal2 track of each port's net
    for port in PORTS:
        found = sorted((channel, y) for (channel, net), y in track_y.items() if net == port)
        if not found:
            raise SystemExit(f"{CELL}: port {port} has no track to carry its label")
        channel, y = found[0]
        slot, (x0, x1), xs = tracks[channel][1][port]
        drawing.label(port, snap((x0 + x1) / 2), snap(y))

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    drawing.layout.write(out)
    box = drawing.top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2, "
          f"{sum(1 for fingers in rows.values() for f in fingers if f.device)} fingers, "
          f"{len(spines)} spines, written to {out}")

    messages, reach = rules.check(drawing.layout, drawing.top)
    if reach is None:
        messages.append("LU.b: no N+ area outside a well found, though the cell has NMOS")
    else:
        print(f"{CELL}: farthest N+ from a substrate tie {reach.worst_um:.2f} um (LU.b, at most {rules.TIE_REACH})")
    for message in messages:
        print(f"{CELL}: {message}", file=sys.stderr)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
