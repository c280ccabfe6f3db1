# ==============================================================================
# test_flow_figures.py    known answers for the flow's report reading
# ==============================================================================

import json

import pytest

from cercapsar import flow_figures
from cercapsar.measure import MeasureError

FIGURES = """\
slack slow setup 2.5183 hold 0.4522
slack fast setup 4.1507 hold 0.1240
output sample delay 2.4817 slew 0.3358
output valid delay 2.0346 slew 0.3546
cells 169 area 1976.90
"""

VIOLATIONS = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
    srcs: net7
    bbox = ( 41.0, 12.5 ) - ( 41.2, 12.6 ) on Layer met2
"""


def write_run(folder, figures=FIGURES, count=0, report=""):
    (folder / "5_2_route.json").write_text(json.dumps({flow_figures.ROUTE_METRIC: count}))
    (folder / "5_route_drc.rpt").write_text(report)
    if figures is not None:
        (folder / "ctrl_figures.rpt").write_text(figures)
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_worst_of_both_corners(tmp_path):
    folder = write_run(tmp_path)
    result, worst_output = flow_figures.figures(folder, folder)
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(2.5183)
    assert result["hold_slack_ns"] == pytest.approx(0.1240)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.4522)
    assert result["clock_to_output_ns"] == pytest.approx(2.4817)
    assert result["output_slew_ns"] == pytest.approx(0.3546)
    assert result["cell_count"] == 169
    assert result["area_um2"] == pytest.approx(1976.9)
    assert worst_output == "sample"


def test_negative_slack_passes_through(tmp_path):
    figures = FIGURES.replace("setup 2.5183", "setup -1.4817")
    folder = write_run(tmp_path, figures)
    result, _ = flow_figures.figures(folder, folder)
    assert result["setup_slack_ns"] == pytest.approx(-1.4817)


def test_listed_violations_counted(tmp_path):
    folder = write_run(tmp_path, count=2, report=VIOLATIONS)
    assert flow_figures.route_violations(folder, folder) == 2


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------

def test_missing_figures(tmp_path):
    folder = write_run(tmp_path, figures=None)
    with pytest.raises(MeasureError):
        flow_figures.figures(folder, folder)


def test_garbled_figures(tmp_path):
    folder = write_run(tmp_path, FIGURES.replace("hold 0.1240", "hold 0.12#0"))
    with pytest.raises(MeasureError):
        flow_figures.figures(folder, folder)


def test_unknown_line(tmp_path):
    folder = write_run(tmp_path, FIGURES + "Error: figures.tcl, 12\n")
    with pytest.raises(MeasureError):
        flow_figures.figures(folder, folder)


def test_missing_corner(tmp_path):
    folder = write_run(tmp_path, FIGURES.replace("slack fast setup 4.1507 hold 0.1240\n", ""))
    with pytest.raises(MeasureError, match="fast"):
        flow_figures.figures(folder, folder)


def test_truncated_figures(tmp_path):
    folder = write_run(tmp_path, FIGURES[:FIGURES.index("cells")])
    with pytest.raises(MeasureError, match="cell count"):
        flow_figures.figures(folder, folder)


def test_counts_disagree(tmp_path):
    folder = write_run(tmp_path, count=0, report=VIOLATIONS)
    with pytest.raises(MeasureError):
        flow_figures.route_violations(folder, folder)


def test_missing_route_metric(tmp_path):
    folder = write_run(tmp_path)
    (folder / "5_2_route.json").write_text("{}")
    with pytest.raises(MeasureError):
        flow_figures.route_violations(folder, folder)


def test_missing_route_report(tmp_path):
    folder = write_run(tmp_path)
    (folder / "5_route_drc.rpt").unlink()
    with pytest.raises(MeasureError):
        flow_figures.route_violations(folder, folder)


def test_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        flow_figures.main(["flow_figures", str(tmp_path), str(tmp_path)])
    assert stop.value.code != 0
