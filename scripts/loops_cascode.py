"""The regulated-cascode loops of one loaded transconductor: loop gain and phase margin.

Each transconductor holds its cell's drains X1, X2 at vx by two regulated cascodes, each a loop
of a current-mirror amplifier (X against vx) driving the gate of a PMOS cascode whose source is
X. The amplifier's output g1 (g2) also drives the common-mode replica's cascode, so the loop is
broken between the amplifier and both gates: side A is the amplifier's output (with its
compensation MIM), side B the two cascode gates. loopgain.py measures T by double injection,
with the other loop closed.

Each cell also has a local common-mode loop (its CMFB amplifier's cml half into X sinks of its
own); the local loops of the node's two cells are judged together (a joint break of both cml
nets at the X sinks' gates): alone, one of them sees the other as a load and |T| < 1.

Side B is picked by the nets of the devices, not by their names, so that every finger of an
extracted cell moves; the gate width moved must equal the schematic's (check_side_b).

The circuit is that of benches/gm.sp (the DUT xdut loaded as node 5 of the filter, every bias
from bias_gen and its replica), at the trim code that scripts/gm.py's search picks, so both
benches see one loading and one bias.

Interface (for scripts/loops.py):
    cases(header_path, netlist_path, workdir) -> [(name, pm_deg, f_cross_hz), ...]
        names "cascode_x1", "cascode_x2" and "cm_local"; raises loopgain.LoopError when a run fails or a
        margin can't be decided (see loopgain.py), so the caller exits non-zero.
Run alone (by signoff as a command bench, or by hand with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set) it prints `pm_deg = X` for each loop, with `f_cross_mhz_NAME` beside it.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import copies  # noqa: E402
import gm  # noqa: E402
import loopgain  # noqa: E402
import netlist  # noqa: E402
from loopgain import Break, LoopError, Mode  # noqa: E402


def gates(polarity, channels):
    """A Break load: the gate pins of the MOS devices of a polarity ("n", "p") whose channel
    joins one of the pairs of nets in channels, drain and source in either order. It picks
    every finger of an extracted cell, whose devices have no schematic names."""
    wanted = {frozenset(pair) for pair in channels}

    def pick(element, model, index, nodes):
        match = netlist.MOS.match(model)
        return bool(match) and match[2].lower() == polarity and index == 1 and len(nodes) == 4 \
            and frozenset((nodes[0], nodes[2])) in wanted

    return pick


# side B: the cascodes' gates (XMCa and XYa on g1), and the local X sinks' gates on cml (XMLa,
# XMLb), never the diode XKL
CASCODES_X1 = gates("p", [("outp", "x1"), ("d", "y")])
CASCODES_X2 = gates("p", [("outn", "x2"), ("d", "y")])
LOCAL_SINKS = gates("n", [("x1", "vss"), ("x2", "vss")])
BREAKS = [
    Break("cascode_x1", "xdut", "g1", CASCODES_X1),
    Break("cascode_x2", "xdut", "g2", CASCODES_X2),
    Break("cml_dut", "xdut", "cml", LOCAL_SINKS),
    Break("cml_xl", "xl", "cml", LOCAL_SINKS),
]
# The local common-mode loops of the two cells on the node act in parallel (each alone sees the
# other's as a load, |T| < 1): they are judged together, both broken at the X sinks' gates.
MODES = [Mode("cm_local", {"cml_dut": 1, "cml_xl": 1})]
JUDGED = ["cascode_x1", "cascode_x2", "cm_local"]


def side_b_width(cell, net, pick):
    """Total gate width that pick moves to side B on net in cell (a netlist.Subckt)."""
    total = 0.0
    for device in cell.elements:
        if device.is_mos and device.nodes[1] == net and pick(device.name, device.model, 1, device.nodes):
            total += device.size("w")
    return total


def check_side_b(netlist_path, schematic=copies.CELL, breaks=None):
    """Each break (this bench's own three unless breaks are given) must move the schematic's gate
    width to side B in the simulated cell too (all the fingers of an extracted device); else
    LoopError."""
    try:
        simulated = netlist.read(netlist_path)[0].get("transconductor")
        reference = netlist.read(schematic)[0].get("transconductor")
    except netlist.NetlistError as error:
        raise LoopError(f"netlist: {error}") from None
    if simulated is None or reference is None:
        raise LoopError("no subcircuit transconductor in the netlist or the schematic")
    for brk in BREAKS[:3] if breaks is None else breaks:
        want, got = side_b_width(reference, brk.net, brk.load), side_b_width(simulated, brk.net, brk.load)
        if want <= 0 or abs(got - want) > 0.01 * want:
            raise LoopError(f"break {brk.name}: side B holds {got * 1e6:.3g} um of gate in the simulated cell, "
                            f"{want * 1e6:.3g} um in the schematic")


def silenced(circuit):
    """The circuit with the AC values of its input and capacitor-reference sources set to 0."""
    for name, nodes in (("vd", "d 0"), ("vcr", "cr 0")):
        circuit, count = re.subn(rf"(?im)^({name}\s+{nodes}\s+dc\s+0\s+)ac\s+1\b", r"\g<1>ac 0", circuit)
        if count != 1:
            raise LoopError(f"gm.sp's circuit has no source line '{name} {nodes} dc 0 ac 1' to silence")
    return circuit


def without_broken(circuit):
    """The circuit without the .nodeset lines of the broken nets, which the probes rename."""
    broken = {f"v({b.path}.{b.net})" for b in BREAKS}
    return "\n".join(line for line in circuit.splitlines()
                     if not (line.startswith(".nodeset") and line.split()[1].split("=")[0] in broken))


def cases(header_path, netlist_path, workdir):
    with open(header_path) as stream:
        header = stream.read()
    check_side_b(netlist_path)
    try:
        circuit, _ = gm.read_deck()
        code, at_code, _ = gm.trimmed(workdir, header, netlist_path, circuit)
    except benchlib.BenchError as error:
        raise LoopError(f"gm bench's trim search: {error}") from None
    print(f"cascode_trim_code = {code}")
    deck = f"* loops_cascode: regulated-cascode loops of xdut\n{header}\n.include {netlist_path}\n" \
           f"{without_broken(silenced(at_code))}\n"
    results = loopgain.analyse(deck, BREAKS, workdir, label="cascode_loops", fstart=1e3, fstop=3e10, points=40,
                               modes=MODES, strict=False)
    judged = [results[name] for name in JUDGED]
    loopgain.worst(judged)  # raises when any judged loop has no margin
    return [(r.name, r.pm_deg, r.f_cross) for r in judged]


def main():
    return loopgain.standalone("loops_cascode", cases)


if __name__ == "__main__":
    sys.exit(main())
