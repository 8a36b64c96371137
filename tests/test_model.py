"""Tests of scripts/model.py and of the model itself (build/model/model_tone, make model).

Known answers: the netlist's ladder is the model's and a crossed cell is not; each node's
capacitance sums what the netlist puts on it; the DC fit, the buffer's pole and the trip points
recover the values that made their data; the model of an ideal Butterworth ladder cuts off at
its design frequency with a gain of one half, and excess phase raises it as the linear solution
says. Missing and garbled inputs fail."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bias_trim_gen  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from benchlib import BenchError  # noqa: E402

CORE = os.path.join(ROOT, "top", "solway_core.spice")
W = 2 * math.pi * model.REF_HZ


def core_text():
    with open(CORE) as stream:
        return stream.read()


# ---------------- the ladder and the capacitors ----------------

def test_core_is_the_model_ladder():
    found, others = model.ladder(core_text())
    model.check_ladder(found, others)
    assert len(found) == 11


def test_crossed_cell_is_not_the_model_ladder():
    text = core_text().replace("xg23 n2p n2n n3p n3n", "xg23 n2p n2n n3n n3p")
    found, others = model.ladder(text)
    with pytest.raises(BenchError):
        model.check_ladder(found, others)


def test_cell_off_the_nodes_fails():
    with pytest.raises(BenchError):
        model.ladder(core_text().replace("xg34 n3p n3n n4p n4n", "xg34 n3p vcm n4p n4n"))


def test_passives_copy_each_node():
    lines, lets, vectors = model.passives(core_text())
    assert vectors.split() == [f"ypas{k}" for k in range(1, 6)]
    # two MIM halves, two bottom plates, two wires a node, on the bench's nets
    for k in range(1, 6):
        own = [line for line in lines.splitlines() if re.match(rf"x\w+_{k} ", line)]
        assert len(own) == 6
        assert all(set(line.split()[1:3]) <= {f"pk{k}", f"qk{k}", "0"} for line in own)
    assert "xc3a_3 pk3 qk3 cap_cmim w=32.06u l=32.06u" in lines


# ---------------- the block runs' files ----------------

def write_complex(path, freq, vectors):
    names = ["frequency"] + [n for n in vectors for _ in (0, 1)]
    rows = [" ".join(names)]
    for k, f in enumerate(freq):
        row = [f"{f:.10e}"]
        for values in vectors.values():
            row += [f"{values[k].real:.10e}", f"{values[k].imag:.10e}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")


def test_read_complex_known_answer(tmp_path):
    path = tmp_path / "y.txt"
    write_complex(path, [1e5, 4.3e6], {"ya": [1 + 2j, 3 - 4j], "yb": [5j, -6]})
    freq, found = model.read_complex(str(path))
    assert list(freq) == [1e5, 4.3e6]
    assert found["ya"][1] == 3 - 4j and found["yb"][0] == 5j


@pytest.mark.parametrize("text", ["", "frequency ya ya\n1 2\n", "frequency ya ya\n1 x 3\n", "freq ya ya\n1 2 3\n",
                                  "frequency ya yb\n1 2 3\n"])
def test_read_complex_garbled_fails(tmp_path, text):
    path = tmp_path / "y.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.read_complex(str(path))


def test_read_complex_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_complex(str(tmp_path / "none.txt"))


def test_cubic_known_answer():
    v = np.linspace(-0.15, 0.15, 31)
    i = 50e-6 * (v + 2e-3) - 30e-6 * v ** 3
    g, g3, vos = model.cubic(v, i)
    assert g == pytest.approx(50e-6, rel=1e-6)
    assert g3 == pytest.approx(30e-6, rel=1e-4)
    assert vos == pytest.approx(2e-3, rel=1e-4)


def test_cubic_falling_transfer_fails():
    v = np.linspace(-0.15, 0.15, 31)
    with pytest.raises(BenchError):
        model.cubic(v, -50e-6 * v)


def test_one_pole_known_answer():
    def a(f):
        return 0.97 / (1 + 1j * f / 90e6)
    gain, pole = model.one_pole(a(1e5), a(4.3e6), 1e5, 4.3e6)
    assert gain == pytest.approx(0.97, rel=1e-9)
    assert pole == pytest.approx(90e6, rel=1e-9)


def test_one_pole_lead_fails():
    with pytest.raises(BenchError):
        model.one_pole(0.97 + 0j, 0.97 * (1 + 0.05j), 1e5, 4.3e6)


def sweep(points, threshold, rising, vdd=1.2):
    x = np.array(points)
    y = np.where(x > threshold, vdd, 0.0) if rising else np.where(x < threshold, 0.0, vdd)
    return x, y


def test_trip_points_known_answer():
    up = sweep(np.arange(-0.015, 0.0151, 0.0005), 0.008, True)
    down = sweep(np.arange(0.015, -0.0151, -0.0005), -0.006, False)
    rise, fall = model.trip_points(up, down, 1.2)
    assert rise == pytest.approx(0.008, abs=5e-4)
    assert fall == pytest.approx(-0.006, abs=5e-4)


def test_trip_points_swapped_sweeps_fail():
    up = sweep(np.arange(-0.015, 0.0151, 0.0005), 0.008, True)
    down = sweep(np.arange(0.015, -0.0151, -0.0005), -0.006, False)
    with pytest.raises(BenchError):
        model.trip_points(down, up, 1.2)


def test_trip_points_no_switch_fails():
    x = np.arange(-0.015, 0.0151, 0.0005)
    with pytest.raises(BenchError):
        model.trip_points((x, np.zeros_like(x)), (x[::-1], np.zeros_like(x)), 1.2)


def write_blocks(stem, y22=2e-6 + 1j * W * 240e-15, y11=1j * W * 110e-15, y11m=1j * W * 117e-15):
    """Block files with known admittances at 4.3 MHz (the same at 100 kHz but for the buffer)."""
    freq = [1e5, 2.2e6, 4.3e6]
    three = lambda value: [value] * 3  # noqa: E731
    vectors = {"y21a": three(50e-6 - 1j * W * 40e-15), "y11a": three(y11), "y21m": three(49e-6 - 1j * W * 47e-15),
               "y11m": three(y11m), "yneg": three(1j * W * 54e-15), "ycmp": three(1j * W * 2e-15),
               "ybuf": three(1j * W * 6e-15), "abuf": [0.97 / (1 + 1j * f / 90e6) for f in freq]}
    for k, c in enumerate((259e-15, 2405e-15, 3107e-15, 2405e-15, 513e-15), 1):
        vectors[f"ypas{k}"] = three(1j * W * c)
    write_complex(Path(stem + "_in.txt"), freq, vectors)
    write_complex(Path(stem + "_out.txt"), freq, {"y22a": three(y22), "y12a": three(0j), "y22m": three(y22)})
    write_complex(Path(stem + "_test.txt"), freq,
                  {"ymt": three(1j * W * 66e-15), "ynegt": three(-25e-6 + 1j * W * 61e-15)})
    v = np.linspace(-0.15, 0.15, 31)
    np.savetxt(stem + "_dc_cell.txt", np.c_[v, 50e-6 * v - 30e-6 * v ** 3], header="v-sweep ia", comments=" ")
    v = np.linspace(-0.2, 0.2, 41)
    np.savetxt(stem + "_dc_neg.txt", np.c_[v, 25e-6 * v * np.exp(-(v / 0.1) ** 2)], header="v-sweep ineg", comments=" ")
    for name, rising in (("up", True), ("down", False)):
        x, y = sweep(np.arange(-0.015, 0.0151, 0.0005)[::1 if rising else -1], 0.0085 if rising else -0.0085, rising)
        np.savetxt(f"{stem}_dc_cmp_{name}.txt", np.c_[x, y], header=f"v-sweep cmp{name[0]}", comments=" ")


def test_parameters_sum_each_node(tmp_path):
    stem = str(tmp_path / "blocks")
    write_blocks(stem)
    found, others = model.ladder(core_text())
    params, report = model.parameters(stem, 1.2, found, others)
    # n1: capacitors, three cell outputs, G12's input, G_s's input behind its mux, neg_gm off,
    # the comparator
    assert params["node1_c_ff"] == pytest.approx(259 + 3 * 240 + 110 + 117 + 54 + 2, rel=1e-9)
    assert params["node1_g_us"] == pytest.approx(3 * 2.0, rel=1e-9)
    # n3: two outputs, G34's input and G32's behind its mux
    assert params["node3_c_ff"] == pytest.approx(3107 + 2 * 240 + 110 + 117, rel=1e-9)
    # n5: two outputs, G54's and G_L's inputs, the buffer
    assert params["node5_c_ff"] == pytest.approx(513 + 2 * 240 + 2 * 110 + 6, rel=1e-9)
    # test mode: G_s's mux shows its dummy, neg_gm on
    assert params["node1_test_c_ff"] == pytest.approx(259 + 3 * 240 + 110 + 66 + 61 + 2, rel=1e-9)
    assert params["g_us"] == pytest.approx(50, rel=1e-9)
    assert params["tau_ns"] == pytest.approx(40e-15 / 50e-6 * 1e9, rel=1e-9)
    assert params["g3_ua_v3"] == pytest.approx(30, rel=1e-4)
    assert params["f_buf_mhz"] == pytest.approx(90, rel=2e-3)
    assert params["hyst_mv"] == pytest.approx(17, abs=0.5)
    assert params["neg_points"] == 41
    assert report["cout_ff"] == pytest.approx(240, rel=1e-9)


def test_parameters_negative_g_fails(tmp_path):
    stem = str(tmp_path / "blocks")
    write_blocks(stem)
    text = open(stem + "_in.txt").read().splitlines()
    rows = [text[0]] + [" ".join([r.split()[0], str(-float(r.split()[1]))] + r.split()[2:]) for r in text[1:]]
    open(stem + "_in.txt", "w").write("\n".join(rows) + "\n")
    found, others = model.ladder(core_text())
    with pytest.raises(BenchError):
        model.parameters(stem, 1.2, found, others)


# ---------------- the model's tone bench ----------------

TONES = "tone 1.000000000e+05 -6.020600 -2.0000 1.0e-07\ntone 4.3e+06 -9.03 -150.0 1.0e-07\ntones = 2\n"


def test_parse_tones_known_answer():
    freq, gain, thd = model.parse_tones(TONES)
    assert list(freq) == [1e5, 4.3e6] and list(gain) == [-6.0206, -9.03]


@pytest.mark.parametrize("text", ["", TONES.replace("tones = 2", "tones = 3"), TONES.replace("-9.03", "nan"),
                                  TONES.replace("-9.03", "-9..03")])
def test_parse_tones_garbled_fails(text):
    with pytest.raises(BenchError):
        model.parse_tones(text)


def ideal_params(tau_ns=0.0, gout_us=0.0):
    """An ideal ladder at G = 50 uS: C_k = g_k G / wc for 4.3 MHz, the test path idle."""
    g = 50e-6
    tau = g / (2 * math.pi * 4.3e6)
    params = {"step_ps": 100, "start_mv": 0.1, "g_us": 50, "tau_ns": tau_ns, "g_mux_us": 50, "tau_mux_ns": tau_ns,
              "g3_ua_v3": 0, "vos_mv": 0, "a_buf": 1.0, "f_buf_mhz": 1e4, "hyst_mv": 15, "cmp_offset_mv": 0,
              "neg_points": 2, "neg_v0_mv": -100, "neg_i0_ua": 0, "neg_v1_mv": 100, "neg_i1_ua": 0}
    outputs = {1: 3, 2: 2, 3: 2, 4: 2, 5: 2}
    for k, gk in enumerate((0.618034, 1.618034, 2.0, 1.618034, 0.618034), 1):
        params[f"node{k}_c_ff"] = 1e15 * gk * tau
        params[f"node{k}_g_us"] = outputs[k] * gout_us
    params["node1_test_c_ff"] = params["node1_c_ff"]
    params["node1_test_g_us"] = params["node1_g_us"]
    return params


def linear_fc(params):
    """The -3 dB cutoff of the same ladder by a linear solution in frequency."""
    g, tau = params["g_us"] * 1e-6, params["tau_ns"] * 1e-9
    c = [params[f"node{k}_c_ff"] * 1e-15 for k in range(1, 6)]
    go = [params[f"node{k}_g_us"] * 1e-6 for k in range(1, 6)]
    freqs = np.linspace(3e6, 6e6, 3001)
    gains = []
    for f in np.r_[1e5, freqs]:
        w = 2 * math.pi * f
        gm = g * (1 - 1j * w * tau)
        y = [1j * w * c[k] + go[k] for k in range(5)]
        a = np.array([[y[0] + gm, gm, 0, 0, 0], [-gm, y[1], gm, 0, 0], [0, -gm, y[2], gm, 0],
                      [0, 0, -gm, y[3], gm], [0, 0, 0, -gm, y[4] + gm]])
        gains.append(20 * math.log10(abs(np.linalg.solve(a, [gm, 0, 0, 0, 0])[4])))
    return measure.cutoff(np.r_[1e5, freqs], np.array(gains))


def run_model(tmp_path, params, code=16):
    """The tone bench on params measured at code 16, run at code."""
    if not os.path.isfile(model.TONE_BIN):
        pytest.fail(f"no model bench at {model.TONE_BIN}: `make model` must run first")
    path = tmp_path / "p.params"
    model.write_params(str(path), params, 16, ["test parameters"])
    return model.model_tones(str(tmp_path), str(path), code, model.tone_grid())


def test_ideal_ladder_cuts_off_at_design(tmp_path):
    freq, gain, thd = run_model(tmp_path, ideal_params())
    assert measure.gain_at(freq, gain, 100e3) == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert measure.cutoff(freq, gain) == pytest.approx(4.3e6, rel=2e-3)
    assert max(thd) < 1e-4


@pytest.mark.parametrize("tau_ns, gout_us, above", [(0.8, 0.0, True), (0.0, 2.0, False), (0.8, 2.0, None)])
def test_excess_phase_and_loss_as_the_linear_solution(tmp_path, tau_ns, gout_us, above):
    params = ideal_params(tau_ns=tau_ns, gout_us=gout_us)
    freq, gain, _ = run_model(tmp_path, params)
    fc = measure.cutoff(freq, gain)
    assert fc == pytest.approx(linear_fc(params), rel=1e-3)
    # excess phase raises the cutoff, the cells' loss lowers it
    if above is not None:
        assert (fc > 4.3e6 * 1.02) if above else (fc < 4.3e6 * 0.98)


def test_trim_scales_the_cutoff(tmp_path):
    freq, gain, _ = run_model(tmp_path, ideal_params(), code=20)
    k = bias_trim_gen.k_of_code(20)
    assert measure.cutoff(freq, gain) == pytest.approx(4.3e6 * k, rel=3e-3)


def test_cubic_term_gives_third_harmonic(tmp_path):
    params = ideal_params()
    params["g3_ua_v3"] = 300
    path = tmp_path / "p.params"
    model.write_params(str(path), params, 16, ["test parameters"])
    freq, gain, thd = model.model_tones(str(tmp_path), str(path), 16, [1e6], amp=0.15)
    assert 0.05 < thd[0] < 5


def test_missing_parameter_fails(tmp_path):
    params = ideal_params()
    del params["node3_c_ff"]
    with pytest.raises(BenchError):
        run_model(tmp_path, params)
