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


def filter_deck(header, netlist, body, title="solway_filter bench"):
    """A whole deck: header, the cells, the levels above, then the bench's own lines."""
    includes = "\n".join(f".include {os.path.join(ROOT, top)}" for top in TOPS)
    return f"* {title}\n{header}\n.include {netlist}\n{includes}\n{body}\n.end\n"


# The whole filter as the benches drive it: supply from {vdd}; inputs through 100 ohm a side
# from a source at the common mode vcm_in = 0.26 V; each output into the ADC's 2 pF (cap_cmim,
# 36.4 um square); test mode off unless a bench says otherwise.
HARNESS = """
.param vcm_in=0.26
vsup vdd 0 {vdd}
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 tm_en tm_sw osc vdd 0 solway_filter
rsp inp sigp 100
rsn inn sign 100
xcloadp outp 0 cap_cmim w=36.4u l=36.4u
xcloadn outn 0 cap_cmim w=36.4u l=36.4u
"""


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
