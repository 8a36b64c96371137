"""Tests of scripts/codebits.py: the code from the counter's bits, as the bench prints them."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import codebits  # noqa: E402
from codebits import MeasureError  # noqa: E402


def log_of(code, vdd=1.2, skip=None, extra=""):
    lines = [f"bit{k}                =  {vdd * ((code >> k) & 1):.6e}" for k in range(12) if k != skip]
    return "Doing analysis\n" + "\n".join(lines) + "\n" + extra


def test_known_codes():
    assert codebits.read_code(log_of(138), 1.2) == 138
    assert codebits.read_code(log_of(1), 1.2) == 1           # bit 0 is the least significant
    assert codebits.read_code(log_of(2048), 1.2) == 2048     # bit 11 the most
    assert codebits.read_code(log_of(4095, vdd=1.08), 1.08) == 4095
    assert codebits.read_code(log_of(0), 1.2) == 0


def test_levels():
    assert codebits.level(0.1, 1.2) == 0 and codebits.level(1.1, 1.2) == 1
    with pytest.raises(MeasureError):
        codebits.level(0.6, 1.2)


def test_garbled_or_missing_fails():
    with pytest.raises(MeasureError):
        codebits.read_code(log_of(138, skip=3), 1.2)                     # a bit missing
    with pytest.raises(MeasureError):
        codebits.read_code(log_of(138, extra="bit5 = 1.2\n"), 1.2)      # a bit twice
    with pytest.raises(MeasureError):
        codebits.read_code(log_of(138).replace("bit7                =  1.200000e+00", "bit7 = 0.61"), 1.2)
    with pytest.raises(MeasureError):
        codebits.read_code(log_of(138).replace("bit2                =  0.000000e+00", "bit2 = nan"), 1.2)
    with pytest.raises(MeasureError):
        codebits.read_code("", 1.2)
    with pytest.raises(MeasureError):
        codebits.code_from_bits({k: 0.0 for k in range(11)}, 1.2)
