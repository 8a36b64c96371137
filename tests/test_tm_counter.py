"""Tests of rtl/tm_counter.sv as the testmode bench runs it: the d_cosim library that
`make logic` builds (build/logic/tm_counter.so), driven in ngspice through the same bridges and
bit order. Known answers: code = 32 x f_osc[MHz] +-1 at 3, 4.3 and 5.6 MHz; saturation at 4095;
valid low during the wait, high after; everything cleared while tm_en is low; a second
measurement with osc stopped reads code 0 with valid high (never the first one's code)."""

import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SO = os.path.join(ROOT, "build", "logic", "tm_counter.so")


def run_counter(tmp_path, f_osc):
    if not os.path.isfile(SO):
        pytest.fail(f"no counter library at {SO}: `make logic` must run first")
    with open(os.path.join(HERE, "cases", "tm_counter_cosim.sp")) as stream:
        deck = stream.read()
    period = 1.0 / f_osc
    deck = deck.replace("{so}", SO).replace("{period}", f"{period:.6g}").replace("{half}", f"{period / 2 - 0.1e-9:.6g}")
    path = tmp_path / "counter.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    assert not re.search(r"(?m)^\s*Error|failed!", text), text[-2000:]
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[name] = float(value)
    return found


@pytest.mark.parametrize("f_osc", [3.0e6, 4.3e6, 5.6e6])
def test_code_is_32_times_f(tmp_path, f_osc):
    r = run_counter(tmp_path, f_osc)
    expected = 32 * f_osc / 1e6
    assert abs(r["code_first"] - expected) <= 1.0, (r["code_first"], expected)
    assert r["valid_first"] > 1.0


def test_sequence_and_dead_oscillator(tmp_path):
    r = run_counter(tmp_path, 4.3e6)
    # after reset: nothing
    assert r["code_reset"] < 0.5 and r["valid_reset"] < 0.1 and r["tsw_reset"] < 0.1
    # tm_sw follows tm_en (1 us) through two reference cycles
    assert 1.0e-6 < r["t_tsw"] < 1.0e-6 + 3 * 125e-9
    # valid only after wait 160 + window 256 + settle 8 cycles (53 us) from tm_en
    assert r["valid_wait"] < 0.1 and r["code_wait"] < 0.5
    assert 1e-6 + 53.0e-6 < r["t_valid_first"] < 1e-6 + 53.0e-6 + 4 * 125e-9
    assert abs(r["code_first"] - 137.6) <= 1.0
    # tm_en low: code, valid and tm_sw clear
    assert r["code_off"] < 0.5 and r["valid_off"] < 0.1 and r["tsw_off"] < 0.1
    # second measurement with osc stopped: valid low during its wait, then code 0 with valid
    assert r["valid_second_wait"] < 0.1
    assert r["code_second"] < 0.5 and r["valid_second"] > 1.0


def test_saturates_at_4095(tmp_path):
    # 140 MHz would count 4480 in the window
    r = run_counter(tmp_path, 140e6)
    assert r["code_first"] == pytest.approx(4095, abs=0.01)
    assert r["valid_first"] > 1.0
