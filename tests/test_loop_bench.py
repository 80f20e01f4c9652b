import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["loop_bench"] = module
    spec.loader.exec_module(module)
    return module


def fake_sweep(loop, monkeypatch, locks):
    """Sweeps whose lock point in each band is locks[band], 330 MHz/V; records the bands swept.
    The presets are pinned (tt 9, slow 4), so the cases do not follow the design's table."""
    seen = []
    monkeypatch.setitem(loop.BANDS, "tt", {loop.FREF: 9})
    monkeypatch.setitem(loop.BANDS, "slow", {loop.FREF: 4})

    def sweep(base, band):
        seen.append(band)
        volts = np.round(np.linspace(0.3, 0.9, 9), 4)
        return volts, loop.NDIV * loop.FREF + 330e6 * (volts - locks[band])

    monkeypatch.setattr(loop, "sweep", sweep)
    return seen


def test_table_has_every_corner(loop):
    for corner in ("tt", "slow", "fast"):
        assert 0 <= loop.twinrun.preset_band(loop.BANDS, corner, loop.FREF) <= 15


def test_preset_band_inside(loop, monkeypatch, tmp_path):
    seen = fake_sweep(loop, monkeypatch, {9: 0.8625})
    swept = loop.lock_band(tmp_path, "tt", 1.2)
    assert seen == [9]
    assert swept[-1][0] == 9
    assert swept[-1][3] == pytest.approx(0.8625, abs=1e-6)


def test_neighbour_faster_when_the_lock_point_is_high(loop, monkeypatch, tmp_path):
    # band 9 above the window: band 8, the faster one, locks lower
    seen = fake_sweep(loop, monkeypatch, {9: 0.895, 8: 0.545})
    swept = loop.lock_band(tmp_path, "tt", 1.2)
    assert seen == [9, 8]
    assert swept[-1][3] == pytest.approx(0.545, abs=1e-6)


def test_neighbour_slower_when_the_lock_point_is_low(loop, monkeypatch, tmp_path):
    seen = fake_sweep(loop, monkeypatch, {4: 0.31, 5: 0.64})
    swept = loop.lock_band(tmp_path, "slow", 1.14)
    assert seen == [4, 5]
    assert swept[-1][0] == 5


def test_neighbour_across_the_preset(loop, monkeypatch, tmp_path):
    # 20 mV above the 0.6 V preset goes to the faster band, 20 mV below to the slower one
    seen = fake_sweep(loop, monkeypatch, {9: 0.62, 8: 0.34})
    loop.lock_band(tmp_path, "tt", 1.2)
    assert seen == [9, 8]
    seen = fake_sweep(loop, monkeypatch, {9: 0.58, 10: 0.86})
    loop.lock_band(tmp_path, "tt", 1.2)
    assert seen == [9, 10]


def test_neighbour_that_misses_fails(loop, monkeypatch, tmp_path):
    fake_sweep(loop, monkeypatch, {9: 0.62, 8: 0.30})
    with pytest.raises(RuntimeError, match="both miss"):
        loop.lock_band(tmp_path, "tt", 1.2)


def test_no_neighbour_beyond_the_last_band(loop, monkeypatch, tmp_path):
    seen = fake_sweep(loop, monkeypatch, {15: 0.30})
    monkeypatch.setitem(loop.BANDS, "tt", {loop.FREF: 15})
    with pytest.raises(RuntimeError, match="no neighbour"):
        loop.lock_band(tmp_path, "tt", 1.2)
    assert seen == [15]


def test_missing_corner_fails_before_any_run(loop, monkeypatch, tmp_path):
    seen = fake_sweep(loop, monkeypatch, {})
    with pytest.raises(ValueError, match="nokit"):
        loop.lock_band(tmp_path, "nokit", 1.2)
    assert seen == []


def fake_free_runs(loop, monkeypatch, lock_v, gain=320e6):
    """Free runs on a straight tuning line through the target at lock_v; records each round."""
    rounds = []

    def free_round(base, band, volts, first):
        rounds.append(list(volts))
        return [{"vctrl": v, "frequency": loop.NDIV * loop.FREF + gain * (v - lock_v)}
                for v in volts]

    monkeypatch.setattr(loop, "free_round", free_round)
    return rounds


def test_refine_bracket_then_one_run(loop, monkeypatch, tmp_path):
    rounds = fake_free_runs(loop, monkeypatch, 0.8574)
    best, runs, count = loop.refine(tmp_path, 9, 0.8625)
    assert rounds[0] == pytest.approx([0.8525, 0.8625])
    assert rounds[1] == pytest.approx([0.8574], abs=1e-9)
    assert (len(runs), count) == (3, 2)
    assert best["vctrl"] == pytest.approx(0.8574, abs=1e-9)


@pytest.mark.parametrize("lock_v", [0.8405, 0.8700])
def test_refine_target_outside_the_bracket(loop, monkeypatch, tmp_path, lock_v):
    # 22 mV below and 7.5 mV above the sweep's lock point, reached along the chord
    fake_free_runs(loop, monkeypatch, lock_v)
    best, runs, count = loop.refine(tmp_path, 9, 0.8625)
    assert best["vctrl"] == pytest.approx(lock_v, abs=1e-9)
    assert count == 2


def test_refine_falling_bracket_fails(loop, monkeypatch, tmp_path):
    fake_free_runs(loop, monkeypatch, 0.8574, gain=-320e6)
    with pytest.raises(RuntimeError, match="do not rise"):
        loop.refine(tmp_path, 9, 0.8625)
