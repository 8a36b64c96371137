"""mc bench (command): one mismatch sample a run, against the same corner without mismatch.

signoff gives a header whose kit sections are the *_mismatch ones, seeded for this sample.
The bench simulates the whole filter at the middle trim code twice, with that header and
with the same corner's plain sections, and prints:
  gain_dev_db  gain at 1 MHz (differential output over differential input) of this sample
               minus that of the same corner without mismatch
  offset_mv    differential output offset (outp - outn) of this sample, zero differential
               input, no trim of offset
  dvc_mv       vc2 - vc1 of this sample (the servo's answer to the replica's own mismatch)
The sample takes its operating point from its own power-up: a start-up transient at code 16
with no .op (benchlib.power_up_nodeset), whose last point must be the working state, then an
.op guided by .nodeset from it, which must be live too (benchlib.check_live). A sample whose
power-up latches or dies fails the run, so the row fails. The nominal's .op starts from the
sample's state and must be live as well; where it is not, from the nominal's own power-up.
Where ngspice still reaches an operating point only through its transient fallback, the offset
is taken at the end of a 2 us transient. Nothing is shared between the runs of the bench.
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
let dvc = v(xdut.vc2) - v(xdut.vc1)
print dvc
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


def operating_point(bench, header, name, nodeset):
    """(gain at 1 MHz in dB, offset in V, vc2 - vc1 in V) from an .op guided by nodeset, which
    must be the working one (benchlib.check_live)."""
    body = benchlib.HARNESS + BODY.format(trim=benchlib.trim_sources(CODE))
    text = benchlib.run(bench.dir, name, benchlib.filter_deck(header, bench.netlist, body, f"mc {name}", nodeset))
    found = benchlib.values(text)
    gain, offset, dvc = benchlib.need(found, "g1m"), benchlib.need(found, "off"), benchlib.need(found, "dvc")
    benchlib.check_live(found, gain, f"mc {name}")
    if "transient op" in text.lower():
        tran = benchlib.HARNESS + TRAN.format(trim=benchlib.trim_sources(CODE))
        text = benchlib.run(bench.dir, name + "_tran",
                            benchlib.filter_deck(header, bench.netlist, tran, f"mc {name} offset", nodeset))
        offset = benchlib.need(benchlib.values(text), "offend")
        print(f"{name}: .op converged only through the transient fallback; offset from a 2 us transient")
    return gain, offset, dvc


def own_power_up(bench, header, name):
    return benchlib.power_up_nodeset(bench.dir, header, bench.netlist, CODE, name=f"power_up_{name}")


def body():
    bench = benchlib.Signoff()
    state = own_power_up(bench, bench.header, "sample")
    gain, offset, dvc = operating_point(bench, bench.header, "sample", state)
    # the nominal's .op starts from the sample's state, its own power-up only where that fails
    nominal = benchlib.nominal_header(bench.header)
    try:
        gain0, offset0, dvc0 = operating_point(bench, nominal, "nominal", state)
    except BenchError as error:
        print(f"nominal from the sample's state: {error}; once more from its own power-up", file=sys.stderr)
        gain0, offset0, dvc0 = operating_point(bench, nominal, "nominal_own", own_power_up(bench, nominal, "nominal"))
    print(f"gain_1m_db = {gain:.6g}")
    print(f"gain_nominal_1m_db = {gain0:.6g}")
    print(f"offset_nominal_mv = {offset0 * 1e3:.6g}")
    print(f"dvc_nominal_mv = {dvc0 * 1e3:.6g}")
    print(f"gain_dev_db = {gain - gain0:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")
    print(f"dvc_mv = {dvc * 1e3:.6g}")


if __name__ == "__main__":
    benchlib.main(body)
