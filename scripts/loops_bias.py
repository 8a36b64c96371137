"""The loops of bias_gen and of the replica: loop gain and phase margin, in the whole filter.

bias_gen holds three feedback loops and the replica transconductor one more:
  bias_servo   the servo: replica -> rppd load -> difference-difference amplifier -> common-
               source stage (Miller) -> vc2 pass device -> vc2 -> replica. Broken at the pass
               device's gate (pg2): side A is the common-source stage's output with the Miller
               capacitor, side B the pass device's gate.
  bias_vc1     the vc1 regulator: OTA -> vc1 pass device -> vc1 -> OTA. Broken at the pass
               device's gate (pg1).
  bias_ref     the reference current: OTA -> M_P -> R_ref -> OTA. Broken at M_P's gate (o0).
  replica_cm   the replica's own common-mode loop (its cmo and cmi tied on rep_cm in the top),
               broken at its cmi pin; the cmfb bench covers the five integrator nodes only.
Each is measured in the whole filter (top/solway_filter.spice with the cells as signoff gives
them), all other loops closed, by double injection (loopgain.py), at trim codes 0 and 31, the
two ends: the operating point of the servo's pass device moves with the code (dVc grows with k).

Interface (for scripts/loops.py):
    cases(header_path, netlist_path, workdir) -> [(name, pm_deg, f_cross_hz), ...]
        names NAME_cCODE, e.g. "bias_servo_c31"; raises loopgain.LoopError when a run fails or
        a margin can't be decided (see loopgain.py), so the caller exits non-zero.
Run alone (by signoff as a command bench, or by hand with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set) it prints `pm_deg = X` for each loop, with `f_cross_mhz_NAME` beside it.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import loopgain  # noqa: E402
from loopgain import Break, LoopError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOPS = ("top/solway_core.spice", "top/solway_filter.spice")
CODES = (0, 31)

BREAKS = [
    Break("bias_servo", "xdut.xbias", "pg2", [("xmp2", 1)]),
    Break("bias_vc1", "xdut.xbias", "pg1", [("xmp1", 1)]),
    Break("bias_ref", "xdut.xbias", "o0", [("xmp", 1)]),
    Break("replica_cm", "xdut", "rep_cm", [("xrep", 5)]),
]


def trim_lines(code):
    """Static trim pins from the supply (trim4 = MSB)."""
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise LoopError(f"trim code {code!r} outside 0..31")
    return "\n".join(f"vtrim{b} trim{b} 0 {{vdd*{(code >> b) & 1}}}" for b in range(5))


def deck(header, netlist_path, code, ramp=False):
    """The whole filter in normal mode at a trim code, inputs at 0.26 V through 100 ohm, no analysis.

    ramp: the supply and the input common mode rise from 0 in 2 us, as in benches/startup.sp
    (for the start-up transient), else they are DC.
    """
    includes = "\n".join(f".include {os.path.join(ROOT, top)}" for top in TOPS)
    supply = "pwl(0 0 2u {vdd})" if ramp else "{vdd}"
    incm = "pwl(0 0 2u 0.26)" if ramp else "0.26"
    return f"""* loops_bias: bias_gen and replica loops, trim code {code}
{header}
* convergence aids: a 1 Tohm shunt at every node and gmin 1e-11; without them the operating
* point at slow (codes 16 and 31) did not converge
.option rshunt=1e12 gmin=1e-11
.include {netlist_path}
{includes}
vsup vdd 0 {supply}
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 tm_en tm_sw osc vdd 0 solway_filter
rsp inp sigp 100
rsn inn sign 100
vsp sigp 0 {incm}
vsn sign 0 {incm}
xcloadp outp 0 cap_cmim w=36.4u l=36.4u
xcloadn outn 0 cap_cmim w=36.4u l=36.4u
vtme tm_en 0 0
vtms tm_sw 0 0
{trim_lines(code)}
"""


def read_last_point(path):
    """{vector name: value} of the last point of an ngspice ASCII raw file (benchlib's reader;
    its failures become LoopError here)."""
    try:
        return benchlib.read_last_point(path)
    except benchlib.BenchError as error:
        raise LoopError(str(error)) from None


def started_nodeset(header, netlist_path, code, workdir):
    """.nodeset lines for every plain node, from the end of a start-up transient (uic, 25 us).

    The largest step is given (20 ns, the print step): left out, ngspice takes (tstop - tstart)/50
    = 2 ns from the saved window (24.9-25 us) for the whole transient, ten times the steps. Both
    gave the same margins to 0.1 deg at tt and slow, code 0; at fast, code 31 (the cells' common
    mode out of range there) the 2 ns run ended latched and the 20 ns run did not, both failing.

    At slow the operating point alone can land on a collapsed state of the ladder (rails off, all
    common modes at 0 V) that the circuit does not reach from power-up; the loops are measured
    about the state that the start-up reaches. Nodes of the broken nets are left out.
    """
    label = f"bias_start_c{code}"
    raw = f"{label}.raw"
    text = deck(header, netlist_path, code, ramp=True) + f"""
.control
set num_threads=1
set filetype=ascii
tran 20n 25u 24.9u 20n uic
write {raw}
.endc
.end
"""
    loopgain.run_ngspice(workdir, label, text)
    last = read_last_point(os.path.join(workdir, raw))
    need = ["v(xdut.vc1)", "v(xdut.vc2)"]
    if any(n not in last for n in need) or last["v(xdut.vc2)"] - last["v(xdut.vc1)"] < 0.02:
        raise LoopError(f"code {code}: the start-up transient did not bring up the rails (see {label}.log)")
    broken = {f"v({b.path}.{b.net})".replace("v(.", "v(") for b in BREAKS}
    lines = []
    for name, value in last.items():
        if not name.startswith("v(") or "#" in name or name in broken or name == "v(time)":
            continue
        lines.append(f".nodeset {name}={value:.6g}")
    return "\n".join(lines) + "\n"


def replica_ratio(header, netlist_path, code, nodeset, workdir):
    """Vd/V0 of the replica at a code: its differential output over its differential input, at
    the operating point found from the start-up state (the servo sets Vd = k(code) V0)."""
    text = deck(header, netlist_path, code) + nodeset + """
.control
set num_threads=1
op
let vd_v0 = (v(xdut.rout_p) - v(xdut.rout_n)) / (v(xdut.rin_p) - v(xdut.rin_n))
print vd_v0
.endc
.end
"""
    log = loopgain.run_ngspice(workdir, f"bias_ratio_c{code}", text)
    found = re.findall(r"(?m)^vd_v0\s*=\s*([-+0-9.eE]+)\s*$", log)
    if len(found) != 1:
        raise LoopError(f"code {code}: the ratio run printed no single vd_v0 (see bias_ratio_c{code}.log)")
    return float(found[0])


def trim_span(ratios):
    """k(0) and k(31) from {code: Vd/V0}: k(c) = ratio(c) / ratio(16) (second review, case 4:
    the trim must span k(0) <= 0.70 and k(31) >= 1.30 around code 16)."""
    try:
        r0, r16, r31 = ratios[0], ratios[16], ratios[31]
    except KeyError as error:
        raise LoopError(f"no Vd/V0 at code {error}") from None
    if not all(isinstance(r, float) and r > 0 for r in (r0, r16, r31)):
        raise LoopError(f"Vd/V0 not positive: {r0!r}, {r16!r}, {r31!r}")
    return r0 / r16, r31 / r16


def cases(header_path, netlist_path, workdir, codes=CODES, span=None):
    """Loop cases at each code; if span is a dict, it receives k0 and k31 (trim_span) from the
    replica's Vd/V0 at codes 0, 16 and 31."""
    with open(header_path) as stream:
        header = stream.read()
    found = []
    ratios = {}
    for code in codes:
        nodeset = started_nodeset(header, netlist_path, code, workdir)
        if span is not None:
            ratios[code] = replica_ratio(header, netlist_path, code, nodeset, workdir)
        results = loopgain.analyse(deck(header, netlist_path, code) + nodeset, BREAKS, workdir,
                                   label=f"bias_loops_c{code}", fstart=1e3, fstop=1e9, points=10)
        found += [(f"{b.name}_c{code}", results[b.name].pm_deg, results[b.name].f_cross) for b in BREAKS]
    if span is not None:
        if 16 not in ratios:
            ratios[16] = replica_ratio(header, netlist_path, 16, started_nodeset(header, netlist_path, 16, workdir),
                                       workdir)
        span["k0"], span["k31"] = trim_span(ratios)
        span["ratio16"] = ratios[16]
    return found


def main():
    return loopgain.standalone("loops_bias", cases)


if __name__ == "__main__":
    sys.exit(main())
