import shutil
from pathlib import Path

import pytest

from niptac import flow

CASES = Path(__file__).resolve().parent / "cases"


def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(CASES / "flow_corners.rpt")
    assert slacks == {"slow": (4.3761, 0.6282), "fast": (4.8064, 0.1564)}
    assert flow.worst_slacks(slacks) == (4.3761, 0.1564)


def test_worst_slack_either_corner_and_order():
    # setup worst at fast and hold worst at slow, listed fast first
    slacks = flow.corner_slacks(CASES / "flow_corners_swapped.rpt")
    assert flow.worst_slacks(slacks) == (-0.215, -0.03)
    assert flow.worst_slacks(dict(reversed(list(slacks.items())))) == (-0.215, -0.03)
    assert flow.worst_slacks({"slow": (1.0, 2.0), "fast": (3.0, 0.5)}) == (1.0, 0.5)
    assert flow.worst_slacks({"slow": (3.0, 0.5), "fast": (1.0, 2.0)}) == (1.0, 0.5)


@pytest.mark.parametrize("name", ["flow_corners_no_fast.rpt", "flow_corners_text_slack.rpt",
                                  "flow_corners_stray_line.rpt", "absent.rpt"])
def test_corner_slacks_refuse_bad_reports(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(CASES / name)


def test_worst_slacks_need_a_corner():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_route_violations_take_the_last_count():
    # the log passes 1700, 37 and then 0 violations
    assert flow.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc_empty.rpt") == 0


def test_route_violations_match_the_report(tmp_path):
    # three entries of a detailed-routing report after its first pass
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0198] Complete detail routing.\n")
    assert flow.route_violations(log, CASES / "flow_route_drc_three.rpt") == 3

    # a report that lists fewer or more than the log counts
    for count in (2, 4):
        log.write_text(f"[INFO DRT-0199]   Number of violations = {count}.\n[INFO DRT-0198] Complete detail routing.\n")
        with pytest.raises(flow.FlowError):
            flow.route_violations(log, CASES / "flow_route_drc_three.rpt")


@pytest.mark.parametrize("log, report", [("flow_route_unfinished.log", "flow_route_drc_empty.rpt"),
                                         ("flow_route.log", "absent.rpt"),
                                         ("absent.log", "flow_route_drc_empty.rpt")])
def test_route_violations_refuse_bad_inputs(log, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / log, CASES / report)


def test_antenna_violations(tmp_path):
    assert flow.antenna_violations(CASES / "flow_route.log") == (0, 0)
    log = tmp_path / "route.log"
    log.write_text("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 9 pin violations.\n"
                   "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    assert flow.antenna_violations(log) == (1, 2)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(CASES / "flow_route_no_antenna.log")


def test_corner_power_known_answer():
    power = flow.corner_power(CASES / "flow_finish_power.rpt")
    assert power == pytest.approx({"slow": 2.28e-3, "fast": 3.31e-3})


@pytest.mark.parametrize("name", ["flow_finish_power_no_fast.rpt", "flow_finish_power_nan.rpt", "flow_corners.rpt"])
def test_corner_power_refuses_bad_reports(name):
    with pytest.raises(flow.FlowError):
        flow.corner_power(CASES / name)


def test_metrics_need_every_name():
    names = ["finish__design__die__area", "finish__design__core__area"]
    assert flow.metrics(CASES / "flow_metrics.json", names) == {names[0]: 121703, names[1]: 118081}
    with pytest.raises(flow.FlowError):
        flow.metrics(CASES / "flow_metrics.json", [*names, "finish__power__total"])
    with pytest.raises(flow.FlowError):
        flow.metrics(CASES / "flow_metrics_cut.json", names[:1])


def work_tree(root):
    dirs = flow.stage_dirs(root)
    for folder in dirs.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners.rpt", dirs["reports"] / "6_corners.rpt")
    shutil.copy(CASES / "flow_finish_power.rpt", dirs["reports"] / "6_finish.rpt")
    shutil.copy(CASES / "flow_route_drc_empty.rpt", dirs["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", dirs["logs"] / "5_2_route.log")
    shutil.copy(CASES / "flow_metrics.json", dirs["logs"] / "6_report.json")
    return dirs


def test_figures_known_answer(tmp_path):
    work_tree(tmp_path)
    result = flow.figures(tmp_path)
    assert result["setup_slack_ns"] == 4.3761
    assert result["hold_slack_ns"] == 0.1564
    assert result["violations"] == 0
    assert result["power_mw"] == pytest.approx(3.31)
    assert result["cells"] == 6281 - 1536
    assert result["area_um2"] == pytest.approx(46803.6 - 1921.84)
    assert result["utilisation_pct"] == pytest.approx(39.637)


def test_figures_fail_on_a_missing_report(tmp_path):
    dirs = work_tree(tmp_path)
    (dirs["reports"] / "6_finish.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_stage_cpu(tmp_path):
    (tmp_path / "a.log").write_text("Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.25 sys 0.25 (99%).\n")
    (tmp_path / "b.log").write_text("Elapsed time: 0:03.00[h:]min:sec. CPU time: user 3.00 sys 0.50 (99%).\n")
    assert flow.stage_cpu(tmp_path) == (pytest.approx(5.0), 2)
    with pytest.raises(flow.FlowError):
        flow.stage_cpu(tmp_path / "absent")
