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
        return -6.96, 3.7e-7, ".nodeset v(xdut.vcm)=0.243\n"
    return calls, measure


def test_first_run_computes_and_later_runs_reuse(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    calls, measure = counter()
    first = mc.nominal_once(Bench(tmp_path, "slow_sample_1", netlist), "* slow", measure, tops=())
    second = mc.nominal_once(Bench(tmp_path, "slow_sample_2", netlist), "* slow", measure, tops=())
    assert first == second == (-6.96, 3.7e-7, ".nodeset v(xdut.vcm)=0.243\n")
    assert len(calls) == 1


def test_another_key_is_recomputed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    calls, measure = counter()
    mc.nominal_once(Bench(tmp_path, "slow_sample_1", netlist), "* slow", measure, tops=())
    netlist.write_text("* cells, one device changed\n")
    mc.nominal_once(Bench(tmp_path, "slow_sample_2", netlist), "* slow", measure, tops=())
    mc.nominal_once(Bench(tmp_path, "slow_sample_3", netlist), "* slow\n.temp 85", measure, tops=())
    assert len(calls) == 3


def test_garbled_file_is_recomputed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    (tmp_path / "mc_nominal.json").write_text("{not json")
    calls, measure = counter()
    assert mc.nominal_once(Bench(tmp_path, "slow_sample_1", netlist), "* slow", measure, tops=())[:2] == (-6.96, 3.7e-7)
    assert len(calls) == 1
    kept = json.loads((tmp_path / "mc_nominal.json").read_text())
    assert kept["run"] == "slow_sample_1" and kept["gain"] == -6.96


def test_the_seed_alone_does_not_make_a_new_key(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    calls, measure = counter()
    h1 = "* slow sample 1\n.lib models.lib mos_ss\n.option seed=1 method=gear reltol=1e-4\n.temp -20\n"
    h2 = "* slow sample 2\n.lib models.lib mos_ss\n.option seed=2 method=gear reltol=1e-4\n.temp -20\n"
    mc.nominal_once(Bench(tmp_path, "slow_sample_1", netlist), h1, measure, tops=())
    mc.nominal_once(Bench(tmp_path, "slow_sample_2", netlist), h2, measure, tops=())
    assert len(calls) == 1
    # but another option is another key
    mc.nominal_once(Bench(tmp_path, "slow_sample_3", netlist), h2.replace("reltol=1e-4", "reltol=1e-3"), measure, tops=())
    assert len(calls) == 2


def fake_log(n1cm):
    return f"off = 1.0e-3\nn1cm_v = {n1cm}\nvcm_v = 0.243\ng1m = -7.0\n"


def test_sample_from_the_nominal_state_then_its_own(monkeypatch, tmp_path):
    runs = []

    def run(folder, name, deck, may_fail=()):
        runs.append(name)
        return fake_log(0.70 if ".nodeset START" in deck else 0.245)   # latched from the nominal's state

    monkeypatch.setattr(mc.benchlib, "run", run)
    monkeypatch.setattr(mc.benchlib, "power_up_nodeset", lambda *a, **k: ".nodeset OWN\n")
    bench = Bench(tmp_path, "slow_sample_4", tmp_path / "cells.spice")
    gain, offset, nodeset = mc.sample(bench, "* h", "sample", ".nodeset START\n")
    assert runs == ["sample", "sample_own"] and nodeset == ".nodeset OWN\n"
    assert gain == -7.0 and offset == 1.0e-3
    # a working start is kept: one run
    runs.clear()
    monkeypatch.setattr(mc.benchlib, "run", lambda folder, name, deck, may_fail=(): runs.append(name) or fake_log(0.245))
    assert mc.sample(bench, "* h", "sample", ".nodeset START\n")[2] == ".nodeset START\n"
    assert runs == ["sample"]
