import math
import pathlib

import numpy as np
import pytest

from tools import measure

CASES = pathlib.Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


def clock(period, duty, t_stop, edge_time=20e-12, delay=0.0, high=1.2):
    """Trapezoidal clock sampled at every corner of its waveform."""
    points = []
    start = delay
    for _ in range(int(math.ceil((t_stop - delay) / period)) + 1):
        points += [
            (start, 0.0),
            (start + edge_time, high),
            (start + duty * period, high),
            (start + duty * period + edge_time, 0.0),
        ]
        start += period
    t, v = np.array(points).T
    keep = t <= t_stop
    return t[keep], v[keep]


# wrdata reader

def test_read_ngspice_file():
    data = measure.read_wrdata(CASES / "wrdata_pulse.dat", ["a", "b"])
    assert set(data) == {"time", "a", "b"}
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(0.8e-9)
    assert data["a"].max() == pytest.approx(1.2)
    rise = measure.crossings(data["time"], data["a"], 0.6, "rise")
    fall = measure.crossings(data["time"], data["a"], 0.6, "fall")
    assert rise == pytest.approx([10e-12, 410e-12], abs=0.1e-12)
    assert fall == pytest.approx([110e-12, 510e-12], abs=0.1e-12)


def test_read_keeps_columns_apart(tmp_path):
    path = write(tmp_path / "x.dat", " time ref fb\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    data = measure.read_wrdata(path, ["fb", "ref"])
    assert list(data["ref"]) == [1, 3, 5]
    assert list(data["fb"]) == [2, 4, 6]
    assert list(data["time"]) == [0, 1e-9, 2e-9]


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.dat", ["a"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time a\n",
        " time a\n 0 1\n",
        " time a\n 0 1\n 1e-9 x\n 2e-9 1\n",
        " time a\n 0 1\n 1e-9\n 2e-9 1\n",
        " time a\n 0 1\n 1e-9 1 2\n 2e-9 1\n",
        " time a\n 0 1\n 1e-9 nan\n 2e-9 1\n",
        " time a\n 0 1\n 2e-9 1\n 1e-9 1\n",
        " a time\n 0 1\n 1e-9 1\n 2e-9 1\n",
        " time b\n 0 1\n 1e-9 1\n 2e-9 1\n",
    ],
    ids=["empty", "header-only", "one-row", "garbled", "short-row", "long-row",
         "nan", "unsorted", "no-time", "no-column"],
)
def test_read_bad_file(tmp_path, text):
    path = write(tmp_path / "bad.dat", text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a"])


# crossings

def test_crossings_rise_and_fall_differ():
    t, v = clock(1e-9, 0.25, 3e-9)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert rise == pytest.approx([10e-12, 1.01e-9, 2.01e-9], abs=1e-15)
    assert fall == pytest.approx([260e-12, 1.26e-9, 2.26e-9], abs=1e-15)


def test_crossings_interpolate_level():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75e-9])
    assert measure.crossings(t, v, 2.0, "rise").size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_bad_edge(edge):
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, edge)


@pytest.mark.parametrize(
    "t, v",
    [
        ([], []),
        ([0.0], [1.0]),
        ([0, 1, 2], [0, 1]),
        ([0, 2, 1], [0, 1, 0]),
        ([0, np.nan, 2], [0, 1, 0]),
        ([0, 1, 2], [0, np.inf, 0]),
    ],
    ids=["empty", "one-point", "ragged", "unsorted", "nan-time", "inf-value"],
)
def test_crossings_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rise")


# frequency

def test_frequency_known_clock():
    t, v = clock(3.2e-9, 0.5, 100e-9)
    assert measure.frequency(t, v, 0.6, 0, 100e-9) == pytest.approx(312.5e6, rel=1e-9)
    t, v = clock(1.6e-9, 0.3, 100e-9)
    assert measure.frequency(t, v, 0.6, 10e-9, 90e-9) == pytest.approx(625e6, rel=1e-9)


def test_frequency_window_picks_segment():
    t1, v1 = clock(2e-9, 0.5, 50e-9 - 1e-12)
    t2, v2 = clock(1e-9, 0.5, 100e-9, delay=50e-9)
    t, v = np.concatenate((t1, t2)), np.concatenate((v1, v2))
    assert measure.frequency(t, v, 0.6, 0, 49e-9) == pytest.approx(500e6, rel=1e-9)
    assert measure.frequency(t, v, 0.6, 51e-9, 100e-9) == pytest.approx(1e9, rel=1e-9)


def test_frequency_too_few_edges():
    t, v = clock(10e-9, 0.5, 9e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, 0, 9e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, 5e-9, 1e-9)


# phase errors

def test_phase_errors_sign():
    ref = np.arange(10) * 3.2e-9
    times, late = measure.phase_errors(ref, ref + 50e-12)
    _, early = measure.phase_errors(ref, ref - 50e-12)
    assert list(times) == list(ref)
    assert late == pytest.approx(np.full(10, 50e-12), abs=1e-18)
    assert early == pytest.approx(np.full(10, -50e-12), abs=1e-18)


def test_phase_errors_picks_nearest_and_skips_far():
    ref = np.arange(5) * 3.2e-9
    fb = np.array([0.1e-9, 3.0e-9, 3.3e-9, 12.7e-9])
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx([0.0, 3.2e-9, 12.8e-9])
    assert errors == pytest.approx([0.1e-9, 0.1e-9, -0.1e-9])


def test_phase_errors_bad_input():
    with pytest.raises(ValueError):
        measure.phase_errors([], [1e-9])
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 1e-9], [])
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 2e-9, 1e-9], [1e-9])
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 1e-9], [np.nan])


# lock decision

PERIOD = 3.2e-9


def record(errors):
    errors = np.asarray(errors, dtype=float)
    return np.arange(errors.size) * PERIOD, errors


def test_lock_final_quiet_run():
    times, errors = record([300e-12] * 20 + [10e-12, -10e-12] * 20)
    locked, lock_time = measure.lock_decision(times, errors, 20e-12, 32)
    assert locked
    assert lock_time == pytest.approx(20 * PERIOD)


def test_lock_hold_is_a_count():
    times, errors = record([300e-12] * 20 + [5e-12] * 32)
    assert measure.lock_decision(times, errors, 20e-12, 32) == (True, pytest.approx(20 * PERIOD))
    assert measure.lock_decision(times, errors, 20e-12, 33) == (False, None)


def test_lock_needs_quiet_end():
    times, errors = record([300e-12] * 10 + [5e-12] * 100 + [40e-12] * 3)
    assert measure.lock_decision(times, errors, 20e-12, 32) == (False, None)
    times, errors = record([300e-12] * 10 + [5e-12] * 100 + [-40e-12])
    assert measure.lock_decision(times, errors, 20e-12, 32) == (False, None)


def test_lock_window_is_symmetric():
    times, errors = record([5e-12] * 40 + [-30e-12] + [5e-12] * 40)
    assert measure.lock_decision(times, errors, 20e-12, 32) == (True, pytest.approx(41 * PERIOD))
    times, errors = record([5e-12] * 40 + [30e-12] + [5e-12] * 40)
    assert measure.lock_decision(times, errors, 20e-12, 32) == (True, pytest.approx(41 * PERIOD))


def test_lock_missing_cycle_breaks_run():
    times, errors = record([5e-12] * 80)
    keep = np.ones(80, dtype=bool)
    keep[60] = False
    assert measure.lock_decision(times[keep], errors[keep], 20e-12, 32) == (False, None)
    assert measure.lock_decision(times[keep], errors[keep], 20e-12, 19) == (True, pytest.approx(61 * PERIOD))


@pytest.mark.parametrize(
    "times, errors, window, hold",
    [
        ([], [], 20e-12, 4),
        ([0.0], [0.0], 20e-12, 1),
        ([0.0, 1e-9], [0.0], 20e-12, 1),
        ([1e-9, 0.0], [0.0, 0.0], 20e-12, 1),
        ([0.0, 1e-9], [0.0, np.nan], 20e-12, 1),
        ([0.0, 1e-9], [0.0, 0.0], 0.0, 1),
        ([0.0, 1e-9], [0.0, 0.0], -20e-12, 1),
        ([0.0, 1e-9], [0.0, 0.0], np.inf, 1),
        ([0.0, 1e-9], [0.0, 0.0], 20e-12, 0),
        ([0.0, 1e-9], [0.0, 0.0], 20e-12, 2.5),
    ],
)
def test_lock_bad_input(times, errors, window, hold):
    with pytest.raises(ValueError):
        measure.lock_decision(times, errors, window, hold)
