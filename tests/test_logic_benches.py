"""Tests of the logic's command benches' reading code: flow/flow.py (slacks, route violations),
benches/reset/reset.py, benches/logic/logic.py and benches/netlist.py. Known answers from
tests/cases/, both orders where a worst is picked, garbled input fails."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "reset"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402
import logic  # noqa: E402
import netlist  # noqa: E402
import reset  # noqa: E402


def test_slacks_known():
    assert flow.parse_worst_slacks((CASES / "flow_sta_slow.log").read_text()) == (0.0186, 0.7182)
    assert flow.parse_worst_slacks((CASES / "flow_sta_fast.log").read_text()) == (0.6666, -0.2273)


@pytest.mark.parametrize("text", [
    "worst slack max 0.1\n",                                  # no hold line
    "worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n",
    "worst slack max abc\nworst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "",
])
def test_slacks_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slacks(text)


def test_worst_of_corners_both_orders():
    assert flow.worst({"slow": 0.02, "fast": -0.3}) == -0.3
    assert flow.worst({"slow": -0.3, "fast": 0.02}) == -0.3
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_route_violations_known():
    # 2 DRC errors + 1 antenna net + 3 antenna pins; the first iteration's 6 are not counted
    assert flow.parse_route_violations((CASES / "flow_route.json").read_text()) == 6


@pytest.mark.parametrize("drop", flow.ROUTE_KEYS)
def test_route_violations_missing_key_fails(drop):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    del metrics[drop]
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["{", "[]", '{"detailedroute__route__drc_errors": "2"}',
                                  json.dumps({k: -1 for k in flow.ROUTE_KEYS})])
def test_route_violations_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


def test_reset_known():
    assert reset.parse((CASES / "reset_tb.log").read_text()) == (2, 2)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("unknown_outputs = 2", "unknown_outputs = 1"),   # disagrees with the bits
    lambda t: t.replace("register bits checked: 2", "register bits checked: 3"),
    lambda t: t.replace("unknown_outputs = 2\n", ""),
    lambda t: t.replace("bit DIS = x", "bit DIS = ?"),
    lambda t: "",
])
def test_reset_garbled_fail(edit):
    with pytest.raises(reset.ResetError):
        reset.parse(edit((CASES / "reset_tb.log").read_text()))


def test_logic_case_known():
    passed, failed = logic.parse_case("enable", (CASES / "logic_case.log").read_text())
    assert not passed
    assert failed == ["enable_regulates: mean 5.210 V"]
    ok = (CASES / "logic_case.log").read_text().replace("FAIL", "ok").replace("case enable: ok",
                                                                             "case enable: pass")
    assert logic.parse_case("enable", ok) == (True, [])


def test_logic_cases_known_to_the_bench():
    # the over-voltage cases among them, and every case a label of logic_tb.sv's case statement
    assert {"open_divider", "divider_opens", "ovr_ready", "ckc_stuck"} <= set(logic.CASES)
    text = (ROOT / "benches" / "logic" / "logic_tb.sv").read_text()
    for name in logic.CASES:
        assert '"%s"' % name in text, name


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("case enable: FAIL", "case enable: pass"),      # disagrees with a check
    lambda t: t.replace("case enable: FAIL\n", ""),
    lambda t: t.replace("case enable", "case ready"),
    lambda t: t + "case enable: FAIL\n",
    lambda t: "case enable: pass\n",                                   # no check at all
])
def test_logic_case_garbled_fail(edit):
    with pytest.raises(logic.BenchError):
        logic.parse_case("enable", edit((CASES / "logic_case.log").read_text()))


def test_netlist_ports_and_flops(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ctrl_ports.spice"))
    ports, flops = netlist.logic_from_env()
    assert ports == netlist.LOGIC_CELLS
    assert flops == 3                                    # the commented one is not counted


def test_netlist_wrong_ports_fail(monkeypatch, tmp_path):
    text = (CASES / "ctrl_ports.spice").read_text().replace("+ READY VDD VSS", "+ VDD VSS")
    (tmp_path / "n.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.logic_from_env()


def test_netlist_missing_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(netlist.NetlistError):
        netlist.logic_from_env()
    (tmp_path / "n.spice").write_text(".subckt other A B\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.logic_from_env()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(OSError):
        netlist.logic_from_env()
