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


def read_number(text, path, number, name):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > SLACK_LIMIT:
        raise ReportError(f"{path}:{number}: {name} = {text} means no constrained path")
    return value


def read_crossing(path):
    """One corner's Gray crossings: each first synchronizer stage with its check and slack."""
    corner = None
    others = None
    paths = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if fields[0] == "corner" and len(fields) == 2 and corner is None:
            corner = fields[1]
        elif fields[0] == "other_crossings" and len(fields) == 2 and others is None:
            if not fields[1].isdigit():
                raise ReportError(f"{path}:{number}: other_crossings is not a count: {fields[1]!r}")
            others = int(fields[1])
        elif fields[0] == "crossing" and len(fields) == 7:
            clock, period, check, bound, slack, endpoint = fields[1:]
            if check != "max_delay":
                raise ReportError(f"{path}:{number}: {endpoint} has no max-delay bound ({check})")
            paths.append({
                "clock": clock,
                "period": read_number(period, path, number, "period"),
                "bound": read_number(bound, path, number, "bound"),
                "slack": read_number(slack, path, number, "slack"),
                "endpoint": endpoint,
            })
        else:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")

    if corner is None:
        raise ReportError(f"{path}: no corner")
    if others is None:
        raise ReportError(f"{path}: no other_crossings count")
    if others:
        raise ReportError(f"{path}: {others} paths between the clocks outside the Gray crossings")
    endpoints = [item["endpoint"] for item in paths]
    if len(set(endpoints)) != len(endpoints):
        raise ReportError(f"{path}: an endpoint is listed twice")
    for item in paths:
        # the bound is one period of the counted clock, to the picosecond
        if abs(item["bound"] - item["period"]) > 0.0005:
            raise ReportError(f"{path}: {item['endpoint']} is bounded at {item['bound']} ns, "
                              f"not at the {item['clock']} period of {item['period']} ns")
    return {"corner": corner, "paths": paths}


def crossing_counts(report, gray_bits):
    """Endpoints per counted clock, which must cover every Gray bit."""
    counts = {clock: 0 for clock in gray_bits}
    for item in report["paths"]:
        if item["clock"] not in counts:
            raise ReportError(f"{report['corner']}: {item['endpoint']} is launched by "
                              f"{item['clock']}, not by a counted clock")
        counts[item["clock"]] += 1
    for clock, expected in gray_bits.items():
        if counts[clock] < expected:
            raise ReportError(f"{report['corner']}: {counts[clock]} of the {expected} Gray bits "
                              f"from {clock} reach a bounded synchronizer")
    return counts


def worst_crossing(reports, gray_bits):
    """Worst Gray crossing slack of every corner and of all of them."""
    if not reports:
        raise ReportError("no corner's crossings were timed")
    corners = [report["corner"] for report in reports]
    if len(set(corners)) != len(corners):
        raise ReportError(f"a corner's crossings were timed twice: {corners}")
    per_corner = []
    for report in reports:
        counts = crossing_counts(report, gray_bits)
        worst = min(report["paths"], key=lambda item: item["slack"])
        per_corner.append({"corner": report["corner"], "slack": worst["slack"],
                           "endpoint": worst["endpoint"], "counts": counts})
    worst = min(per_corner, key=lambda item: item["slack"])
    return worst["slack"], worst["corner"], per_corner


def parse_gray_bits(items):
    gray_bits = {}
    for item in items:
        clock, _, count = item.partition("=")
        if not clock or not count.isdigit() or int(count) <= 0 or clock in gray_bits:
            raise ReportError(f"bad --gray-bits entry {item!r}")
        gray_bits[clock] = int(count)
    return gray_bits


def cell_count(stat_path):
    for line in read_text(stat_path).splitlines():
        match = CELL_LINE.match(line)
        if match:
            return int(match.group(1))
    raise ReportError(f"{stat_path}: no cell count")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", nargs="+", required=True, help="one summary per corner")
    parser.add_argument("--crossing", nargs="+", required=True, help="Gray crossings per corner")
    parser.add_argument("--gray-bits", nargs="+", required=True, metavar="CLOCK=COUNT",
                        help="Gray bits that each counted clock sends to clk_dig")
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
        gray_bits = parse_gray_bits(args.gray_bits)
        crossing, crossing_corner, crossings = worst_crossing(
            [read_crossing(path) for path in args.crossing], gray_bits)
        violations = route_violations(args.route_log, args.drc)
        cells = cell_count(args.synth) if args.synth else None
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for report in reports:
        print(f"flow: {report['corner']}: setup {report['setup_slack_ns']:.4f} ns, "
              f"hold {report['hold_slack_ns']:.4f} ns, {report['endpoints']} endpoints",
              file=sys.stderr)
    for item in crossings:
        counts = ", ".join(f"{count} from {clock}" for clock, count in item["counts"].items())
        print(f"flow: {item['corner']}: Gray crossings {counts}, worst {item['slack']:.4f} ns "
              f"at {item['endpoint']}", file=sys.stderr)
    if cells is not None:
        print(f"flow: {cells} cells after synthesis", file=sys.stderr)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}, "
          f"worst Gray crossing at {crossing_corner}", file=sys.stderr)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"crossing_slack_ns = {crossing:.4f}")
    for item in crossings:
        print(f"crossing_slack_{item['corner']}_ns = {item['slack']:.4f}")
    print(f"crossing_paths = {min(sum(item['counts'].values()) for item in crossings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
