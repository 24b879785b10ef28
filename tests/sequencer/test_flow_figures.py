# ==============================================================================
# test_flow_figures.py : figures of the sequencer's flow from its logs
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

TIMING_LOG = """\
slack at slow: setup 0.0729 ns, hold 0.4104 ns
slack at fast: setup 0.3964 ns, hold 0.1712 ns
setup_slack_ns = 0.0729
hold_slack_ns = -0.1712
timing_failures = 3
electrical_violations = 0
clock_period_ns = 1.5625
derate_pct = 5
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net_a net_b
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
  violation type: Metal1.a
    srcs: net_c
    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal1
  violation type: Cut spacing
    srcs: net_d
    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer Via1
"""


def test_timing_figures_read_with_sign():
    found = figures.timing_figures(TIMING_LOG)
    assert found["setup_slack_ns"] == pytest.approx(0.0729)
    assert found["hold_slack_ns"] == pytest.approx(-0.1712)
    assert found["timing_failures"] == 3
    assert found["clock_period_ns"] == pytest.approx(1.5625)
    assert found["derate_pct"] == 5


def test_missing_timing_figure_fails():
    garbled = TIMING_LOG.replace("hold_slack_ns = -0.1712", "hold_slack_ns = nan")
    with pytest.raises(ValueError, match="hold_slack_ns"):
        figures.timing_figures(garbled)


def test_repeated_timing_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        figures.timing_figures(TIMING_LOG + "setup_slack_ns = 0.5\n")


def test_route_violations_last_count():
    assert figures.route_violations(ROUTE_LOG, "") == 2


def test_route_violations_report_wins_when_larger():
    assert figures.route_violations(ROUTE_LOG, DRC_REPORT) == 3
    clean = ROUTE_LOG.replace("= 2.", "= 5.")
    assert figures.route_violations(clean, DRC_REPORT) == 5


def test_route_log_without_count_fails():
    with pytest.raises(ValueError, match="no violation count"):
        figures.route_violations("[INFO DRT-0180] Post processing.\n", "")


def test_main_prints_figures(tmp_path, capsys):
    timing = tmp_path / "timing.log"
    drc = tmp_path / "drc.rpt"
    route = tmp_path / "route.log"
    timing.write_text(TIMING_LOG)
    drc.write_text("")
    route.write_text(ROUTE_LOG)
    assert figures.main(["figures.py", str(timing), str(drc), str(route)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 2" in printed
    assert "hold_slack_ns = -0.1712" in printed
    assert "derate_pct = 5" in printed


def test_main_fails_on_missing_file(tmp_path):
    missing = tmp_path / "absent.log"
    assert figures.main(["figures.py", str(missing), str(missing), str(missing)]) == 2
