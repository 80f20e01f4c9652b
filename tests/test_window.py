import random

import numpy as np
import pytest

from tools import window

VDD = 1.2
EDGE = 20e-12


def digital(toggles, t_end, start=0.0, high=VDD):
    """Level that starts at start and flips at every time in toggles, with EDGE ramps."""
    times, values = [0.0], [start]
    level = start
    for toggle in toggles:
        times += [toggle - EDGE / 2, toggle + EDGE / 2]
        values += [level, high - level]
        level = high - level
    times.append(t_end)
    values.append(level)
    return np.array(times), np.array(values)


def on_grid(grid, wave):
    return np.interp(grid, *wave)


# flag state

def test_flag_set_and_quiet():
    time, flag = digital([3e-9], 10e-9)
    assert window.flagged(time, flag, VDD, 1e-9) is True
    quiet = np.zeros_like(time)
    assert window.flagged(time, quiet, VDD, 1e-9) is False


def test_flag_high_at_start_fails():
    time, flag = digital([0.5e-9], 10e-9)
    with pytest.raises(ValueError, match="not low"):
        window.flagged(time, flag, VDD, 1e-9)


def test_flag_between_rails_fails():
    time = np.linspace(0, 10e-9, 11)
    flag = np.where(time > 5e-9, 0.6, 0.0)
    with pytest.raises(ValueError, match="between the rails"):
        window.flagged(time, flag, VDD, 1e-9)


def test_garbled_flag_fails():
    time, flag = digital([3e-9], 10e-9)
    flag[2] = np.nan
    with pytest.raises(ValueError):
        window.flagged(time, flag, VDD, 1e-9)
    with pytest.raises(ValueError):
        window.flagged(time, flag[:-1], VDD, 1e-9)
    with pytest.raises(ValueError):
        window.flagged(time[::-1], flag, VDD, 1e-9)


# offsets

def test_mean_offset():
    assert window.mean_offset([100e-12, 101e-12, 99.5e-12], 1.5e-12) == pytest.approx(100.1667e-12, rel=1e-4)
    with pytest.raises(ValueError, match="wander"):
        window.mean_offset([100e-12, 103e-12], 1.5e-12)
    with pytest.raises(ValueError):
        window.mean_offset([], 1.5e-12)


# threshold

def fake_run(up_threshold, dn_threshold, shift=0.4e-12):
    """A detector whose lone UP flags above up_threshold and lone DN above dn_threshold, seen
    through an offset error of shift."""
    def run(offset):
        measured = offset + shift
        if measured >= 0:
            return measured, measured >= up_threshold
        return measured, -measured >= dn_threshold
    return run


@pytest.mark.parametrize("up, dn", [(93.7e-12, 61.3e-12), (61.3e-12, 93.7e-12)])
def test_bisect_finds_each_side(up, dn):
    run = fake_run(up, dn)
    tries = window.bisect(run, 0.0, 250e-12, 2.5e-12)
    size, below = window.threshold(tries, 1)
    assert up <= size <= up + 2.5e-12
    assert size - below <= 2.5e-12
    tries = window.bisect(run, 0.0, -250e-12, 2.5e-12)
    size, below = window.threshold(tries, -1)
    assert dn <= size <= dn + 2.5e-12
    assert size - below <= 2.5e-12


def test_threshold_known_answer_in_any_order():
    tries = [(0.2e-12, False), (250e-12, True), (125e-12, True), (62e-12, False), (93e-12, True),
             (78e-12, False), (-250e-12, True), (-125e-12, False), (-190e-12, True)]
    for seed in range(3):
        shuffled = list(tries)
        random.Random(seed).shuffle(shuffled)
        assert window.threshold(shuffled, 1) == (pytest.approx(93e-12), pytest.approx(78e-12))
        assert window.threshold(shuffled, -1) == (pytest.approx(190e-12), pytest.approx(125e-12))


def test_flag_at_zero_gives_zero():
    run = fake_run(-1.0, 80e-12, shift=0.0)
    tries = window.bisect(run, 0.0, 250e-12, 2.5e-12)
    assert len(tries) == 2
    assert window.threshold(tries, 1)[0] == 0.0


def test_threshold_faults():
    with pytest.raises(ValueError, match="no try flags"):
        window.threshold([(0.0, False), (250e-12, False)], 1)
    with pytest.raises(ValueError, match="stays quiet above"):
        window.threshold([(0.0, False), (100e-12, True), (150e-12, False)], 1)
    with pytest.raises(ValueError, match="top of the search"):
        window.bisect(fake_run(300e-12, 300e-12), 0.0, 250e-12, 2.5e-12)
    with pytest.raises(ValueError):
        window.threshold([(10e-12, True)], 0)


# pulse widths

def test_last_pulses_both_signs():
    end = 4e-9
    up = digital([2.0e-9, 2.25e-9], end)
    dn = digital([2.1e-9, 2.25e-9], end)
    grid = np.unique(np.concatenate([up[0], dn[0]]))
    widths = window.last_pulses(grid, on_grid(grid, up), on_grid(grid, dn), VDD, 1e-9)
    assert widths == pytest.approx((250e-12, 150e-12, 150e-12), abs=0.1e-12)
    widths = window.last_pulses(grid, on_grid(grid, dn), on_grid(grid, up), VDD, 1e-9)
    assert widths == pytest.approx((150e-12, 250e-12, 150e-12), abs=0.1e-12)


def test_last_pulses_needs_a_complete_pulse():
    end = 4e-9
    up = digital([2.0e-9], end)
    dn = digital([2.1e-9, 2.25e-9], end)
    grid = np.unique(np.concatenate([up[0], dn[0]]))
    with pytest.raises(ValueError, match="no complete UP"):
        window.last_pulses(grid, on_grid(grid, up), on_grid(grid, dn), VDD, 1e-9)


# sampled flag

CLOCK_PERIOD = 12.8e-9
END = 110e-9
T_ZERO = 27e-9
T_STOP = 90e-9


def sequence(flag, sample, clear):
    clock_edges = []
    for k in range(9):
        rise = 5e-9 + k * CLOCK_PERIOD
        clock_edges += [rise, rise + 0.5 * CLOCK_PERIOD]
    waves = [digital(clock_edges, END), digital(flag, END), digital(sample, END), digital(clear, END)]
    grid = np.unique(np.concatenate([wave[0] for wave in waves] + [np.linspace(0, END, 2001)]))
    clock, flag, sample, clear = (on_grid(grid, wave) for wave in waves)
    return window.sampled_sequence(grid, flag, sample, clear, clock, VDD, T_ZERO, T_STOP)


GOOD = {
    "flag": [2.3e-9, 18.2e-9, 91.0e-9],
    "sample": [5.1e-9, 30.7e-9, 94.7e-9],
    "clear": [17.9e-9, 43.5e-9],
}


def test_sampled_sequence_known_answer():
    result = sequence(**GOOD)
    assert result["caught"] == 1
    assert result["stopped"] == 1
    assert result["sets"] == 2
    assert result["clear_s"] == pytest.approx(0.3e-9, abs=1e-12)
    assert result["stopped_s"] == pytest.approx(1.0e-9, abs=1e-12)


def test_sample_off_the_clock_edge_is_not_caught():
    result = sequence(GOOD["flag"], [12.0e-9, 30.7e-9, 94.7e-9], GOOD["clear"])
    assert result["caught"] == 0


def test_flag_that_never_clears_is_not_caught():
    result = sequence([2.3e-9], [5.1e-9], [17.9e-9])
    assert result["caught"] == 0
    assert result["stopped"] == 0


def test_flag_set_again_before_stop_is_not_caught():
    flag = [2.3e-9, 18.2e-9, 80.0e-9]
    sample = [5.1e-9, 30.7e-9, 81.9e-9]
    result = sequence(flag, sample, GOOD["clear"])
    assert result["caught"] == 0


def test_stopped_feedback_not_sampled():
    result = sequence([2.3e-9, 18.2e-9, 91.0e-9], [5.1e-9, 30.7e-9], GOOD["clear"])
    assert result["caught"] == 1
    assert result["stopped"] == 0


def test_sampled_sequence_bad_times():
    time, wave = digital([2e-9], END)
    with pytest.raises(ValueError):
        window.sampled_sequence(time, wave, wave, wave, wave, VDD, T_STOP, T_ZERO)
