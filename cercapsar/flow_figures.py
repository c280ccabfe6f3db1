# ==============================================================================
# flow_figures.py    figures of the controller's routed layout
# ==============================================================================

import json
import sys
from pathlib import Path

from cercapsar.measure import MeasureError

ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(logs, reports):
    """Violations after detailed routing; the metric and the report must agree."""
    metrics_path = Path(logs) / "5_2_route.json"
    report_path = Path(reports) / "5_route_drc.rpt"
    try:
        metrics = json.loads(metrics_path.read_text())
        report = report_path.read_text()
    except (OSError, ValueError) as error:
        raise MeasureError(f"routing result unreadable: {error}") from None

    count = metrics.get(ROUTE_METRIC)
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasureError(f"{metrics_path.name} has no count under {ROUTE_METRIC}")

    listed = sum(1 for line in report.splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != count:
        raise MeasureError(f"{report_path.name} lists {listed} violations, "
                           f"{metrics_path.name} counts {count}")
    return count


# ------------------------------------------------------------------------------
# Timing and cells
# ------------------------------------------------------------------------------

def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number in {line!r}") from None


def read_figures(path):
    """Slack by corner, slow-corner output delays and slews, cells and area."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"figures unreadable: {error}") from None

    slack = {}
    outputs = {}
    cells = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "slack" and len(words) == 6 and words[2:5:2] == ["setup", "hold"]:
            slack[words[1]] = (number(words[3], line), number(words[5], line))
        elif words[0] == "output" and len(words) == 6 and words[2:5:2] == ["delay", "slew"]:
            outputs[words[1]] = (number(words[3], line), number(words[5], line))
        elif words[0] == "cells" and len(words) == 4 and words[2] == "area":
            if not words[1].isdigit():
                raise MeasureError(f"cell count not a whole number in {line!r}")
            cells = (int(words[1]), number(words[3], line))
        else:
            raise MeasureError(f"unexpected line in {Path(path).name}: {line!r}")

    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise MeasureError(f"no slack for corner {', '.join(missing)}")
    if not outputs:
        raise MeasureError("no output delays")
    if cells is None:
        raise MeasureError("no cell count")
    return slack, outputs, cells


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def figures(logs, reports):
    violations = route_violations(logs, reports)
    slack, outputs, (count, area) = read_figures(Path(reports) / "ctrl_figures.rpt")
    worst_output = max(outputs, key=lambda name: outputs[name][0])

    result = {"route_violations": violations}
    result["setup_slack_ns"] = min(setup for setup, _ in slack.values())
    result["hold_slack_ns"] = min(hold for _, hold in slack.values())
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slack[corner][0]
        result[f"hold_slack_{corner}_ns"] = slack[corner][1]
    result["clock_to_output_ns"] = outputs[worst_output][0]
    result["output_slew_ns"] = max(slew for _, slew in outputs.values())
    result["cell_count"] = count
    result["area_um2"] = area
    return result, worst_output


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m cercapsar.flow_figures LOGS REPORTS")
    try:
        result, worst_output = figures(argv[1], argv[2])
    except MeasureError as error:
        sys.exit(f"flow figures: {error}")

    print(f"slowest output: {worst_output}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
