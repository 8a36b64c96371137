"""Loop gain and phase margin of a feedback loop in an ngspice netlist, by double injection.

A loop is broken at one net by a probe; two AC analyses (a voltage injected in series, a current
injected into the junction) give the voltage and current return ratios Tv and Ti, and
Middlebrook's double-injection result combines them into the loop gain with the loading of both
sides of the break counted:

    T = (Tv*Ti - 1) / (Tv + Ti + 2)

so neither a low-impedance (voltage-driven) nor a high-impedance (current-driven) break point
needs an assumption about which side loads which. The product files are never touched: a net
inside a subcircuit instance is broken in a probed copy of that subcircuit (and of each parent
on the instance path), made for the probed instance alone, with the two split ends brought out
as extra ports; the probe sits at the top level of the deck.

Conventions
  Side A of a break is the driver (the loop's output at the break, e.g. an amplifier's output);
  side B is the load (the loop's input there, e.g. a gate). Every pin on the net stays on side A
  except those listed in Break.load. The probe at the top level is
      vprb_T_am  prb_T_a prb_T_j  dc 0 ac 0    ammeter: i_A, from side A into the junction j
      vprb_T_vz  prb_T_b prb_T_j  dc 0 ac 0    voltage injection: v(b) - v(j) = vz
      iprb_T     0 prb_T_j        dc 0 ac 0    current injection into j
  (T = the break's name). At DC every probe is a short, so the operating point is the closed
  loop's. Voltage injection (vz = 1): Tv = -v(j)/v(b). Current injection (iz = 1):
  Ti = -i_A/i_B with i_B = -i(vprb_T_vz), the current from j into side B. T is the return ratio
  with the loop's sign inside: a negative-feedback loop has T > 0 at low frequency.

Phase margin: at each frequency where |T| crosses 1 (found by linear interpolation of |T| in dB
and of the phase against log frequency), the margin is 180 deg - |phase(T)|, with the phase
unwrapped from the lowest frequency, where it is taken in (-180, 180]; PM is the least of these
margins and f_cross the frequency of that crossing. One crossing is the usual case; a loop
embedded in slower or faster loops may cross more than once (e.g. |T| below 1 at low frequency
where another loop holds the node, above 1 in mid band). Stability is checked on the Nyquist
plot: the unwrapped angle of 1 + T from the lowest to the highest frequency, with T(0) taken as
positive real and reached without circling -1, counts the encirclements of -1 (an open-loop
stable loop, P = 0, is assumed: a broken loop whose remainder is unstable can't be judged from
T). A positive PM needs no encirclement, a PM <= 0 comes with one (then the negative PM is
returned: the loop is unstable); a disagreement raises LoopError.
What can't be decided raises LoopError (a bench then fails; it never prints a margin):
  - |T| never crosses 1 in the sweep, or is still >= 1 at its top (widen the sweep);
  - at the lowest frequency the phase is outside (-150, 90] deg, i.e. the loop is not a
    negative-feedback loop there (positive feedback, or the sweep starts too high);
  - the margins and the encirclement count disagree;
  - missing, garbled or non-finite simulation output, a failed simulation, a bad break spec,
    a deck in which another source has an AC value (it would drive the loop too).

Several loops in one deck: all breaks get their probes at once (each probe is a short while
it is not driven), so every loop is measured with all the others closed. One ngspice run does
one operating point and then, for each loop, the two AC analyses (sources switched by
`alter`). A Mode drives several breaks together with weights +-1 (a joint mode such as all
common-mode loops of a filter in the same sign, or alternating): Tv and Ti are then taken from
the weighted sums of the probe quantities, which is exact for an eigenvector of the loops'
coupling and a look otherwise.

API
  Break(name, path, net, load, port=False)
      name   a short tag (letters, digits, _), unique in the deck
      path   instance path to the subcircuit holding the net, dot-separated, e.g. "xdut" or
             "xfilt.xcore"; "" for a net at the deck's top level
      net    the net's name inside that subcircuit; one of its ports only with port=True,
             when side A is the port's whole net (its other pins inside and everything
             outside), joined to the probe by a 0 V source in the probed copy
      load   the pins that move to side B: a list of (element name, node index) with the index
             counted from 0 over the element's nodes (for X instances, the pins before the
             subcircuit name; R C L V I D B: 2 nodes, E G: 4, F H: 2, M: 4, Q: 3), or a
             callable pred(element, model, index, nodes) -> bool (model: the subcircuit name of
             an X instance, else ""; nodes: the element's nets, in order), which can pick the
             pins by the nets of their devices where the device names are not known (an
             extracted cell). Each listed pin must be on the net; both sides must keep a pin.
  Mode(name, weights)                  weights: {break name: +1 or -1}
  probe_deck(deck, breaks, base_dir)   the deck text with probed subcircuit copies and the
                                       probes added (no analysis); base_dir resolves .include
  analyse(deck, breaks, workdir, label="loopgain", fstart=1e3, fstop=1e10, points=40,
          modes=(), runner=run_ngspice, singles=True) -> {name: LoopResult}
      deck: a complete deck (title line first) with no .control section and no .end; it is
      written, probed and run in workdir (label.sp, label.log, label_N.txt).
      singles: True analyses every break alone as well as the modes; False only the modes
      (for breaks that mean something only together, such as the halves of one common-mode
      loop); a list of break names, those alone.
      strict=True: a loop whose margin can't be decided raises LoopError (naming the loop);
      strict=False: its LoopResult has pm_deg = f_cross = nan and the reason in .error (for
      loops that are only looked at; a bench never prints such a result as a margin).
  LoopResult: name, freq (Hz), t (complex T), tv, ti, pm_deg, f_cross (Hz), dc_db (|T| at
      fstart, in dB), error
  margin(freq, t) -> (pm_deg, f_cross)
  middlebrook(tv, ti) -> t
  run_ngspice(workdir, label, deck) -> log text; raises LoopError on any failure
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np


class LoopError(Exception):
    """A loop gain or margin that could not be established."""


@dataclass
class Break:
    name: str
    path: str
    net: str
    load: object
    port: bool = False


@dataclass
class Mode:
    name: str
    weights: dict


@dataclass
class LoopResult:
    name: str
    freq: np.ndarray
    t: np.ndarray
    tv: np.ndarray
    ti: np.ndarray
    pm_deg: float
    f_cross: float
    dc_db: float = field(default=float("nan"))
    error: str = ""


# ---------------------------------------------------------------- the measurement itself

def middlebrook(tv, ti):
    """Loop gain from the voltage and current return ratios (double injection)."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    den = tv + ti + 2
    if np.any(den == 0):
        raise LoopError("Tv + Ti + 2 is zero: the probe quantities are degenerate")
    return (tv * ti - 1) / den


def margin(freq, t):
    """(phase margin in degrees, crossover frequency) of loop gain t over freq; see the module doc."""
    freq = np.asarray(freq, float)
    t = np.asarray(t, complex)
    if freq.ndim != 1 or freq.shape != t.shape or len(freq) < 3:
        raise LoopError("frequency and loop gain must be 1-D arrays of one length, 3 or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise LoopError("a frequency or a loop gain is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must be positive and rising")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise LoopError("the loop gain is zero at some frequency")
    mag_db = 20 * np.log10(mag)
    phase0 = float(np.degrees(np.angle(t[0])))
    if not -150.0 < phase0 <= 90.0:
        raise LoopError(f"phase of T is {phase0:.1f} deg at {freq[0]:g} Hz: not a negative-feedback loop there")
    if mag[-1] >= 1:
        raise LoopError(f"|T| is still {mag[-1]:.3g} at {freq[-1]:g} Hz: widen the sweep")
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase += phase0 - phase[0]
    above = mag_db > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise LoopError(f"|T| stays below 1 from {freq[0]:g} to {freq[-1]:g} Hz: no crossover")
    # Nyquist: arg(1 + T) from DC (taken as 0: T(0) positive real, reached from freq[0] without
    # circling -1) to the top of the sweep (|T| < 1 there): each turn is two encirclements of -1.
    arg = np.unwrap(np.angle(1 + t))
    arg += np.angle(1 + t[0]) - arg[0]
    turns = int(np.round(arg[-1] / (2 * np.pi)))
    logf = np.log10(freq)
    found = []
    for i in changes:
        x = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        f_cross = float(10 ** (logf[i] + x * (logf[i + 1] - logf[i])))
        ph = phase[i] + x * (phase[i + 1] - phase[i])
        found.append((180.0 - abs(ph), f_cross))
    pm, f_cross = min(found)
    if (turns == 0) != (pm > 0):
        raise LoopError(f"the margins ({', '.join(f'{m:.1f}' for m, _ in found)} deg) and the Nyquist count "
                        f"({2 * turns} encirclements of -1) disagree: undecided")
    return float(pm), f_cross


# ---------------------------------------------------------------- netlist handling

_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2,
          "m": 4, "q": 3}
_TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{}'\"]+(?:(?:\{[^}]*\}|'[^']*')[^\s{}'\"]*)*")


def _logical_lines(text):
    """Lines with '+' continuations joined; comment lines and inline ';' or ' $ ' comments removed."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        line = re.split(r";|\s\$\s", line)[0].rstrip() if not stripped.startswith(".") else line
        if stripped.startswith("+"):
            if not out:
                raise LoopError(f"continuation line with nothing to continue: {raw.strip()[:60]!r}")
            out[-1] += " " + stripped[1:].strip()
        elif line.strip():
            out.append(line.strip())
    return out


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return _TOKEN.findall(line)


def _element_nodes(tokens):
    """(node positions, model name) of an element line's tokens."""
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [k for k, tok in enumerate(tokens) if k > 0 and "=" not in tok]
        if len(plain) < 2:
            raise LoopError(f"instance line without nodes and subcircuit: {' '.join(tokens)[:80]!r}")
        sub = plain[-1]
        return list(range(1, sub)), tokens[sub].lower()
    if kind in _NODES:
        count = _NODES[kind]
        if len(tokens) < 1 + count:
            raise LoopError(f"element line with too few nodes: {' '.join(tokens)[:80]!r}")
        return list(range(1, 1 + count)), ""
    return [], ""


class _Library:
    """Subcircuit definitions found in the deck and the files it .includes (not .lib)."""

    def __init__(self, deck, base_dir):
        self.base_dir = base_dir or os.getcwd()
        self.defs = {}
        self._seen = set()
        self._scan(deck, self.base_dir)

    def _scan(self, text, here):
        lines = _logical_lines(text)
        k = 0
        while k < len(lines):
            tokens = _tokens(lines[k])
            word = tokens[0].lower()
            if word == ".subckt":
                if len(tokens) < 2:
                    raise LoopError(".subckt line without a name")
                name = tokens[1].lower()
                ports = [t.lower() for t in tokens[2:] if "=" not in t]
                params = [t for t in tokens[2:] if "=" in t]
                body = []
                k += 1
                while k < len(lines) and _tokens(lines[k])[0].lower() != ".ends":
                    if _tokens(lines[k])[0].lower() == ".subckt":
                        raise LoopError(f"nested .subckt inside {name}: not supported")
                    body.append(lines[k])
                    k += 1
                if k == len(lines):
                    raise LoopError(f".subckt {name} has no .ends")
                self.defs.setdefault(name, (ports, params, body))
            elif word == ".include" or word == ".inc":
                if len(tokens) < 2:
                    raise LoopError(".include without a file")
                path = tokens[1].strip("'\"")
                path = path if os.path.isabs(path) else os.path.join(here, path)
                path = os.path.normpath(path)
                if path not in self._seen:
                    self._seen.add(path)
                    try:
                        with open(path) as stream:
                            included = stream.read()
                    except OSError as error:
                        raise LoopError(f"cannot read included file {path}: {error}") from None
                    self._scan(included, os.path.dirname(path))
            k += 1

    def get(self, name):
        if name not in self.defs:
            raise LoopError(f"no definition of subcircuit {name} in the deck or its .include files")
        return self.defs[name]


def _split_net(lines, net, load, brk, ports, where):
    """Lines with net split: pins in load renamed to the B end, the rest to the A end."""
    a_end, b_end = f"prb_{brk.name}_a", f"prb_{brk.name}_b"
    on_port = net in {p.lower() for p in ports}
    if on_port and not brk.port:
        raise LoopError(f"{net} is a port of {where}: break it one level up, or give port=True")
    if brk.port and not on_port:
        raise LoopError(f"break {brk.name}: port=True, but {net} is not a port of {where}")
    listed = set()
    if not callable(load):
        try:
            listed = {(str(e).lower(), int(i)) for e, i in load}
        except (TypeError, ValueError):
            raise LoopError(f"break {brk.name}: load must be (element, index) pairs or a callable") from None
    found, out, a_count, b_count = set(), [], 0, 0
    for line in lines:
        tokens = _tokens(line)
        positions, model = _element_nodes(tokens)
        name = tokens[0].lower()
        nodes = [tokens[pos].lower() for pos in positions]
        changed = False
        for index, pos in enumerate(positions):
            if nodes[index] != net:
                continue
            on_b = load(name, model, index, nodes) if callable(load) else (name, index) in listed
            if on_b:
                found.add((name, index))
                tokens[pos] = b_end
                b_count += 1
                changed = True
            elif not on_port:
                tokens[pos] = a_end
                a_count += 1
                changed = True
        out.append(" ".join(tokens) if changed else line)
    missing = listed - found
    if missing:
        raise LoopError(f"break {brk.name}: pins {sorted(missing)} are not on net {net} in {where}")
    if on_port:
        # side A is the port's net itself (its pins here and everything outside)
        out.append(f"vprb_{brk.name}_port {net} {a_end} dc 0")
        a_count = 1
    if b_count == 0 or a_count == 0:
        raise LoopError(f"break {brk.name}: net {net} in {where} has {a_count} pins on side A and {b_count} on side B")
    return out, [a_end, b_end]


def _probe_lines(lines, breaks, lib, where, made, ports):
    """Lines of a level with its local breaks split and its probed children replaced.

    breaks: list of (path list, Break). Returns (new lines, extra nodes brought up, in order).
    """
    local = [(p, b) for p, b in breaks if not p]
    deeper = {}
    for p, b in breaks:
        if p:
            deeper.setdefault(p[0].lower(), []).append((p[1:], b))
    extra = []
    for _, brk in local:
        lines, ends = _split_net(lines, brk.net.lower(), brk.load, brk, ports, where)
        extra += ends
    for inst, sub_breaks in deeper.items():
        hits = [k for k, line in enumerate(lines) if _tokens(line)[0].lower() == inst]
        if len(hits) != 1:
            raise LoopError(f"{len(hits)} instances named {inst} in {where}")
        k = hits[0]
        tokens = _tokens(lines[k])
        if tokens[0][0].lower() != "x":
            raise LoopError(f"{inst} in {where} is not a subcircuit instance")
        positions, model = _element_nodes(tokens)
        sub_ports, params, body = lib.get(model)
        if len(sub_ports) != len(positions):
            raise LoopError(f"{inst} in {where} has {len(positions)} nodes, {model} has {len(sub_ports)} ports")
        tag = f"{where}.{inst}".strip(".").replace(".", "_")
        new_name = f"{model}__prb_{tag}"
        if new_name in made:
            raise LoopError(f"two probed copies named {new_name}")
        new_body, ends = _probe_lines(body, sub_breaks, lib, f"{where}.{inst}".strip("."), made, sub_ports)
        made[new_name] = (f".subckt {new_name} {' '.join(sub_ports + ends)} {' '.join(params)}".rstrip(),
                          new_body)
        sub = positions[-1] + 1
        tokens = tokens[:sub] + ends + [new_name] + tokens[sub + 1:]
        lines[k] = " ".join(tokens)
        extra += ends
    return lines, extra


def probe_deck(deck, breaks, base_dir=None):
    """The deck with each break split and its probe added at the top level (no analysis)."""
    if not breaks:
        raise LoopError("no break given")
    names = [b.name for b in breaks]
    for n in names:
        if not re.fullmatch(r"[A-Za-z0-9_]+", n or ""):
            raise LoopError(f"break name {n!r}: letters, digits and _ only")
    if len(set(n.lower() for n in names)) != len(names):
        raise LoopError("break names must be unique")
    text = deck.replace("\r\n", "\n")
    if not text.strip():
        raise LoopError("empty deck")
    title, _, rest = text.partition("\n")
    if re.search(r"(?im)^\s*\.control\b", rest):
        raise LoopError("the deck has its own .control section; give it without one")
    rest = re.sub(r"(?im)^\s*\.end\s*$", "", rest)
    if re.search(r"(?im)^\s*\.(op|ac|tran|dc|noise)\b", rest):
        raise LoopError("the deck has its own analysis line; give it without one")
    for line in _logical_lines(rest):
        tokens = [t.lower() for t in _tokens(line)]
        if tokens[0][0] in "vi" and "ac" in tokens[1:]:
            k = tokens.index("ac", 1)
            try:
                live = k + 1 < len(tokens) and float(tokens[k + 1]) != 0
            except ValueError:
                live = True
            if live:
                raise LoopError(f"source {tokens[0]} has an AC value: only the probes may drive the loop")
    lib = _Library(rest, base_dir)
    # the top level: every logical line outside .subckt blocks
    top, inside = [], False
    for line in _logical_lines(rest):
        word = _tokens(line)[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside:
            top.append(line)
    defs_text = []
    keep, inside = [], False
    for line in _logical_lines(rest):
        word = _tokens(line)[0].lower()
        if word == ".subckt":
            inside = True
        if inside:
            defs_text.append(line)
        if word == ".ends":
            inside = False
    made = {}
    paths = [([p for p in b.path.split(".") if p], b) for b in breaks]
    new_top, _ = _probe_lines(top, paths, lib, "", made, [])
    out = [title.rstrip(), "* probed by loopgain.py: copies of the subcircuits on each break's path"]
    out += defs_text
    for head, body in made.values():
        out += [head] + body + [".ends"]
    out += new_top
    out.append("* loop probes (side A = driver, B = load; shorts at DC)")
    for b in breaks:
        t = b.name
        out += [f"vprb_{t}_am prb_{t}_a prb_{t}_j dc 0 ac 0",
                f"vprb_{t}_vz prb_{t}_b prb_{t}_j dc 0 ac 0",
                f"iprb_{t} 0 prb_{t}_j dc 0 ac 0"]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- running

_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|"
                     r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                     r"^Too (few|many) parameters for subcircuit|unknown subckt", re.M | re.I)


def run_ngspice(workdir, label, deck):
    """Write label.sp in workdir, run ngspice in batch there, return its log; LoopError on failure."""
    path = os.path.join(workdir, f"{label}.sp")
    try:
        with open(path, "w") as stream:
            stream.write(deck)
        done = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
        text = done.stdout + done.stderr
        with open(os.path.join(workdir, f"{label}.log"), "w") as stream:
            stream.write(text)
    except OSError as error:
        raise LoopError(f"cannot run ngspice in {workdir}: {error}") from None
    errors = [line.strip() for line in text.splitlines() if _ERRORS.search(line)]
    if done.returncode != 0 or errors:
        why = errors[:2] or [f"exit code {done.returncode}"]
        raise LoopError(f"ngspice, deck {path}: {'; '.join(why)}")
    return text


def _read(path, nvec):
    """wrdata rows of nvec complex vectors: (freq, array (nvec, rows) complex)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(w) for w in line.split()]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != 3 * nvec:
            raise LoopError(f"{path}:{number}: {len(row)} columns, expected {3 * nvec}")
        rows.append(row)
    if len(rows) < 3:
        raise LoopError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not finite")
    freq = data[:, 0]
    for k in range(nvec):
        if not np.allclose(data[:, 3 * k], freq, rtol=1e-9, atol=0):
            raise LoopError(f"{path}: frequency columns disagree")
    return freq, data[:, 1::3].T + 1j * data[:, 2::3].T


def _alter(source, weight):
    """alter lines that set an AC source to weight (+1, -1 or 0)."""
    if weight == 0:
        return [f"alter {source} acmag = 0"]
    return [f"alter {source} acmag = 1", f"alter {source} acphase = {0 if weight > 0 else 180}"]


def analyse(deck, breaks, workdir, label="loopgain", fstart=1e3, fstop=1e10, points=40, modes=(),
            runner=None, base_dir=None, strict=True, singles=True):
    """Loop gain and margin of every break (all others closed) and of every mode; see the module doc."""
    if not (0 < fstart < fstop) or points < 5:
        raise LoopError("the sweep needs 0 < fstart < fstop and 5 or more points a decade")
    runner = runner or run_ngspice
    probed = probe_deck(deck, breaks, base_dir or workdir)
    tags = [b.name for b in breaks]
    if singles is True or singles is False:
        alone = tags if singles else []
    else:
        alone = list(singles)
        unknown = [n for n in alone if n not in tags]
        if unknown:
            raise LoopError(f"singles names no break {unknown}")
    loops = [(n, {n: 1}) for n in alone]
    if not loops and not modes:
        raise LoopError("no break alone and no mode: nothing to analyse")
    for mode in modes:
        if mode.name in tags or not mode.weights:
            raise LoopError(f"mode {mode.name!r}: empty, or named like a break")
        for tag, w in mode.weights.items():
            if tag not in tags or w not in (1, -1):
                raise LoopError(f"mode {mode.name}: weight {tag}={w!r} (breaks are {tags}, weights +-1)")
        loops.append((mode.name, dict(mode.weights)))
    vectors = []
    for t in tags:
        vectors += [f"v(prb_{t}_j)", f"v(prb_{t}_b)", f"i(vprb_{t}_am)", f"i(vprb_{t}_vz)"]
    control = [".control", "set num_threads=1", "op"]
    files = []
    for k, (name, weights) in enumerate(loops):
        for kind in ("v", "i"):
            for t in tags:
                w = weights.get(t, 0)
                control += _alter(f"vprb_{t}_vz", w if kind == "v" else 0)
                control += _alter(f"iprb_{t}", w if kind == "i" else 0)
            control.append(f"ac dec {int(points)} {fstart:g} {fstop:g}")
            out = f"{label}_{k}{kind}.txt"
            control.append(f"wrdata {out} {' '.join(vectors)}")
            files.append(out)
    control += [".endc", ".end"]
    runner(workdir, label, probed + "\n".join(control) + "\n")
    results = {}
    for k, (name, weights) in enumerate(loops):
        fv, dv = _read(os.path.join(workdir, f"{label}_{k}v.txt"), len(vectors))
        fi, di = _read(os.path.join(workdir, f"{label}_{k}i.txt"), len(vectors))
        if len(fv) != len(fi) or not np.allclose(fv, fi, rtol=1e-9, atol=0):
            raise LoopError(f"{name}: the two injections were swept differently")
        w = np.array([weights.get(t, 0) for t in tags], float)
        vj, vb = w @ dv[0::4], w @ dv[1::4]
        ia, iz = w @ di[2::4], w @ di[3::4]
        if np.any(vb == 0) or np.any(iz == 0):
            raise LoopError(f"{name}: the injected quantity is zero (probe not in the loop?)")
        tv = -vj / vb
        ti = ia / iz  # -i_A / i_B with i_B = -i(vz)
        t = middlebrook(tv, ti)
        dc_db = float(20 * np.log10(abs(t[0])))
        try:
            pm, fc = margin(fv, t)
        except LoopError as error:
            if strict:
                raise LoopError(f"{name}: {error}") from None
            results[name] = LoopResult(name, fv, t, tv, ti, float("nan"), float("nan"), dc_db, str(error))
            continue
        results[name] = LoopResult(name, fv, t, tv, ti, pm, fc, dc_db)
    return results


def worst(results):
    """(name, pm_deg, f_cross) of the least phase margin among LoopResults (a dict or a list)."""
    items = list(results.values()) if isinstance(results, dict) else list(results)
    if not items:
        raise LoopError("no loop result to choose from")
    bad = [r.name for r in items if not np.isfinite(r.pm_deg)]
    if bad:
        raise LoopError(f"no margin for {', '.join(bad)}")
    least = min(items, key=lambda r: (r.pm_deg, r.name))
    return least.name, least.pm_deg, least.f_cross


def standalone(label, cases):
    """Run a module's loop cases alone (by signoff as a command bench, or by hand with
    SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set): prints `pm_deg = X` and
    `f_cross_mhz_NAME` for each; returns the exit code (1 when a variable is unset or a case fails)."""
    missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(n)]
    if missing:
        print(f"{label}: {', '.join(missing)} unset", file=sys.stderr)
        return 1
    try:
        found = cases(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except (LoopError, OSError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, pm, fc in found:
        print(f"pm_deg = {pm:.2f}")
        print(f"f_cross_mhz_{name} = {fc / 1e6:.4g}")
    return 0
