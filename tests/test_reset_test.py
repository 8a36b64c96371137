"""Tests of scripts/reset_test.py (Icarus): the real counter leaves no unknown output bit during
or after reset, a copy whose code register lacks its reset (tests/cases/reset/no_code_reset.patch,
a deliberate bug applied to a copy) is caught, and a missing source, a bench that stops early or a garbled figure fails."""

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import reset_test  # noqa: E402

PATCH = os.path.join(HERE, "cases", "reset", "no_code_reset.patch")


def test_real_rtl_has_no_unknowns(tmp_path):
    assert reset_test.reset_unknowns(str(tmp_path)) == 0


def test_code_without_reset_is_caught(tmp_path):
    with open(PATCH) as stream:
        assert stream.readline().startswith("Deliberate test bug")
    os.makedirs(tmp_path / "copy" / "rtl")
    shutil.copy(reset_test.RTL, tmp_path / "copy" / "rtl")
    done = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=tmp_path / "copy", capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    broken = str(tmp_path / "copy" / "rtl" / "tm_counter.sv")
    assert reset_test.reset_unknowns(str(tmp_path / "run"), rtl=broken) > 0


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
