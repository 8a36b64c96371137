"""gm bench (command): one loaded transconductor on bias_gen's rails (benches/gm.sp).

1. The trim code whose G per output terminal at 100 kHz lies nearest 50 uS x C/C_typ
   (measure.search_code on G; C from the deck's reference MIM at the corner).
2. benches/gm.sp at that code: dvc_mv, vc1_mv, vout_cm_mv, dut_ua, cell_ua, gm_target_us, g_us,
   peak_db (rise of |Gm(f)| above 100 kHz up to 100 MHz), rail_ua_2f.
3. Headroom over a DC sweep of the differential input to +-150 mV (75 mV a side):
   triode_margin_mv, the least Vov - Vsd of the four triode devices, and sat_margin_mv, the least
   Vds - Vdsat of the cascodes and every device of their amplifiers. The devices are read from
   bench copies outside the cell, each a device of cells/transconductor.spice with its terminals
   driven by controlled sources from the DUT's nets: an extracted cell has no device names to
   probe, while its nets keep theirs.
With --bench-bias (the drawn cell's own configuration, where no other block is simulated) the
bias lines come from ideal sources at bias_gen's levels for the corner instead, and vc2 is set
so that G lies within 0.2 % of the same target (measure.search_level on dVc).
Any failed simulation or measurement exits non-zero (benchlib.main).
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import copies  # noqa: E402
import measure  # noqa: E402
from benchlib import BenchError  # noqa: E402

DECK = os.path.join(benchlib.ROOT, "benches", "gm.sp")
CELL = os.path.join(benchlib.ROOT, "cells", "transconductor.spice")
MAX_RUNS = 8
TRIODE = ["xm1a", "xm2a", "xm1b", "xm2b"]
SATURATED = ["xmca", "xmcb", "xma1a", "xma2a", "xmta", "xpa1a", "xpa2a", "xpo1a", "xpo2a", "xnma", "xnoa",
             "xma1b", "xma2b", "xmtb", "xpa1b", "xpa2b", "xpo1b", "xpo2b", "xnmb", "xnob"]

# bias_gen's levels in this bench at each corner's trimmed code (V; the extracted cell, gm runs
# of signoff/transconductor.toml with bias_gen); vc2 is searched
BENCH_BIAS = {
    "tt": {"vc1": 0.842, "vcm": 0.271, "vx": 0.756, "vbn": 0.313, "vbp": 0.755},
    "slow": {"vc1": 0.851, "vcm": 0.244, "vx": 0.767, "vbn": 0.377, "vbp": 0.584},
    "slow_hot": {"vc1": 0.800, "vcm": 0.244, "vx": 0.720, "vbn": 0.314, "vbp": 0.635},
    "fast": {"vc1": 0.810, "vcm": 0.298, "vx": 0.719, "vbn": 0.246, "vbp": 0.939},
}
DVC_START = 0.1

SEARCH = """
.control
set num_threads=1
op
ac lin 1 100k 100k
let g_us = 1e6 * abs((i(vmp) - i(vmn)) / 2)
let gm_target_us = 50 * abs(i(vcr)) / (2 * pi * 1e5) / 0.53204e-12
print g_us gm_target_us
.endc
"""

SWEEP = """
.control
set num_threads=1
{saves}
dc vd -0.15 0.15 0.01
{lets}
echo "triode_margin_mv = $&triode_margin_mv"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
"""


def circuit(text):
    """gm.sp without its title, cell .includes, control block and .end."""
    lines = text.splitlines()[1:]
    start = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    stop = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(start) != 1 or len(stop) != 1 or stop[0] < start[0]:
        raise BenchError(f"{DECK}: expected one .control ... .endc block")
    kept = [line for line in lines[:start[0]] if not re.match(r"(?i)^\s*\.include\s+\S*cells/", line)]
    return "\n".join(kept), "\n".join(lines[start[0]:stop[0] + 1])


def with_code(text, code):
    """The deck text with its trim parameters t4..t0 set to code."""
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} outside 0..31")
    for bit in range(5):
        text, count = re.subn(rf"(?m)^(\.param\b.*\bt{bit}=)\d", rf"\g<1>{(code >> bit) & 1}", text)
        if count != 1:
            raise BenchError(f"{DECK} sets no single parameter t{bit}")
    return text


def dut_levels(circuit_text):
    """The DUT's one level for copies.resolve: its ports and its nets in gm.sp."""
    lines = [line.split() for line in circuit_text.splitlines() if re.match(r"(?i)^xdut\s", line)]
    if len(lines) != 1 or lines[0][-1].lower() != "transconductor":
        raise BenchError(f"{DECK}: expected one line 'xdut ... transconductor'")
    try:
        with open(CELL) as stream:
            ports = copies.subckt_ports(stream.read(), "transconductor")
    except OSError as error:
        raise BenchError(f"cannot read {CELL}: {error}") from None
    return [copies.Level("xdut", ports, [net.lower() for net in lines[0][1:-1]])]


def quantity(name, cell, what):
    return copies.quantity(name, cell[name][0], what)


def sweep_control(cell):
    saves, lets = [], ["let tri = 1", "let sat = 1"]
    for name in TRIODE + SATURATED:
        saves.append("save " + " ".join(quantity(name, cell, q) for q in ("vgs", "vds", "vth", "vdss")))
    for name in TRIODE:
        lets.append(f"let tri = min(tri, vecmin({quantity(name, cell, 'vgs')} - {quantity(name, cell, 'vth')}"
                    f" - {quantity(name, cell, 'vds')}))")
    for name in SATURATED:
        lets.append(f"let sat = min(sat, vecmin({quantity(name, cell, 'vds')} - {quantity(name, cell, 'vdss')}))")
    lets += ["let triode_margin_mv = 1000 * tri", "let sat_margin_mv = 1000 * sat"]
    return SWEEP.format(saves="\n".join(saves), lets="\n".join(lets))


def deck(bench, body, control, title):
    return f"* {title}\n{bench.header}\n.include {bench.netlist}\n{body}\n{control}\n.end\n"


def read_deck(path=DECK):
    """gm.sp's circuit and control block (see circuit)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    return circuit(text)


OPERATING_POINT = """
.control
set num_threads=1
set filetype=ascii
op
write {raw}
.endc
"""


def start_nodeset(folder, header, netlist, circuit_text):
    """.nodeset lines for every plain node of the circuit at code 16, from its own plain .op.
    At slow ngspice reaches that point only through its transient op, 20-25 s a run, which
    ends before the bias servo has settled, so every later run starts from here and Newton
    converges to the DC solution in seconds. The rails must be up (vc2 - vc1 > 20 mV)."""
    raw = "start_op.raw"
    benchlib.run(folder, "start_op", f"* gm operating point, code 16\n{header}\n.include {netlist}\n"
                 f"{with_code(circuit_text, 16)}\n{OPERATING_POINT.format(raw=raw)}\n.end\n")
    last = benchlib.read_last_point(os.path.join(folder, raw))
    if "v(vc1)" not in last or "v(vc2)" not in last:
        raise BenchError("the operating point run gave no vc1 or vc2")
    if last["v(vc2)"] - last["v(vc1)"] < 0.02:
        raise BenchError(f"the rails are not up at the operating point (vc1 {last['v(vc1)']:.3f} V, "
                         f"vc2 {last['v(vc2)']:.3f} V)")
    lines = [f".nodeset {name}={value:.6g}" for name, value in last.items() if name.startswith("v(") and "#" not in name]
    return "\n".join(lines) + "\n"


def trimmed(folder, header, netlist, circuit_text):
    """(code, circuit at code, {code: G}): the trim code whose G lies nearest 50 uS x C/C_typ.
    The circuit at code carries the .nodeset lines of start_nodeset, and so does every search
    run."""
    target = {}
    tried = {}
    circuit_text = circuit_text + "\n" + start_nodeset(folder, header, netlist, circuit_text)

    def g_of(code):
        if code not in tried:
            text = with_code(circuit_text, code)
            log = benchlib.run(folder, f"search_code{code}",
                               f"* gm search, code {code}\n{header}\n.include {netlist}\n{text}\n{SEARCH}\n.end\n")
            found = benchlib.values(log)
            target["us"] = benchlib.need(found, "gm_target_us")
            tried[code] = benchlib.need(found, "g_us")
        return tried[code]

    # G rises with the code as fc does, so the trim search's rule picks the code
    g_of(16)
    code = measure.search_code(g_of, target["us"], 16, MAX_RUNS)
    return code, with_code(circuit_text, code), tried


def bench_biased(circuit_text, corner):
    """The circuit with bias_gen, its replica and the trim sources replaced by ideal bias at the
    corner's levels, vc2 at vc1 + {dvc}."""
    if corner not in BENCH_BIAS:
        raise BenchError(f"no bench bias for corner {corner}")
    kept, dropped = [], 0
    for line in circuit_text.splitlines():
        if re.match(r"(?i)^(xbias|xrep|vtrim[0-4])\s", line):
            dropped += 1
        else:
            kept.append(line)
    if dropped != 7:
        raise BenchError(f"{DECK}: expected xbias, xrep and five vtrim lines, found {dropped}")
    levels = BENCH_BIAS[corner]
    kept += [".param dvc=0.1"] + [f"vb_{net} {net} 0 {levels[net]}" for net in ("vc1", "vcm", "vx", "vbn", "vbp")]
    kept.append(f"vb_vc2 vc2 0 {{{levels['vc1']} + dvc}}")
    return "\n".join(kept)


def with_dvc(text, dvc):
    return re.sub(r"(?m)^\.param dvc=\S+$", f".param dvc={dvc:.6f}", text)


def leveled(folder, header, netlist, circuit_text):
    """(dVc, circuit at it, [(dVc, G)]): dVc at which G lies within 0.2 % of 50 uS x C/C_typ."""
    target, tried = {}, []

    def g_of(dvc):
        text = with_dvc(circuit_text, dvc)
        log = benchlib.run(folder, f"search_dvc{len(tried)}",
                           f"* gm search, dvc {dvc:.6f}\n{header}\n.include {netlist}\n{text}\n{SEARCH}\n.end\n")
        found = benchlib.values(log)
        target["us"] = benchlib.need(found, "gm_target_us")
        tried.append((dvc, benchlib.need(found, "g_us")))
        return tried[-1][1]

    g_of(DVC_START)
    try:
        dvc, _ = measure.search_level(g_of, target["us"], DVC_START)
    except measure.MeasureError as error:
        raise BenchError(f"dVc search: {error}") from None
    return dvc, with_dvc(circuit_text, dvc), tried


def body():
    bench = benchlib.Signoff()
    cell = copies.devices(CELL)
    copies.require_nets(bench.netlist, cell, TRIODE + SATURATED)
    circuit_text, control = read_deck()
    if "--bench-bias" in sys.argv[1:]:
        circuit_text = bench_biased(circuit_text, bench.corner)
        dvc, at_code, tried = leveled(bench.dir, bench.header, bench.netlist, circuit_text)
        print("searched dVc: " + ", ".join(f"{1000 * d:.2f} mV: {g:.3f} uS" for d, g in tried))
    else:
        code, at_code, tried = trimmed(bench.dir, bench.header, bench.netlist, circuit_text)
        print("searched codes: " + ", ".join(f"{c}: {g:.3f} uS" for c, g in sorted(tried.items())))
        print(f"trim_code = {code}")
    log = benchlib.run(bench.dir, "gm", deck(bench, at_code, control, "gm bench"))
    levels = dut_levels(circuit_text)
    body_text = at_code + "\n" + "\n".join(line for name in TRIODE + SATURATED
                                            for line in copies.copy_lines(name, name, cell, levels))
    log2 = benchlib.run(bench.dir, "headroom", deck(bench, body_text, sweep_control(cell), "gm headroom"))
    found = benchlib.values(log)
    found.update(benchlib.values(log2))
    for name in ("dvc_mv", "vc1_mv", "vout_cm_mv", "dut_ua", "cell_ua", "gm_target_us", "g_us", "peak_db",
                 "rail_ua_2f", "triode_margin_mv", "sat_margin_mv"):
        print(f"{name} = {benchlib.need(found, name):.6g}")


if __name__ == "__main__":
    benchlib.main(body)
