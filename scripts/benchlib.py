"""What the command benches share: signoff's environment, the whole-filter deck, ngspice runs.

A command bench is run by signoff once for each corner (and mismatch sample) with
SIGNOFF_HEADER (models, temperature, seed, .param vdd), SIGNOFF_NETLIST (the cells, as signoff
simulates them) and SIGNOFF_DIR (its run folder) set. It writes its decks in SIGNOFF_DIR,
runs ngspice there, and exits non-zero when a simulation fails (BenchError).
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOPS = ("top/solway_core.spice", "top/solway_filter.spice")

# Lines of an ngspice log that make its results worthless (a failed measure is handled apart).
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    """A simulation failed or gave nothing to measure."""


class Signoff:
    """The environment that signoff gives a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.header_path = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.dir = environ["SIGNOFF_DIR"]
        self.corner = environ.get("SIGNOFF_CORNER", "?")
        with open(self.header_path) as stream:
            self.header = stream.read()
        if not os.path.isfile(self.netlist):
            raise BenchError(f"no netlist at {self.netlist}")
        self.vdd = float(environ.get("SIGNOFF_VDD") or header_value(self.header, "vdd"))
        self.temp = float(environ.get("SIGNOFF_TEMP") or header_value(self.header, "temp"))


def header_value(header, name):
    if name == "temp":
        match = re.search(r"(?m)^\.temp\s+(\S+)", header)
    else:
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", header)
    if not match:
        raise BenchError(f"the header sets no {name}")
    return float(match[1])


def header_at(header, temp=None, vdd=None):
    """The header with its temperature and supply replaced (the process and passives kept)."""
    if temp is not None:
        header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", header)
        if count != 1:
            raise BenchError("the header has no single .temp line")
    if vdd is not None:
        header, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header)
        if count != 1:
            raise BenchError("the header has no single .param vdd line")
    return header


def nominal_header(header):
    """The same corner without mismatch: the kit's *_mismatch sections replaced by the plain ones."""
    plain, count = re.subn(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", header)
    if count == 0:
        raise BenchError("the header loads no mismatch section, so this run has no mismatch to compare")
    return plain


def trim_sources(code):
    """Static trim pins from the supply: trim4 is the most significant bit."""
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} outside 0..31")
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5))


def filter_deck(header, netlist, body, title="solway_filter bench", nodeset=""):
    """A whole deck: header, the cells, the levels above, .nodeset lines if any, then the
    bench's own lines."""
    includes = "\n".join(f".include {os.path.join(ROOT, top)}" for top in TOPS)
    return f"* {title}\n{header}\n.include {netlist}\n{includes}\n{nodeset}{body}\n.end\n"


PLACEHOLDER = re.compile(r"@([a-z][a-z0-9_]*)@")


def template(path):
    """(title, body) of a deck template: the title line without its '*', and the lines between
    it and .end, whose @key@ fields fill() replaces."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the deck template: {error}") from None
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not lines[0].startswith("*") or not ends:
        raise BenchError(f"{path}: not a deck (a title line first, .end last)")
    return lines[0].lstrip("* ").strip(), "\n" + "\n".join(lines[1:ends[-1]]) + "\n"


def fill(text, **values):
    """text with each @key@ replaced by str(values[key]); a field without a value, or a value
    that no field takes, fails."""
    fields = set(PLACEHOLDER.findall(text))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise BenchError(f"template fields without a value: {sorted(missing)}; values without a field: {sorted(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


# The whole filter as the benches drive it (benches/harness.inc, shared with the plain decks):
# supply from {vdd}, inputs through 100 ohm a side from the bench's nodes sigp and sign, each
# output into the ADC's 2 pF; test mode off unless a bench says otherwise.
HARNESS_PATH = os.path.join(ROOT, "benches", "harness.inc")


def harness(path=HARNESS_PATH):
    """The harness lines, read from benches/harness.inc; a missing or empty file fails."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"cannot read the harness: {error}") from None
    if "xdut " not in text or "solway_filter" not in text:
        raise BenchError(f"{path} does not instantiate solway_filter as xdut")
    return "\n" + text


HARNESS = harness()


# Power-up of the whole filter as the startup bench drives it (supply 0 to vdd in 2 us through
# 1 ohm, the input common mode ramping with it through 100 ohm a side, 2 pF loads, trim pins
# through 1 kohm from the supply, tm_en low, tm_sw low or through 1 kohm from the supply): the
# state the circuit reaches from power-up.
POWER_UP = """
vramp vsrc 0 pwl(0 0 2u {{vdd}})
rsrc vsrc vdd 1
vcmi cmi 0 pwl(0 0 2u 0.26)
rsp inp cmi 100
rsn inn cmi 100
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 tm_en tm_sw osc vdd 0 solway_filter
xcloadp outp 0 cap_cmim w=36.4u l=36.4u
xcloadn outn 0 cap_cmim w=36.4u l=36.4u
{trim}
vtm tm_en 0 0
{test_switches}
.control
set num_threads=1
set filetype=ascii
tran 10n {t_end} {t_save} {tmax} uic
write {raw}
.endc
"""
# The power-up runs 13 us past the 2 us ramp: the startup bench's 1 % settling takes 6-17 us after
# the ramp over the corners, and the state reached is only the .op's starting guess (the .op then
# solves exactly about it), so it need not have settled to 1 %.
POWER_UP_END = 15e-6
# The largest step is given (by default ngspice would take (tstop - tstart)/50, 2 ns here, and
# the run ~4 times as long): 5 ns; with 10 ns, as in the startup bench, half the mismatch samples
# at slow stopped with "timestep too small" at ~11 us (a node's common mode falling from 0.7 V,
# the cascodes of a cell beside it shut). Where 5 ns stops so, once more with 2 ns.
POWER_UP_TMAX = (5e-9, 2e-9)


def read_last_point(path):
    """{vector name: value} of the last point of an ngspice ASCII raw file (real data)."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(nvars)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice ASCII raw file") from None
    tokens = " ".join(lines[values:]).split()
    if npts < 1 or len(tokens) != npts * (nvars + 1):
        raise BenchError(f"{path}: {len(tokens)} numbers for {npts} points of {nvars} vectors")
    last = tokens[-(nvars + 1):]
    try:
        if int(last[0]) != npts - 1:
            raise ValueError
        numbers = [float(x) for x in last[1:]]
    except ValueError:
        raise BenchError(f"{path}: garbled last point") from None
    return dict(zip(names, numbers))


def nodeset_lines(last, vcm_tolerance=0.1):
    """.nodeset lines for every plain node voltage of a run's last point, after checking that
    the point is the working state: rails up (vc2 - vc1 > 20 mV) and node 1's common mode
    within vcm_tolerance of vcm."""
    need = ["v(xdut.vc1)", "v(xdut.vc2)", "v(xdut.vcm)", "v(xdut.xcore.n1p)", "v(xdut.xcore.n1n)"]
    missing = [n for n in need if n not in last]
    if missing:
        raise BenchError(f"the power-up run gave no {', '.join(missing)}")
    n1cm = (last["v(xdut.xcore.n1p)"] + last["v(xdut.xcore.n1n)"]) / 2
    if last["v(xdut.vc2)"] - last["v(xdut.vc1)"] < 0.02 or abs(n1cm - last["v(xdut.vcm)"]) > vcm_tolerance:
        raise BenchError(f"power-up did not reach the working state (vc1 {last['v(xdut.vc1)']:.3f} V, "
                         f"vc2 {last['v(xdut.vc2)']:.3f} V, node 1 common mode {n1cm:.3f} V, "
                         f"vcm {last['v(xdut.vcm)']:.3f} V)")
    # the filter's own nodes only (the power-up deck's sources differ from a bench's), and no
    # device-internal nodes (their names carry '#')
    lines = [f".nodeset {name}={value:.6g}" for name, value in last.items()
             if name.startswith("v(xdut.") and "#" not in name]
    return "\n".join(lines) + "\n"


def power_up_nodeset(folder, header, netlist, code, name="power_up", test=False):
    """.nodeset lines from the end of a power-up transient (uic) of the whole filter at a trim
    code: where the filter has more than one DC solution (latched common-mode states were seen
    at slow with mismatch: n1, n3, n5 high and n2, n4 at 0 V), an .op guided by these finds
    the one that power-up reaches.
    test: the test switches closed (tm_sw through 1 kohm from the ramping supply), neg_gm off."""
    raw = f"{name}.raw"
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} outside 0..31")
    # trim pins through 1 kohm from the ramping supply or ground, as in the startup bench
    pins = "\n".join(f"rt{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 1k" for bit in range(5))
    switches = "rts tm_sw vdd 1k" if test else "vts tm_sw 0 0"
    for k, tmax in enumerate(POWER_UP_TMAX):
        body = POWER_UP.format(trim=pins, t_end=f"{POWER_UP_END:.6g}", t_save=f"{POWER_UP_END - 0.1e-6:.6g}",
                               tmax=f"{tmax:.6g}", raw=raw, test_switches=switches)
        try:
            run(folder, name, filter_deck(header, netlist, body, f"power-up, code {code}"))
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or k == len(POWER_UP_TMAX) - 1:
                raise
            print(f"{name}: {error}; once more with a largest step of {POWER_UP_TMAX[k + 1]:g} s", file=sys.stderr)
    return nodeset_lines(read_last_point(os.path.join(folder, raw)))


def run(folder, name, deck, may_fail=()):
    """Write and run one deck; return ngspice's output. Raise BenchError on any error line."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(text)
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    failed = [m for m in re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)]
    failed = [a or b for a, b in failed if (a or b).lower() not in may_fail]
    if done.returncode != 0 or errors or failed:
        why = errors[:2] or [f"measure {name} failed" for name in failed[:2]] or [f"exit code {done.returncode}"]
        raise BenchError(f"ngspice, deck {path}: {'; '.join(why)}")
    return text


def values(text):
    """{name: last value} of the 'name = number' lines of a log."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text):
        found[name.lower()] = float(number)
    return found


def need(found, name):
    if name not in found:
        raise BenchError(f"the run printed no {name}")
    return found[name]


def check_live(found, gain_db, what, tolerance=0.1, least_gain_db=-20.0):
    """The operating point must be the live one: node 1's common mode within tolerance of vcm
    (n1cm_v, vcm_v printed by the deck) and a passband gain above least_gain_db. A dead DC
    state of the filter (seen at slow: every node near 0 V) must fail the run, not give figures."""
    cm, vcm = need(found, "n1cm_v"), need(found, "vcm_v")
    if abs(cm - vcm) > tolerance or not gain_db > least_gain_db:
        raise BenchError(f"{what}: not the live operating point (node 1 common mode {cm:.3f} V, vcm {vcm:.3f} V, "
                         f"gain {gain_db:.1f} dB)")


def bench_power_up(bench, test=False):
    """The corner's power-up .nodeset lines (power_up_nodeset at code 16), once a bench run, in
    normal mode or with the test switches closed (test).
    The whole filter's .op starts from them because ngspice's gmin and source stepping do not
    reach its operating point at slow, and its transient op then takes a minute or more a deck
    and stops short of the DC solution (notes/failures.md)."""
    attribute = "test_power_up" if test else "power_up"
    if getattr(bench, attribute, None) is None:
        setattr(bench, attribute, power_up_nodeset(bench.dir, bench.header, bench.netlist, 16,
                                                   name="power_up_test" if test else "power_up", test=test))
    return getattr(bench, attribute)


def live_run(bench, name, make_deck, judge, plain_first=False):
    """Run make_deck(nodeset) and judge(text) the result (check_live and the like, raising
    BenchError on a latched or dead operating point). First from the state that power-up
    reaches at the corner (bench_power_up), and only if that run fails or its operating point
    is not the working one, once more with no .nodeset; the log says so. plain_first: the other
    order, for decks away from the corner's own header (the trim search at 27 C and 1.2 V,
    where gmin stepping finds the point) and for runs whose solver refuses .nodeset (KLU).
    Returns judge's value."""
    def guided():
        return judge(run(bench.dir, name + "_pu", make_deck(bench_power_up(bench))))

    def plain():
        return judge(run(bench.dir, name, make_deck("")))

    first, second = (plain, guided) if plain_first else (guided, plain)
    try:
        return first()
    except BenchError as error:   # a failed .op ("timestep too small") or a latched one
        again = "from the power-up state" if plain_first else "with no .nodeset"
        print(f"{name}: {error}; repeated {again}", file=sys.stderr)
    return second()


def built(path, sources, target):
    """path, a build product, if it exists and no source is newer than it; else BenchError
    naming the make target that builds it."""
    if not os.path.isfile(path):
        raise BenchError(f"no {os.path.basename(path)} at {path}: run `make {target}`")
    stale = [source for source in sources if os.path.getmtime(source) > os.path.getmtime(path)]
    if stale:
        raise BenchError(f"{path} is older than {', '.join(stale)}: run `make {target}`")
    return path


def main(body):
    """Run a bench's body; any BenchError becomes a message on stderr and exit code 1."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:  # a measurement that could not be made (MeasureError) fails too
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
