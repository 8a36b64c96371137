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
