#==============================================================================
# test_flow.py  Figures of the flow script
#==============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# slack of one corner
def test_slacks_read_setup_and_hold():
    assert flow.slacks(case("timing_slow.log")) == (0.5610, 0.4567)


def test_slacks_keep_the_sign():
    report = "worst slack max -0.0250\nworst slack min 0.0100\n"
    assert flow.slacks(report) == (-0.025, 0.01)


def test_slacks_without_hold_fail():
    with pytest.raises(flow.FlowError):
        flow.slacks("worst slack max 0.5610\n")


def test_slacks_twice_fail():
    with pytest.raises(flow.FlowError):
        flow.slacks(case("timing_slow.log") + "worst slack max 0.2\n")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("worst slack max 0.5x\nworst slack min 0.4\n")


# worst over corners, both orders
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_each_minimum(order):
    values = {"slow": (0.56, 0.46), "fast": (0.82, 0.19)}
    corners = {name: values[name] for name in order}
    assert flow.worst(corners) == (0.56, 0.19)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# violations
def test_router_violations_counted():
    metrics = {"detailedroute__route__drc_errors": 2}
    assert flow.router_violations(case("route_drc.rpt"), metrics) == 2


def test_router_report_against_metrics():
    with pytest.raises(flow.FlowError):
        flow.router_violations(case("route_drc.rpt"), {"detailedroute__route__drc_errors": 0})
    with pytest.raises(flow.FlowError):
        flow.router_violations("", {})


def test_drc_leaves_out_density_rules_only():
    assert flow.drc_violations(case("drc_small.lyrdb")) == 2


def test_truncated_drc_database_fails():
    text = case("drc_small.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(text[: len(text) // 2])


def test_drc_item_without_rule_fails():
    text = case("drc_small.lyrdb").replace("<category>'M2.b'</category>", "", 1)
    with pytest.raises(flow.FlowError):
        flow.drc_violations(text)


def test_antennas_need_their_metric():
    assert flow.antenna_violations({"detailedroute__antenna__violating__nets": 3}) == 3
    with pytest.raises(flow.FlowError):
        flow.antenna_violations({})


# derate in the final constraints
def test_derate_present():
    flow.derated(case("final_small.sdc"))


@pytest.mark.parametrize("line", ["set_timing_derate -early 0.9500",
                                  "set_timing_derate -late 1.0500"])
def test_missing_derate_fails(line):
    with pytest.raises(flow.FlowError):
        flow.derated(case("final_small.sdc").replace(line, ""))


def test_wrong_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derated(case("final_small.sdc").replace("1.0500", "1.1000"))


# missing reports and set-up
def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_final.odb")


def test_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main([str(tmp_path)]) == 2


def test_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2


def test_failed_flow_fails(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish drc:\n\tfalse\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    assert flow.main([str(tmp_path / "run")]) == 1


def test_flow_without_reports_fails(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish drc:\n\ttrue\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    assert flow.main([str(tmp_path / "run")]) == 1
