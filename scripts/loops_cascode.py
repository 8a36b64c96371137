"""The regulated-cascode loops of one loaded transconductor: loop gain and phase margin.

Each transconductor holds its cell's drains X1, X2 at vx by two regulated cascodes, each a loop
of a current-mirror amplifier (X against vx) driving the gate of a PMOS cascode whose source is
X. The loop is broken at the cascode gate (net g1 or g2 inside the transconductor): side A is
the amplifier's output (and the gate's wire load), side B the cascode's gate. loopgain.py
measures T by double injection, with the other loop closed.

Each cell also has a local common-mode loop (its CMFB amplifier's cml half into X sinks of its
own); the local loops of the node's two cells are judged together (a joint break of both cml
nets at the X sinks' gates): alone, one of them sees the other as a load and |T| < 1.

The circuit is that of benches/gm.sp, read from it (the DUT xdut loaded as node 5 of the filter:
floating 1.144 pF, a self-connected transconductor and the input of a next one), so both benches
see one loading. Bias: as gm.sp's interim bench-level bias (ideal reference currents and rails,
vc1 from |Vt1|, dVc searched for G = 50 uS x C/C_typ): a first ngspice run does gm.sp's own
search and prints the rails it found; the loops are then measured at those rails.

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
import loopgain  # noqa: E402
from loopgain import Break, LoopError, Mode  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GM_DECK = os.path.join(ROOT, "benches", "gm.sp")
SEARCH_END = "* --- at the operating point found"

BREAKS = [
    Break("cascode_x1", "xdut", "g1", [("xmca", 1)]),
    Break("cascode_x2", "xdut", "g2", [("xmcb", 1)]),
    Break("cml_dut", "xdut", "cml", [("xmla", 1), ("xmlb", 1)]),
    Break("cml_xl", "xl", "cml", [("xmla", 1), ("xmlb", 1)]),
]
# The local common-mode loops of the two cells on the node act in parallel (each alone sees the
# other's as a load, |T| < 1): they are judged together, both broken at the X sinks' gates.
MODES = [Mode("cm_local", {"cml_dut": 1, "cml_xl": 1})]
JUDGED = ["cascode_x1", "cascode_x2", "cm_local"]


def gm_parts(path=GM_DECK):
    """(gm.sp's circuit without title, cell includes, control and .end; its bias search block)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()[1:]
    start = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    stop = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(start) != 1 or len(stop) != 1 or stop[0] < start[0]:
        raise LoopError(f"{path}: expected one .control ... .endc block")
    control = lines[start[0] + 1:stop[0]]
    cut = [k for k, line in enumerate(control) if line.startswith(SEARCH_END)]
    if len(cut) != 1:
        raise LoopError(f"{path}: no line '{SEARCH_END}' ending the bias search")
    circuit = [line for line in lines[:start[0]]
               if not re.match(r"(?i)^\s*\.include\s+cells/", line) and line.strip().lower() != ".end"]
    return "\n".join(circuit), "\n".join(control[:cut[0]])


def silenced(circuit):
    """The circuit with the AC values of its input and capacitor-reference sources set to 0."""
    for name, nodes in (("vd", "d 0"), ("vcr", "cr 0")):
        circuit, count = re.subn(rf"(?im)^({name}\s+{nodes}\s+dc\s+0\s+)ac\s+1\b", r"\g<1>ac 0", circuit)
        if count != 1:
            raise LoopError(f"gm.sp's circuit has no source line '{name} {nodes} dc 0 ac 1' to silence")
    return circuit


def with_rails(circuit, vc1, dvc):
    """The circuit with its interim rail sources set to vc1, vc1 + dvc and vx = vc1 - 80 mV."""
    new = circuit
    for name, value in (("vc1", vc1), ("vc2", vc1 + dvc), ("vx", vc1 - 0.08)):
        new, count = re.subn(rf"(?im)^({name}\s+{name}\s+0\s+)\S+\s*$", rf"\g<1>{value:.6f}", new)
        if count != 1:
            raise LoopError(f"gm.sp's circuit has no single source line '{name} {name} 0 value'")
    return new


def cases(header_path, netlist_path, workdir):
    with open(header_path) as stream:
        header = stream.read()
    circuit, search = gm_parts()
    deck = (f"* loops_cascode: bias search (gm.sp's)\n{header}\n.include {netlist_path}\n{circuit}\n"
            f".control\n{search}\necho \"found_vc1 = $vc1v\"\necho \"found_dvc = $dvc\"\n.endc\n.end\n")
    log = loopgain.run_ngspice(workdir, "cascode_bias", deck)
    found = dict(re.findall(r"(?m)^found_(vc1|dvc) = ([-+0-9.eE]+)\s*$", log))
    if set(found) != {"vc1", "dvc"}:
        raise LoopError("the bias search printed no rails (see cascode_bias.log)")
    vc1, dvc = float(found["vc1"]), float(found["dvc"])
    deck = f"* loops_cascode: regulated-cascode loops of xdut\n{header}\n.include {netlist_path}\n" \
           f"{silenced(with_rails(circuit, vc1, dvc))}\n"
    results = loopgain.analyse(deck, BREAKS, workdir, label="cascode_loops", fstart=1e3, fstop=3e10, points=40,
                               modes=MODES, strict=False)
    judged = [results[name] for name in JUDGED]
    loopgain.worst(judged)  # raises when any judged loop has no margin
    return [(r.name, r.pm_deg, r.f_cross) for r in judged]


def main():
    return loopgain.standalone("loops_cascode", cases)


if __name__ == "__main__":
    sys.exit(main())
