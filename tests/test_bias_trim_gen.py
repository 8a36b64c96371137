"""Tests of scripts/bias_trim_gen.py: the trim ratios k(code) and the generated string section."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import bias_trim_gen as gen  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_ends_and_middle():
    # the specification's +-30 % and the untrimmed middle code
    assert gen.k_of_code(16) == pytest.approx(1.0, abs=1e-12)
    assert gen.k_of_code(0) <= 0.70
    assert gen.k_of_code(31) >= 1.30
    # and not by a wide margin: a factor-2 slip in an exponent would overshoot
    assert gen.k_of_code(0) > 0.69
    assert gen.k_of_code(31) < 1.31


def test_monotonic_and_steps():
    ks = [gen.k_of_code(c) for c in range(32)]
    assert all(b > a for a, b in zip(ks, ks[1:]))
    # worst step 2.263 %: quantisation +-1.13 %, inside the +-1.13 % budget (to rounding)
    assert gen.worst_step() == pytest.approx(0.02263, abs=2e-5)
    # geometric: equal ratios on each side of code 16
    below = {round(ks[c + 1] / ks[c], 9) for c in range(16)}
    above = {round(ks[c + 1] / ks[c], 9) for c in range(16, 31)}
    assert len(below) == 1 and len(above) == 1
    assert below.pop() == pytest.approx(1.02263, abs=1e-5)
    assert above.pop() == pytest.approx(1.01770, abs=1e-5)


@pytest.mark.parametrize("bad", [-1, 32, 1.5, None, "16"])
def test_bad_code_fails(bad):
    with pytest.raises(ValueError):
        gen.k_of_code(bad)


def test_length_known_answer():
    # 10 um of w = 1 um rppd read 2639 ohm at 27 C, typical: 256.9 ohm/um + 70 ohm of ends
    assert gen.length_um(2639.0) == pytest.approx(10.0, abs=0.01)
    assert gen.length_um(20000.0) == pytest.approx(77.58, abs=0.01)
    with pytest.raises(ValueError):
        gen.length_um(50.0)


def _segments(text, side):
    rows = re.findall(rf"(?m)^XRS{side}(\d\d) (\S+) (\S+) vss rppd w=1u l=([0-9.]+)u$", text)
    return [(int(n), a, b, float(l)) for n, a, b, l in rows]


def test_section_taps_give_k():
    text = gen.section()
    for side in "pn":
        segs = _segments(text, side)
        assert [s[0] for s in segs] == list(range(32))
        assert segs[0][1] == "vcm"
        ohms = [gen.OHM_PER_UM * l + gen.R_ENDS for _, _, _, l in segs]
        # tap c sits k(c)*u from the centre: the sum of segments 0..c over the sum to code 16
        tap = [sum(ohms[:c + 1]) for c in range(32)]
        for c in (0, 5, 16, 31):
            assert tap[c] / tap[16] == pytest.approx(gen.k_of_code(c), rel=1e-3)
        assert segs[16][2] == ("rin_p" if side == "p" else "rin_n")
    # two trees of 62 NMOS switches, five inverters
    assert len(re.findall(r"(?m)^XTS[pn]\d_\d+[ab] ", text)) == 124
    assert len(re.findall(r"(?m)^XTIn\d ", text)) == 5


def test_tree_selects_the_code():
    """Walk the upper tree for a code: the switch on at each level leads to tap `code`."""
    text = gen.section()
    sw = re.findall(r"(?m)^XTSp(\d)_(\d+)([ab]) (\S+) (\S+) (\S+) vss", text)
    drives = {}
    for level, _, _, out, gate, src in sw:
        drives.setdefault(out, []).append((gate, src))
    for code in (0, 1, 16, 22, 31):
        bits = {f"trim{b}": (code >> b) & 1 for b in range(5)}
        bits.update({f"trimb{b}": 1 - ((code >> b) & 1) for b in range(5)})
        node = "refp"
        while node in drives:
            on = [src for gate, src in drives[node] if bits[gate]]
            assert len(on) == 1
            node = on[0]
        assert node == gen.tap("p", code)


def test_cell_holds_the_section():
    assert gen.check(os.path.join(ROOT, "cells", "bias_gen.spice"))


def test_garbled_cell_fails(tmp_path):
    with open(os.path.join(ROOT, "cells", "bias_gen.spice")) as stream:
        text = stream.read()
    bad = tmp_path / "bias_gen.spice"
    bad.write_text(text.replace("XRSp05 tapp4 tapp5 vss rppd w=1u l=3.10u", "XRSp05 tapp4 tapp5 vss rppd w=1u l=3.20u"))
    assert not gen.check(str(bad))
    missing = tmp_path / "none.spice"
    missing.write_text(text.replace(gen.END, ""))
    assert not gen.check(str(missing))
