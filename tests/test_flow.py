import json
import shutil
from pathlib import Path

import pytest

from benches import flow

CASE = Path(__file__).resolve().parent / "cases" / "flow_run"


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    results = folder / "results" / flow.STAGE
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds"):
        (results / name).write_bytes(b"")
    (folder / "logs" / flow.STAGE / "6_report.log").write_text("")
    return folder


def edit_metrics(work, name, change):
    path = work / "logs" / flow.STAGE / name
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def test_a_finished_run_gives_its_figures(work):
    figures = flow.parse(work)
    assert figures["drc_violations"] == 0
    assert figures["setup_slack_slow_ps"] == pytest.approx(121.8767)
    assert figures["hold_slack_slow_ps"] == pytest.approx(39.1423)
    assert figures["setup_slack_fast_ps"] == pytest.approx(1058.2107)
    assert figures["hold_slack_fast_ps"] == pytest.approx(14.3699)
    assert figures["cells_synthesis"] == 14462
    assert figures["cells"] == 16041
    assert figures["area_um2"] == pytest.approx(1834.02)
    assert figures["utilisation_pct"] == pytest.approx(52.7922)


def test_antenna_violations_count_as_violations(work):
    edit_metrics(work, "5_2_route.json", lambda metrics: metrics.update({"detailedroute__antenna__violating__nets": 2}))
    assert flow.parse(work)["drc_violations"] == 2


def test_a_missing_corner_fails(work):
    report = work / "reports" / flow.STAGE / "6_corner_slacks.rpt"
    report.write_text("\n".join(line for line in report.read_text().splitlines() if "fast hold" not in line))
    with pytest.raises(flow.FlowError, match="no hold slack for the fast corner"):
        flow.parse(work)


@pytest.mark.parametrize("value", ["nan", "INF", "121.8.7", ""])
def test_a_garbled_slack_fails(work, value):
    report = work / "reports" / flow.STAGE / "6_corner_slacks.rpt"
    report.write_text(report.read_text().replace("121.8767", value))
    with pytest.raises(flow.FlowError):
        flow.parse(work)


def test_an_unknown_line_fails(work):
    report = work / "reports" / flow.STAGE / "6_corner_slacks.rpt"
    report.write_text(report.read_text() + "corner typical setup slack 200.0 extra\n")
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.parse(work)


def test_a_missing_metric_fails(work):
    edit_metrics(work, "5_2_route.json", lambda metrics: metrics.pop("detailedroute__route__drc_errors"))
    with pytest.raises(flow.FlowError, match="detailedroute__route__drc_errors"):
        flow.parse(work)


def test_a_metric_that_is_not_a_number_fails(work):
    key = "finish__design__instance__area__stdcell"
    edit_metrics(work, "6_report.json", lambda metrics: metrics.update({key: "N/A"}))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse(work)


def test_a_truncated_metrics_file_fails(work):
    path = work / "logs" / flow.STAGE / "6_report.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse(work)


def test_slacks_that_disagree_with_the_metrics_fail(work):
    edit_metrics(work, "6_report.json", lambda metrics: metrics.update({"finish__timing__hold__ws": 0.0}))
    with pytest.raises(flow.FlowError, match="differs"):
        flow.parse(work)


@pytest.mark.parametrize("missing", ["results/asap7/ctrl/base/6_final.gds", "logs/asap7/ctrl/base/6_report.json",
                                     "reports/asap7/ctrl/base/6_corner_slacks.rpt",
                                     "reports/asap7/ctrl/base/synth_stat.txt"])
def test_a_missing_file_fails(work, missing):
    (work / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.parse(work)
