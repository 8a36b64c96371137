"""mc bench (command): one mismatch sample a run, against the same corner without mismatch.

signoff gives a header whose kit sections are the *_mismatch ones, seeded for this sample.
The bench simulates the whole filter at the middle trim code twice, with that header and
with the same corner's plain sections, and prints:
  gain_dev_db  gain at 1 MHz (differential output over differential input) of this sample
               minus that of the same corner without mismatch
  offset_mv    differential output offset (outp - outn) of this sample, zero differential
               input, no trim of offset
Each operating point comes from .op guided by .nodeset from the end of that circuit's own
power-up (benchlib.power_up_nodeset: a 20 us start-up transient at code 16, uic): at slow,
mismatch samples' plain .op was seen to fail or to latch (n1, n3, n5 near 0.7 V, n2, n4 at
0 V), and the nominal's .op from the sample's state fell back to ngspice's transient op.
Where ngspice still reaches it only through its transient fallback, the offset is taken at
the end of a 2 us transient instead. The nominal is the same for every sample: it is simulated
by the first sample run to need it and kept for the others (nominal_once).
"""

import hashlib
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402

CODE = 16

BODY = """
{trim}
vtm tm_en 0 0
vts tm_sw 0 0
vip sigp 0 dc {{vcm_in}} ac 0.5
vin sign 0 dc {{vcm_in}} ac -0.5
.control
set num_threads=1
op
let off = v(outp) - v(outn)
print off
let n1cm_v = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n))/2
let vcm_v = v(xdut.vcm)
print n1cm_v vcm_v
ac lin 1 1meg 1meg
let g1m = vdb(outp, outn)
print g1m
.endc
"""

TRAN = """
{trim}
vtm tm_en 0 0
vts tm_sw 0 0
vip sigp 0 dc {{vcm_in}}
vin sign 0 dc {{vcm_in}}
.control
set num_threads=1
tran 2n 2u
let offt = v(outp) - v(outn)
let offend = offt[length(offt) - 1]
print offend
.endc
"""


def sample(bench, header, name):
    """(gain at 1 MHz in dB, offset in V) at the operating point that this circuit (sample or
    nominal) reaches from its own power-up: .op guided by .nodeset from a start-up transient
    with the same header (benchlib.power_up_nodeset)."""
    nodeset = benchlib.power_up_nodeset(bench.dir, header, bench.netlist, CODE, name=f"power_up_{name}")
    body = benchlib.HARNESS + BODY.format(trim=benchlib.trim_sources(CODE))
    text = benchlib.run(bench.dir, name, benchlib.filter_deck(header, bench.netlist, body, f"mc {name}", nodeset))
    found = benchlib.values(text)
    gain, offset = benchlib.need(found, "g1m"), benchlib.need(found, "off")
    benchlib.check_live(found, gain, f"mc {name}")
    if "Transient op finished" in text or "transient op" in text.lower():
        body = benchlib.HARNESS + TRAN.format(trim=benchlib.trim_sources(CODE))
        text = benchlib.run(bench.dir, name + "_tran",
                            benchlib.filter_deck(header, bench.netlist, body, f"mc {name} offset", nodeset))
        offset = benchlib.need(benchlib.values(text), "offend")
        print(f"{name}: .op converged only through the transient fallback; offset from a 2 us transient")
    return gain, offset


def nominal_once(bench, header, measure=None, tops=benchlib.TOPS):
    """The nominal's (gain, offset): the same for every sample of a bench run, so the first run
    to finish it leaves it in the bench's folder (the parent of this run's), under a key made of
    everything that it depends on (header, cells, levels above, deck body, code); a later
    sample with the same key takes it from there, and says so. A missing, garbled or other-key
    file is recomputed. measure(bench, header, name) -> (gain, offset), by default sample()."""
    measure = measure or sample
    digest = hashlib.sha256()
    for part in [header, BODY, TRAN, str(CODE), benchlib.POWER_UP]:
        digest.update(part.encode())
    for path in [bench.netlist] + [os.path.join(benchlib.ROOT, top) for top in tops]:
        with open(path, "rb") as stream:
            digest.update(stream.read())
    key = digest.hexdigest()
    path = os.path.join(os.path.dirname(os.path.abspath(bench.dir)), "mc_nominal.json")
    try:
        with open(path) as stream:
            kept = json.load(stream)
        if kept["key"] == key:
            print(f"nominal: taken from {kept['run']} of this bench run (same key {key[:12]})")
            return float(kept["gain"]), float(kept["offset"])
    except (OSError, ValueError, KeyError, TypeError):
        pass
    gain, offset = measure(bench, header, "nominal")
    temp = f"{path}.{os.getpid()}"
    with open(temp, "w") as stream:
        json.dump({"key": key, "run": os.path.basename(os.path.abspath(bench.dir)), "gain": gain, "offset": offset},
                  stream)
    os.replace(temp, path)
    return gain, offset


def body():
    bench = benchlib.Signoff()
    nominal = benchlib.nominal_header(bench.header)
    gain, offset = sample(bench, bench.header, "sample")
    gain0, offset0 = nominal_once(bench, nominal)
    print(f"gain_1m_db = {gain:.6g}")
    print(f"gain_nominal_1m_db = {gain0:.6g}")
    print(f"offset_nominal_mv = {offset0 * 1e3:.6g}")
    print(f"gain_dev_db = {gain - gain0:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")


if __name__ == "__main__":
    benchlib.main(body)
