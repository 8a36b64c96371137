"""Tests of the start-up bench's measurement (benches/startup.sp, its .control block).

The block is taken from the bench as it is and run by ngspice on a made-up circuit with the
bench's node names: piecewise-linear sources that ramp to known final values by 2.5 us, with
excursions where a case needs one. settle_us is the last time the worst relative deviation
crosses 1 %, less the 2 us supply ramp.
"""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = {"vc1": 0.84, "vc2": 0.95, "vcm": 0.27, "vx": 0.75, "vbn": 0.31, "vbp": 0.75}
BIAS = {"vbo": 0.42}
CORE = {f"n{k}{s}": 0.26 for k in range(1, 6) for s in "pn"}


def control_block():
    with open(os.path.join(ROOT, "benches", "startup.sp")) as stream:
        text = stream.read()
    start, stop = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:stop]


def pwl(final, excursion=None):
    points = [(0, 0), (2.5e-6, final)]
    if excursion:
        t0, factor = excursion
        points += [(t0, final), (t0 + 0.1e-6, final * factor), (t0 + 0.3e-6, final * factor),
                   (t0 + 0.5e-6, final)]
    points.append((40e-6, final))
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def run(tmp_path, excursions=None, zero=None):
    excursions = excursions or {}
    lines = ["* start-up measurement test", ".subckt fcore"]
    for node, value in CORE.items():
        lines.append(f"V{node} {node} 0 {pwl(0 if zero == node else value, excursions.get(node))}")
    lines += [".ends", ".subckt fbias"]
    for node, value in BIAS.items():
        lines.append(f"V{node} {node} 0 {pwl(0 if zero == node else value, excursions.get(node))}")
    lines += [".ends", ".subckt ffilt", "xcore fcore", "xbias fbias"]
    for node, value in TOP.items():
        lines.append(f"V{node} {node} 0 {pwl(0 if zero == node else value, excursions.get(node))}")
    lines += [".ends", "xdut ffilt", control_block(), ".end"]
    deck = tmp_path / "settle.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0
    assert not re.search(r"(?m)^\s*(Error|PPerror)", log), log
    found = re.findall(r"(?m)^settle_us = (\S+)$", log)
    return (float(found[-1]) if found else None), log


def test_known_settle(tmp_path):
    # vcm steps 5 % high at 9.0-9.1 us and back by 9.5 us: 1 % is crossed at 9.46 us
    settle, _ = run(tmp_path, {"vcm": (9e-6, 1.05)})
    assert settle == pytest.approx(7.46, abs=0.02)


def test_inside_band_does_not_count(tmp_path):
    # a 0.9 % excursion stays inside the band: settling is the ramp's own 99 % point, 2.475 us
    settle, _ = run(tmp_path, {"vcm": (9e-6, 1.009)})
    assert settle == pytest.approx(0.475, abs=0.02)


def test_worst_in_both_orders(tmp_path):
    # the later excursion sets the figure whichever signal carries it (first or last listed)
    early_first, _ = run(tmp_path, {"vbn": (6e-6, 1.05), "n5n": (9e-6, 0.90)})
    late_first, _ = run(tmp_path, {"vbn": (9e-6, 1.05), "n5n": (6e-6, 0.90)})
    # n5n's 10 % dip is 5 % of node 5's common mode: 1 % at 9.46 us; vbn's 5 %: 1 % at 9.46 us
    assert early_first == pytest.approx(7.46, abs=0.02)
    assert late_first == pytest.approx(7.46, abs=0.02)


def test_dvc_counts(tmp_path):
    # vc1 5 % high also moves dVc = vc2 - vc1 by 38 %: it settles last, at 9.495 us
    settle, _ = run(tmp_path, {"vc1": (9e-6, 1.05)})
    assert settle == pytest.approx(7.495, abs=0.02)


def test_dead_line_fails(tmp_path):
    # a bias line that never comes up must give no figure (not an instant settle)
    settle, log = run(tmp_path, zero="vbn")
    assert settle is None
    assert "startup failed" in log
