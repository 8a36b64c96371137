"""loops bench (command): the phase margin of every feedback loop but the five CM loops.

It gathers the loop cases of the blocks, each measured by double injection (loopgain.py):
  loops_cascode.cases   the two regulated-cascode loops of one loaded transconductor and the
                        local common-mode loops of a node, broken jointly
  loops_bias.cases      bias_gen's servo, vc1 regulator and reference loops, and the replica's
                        own common-mode loop, in the whole filter at trim codes 0, 16, 31
and prints `pm_deg = X` for each (signoff judges every value: loops.pm_deg is the least),
with `loop_NAME_pm_deg` and `f_cross_mhz_NAME` beside it. Any case that fails to run, or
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
    for label, cases in GROUPS:
        folder = os.path.join(bench.dir, label)
        os.makedirs(folder, exist_ok=True)
        found += cases(bench.header_path, bench.netlist, folder)
    if not found:
        raise benchlib.BenchError("no loop was measured")
    for name, pm, fcross in found:
        print(f"loop_{name}_pm_deg = {pm:.4g}")
        print(f"f_cross_mhz_{name} = {fcross / 1e6:.4g}")
    for name, pm, fcross in found:
        print(f"pm_deg = {pm:.4g}")


if __name__ == "__main__":
    benchlib.main(body)
