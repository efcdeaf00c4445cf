# =============================================================================
# test_flow.py  Flow figures from known reports
# =============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Route
# -----------------------------------------------------------------------------

def test_clean_route_has_no_violation():
    assert figures.route_violations(case("flow_route_clean.rpt"), case("flow_route_clean.log")) == 0


def test_violations_are_counted_from_the_report():
    assert figures.route_violations(case("flow_route_two.rpt"), case("flow_route_two.log")) == 2


def test_report_and_log_must_agree():
    with pytest.raises(ReportError):
        figures.route_violations(case("flow_route_two.rpt"), case("flow_route_clean.log"))
    with pytest.raises(ReportError):
        figures.route_violations(case("flow_route_clean.rpt"), case("flow_route_two.log"))


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        figures.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_setup_and_hold_slack_keep_their_sign():
    report = case("flow_timing.rpt")
    assert figures.worst_slack(report, "max") == pytest.approx(0.394, abs=1e-9)
    assert figures.worst_slack(report, "min") == pytest.approx(-0.12, abs=1e-9)


def test_garbled_or_missing_slack_fails():
    with pytest.raises(ReportError):
        figures.worst_slack(case("flow_timing_garbled.rpt"), "min")
    with pytest.raises(ReportError):
        figures.worst_slack("worst slack max 1.0\n", "min")
    with pytest.raises(ReportError):
        figures.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")


# -----------------------------------------------------------------------------
# Power and energy
# -----------------------------------------------------------------------------

def test_power_total_row():
    internal, switching, leakage, total = figures.power_total(case("flow_power.rpt"))
    assert (internal, switching, leakage) == pytest.approx((1.99989e-5, 8e-6, 1.1e-9), rel=1e-9)
    assert total == pytest.approx(2.8e-5, rel=1e-9)


def test_energy_of_a_known_walk():
    total = figures.power_total(case("flow_power.rpt"))[3]
    walk = figures.walk_time_ns(case("flow_walk.log"))
    assert walk == pytest.approx(4000.0)
    assert figures.energy_per_word_pj(total, walk) == pytest.approx(14.0, abs=1e-6)


def test_garbled_power_or_walk_fails():
    with pytest.raises(ReportError):
        figures.power_total(case("flow_power_garbled.rpt"))
    with pytest.raises(ReportError):
        figures.power_total(case("flow_timing.rpt"))
    with pytest.raises(ReportError):
        figures.walk_time_ns("walk failed: busy 1, last word 0000 at 0\n")


# -----------------------------------------------------------------------------
# One work folder
# -----------------------------------------------------------------------------

def work_folder(path):
    reports = path / "orfs/reports/sky130hd/wolra_seq/base"
    logs = path / "orfs/logs/sky130hd/wolra_seq/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_two.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_timing.rpt", path / "timing_slow.rpt")
    (path / "timing_fast.rpt").write_text("worst slack max 4.5000\nworst slack min 0.1100\n")
    shutil.copy(CASES / "flow_power.rpt", path / "power_typical.rpt")
    shutil.copy(CASES / "flow_power.rpt", path / "power_fast.rpt")
    shutil.copy(CASES / "flow_walk.log", path / "quiet_walk.log")
    return path


def test_figures_of_a_work_folder(tmp_path):
    values = figures.figures(work_folder(tmp_path))
    assert values["route_violations"] == 2
    assert values["setup_slack_slow_ns"] == pytest.approx(0.394)
    assert values["hold_slack_slow_ns"] == pytest.approx(-0.12)
    assert values["setup_slack_fast_ns"] == pytest.approx(4.5)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.11)
    assert values["energy_quiet_pj"] == pytest.approx(14.0, abs=1e-6)
    assert values["leakage_nw"] == pytest.approx(1.1, abs=1e-9)


def test_missing_report_prints_no_figure(tmp_path, capsys):
    work = work_folder(tmp_path)
    (work / "power_typical.rpt").unlink()
    assert figures.main(["figures.py", str(work)]) != 0
    assert "=" not in capsys.readouterr().out
