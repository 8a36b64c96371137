"""trim bench (command): the trim code is chosen once per process corner, then held.

1. At the corner's process and passives, 27 C and 1.2 V, search the 5-bit code whose -3 dB
   cutoff of the whole filter lies nearest 4.3 MHz (the cutoff rises with the code: a first
   guess from the middle code's cutoff, then single steps until two neighbours bracket the
   target, then the nearer of the two).
2. Hold that code at the corner's own supply and temperature and print:
     fc_mhz      -3 dB cutoff relative to the gain at 100 kHz
     atten_db    gain at 100 kHz minus gain at 8.6 MHz
     thd_pct     THD of the differential output for a 300 mVpp differential 1 MHz tone
     fc_raw_mhz  the cutoff at the middle code 16 (untrimmed), at the corner
   and, as extra figures, code and search_fc_mhz (the cutoff found at 27 C, 1.2 V), and
   cascode_min_ua, the least current that any regulated cascode of the eleven transconductors
   carries over the THD tone (read from bench copies of the cascodes, copies.py).
All from transistor-level simulation of solway_filter with its 2 pF loads. Every AC run must
sit at the working operating point (benchlib.check_live); at the corner the AC runs start from
the state that power-up reaches there (benchlib.live_run), and so does the THD transient.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import copies  # noqa: E402
import measure  # noqa: E402
from benchlib import BenchError  # noqa: E402

TARGET = 4.3e6
MIDDLE = 16
MAX_RUNS = 12

AC_BODY = """
{trim}
vtm tm_en 0 0
vts tm_sw 0 0
vip sigp 0 dc {{vcm_in}} ac 0.5
vin sign 0 dc {{vcm_in}} ac -0.5
.control
set num_threads=1
set wr_singlescale
option noinit
op
let n1cm_v = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n))/2
let vcm_v = v(xdut.vcm)
print n1cm_v vcm_v
ac dec 40 10k 100meg
let gdb = vdb(outp, outn)
wrdata {out} gdb
.endc
"""

THD_BODY = """
{trim}
vtm tm_en 0 0
vts tm_sw 0 0
* 300 mVpp differential, 1 MHz: 75 mV peak a side, in antiphase
vip sigp 0 dc {{vcm_in}} sin({{vcm_in}} 0.075 1meg)
vin sign 0 dc {{vcm_in}} sin({{vcm_in}} -0.075 1meg)
.control
set num_threads=1
option noinit
{saves}
tran 1n 5u 3u 1n
{least}
linearize
let vd = v(outp) - v(outn)
wrdata {out} vd
.endc
"""


def filter_levels():
    """copies.Level lists down to each transconductor of the core: {instance: levels}."""
    texts = {}
    for top in benchlib.TOPS:
        with open(os.path.join(benchlib.ROOT, top)) as stream:
            texts[top] = stream.read()
    both = "\n".join(texts.values())
    with open(copies.CELL) as stream:
        cell_ports = copies.subckt_ports(stream.read(), "transconductor")
    harness = [line.split() for line in benchlib.HARNESS.splitlines() if re.match(r"(?i)^xdut\s", line)]
    if len(harness) != 1:
        raise BenchError("the harness has no single xdut line")
    top = copies.Level("xdut", copies.subckt_ports(both, "solway_filter"), harness[0][1:-1])
    core_nets = copies.instances(both, "solway_filter", "solway_core")
    if len(core_nets) != 1:
        raise BenchError("solway_filter holds no single solway_core")
    (core_name, nets), = core_nets.items()
    core = copies.Level(core_name, copies.subckt_ports(both, "solway_core"), nets)
    cells = copies.instances(both, "solway_core", "transconductor")
    if not cells:
        raise BenchError("solway_core holds no transconductor")
    return {name: [top, core, copies.Level(name, cell_ports, nets)] for name, nets in cells.items()}


def cascode_probes(netlist_path):
    """(circuit lines, save lines, control lines): copies of every core transconductor's two
    cascodes, and the least current any of them carries over the transient, printed as
    cascode_min_ua."""
    cell = copies.devices()
    copies.require_nets(netlist_path, cell, ["xmca", "xmcb"])
    circuit, saves, control = [], ["save all"], ["let least = 1"]
    for name, levels in sorted(filter_levels().items()):
        for device in ("xmca", "xmcb"):
            tag = f"{name}_{device}"
            circuit += copies.copy_lines(tag, device, cell, levels)
            current = copies.quantity(tag, cell[device][0], "ids")
            saves.append(f"save {current}")
            control.append(f"let least = min(least, vecmin({current}))")
    control += ["let cascode_min_ua = 1e6 * least", 'echo "cascode_min_ua = $&cascode_min_ua"']
    return "\n".join(circuit), "\n".join(saves), "\n".join(control)


def ac(bench, header, code, name):
    """(freq, gain in dB) of the whole filter at a code; the operating point must be the working
    one (benchlib.live_run: at the corner from the power-up state, in the search plain first)."""
    out = os.path.join(bench.dir, f"{name}.txt")
    body = benchlib.HARNESS + AC_BODY.format(trim=benchlib.trim_sources(code), out=out)

    def make(nodeset):
        return benchlib.filter_deck(header, bench.netlist, body, f"trim AC, code {code}", nodeset)

    def judge(text):
        data = measure.read_columns(out, 2)
        benchlib.check_live(benchlib.values(text), measure.gain_at(data[:, 0], data[:, 1], 100e3), f"trim {name}")
        return data[:, 0], data[:, 1]

    return benchlib.live_run(bench, name, make, judge, plain_first=header != bench.header)


def cutoff_at(bench, header, code, name):
    freq, gain = ac(bench, header, code, name)
    return measure.cutoff(freq, gain)


def search(bench):
    """The code nearest TARGET at 27 C and 1.2 V (measure.search_code), and every code tried."""
    header = benchlib.header_at(bench.header, temp=27, vdd=1.2)
    tried = {}

    def fc(code):
        tried[code] = cutoff_at(bench, header, code, f"search_code{code}")
        return tried[code]

    return measure.search_code(fc, TARGET, MIDDLE, MAX_RUNS), tried


def body():
    bench = benchlib.Signoff()
    probes, saves, least = cascode_probes(bench.netlist)
    code, tried = search(bench)
    freq, gain = ac(bench, bench.header, code, "corner_ac")
    fc = measure.cutoff(freq, gain)
    atten = measure.attenuation(freq, gain, 8.6e6)
    raw = cutoff_at(bench, bench.header, MIDDLE, "corner_raw")
    out = os.path.join(bench.dir, "thd.txt")
    deck = benchlib.HARNESS + probes + "\n" + THD_BODY.format(trim=benchlib.trim_sources(code), out=out, saves=saves,
                                                               least=least)
    # from the power-up state where an AC run needed it (its operating point starts the transient)
    log = benchlib.run(bench.dir, "thd", benchlib.filter_deck(bench.header, bench.netlist, deck, f"trim THD, code {code}",
                                                        getattr(bench, "power_up", None) or ""))
    data = measure.read_columns(out, 2)
    thd = measure.thd(data[:, 0], data[:, 1], 1e6)
    print(f"searched codes (27 C, 1.2 V): " + ", ".join(f"{c}: {f / 1e6:.4f} MHz" for c, f in sorted(tried.items())))
    print(f"code = {code}")
    print(f"search_fc_mhz = {tried[code] / 1e6:.6g}")
    print(f"fc_mhz = {fc / 1e6:.6g}")
    print(f"atten_db = {atten:.6g}")
    print(f"thd_pct = {thd:.6g}")
    print(f"fc_raw_mhz = {raw / 1e6:.6g}")
    print(f"cascode_min_ua = {benchlib.need(benchlib.values(log), 'cascode_min_ua'):.4g}")


if __name__ == "__main__":
    benchlib.main(body)
