"""testmode bench (command): the test-mode oscillator, comparator and counter, on transistors.

start_us runs from tm_en rising (vdd/2) until the envelope of v(n1p) - v(n1n) (peak |vd| in
windows of two periods, 2/fc) first reaches half its settled value, the median envelope over the
last 20 us, which must stay within 10 % of it. ratio is code / (32 x fc_mhz), fc_mhz the -3 dB
cutoff by AC at the trimmed code and the corner. Neither is printed unless valid rose after
tm_en and the settled amplitude is at least 50 mV peak differential and 100 times inject_uv,
the rms that the seeded start signal alone makes at n1 with neg_gm off. The start signal is
START_FRACTION of the circuit's own noise current near fc (.noise), so a dead oscillator fails
and a live one starts later than from its own noise.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import codebits  # noqa: E402
import measure  # noqa: E402
import oscmeas  # noqa: E402
import trim  # noqa: E402
from benchlib import BenchError  # noqa: E402

LOGIC_SO = os.path.join(benchlib.ROOT, "build", "logic", "tm_counter.so")
LOGIC_SRC = [os.path.join(benchlib.ROOT, "rtl", name) for name in ("tm_counter.sv", "tm_counter_cosim.sv")]
BENCHES = os.path.join(benchlib.ROOT, "benches")

T_EN = 1e-6          # test enable
T_STOP = 55e-6       # the counter's valid rises 53.2 us after tm_en, at 54.2 us
STEP = 2e-9          # linearised output step (~116 samples a period at 4.3 MHz)
TMAX = 5e-9          # largest internal step (~46 a period)
TONE_SPACING = 20e3  # start signal and loss sweep: one tone every 20 kHz
TONE_BAND = (0.5, 1.5)   # ... from 0.5 fc to 1.5 fc
START_FRACTION = 0.1     # start signal density over the .noise estimate of n1's noise current
START_SEED = 20260       # fixed seed of the start signal's phases
SETTLE_SPAN = 20e-6  # settled amplitude: median envelope over the last 20 us
SPREAD = 0.10        # ... within +-10% of it there
OP_CM_TOL = 0.1      # n1's common mode within 0.1 V of vcm at each AC run's operating point
OP_DIFF_TOL = 5e-3   # ... and its differential voltage within 5 mV of zero
N1 = "xdut.xcore.n1"
NEG_GM = "xdut.xcore.xneg"
PLACEHOLDER = benchlib.PLACEHOLDER


def logic_library():
    """The counter's d_cosim library, built from the present sources (make logic)."""
    return benchlib.built(LOGIC_SO, LOGIC_SRC, "logic")


def template(name):
    """(title, body) of benches/testmode_NAME.sp.in (benchlib.template)."""
    return benchlib.template(os.path.join(BENCHES, f"testmode_{name}.sp.in"))


fill = benchlib.fill


def deck(bench, name, nodeset="", **values):
    title, body = template(name)
    return benchlib.filter_deck(bench.header, bench.netlist, benchlib.HARNESS + fill(body, **values), title, nodeset)


def static_run(bench, run_name, what, name, start=None, at_rest=True, **values):
    """One run whose operating point must pass check_op. A run in test mode (start: neg_gm on
    or off) starts from test_start's state, a run in normal mode (start None) as
    benchlib.live_run does (from the power-up state, then plain), and so does a test-mode run
    whose first operating point fails. Returns the log."""
    def judge(text):
        check_op(text, what, at_rest)
        return text

    def make(nodeset):
        return deck(bench, name, nodeset, **values)

    known = test_start(bench, start) if start is not None else None
    if known:
        try:
            return judge(benchlib.run(bench.dir, run_name, make(known)))
        except BenchError as error:
            print(f"{run_name}: {error}; repeated as a fresh run", file=sys.stderr)
    return benchlib.live_run(bench, run_name, make, judge)


def test_start(bench, neg_gm_on):
    """.nodeset lines for a run in test mode: with neg_gm on, the operating point that
    n1_capacitance kept where there is one; else the state that power-up reaches in test mode
    with neg_gm off, less neg_gm's own nodes when it is on. From its nodes' off state Newton
    did not find the neg_gm-on equilibrium at slow, and with them left free it did."""
    kept = getattr(bench, "op_nodesets", {}).get(1)
    if neg_gm_on and kept:
        return kept
    lines = benchlib.bench_power_up(bench, test=True)
    if neg_gm_on:
        lines = "".join(line + "\n" for line in lines.splitlines() if not line.startswith(f".nodeset v({NEG_GM}."))
    return lines


def check_op(text, what, at_rest=True):
    """n1's common mode must sit near vcm: else the AC runs linearise a wrong operating point
    (seen: test mode latched with n1 and n2 at ~0.84 V). at_rest: n1's differential voltage
    must be near zero too, because where every DC method fails ngspice takes the end of a
    10 us transient as the operating point, and with neg_gm on that was seen mid-oscillation
    (67 mV at slow)."""
    found = benchlib.values(text)
    cm, vcm = benchlib.need(found, "n1cm_v"), benchlib.need(found, "vcm_v")
    if abs(cm - vcm) > OP_CM_TOL:
        raise BenchError(f"{what}: n1's common mode is {cm:.3f} V against vcm {vcm:.3f} V at the operating "
                         f"point: not the intended one")
    diff = benchlib.need(found, "n1d_v")
    if at_rest and abs(diff) > OP_DIFF_TOL:
        raise BenchError(f"{what}: n1's differential voltage is {1e3 * diff:.2f} mV at the operating point: "
                         f"not a DC solution")
    return diff


def n1_capacitance(bench, code, mode):
    """n1's differential capacitance and n1's differential voltage at the operating point.
    The run's operating point, where n1 is at rest, becomes the start of the later runs in its
    mode (test_start): from a cold start ngspice reaches the test-mode point only after failed
    gmin and source stepping and a transient op, twice a deck (the op and the AC), 2 to 6 min
    a deck at slow."""
    opraw = os.path.join(bench.dir, f"op_mode{mode}.raw")
    text = static_run(bench, f"cap_mode{mode}", f"n1 admittance, mode {mode}", "cap", start=1 if mode else None,
                      at_rest=mode == 0, trim=benchlib.trim_sources(code), mode=mode, opraw=opraw)
    diff = check_op(text, f"n1 admittance, mode {mode}", at_rest=False)
    if abs(diff) <= OP_DIFF_TOL:
        bench.op_nodesets = getattr(bench, "op_nodesets", {})
        bench.op_nodesets[mode] = benchlib.nodeset_lines(benchlib.read_last_point(opraw))
    value = benchlib.need(benchlib.values(text), "cn1")
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"n1 capacitance {value!r} in mode {mode} is not a positive number")
    return value, diff


def tone_grid(fc):
    """(f1, f2, count): the start signal's tones and the loss sweep's points, evenly spaced at
    TONE_SPACING or a little less, from TONE_BAND[0] to TONE_BAND[1] times fc."""
    if not (isinstance(fc, (int, float)) and math.isfinite(fc) and fc > 0):
        raise BenchError(f"fc {fc!r} is not a positive number")
    f1, f2 = TONE_BAND[0] * fc, TONE_BAND[1] * fc
    return f1, f2, int(math.ceil((f2 - f1) / TONE_SPACING)) + 1


def resonance(bench, code, en, grid):
    """Test mode: (f where Im Y = 0, Re Y there, freq array, |Z| array, n1's differential
    voltage at the operating point) on the tone grid."""
    f1, f2, count = grid
    out = os.path.join(bench.dir, f"loss_en{en}.txt")
    text = static_run(bench, f"loss_en{en}", f"resonance, tm_en {en}", "loss", start=en, at_rest=en == 0,
                      trim=benchlib.trim_sources(code), en=en, points=count, f1=f"{f1:.10g}", f2=f"{f2:.10g}", out=out)
    diff = check_op(text, f"resonance, tm_en {en}", at_rest=False)
    data = measure.read_columns(out, 4)
    freq, yr, yi, zm = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if len(freq) != count or np.max(np.abs(freq / np.linspace(f1, f2, count) - 1)) > 1e-6:
        raise BenchError(f"loss_en{en}: the sweep's frequencies are not the tone grid")
    for i in range(len(freq) - 1):
        if yi[i] < 0 <= yi[i + 1]:
            frac = -yi[i] / (yi[i + 1] - yi[i])
            return freq[i] + frac * (freq[i + 1] - freq[i]), yr[i] + frac * (yr[i + 1] - yr[i]), freq, zm, diff
    raise BenchError(f"no resonance of n1's admittance between {f1:g} and {f2:g} Hz (tm_en {en})")


def noise_current(bench, code, fc, freq_z, zmag):
    """(i_n in A/sqrt(Hz) at n1 around fc, rms differential noise voltage at n1, tm_en 0)."""
    out = os.path.join(bench.dir, "noise.txt")
    static_run(bench, "noise", "noise, test mode, neg_gm off", "noise", start=0, trim=benchlib.trim_sources(code),
               out=out)
    data = measure.read_columns(out, 2)
    freq, dens = data[:, 0], data[:, 1]
    # integrated here (trapezoid of the density squared): ngspice's onoise_total was seen nan
    # with a finite spectrum
    total = measure.integrated_rms(freq, dens)
    return equivalent_current(freq, dens, fc, freq_z, zmag), total


def equivalent_current(freq, dens, fc, freq_z, zmag):
    """The noise density at n1 over |Z| there, median over 0.8 to 1.2 fc: the white current
    between n1n and n1p that gives the same noise near the resonance."""
    freq, dens = np.asarray(freq, float), np.asarray(dens, float)
    freq_z, zmag = np.asarray(freq_z, float), np.asarray(zmag, float)
    if freq.shape != dens.shape or freq_z.shape != zmag.shape or freq.ndim != 1 or freq_z.ndim != 1:
        raise BenchError("noise or impedance arrays of unequal shapes")
    band = (freq >= 0.8 * fc) & (freq <= 1.2 * fc)
    if band.sum() < 10:
        raise BenchError("the noise sweep holds too few points around fc")
    if len(freq_z) < 2 or freq_z[0] > 0.8 * fc or freq_z[-1] < 1.2 * fc:
        raise BenchError("n1's impedance is not known from 0.8 to 1.2 fc")
    z = np.interp(freq[band], freq_z, zmag)
    if not (np.all(np.isfinite(z)) and np.all(z > 0) and np.all(np.isfinite(dens[band]))):
        raise BenchError("n1's impedance or noise around fc is not a positive number")
    i_n = float(np.median(dens[band] / z))
    if not (math.isfinite(i_n) and i_n > 0):
        raise BenchError(f"noise current {i_n!r} is not a positive number")
    return i_n


def start_tones(density, grid, seed=START_SEED):
    """(frequencies, amplitude, phases) of the start signal: one tone at each grid point, each
    carrying the power that a white current of this density (A/sqrt(Hz)) has over one grid
    step, with seeded random phases."""
    f1, f2, count = grid
    if not (isinstance(density, (int, float)) and math.isfinite(density) and density > 0):
        raise BenchError(f"start signal density {density!r} is not a positive number")
    if count < 2 or not 0 < f1 < f2:
        raise BenchError("the tone grid needs two or more rising frequencies")
    step = (f2 - f1) / (count - 1)
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, count)
    return np.linspace(f1, f2, count), density * math.sqrt(2 * step), phases


def start_rms(amplitude, zmag):
    """rms differential voltage at n1 from tones of this amplitude (A) through |Z| at each
    tone (neg_gm off), added in power."""
    zmag = np.asarray(zmag, float)
    if not (isinstance(amplitude, (int, float)) and math.isfinite(amplitude) and amplitude > 0):
        raise BenchError(f"start signal amplitude {amplitude!r} is not a positive number")
    if zmag.ndim != 1 or len(zmag) < 2 or not (np.all(np.isfinite(zmag)) and np.all(zmag > 0)):
        raise BenchError("n1's impedance is not a positive number at every tone")
    return float(amplitude * math.sqrt(np.sum(zmag ** 2) / 2))


def start_source(freq, amplitude, phases):
    """The start signal as a behavioural current between n1n and n1p. A sum of sines adds no
    breakpoints, unlike sampled noise, whose corners cost the transient most of its steps."""
    terms = [f"sin({2 * math.pi * f:.10e}*time+{p:.6f})" for f, p in zip(freq, phases)]
    lines = [f"bstart {N1}n {N1}p i = {amplitude:.6e}*("]
    lines += ["+ " + "+".join(terms[k:k + 4]) + ("+" if k + 4 < len(terms) else ")") for k in range(0, len(terms), 4)]
    return "\n".join(lines)


def transient(bench, code, start):
    out = os.path.join(bench.dir, "tran.txt")
    values = dict(trim=benchlib.trim_sources(code), t_en=f"{T_EN:.6g}", t_en_top=f"{T_EN + 1e-9:.6g}",
                  vhalf=f"{bench.vdd / 2:.6g}", vsup=f"{bench.vdd:.6g}", logic=logic_library(),
                  start_signal=start, step=f"{STEP:.6g}", t_stop=f"{T_STOP:.6g}", tmax=f"{TMAX:.6g}",
                  t_read=f"{T_STOP - 0.1e-6:.6g}", t_check=f"{T_EN - 0.1e-6:.6g}", out=out)

    def judge(text):
        check_op(text, "transient, normal mode just before tm_en", at_rest=False)
        return text

    # first from the plain operating point with KLU; where that fails (seen at slow) or is not the
    # working one, once more from the power-up state with the default sparse solver, because KLU
    # refuses .nodeset ("out of memory")
    def make(nodeset):
        return deck(bench, "tran", nodeset, solver="" if nodeset else "klu ", **values)

    text = benchlib.live_run(bench, "tran", make, judge, plain_first=True)
    data = measure.read_columns(out, 8)
    return text, data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def evaluate(t, vd, osc, tm_en, valid, vdd, fc, code, start_rms_v, noise_rms):
    """Figures of the transient, and why start_us and ratio are withheld (empty: printed).
    start_rms_v is what the start signal alone makes at n1 (the gate's reference); noise_rms is
    the circuit's own noise there (.noise), and the amplitude over it is shown, not judged."""
    t_en = oscmeas.first_rise(t, tm_en, vdd / 2, 0.0)
    if t_en is None:
        raise oscmeas.MeasureError("tm_en never rose")
    if not (isinstance(noise_rms, (int, float)) and math.isfinite(noise_rms) and noise_rms > 0):
        raise oscmeas.MeasureError(f"noise rms {noise_rms!r} is not a positive number")
    t_env, env = oscmeas.envelope(t, vd, 2.0 / fc)
    amp, stray = oscmeas.settled(t_env, env, t[-1] - SETTLE_SPAN, t[-1])
    valid_at = oscmeas.first_rise(t, valid, vdd / 2, t_en)
    valid_rose = valid_at is not None and valid[-1] > 0.8 * vdd
    ok, why = oscmeas.gate(valid_rose, amp, start_rms_v, settled=stray <= SPREAD)
    figures = {"amp_mv": 1e3 * amp / 2, "amp_over_noise": amp / noise_rms}
    # osc's frequency over the counting window (160 to 416 reference cycles after tm_en): R8's
    # check of the code. Required when the figures are given; otherwise shown where it exists.
    try:
        fosc = oscmeas.frequency(t, osc, t_en + 21e-6, t_en + 52e-6, 0.3 * vdd, 0.7 * vdd)
        figures["fosc_mhz"] = fosc / 1e6
        figures["code_err"] = code - 32 * fosc / 1e6
    except oscmeas.MeasureError:
        if ok:
            raise
    if ok:
        figures["start_us"] = 1e6 * (oscmeas.first_reach(t_env, env, amp / 2, t_en) - t_en)
        figures["ratio"] = code / (32 * fc / 1e6)
    return figures, why, t_en, valid_at


def body():
    bench = benchlib.Signoff()
    print("bias: the filter's own (top/solway_filter.spice: bias_gen and its replica)")
    code, tried = trim.search(bench)
    print("searched codes (27 C, 1.2 V): " + ", ".join(f"{c}: {f / 1e6:.4f} MHz" for c, f in sorted(tried.items())))
    fc = trim.cutoff_at(bench, bench.header, code, "fc_corner")
    c_norm, _ = n1_capacitance(bench, code, 0)
    c_test, test_diff = n1_capacitance(bench, code, 1)
    grid = tone_grid(fc)
    f_off, g_loss, freq_z, zmag, _ = resonance(bench, code, 0, grid)
    f_on, g_net, _, _, net_diff = resonance(bench, code, 1, grid)
    i_n, noise_rms = noise_current(bench, code, fc, freq_z, zmag)
    freq, amplitude, phases = start_tones(START_FRACTION * i_n, grid)
    inject_rms = start_rms(amplitude, zmag)
    text, t, vd, osc, tm_en, valid = transient(bench, code, start_source(freq, amplitude, phases))
    counted = codebits.read_code(text, bench.vdd)
    figures, why, t_en, valid_at = evaluate(t, vd, osc, tm_en, valid, bench.vdd, fc, counted, inject_rms, noise_rms)

    print(f"trim_code = {code}")
    print(f"fc_mhz = {fc / 1e6:.6g}")
    print(f"c_n1_normal_pf = {1e12 * c_norm:.6g}")
    print(f"c_n1_test_pf = {1e12 * c_test:.6g}")
    print(f"c_n1_diff_pct = {100 * (c_test / c_norm - 1):.4g}")
    print(f"n1_offset_test_mv = {1e3 * test_diff:.4g}")
    print(f"f_res_mhz = {f_off / 1e6:.6g}")
    print(f"g_loss_us = {1e6 * g_loss:.4g}")
    print(f"n1_offset_net_mv = {1e3 * net_diff:.4g}")
    if abs(net_diff) <= OP_DIFF_TOL:
        print(f"g_net_us = {1e6 * g_net:.4g}")
        print(f"g_neg_us = {1e6 * (g_net - g_loss):.4g}")
        print(f"neg_over_loss = {(g_loss - g_net) / g_loss:.4g}")
    else:
        print("neg_gm's conductance not given: the test-mode operating point with neg_gm on is not a DC solution")
    print(f"noise_in_pa = {1e12 * i_n:.4g}")
    print(f"noise_uv = {1e6 * noise_rms:.4g}")
    print(f"inject_fraction = {START_FRACTION:g}")
    print(f"inject_uv = {1e6 * inject_rms:.4g}")
    print(f"t_en_us = {1e6 * t_en:.6g}")
    print(f"valid_us = {1e6 * valid_at:.6g}" if valid_at is not None else "valid did not rise")
    print(f"code = {counted}")
    for name in ("amp_mv", "amp_over_noise", "fosc_mhz", "code_err", "start_us", "ratio"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    if why:
        print(f"start_us and ratio not given: {why}")


if __name__ == "__main__":
    benchlib.main(body)
