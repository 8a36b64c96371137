"""Tests of scripts/crossings_summary.py on logs written for them (tests/cases/crossings)."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import crossings_summary  # noqa: E402

CASES = os.path.join(HERE, "cases", "crossings")


def test_judged_row_is_listed_with_its_figure():
    runs = crossings_summary.read_runs(CASES, ["tt_cold"], ["gm"])
    assert runs == [("tt_cold", "gm", [("gm_peaking", "met on the schematic", "0 dB (at most 1) at tt")], "")]


def test_failed_and_missing_runs_are_failures(tmp_path):
    runs = crossings_summary.read_runs(CASES, ["ss_bcs", "tt_hot"], ["gm"])
    assert runs[0][3].startswith("no row judged") and "Timestep too small" in runs[0][3]
    assert runs[1][3] == "no log: the run did not start"
    assert "FAILED" in crossings_summary.table(runs)


def test_exit_code_follows_failures(tmp_path):
    out = tmp_path / "run"
    (out / "tt_cold").mkdir(parents=True)
    with open(os.path.join(CASES, "tt_cold", "gm.log")) as src:
        (out / "tt_cold" / "gm.log").write_text(src.read())
    assert crossings_summary.main(["x", str(out), "tt_cold", "--", "gm"]) == 0
    assert crossings_summary.main(["x", str(out), "tt_cold", "--", "gm", "trim"]) == 1
    assert (out / "summary.md").read_text().count("| tt_cold |") == 2
