"""loops bench (command): the phase margin of every feedback loop but the five CM loops.

It gathers the loop cases of the blocks, each measured by double injection (loopgain.py):
  loops_cascode.cases   the two regulated-cascode loops of one loaded transconductor and the
                        local common-mode loops of a node, broken jointly
  loops_bias.cases      bias_gen's servo, vc1 regulator and reference loops, and the replica's
                        own common-mode loop, in the whole filter at trim codes 0 and 31
and prints `pm_deg = X` for each (signoff judges every value: loops.pm_deg is the least),
with `loop_NAME_pm_deg` and `f_cross_mhz_NAME` beside it; and the trim's span as bias_gen
makes it in the whole filter (second review, case 4): k0 = k(0) and k31 = k(31), k(c) the
replica's Vd/V0 at code c over that at code 16 (ratio16), each from an .op at the state that
the start-up reaches. Any case that fails to run, or
whose margin can't be decided, makes the bench exit non-zero.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import loops_bias  # noqa: E402
import loops_cascode  # noqa: E402

GROUPS = (("cascode", loops_cascode.cases), ("bias", loops_bias.cases))


def body():
    bench = benchlib.Signoff()
    found = []
    span = {}
    for label, cases in GROUPS:
        folder = os.path.join(bench.dir, label)
        os.makedirs(folder, exist_ok=True)
        if cases is loops_bias.cases:
            found += cases(bench.header_path, bench.netlist, folder, span=span)
        else:
            found += cases(bench.header_path, bench.netlist, folder)
    if not found:
        raise benchlib.BenchError("no loop was measured")
    for name, pm, fcross in found:
        print(f"loop_{name}_pm_deg = {pm:.4g}")
        print(f"f_cross_mhz_{name} = {fcross / 1e6:.4g}")
    for name, pm, fcross in found:
        print(f"pm_deg = {pm:.4g}")
    # the trim's span (the project's own rows trim_span_low and trim_span_high)
    print(f"ratio16 = {span['ratio16']:.5g}")
    print(f"k0 = {span['k0']:.5g}")
    print(f"k31 = {span['k31']:.5g}")


if __name__ == "__main__":
    benchlib.main(body)
