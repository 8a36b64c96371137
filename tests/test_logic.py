"""Tests of scripts/logic.py's reading of its bench: the failure count only where the bench's own
lines agree with it, and a parameter copy whose neg_gm gives no current. Missing or garbled
output fails."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import logic  # noqa: E402
from benchlib import BenchError  # noqa: E402

GOOD = """check code 8: valid rises: valid 1 after 53.25 us
check code 8: code = 32 x f_osc +- 1: code 113, 32 x 3.5317 MHz = 113.01
check dead oscillator: code 0: code 136, 0 osc edges in the window  << FAILED
checks = 3
failures = 1
"""


def test_failures_known_answer():
    assert logic.parse_failures(GOOD) == (1, 3)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("failures = 1", "failures = 0"),          # a failed line the count leaves out
    GOOD.replace("checks = 3", "checks = 4"),
    GOOD.replace("failures = 1", "failures = one"),
    GOOD + "failures = 0\n",
    "checks = 0\nfailures = 0\n",                          # a bench that checked nothing
])
def test_failures_garbled_or_inconsistent_fails(text):
    with pytest.raises(BenchError):
        logic.parse_failures(text)


def test_dead_copy_zeroes_neg_gm_only():
    text = "g_us 51.6\nneg_points 2\nneg_v0_mv -200\nneg_i0_ua -5.27\nneg_v1_mv 200\nneg_i1_ua 5.3\n"
    dead = logic.dead_copy(text)
    assert "neg_i0_ua 0\n" in dead and "neg_i1_ua 0\n" in dead
    assert "g_us 51.6\n" in dead and "neg_v0_mv -200\n" in dead


def test_dead_copy_without_table_fails():
    with pytest.raises(BenchError):
        logic.dead_copy("g_us 51.6\n")


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(BenchError):
        logic.run_bench(str(tmp_path), params=str(tmp_path / "none.params"))
