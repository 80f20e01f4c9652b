import concurrent.futures
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
F312, F322 = 312.5e6, 322.265625e6
VDD = 1.2
SLOPE = 300e6


@pytest.fixture(scope="module")
def bench(jitter_bench):
    return jitter_bench


class Pool:
    def submit(self, function, *args):
        future = concurrent.futures.Future()
        future.set_result(function(*args))
        return future


def tuning(bench, monkeypatch, mid_of_band):
    """Straight tuning curves through each band's mid-tap frequency at 0.6 V; returns the bands swept."""
    swept = []

    def sweep(base, name, band, vdd):
        swept.append(band)
        volts = np.array(bench.tuning_points(vdd))
        return volts, mid_of_band(band) + SLOPE * (volts - 0.5 * vdd)

    monkeypatch.setattr(bench, "sweep_band", sweep)
    return swept


# preset table

def test_preset_band_at_each_reference(bench, monkeypatch):
    monkeypatch.setattr(bench, "PRESET_BANDS", {"tt": {"f312": 8, "f322": 5}})
    assert bench.preset_band("tt", F312) == 8
    assert bench.preset_band("tt", F322) == 5


def test_every_corner_has_both_references(bench):
    for corner in ("tt", "slow", "fast"):
        for fref in bench.REFERENCES:
            assert 0 <= bench.preset_band(corner, fref) < bench.BANDS


def test_missing_corner_fails(bench):
    with pytest.raises(RuntimeError, match="nocorner"):
        bench.preset_band("nocorner", F312)


def test_missing_reference_fails(bench):
    with pytest.raises(RuntimeError, match="300 MHz"):
        bench.preset_band("tt", 300e6)


@pytest.mark.parametrize("band", [None, 16, -1, "8", 8.0, True])
def test_garbled_band_fails(bench, monkeypatch, band):
    monkeypatch.setattr(bench, "PRESET_BANDS", {"tt": {"f312": band, "f322": 5}})
    with pytest.raises(RuntimeError, match="reads"):
        bench.preset_band("tt", F312)


# neighbour step

def test_target_inside_the_window_keeps_the_band(bench):
    assert bench.next_band(8, 9.9e9, 10.1e9, 10.0e9, 10e6) is None


def test_target_above_the_window_steps_down_a_band(bench):
    assert bench.next_band(8, 9.8e9, 9.995e9, 10.0e9, 10e6) == 7


def test_target_below_the_window_steps_up_a_band(bench):
    assert bench.next_band(8, 9.995e9, 10.2e9, 10.0e9, 10e6) == 9


@pytest.mark.parametrize("band, low, high", [(0, 9.8e9, 9.9e9), (15, 10.1e9, 10.2e9)])
def test_no_band_past_the_ends(bench, band, low, high):
    with pytest.raises(RuntimeError, match="does not exist"):
        bench.next_band(band, low, high, 10.0e9, 10e6)


def test_lock_point_in_the_preset_band(bench, monkeypatch, tmp_path, capsys):
    swept = tuning(bench, monkeypatch, lambda band: 10.8e9 - 0.1e9 * band)
    point = bench.lock_point(tmp_path, F312, 8, VDD, Pool())
    assert swept == [8] and point["band"] == 8 and point["tried"] == [8]
    assert point["vlock"] == pytest.approx(0.6)
    assert point["kvco"] == pytest.approx(SLOPE)
    assert "steps" not in capsys.readouterr().out


@pytest.mark.parametrize("preset, direction", [(7, "down"), (9, "up")])
def test_lock_point_steps_towards_the_target(bench, monkeypatch, tmp_path, capsys, preset, direction):
    swept = tuning(bench, monkeypatch, lambda band: 10.8e9 - 0.1e9 * band)
    point = bench.lock_point(tmp_path, F312, preset, VDD, Pool())
    assert swept == [preset, 8] and point["band"] == 8 and point["tried"] == [preset, 8]
    assert point["vlock"] == pytest.approx(0.6)
    assert f"of band {preset}" in capsys.readouterr().out


def test_lock_point_between_two_bands_fails(bench, monkeypatch, tmp_path):
    tuning(bench, monkeypatch, lambda band: 10.8e9 - 0.3e9 * band)
    with pytest.raises(RuntimeError, match="bands 2 and 3"):
        bench.lock_point(tmp_path, F312, 3, VDD, Pool())


def test_bench_stops_at_a_corner_without_a_band(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "nocorner",
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "jitter.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "no preset band at corner nocorner" in done.stderr
    assert not any(tmp_path.iterdir())
