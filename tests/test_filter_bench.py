import os
import pathlib
import stat
import subprocess
import sys

import numpy as np
import pytest

# The model bench puts benches/ first on the path, where its own names would hide the packages.
saved_path = list(sys.path)
from benches import filter as bench  # noqa: E402

sys.path[:] = saved_path

from tools import model_fit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT = {"name": "tt", "vdd": 1.2, "vcc": 2.5, "temp": 27.0}
ARCHITECTURE = {"r": 6.0e3, "c1": 50e-12, "c2": 3.9e-12}
# the K that puts 200 uA x 330 MHz/V at 312.5 MHz over a 0.6 V span with 12 uA a code
ARCHITECTURE_K = 200e-6 * 330e6 * 64 * 0.6 / (bench.UNIT_CURRENT * 312.5e6)


def taps(low=0.3, high=0.9, vdd=1.2):
    fit = lambda volts: {"volts": volts, "ohms": 1900.0, "residual": 3e-7}  # noqa: E731
    return {1: [fit(low), fit(low)], 2: [fit(0.5 * vdd), fit(0.5 * vdd)], 3: [fit(high), fit(high)]}


def flat_node(filt):
    """A filter dict with a node table that holds its C2 at every point."""
    volts = np.array(bench.model.NODE_POINTS)
    return dict(filt, residual=1e-4, node_c2=(volts, np.full(volts.size, filt["c2"])))


def read_back(folder, filt, site=TT, **tap_options):
    return bench.model.write_block_params(folder, site, taps(vdd=site["vdd"], **tap_options), flat_node(filt))


def write_run(folder, r, c1, c2, vdd=1.2, top_c2=None, pulse_c2=None):
    """The files of a tap run and a node run: each tap's current, and the admittance of both
    nodes at every point, C2 given as a function of vctrl or held."""
    for sel, tap in ((1, 0.25), (2, 0.5), (3, 0.75)):
        volts = tap * vdd + np.linspace(-0.05, 0.05, 5)
        for node in ("vctrl", "vc1"):
            with open(folder / f"tap{sel}_{node}.dat", "w") as handle:
                handle.write(" v-sweep itap\n")
                for v in volts:
                    handle.write(f" {v:.6e} {(tap * vdd - v) / 1900.0:.10e}\n")
    frequency = np.logspace(4, np.log10(bench.model.NODE_TOP_HZ), 70)
    (folder / "node").mkdir(exist_ok=True)
    for vctrl in bench.model.NODE_POINTS:
        top = model_fit.filter_admittance(frequency, r, c1, top_c2(vctrl) if top_c2 else c2)
        pulse = model_fit.filter_admittance(frequency, r, c1, pulse_c2(vctrl) if pulse_c2 else c2)
        with open(folder / "node" / f"node_{bench.model.node_tag(vctrl)}.dat", "w") as handle:
            handle.write(" frequency yr yi qr qi\n")
            for f, y, q in zip(frequency, top, pulse):
                handle.write(f" {f:.10e} {y.real:.10e} {y.imag:.10e} {q.real:.10e} {q.imag:.10e}\n")


def read_run(folder, vdd=1.2, site=TT):
    found_taps = bench.model.read_taps(folder)
    node = bench.model.read_node(folder / "node")
    return bench.model.write_block_params(folder, site, found_taps, bench.model.node_filter(node, vdd)), node


# known answers

def test_architecture_loop_through_the_parameter_path(tmp_path):
    values = read_back(tmp_path, ARCHITECTURE)
    loops = bench.target_loops(values, ARCHITECTURE_K)
    low, high = loops[0], loops[-1]
    assert low["icp_kvco"] == pytest.approx(200e-6 * 330e6, rel=1e-9)
    assert low["bandwidth"] == pytest.approx(2.87e6, rel=0.01)
    assert low["margin"] == pytest.approx(60.0, abs=0.6)
    assert high["bandwidth"] == pytest.approx(2.96e6, rel=0.01)


def test_target_gain_of_the_trim_constant(tmp_path):
    loops = bench.target_loops(read_back(tmp_path, ARCHITECTURE), 660)
    low, high = loops[0], loops[-1]
    assert low["icp_kvco"] == pytest.approx(12e-6 * 660 * 312.5e6 / (64 * 0.6), rel=1e-9)
    assert high["icp_kvco"] / low["icp_kvco"] == pytest.approx(322.265625 / 312.5, rel=1e-9)


def test_target_gain_holds_when_vdd_and_span_move_together(tmp_path):
    slow = dict(TT, name="slow", vdd=1.14)
    (tmp_path / "slow").mkdir()
    nominal = bench.target_loops(read_back(tmp_path, ARCHITECTURE), 660)[0]["icp_kvco"]
    scaled = bench.target_loops(read_back(tmp_path / "slow", ARCHITECTURE, slow, low=0.285, high=0.855),
                                660)[0]["icp_kvco"]
    assert scaled == pytest.approx(nominal, rel=1e-9)


@pytest.mark.parametrize("code", range(1, 32))
def test_trim_target_is_the_trim_code_rule_solved_for_the_code(code):
    gain = model_fit.trim_target(312.5e6, 0.6, 660) / code
    assert model_fit.trim_code(10.0e9, 10.0e9 + gain * 0.6, 312.5e6, 660) == code


def test_the_files_of_a_run_reach_the_loop(tmp_path):
    write_run(tmp_path, **ARCHITECTURE)
    values, _ = read_run(tmp_path)
    assert values.r_ohm == pytest.approx(6.0e3, rel=1e-4)
    assert values.c1_f == pytest.approx(50e-12, rel=1e-4)
    assert values.c2_f == pytest.approx(3.9e-12, rel=1e-4)
    assert values.c2_at(0.3) == pytest.approx(3.9e-12, rel=1e-4)
    assert values.vctrl_high_v - values.vctrl_low_v == pytest.approx(0.6, rel=1e-6)
    loops = bench.target_loops(values, ARCHITECTURE_K)
    assert len(loops) == 2 * 7
    assert [loop["vctrl"] for loop in loops[:7]] == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert loops[0]["margin"] == pytest.approx(60.0, abs=0.6)


def test_the_node_table_is_read_at_each_point(tmp_path):
    write_run(tmp_path, **ARCHITECTURE, top_c2=lambda v: 3.9e-12 + 5e-12 * v)
    values, _ = read_run(tmp_path)
    assert values.c2_at(0.2) == pytest.approx(4.9e-12, rel=1e-4)
    assert values.c2_at(0.9) == pytest.approx(8.4e-12, rel=1e-4)
    # the mid-window scalar is the table at half vdd
    assert values.c2_f == pytest.approx(6.9e-12, rel=1e-4)
    loops = bench.target_loops(values, ARCHITECTURE_K)
    assert [loop["c2"] for loop in loops[:7]] == pytest.approx([3.9e-12 + 5e-12 * v for v in
                                                                (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)], rel=1e-4)


@pytest.mark.parametrize("slope, worst", [(5e-12, 0.9), (-5e-12, 0.3)])
def test_the_least_margin_is_where_the_node_is_largest_either_way(tmp_path, capsys, slope, worst):
    write_run(tmp_path, **ARCHITECTURE, top_c2=lambda v: 6.9e-12 + slope * (v - 0.6))
    values, _ = read_run(tmp_path)
    bench.report(bench.target_loops(values, ARCHITECTURE_K))
    text = capsys.readouterr().out
    figures = printed(text)
    loaded = bench.target_loops(read_back(tmp_path / "..", dict(ARCHITECTURE, c2=8.4e-12)), ARCHITECTURE_K)
    assert figures["phase_margin_deg"] == pytest.approx(min(loop["margin"] for loop in loaded), abs=0.01)
    assert f"least margin at 322.266 MHz and {worst:.2f} V" in text
    # C2 of 6.9 pF takes about 8 degrees off the 3.9 pF loop
    assert figures["phase_margin_deg"] < 53


# wrong filters

@pytest.mark.parametrize("change, bandwidth, margin", [
    ({"r": 12e3}, 4.744e6, 46.55),
    ({"r": 3e3}, 1.849e6, 44.05),
    ({"c1": 100e-12}, 2.746e6, 67.16),
    ({"c1": 25e-12}, 3.086e6, 47.22),
    ({"c2": 7.8e-12}, 2.768e6, 49.41),
    ({"c2": 1.95e-12}, 2.732e6, 66.91),
])
def test_a_factor_of_two_on_each_part_moves_the_loop_its_own_way(tmp_path, change, bandwidth, margin):
    loop = bench.target_loops(read_back(tmp_path, dict(ARCHITECTURE, **change)), ARCHITECTURE_K)[0]
    assert loop["bandwidth"] == pytest.approx(bandwidth, rel=0.005)
    assert loop["margin"] == pytest.approx(margin, abs=0.2)


def test_swapped_capacitors_lose_the_margin(tmp_path):
    write_run(tmp_path, 6.0e3, 3.9e-12, 50e-12)
    values, _ = read_run(tmp_path)
    assert values.c1_f == pytest.approx(3.9e-12, rel=1e-3)
    assert values.c2_f == pytest.approx(50e-12, rel=1e-3)
    for loop in bench.target_loops(values, 660):
        assert loop["margin"] < 5


# the printed worst

def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("#")}


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst_of_both_references_in_either_order(capsys, order):
    first = {"fref": 312.5e6, "vctrl": 0.3, "c2": 4e-12, "margin": 58.0, "bandwidth": 2.6e6,
             "crossover": 1.7e6, "icp_kvco": 64e3, "unit": 12e-6, "span": 0.6}
    second = dict(first, fref=322.265625e6, margin=57.0, bandwidth=2.9e6)
    third = dict(first, vctrl=0.9, margin=59.0, bandwidth=2.7e6)
    bench.report([first, third, second][::order])
    figures = printed(capsys.readouterr().out)
    assert figures["phase_margin_deg"] == 57.0
    assert figures["bandwidth_low_mhz"] == 2.6
    assert figures["bandwidth_high_mhz"] == 2.9
    assert figures["phase_margin_312_deg"] == 58.0
    assert figures["bandwidth_312_high_mhz"] == 2.7
    assert figures["bandwidth_322_high_mhz"] == 2.9


# missing and garbled inputs

def test_missing_admittance_fails(tmp_path):
    write_run(tmp_path, **ARCHITECTURE)
    (tmp_path / "node" / "node_v060.dat").unlink()
    with pytest.raises(OSError):
        read_run(tmp_path)


@pytest.mark.parametrize("column", [2, 4])
def test_garbled_admittance_fails(tmp_path, column):
    write_run(tmp_path, **ARCHITECTURE)
    path = tmp_path / "node" / "node_v040.dat"
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[column] = "garbled"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_run(tmp_path)


def test_missing_tap_fails(tmp_path):
    write_run(tmp_path, **ARCHITECTURE)
    (tmp_path / "tap3_vc1.dat").unlink()
    with pytest.raises(OSError):
        read_run(tmp_path)


def test_a_table_without_window_points_fails(tmp_path):
    values = bench.model.write_block_params(
        tmp_path, TT, taps(), dict(ARCHITECTURE, residual=1e-4,
                                   node_c2=(np.array([0.1, 0.2]), np.array([4e-12, 4e-12]))))
    with pytest.raises(ValueError, match="inside"):
        bench.target_loops(values, 660)


@pytest.mark.parametrize("key, line", [("r_ohm", None), ("c2_f", "c2_f 3.9p"), ("vctrl_high_v", None)])
def test_parameter_file_with_a_missing_or_garbled_line_fails(tmp_path, key, line):
    read_back(tmp_path, ARCHITECTURE)
    path = tmp_path / "filter.params"
    kept = [text for text in path.read_text().splitlines() if not text.startswith(key + " ")]
    path.write_text("\n".join(kept + ([line] if line else [])) + "\n")
    with pytest.raises(ValueError):
        bench.model.params_module().read(path, blocks_only=True)


def test_filter_parameters_never_pass_as_a_whole_model(tmp_path):
    read_back(tmp_path, ARCHITECTURE)
    with pytest.raises(ValueError, match="tune"):
        bench.model.params_module().read(tmp_path / "filter.params")


def test_taps_out_of_order_fail(tmp_path):
    values = read_back(tmp_path, ARCHITECTURE, low=0.9, high=0.3)
    with pytest.raises(ValueError):
        bench.target_loops(values, 660)


@pytest.mark.parametrize("fref, span, constant", [(0, 0.6, 660), (312.5e6, -0.6, 660),
                                                   (312.5e6, 0.6, float("nan"))])
def test_trim_target_refuses_a_bad_input(fref, span, constant):
    with pytest.raises(ValueError):
        model_fit.trim_target(fref, span, constant)


# the bench as a command

def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", ["echo 'Error: no such model'\nexit 1\n", "exit 0\n"])
def test_bench_exits_non_zero_when_the_run_fails_or_writes_nothing(tmp_path, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_ngspice(tools, script)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_VCC="2.5", SIGNOFF_TEMP="27",
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               DUBCP_RUNS="1")
    result = subprocess.run([sys.executable, str(ROOT / "benches/filter.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "filter bench:" in result.stderr
    assert "phase_margin_deg" not in result.stdout
