import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("seq_flow", ROOT / "flow" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

DRC_ENTRY = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
"""


def work_tree(tmp_path, metrics=None, drc="", antenna=""):
    logs = tmp_path / seq_flow.LOGS
    reports = tmp_path / seq_flow.REPORTS
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if metrics is None:
        metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if antenna is not None:
        (reports / "drt_antennas.log").write_text(antenna)
    return tmp_path


def test_clean_route_counts_zero(tmp_path):
    assert seq_flow.route_violations(work_tree(tmp_path)) == (0, 0)


def test_listed_violations_count(tmp_path):
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    work = work_tree(tmp_path, metrics, drc=DRC_ENTRY * 2, antenna="Net: clk\n")
    assert seq_flow.route_violations(work) == (2, 1)


@pytest.mark.parametrize("metrics, drc, antenna, message", [
    ({"detailedroute__antenna__violating__nets": 0}, "", "", "no count detailedroute__route__drc_errors"),
    ({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}, "", "", "no count"),
    (None, None, "", "cannot read report"),
    (None, "", None, "cannot read report"),
    (None, DRC_ENTRY, "", "lists 1 violations, the metrics 0"),
    (None, "", "Net: clk\n", "disagrees"),
])
def test_unread_or_inconsistent_reports_fail(tmp_path, metrics, drc, antenna, message):
    with pytest.raises(seq_flow.FlowError, match=message):
        seq_flow.route_violations(work_tree(tmp_path, metrics, drc, antenna))


def test_garbled_metrics_fail(tmp_path):
    work = work_tree(tmp_path)
    (work / seq_flow.LOGS / "5_2_route.json").write_text("{ not json")
    with pytest.raises(seq_flow.FlowError, match="cannot read metrics"):
        seq_flow.route_violations(work)


def test_unfinished_flow_prints_no_figure(tmp_path, capsys):
    assert seq_flow.main(["--work", str(work_tree(tmp_path))]) == 1
    captured = capsys.readouterr()
    assert "did not finish" in captured.err
    assert "=" not in captured.out
