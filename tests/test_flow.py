"""Tests of flow/flow.py's reading of its tools (no flow run): the worst slack from OpenSTA's
report_worst_slack in ns whatever the session's time unit, the violation count from the
flow's 5_2_route.json (the final, last-written keys), and failures on a missing or garbled
figure, which must never turn into a number."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "flow")

_spec = importlib.util.spec_from_file_location("tm_flow", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def test_slack_in_ns():
    text = case("sta_slow_ns.log")
    assert flow.time_unit_ns(text) == 1.0
    assert flow.worst_slack_ns(text, "max") == pytest.approx(23.2796, abs=1e-9)
    assert flow.worst_slack_ns(text, "min") == pytest.approx(0.3463, abs=1e-9)


def test_slack_in_ps_is_converted():
    text = case("sta_ps.log")
    assert flow.time_unit_ns(text) == pytest.approx(1e-3)
    assert flow.worst_slack_ns(text, "max") == pytest.approx(0.1525)
    assert flow.worst_slack_ns(text, "min") == pytest.approx(-0.00725)


def test_seconds_unit_is_not_read_as_ns():
    text = "time 1s\nworst slack max 2.5e-9\n"
    assert flow.worst_slack_ns(text, "max") == pytest.approx(2.5)


@pytest.mark.parametrize("side", ["max", "min"])
def test_garbled_or_unconstrained_slack_fails(side):
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(case("sta_garbled.log"), side)


def test_missing_slack_or_unit_fails():
    text = case("sta_slow_ns.log")
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(text.replace("worst slack max", "worst slack"), "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(text.replace(" time 1ns\n", ""), "max")


def test_route_violations_known_answer():
    # 3 DRC errors, then the last-written antenna keys: 2 nets and 5 pins
    assert flow.route_violations(os.path.join(CASES, "5_2_route.json")) == 10
    assert flow.route_violations(os.path.join(CASES, "5_2_route_no_pins.json")) == 4


@pytest.mark.parametrize("name", ["5_2_route_no_drc.json", "5_2_route_garbled.json", "no_such_file.json"])
def test_route_violations_missing_or_garbled_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(os.path.join(CASES, name))


@pytest.mark.parametrize("value", ["null", "true", "-1", "2.5"])
def test_route_count_must_be_a_count(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": %s, '
                    '"detailedroute__antenna__violating__nets": 0}' % value)
    with pytest.raises(flow.FlowError):
        flow.route_violations(str(path))


def test_failed_flow_prints_no_figure(monkeypatch, tmp_path, capsys):
    def broken(run_dir):
        raise flow.FlowError("the flow left no 6_final.odb")
    monkeypatch.setattr(flow, "flow", broken)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["flow.py", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert " = " not in out


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["flow.py"]) != 0


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*D_NET *1 0.002
*CONN
*P clk I
*CAP
1 *1:1 0.0015
2 *1:2 *2:1 0.0005
*RES
1 *1:1 *1:2 12.5
*END
"""


def test_spef_scaled_known_answer():
    scaled = flow.scale_spef(SPEF, 1.11)
    assert "*D_NET *1 0.00222" in scaled
    assert "1 *1:1 0.001665" in scaled
    assert "2 *1:2 *2:1 0.000555" in scaled
    assert "1 *1:1 *1:2 13.875" in scaled
    assert "*P clk I" in scaled and "*C_UNIT 1 PF" in scaled


def test_spef_slow_above_fast():
    slow, fast = flow.CORNER_RC["slow"], flow.CORNER_RC["fast"]
    assert slow > 1 > fast


@pytest.mark.parametrize("bad", ["*D_NET *1 x\n*CAP\n", "*D_NET *1 0.1\n*RES\n1 a b\n", "*NAME_MAP\n*1 n\n"])
def test_spef_garbled_fails(bad):
    with pytest.raises(flow.FlowError):
        flow.scale_spef(bad, 1.1)
