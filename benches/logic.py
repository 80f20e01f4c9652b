#!/usr/bin/env python3
"""Logic bench: closed-loop cases around the model, the logic's own checks, the frequency
monitor and the reset test."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import cores, slots  # noqa: E402

WORKERS = 3
CPU_LIMIT_S = 120
WALL_LIMIT_S = 600
MEMORY_LIMIT_BYTES = 4 << 30

NOMINAL = "model/nominal.params"
SLOW = "model/slow.params"

# closed-loop cases of tb/logic_tb.sv and the parameter file each one runs on
CASES = [
    ("cold_start_312", NOMINAL),
    ("cold_start_322", NOMINAL),
    ("band4_inside_high", NOMINAL),
    ("band4_inside_low", NOMINAL),
    ("band4_outside_high", NOMINAL),
    ("band4_outside_low", NOMINAL),
    ("band8_inside_high", NOMINAL),
    ("band8_inside_low", NOMINAL),
    ("band8_outside_high", NOMINAL),
    ("band8_outside_low", NOMINAL),
    ("band12_inside_high", NOMINAL),
    ("band12_inside_low", NOMINAL),
    ("band12_outside_high", NOMINAL),
    ("band12_outside_low", NOMINAL),
    ("slow_band8_step95_above", SLOW),
    ("slow_band8_10mhz_below", SLOW),
    ("slow_band5_step95_above", SLOW),
    ("slow_band5_10mhz_below", SLOW),
    ("feedback_late_3us", NOMINAL),
    ("feedback_never", NOMINAL),
    ("tuning_frozen", NOMINAL),
    ("target_above_reach", NOMINAL),
    ("target_below_reach", NOMINAL),
    ("reference_change", NOMINAL),
    ("reference_down_enabled", NOMINAL),
    ("reference_down_disabled", NOMINAL),
    ("reference_up_enabled", NOMINAL),
    ("reference_up_disabled", NOMINAL),
    ("slow_slip100_phase0", SLOW),
    ("slow_slip100_phase1", SLOW),
    ("slow_slip100_phase2", SLOW),
    ("slow_slip100_phase3", SLOW),
    ("slow_slip116_phase0", SLOW),
    ("slow_slip116_phase1", SLOW),
    ("slow_slip116_phase2", SLOW),
    ("slow_slip116_phase3", SLOW),
    ("slow_slip25clk_phase0", SLOW),
    ("slow_slip25clk_phase1", SLOW),
    ("slow_slip25clk_phase2", SLOW),
    ("slow_slip25clk_phase3", SLOW),
    ("slow_slip29clk_phase0", SLOW),
    ("slow_slip29clk_phase1", SLOW),
    ("slow_slip29clk_phase2", SLOW),
    ("slow_slip29clk_phase3", SLOW),
    ("phase_alarm", NOMINAL),
    ("drift_low_end_rising", NOMINAL),
    ("drift_low_end_falling", NOMINAL),
    ("drift_high_end_rising", NOMINAL),
    ("drift_high_end_falling", NOMINAL),
    ("drift_travel_warming", NOMINAL),
    ("drift_travel_cooling", NOMINAL),
    ("drift_twice_warming", NOMINAL),
    ("drift_twice_cooling", NOMINAL),
]

# groups of closed-loop cases that --cases can run alone
GROUPS = {
    "search": [name for name, _ in CASES if name.startswith(("cold_start_", "band", "slow_band"))],
}

# the logic's own benches: top module, file and the cases each must report
PHASES = [f"{phase:02d}" for phase in range(16)]
CHECKS = [
    ("trim_check", "tb/trim_check.sv",
     [f"threshold_{code:02d}" for code in range(1, 33)]
     + ["design_point", "highest_code", "lowest_code", "not_rising"]),
    ("counter_check", "tb/counter_check.sv",
     [f"search_phase_{phase}" for phase in PHASES] + [f"trim_phase_{phase}" for phase in PHASES]
     + [f"nominal_phase_{phase}" for phase in PHASES[::5]]
     + ["nominal_known_answer", "stopped_clear", "stopped_gate", "started_in_gate",
        "running_before_gate"]),
]
RESET = ("reset_tb", "tb/reset_tb.sv",
         ["fb_running", "fb_stopped_low", "fb_stopped_high", "fb_stopped_low_error",
          "fb_stopped_high_error", "monitor_running", "monitor_stopped_low",
          "monitor_stopped_high"])

# frequency monitor: one run a reference, each reporting one gate a deviation and start phase
MONITOR_TOP, MONITOR_FILE = "monitor_tb", "tb/monitor_tb.sv"
MONITOR_REFERENCES = [("312", 312.5e6), ("322", 322.265625e6)]
MONITOR_PPM = [0] + [sign * ppm for ppm in (500, 999, 1000, 1500, 1999, 2000, 2001, 2500, 5000)
                     for sign in (1, -1)]
MONITOR_PHASES = 4
MONITOR_CASES = ["monitor_registers", "monitor_counts", "monitor_alarm_rule", "monitor_hold",
                 "monitor_setup", "monitor_stopped"]
# the specification's bounds: every deviation beyond the first is flagged, none under the second
MONITOR_FLAG_ABOVE_PPM = 2000
MONITOR_SPARE_BELOW_PPM = 1000

# closed-loop cases still failing, each a row of signoff/pending keyed logic_case_NAME
PENDING = "signoff/pending"
LISTED_KEY = re.compile(r"^logic_case_(\S+)$")

CASE_LINE = re.compile(r"^case (\S+) (pass|FAIL)(?: (.*))?$")
RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$")
CRASH_LINE = re.compile(r"^(FATAL|VVP ERROR|Segmentation fault|.*internal error)")
ASSERTION_LINE = re.compile(r"^ERROR: ")
MONITOR_LINE = re.compile(r"^monitor reference=(\S+) ppm=(-?\d+) phase=(\d+) start=(-?[0-9.]+) "
                          r"count=(\d+) alarm=([01])$")


class BenchError(Exception):
    """A tool or file that the bench needs is missing."""


def select_cases(text):
    """Closed-loop cases of a --cases value: groups and case names, comma-separated, kept in the
    order of CASES. An unknown or empty name and an empty selection are errors."""
    known = dict(CASES)
    chosen = set()
    for name in (item.strip() for item in text.split(",")):
        if not name:
            raise ValueError(f"empty name in the case selection {text!r}")
        if name in GROUPS:
            chosen.update(GROUPS[name])
        elif name in known:
            chosen.add(name)
        else:
            raise ValueError(f"{name!r} is neither a case nor a group of the logic bench")
    if not chosen:
        raise ValueError(f"the case selection {text!r} holds no case")
    return [(name, params) for name, params in CASES if name in chosen]


def tally(text, expected, only_expected=False):
    """Case lines of one simulator run: (lines to print, failed names, failures).

    A FAIL line, an expected case that never reported, a case reported twice and a garbled
    case line each count one failure. With only_expected, a name outside expected is garbled.
    """
    lines, failed, seen = [], [], {}
    failures = 0
    for raw in text.splitlines():
        line = raw.strip()
        if line != "case" and not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match or (only_expected and match.group(1) not in expected):
            lines.append(f"{line}  <- garbled case line")
            failed.append(line.split()[1] if len(line.split()) > 1 else "?")
            failures += 1
            continue
        name, verdict = match.group(1), match.group(2)
        lines.append(line)
        if name in seen:
            lines.append(f"case {name} reported twice")
            failed.append(name)
            failures += 1
            continue
        seen[name] = verdict
        if verdict == "FAIL":
            failed.append(name)
            failures += 1
    for name in expected:
        if name not in seen:
            lines.append(f"case {name} FAIL never reported")
            failed.append(name)
            failures += 1
    if not expected and not seen:
        lines.append("no case line at all")
        failures += 1
    return lines, failed, failures


def listed_misses(text, cases):
    """Names of the closed-loop cases that the pending list keeps as known misses.

    A listed name that is no case, a row without a reason and a name listed twice are errors.
    """
    listed = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        match = LISTED_KEY.match(key)
        if not match:
            continue
        name = match.group(1)
        if not reason.strip():
            raise ValueError(f"pending row {key} gives no reason")
        if name not in cases:
            raise ValueError(f"pending row {key} names no case of the logic bench")
        if name in listed:
            raise ValueError(f"pending row {key} given twice")
        listed.append(name)
    return listed


def settle_listed(name, count, listed):
    """(failures, line) for one closed-loop case: a listed case's failure is a listed miss and
    counts nothing, while a listed case that passes counts one, because its row must go."""
    if name not in listed:
        return count, None
    if count:
        return 0, f"case {name} listed miss (signoff/pending logic_case_{name})"
    return 1, f"case {name} passes but is still listed in signoff/pending"


def reset_figure(text):
    """The reset test's count of unknown outputs; a missing or repeated figure is an error."""
    found = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise ValueError(f"the reset test printed {len(found)} reset_unknown_outputs lines, not one")
    return found[0]


def monitor_results(texts):
    """Monitor gates of every reference run: {(reference, ppm, phase): (count, alarm)}.

    texts maps a reference name to the output of its run. Every deviation and start phase must be
    reported exactly once; a garbled, unexpected or repeated monitor line is an error.
    """
    results = {}
    for reference, text in texts.items():
        for raw in text.splitlines():
            line = raw.strip()
            if line != "monitor" and not line.startswith("monitor "):
                continue
            match = MONITOR_LINE.match(line)
            if not match:
                raise ValueError(f"garbled monitor line: {line}")
            key = (match.group(1), int(match.group(2)), int(match.group(3)))
            if key[0] != reference or key[1] not in MONITOR_PPM or not 0 <= key[2] < MONITOR_PHASES:
                raise ValueError(f"unexpected monitor line in the {reference} run: {line}")
            if key in results:
                raise ValueError(f"monitor gate reported twice: {line}")
            results[key] = (int(match.group(5)), int(match.group(6)))
    if not texts:
        raise ValueError("no monitor run")
    missing = [(reference, ppm, phase) for reference in texts for ppm in MONITOR_PPM
               for phase in range(MONITOR_PHASES) if (reference, ppm, phase) not in results]
    if missing:
        reference, ppm, phase = missing[0]
        raise ValueError(f"{len(missing)} monitor gates not reported, first {reference} {ppm} ppm "
                         f"phase {phase}")
    return results


def monitor_figures(results):
    """(missed, false, lines): unflagged gates beyond 2000 ppm, flagged gates under 1000 ppm."""
    missed = false = 0
    lines = []
    for reference in dict.fromkeys(key[0] for key in results):
        for ppm in MONITOR_PPM:
            gates = [results[(reference, ppm, phase)] for phase in range(MONITOR_PHASES)]
            alarms = [alarm for _, alarm in gates]
            if abs(ppm) > MONITOR_FLAG_ABOVE_PPM:
                judged = "must flag"
                missed += alarms.count(0)
            elif abs(ppm) < MONITOR_SPARE_BELOW_PPM:
                judged = "must not flag"
                false += alarms.count(1)
            else:
                judged = "not judged"
            lines.append(f"monitor {reference} {ppm:+5d} ppm: counts "
                         + " ".join(str(count) for count, _ in gates)
                         + "  alarms " + "".join(map(str, alarms)) + f"  ({judged})")
    return missed, false, lines


def simulator_trouble(result):
    """Why a run counts as a crash, or None.

    The logic's own benches stop with $fatal after a FAIL line. Such an exit is their verdict,
    which the FAIL line has already counted, so it is no crash.
    """
    verdict = any(CASE_LINE.match(line.strip()) and line.split()[2] == "FAIL"
                  for line in result.stdout.splitlines())
    if result.returncode is None:
        return "simulator timed out"
    if result.returncode != 0 and not verdict:
        return f"simulator exit status {result.returncode}"
    for line in (result.stdout + result.stderr).splitlines():
        if CRASH_LINE.match(line.strip()) and not (verdict and line.startswith("FATAL")):
            return f"simulator reported: {line.strip()}"
    return None


def assertions(result):
    """Distinct $error messages of a run, each a failed check."""
    found = []
    for line in (result.stdout + result.stderr).splitlines():
        if ASSERTION_LINE.match(line.strip()) and line.strip() not in found:
            found.append(line.strip())
    return found


class Outcome:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def limit_run():
    resource.setrlimit(resource.RLIMIT_CPU, (CPU_LIMIT_S, CPU_LIMIT_S))
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT_BYTES, MEMORY_LIMIT_BYTES))


def run(command, folder, log_name):
    # A run beyond the bench's first starts only on a free core (tools/cores.py).
    with cores.RUNS.starting():
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, preexec_fn=limit_run)
    try:
        stdout, stderr = process.communicate(timeout=WALL_LIMIT_S)
        outcome = Outcome(process.returncode, stdout, stderr)
    except subprocess.TimeoutExpired:
        process.kill()
        stdout, stderr = process.communicate()
        outcome = Outcome(None, stdout or "", stderr or "")
    finally:
        cores.RUNS.finished()
    (folder / log_name).write_text(" ".join(map(str, command)) + "\n" + outcome.stdout + outcome.stderr)
    return outcome


def sources(root):
    """Model and RTL sources, packages first; testbench tops stay out."""
    files = sorted((root / "model").glob("*.sv")) + sorted((root / "rtl").glob("*.sv"))
    files = [path for path in files if not path.name.endswith("_tb.sv")]
    if not any(path.name == "dubcp_logic.sv" for path in files):
        raise BenchError("rtl/dubcp_logic.sv is missing")
    if not any(path.name == "dubcp_model.sv" for path in files):
        raise BenchError("model/dubcp_model.sv is missing")
    packages = [path for path in files if re.search(r"^\s*package\b", path.read_text(), re.M)]
    return packages + [path for path in files if path not in packages]


def compile_top(folder, top, files):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    outcome = run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files],
                  folder, f"{top}.compile.log")
    trouble = None if outcome.returncode == 0 and image.exists() else "compile error"
    if trouble:
        print(f"{top}: {trouble}\n{outcome.stdout}{outcome.stderr}", file=sys.stderr)
    return image, trouble


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--cases", help="run only these closed-loop cases (groups or names, "
                        "comma-separated), without the logic's own checks, the reset test and "
                        "the monitor")
    arguments = parser.parse_args(argv)
    whole = arguments.cases is None
    try:
        cases = CASES if whole else select_cases(arguments.cases)
        workers = slots.run_count(os.environ.get("DUBCP_RUNS"), default=WORKERS)
    except ValueError as error:
        raise BenchError(str(error)) from None

    root = pathlib.Path.cwd()
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    needed = [NOMINAL, SLOW, "tb/closed_loop.sv", "tb/logic_tb.sv"]
    if whole:
        needed += [RESET[1], MONITOR_FILE] + [path for _, path, _ in CHECKS]
    missing = [path for path in needed if not (root / path).is_file()]
    if missing:
        raise BenchError("missing " + ", ".join(missing))

    if not (root / PENDING).is_file():
        raise BenchError(f"{PENDING} is missing")
    try:
        listed = listed_misses((root / PENDING).read_text(), [name for name, _ in CASES])
    except ValueError as error:
        raise BenchError(str(error)) from None

    design = sources(root)
    crashes = []

    # compile
    logic_image, logic_trouble = compile_top(folder, "logic_tb", design + [root / "tb/closed_loop.sv",
                                                                           root / "tb/logic_tb.sv"])
    if logic_trouble:
        crashes.append(f"logic_tb: {logic_trouble}")
    checks = []
    monitor_runs = []
    if whole:
        for top, path, expected in CHECKS:
            image, trouble = compile_top(folder, top, design + [root / path])
            if trouble:
                crashes.append(f"{top}: {trouble}")
            checks.append((top, image, expected, trouble))
        reset_image, reset_trouble = compile_top(folder, RESET[0], design + [root / RESET[1]])
        if reset_trouble:
            crashes.append(f"{RESET[0]}: {reset_trouble}")
        monitor_image, monitor_trouble = compile_top(folder, MONITOR_TOP,
                                                     design + [root / MONITOR_FILE])
        if monitor_trouble:
            crashes.append(f"{MONITOR_TOP}: {monitor_trouble}")
        monitor_runs = [f"{MONITOR_TOP}_{reference}" for reference, _ in MONITOR_REFERENCES]

    # run
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        # the monitor runs are the longest, so they start first
        if whole and not monitor_trouble:
            for (reference, fref_hz), name in zip(MONITOR_REFERENCES, monitor_runs):
                command = ["vvp", "-n", str(monitor_image), f"+params={root / NOMINAL}",
                           f"+fref_hz={fref_hz!r}", f"+reference={reference}"]
                jobs[name] = pool.submit(run, command, folder, f"{name}.log")
        # the drift cases take 6 to 25 s each, against 2 to 4 s for the rest, so they go next
        if not logic_trouble:
            for name, params in sorted(cases, key=lambda case: not case[0].startswith("drift_")):
                command = ["vvp", "-n", str(logic_image), f"+case={name}", f"+params={root / params}"]
                jobs[name] = pool.submit(run, command, folder, f"{name}.log")
        for top, image, _, trouble in checks:
            if not trouble:
                jobs[top] = pool.submit(run, ["vvp", "-n", str(image), f"+params={root / NOMINAL}"],
                                        folder, f"{top}.log")
        if whole and not reset_trouble:
            jobs[RESET[0]] = pool.submit(run, ["vvp", "-n", str(reset_image)], folder, f"{RESET[0]}.log")

    # count
    failures, failed, printed, listed_count = 0, [], [], 0
    runs = [(name, [name], True) for name, _ in cases]
    runs += [(top, expected, False) for top, _, expected, _ in checks]
    if whole:
        runs += [(RESET[0], RESET[2], False)]
    runs += [(name, [f"{case}_{reference}" for case in MONITOR_CASES], False)
             for (reference, _), name in zip(MONITOR_REFERENCES, monitor_runs)]
    for name, expected, only_expected in runs:
        text = ""
        if name in jobs:
            outcome = jobs[name].result()
            text = outcome.stdout
            trouble = simulator_trouble(outcome)
            if trouble:
                crashes.append(f"{name}: {trouble}")
            for message in assertions(outcome):
                printed.append(f"assertion in {name}: {message}")
                failed.append(name)
                failures += 1
        lines, names, count = tally(text, expected, only_expected)
        printed += lines
        count, note = settle_listed(name, count, listed)
        if note:
            printed.append(note)
            listed_count += 1 if count == 0 else 0
        if count:
            failed += names or [name]
        failures += count

    reset_unknown = None
    if RESET[0] in jobs:
        outcome = jobs[RESET[0]].result()
        try:
            reset_unknown = reset_figure(outcome.stdout)
        except ValueError as error:
            crashes.append(f"{RESET[0]}: {error}")

    monitor = None
    if whole and not monitor_trouble:
        try:
            texts = {reference: jobs[name].result().stdout
                     for (reference, _), name in zip(MONITOR_REFERENCES, monitor_runs)}
            monitor = monitor_figures(monitor_results(texts))
            printed += monitor[2]
        except ValueError as error:
            crashes.append(f"{MONITOR_TOP}: {error}")

    failures += len(crashes)
    for line in printed:
        print(line)
    for crash in crashes:
        print(f"crash: {crash}")
    if failed:
        print("failed cases: " + " ".join(dict.fromkeys(failed)))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulator CPU time: {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed_count}")
    if reset_unknown is not None:
        print(f"reset_unknown_outputs = {reset_unknown}")
    if monitor is not None:
        print(f"monitor_missed = {monitor[0]}")
        print(f"monitor_false = {monitor[1]}")
    return 1 if crashes else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(2)
