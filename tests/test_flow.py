import pathlib

import pytest

from colnotch import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_routing_log_gives_the_last_pass_and_net_antenna_count():
    text = case("flow_route.log")
    assert flow.route_violations(text) == 1
    assert flow.antenna_violations(text) == 1


def test_cut_routing_log_fails():
    text = case("flow_route_cut.log")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


def test_drc_counts_items_not_categories():
    assert flow.drc_violations(case("flow_drc.lyrdb")) == 3


def test_cut_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("flow_drc_cut.lyrdb"))


def test_drc_report_without_rules_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("<report-database><categories/><items/></report-database>")


def test_negative_hold_is_the_worst_and_keeps_its_sign():
    # the tie cell's output is the only unannotated driver, which is allowed
    assert flow.corner_slack(case("flow_sta_hold_worse.log")) == (99.013, -0.025, -0.025)


def test_negative_setup_is_the_worst():
    assert flow.corner_slack(case("flow_sta_setup_worse.log")) == (-1.25, 0.1633, -1.25)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_infinite.log", "flow_sta_unannotated.log"])
def test_incomplete_timing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name))


def test_missing_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.runfiles.RunError):
        flow.main()


def test_missing_flow_home(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError):
        flow.main()
    assert not any(tmp_path.iterdir())
