"""Short tests of scripts/mc.py's nominal_once: computed once, reused only under the same key."""

import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mc  # noqa: E402


class Bench:
    def __init__(self, root, run, netlist):
        self.dir = str(root / run)
        os.makedirs(self.dir, exist_ok=True)
        self.netlist = str(netlist)


def counter():
    calls = []

    def measure(bench, header, name):
        calls.append(bench.dir)
        return -6.96, 3.7e-7
    return calls, measure


def test_first_run_computes_and_later_runs_reuse(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    calls, measure = counter()
    first = mc.nominal_once(Bench(tmp_path, "slow_sample_1", netlist), "* slow", measure, tops=())
    second = mc.nominal_once(Bench(tmp_path, "slow_sample_2", netlist), "* slow", measure, tops=())
    assert first == second == (-6.96, 3.7e-7)
    assert len(calls) == 1


def test_another_key_is_recomputed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    calls, measure = counter()
    mc.nominal_once(Bench(tmp_path, "slow_sample_1", netlist), "* slow", measure, tops=())
    netlist.write_text("* cells, one device changed\n")
    mc.nominal_once(Bench(tmp_path, "slow_sample_2", netlist), "* slow", measure, tops=())
    mc.nominal_once(Bench(tmp_path, "slow_sample_3", netlist), "* fast", measure, tops=())
    assert len(calls) == 3


def test_garbled_file_is_recomputed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    (tmp_path / "mc_nominal.json").write_text("{not json")
    calls, measure = counter()
    assert mc.nominal_once(Bench(tmp_path, "slow_sample_1", netlist), "* slow", measure, tops=()) == (-6.96, 3.7e-7)
    assert len(calls) == 1
    kept = json.loads((tmp_path / "mc_nominal.json").read_text())
    assert kept["run"] == "slow_sample_1" and kept["gain"] == -6.96
