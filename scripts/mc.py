"""mc bench (command): one mismatch sample a run, against the same corner without mismatch.

signoff gives a header whose kit sections are the *_mismatch ones, seeded for this sample.
The bench simulates the whole filter at the middle trim code twice, with that header and
with the same corner's plain sections, and prints:
  gain_dev_db  gain at 1 MHz (differential output over differential input) of this sample
               minus that of the same corner without mismatch
  offset_mv    differential output offset (outp - outn) of this sample, zero differential
               input, no trim of offset
The operating point comes from .op; where ngspice reaches it only through its transient
fallback, the offset is taken at the end of a 2 us transient instead.
"""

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
    body = benchlib.HARNESS + BODY.format(trim=benchlib.trim_sources(CODE))
    text = benchlib.run(bench.dir, name, benchlib.filter_deck(header, bench.netlist, body, f"mc {name}"))
    found = benchlib.values(text)
    gain, offset = benchlib.need(found, "g1m"), benchlib.need(found, "off")
    benchlib.check_live(found, gain, f"mc {name}")
    if "Transient op finished" in text or "transient op" in text.lower():
        body = benchlib.HARNESS + TRAN.format(trim=benchlib.trim_sources(CODE))
        text = benchlib.run(bench.dir, name + "_tran", benchlib.filter_deck(header, bench.netlist, body, f"mc {name} offset"))
        offset = benchlib.need(benchlib.values(text), "offend")
        print(f"{name}: .op converged only through the transient fallback; offset from a 2 us transient")
    return gain, offset


def body():
    bench = benchlib.Signoff()
    nominal = benchlib.nominal_header(bench.header)
    gain, offset = sample(bench, bench.header, "sample")
    gain0, offset0 = sample(bench, nominal, "nominal")
    print(f"gain_1m_db = {gain:.6g}")
    print(f"gain_nominal_1m_db = {gain0:.6g}")
    print(f"offset_nominal_mv = {offset0 * 1e3:.6g}")
    print(f"gain_dev_db = {gain - gain0:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")


if __name__ == "__main__":
    benchlib.main(body)
