"""Short tests of scripts/benchlib.py: header edits, trim pins, printed values, bad input."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402

HEADER = """* slow sample 3
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=30003 method=gear reltol=1e-4
.temp -20
.param vdd=1.08
"""


def test_nominal_header_drops_every_mismatch_section():
    plain = benchlib.nominal_header(HEADER)
    assert "_mismatch" not in plain
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in plain
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in plain
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in plain


def test_nominal_header_needs_mismatch():
    with pytest.raises(BenchError):
        benchlib.nominal_header(benchlib.nominal_header(HEADER))


def test_header_at_replaces_temperature_and_supply():
    moved = benchlib.header_at(HEADER, temp=27, vdd=1.2)
    assert benchlib.header_value(moved, "temp") == 27
    assert benchlib.header_value(moved, "vdd") == 1.2
    assert "mos_ss_mismatch" in moved
    assert benchlib.header_value(HEADER, "temp") == -20


def test_header_at_fails_without_the_line():
    with pytest.raises(BenchError):
        benchlib.header_at("* nothing\n", temp=27)
    with pytest.raises(BenchError):
        benchlib.header_value("* nothing\n", "vdd")


def test_trim_sources_msb_is_trim4():
    lines = benchlib.trim_sources(16).splitlines()
    assert "vtrim4 trim4 0 {vdd*1}" in lines
    assert all(f"vtrim{bit} trim{bit} 0 {{vdd*0}}" in lines for bit in range(4))
    lines = benchlib.trim_sources(1).splitlines()
    assert "vtrim0 trim0 0 {vdd*1}" in lines and "vtrim4 trim4 0 {vdd*0}" in lines


def test_trim_sources_range():
    with pytest.raises(BenchError):
        benchlib.trim_sources(32)
    with pytest.raises(BenchError):
        benchlib.trim_sources(-1)


def test_values_reads_printed_lines():
    text = "g1m = -6.02060e+00\noff = 1.5e-03\nnoise line\nfc_mhz = 4.3\n"
    found = benchlib.values(text)
    assert found == {"g1m": -6.0206, "off": 1.5e-3, "fc_mhz": 4.3}
    with pytest.raises(BenchError):
        benchlib.need(found, "absent")


def test_signoff_environment_must_be_given(tmp_path):
    with pytest.raises(BenchError):
        benchlib.Signoff({})
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    with pytest.raises(BenchError):  # the netlist is missing
        benchlib.Signoff({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none"), "SIGNOFF_DIR": str(tmp_path)})


def test_check_live():
    live = {"n1cm_v": 0.27, "vcm_v": 0.27}
    benchlib.check_live(live, -7.0, "live")
    with pytest.raises(BenchError):
        benchlib.check_live({"n1cm_v": 0.01, "vcm_v": 0.243}, -7.0, "dead common mode")
    with pytest.raises(BenchError):
        benchlib.check_live(live, -297.0, "dead gain")
    with pytest.raises(BenchError):
        benchlib.check_live({"vcm_v": 0.27}, -7.0, "nothing printed")


# --- power-up state (.nodeset from the last point of a start-up transient) ---

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_last_point_of_a_raw_file():
    last = benchlib.read_last_point(os.path.join(CASES, "power_up_raw_live.txt"))
    assert last["v(xdut.vc2)"] == pytest.approx(0.9477)   # the last point, not the first (0.948)
    assert last["v(xdut.xcore.n1p)"] == pytest.approx(0.2791)


def test_nodeset_of_the_working_state():
    text = benchlib.nodeset_lines(benchlib.read_last_point(os.path.join(CASES, "power_up_raw_live.txt")))
    lines = text.splitlines()
    assert ".nodeset v(xdut.vc1)=0.8373" in lines
    assert ".nodeset v(xdut.xcore.n1n)=0.2789" in lines
    # neither the deck's own sources' nodes nor device-internal nodes
    assert not any("cmi" in line or "#" in line for line in lines)
    assert len(lines) == 5


def test_latched_power_up_fails():
    with pytest.raises(BenchError, match="working state"):
        benchlib.nodeset_lines(benchlib.read_last_point(os.path.join(CASES, "power_up_raw_latched.txt")))


def test_rails_down_fail():
    last = benchlib.read_last_point(os.path.join(CASES, "power_up_raw_live.txt"))
    last["v(xdut.vc2)"] = last["v(xdut.vc1)"] + 0.01   # dVc 10 mV: the servo never came up
    with pytest.raises(BenchError):
        benchlib.nodeset_lines(last)


def test_missing_vector_fails():
    last = benchlib.read_last_point(os.path.join(CASES, "power_up_raw_live.txt"))
    del last["v(xdut.vcm)"]
    with pytest.raises(BenchError, match="vcm"):
        benchlib.nodeset_lines(last)


def test_truncated_or_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError):
        benchlib.read_last_point(os.path.join(CASES, "power_up_raw_truncated.txt"))
    with pytest.raises(BenchError):
        benchlib.read_last_point(str(tmp_path / "none.raw"))


class FakeBench:
    dir = "."
    header = "* h"
    netlist = "cells.spice"


def test_live_run_starts_from_power_up_and_repeats_plain_only_when_latched(monkeypatch):
    decks = []
    monkeypatch.setattr(benchlib, "run", lambda folder, name, deck, may_fail=(): decks.append((name, deck)) or deck)
    monkeypatch.setattr(benchlib, "power_up_nodeset", lambda *args, **keywords: ".nodeset v(xdut.vcm)=0.27\n")

    def live_when(guided):
        def judge(text):
            if (".nodeset" in text) != guided:
                raise BenchError("latched")
            return "live"
        return judge

    assert benchlib.live_run(FakeBench(), "ac", lambda nodeset: nodeset + "deck", live_when(True)) == "live"
    assert [name for name, _ in decks] == ["ac_pu"]
    decks.clear()
    assert benchlib.live_run(FakeBench(), "ac", lambda nodeset: nodeset + "deck", live_when(False)) == "live"
    assert [name for name, _ in decks] == ["ac_pu", "ac"]
    assert ".nodeset" not in decks[1][1]


def test_live_run_plain_first(monkeypatch):
    decks = []
    monkeypatch.setattr(benchlib, "run", lambda folder, name, deck, may_fail=(): decks.append((name, deck)) or deck)
    monkeypatch.setattr(benchlib, "power_up_nodeset", lambda *args, **keywords: ".nodeset v(xdut.vcm)=0.27\n")

    def judge(text):
        if ".nodeset" not in text:
            raise BenchError("latched")
        return "live"

    bench = FakeBench()
    assert benchlib.live_run(bench, "ac", lambda nodeset: nodeset + "deck", judge, plain_first=True) == "live"
    assert [name for name, _ in decks] == ["ac", "ac_pu"]
    # a working first run is not repeated
    decks.clear()
    assert benchlib.live_run(FakeBench(), "ac", lambda nodeset: "deck", lambda text: "plain", plain_first=True) == "plain"
    assert [name for name, _ in decks] == ["ac"]


def test_live_run_fails_when_latched_both_ways(monkeypatch):
    monkeypatch.setattr(benchlib, "run", lambda folder, name, deck, may_fail=(): deck)
    monkeypatch.setattr(benchlib, "power_up_nodeset", lambda *args, **keywords: ".nodeset v(xdut.vcm)=0.27\n")

    def judge(text):
        raise BenchError("latched")

    for plain_first in (False, True):
        with pytest.raises(BenchError):
            benchlib.live_run(FakeBench(), "ac", lambda nodeset: nodeset + "deck", judge, plain_first=plain_first)


def test_power_up_retries_a_stalled_run_with_a_smaller_step(monkeypatch):
    decks = []

    def fake_run(folder, name, deck, may_fail=()):
        decks.append(deck)
        if len(decks) == 1:
            raise BenchError("ngspice, deck x.sp: doAnalyses: TRAN:  Timestep too small; time = 1.1e-05")
        return ""

    monkeypatch.setattr(benchlib, "run", fake_run)
    live = dict(LIVE_POINT)
    monkeypatch.setattr(benchlib, "read_last_point", lambda path: live)
    text = benchlib.power_up_nodeset(".", "* h", "cells.spice", 16)
    assert ".nodeset v(xdut.vc1)=0.8373" in text
    assert len(decks) == 2
    assert " 5e-09 uic" in decks[0] and " 2e-09 uic" in decks[1]


def test_power_up_closes_the_test_switches_only_in_test_mode(monkeypatch):
    decks = []
    monkeypatch.setattr(benchlib, "run", lambda folder, name, deck, may_fail=(): decks.append(deck) or "")
    monkeypatch.setattr(benchlib, "read_last_point", lambda path: dict(LIVE_POINT))
    benchlib.power_up_nodeset(".", "* h", "cells.spice", 16)
    benchlib.power_up_nodeset(".", "* h", "cells.spice", 16, test=True)
    assert "vts tm_sw 0 0" in decks[0] and "tm_sw vdd" not in decks[0]
    assert "rts tm_sw vdd 1k" in decks[1] and "vts tm_sw" not in decks[1]
    assert "vtm tm_en 0 0" in decks[0] and "vtm tm_en 0 0" in decks[1]


def test_power_up_other_errors_are_not_retried(monkeypatch):
    decks = []

    def fake_run(folder, name, deck, may_fail=()):
        decks.append(deck)
        raise BenchError("ngspice, deck x.sp: Error: unknown subckt")

    monkeypatch.setattr(benchlib, "run", fake_run)
    with pytest.raises(BenchError, match="unknown subckt"):
        benchlib.power_up_nodeset(".", "* h", "cells.spice", 16)
    assert len(decks) == 1


LIVE_POINT = {"v(xdut.vc1)": 0.8373, "v(xdut.vc2)": 0.9477, "v(xdut.vcm)": 0.2703,
              "v(xdut.xcore.n1p)": 0.2791, "v(xdut.xcore.n1n)": 0.2789}


def test_harness_is_read_from_the_deck_include():
    text = benchlib.harness()
    assert "xdut inp inn outp outn" in text and "vsup vdd 0 {vdd}" in text
    assert text == benchlib.HARNESS


def test_harness_missing_or_foreign_fails(tmp_path):
    with pytest.raises(benchlib.BenchError):
        benchlib.harness(str(tmp_path / "none.inc"))
    other = tmp_path / "other.inc"
    other.write_text("* a harness of some other circuit\nvsup vdd 0 1.2\n")
    with pytest.raises(benchlib.BenchError):
        benchlib.harness(str(other))


def test_built_product_newer_than_its_sources(tmp_path):
    source, product = tmp_path / "a.sv", tmp_path / "a.bin"
    source.write_text("x")
    product.write_text("y")
    os.utime(source, (100, 100))
    os.utime(product, (200, 200))
    assert benchlib.built(str(product), [str(source)], "model") == str(product)


@pytest.mark.parametrize("missing", [True, False])
def test_built_missing_or_stale_fails(tmp_path, missing):
    source, product = tmp_path / "a.sv", tmp_path / "a.bin"
    source.write_text("x")
    if not missing:
        product.write_text("y")
        os.utime(product, (100, 100))
        os.utime(source, (200, 200))
    with pytest.raises(benchlib.BenchError, match="make model"):
        benchlib.built(str(product), [str(source)], "model")
