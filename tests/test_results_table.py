"""Short tests of scripts/results_table.py (README's table from a signoff run)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
fc_trimmed,tt,4.33,MHz,schematic
fc_trimmed,fast,4.24,MHz,schematic
mc_gain,slow sample 2,0.5,dB,schematic
mc_gain,slow sample 1,-1.25,dB,schematic
mc_spread,"slow, 3sigma of 30 samples",48.5,mV,schematic
mc_spread,"slow, 3sigma of 30 samples",-43.5,mV,schematic
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cutoff | at least 4.085 | 4.24 | MHz | fast | 4.24 | 4.33 | met on the schematic |
| gain dev | at least -1, at most 1 | -1.25 | dB | slow sample 1 | -1.25 | 0.5 | missed on the schematic |
| spread | no limit | 48.5 | mV | slow | -43.5 | 48.5 | measured on the schematic |
"""


def test_values_by_corner_and_samples(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    values, units = results_table.read_values(str(tmp_path / "values.csv"))
    described = results_table.read_table(str(tmp_path / "table.md"))
    lines = results_table.table(values, units, ["fc_trimmed", "mc_gain", "mc_spread"], described)
    assert "| fc_trimmed: cutoff | at least 4.085 | MHz | 4.33 | - | - | 4.24 | met on the schematic |" in lines
    # least and greatest over the samples, whatever their order in the file
    assert "| mc_gain: gain dev | at least -1, at most 1 | dB | - | -1.25 to 0.5 (2) | - | - |" in lines[3]
    # a statistic over the samples, at its corner, the two bounds in order
    assert "| mc_spread: spread | no limit | mV | - | -43.5 to 48.5 (3sigma of 30 samples) | - | - |" in lines[4]


def test_garbled_inputs_fail(tmp_path):
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        results_table.read_values(str(tmp_path / "values.csv"))
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|\n| x | y |\n")
    with pytest.raises(ValueError):
        results_table.read_table(str(tmp_path / "table.md"))
    with pytest.raises(ValueError):
        results_table.table({}, {}, ["a", "b"], [("x", "y", "z")])
