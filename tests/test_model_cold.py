import stat
import sys

import numpy as np
import pytest

# The bench puts benches/ first on the path, where its own name would hide the model package.
saved_path = list(sys.path)
from benches import model as bench  # noqa: E402

sys.path[:] = saved_path


def fake_binary(folder, text, code):
    path = folder / "Vcold_start_tb"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_verilate_needs_verilator(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="verilator is not installed"):
        bench.verilate(tmp_path / "cold", "cold_start_tb", [])


def test_run_verilated_returns_the_figures(tmp_path):
    binary = fake_binary(tmp_path, "locked = 1\nband = 8", 0)
    assert "band = 8" in bench.run_verilated(binary, [], tmp_path, "case")
    assert "locked = 1" in (tmp_path / "case.log").read_text()


@pytest.mark.parametrize(
    "text, code",
    [
        ("locked = 1\n[10000] %Error: dubcp_model.sv:86: Assertion failed in cold_start_tb.loop.model", 0),
        ("%Fatal: dubcp_model_params.sv:180: corner takes one word", 0),
        ("locked = 1", 1),
    ],
)
def test_run_verilated_fails_on_an_error(tmp_path, text, code):
    binary = fake_binary(tmp_path, text, code)
    with pytest.raises(RuntimeError, match="failed in case"):
        bench.run_verilated(binary, [], tmp_path, "case")


class CountedRuns:
    """Stands in for cores.RUNS and counts the runs that passed it."""

    def __init__(self):
        self.running = 0
        self.passed = 0

    def starting(self):
        runs = self

        class Start:
            def __enter__(self):
                runs.running += 1
                runs.passed += 1

            def __exit__(self, kind, value, trace):
                if kind is not None:
                    runs.running -= 1
                return False

        return Start()

    def finished(self):
        assert self.running > 0
        self.running -= 1


def test_a_batch_passes_the_gate_once(tmp_path, monkeypatch):
    runs = CountedRuns()
    monkeypatch.setattr(bench.cores, "RUNS", runs)
    binary = fake_binary(tmp_path, "locked = 1", 0)
    batch = bench.Batch()
    for k in range(4):
        bench.run_verilated(binary, [], tmp_path, f"case{k}", batch)
        assert runs.running == 1
    batch.close()
    assert (runs.passed, runs.running) == (1, 0)

    bench.run_verilated(binary, [], tmp_path, "alone")
    bench.run_verilated(binary, [], tmp_path, "alone")
    assert (runs.passed, runs.running) == (3, 0)


@pytest.mark.parametrize("broken", ["exit", "missing"])
def test_a_failed_case_gives_the_core_back(tmp_path, monkeypatch, broken):
    runs = CountedRuns()
    monkeypatch.setattr(bench.cores, "RUNS", runs)
    binary = fake_binary(tmp_path, "locked = 1", 1) if broken == "exit" else tmp_path / "missing"
    with pytest.raises((RuntimeError, OSError)):
        bench.cold_batch([(0, (binary, tmp_path, "x", 312.5e6, 0.0, 0.0))])
    assert runs.running == 0


@pytest.mark.parametrize("runs", [1, 2, 3, 5])
def test_cold_starts_keep_the_plan_order(tmp_path, monkeypatch, runs):
    monkeypatch.setattr(bench.loopbench, "RUNS", runs)
    monkeypatch.setattr(bench, "verilate", lambda *args: tmp_path / "Vcold_start_tb")

    def case(image, folder, params_path, fref, phase, drift, trace=None, batch=None):
        assert isinstance(batch, bench.Batch)
        return {"fref": fref, "phase_ps": phase, "drift_hz": drift, "traced": trace is not None}

    monkeypatch.setattr(bench, "cold_case", case)
    plan = [(312.5e6, float(k), 1e6 * (k % 3)) for k in range(7)] + [(322.265625e6, 5.0, -2e6)]
    monkeypatch.setattr(bench, "cold_plan", lambda table, vdd: plan)
    results = bench.cold_starts(tmp_path, "params", {}, 1.2, plan)
    assert [(r["fref"], r["phase_ps"], r["drift_hz"]) for r in results] == plan
    assert list(reversed(results)) != results


# drift runs

DRIFT_LINES = {
    "locked": "1", "lock_time_us": "18.3748", "band": "9", "code": "16", "vctrl_lock_v": "0.52679",
    "vctrl_release_v": "0.60000", "cal_error": "0", "temp_start_c": "-40.000", "temp_end_c": "125.000",
    "locked_before": "1", "band_before": "9", "code_before": "16", "vctrl_before_v": "0.52691",
    "vctrl_after_v": "0.70691", "recalibrations": "0", "losses": "0", "lost_lock": "0",
}


def drift_text(**changes):
    lines = dict(DRIFT_LINES, **changes)
    return "\n".join(f"{key} = {value}" for key, value in lines.items() if value is not None) + "\n"


def test_read_drift_takes_every_line():
    result = bench.read_drift(drift_text())
    assert result["vctrl_after_v"] == pytest.approx(0.70691)
    assert result["recalibrations"] == 0


@pytest.mark.parametrize("key", sorted(DRIFT_LINES))
def test_read_drift_fails_on_a_missing_line(key):
    with pytest.raises(ValueError, match=key):
        bench.read_drift(drift_text(**{key: None}))


@pytest.mark.parametrize("key, value", [("vctrl_after_v", "nan"), ("recalibrations", "two"), ("losses", "inf")])
def test_read_drift_fails_on_a_garbled_line(key, value):
    with pytest.raises(ValueError, match=key):
        bench.read_drift(drift_text(**{key: value}))


@pytest.mark.parametrize("changes, unlocked", [
    ({}, False), ({"locked": "0"}, True), ({"locked_before": "0"}, True), ({"losses": "1"}, True),
    ({"lost_lock": "1"}, True),
])
def test_drift_unlocked(changes, unlocked):
    assert bench.drift_unlocked(bench.read_drift(drift_text(**changes))) == unlocked


def test_drift_plan_covers_both_directions_and_references():
    from model import params
    plan = bench.drift_plan(params.synthetic().tune, 1.2)
    assert len(plan) == 2 * len(bench.REFERENCES) * bench.OFFSETS
    assert {(start, end) for _, _, start, end in plan} == {(-40.0, 125.0), (125.0, -40.0)}
    offsets = sorted({round(drift / 1e6, 3) for fref, drift, start, end in plan if fref == 312.5e6})
    # 100 MHz steps: eight targets from half a step below on
    assert offsets == pytest.approx([-50.0, -37.5, -25.0, -12.5, 0.0, 12.5, 25.0, 37.5])


def run_case(name, fref, vctrl_after, band=9, code=16, start=-40.0, end=125.0, locked=1, recalibrations=0):
    result = bench.read_drift(drift_text(vctrl_after_v=str(vctrl_after), band=str(band), code=str(code),
                                         locked=str(locked), recalibrations=str(recalibrations)))
    result.update(fref=fref, drift_hz=0.0, start_c=start, end_c=end, name=name)
    return result


def synthetic_with_temperatures():
    from model import params
    values = params.synthetic()
    values.scalars["temp_c"] = 27.0
    # at 125 C band 9 is steeper above 0.6 V: 330 MHz/V below, 660 above
    values.tune_temps = {-40.0: dict(values.tune), 125.0: dict(values.tune)}
    volts, hertz = values.tune[9]
    values.tune_temps[125.0][9] = (volts, hertz + 330e6 * np.maximum(volts - 0.6, 0.0))
    return values


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_drift_report_takes_the_other_end_and_the_worst_in_either_order(order, capsys):
    values = synthetic_with_temperatures()
    pulses = {code: (rows[0], rows[1]) for code, rows in values.pulse.items()}
    runs = [run_case("steep", 312.5e6, 0.7), run_case("plain", 312.5e6, 0.5)]
    bench.drift_report([runs[k] for k in order], values, pulses, 1.2)
    text = capsys.readouterr().out
    steep = bench.model_fit.loop_figures(160e-6, 660e6, 6000.0, 50e-12, 3.9e-12)
    plain = bench.model_fit.loop_figures(160e-6, 330e6, 6000.0, 50e-12, 3.9e-12)
    assert "drift_runs = 2" in text
    assert "drift_recalibrations = 0" in text
    assert "drift_unlocked = 0" in text
    assert f"drift_bandwidth_max_mhz = {steep['bandwidth'] / 1e6:.4f}" in text
    assert f"drift_bandwidth_min_mhz = {plain['bandwidth'] / 1e6:.4f}" in text
    assert f"drift_phase_margin_deg = {min(steep['margin'], plain['margin']):.3f}" in text
    assert "characterised at the corner's own 27 C only" in text


def test_drift_report_counts_recalibrations_and_unlocked_runs(capsys):
    values = synthetic_with_temperatures()
    pulses = {code: (rows[0], rows[1]) for code, rows in values.pulse.items()}
    runs = [run_case("a", 312.5e6, 0.5, recalibrations=2), run_case("b", 312.5e6, 0.5, locked=0),
            run_case("c", 322.265625e6, 0.5, start=125.0, end=-40.0)]
    bench.drift_report(runs, values, pulses, 1.2)
    text = capsys.readouterr().out
    assert "drift_recalibrations = 2" in text
    assert "drift_unlocked = 1" in text
    # run a recalibrated and locked again, so only c ends on a drifted lock point
    assert "drift_points = 1" in text


def test_drift_report_fails_when_no_run_ends_locked():
    values = synthetic_with_temperatures()
    pulses = {code: (rows[0], rows[1]) for code, rows in values.pulse.items()}
    with pytest.raises(RuntimeError, match="no drift run ended locked"):
        bench.drift_report([run_case("a", 312.5e6, 0.5, locked=0)], values, pulses, 1.2)


def test_temperature_tables_move_the_fine_table_by_the_measured_drift(monkeypatch):
    grid = np.round(np.arange(0.1, 1.1001, 0.05), 3)
    fine = {band: (grid, 10.9e9 - 100e6 * band + 330e6 * (grid - 0.6)) for band in (7, 8)}
    table = dict(fine)
    table[12] = (np.array([0.1, 0.3, 0.6, 0.9, 1.1]), 10.9e9 - 1.2e9 + 330e6 * (np.array([0.1, 0.3, 0.6, 0.9, 1.1]) - 0.6))
    # drift at -40 C: 70, 50, 40 MHz at 0.3, 0.6, 0.9 V in band 8, 10 MHz less in band 7
    drift = {8: (70e6, 50e6, 40e6), 7: (60e6, 40e6, 30e6)}
    seen = []

    def fake_run(base, name, plan, settle, temperature):
        seen.append((temperature, [band for band, _ in plan]))
        result = {}
        for band, points in plan:
            # three quarters of 1.2 V and 0.1 V more as the turn, whose reading is dropped
            assert points == [0.3, 0.6, 0.9, 1.0, 0.9, 0.6, 0.3]
            volts = np.array([0.3, 0.6, 0.9, 1.0])
            result[band] = (volts, np.interp(volts, *fine[band]) + np.array(drift[band] + (-500e6,)))
        return result

    monkeypatch.setattr(bench, "run_tuning", fake_run)
    tables = bench.temperature_tables("unused", {"temp": 125.0, "vdd": 1.2}, table, fine, [7, 8])
    assert sorted(tables) == [-40.0]
    assert {temperature for temperature, _ in seen} == {-40.0}
    volts, hertz = tables[-40.0][8]
    moved = hertz - fine[8][1]
    # linear between the points and held beyond them
    assert np.interp([0.1, 0.3, 0.45, 0.6, 0.75, 0.9, 1.1], volts, moved) == pytest.approx(
        [70e6, 70e6, 60e6, 50e6, 45e6, 40e6, 40e6])
    # band 12 has no fine points and takes band 8's drift
    volts, hertz = tables[-40.0][12]
    assert hertz - table[12][1] == pytest.approx([70e6, 70e6, 50e6, 40e6, 40e6])
    volts, hertz = tables[-40.0][7]
    assert np.interp(0.6, volts, hertz - fine[7][1]) == pytest.approx(40e6)


def test_temperature_tables_at_tt_take_both_ends(monkeypatch):
    grid = np.round(np.arange(0.1, 1.1001, 0.05), 3)
    fine = {8: (grid, 10.0e9 + 330e6 * (grid - 0.6))}
    volts = np.array([0.3, 0.6, 0.9, 1.0])
    monkeypatch.setattr(bench, "run_tuning", lambda base, name, plan, settle, temperature: {
        8: (volts, 10.0e9 + 330e6 * (volts - 0.6) - 0.36e6 * (temperature - 27))})
    tables = bench.temperature_tables("unused", {"temp": 27.0, "vdd": 1.2}, fine, fine, [8])
    assert sorted(tables) == [-40.0, 125.0]
    assert np.interp(0.6, *tables[-40.0][8]) - 10.0e9 == pytest.approx(24.12e6)
    assert np.interp(0.6, *tables[125.0][8]) - 10.0e9 == pytest.approx(-35.28e6)


def test_tuning_plan_turns_above_the_top():
    assert bench.tuning_plan([3], [0.3, 0.6, 0.9], True) == [(3, [0.3, 0.6, 0.9, 0.6, 0.3])]
    assert bench.tuning_plan([3], [0.3, 0.6, 0.9], True, 1.0) == [(3, [0.3, 0.6, 0.9, 1.0, 0.9, 0.6, 0.3])]
    with pytest.raises(ValueError, match="turn"):
        bench.tuning_plan([3], [0.3, 0.6, 0.9], True, 0.9)
    with pytest.raises(ValueError, match="turn"):
        bench.tuning_plan([3], [0.3, 0.6, 0.9], False, 1.0)


@pytest.mark.parametrize("vdd, turn", [(1.14, 0.955), (1.2, 1.0), (1.26, 1.045)])
def test_turn_point(vdd, turn):
    assert bench.turn_point(vdd) == pytest.approx(turn)


def test_without_point():
    volts = np.array([0.3, 0.6, 0.9, 1.0])
    kept = bench.without_point({8: (volts, volts * 1e10)}, 1.0)
    assert kept[8][0] == pytest.approx([0.3, 0.6, 0.9])
    assert kept[8][1] == pytest.approx([3e9, 6e9, 9e9])
    with pytest.raises(ValueError, match="no single reading"):
        bench.without_point({8: (volts, volts)}, 1.1)


def test_pulsed_current_outside_the_pulsed_points_follows_the_dc_current():
    from model import params
    values = params.synthetic()
    pulses = {code: (rows[0], rows[1]) for code, rows in values.pulse.items()}
    # inside 0.3 to 0.9 V the pulsed table, 160 uA at code 16
    assert bench.pulsed_current(values, pulses, 16, 0.6) == pytest.approx(160e-6)
    # the synthetic DC currents fall within 0.2 V of either rail: at 0.15 V DN has 0.75 of itself, UP all
    assert bench.pulsed_current(values, pulses, 16, 0.15) == pytest.approx(160e-6 * (1 + 0.75) / 2)
    assert bench.pulsed_current(values, pulses, 16, 1.1) == pytest.approx(160e-6 * (0.5 + 1) / 2)


def test_added_pulse_codes_carry_their_outer_lines(tmp_path, monkeypatch):
    params = bench.params_module()
    values = params.synthetic()
    for code, (vctrl, icp, _) in values.pulse.items():
        values.pulse_outer[code] = (vctrl, 0.6 * icp, np.full(vctrl.size, 2e-15),
                                    0.7 * icp, np.full(vctrl.size, -3e-15))
    path = tmp_path / "model.params"
    params.write(values, path)

    def measured(base, name, points, vdd):
        return {(code, vset): {"icp": 11e-6 * code, "offset": 1e-12, "up": (7e-6 * code, 1e-15),
                               "dn": (8e-6 * code, -1e-15)} for code, vset in points}

    monkeypatch.setattr(bench, "run_pulses", measured)
    bench.add_pulse_codes(tmp_path, path, [10], 1.2)
    read = params.read(path)
    assert np.allclose(read.pulse[10][0], bench.PULSE_POINTS)
    assert np.allclose(read.pulse[10][1], 110e-6)
    assert np.allclose(read.pulse_outer[10][1], 70e-6)
    assert np.allclose(read.pulse_outer[10][4], -1e-15)
    assert np.allclose(read.pulse_outer[12][1], 0.6 * 120e-6)
