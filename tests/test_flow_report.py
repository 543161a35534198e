from pathlib import Path

import pytest

from tekra import flow_report
from tekra.__main__ import main

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"


def timing(folder, corner, setup, hold):
    path = folder / f"{corner}.rpt"
    path.write_text(f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\nStartpoint: count_reg\n")
    return path


# ROUTING
def test_clean_routing_report_counts_nothing():
    assert flow_report.route_violations(CASES / "flow_route_clean.rpt") == 0


def test_routing_violations_are_counted():
    assert flow_report.route_violations(CASES / "flow_route_three.rpt") == 3


def test_garbled_routing_report_fails():
    with pytest.raises(ValueError, match="unexpected line"):
        flow_report.route_violations(CASES / "flow_route_garbled.rpt")


def test_missing_routing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow_report.route_violations(tmp_path / "5_route_drc.rpt")


# KLAYOUT
def test_density_items_of_a_real_run_are_kept_apart():
    assert flow_report.klayout_violations(CASES / "flow_klayout_density.lyrdb") == (0, 15)


def test_local_items_are_counted_and_unknown_categories_count_as_local():
    assert flow_report.klayout_violations(CASES / "flow_klayout_mixed.lyrdb") == (3, 2)


def test_truncated_klayout_report_fails():
    with pytest.raises(ValueError):
        flow_report.klayout_violations(CASES / "flow_klayout_truncated.lyrdb")


def test_other_xml_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text("<report>DRC not supported on this platform</report>\n")
    with pytest.raises(ValueError, match="not a KLayout report database"):
        flow_report.klayout_violations(path)


# TIMING
def test_real_reports_give_setup_at_slow_and_hold_at_fast():
    assert flow_report.corner_slacks(SLOW, "slow") == (73.8417, 0.3649)
    assert flow_report.corner_slacks(FAST, "fast") == (74.3996, 0.1243)
    assert flow_report.worst_slacks({"slow": SLOW, "fast": FAST}) == (73.8417, 0.1243)


@pytest.mark.parametrize(
    "slow, fast",
    [((1.5, 0.3), (2.5, 0.2)), ((2.5, 0.2), (1.5, 0.3))],
    ids=["slow setup worse", "fast setup worse"],
)
def test_worst_is_the_lower_in_either_order(tmp_path, slow, fast):
    reports = {"slow": timing(tmp_path, "slow", *slow), "fast": timing(tmp_path, "fast", *fast)}
    assert flow_report.worst_slacks(reports) == (1.5, 0.2)


def test_negative_slack_is_kept(tmp_path):
    reports = {"slow": timing(tmp_path, "slow", -0.75, 0.4), "fast": timing(tmp_path, "fast", 3.0, -0.02)}
    assert flow_report.worst_slacks(reports) == (-0.75, -0.02)


def test_missing_hold_line_fails(tmp_path):
    path = tmp_path / "slow.rpt"
    path.write_text("corner slow\nworst slack max 12.0\n")
    with pytest.raises(ValueError, match="no worst min slack"):
        flow_report.corner_slacks(path, "slow")


def test_unconstrained_slack_fails(tmp_path):
    path = timing(tmp_path, "fast", "1e+30", "INF")
    with pytest.raises(ValueError, match="no path was timed"):
        flow_report.corner_slacks(path, "fast")


def test_garbled_slack_fails(tmp_path):
    path = timing(tmp_path, "slow", "12.0.1", 0.3)
    with pytest.raises(ValueError, match="not a number"):
        flow_report.corner_slacks(path, "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(ValueError, match="corner slow"):
        flow_report.corner_slacks(FAST, "slow")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow_report.worst_slacks({"slow": SLOW, "fast": tmp_path / "fast.rpt"})


# COMMAND
def test_command_prints_the_figures(capsys):
    code = main([
        "flow",
        "--route-drc", str(CASES / "flow_route_three.rpt"),
        "--klayout-drc", str(CASES / "flow_klayout_mixed.lyrdb"),
        "--timing", f"slow={SLOW}",
        "--timing", f"fast={FAST}",
    ])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6",
        "density_violations = 2",
        "setup_slack_ns = 73.8417",
        "hold_slack_ns = 0.1243",
    ]


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    code = main([
        "flow",
        "--route-drc", str(CASES / "flow_route_clean.rpt"),
        "--klayout-drc", str(tmp_path / "6_drc.lyrdb"),
        "--timing", f"slow={SLOW}",
        "--timing", f"fast={FAST}",
    ])
    assert code == 1
    assert "violations" not in capsys.readouterr().out
