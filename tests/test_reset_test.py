"""Tests of scripts/reset_test.py (Icarus): the real counter leaves no unknown output bit during
or after reset, a copy whose code register lacks its reset (tests/cases/reset/, a deliberate
bug) is caught, and a missing source, a bench that stops early or a garbled figure fails."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import reset_test  # noqa: E402

BROKEN = os.path.join(HERE, "cases", "reset", "tm_counter_no_code_reset.sv")


def test_real_rtl_has_no_unknowns(tmp_path):
    assert reset_test.reset_unknowns(str(tmp_path)) == 0


def test_code_without_reset_is_caught(tmp_path):
    with open(BROKEN) as stream:
        assert "DELIBERATE TEST BUG" in stream.readline()
    assert reset_test.reset_unknowns(str(tmp_path), rtl=BROKEN) > 0


def test_missing_source_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.reset_unknowns(str(tmp_path), rtl=str(tmp_path / "no_such.sv"))
    with pytest.raises(reset_test.ResetTestError):
        reset_test.reset_unknowns(str(tmp_path), tb=str(tmp_path / "no_such_tb.sv"))


def test_bench_without_figure_fails(tmp_path):
    tb = tmp_path / "short_tb.sv"
    tb.write_text("module short_tb; tm_counter dut (); initial $finish; endmodule\n")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.reset_unknowns(str(tmp_path), tb=str(tb))


def test_compile_error_fails(tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text("module tm_counter (input logic clk_ref; endmodule\n")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.reset_unknowns(str(tmp_path), rtl=str(bad))


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = -1\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\n",
                                  "ERROR: tb.sv:3: failed\nreset_unknowns = 0\n"])
def test_garbled_output_fails(text):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_unknowns(text)


def test_known_figure_is_read():
    assert reset_test.parse_unknowns("sample 1 at 1.0 ns: 0 unknown bits\nreset_unknowns = 7\n") == 7
