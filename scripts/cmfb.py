"""cmfb bench (command): the common-mode loops of the five integrator nodes, in the whole filter.

At node k the top (solway_core) ties cmo and cmi of every transconductor driving the node into
one net cmk: one common-mode loop a node. The cell passes common mode on (per side
K(2 Vsd1 + dVc) against K dVc differential) and crossing a pair does not invert it, so
neighbouring nodes form a common-mode loop of their own: each loop is therefore measured in the
complete filter (solway_filter: bias_gen, the replica, solway_core with every neighbour, the
muxes, neg_gm off, the comparator and the output buffer into its 2 pF loads), at the corner's
trimmed code (the trim bench's search, scripts/trim.py: 27 C and 1.2 V at the corner's process
and passives, then held), since dVc and the cells' operating points move with the code.

1. Loop gains (loopgain.py, double injection), one run for all, every probe a short while it
   is not driven:
   a. the shared path: each cmk is broken in turn inside xdut.xcore, side A the cmo pins (the
      CMFB amplifiers' outputs and the net's wire load), side B the cmi pins (the trim sinks'
      gates), with the other four loops closed; and the joint modes, all five broken and
      driven together, in one sign (same) and in alternating signs (alt);
   b. each node's whole loop (sense<k>): side B the sense pairs' gates (XKSp on outp, XKSn on
      outn) of every transconductor driving the node, side A the output net with all else on
      it, both halves of every such cell driven alike, so that only the common mode moves and
      the local path (sense pairs, cml, X sinks, cascodes) is open with the shared one; the
      other nodes' loops stay closed.
   pm_deg is printed for each of the twelve, so the row takes the least; each also as
   pm_NAME_deg with its crossover f_cross_mhz_NAME. A loop or mode whose margin can't be
   decided fails the bench. Where the rest of the filter is itself unstable with one loop open,
   T's phase passes -180 deg and the margin prints negative.
2. Common-mode step on the whole filter: the input common mode steps by +20 mV (1 ns edges,
   through the 100 ohm source resistors) at 1 us; over the next 2 us, for each node the common
   mode's deviation from its final value: cm_step_ring_pct (largest excursion opposite to the
   first, over the first, in percent, worst node) and cm_step_settle_ns (time after the step
   when every node's common mode is last more than 0.2 mV from its final value). Before the
   step every node's common mode must lie within 0.1 V of vcm (the operating point that the
   loop analysis shares is the working one), or the bench fails.
Both start their operating point from the state that power-up reaches at the corner
(benchlib.bench_power_up).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import loopgain  # noqa: E402
import loops_cascode  # noqa: E402
import netlist  # noqa: E402
import trim  # noqa: E402
from benchlib import BenchError  # noqa: E402
from loopgain import Break, LoopError, Mode  # noqa: E402

NODES = [1, 2, 3, 4, 5]
CORE = "xdut.xcore"
CORE_FILE = os.path.join(benchlib.ROOT, "top", "solway_core.spice")

STATIC = """
{trim}
vtm tm_en 0 0
vts tm_sw 0 0
"""


def on_cmi(element, model, index, nodes):
    """Side B of a cmk break: the cmi pin (index 5) of each transconductor."""
    return model == "transconductor" and index == 5


BREAKS = [Break(f"cm{k}", CORE, f"cm{k}", on_cmi) for k in NODES]
MODES = [Mode("same", {f"cm{k}": 1 for k in NODES}),
         Mode("alt", {f"cm{k}": (1 if k % 2 else -1) for k in NODES})]

# side B of a whole-loop break: the sense pairs' gates (XKSp on outp, XKSn on outn), picked by
# their channels so that every finger of an extracted cell moves
SENSE = {"outp": loops_cascode.gates("p", [("tp", "vss")]), "outn": loops_cascode.gates("p", [("tn", "vss")])}


def drivers(path=CORE_FILE):
    """{node k: [instance names]} of the transconductors in solway_core whose cmo is cmk."""
    try:
        cells, _ = netlist.read(path)
    except netlist.NetlistError as error:
        raise BenchError(f"{path}: {error}") from None
    core = cells.get("solway_core")
    if core is None:
        raise BenchError(f"{path} holds no subcircuit solway_core")
    found = {k: [] for k in NODES}
    for element in core.elements:
        if element.model == "transconductor":
            for k in NODES:
                if element.nodes[4] == f"cm{k}":
                    found[k].append(element.name)
    empty = [k for k in NODES if not found[k]]
    if empty:
        raise BenchError(f"{path}: no transconductor drives cm{empty[0]}")
    return found


def sense_breaks(found):
    """(breaks, modes): each node's whole common-mode loop broken at the sense gates of every cell
    driving it, both halves driven alike (mode sense<k>)."""
    breaks, modes = [], []
    for k in NODES:
        names = []
        for inst in found[k]:
            for side, pick in SENSE.items():
                name = f"s{k}_{inst[1:]}_{side[-1]}"
                breaks.append(Break(name, f"{CORE}.{inst}", side, pick, port=True))
                names.append(name)
        modes.append(Mode(f"sense{k}", {n: 1 for n in names}))
    return breaks, modes


def check_sense(netlist_path, schematic=loops_cascode.copies.CELL):
    """Each side's sense gates must carry the schematic's gate width in the simulated cell too (every
    finger of an extracted device); else BenchError."""
    gates = [Break(f"sense_{side}", "", side, pick) for side, pick in SENSE.items()]
    try:
        loops_cascode.check_side_b(netlist_path, schematic, gates)
    except LoopError as error:
        raise BenchError(str(error)) from None


def power_up(bench):
    """The corner's power-up .nodeset lines without the cmk nets, which the probes rename."""
    broken = {f"v({CORE}.cm{k})" for k in NODES}
    lines = [line for line in benchlib.bench_power_up(bench).splitlines()
             if line.split()[1].split("=")[0] not in broken]
    return "\n".join(lines) + "\n"


def loop_deck(bench, code):
    body = benchlib.HARNESS + STATIC.format(trim=benchlib.trim_sources(code)) + \
        "vip sigp 0 dc {vcm_in}\nvin sign 0 dc {vcm_in}\n"
    return benchlib.filter_deck(bench.header, bench.netlist, body, "cmfb bench: common-mode loops", power_up(bench))


STEP_BODY = """
vip sigp 0 dc {{vcm_in}} pwl(0 {{vcm_in}} 1u {{vcm_in}} 1.001u {{vcm_in+0.02}})
vin sign 0 dc {{vcm_in}} pwl(0 {{vcm_in}} 1u {{vcm_in}} 1.001u {{vcm_in+0.02}})
.control
set num_threads=1
tran 0.5n 3u 0.5u 0.5n
linearize
{lets}
wrdata {out} {vecs}
.endc
"""


def step_figures(t, cms, t_step=1e-6):
    """(ring %, settle ns) of node common modes cms (rows) after a step at t_step; see the doc."""
    t = np.asarray(t, float)
    cms = np.atleast_2d(np.asarray(cms, float))
    if t.ndim != 1 or cms.shape[1] != len(t) or len(t) < 100:
        raise BenchError("the step waveform is garbled or too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(cms))):
        raise BenchError("the step waveform holds a value that is not finite")
    after = t >= t_step
    if after.sum() < 50 or (~after).sum() < 2:
        raise BenchError("the step waveform does not span the step")
    ring, settle = 0.0, 0.0
    for cm in cms:
        e = cm[after] - np.mean(cm[after][-max(10, after.sum() // 20):])
        ta = t[after]
        first = e[np.argmax(np.abs(e))]
        if abs(first) < 1e-4:
            raise BenchError("a node's common mode did not move at the step: nothing to judge")
        opposite = -e * np.sign(first)
        ring = max(ring, 100.0 * max(0.0, float(np.max(opposite))) / abs(first))
        out = np.nonzero(np.abs(e) > 2e-4)[0]
        if len(out):
            if out[-1] == len(e) - 1:
                raise BenchError("a node's common mode has not settled by the end of the run")
            settle = max(settle, float(ta[out[-1] + 1] - t_step))
    return ring, settle * 1e9


def step(bench, code):
    names = [f"cm{k}" for k in NODES]
    lets = "\n".join(f"let {n} = (v(xdut.xcore.n{k}p) + v(xdut.xcore.n{k}n)) / 2" for n, k in zip(names, NODES))
    lets += "\nlet vcmref = v(xdut.vcm)"
    out = "cmstep.txt"
    body = benchlib.HARNESS + STATIC.format(trim=benchlib.trim_sources(code)) + \
        STEP_BODY.format(lets=lets, out=out, vecs=" ".join(names + ["vcmref"]))
    deck = benchlib.filter_deck(bench.header, bench.netlist, body, "cmfb bench: common-mode step",
                                benchlib.bench_power_up(bench))
    benchlib.run(bench.dir, "cmstep", deck)
    path = os.path.join(bench.dir, out)
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * (len(names) + 1):
        raise BenchError(f"{path}: expected {2 * (len(names) + 1)} columns")
    t, cms, vcm = data[:, 0], data[:, 1:-2:2].T, data[:, -1]
    check_working(t, cms, vcm)
    return step_figures(t, cms)


def check_working(t, cms, vcm, t_step=1e-6, tolerance=0.1):
    """Every node's common mode within tolerance of vcm before the step, else BenchError."""
    before = np.asarray(t) < t_step
    if before.sum() < 2:
        raise BenchError("the step waveform holds nothing before the step")
    offsets = [float(np.mean(cm[before] - vcm[before])) for cm in np.atleast_2d(cms)]
    worst = max(offsets, key=abs)
    if not abs(worst) <= tolerance:
        raise BenchError(f"not the working operating point: a node's common mode sits {1e3 * worst:.0f} mV "
                         f"from vcm before the step")


def body():
    bench = benchlib.Signoff()
    check_sense(bench.netlist)
    sense, whole = sense_breaks(drivers())
    code, tried = trim.search(bench)
    print("searched codes (27 C, 1.2 V): " + ", ".join(f"{c}: {f / 1e6:.4f} MHz" for c, f in sorted(tried.items())))
    try:
        res = loopgain.analyse(loop_deck(bench, code), BREAKS + sense, bench.dir, label="cmloops", fstart=1e4,
                               fstop=3e9, points=25, modes=MODES + whole, runner=loopgain.run_ngspice, strict=True,
                               singles=[b.name for b in BREAKS])
    except LoopError as error:
        raise BenchError(str(error)) from None
    ring, settle = step(bench, code)
    names = [b.name for b in BREAKS] + [m.name for m in MODES + whole]
    print(f"trim_code = {code}")
    for name in names:
        print(f"pm_{name}_deg = {res[name].pm_deg:.2f}")
        print(f"f_cross_mhz_{name} = {res[name].f_cross / 1e6:.4g}")
    for name in names:
        print(f"pm_deg = {res[name].pm_deg:.2f}")
    print(f"cm_step_ring_pct = {ring:.3g}")
    print(f"cm_step_settle_ns = {settle:.4g}")


if __name__ == "__main__":
    benchlib.main(body)
