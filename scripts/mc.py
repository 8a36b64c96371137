"""mc bench (command): one mismatch sample a run, against the same corner without mismatch.

signoff gives a header whose kit sections are the *_mismatch ones, seeded for this sample.
The bench simulates the whole filter at the middle trim code twice, with that header and
with the same corner's plain sections, and prints:
  gain_dev_db  gain at 1 MHz (differential output over differential input) of this sample
               minus that of the same corner without mismatch
  offset_mv    differential output offset (outp - outn) of this sample, zero differential
               input, no trim of offset
Each operating point comes from .op guided by .nodeset from the end of a power-up
(benchlib.power_up_nodeset: a start-up transient at code 16, uic): the nominal's own, and for the
sample the nominal's state first, then, if the sample's .op from there fails or is not the
working one, the sample's own power-up. At slow, mismatch samples' plain .op was seen to fail
or to latch (n1, n3, n5 near 0.7 V, n2, n4 at 0 V). Where ngspice still reaches an operating
point only through its transient fallback, the offset is taken at the end of a 2 us transient.
The nominal is the same for every sample: it is simulated by the first sample run to need it
and kept, with its power-up state, for the others (nominal_once).
"""

import hashlib
import json
import os
import re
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


def sample(bench, header, name, start=None):
    """(gain at 1 MHz in dB, offset in V, the .nodeset used) of this circuit (sample or nominal).

    The operating point is an .op guided by .nodeset: from start (the nominal's power-up state)
    if given and that .op is the working one; else from this circuit's own power-up (a start-up
    transient with the same header, benchlib.power_up_nodeset)."""
    body = benchlib.HARNESS + BODY.format(trim=benchlib.trim_sources(CODE))

    def at(nodeset, label):
        text = benchlib.run(bench.dir, label, benchlib.filter_deck(header, bench.netlist, body, f"mc {label}", nodeset))
        found = benchlib.values(text)
        gain, offset = benchlib.need(found, "g1m"), benchlib.need(found, "off")
        benchlib.check_live(found, gain, f"mc {label}")
        if "Transient op finished" in text or "transient op" in text.lower():
            tran = benchlib.HARNESS + TRAN.format(trim=benchlib.trim_sources(CODE))
            text = benchlib.run(bench.dir, label + "_tran",
                                benchlib.filter_deck(header, bench.netlist, tran, f"mc {label} offset", nodeset))
            offset = benchlib.need(benchlib.values(text), "offend")
            print(f"{label}: .op converged only through the transient fallback; offset from a 2 us transient")
        return gain, offset

    if start:
        try:
            return (*at(start, name), start)
        except benchlib.BenchError as error:
            print(f"{name}: from the nominal's power-up state: {error}; once more from its own power-up",
                  file=sys.stderr)
    nodeset = benchlib.power_up_nodeset(bench.dir, header, bench.netlist, CODE, name=f"power_up_{name}")
    return (*at(nodeset, f"{name}_own" if start else name), nodeset)


def nominal_once(bench, header, measure=None, tops=benchlib.TOPS):
    """The nominal's (gain, offset, .nodeset of its power-up state): the same for every sample of a
    bench run, so the first run
    to finish it leaves it in the bench's folder (the parent of this run's), under a key made of
    everything that it depends on (header but its seed, cells, levels above, deck body, code); a later
    sample with the same key takes it from there, and says so. A missing, garbled or other-key
    file is recomputed. measure(bench, header, name) -> (gain, offset, nodeset), by default sample()."""
    measure = measure or sample
    digest = hashlib.sha256()
    # the header without its comment lines and the sample's seed (a run without mismatch does not
    # draw from it): else every sample would have a key of its own
    plain = "\n".join(re.sub(r"\bseed=\S+\s*", "", line) for line in header.splitlines() if not line.startswith("*"))
    for part in [plain, BODY, TRAN, str(CODE), benchlib.POWER_UP]:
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
            return float(kept["gain"]), float(kept["offset"]), str(kept["nodeset"])
    except (OSError, ValueError, KeyError, TypeError):
        pass
    gain, offset, nodeset = measure(bench, header, "nominal")
    temp = f"{path}.{os.getpid()}"
    with open(temp, "w") as stream:
        json.dump({"key": key, "run": os.path.basename(os.path.abspath(bench.dir)), "gain": gain, "offset": offset,
                   "nodeset": nodeset}, stream)
    os.replace(temp, path)
    return gain, offset, nodeset


def body():
    bench = benchlib.Signoff()
    nominal = benchlib.nominal_header(bench.header)
    gain0, offset0, start = nominal_once(bench, nominal)
    gain, offset, _ = sample(bench, bench.header, "sample", start)
    print(f"gain_1m_db = {gain:.6g}")
    print(f"gain_nominal_1m_db = {gain0:.6g}")
    print(f"offset_nominal_mv = {offset0 * 1e3:.6g}")
    print(f"gain_dev_db = {gain - gain0:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")


if __name__ == "__main__":
    benchlib.main(body)
