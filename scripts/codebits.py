"""The counter's code from its output bits, as the testmode bench reads them (ngspice log).

The bench converts each digital output of the counter (d_cosim) to a voltage with a dac_bridge
and prints each bit's voltage at the end of the run as `bitK = value` (K = 0 .. 11, bit 0 the
least significant), and `valid_end = value`. A bit is 1 above 80% of vdd and 0 below 20%;
anything between, a bit printed twice, or a bit missing fails (MeasureError), never a guess.

Functions
  parse(text, names)             {name: value} of `name = number` lines, each name exactly once
  level(value, vdd, name)        0 or 1, or MeasureError for a value between the thresholds
  code_from_bits(volts, vdd, nbits=12)
                                 the integer from {K: volts}, bit K weighing 2**K
  read_code(text, vdd, nbits=12) code_from_bits of the `bitK = value` lines of a log
"""

import math
import re


class MeasureError(Exception):
    """A code that could not be read: the bench must fail, not print a number."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, names):
    """Values of `name = number` lines; each name must appear exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(hits) != 1:
            raise MeasureError(f"{name}: {len(hits)} lines in the log, expected one")
        if not re.fullmatch(NUMBER, hits[0]):
            raise MeasureError(f"{name}: {hits[0]!r} is not a number")
        value = float(hits[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {hits[0]!r} is not finite")
        found[name] = value
    return found


def level(value, vdd, name="bit"):
    """Logic level of a bridge output: 0 below 0.2 vdd, 1 above 0.8 vdd."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd {vdd!r} is not a positive number")
    if not math.isfinite(value):
        raise MeasureError(f"{name}: {value!r} is not finite")
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise MeasureError(f"{name}: {value:g} V is neither 0 nor 1 (vdd {vdd:g} V)")


def code_from_bits(volts, vdd, nbits=12):
    """Integer from {bit index: volts}; every index 0 .. nbits-1 present, no other."""
    if sorted(volts) != list(range(nbits)):
        raise MeasureError(f"bits {sorted(volts)} given, expected 0 .. {nbits - 1}")
    return sum(level(volts[k], vdd, f"bit{k}") << k for k in range(nbits))


def read_code(text, vdd, nbits=12):
    values = parse(text, [f"bit{k}" for k in range(nbits)])
    return code_from_bits({k: values[f"bit{k}"] for k in range(nbits)}, vdd, nbits)
