"""The decoder's layout figures, from the ORFS flow's route reports and OpenSTA's timing at each corner.

  route_violations        the detailed router's DRC violations in its final report (5_route_drc.rpt,
                          one "violation type:" entry each), plus the antenna checker's violating
                          pins after routing (5_2_route.json); each count is held to the other
                          record of it (the route step's metrics; the checker's report file, which
                          is empty when no pin violates), and a disagreement fails
  setup_slack_<corner>_ns worst setup slack (OpenSTA's "worst slack max": setup and recovery) at the
                          corner: the least over its Liberty views, each timed alone (flow/sta.tcl)
  hold_slack_<corner>_ns  worst hold slack ("worst slack min": hold and removal), likewise

A view's report counts only if its Liberty is of the corner's process (ss for slow, ff for fast),
every driver with a load is annotated with parasitics, and check_setup found nothing (no
unconstrained endpoint, loop or unclocked register). Figures are printed only when all are read.

usage: python3 -m meas.flow --reports DIR --logs DIR --slow REPORT... --fast REPORT...
"""
import argparse
import json
import math
import re
from pathlib import Path

from . import MeasureError, emit, main_guard

PROCESS = {"slow": "ss", "fast": "ff"}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WORST = {kind: re.compile(rf"^worst slack {kind} {NUMBER}$") for kind in ("max", "min")}
FOUND = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def drc_violations(text, where="route DRC report"):
    """The entries of the detailed router's DRC report: each starts 'violation type: ...' at the
    margin, its details (srcs, bbox, comment) indented below it. An empty report has none."""
    count = 0
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0] in " \t" and count:
            continue
        else:
            raise MeasureError(f"{where}:{number}: not a violation entry: {line.strip()!r}")
    return count


def route_metrics(text, where="route metrics"):
    """(DRC violations, antenna-violating pins) from the route step's metrics (5_2_route.json)."""
    try:
        data = json.loads(text)
    except ValueError as error:
        raise MeasureError(f"{where}: not JSON: {error}") from None
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__pins"):
        value = data.get(key) if isinstance(data, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasureError(f"{where}: no count {key}")
        counts.append(value)
    return tuple(counts)


def route_violations(drc_report, metrics, antenna_report):
    """Router DRC plus antenna violations, each held to its second record."""
    drc = drc_violations(drc_report)
    drc_metric, antenna = route_metrics(metrics)
    if drc != drc_metric:
        raise MeasureError(f"the route DRC report has {drc} violations, the route metrics {drc_metric}")
    if (antenna > 0) != bool(antenna_report.strip()):
        raise MeasureError(f"the route metrics give {antenna} antenna-violating pins, "
                           f"but the antenna report is {'empty' if not antenna_report.strip() else 'not empty'}")
    return drc + antenna


def slacks(text, corner, where="timing report"):
    """{'max': setup slack, 'min': hold slack} in ns from one view's report (flow/sta.tcl), after
    checking that the view is of the corner and that the timing is whole."""
    lines = text.split("\n")
    if not lines or not lines[0].startswith("liberty "):
        raise MeasureError(f"{where}: no 'liberty' line naming the view")
    view = Path(lines[0].split(None, 1)[1].strip()).name
    if f"__{PROCESS[corner]}_" not in view:
        raise MeasureError(f"{where}: the view {view} is not of the {corner} corner ({PROCESS[corner]})")
    no_load, unannotated, partial, figures = set(), None, None, {}
    i = 1
    while i < len(lines) and len(figures) < 2:
        line = lines[i].rstrip()
        i += 1
        if line.startswith("driver without load "):
            no_load.add(line.split(None, 3)[3])
            continue
        found = FOUND.match(line)
        if found:
            listed = [pin.strip() for pin in lines[i:i + int(found.group(1))]]
            if len(listed) != int(found.group(1)) or not all(listed) or any(
                    " " in pin or pin.startswith(("Found", "worst", "Warning")) for pin in listed):
                raise MeasureError(f"{where}: '{line}' lists another number of drivers")
            i += len(listed)
            if found.group(2):
                partial = listed
            else:
                unannotated = listed
            continue
        kind = next((k for k, pattern in WORST.items() if pattern.match(line)), None)
        if kind:
            if kind in figures or (kind == "min" and "max" not in figures):
                raise MeasureError(f"{where}: '{line}' out of order")
            value = float(WORST[kind].match(line).group(1))
            if not math.isfinite(value):
                raise MeasureError(f"{where}: '{line}' is not finite")
            figures[kind] = value
            continue
        if line.startswith("Warning"):
            raise MeasureError(f"{where}: check_setup: {line}")
        raise MeasureError(f"{where}:{i}: not read: {line!r}")
    if unannotated is None or partial is None:
        raise MeasureError(f"{where}: no parasitic annotation report")
    if partial:
        raise MeasureError(f"{where}: {len(partial)} drivers partly without parasitics: {partial[:3]}")
    missing = sorted(set(unannotated) - no_load)
    if missing:
        raise MeasureError(f"{where}: {len(missing)} drivers with a load have no parasitics: {missing[:3]}")
    if len(figures) < 2:
        raise MeasureError(f"{where}: no 'worst slack max' and 'worst slack min' lines")
    return figures


def corner_slacks(reports, corner):
    """(setup, hold) slack at a corner: the least over its views' reports {path: text}."""
    if not reports:
        raise MeasureError(f"no timing report for the {corner} corner")
    views = [slacks(text, corner, where=str(path)) for path, text in reports.items()]
    return min(v["max"] for v in views), min(v["min"] for v in views)


def figures(drc_report, metrics, antenna_report, slow, fast):
    """{figure: value} from the texts: slow and fast are {path: text} of each corner's views."""
    violations = route_violations(drc_report, metrics, antenna_report)
    found = {"route_violations": violations}
    for corner, reports in (("slow", slow), ("fast", fast)):
        found[f"setup_slack_{corner}_ns"], found[f"hold_slack_{corner}_ns"] = corner_slacks(reports, corner)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    parser.add_argument("--slow", nargs="+", required=True, help="OpenSTA reports of the slow views")
    parser.add_argument("--fast", nargs="+", required=True, help="OpenSTA reports of the fast views")
    args = parser.parse_args()
    found = figures(read_text(Path(args.reports) / "5_route_drc.rpt"),
                    read_text(Path(args.logs) / "5_2_route.json"),
                    read_text(Path(args.reports) / "drt_antennas.log"),
                    {path: read_text(path) for path in args.slow},
                    {path: read_text(path) for path in args.fast})
    for name, value in found.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
