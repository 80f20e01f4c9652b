"""Figures of the routed logic from the post-route timing and the detailed router's reports."""
import argparse
import math
import pathlib
import re
import sys

SLACK_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "endpoints")

# OpenSTA reports an unconstrained design as a slack near 1e30.
SLACK_LIMIT = 1.0e6

VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
CELL_LINE = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def read_slack(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SLACK_KEYS:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        if fields[0] in values:
            raise ReportError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = fields[1]

    missing = [key for key in SLACK_KEYS if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")

    result = {"corner": values["corner"]}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(values[key])
        except ValueError:
            raise ReportError(f"{path}: {key} is not a number: {values[key]!r}") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT:
            raise ReportError(f"{path}: {key} = {values[key]} means no constrained path")
        result[key] = value

    try:
        endpoints = int(values["endpoints"])
    except ValueError:
        raise ReportError(f"{path}: endpoints is not a count: {values['endpoints']!r}") from None
    if endpoints <= 0:
        raise ReportError(f"{path}: no timing endpoints")
    result["endpoints"] = endpoints
    return result


def worst_slack(reports):
    if not reports:
        raise ReportError("no corner was timed")
    corners = [report["corner"] for report in reports]
    if len(set(corners)) != len(corners):
        raise ReportError(f"a corner was timed twice: {corners}")
    setup = min(reports, key=lambda report: report["setup_slack_ns"])
    hold = min(reports, key=lambda report: report["hold_slack_ns"])
    return setup["setup_slack_ns"], setup["corner"], hold["hold_slack_ns"], hold["corner"]


def route_violations(log_path, drc_path):
    """Violations after the router's last iteration, which its DRC report must agree with."""
    counts = []
    for line in read_text(log_path).splitlines():
        match = VIOLATION_LINE.search(line)
        if match:
            counts.append(int(match.group(1)))
        elif "DRT-0199" in line:
            raise ReportError(f"{log_path}: unparsed violation line {line!r}")
    if not counts:
        raise ReportError(f"{log_path}: the detailed router reported no violation count")

    listed = read_text(drc_path).count("violation type:")
    if listed != counts[-1]:
        raise ReportError(
            f"{drc_path} lists {listed} violations, the router's last iteration {counts[-1]}")
    return counts[-1]


def check_clean(path):
    """check_setup and the violator reports write nothing for a clean design."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if lines:
        raise ReportError(f"{path}: {lines[0]}")


def cell_count(stat_path):
    for line in read_text(stat_path).splitlines():
        match = CELL_LINE.match(line)
        if match:
            return int(match.group(1))
    raise ReportError(f"{stat_path}: no cell count")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", nargs="+", required=True, help="one summary per corner")
    parser.add_argument("--check", nargs="*", default=[], help="reports that must be empty")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--synth", help="synthesis statistics, for the cell count")
    args = parser.parse_args(argv)

    try:
        for path in args.check:
            check_clean(path)
        reports = [read_slack(path) for path in args.slack]
        setup, setup_corner, hold, hold_corner = worst_slack(reports)
        violations = route_violations(args.route_log, args.drc)
        cells = cell_count(args.synth) if args.synth else None
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for report in reports:
        print(f"flow: {report['corner']}: setup {report['setup_slack_ns']:.4f} ns, "
              f"hold {report['hold_slack_ns']:.4f} ns, {report['endpoints']} endpoints",
              file=sys.stderr)
    if cells is not None:
        print(f"flow: {cells} cells after synthesis", file=sys.stderr)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
