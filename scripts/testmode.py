"""testmode bench (command): the test-mode oscillator, comparator and counter, on transistors.

All runs are of the whole filter with its own bias (top/solway_filter.spice: bias_gen, the
replica and solway_core), driven as benchlib.HARNESS drives it (inputs through 100 ohm at the
common mode vcm_in, 2 pF loads), at the corner that signoff gives ($SIGNOFF_HEADER).

1. Trim code: the trim bench's search (scripts/trim.py: 27 C, 1.2 V, the corner's process and
   passives), then fc_mhz, the -3 dB cutoff by AC at that code at the corner.
2. n1's capacitance in both modes (R7), from the differential admittance at n1 (a 1 A AC
   current between n1n and n1p): C = Im(Y)/(2 pi f) at f = 1 GHz, where the cells'
   transconductance has rolled off and the n1-n2 resonator's inductive term is negligible, so
   what remains is the node's capacitors, gates and junctions. Normal mode (tm_sw = tm_en = 0)
   and test mode (both 1): c_n1_normal_pf, c_n1_test_pf, c_n1_diff_pct.
3. The resonator's loss and neg_gm (R6): in test mode, Re(Y) at n1 where Im(Y) = 0 near fc,
   with neg_gm off (g_loss_us) and on (g_net_us); g_neg_us = g_net_us - g_loss_us.
4. Noise for the transient (ngspice's devices are silent there; trnoise can't be seeded): a
   .noise run in test mode with neg_gm off gives the differential noise density at n1 around
   fc; divided by |Z| at n1 (from the AC run of step 3) it is the equivalent noise current
   density at n1, i_n. The transient injects a white current of that density between n1n and
   n1p as a seeded piecewise-linear wave (a behavioural source, pwl of time; independent
   normal samples every NOISE_DT, linear between them:
   one-sided density 2 sigma^2 NOISE_DT at low frequency, so sigma = i_n / sqrt(2 NOISE_DT)).
   noise_uv is the rms differential voltage at n1 that this noise makes in test mode with
   neg_gm off (.noise, integrated from 1 to 20 MHz): "the rms of the injected noise".
5. Transient, T_STOP = 60 us: normal mode until tm_en rises at T_EN (1 ns edge through 1 kohm);
   the counter (rtl/tm_counter.sv through d_cosim, build/logic/tm_counter.so, `make logic`)
   gets clk_ref (8 MHz, 1 ns edges, through 1 kohm into 10 fF), rst_n, tm_en and osc (the
   comparator's output, loaded with 5 fF) through an adc_bridge (threshold vdd/2, 10 ps), and
   drives tm_sw through a dac_bridge (0.2 ns edges) and 1 kohm; its code bits and valid come
   out through dac_bridges. Just before tm_en rises, n1's common mode must lie within 0.1 V
   of vcm (as at each AC run's operating point), or the run stops: a latched operating point
   was seen (check_op). Printed:
     start_us  from tm_en rising (vdd/2) until the envelope of v(n1p) - v(n1n) (peak |vd| in
               windows of two nominal periods, 2/fc) first reaches half its settled value
     ratio     code / (32 x fc_mhz)
   but neither unless valid rose in this run (after tm_en) and the settled amplitude (median
   envelope over the last 20 us, which must stay within +-10% of it) is at least 50 mV peak
   differential and 100 x noise_uv; otherwise the log says why and they are not printed.
   Extra figures: amp_mv (settled amplitude a side = peak differential / 2), code, fosc_mhz
   (osc's rising edges over the counting window), code_err (code - 32 x fosc_mhz, R8: +-1),
   trim_code, fc_mhz and the figures of steps 2-4.
A run whose operating point fails that check (or cannot be found) is repeated once from the
state that power-up reaches at the corner (benchlib.live_run); the transient too, and it starts
from that state at once where a static run needed it.
Any failed simulation, or a measurement that cannot be made from a run that should give one,
exits non-zero (benchlib.main).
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

T_EN = 2e-6          # test enable
T_STOP = 60e-6       # the counter's valid rises ~53.3 us after tm_en: 55.3 us
STEP = 2e-9          # linearised output step (~116 samples a period at 4.3 MHz)
TMAX = 10e-9         # largest internal step (~23 a period; edges and breakpoints refine it)
NOISE_DT = 20e-9     # PWL noise sample spacing (white to ~10 MHz, above fc)
NOISE_SEED = 20260   # fixed seed of the injected noise
SETTLE_SPAN = 20e-6  # settled amplitude: median envelope over the last 20 us
SPREAD = 0.10        # ... within +-10% of it there
OP_CM_TOL = 0.1      # n1's common mode within 0.1 V of vcm at each AC run's operating point
N1 = "xdut.xcore.n1"

STATIC_MODE = """
{trim}
vip sigp 0 {{vcm_in}}
vin sign 0 {{vcm_in}}
vtm tm_en 0 {{vdd*{en}}}
vts tm_sw 0 {{vdd*{sw}}}
iy {n1}n {n1}p dc 0 ac 1
"""

# the operating point of each static run, and n1's common mode against vcm there (check_op)
OP_CHECK = """
set num_threads=1
set wr_singlescale
option noinit
op
let n1cm_v = (v({n1}p) + v({n1}n))/2
let vcm_v = v(xdut.vcm)
print n1cm_v vcm_v
"""

CAP_BODY = STATIC_MODE + """
.control""" + OP_CHECK + """ac lin 1 1g 1g
let cn1 = real(imag(1/(v({n1}p) - v({n1}n)))/(2*pi*real(frequency)))
print cn1
.endc
"""

LOSS_BODY = STATIC_MODE + """
.control""" + OP_CHECK + """ac lin 801 {f1} {f2}
let y = 1/(v({n1}p) - v({n1}n))
let yr = real(y)
let yi = imag(y)
let zm = mag(v({n1}p) - v({n1}n))
wrdata {out} yr yi zm
.endc
"""

NOISE_BODY = """
{trim}
vip sigp 0 dc {{vcm_in}} ac 1
vin sign 0 {{vcm_in}}
vtm tm_en 0 0
vts tm_sw 0 {{vdd}}
.control""" + OP_CHECK + """noise v({n1}p, {n1}n) vip dec 1000 1meg 20meg
setplot noise1
wrdata {out} onoise_spectrum
.endc
"""

TRAN_BODY = """
{trim}
vip sigp 0 {{vcm_in}}
vin sign 0 {{vcm_in}}
* reset, test enable and the 8 MHz reference, each from a source through 1 kohm, 1 ns edges
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {{vdd}})
rrst rst_src rst_n 1k
vten ten_src 0 pwl(0 0 {t_en} 0 {t_en1} {{vdd}})
rten ten_src tm_en 1k
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n 61.5n 125n)
rclk clk_src clk_ref 1k
cclk clk_ref 0 10f
* the counter's input load on osc (a clock pin and its wire)
xcosc osc 0 cparasitic c=5f
* the counter: rtl/tm_counter.sv in its one-vector wrapper, through d_cosim
* din = {{osc, tm_en, rst_n, clk_ref}}, dout = {{tm_sw, valid, code[11:0]}}, MSB first
abin [osc tm_en rst_n clk_ref] [d_osc d_en d_rst d_clk] tm_adc
.model tm_adc adc_bridge(in_low={vhalf} in_high={vhalf} rise_delay=10p fall_delay=10p)
acnt [d_osc d_en d_rst d_clk] [d_sw d_valid d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tm_logic
.model tm_logic d_cosim(simulation="{so}")
about [d_sw d_valid d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [sw_drv valid b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] tm_dac
.model tm_dac dac_bridge(out_low=0 out_high={vsup} out_undef={vhalf} t_rise=0.2n t_fall=0.2n)
rsw sw_drv tm_sw 1k
* thermal noise at n1, seeded (sized from .noise)
{noise}
.save v({n1}p) v({n1}n) v(osc) v(tm_en) v(valid) v(xdut.vcm) {bits_save}
.control
set num_threads=1
* reltol 1e-3 (and KLU, where no .nodeset is given: KLU refuses ngspice's .nodeset) for this
* transient only (R10's time budget): 2.0 times faster than the default sparse solver at reltol
* 1e-4 on an 8 us cut of this deck (tt); the code is checked against osc's own frequency in the
* same run (code_err) and the ratio's window is +-4 %
option {{solver}}reltol=1e-3
tran {step} {t_stop} 0 {tmax}
{bits_meas}
let n1cm_t = (v({n1}p) + v({n1}n))/2
meas tran n1cm_v find n1cm_t at={t_check}
meas tran vcm_v find v(xdut.vcm) at={t_check}
linearize v({n1}p) v({n1}n) v(osc) v(tm_en) v(valid)
let vd = v({n1}p) - v({n1}n)
wrdata {out} vd v(osc) v(tm_en) v(valid)
.endc
"""


def logic_library():
    """The counter's d_cosim library, built from the present sources (make logic)."""
    if not os.path.isfile(LOGIC_SO):
        raise BenchError(f"no counter library at {LOGIC_SO}: run `make logic`")
    built = os.path.getmtime(LOGIC_SO)
    stale = [path for path in LOGIC_SRC if os.path.getmtime(path) > built]
    if stale:
        raise BenchError(f"{LOGIC_SO} is older than {', '.join(stale)}: run `make logic`")
    return LOGIC_SO


def deck(bench, header, body, title, nodeset=""):
    return benchlib.filter_deck(header, bench.netlist, benchlib.HARNESS + body, title, nodeset)


def static_run(bench, name, body, title, what):
    """One run whose operating point must pass check_op: if it does not, once more from the
    power-up state (benchlib.live_run). Returns the log."""
    def judge(text):
        check_op(text, what)
        return text
    return benchlib.live_run(bench, name, lambda nodeset: deck(bench, bench.header, body, title, nodeset), judge)


def check_op(text, what):
    """n1's common mode must sit near vcm: else the AC runs linearise a wrong operating point
    (seen: test mode latched with n1 and n2 at ~0.84 V)."""
    found = benchlib.values(text)
    cm, vcm = benchlib.need(found, "n1cm_v"), benchlib.need(found, "vcm_v")
    if abs(cm - vcm) > OP_CM_TOL:
        raise BenchError(f"{what}: n1's common mode is {cm:.3f} V against vcm {vcm:.3f} V at the operating "
                         f"point: not the intended one")


def n1_capacitance(bench, code, mode):
    body = CAP_BODY.format(trim=benchlib.trim_sources(code), en=mode, sw=mode, n1=N1)
    name = f"cap_mode{mode}"
    text = static_run(bench, name, body, f"testmode n1 admittance, mode {mode}", f"n1 admittance, mode {mode}")
    value = benchlib.need(benchlib.values(text), "cn1")
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"n1 capacitance {value!r} in mode {mode} is not a positive number")
    return value


def resonance(bench, code, en, fc):
    """Test mode: (f where Im Y = 0, Re Y there, |Z| array, freq array) near fc."""
    out = os.path.join(bench.dir, f"loss_en{en}.txt")
    body = LOSS_BODY.format(trim=benchlib.trim_sources(code), en=en, sw=1, n1=N1,
                            f1=f"{0.7 * fc:.6g}", f2=f"{1.3 * fc:.6g}", out=out)
    static_run(bench, f"loss_en{en}", body, f"testmode n1 admittance, tm_en {en}", f"resonance, tm_en {en}")
    data = measure.read_columns(out, 4)
    freq, yr, yi, zm = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    for i in range(len(freq) - 1):
        if yi[i] < 0 <= yi[i + 1]:
            frac = -yi[i] / (yi[i + 1] - yi[i])
            return (freq[i] + frac * (freq[i + 1] - freq[i]), yr[i] + frac * (yr[i + 1] - yr[i]), freq, zm)
    raise BenchError(f"no resonance of n1's admittance between {0.7 * fc:g} and {1.3 * fc:g} Hz (tm_en {en})")


def noise_current(bench, code, fc, freq_z, zmag):
    """(i_n in A/sqrt(Hz) at n1 around fc, rms differential noise voltage at n1, tm_en 0)."""
    out = os.path.join(bench.dir, "noise.txt")
    body = NOISE_BODY.format(trim=benchlib.trim_sources(code), n1=N1, out=out)
    static_run(bench, "noise", body, "testmode n1 noise, neg_gm off", "noise, test mode, neg_gm off")
    data = measure.read_columns(out, 2)
    freq, dens = data[:, 0], data[:, 1]
    # integrated here (trapezoid of the density squared): ngspice's onoise_total was seen nan
    # with a finite spectrum
    total = measure.integrated_rms(freq, dens)
    band = (freq >= 0.8 * fc) & (freq <= 1.2 * fc)
    if band.sum() < 10:
        raise BenchError("the noise sweep holds too few points around fc")
    z = np.interp(freq[band], freq_z, zmag)
    if np.any(z <= 0):
        raise BenchError("n1's impedance is not positive around fc")
    i_n = float(np.median(dens[band] / z))
    if not (math.isfinite(i_n) and i_n > 0 and math.isfinite(total) and total > 0):
        raise BenchError(f"noise figures not usable: i_n {i_n!r}, total {total!r}")
    return i_n, total


def noise_source(i_n, t_stop):
    """The seeded PWL current between n1n and n1p: white, density i_n, to t_stop.

    A behavioural current source whose value is pwl(time, ...): the same piecewise-linear
    wave as a PWL source's, but without a breakpoint at each sample (with them, 50 a
    microsecond, the transient took ~1.3 times as long)."""
    rng = np.random.default_rng(NOISE_SEED)
    count = int(math.ceil(t_stop / NOISE_DT)) + 1
    sigma = i_n / math.sqrt(2 * NOISE_DT)
    samples = rng.standard_normal(count) * sigma
    pairs = [f"{k * NOISE_DT:.6e}, {samples[k]:.6e}" for k in range(count)]
    lines = [f"binoise {N1}n {N1}p i = pwl(time,"]
    lines += ["+ " + ", ".join(pairs[k:k + 8]) + ("," if k + 8 < count else ")") for k in range(0, count, 8)]
    return "\n".join(lines), float(np.std(samples))


def transient(bench, code, i_n):
    out = os.path.join(bench.dir, "tran.txt")
    noise, _ = noise_source(i_n, T_STOP)
    bits_save = " ".join(f"v(b{k})" for k in range(12))
    bits_meas = "\n".join(f"meas tran bit{k} find v(b{k}) at={T_STOP - 0.1e-6:.6g}" for k in range(12))
    body = TRAN_BODY.format(trim=benchlib.trim_sources(code), t_en=f"{T_EN:.6g}", t_en1=f"{T_EN + 1e-9:.6g}",
                            vhalf=f"{bench.vdd / 2:.6g}", vsup=f"{bench.vdd:.6g}", so=logic_library(),
                            noise=noise, n1=N1, bits_save=bits_save, bits_meas=bits_meas,
                            t_stop=f"{T_STOP:.6g}", step=f"{STEP:.6g}", tmax=f"{TMAX:.6g}", t_check=f"{T_EN - 0.1e-6:.6g}", out=out)
    # first from the plain operating point with KLU; where that fails (seen at slow: "timestep too
    # small" in ngspice's transient fallback) or is not the working one, once more from the
    # power-up state, with the default sparse solver (KLU refuses .nodeset: "out of memory")
    def judge(text):
        check_op(text, "transient, normal mode just before tm_en")
        return text

    def make(nodeset):
        solver = "" if nodeset else "klu "
        return deck(bench, bench.header, body.replace("{solver}", solver), "testmode transient with the counter",
                    nodeset)

    text = benchlib.live_run(bench, "tran", make, judge, plain_first=getattr(bench, "power_up", None) is None)
    data = measure.read_columns(out, 8)
    return text, data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def evaluate(t, vd, osc, tm_en, valid, vdd, fc, code, noise_rms):
    """Figures of the transient, and why start_us and ratio are withheld (empty: printed)."""
    t_en = oscmeas.first_rise(t, tm_en, vdd / 2, 0.0)
    if t_en is None:
        raise oscmeas.MeasureError("tm_en never rose")
    t_env, env = oscmeas.envelope(t, vd, 2.0 / fc)
    amp, stray = oscmeas.settled(t_env, env, t[-1] - SETTLE_SPAN, t[-1])
    valid_at = oscmeas.first_rise(t, valid, vdd / 2, t_en)
    valid_rose = valid_at is not None and valid[-1] > 0.8 * vdd
    ok, why = oscmeas.gate(valid_rose, amp, noise_rms, settled=stray <= SPREAD)
    figures = {"amp_mv": 1e3 * amp / 2}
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
    c_norm = n1_capacitance(bench, code, 0)
    c_test = n1_capacitance(bench, code, 1)
    f_off, g_loss, freq_z, zmag = resonance(bench, code, 0, fc)
    f_on, g_net, _, _ = resonance(bench, code, 1, fc)
    i_n, noise_rms = noise_current(bench, code, fc, freq_z, zmag)
    text, t, vd, osc, tm_en, valid = transient(bench, code, i_n)
    counted = codebits.read_code(text, bench.vdd)
    figures, why, t_en, valid_at = evaluate(t, vd, osc, tm_en, valid, bench.vdd, fc, counted, noise_rms)

    print(f"trim_code = {code}")
    print(f"fc_mhz = {fc / 1e6:.6g}")
    print(f"c_n1_normal_pf = {1e12 * c_norm:.6g}")
    print(f"c_n1_test_pf = {1e12 * c_test:.6g}")
    print(f"c_n1_diff_pct = {100 * (c_test / c_norm - 1):.4g}")
    print(f"f_res_mhz = {f_off / 1e6:.6g}")
    print(f"g_loss_us = {1e6 * g_loss:.4g}")
    print(f"g_net_us = {1e6 * g_net:.4g}")
    print(f"g_neg_us = {1e6 * (g_net - g_loss):.4g}")
    print(f"noise_in_pa = {1e12 * i_n:.4g}")
    print(f"noise_uv = {1e6 * noise_rms:.4g}")
    print(f"t_en_us = {1e6 * t_en:.6g}")
    print(f"valid_us = {1e6 * valid_at:.6g}" if valid_at is not None else "valid did not rise")
    print(f"code = {counted}")
    for name in ("amp_mv", "fosc_mhz", "code_err", "start_us", "ratio"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    if why:
        print(f"start_us and ratio not given: {why}")


if __name__ == "__main__":
    benchlib.main(body)
