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
    assert gen.k_of_code(31) < 1.32


def test_monotonic_and_steps():
    ks = [gen.k_of_code(c) for c in range(32)]
    assert all(b > a for a, b in zip(ks, ks[1:]))
    # worst step 2.300 %: quantisation +-1.15 %
    assert gen.worst_step() == pytest.approx(0.02300, abs=2e-5)
    # geometric: equal ratios on each side of code 16
    below = {round(ks[c + 1] / ks[c], 9) for c in range(16)}
    above = {round(ks[c + 1] / ks[c], 9) for c in range(16, 31)}
    assert len(below) == 1 and len(above) == 1
    assert below.pop() == pytest.approx(1.02300, abs=1e-5)
    assert above.pop() == pytest.approx(1.01816, abs=1e-5)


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


def _chain(text, side):
    """(node, length) pairs of one half's rppd chain, walked from vcm outwards."""
    rows = re.findall(rf"(?m)^XRS{side}\S* (\S+) (\S+) vss rppd w=1u l=([0-9.]+)u$", text)
    step = {a: (b, float(l)) for a, b, l in rows}
    assert len(step) == len(rows)  # one resistor leaves each node
    chain, node = [], "vcm"
    while node in step:
        node, length = step[node]
        chain.append((node, length))
    assert len(chain) == len(rows)  # every resistor on the one chain
    return chain


def _tap_ohms(text, side, end_scale=1.0):
    """{tap net: resistance from vcm}, with the ends' resistance scaled by end_scale."""
    total, taps = 0.0, {}
    for node, length in _chain(text, side):
        total += gen.OHM_PER_UM * length + gen.R_ENDS * end_scale
        taps[node] = total
    return taps


def test_section_taps_give_k():
    text = gen.section()
    for side in "pn":
        taps = _tap_ohms(text, side)
        assert len(taps) == gen.PIECES + 31
        mid = taps[gen.tap(side, 16)]
        assert gen.tap(side, 16) == ("rin_p" if side == "p" else "rin_n")
        for c in (0, 5, 16, 31):
            assert taps[gen.tap(side, c)] / mid == pytest.approx(gen.k_of_code(c), rel=1e-3)
        # the centre block is k(0)*R_U to the grid, in pieces no longer than the longest segment
        assert taps[gen.tap(side, 0)] == pytest.approx(gen.k_of_code(0) * gen.R_U, abs=2.0)
        lengths = [length for _, length in _chain(text, side)]
        assert max(lengths[:gen.PIECES]) <= max(lengths[gen.PIECES:])
        assert min(lengths[:gen.PIECES]) >= 0.9 * min(lengths[gen.PIECES:])
    # two trees of 62 NMOS switches, five inverters
    assert len(re.findall(r"(?m)^XTS[pn]\d_\d+[ab] ", text)) == 124
    assert len(re.findall(r"(?m)^XTIn\d ", text)) == 5


def test_k_holds_when_the_ends_move():
    # ends 15 % off against the body (about what a 3 um rppd shows at slow_hot): the pieces keep
    # k within 0.03 %; the one-block centre of the first cut moved k(0) by 0.2 % (known answer)
    text = gen.section()
    for scale in (0.85, 1.15):
        taps = _tap_ohms(text, "p", end_scale=scale)
        for c in (0, 8, 24, 31):
            assert taps[gen.tap("p", c)] / taps["rin_p"] == pytest.approx(gen.k_of_code(c), rel=3e-4)
    one_block = gen.k_of_code(0) * gen.R_U
    segs = [(gen.k_of_code(c + 1) - gen.k_of_code(c)) * gen.R_U for c in range(16)]
    moved = one_block / (one_block + sum(s + gen.R_ENDS * 0.15 for s in segs))
    assert abs(moved / gen.k_of_code(0) - 1) > 2e-3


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
    # one segment of the string 0.1 um longer
    bad.write_text(re.sub(r"(?m)^(XRSp05 .* rppd w=1u l=)(\d+\.\d+)u", lambda m: f"{m.group(1)}{float(m.group(2)) + 0.1:.2f}u",
                          text, count=1))
    assert bad.read_text() != text and not gen.check(str(bad))
    missing = tmp_path / "none.spice"
    missing.write_text(text.replace(gen.END, ""))
    assert not gen.check(str(missing))
