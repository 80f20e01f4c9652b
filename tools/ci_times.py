#!/usr/bin/env python3
"""Wall time of every bench run that signoff left in its run folders, for the README's CPU table."""

import argparse
import pathlib
import re
import sys

# signoff writes the command line of each run beside its log as *.log.cmd
COMMAND_FILES = ("run.log.cmd", "command.log.cmd")
CPU_LINE = re.compile(r"^(cpu_(?:\w+_)?s) = (.*)$", re.MULTILINE)


class TimesError(Exception):
    pass


def runs(root):
    """Folders of single bench runs below root: each holds one of COMMAND_FILES."""
    root = pathlib.Path(root)
    if not root.is_dir():
        raise TimesError(f"no run folder {root}")
    found = sorted({path.parent for name in COMMAND_FILES for path in root.rglob(name)})
    if not found:
        raise TimesError(f"no bench run under {root}")
    return found


def run_times(folder):
    """Start (the command file's time), end (the newest file below the folder) and wall, in s."""
    folder = pathlib.Path(folder)
    commands = [folder / name for name in COMMAND_FILES if (folder / name).is_file()]
    if not commands:
        raise TimesError(f"{folder} holds no command file")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    if end < start:
        raise TimesError(f"{folder}: files older than its command")
    return start, end, end - start


def printed_cpu(folder):
    """CPU seconds that a command bench printed about itself: its cpu_s total where it prints
    one, else the sum of its parts."""
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        return None
    values = {}
    for match in CPU_LINE.finditer(log.read_text(errors="replace")):
        try:
            values[match.group(1)] = values.get(match.group(1), 0.0) + float(match.group(2))
        except ValueError:
            raise TimesError(f"{log}: {match.group(1)} reads {match.group(2)!r}") from None
    if "cpu_s" in values:
        return values["cpu_s"]
    return sum(values.values()) if values else None


def table(root):
    root = pathlib.Path(root)
    rows = []
    for folder in runs(root):
        start, end, wall = run_times(folder)
        rows.append({"run": str(folder.relative_to(root)), "start": start, "end": end, "wall": wall,
                     "cpu": printed_cpu(folder)})
    first = min(row["start"] for row in rows)
    for row in rows:
        row["start"] -= first
        row["end"] -= first
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="+", help="signoff output folders, such as build/signoff/dubcp")
    options = parser.parse_args(argv)
    try:
        for root in options.root:
            print(f"# {root}: run, start and end from the first start, wall, printed CPU (min)")
            for row in sorted(table(root), key=lambda row: row["start"]):
                cpu = "-" if row["cpu"] is None else f"{row['cpu'] / 60:.1f}"
                print(f"{row['run']} {row['start'] / 60:.1f} {row['end'] / 60:.1f} "
                      f"{row['wall'] / 60:.1f} {cpu}")
    except TimesError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
