"""model bench (command): the real-number model against the transistors at one corner.

1. The trim code, searched on the whole filter as the trim bench searches it (27 C, 1.2 V).
2. The blocks one by one at the corner and that code (benches/model_blocks.sp.in, in normal and
   in test mode), each on bias_gen's rails: the transconductor's two-port admittances at
   REF_HZ (plain and behind an input mux), its DC transfer for the third-order term and the
   offset, the input admittances of neg_gm, the comparator and the buffer, the buffer's gain,
   each node's capacitors as solway_core holds them, neg_gm's current against its voltage and
   the comparator's trip points.
3. model.params in the run folder: G, excess phase and the rest, and each node's capacitance
   and conductance summed over what the netlist puts on it.
4. The model (model/solway_model.sv through Verilator, make model): its -3 dB cutoff from
   tones at the same code.
5. The whole filter's AC on transistors at the corner and code: fc_mhz.
Prints fc_err_pct = |model - transistors| / transistors in percent, and every figure with its
source. Any failed simulation or measurement exits non-zero (benchlib.main).
"""

import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import bias_trim_gen  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import trim  # noqa: E402
from benchlib import BenchError  # noqa: E402

REF_HZ = 4.3e6
STEP_PS = 100
START_MV = 0.1      # the model's kick on n1 when tm_en rises
DECK = os.path.join(benchlib.ROOT, "benches", "model_blocks.sp.in")
MODEL_DIR = os.path.join(benchlib.ROOT, "build", "model")
TONE_BIN = os.path.join(MODEL_DIR, "model_tone")
MODEL_SRC = [os.path.join(benchlib.ROOT, "model", "solway_model.sv"),
             os.path.join(benchlib.ROOT, "benches", "model_tone_tb.sv")]
CORE = os.path.join(benchlib.ROOT, "top", "solway_core.spice")
TONE_AMP = 0.01

# The ladder that model/solway_model.sv writes out: (input node, output node, sign, behind a
# mux); node 0 is the filter's input.
LADDER = sorted([(0, 1, +1, True), (1, 1, -1, True), (2, 1, -1, False),
                 (1, 2, +1, False), (3, 2, -1, True),
                 (2, 3, +1, False), (4, 3, -1, False),
                 (3, 4, +1, False), (5, 4, -1, False),
                 (4, 5, +1, False), (5, 5, -1, False)])
# where the test path and the buffer sit
OTHERS = {"neg_gm": 1, "test_comparator": 1, "out_buffer": 5}

# the operating point that check_op judges, first in either mode
OP_LINES = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
op
let vc1_v = v(vc1)
let vc2_v = v(vc2)
let vcm_v = v(vcm)
let aocm_v = (v(aop) + v(aon)) / 2
let mocm_v = (v(mop) + v(mon)) / 2
print vc1_v vc2_v vcm_v aocm_v mocm_v
"""

NORMAL = OP_LINES + """* input side: transadmittances and input admittances, outputs held
ac lin 3 100k {ref}
let y21a = i(vash)
let y11a = (i(ean) - i(eap)) / 2
let y21m = i(vmsh)
let y11m = (i(emn) - i(emp)) / 2
let yneg = (i(enn) - i(enp)) / 2
let ycmp = (i(ecn) - i(ecp)) / 2
let ybuf = (i(eun) - i(eup)) / 2
let abuf = v(bup) - v(bun)
{passive_lets}
wrdata {out}_in.txt y21a y11a y21m y11m yneg ycmp ybuf abuf {passive_vectors}
* output side: output admittances and reverse transadmittances, inputs held
alter vdi acmag=0
alter vdo acmag=1
ac lin 3 100k {ref}
let y22a = -i(vash)
let y12a = (i(ean) - i(eap)) / 2
let y22m = -i(vmsh)
wrdata {out}_out.txt y22a y12a y22m
* the cell's DC transfer, outputs held
dc vdi -0.15 0.15 0.01
let ia = i(vash)
wrdata {out}_dc_cell.txt ia
* the comparator's trip points, the sweep up and then down
dc vdi -0.015 0.015 0.0005
let cmpu = v(cmpo)
wrdata {out}_dc_cmp_up.txt cmpu
dc vdi 0.015 -0.015 -0.0005
let cmpd = v(cmpo)
wrdata {out}_dc_cmp_down.txt cmpd
.endc
"""

TEST = OP_LINES + """ac lin 3 100k {ref}
let ymt = (i(emn) - i(emp)) / 2
let ynegt = (i(enn) - i(enp)) / 2
wrdata {out}_test.txt ymt ynegt
* neg_gm's current into the node against the node's voltage
dc vdi -0.2 0.2 0.01
let ineg = (i(enp) - i(enn)) / 2
wrdata {out}_dc_neg.txt ineg
.endc
"""


# ---------------- the netlist's ladder ----------------

def node_of(net):
    """(node, +1 or -1) of a node net: n3p is (3, +1), n3n (3, -1), inp (0, +1); else None."""
    match = re.fullmatch(r"n([1-5])([pn])", net)
    if match:
        return int(match[1]), +1 if match[2] == "p" else -1
    if net in ("inp", "inn"):
        return 0, +1 if net == "inp" else -1
    return None


def ladder(text):
    """(transconductors, others) of solway_core: the sorted (input node, output node, sign,
    muxed) of every transconductor, and {block: node} of the test path and the buffer."""
    cells, _ = netlist.parse(text)
    core = cells.get("solway_core")
    if core is None:
        raise BenchError("the netlist has no solway_core")
    muxes = {}
    for e in core.elements:
        if e.model == "input_mux":
            if len(e.nodes) != 10:
                raise BenchError(f"{e.name}: input_mux with {len(e.nodes)} nodes")
            muxes[e.nodes[4]] = e.nodes[0]
            muxes[e.nodes[5]] = e.nodes[1]
    found, others = [], {}
    for e in core.elements:
        if e.model == "transconductor":
            inp, inn, outp, outn = e.nodes[:4]
            muxed = inp in muxes
            if muxed != (inn in muxes):
                raise BenchError(f"{e.name}: one input behind a mux, the other not")
            src_p, src_n = (muxes[inp], muxes[inn]) if muxed else (inp, inn)
            ends = [node_of(net) for net in (src_p, src_n, outp, outn)]
            if None in ends or ends[0][0] != ends[1][0] or ends[2][0] != ends[3][0] \
                    or ends[0][1] == ends[1][1] or ends[2][1] == ends[3][1]:
                raise BenchError(f"{e.name}: not a transconductor between two node pairs ({src_p} {src_n} {outp} {outn})")
            found.append((ends[0][0], ends[2][0], ends[0][1] * ends[2][1], muxed))
        elif e.model in OTHERS:
            ends = {node_of(net) for net in e.nodes[:2]}
            if len(ends) != 2 or None in ends or len({n for n, _ in ends}) != 1:
                raise BenchError(f"{e.name}: {e.model} is not on one node pair")
            others[e.model] = ends.pop()[0]
    return sorted(found), others


def check_ladder(found, others):
    if found != LADDER:
        raise BenchError(f"solway_core's transconductors {found} are not the model's ladder {LADDER}")
    if others != OTHERS:
        raise BenchError(f"solway_core's test path and buffer sit on {others}, the model's on {OTHERS}")


def passives(text):
    """(lines, lets, vectors): every capacitor of solway_core on a node pair, copied onto the
    bench's nets pk/qk with its drive, and the admittance vector of each node."""
    cells, _ = netlist.parse(text)
    lines, lets, vectors = [], [], []
    for k in range(1, 6):
        names = {f"n{k}p": f"pk{k}", f"n{k}n": f"qk{k}", "vss": "0"}
        own = [e for e in cells["solway_core"].elements
               if e.model in ("cap_cmim", "cparasitic") and set(e.nodes) <= set(names) and set(e.nodes) != {"vss"}]
        if not own:
            raise BenchError(f"solway_core has no capacitor on node {k}")
        lines += [f"ep{k} pk{k} vcmb di 0 0.5", f"eq{k} qk{k} vcmb di 0 -0.5"]
        for e in own:
            params = " ".join(f"{key}={value}" for key, value in e.params.items())
            lines.append(f"{e.name}_{k} {' '.join(names[n] for n in e.nodes)} {e.model} {params}")
        lets.append(f"let ypas{k} = (i(eq{k}) - i(ep{k})) / 2")
        vectors.append(f"ypas{k}")
    return "\n".join(lines), "\n".join(lets), " ".join(vectors)


# ---------------- the block runs ----------------

def read_complex(path):
    """{name: complex array} and the frequencies of a wrdata file of complex vectors (a
    single scale, vector names on the first line)."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = lines[0]
    if names[0] != "frequency" or (len(names) - 1) % 2:
        raise BenchError(f"{path}: not a file of complex vectors")
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: garbled number") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: {rows.shape[1]} columns for {len(names)} names, or a value not finite")
    found = {}
    for col in range(1, len(names), 2):
        if names[col] != names[col + 1]:
            raise BenchError(f"{path}: column {col} is not a complex pair")
        found[names[col]] = rows[:, col] + 1j * rows[:, col + 1]
    return rows[:, 0], found


def read_sweep(path):
    """(x, y) of a wrdata file of one real vector over a DC sweep."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream.read().splitlines() if line.strip()]
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 5 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: not a sweep of one vector")
    return rows[:, 0], rows[:, 1]


def check_op(found, what):
    """bias_gen's rails up, and each transconductor's outputs at vcm: else the runs linearise a
    wrong operating point (a failed .op becomes a transient one)."""
    vc1, vc2, vcm = (benchlib.need(found, n) for n in ("vc1_v", "vc2_v", "vcm_v"))
    for name in ("aocm_v", "mocm_v"):
        cm = benchlib.need(found, name)
        if abs(cm - vcm) > 0.05:
            raise BenchError(f"{what}: output common mode {name} {cm:.3f} V against vcm {vcm:.3f} V")
    if vc2 - vc1 < 0.02:
        raise BenchError(f"{what}: the rails are not up (vc1 {vc1:.3f} V, vc2 {vc2:.3f} V)")


START = """
.control
set num_threads=1
set filetype=ascii
option noinit
op
write {raw}
.endc
"""


def start_nodeset(bench, deck_of, name="blocks_start"):
    """.nodeset lines from a plain .op of the block deck in normal mode. At slow ngspice reaches
    that point only through its transient op, a minute a run with the rails loaded, which ends
    before the bias servo has settled; the later runs start from here, and Newton converges to
    the DC solution in seconds."""
    raw = os.path.join(bench.dir, f"{name}.raw")
    benchlib.run(bench.dir, name, deck_of(0, START.format(raw=raw), ""))
    last = benchlib.read_last_point(raw)
    if "v(vc1)" not in last or "v(vc2)" not in last or last["v(vc2)"] - last["v(vc1)"] < 0.02:
        raise BenchError(f"the block deck's operating point has no rails up: {last.get('v(vc1)')}, {last.get('v(vc2)')}")
    return [(n, v) for n, v in last.items() if n.startswith("v(") and "#" not in n]


def block_runs(bench, code, count):
    """The block deck at the corner and code, once in normal and once in test mode, with count
    transconductors on the rails besides the replica; returns the path stem of its output
    files and the printed operating points."""
    if count < 2:
        raise BenchError(f"{count} transconductors: the block deck holds two of its own")
    with open(CORE) as stream:
        core = stream.read()
    lines, lets, vectors = passives(core)
    loads = "\n".join(f"xl{k} vcmb vcmb lop{k} lon{k} lcm{k} lcm{k} vc1 vc2 vcm vx vbn vbp vdd 0 transconductor\n"
                       f"vl{k} lop{k} lon{k} 0" for k in range(count - 2))
    title, body = benchlib.template(DECK)
    stem = os.path.join(bench.dir, "blocks")

    def deck_of(mode, control, nodeset):
        text = benchlib.fill(body, trim=benchlib.trim_sources(code), loads=loads, passives=lines, mode=mode,
                             control=control)
        return f"* {title}\n{bench.header}\n.include {bench.netlist}\n{nodeset}{text}\n.end\n"

    start = start_nodeset(bench, deck_of)
    ops = {}
    for mode, control in ((0, NORMAL), (1, TEST)):
        # in test mode neg_gm and the muxes change state: their nodes are left free
        kept = [(n, v) for n, v in start if mode == 0 or not re.match(r"v\((xneg|xmux)\.", n)]
        nodeset = "".join(f".nodeset {n}={v:.6g}\n" for n, v in kept)
        text = control.format(ref=f"{REF_HZ:g}", out=stem, passive_lets=lets, passive_vectors=vectors)
        found = benchlib.values(benchlib.run(bench.dir, f"blocks_mode{mode}", deck_of(mode, text, nodeset)))
        check_op(found, f"blocks, mode {mode}")
        ops[mode] = found
    return stem, ops


def last(values, freq, what):
    """A vector's value at REF_HZ, the last point of the sweep."""
    if abs(freq[-1] / REF_HZ - 1) > 1e-6 or abs(freq[0] / 100e3 - 1) > 1e-6:
        raise BenchError(f"{what}: the sweep does not run from 100 kHz to {REF_HZ:g} Hz")
    return complex(values[-1])


def trip_points(up, down, vdd):
    """(rising trip point, falling trip point) of the comparator: where its output crosses
    vdd/2 in the sweep up and in the sweep down. The output must rise on the way up."""
    points = []
    for (x, y), rising in ((up, True), (down, False)):
        high = y > vdd / 2
        changes = np.nonzero(high[1:] != high[:-1])[0]
        if len(changes) != 1 or bool(high[changes[0] + 1]) != rising:
            raise BenchError(f"the comparator's output does not switch once {'up' if rising else 'down'} in its sweep")
        i = changes[0]
        points.append(float(x[i] + (vdd / 2 - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])))
    if not points[0] > points[1]:
        raise BenchError(f"the comparator shows no hysteresis: trips at {points[0]:g} V up, {points[1]:g} V down")
    return points[0], points[1]


def cubic(v, i, span=0.15):
    """(G, g3, vos) of i = G (v + vos) - g3 v^3 from a fifth-order fit over +-span."""
    keep = np.abs(v) <= span + 1e-9
    if keep.sum() < 11:
        raise BenchError("too few points for the transfer's fit")
    a0, a1, _, a3, _, _ = np.polynomial.polynomial.polyfit(v[keep], i[keep], 5)
    if not a1 > 0:
        raise BenchError(f"the transconductor's DC transfer does not rise ({a1:g} A/V)")
    return a1, -a3, a0 / a1


def one_pole(a_low, a_ref, f_low, f_ref):
    """(gain, pole in Hz) of A / (1 + j f / fp) from its values at f_low and f_ref: the pole
    from the phase between them (by bisection), the gain from the magnitude at f_low."""
    lag = cmath.phase(a_low) - cmath.phase(a_ref)
    if not 0 < lag < math.pi / 2 * (1 - f_low / f_ref):
        raise BenchError(f"the buffer's phase lag at {f_ref:g} Hz is {math.degrees(lag):.3f} deg: not one pole")
    low, high = f_ref * 1e-3, f_ref * 1e6
    for _ in range(200):
        pole = math.sqrt(low * high)
        if math.atan(f_ref / pole) - math.atan(f_low / pole) > lag:
            low = pole
        else:
            high = pole
    return abs(a_low) * math.hypot(1, f_low / pole), pole


def parameters(stem, vdd, found, others):
    """{name: value} of the model's parameter file, from the block runs' files, and the
    counts that the node sums used."""
    w = 2 * math.pi * REF_HZ
    freq, y_in = read_complex(f"{stem}_in.txt")
    freq_o, y_out = read_complex(f"{stem}_out.txt")
    freq_t, y_test = read_complex(f"{stem}_test.txt")
    at = {name: last(values, freq, name) for name, values in y_in.items()}
    at.update({name: last(values, freq_o, name) for name, values in y_out.items()})
    at.update({name: last(values, freq_t, name) for name, values in y_test.items()})
    need = ["y21a", "y11a", "y21m", "y11m", "yneg", "ycmp", "ybuf", "abuf", "y22a", "y12a", "y22m", "ymt", "ynegt"]
    missing = [n for n in need + [f"ypas{k}" for k in range(1, 6)] if n not in at]
    if missing:
        raise BenchError(f"the block runs gave no {', '.join(missing)}")

    g, g_m = at["y21a"].real, at["y21m"].real
    if not (g > 0 and g_m > 0):
        raise BenchError(f"transconductance not positive: {g:g}, {g_m:g} S")
    params = {"step_ps": STEP_PS, "start_mv": START_MV,
              "g_us": 1e6 * g, "tau_ns": -1e9 * at["y21a"].imag / (w * g),
              "g_mux_us": 1e6 * g_m, "tau_mux_ns": -1e9 * at["y21m"].imag / (w * g_m)}

    g_dc, g3, vos = cubic(*read_sweep(f"{stem}_dc_cell.txt"))
    params.update({"g3_ua_v3": 1e6 * g3, "vos_mv": 1e3 * vos})

    # node sums: the capacitors, the outputs of the cells that drive the node, the inputs of
    # the cells that read it, and the other blocks on it
    loads = {}
    for k in range(1, 6):
        y = at[f"ypas{k}"]
        for src, dst, _, muxed in found:
            if dst == k:
                y += at["y22a"]
            if src == k:
                y += at["y11m"] if muxed else at["y11a"]
        y += sum((at[{"neg_gm": "yneg", "test_comparator": "ycmp", "out_buffer": "ybuf"}[b]]
                  for b, node in others.items() if node == k), 0j)
        loads[k] = y
        params[f"node{k}_c_ff"] = 1e15 * y.imag / w
        params[f"node{k}_g_us"] = 1e6 * y.real
    # n1 in test mode: the muxes' dummies in place of the muxed inputs, neg_gm on (its
    # conductance is its own table; only its capacitance joins the node)
    y1t = loads[1] - at["yneg"] + 1j * at["ynegt"].imag
    for src, _, _, muxed in found:
        if src == 1 and muxed:
            y1t += at["ymt"] - at["y11m"]
    params["node1_test_c_ff"] = 1e15 * y1t.imag / w
    params["node1_test_g_us"] = 1e6 * y1t.real

    a_buf, f_buf = one_pole(complex(y_in["abuf"][0]), at["abuf"], freq[0], REF_HZ)
    params.update({"a_buf": a_buf, "f_buf_mhz": f_buf / 1e6})

    v, i = read_sweep(f"{stem}_dc_neg.txt")
    params["neg_points"] = len(v)
    for n, (x, y) in enumerate(zip(v, i)):
        params[f"neg_v{n}_mv"] = 1e3 * x
        params[f"neg_i{n}_ua"] = 1e6 * y

    up, down = trip_points(read_sweep(f"{stem}_dc_cmp_up.txt"), read_sweep(f"{stem}_dc_cmp_down.txt"), vdd)
    params.update({"hyst_mv": 1e3 * (up - down), "cmp_offset_mv": 500 * (up + down)})

    report = {"g_dc_us": 1e6 * g_dc, "g_100k_us": 1e6 * complex(y_in["y21a"][0]).real,
              "excess_phase_deg": -math.degrees(cmath.phase(at["y21a"])),
              "gout_us": 1e6 * at["y22a"].real, "cout_ff": 1e15 * at["y22a"].imag / w,
              "cin_ff": 1e15 * at["y11a"].imag / w, "cin_mux_ff": 1e15 * at["y11m"].imag / w,
              "y12_ns": 1e9 * abs(at["y12a"]), "g_neg_ac_us": -1e6 * at["ynegt"].real}
    return params, report


def write_params(path, params, code, header):
    lines = [f"# {line}" for line in header] + [f"code_ref {code}"]
    lines += [f"k{c} {bias_trim_gen.k_of_code(c):.9g}" for c in range(32)]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# ---------------- the model's response ----------------

def tone_library():
    """The model's tone bench, built from the present sources (make model)."""
    return benchlib.built(TONE_BIN, MODEL_SRC, "model")


def tone_grid():
    """100 kHz (the reference), 1 MHz, 3 to 6.5 MHz in 1 % steps, and about 8.6 MHz. The
    bench rounds each period to whole model steps, so 8.6 MHz lies between two tones."""
    band = [3e6 * 1.01 ** n for n in range(int(math.log(6.5 / 3) / math.log(1.01)) + 1)]
    return [100e3, 1e6] + band + [8.3e6, 8.9e6]


def parse_tones(text):
    """(freq, gain_db, thd_pct) arrays of the tone bench's lines; the count must match."""
    rows = re.findall(r"(?m)^tone\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    count = re.search(r"(?m)^tones = (\d+)\s*$", text)
    if not rows or not count or int(count[1]) != len(rows):
        raise BenchError("the model's tone bench printed no complete set of tones")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError:
        raise BenchError("the model's tone bench printed a garbled number") from None
    if not np.all(np.isfinite(data)):
        raise BenchError("the model's tone bench printed a value that is not finite")
    return data[:, 0], data[:, 1], data[:, 3]


def model_tones(folder, params_path, code, freqs, amp=TONE_AMP, name="model_tones"):
    grid = os.path.join(folder, f"{name}.freqs")
    with open(grid, "w") as stream:
        stream.write("\n".join(f"{f:.9g}" for f in freqs) + "\n")
    done = subprocess.run([tone_library(), f"+params={params_path}", f"+code={code}", f"+freqs={grid}",
                           f"+amp={amp:g}"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(text)
    if done.returncode != 0 or re.search(r"(?m)^%?(Error|Fatal)|\$fatal", text):
        raise BenchError(f"the model's tone bench failed: {text.strip().splitlines()[-1:]}")
    return parse_tones(text)


# ---------------- the bench ----------------

def source_of(netlist_path):
    """'extracted' where the simulated transconductor is Magic's extraction, else 'schematic'."""
    with open(netlist_path) as stream:
        text = stream.read()
    return "extracted" if re.search(r"(?m)^\*\s*transconductor, extracted", text) else "schematic"


def body():
    bench = benchlib.Signoff()
    with open(CORE) as stream:
        found, others = ladder(stream.read())
    check_ladder(found, others)
    tone_library()

    code, tried = trim.search(bench)
    stem, ops = block_runs(bench, code, len(found))
    params, report = parameters(stem, bench.vdd, found, others)
    source = source_of(bench.netlist)
    params_path = os.path.join(bench.dir, "model.params")
    write_params(params_path, params, code,
                 [f"SOLWAY-LADDER model parameters, written by scripts/model.py at corner {bench.corner}, code {code}",
                  f"from block runs on transistors ({source} transconductor, schematic other blocks) at {REF_HZ:g} Hz;",
                  "k0..k31 are bias_gen's rppd ratios (scripts/bias_trim_gen.py)"])

    freq, gain, _ = model_tones(bench.dir, params_path, code, tone_grid())
    fc_model = measure.cutoff(freq, gain)
    atten_model = measure.attenuation(freq, gain, 8.6e6)

    # at tt the search ran at the corner's own header: its run at this code is the corner's AC
    if benchlib.header_at(bench.header, temp=27, vdd=1.2) == bench.header:
        data = measure.read_columns(os.path.join(bench.dir, f"search_code{code}.txt"), 2)
        freq_t, gain_t = data[:, 0], data[:, 1]
    else:
        freq_t, gain_t = trim.ac(bench, bench.header, code, "corner_ac")
    fc_tr = measure.cutoff(freq_t, gain_t)
    atten_tr = measure.attenuation(freq_t, gain_t, 8.6e6)

    print("searched codes (27 C, 1.2 V): " + ", ".join(f"{c}: {f / 1e6:.4f} MHz" for c, f in sorted(tried.items())))
    print(f"source of fc_mhz and atten_db: the whole filter's AC on transistors ({source} transconductor in every "
          f"instance, the other blocks' schematics)")
    print("source of model_fc_mhz, model_atten_db and model_gain_db: the model (model/solway_model.sv, Verilator) "
          "with the parameters below")
    print(f"source of the parameters: block runs on transistors at the corner and code ({source} transconductor, the "
          f"other blocks' schematics) at {REF_HZ / 1e6:g} MHz; k(code) from bias_gen's rppd ratios")
    print(f"code = {code}")
    print(f"fc_mhz = {fc_tr / 1e6:.6g}")
    print(f"atten_db = {atten_tr:.6g}")
    print(f"model_fc_mhz = {fc_model / 1e6:.6g}")
    print(f"model_atten_db = {atten_model:.6g}")
    print(f"model_gain_db = {measure.gain_at(freq, gain, 100e3):.6g}")
    print(f"fc_err_pct = {100 * abs(fc_model - fc_tr) / fc_tr:.6g}")
    for name in ["g_us", "tau_ns", "g_mux_us", "tau_mux_ns", "g3_ua_v3", "vos_mv"] + \
            [f"node{k}_{q}" for k in range(1, 6) for q in ("c_ff", "g_us")] + \
            ["node1_test_c_ff", "node1_test_g_us", "a_buf", "f_buf_mhz", "hyst_mv", "cmp_offset_mv"]:
        print(f"{name} = {params[name]:.6g}")
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    benchlib.main(body)
