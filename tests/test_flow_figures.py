"""Known-answer tests of the figures that flow/run.py reads from the ORFS reports."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


@pytest.fixture
def reports(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def figures(folder):
    return run.flow_figures(folder, folder)


def set_metric(folder, name, key, value):
    path = folder / name
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def set_slack(folder, setup, hold):
    """setup and hold are (slow, fast) pairs; the flow's own worst follows them."""
    lines = [f"setup slow {setup[0]}", f"hold slow {hold[0]}", f"setup fast {setup[1]}", f"hold fast {hold[1]}"]
    (folder / "6_corner_slack.rpt").write_text("\n".join(lines) + "\n")
    set_metric(folder, "6_report.json", "finish__timing__setup__ws", min(setup))
    set_metric(folder, "6_report.json", "finish__timing__hold__ws", min(hold))


def add_finding(folder, rule):
    path = folder / "6_drc.lyrdb"
    text = path.read_text()
    item = f"<item><tags/><category>'{rule}'</category><cell>sar_trim</cell><multiplicity>1</multiplicity></item>"
    path.write_text(text.replace("</items>", item + "</items>"))


def test_clean_run(reports):
    found = figures(reports)
    assert found["violations"] == 0
    assert found["density_findings"] == 3
    assert found["setup_slack_slow_ns"] == pytest.approx(3.7156)
    assert found["setup_slack_fast_ns"] == pytest.approx(3.8859)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.3452)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1129)
    assert found["setup_slack_ns"] == pytest.approx(3.7156)
    assert found["hold_slack_ns"] == pytest.approx(0.1129)


@pytest.mark.parametrize("setup, hold", [((2.5, 7.0), (0.9, 0.2)), ((7.0, 2.5), (0.2, 0.9))])
def test_worst_corner_in_both_orders(reports, setup, hold):
    set_slack(reports, setup, hold)
    found = figures(reports)
    assert found["setup_slack_ns"] == pytest.approx(2.5)
    assert found["hold_slack_ns"] == pytest.approx(0.2)


def test_negative_slack_passes_through(reports):
    set_slack(reports, (-0.4, 1.0), (0.3, -0.05))
    found = figures(reports)
    assert found["setup_slack_ns"] == pytest.approx(-0.4)
    assert found["hold_slack_ns"] == pytest.approx(-0.05)


def test_violations_add_up(reports):
    set_metric(reports, "5_2_route.json", "detailedroute__route__drc_errors", 3)
    set_metric(reports, "5_2_route.json", "detailedroute__antenna__violating__nets", 1)
    set_metric(reports, "6_report.json", "finish__timing__drv__max_cap", 20)
    add_finding(reports, "M2.b")
    add_finding(reports, "M2.b")
    add_finding(reports, "M3.j/k")
    found = figures(reports)
    assert found["drc_findings"] == 2
    assert found["density_findings"] == 4
    assert found["violations"] == 3 + 1 + 20 + 2


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "6_drc.lyrdb", "6_corner_slack.rpt",
                                  "5_route_drc.rpt"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    with pytest.raises(run.FlowError):
        figures(reports)


@pytest.mark.parametrize("name, key", [("5_2_route.json", "detailedroute__route__drc_errors"),
                                       ("5_2_route.json", "detailedroute__antenna__violating__nets"),
                                       ("6_report.json", "finish__timing__drv__max_slew"),
                                       ("6_report.json", "finish__timing__hold__ws")])
def test_missing_metric_fails(reports, name, key):
    path = reports / name
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(run.FlowError):
        figures(reports)


@pytest.mark.parametrize("text", ["setup slow 3.7\nhold slow 0.3\nsetup fast 3.9\n",
                                  "setup slow 3.7\nhold slow 0.3\nsetup fast 3.9\nhold fast nan\n",
                                  "setup slow 3.7\nhold slow 0.3\nsetup fast\nhold fast 0.1\n",
                                  "setup slow 3.7\nhold slow 0.3\nsetup typ 3.9\nhold fast 0.1\n",
                                  ""])
def test_garbled_corner_report_fails(reports, text):
    (reports / "6_corner_slack.rpt").write_text(text)
    with pytest.raises(run.FlowError):
        figures(reports)


def test_corner_report_must_match_flow_metrics(reports):
    set_metric(reports, "6_report.json", "finish__timing__setup__ws", 3.6156)
    with pytest.raises(run.FlowError):
        figures(reports)


def test_garbled_drc_report_fails(reports):
    (reports / "6_drc.lyrdb").write_text("<report-database><items><item>")
    with pytest.raises(run.FlowError):
        figures(reports)
