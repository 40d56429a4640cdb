# ==============================================================================
# test_flow.py: the flow bench's figures from router and OpenSTA reports
# ==============================================================================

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


# ---- Detailed routing --------------------------------------------------------

def test_route_clean_takes_last_iteration():
    # earlier iterations leave 14, 10 and 11
    assert figures.route_violations(case("flow_route_clean.txt")) == 0


def test_route_open_count():
    # 14, 2, then 3 left: neither the first, the largest nor the smallest
    assert figures.route_violations(case("flow_route_open.txt")) == 3


@pytest.mark.parametrize("name", ["flow_route_unfinished.txt", "flow_route_garbled.txt"])
def test_route_unfinished_or_garbled_fails(name):
    with pytest.raises(ReportError):
        figures.route_violations(case(name))


def test_route_empty_fails():
    with pytest.raises(ReportError):
        figures.route_violations("")


# ---- OpenSTA -----------------------------------------------------------------

def test_slack_known_answer():
    assert figures.slack(case("flow_sta_slow.txt"), "slow") == (0.2939, 0.8348)


def test_slack_negative_setup():
    setup, hold = figures.slack(case("flow_sta_negative.txt"), "slow")
    assert setup == -0.1993
    assert hold == 0.5670


def test_slack_negative_hold():
    setup, hold = figures.slack(case("flow_sta_fast_hold.txt"), "fast")
    assert setup == 1.4620
    assert hold == -0.0412


def test_slack_wrong_corner_fails():
    with pytest.raises(ReportError):
        figures.slack(case("flow_sta_fast_hold.txt"), "slow")


def test_slack_garbled_fails():
    with pytest.raises(ReportError):
        figures.slack(case("flow_sta_garbled.txt"), "slow")


@pytest.mark.parametrize("drop", ["derate early", "worst slack min", "worst slack max"])
def test_slack_missing_line_fails(drop):
    text = "\n".join(line for line in case("flow_sta_slow.txt").splitlines()
                     if not line.startswith(drop))
    with pytest.raises(ReportError):
        figures.slack(text, "slow")


# ---- A whole run folder ------------------------------------------------------

def run_folder(tmp_path, route="flow_route_clean.txt", slow="flow_sta_slow.txt",
               fast="flow_sta_fast_hold.txt"):
    log = tmp_path / figures.ROUTE_LOG
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / route, log)
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(CASES / name, tmp_path / f"sta_{corner}.rpt")
    return tmp_path


def test_main_prints_figures(tmp_path, capsys):
    assert figures.main(["figures.py", str(run_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 0.2939",
        "hold_slack_slow_ns = 0.8348",
        "setup_slack_fast_ns = 1.4620",
        "hold_slack_fast_ns = -0.0412",
    ]


@pytest.mark.parametrize("change", [dict(fast=None), dict(route="flow_route_unfinished.txt"),
                                    dict(slow="flow_sta_garbled.txt")])
def test_main_missing_or_bad_report_prints_nothing(tmp_path, capsys, change):
    assert figures.main(["figures.py", str(run_folder(tmp_path, **change))]) == 1
    assert capsys.readouterr().out == ""
