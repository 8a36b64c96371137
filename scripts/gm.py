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
Any failed simulation or measurement exits non-zero (benchlib.main).
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import measure  # noqa: E402
from benchlib import BenchError  # noqa: E402

DECK = os.path.join(benchlib.ROOT, "benches", "gm.sp")
CELL = os.path.join(benchlib.ROOT, "cells", "transconductor.spice")
MAX_RUNS = 8
TRIODE = ["xm1a", "xm2a", "xm1b", "xm2b"]
SATURATED = ["xmca", "xmcb", "xma1a", "xma2a", "xmta", "xpa1a", "xpa2a", "xpo1a", "xpo2a", "xnma", "xnoa",
             "xma1b", "xma2b", "xmtb", "xpa1b", "xpa2b", "xpo1b", "xpo2b", "xnmb", "xnob"]
# the DUT's ports as wired in benches/gm.sp
PORTS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "cmo": "cmn", "cmi": "cmn",
         "vc1": "vc1_d", "vc2": "vc2_d", "vcm": "vcm", "vx": "vx", "vbn": "vbn", "vbp": "vbp",
         "vdd": "vdd_d", "vss": "0"}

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


def devices(path=CELL):
    """{name: (model, d, g, s, b, size text)} of the MOS devices in the cell's schematic."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = {}
    for name, d, g, s, b, model, size in re.findall(
            r"(?m)^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", text):
        found[name.lower()] = (model, d, g, s, b, size)
    return found


def copies(names, cell):
    """Bench copies of the named cell devices, terminals driven from the DUT's nets."""
    lines = []
    for name in names:
        if name not in cell:
            raise BenchError(f"no device {name} in {CELL}")
        model, *terminals, size = cell[name]
        nodes = []
        for role, net in zip("dgsb", terminals):
            node = f"cp_{name}_{role}"
            source = PORTS.get(net.lower(), f"xdut.{net.lower()}")
            lines.append(f"ecp_{name}_{role} {node} 0 {source} 0 1")
            nodes.append(node)
        lines.append(f"xcp_{name} {' '.join(nodes)} {model} {size}")
    return "\n".join(lines)


def quantity(name, cell, what):
    return f"@n.xcp_{name}.n{cell[name][0]}[{what}]"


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


def body():
    bench = benchlib.Signoff()
    try:
        with open(DECK) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"cannot read {DECK}: {error}") from None
    circuit_text, control = circuit(text)
    target = {}

    def g_at(code):
        log = benchlib.run(bench.dir, f"search_code{code}",
                           deck(bench, with_code(circuit_text, code), SEARCH, f"gm search, code {code}"))
        found = benchlib.values(log)
        target["us"] = benchlib.need(found, "gm_target_us")
        return benchlib.need(found, "g_us")

    # G rises with the code as fc does, so the trim search's rule picks the code
    tried = {}

    def g_of(code):
        if code not in tried:
            tried[code] = g_at(code)
        return tried[code]

    g_of(16)
    code = measure.search_code(g_of, target["us"], 16, MAX_RUNS)
    print("searched codes: " + ", ".join(f"{c}: {g:.3f} uS" for c, g in sorted(tried.items())))
    print(f"trim_code = {code}")
    log = benchlib.run(bench.dir, "gm", deck(bench, with_code(circuit_text, code), control, "gm bench"))
    cell = devices()
    body_text = with_code(circuit_text, code) + "\n" + copies(TRIODE + SATURATED, cell)
    log2 = benchlib.run(bench.dir, "headroom", deck(bench, body_text, sweep_control(cell), "gm headroom"))
    found = benchlib.values(log)
    found.update(benchlib.values(log2))
    for name in ("dvc_mv", "vc1_mv", "vout_cm_mv", "dut_ua", "cell_ua", "gm_target_us", "g_us", "peak_db",
                 "rail_ua_2f", "triode_margin_mv", "sat_margin_mv"):
        print(f"{name} = {benchlib.need(found, name):.6g}")


if __name__ == "__main__":
    benchlib.main(body)
