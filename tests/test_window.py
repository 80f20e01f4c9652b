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


def bisect(run, low, high, resolution):
    """Reference bisection on a commanded offset, the search the window bench made before
    window.search: run(offset) gives (measured offset, flagged). low must
    stay quiet and high must flag. Returns every try in order."""
    if not resolution > 0 or not abs(high) > abs(low):
        raise ValueError("needs a positive resolution and |high| above |low|")
    tries = [run(low), run(high)]
    if tries[0][1]:
        return tries
    if not tries[1][1]:
        raise ValueError(f"no flag at the top of the search, {tries[1][0] * 1e12:.1f} ps")
    quiet, hit = low, high
    while abs(hit - quiet) > resolution:
        middle = 0.5 * (quiet + hit)
        result = run(middle)
        tries.append(result)
        if result[1]:
            hit = middle
        else:
            quiet = middle
    return tries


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
    tries = bisect(run, 0.0, 250e-12, 2.5e-12)
    size, below = window.threshold(tries, 1)
    assert up <= size <= up + 2.5e-12
    assert size - below <= 2.5e-12
    tries = bisect(run, 0.0, -250e-12, 2.5e-12)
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
    tries = bisect(run, 0.0, 250e-12, 2.5e-12)
    assert len(tries) == 2
    assert window.threshold(tries, 1)[0] == 0.0


def test_threshold_faults():
    with pytest.raises(ValueError, match="no try flags"):
        window.threshold([(0.0, False), (250e-12, False)], 1)
    with pytest.raises(ValueError, match="stays quiet above"):
        window.threshold([(0.0, False), (100e-12, True), (150e-12, False)], 1)
    with pytest.raises(ValueError, match="top of the search"):
        bisect(fake_run(300e-12, 300e-12), 0.0, 250e-12, 2.5e-12)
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


# cycles with the clear pulsed between them

RUN_PERIOD = 3.2e-9
RUN_FIRST = 2.0e-9


def pulsed_run(offsets, up_window, dn_window, clear=True, flag_fall=1.7e-9, flag_level=VDD):
    """ref, fb, flag and clear of a run with one fb offset a cycle: the flag rises 0.5 ns after
    a cycle whose lone pulse is longer than its side's window, and falls after the clear."""
    ref_toggles, fb_toggles, flag_toggles, clear_toggles = [], [], [], []
    for cycle, offset in enumerate(offsets):
        edge = RUN_FIRST + cycle * RUN_PERIOD
        ref_toggles += [edge, edge + 0.5 * RUN_PERIOD]
        fb_toggles += [edge + offset, edge + offset + 0.5 * RUN_PERIOD]
        if clear:
            clear_toggles += [edge + 1.5e-9, edge + 2.5e-9]
        if (offset > up_window) or (-offset > dn_window):
            flag_toggles += [edge + 0.5e-9, edge + flag_fall]
    end = RUN_FIRST + len(offsets) * RUN_PERIOD - 0.2e-9
    waves = [digital(ref_toggles, end), digital(fb_toggles, end),
             digital(flag_toggles, end, high=flag_level), digital(clear_toggles, end)]
    grid = np.unique(np.concatenate([wave[0] for wave in waves] + [np.linspace(0, end, 4001)]))
    ref, fb, flag, clear = (on_grid(grid, wave) for wave in waves)
    return grid, ref, fb, flag, clear


@pytest.mark.parametrize("up, dn", [(60e-12, 90e-12), (90e-12, 60e-12)])
def test_cycle_flags_known_answer_both_sides(up, dn):
    offsets = [0.0, 75e-12, -75e-12, 120e-12, -120e-12, 40e-12]
    cycles = window.cycle_flags(*pulsed_run(offsets, up, dn), VDD, 1.2e-9)
    assert [offset for offset, _ in cycles] == pytest.approx(offsets, abs=0.1e-12)
    assert [hit for _, hit in cycles] == [False, up < 75e-12, dn < 75e-12, True, True, False]


def test_cycle_flags_needs_the_clear():
    run = pulsed_run([0.0, 100e-12, 0.0], 60e-12, 60e-12, flag_fall=4.0e-9)
    with pytest.raises(ValueError, match="not low"):
        window.cycle_flags(*run, VDD, 1.2e-9)


def test_cycle_flags_read_during_clear_fails():
    with pytest.raises(ValueError, match="clear is high"):
        window.cycle_flags(*pulsed_run([0.0, 100e-12], 60e-12, 60e-12), VDD, 1.6e-9)


def test_cycle_flags_garbled_inputs_fail():
    run = pulsed_run([0.0, 100e-12, 0.0], 60e-12, 60e-12, flag_level=0.6)
    with pytest.raises(ValueError, match="between|reads"):
        window.cycle_flags(*run, VDD, 1.2e-9)
    time, ref, fb, flag, clear = pulsed_run([0.0, 100e-12], 60e-12, 60e-12)
    with pytest.raises(ValueError, match="no fb edge"):
        window.cycle_flags(time, ref, np.zeros_like(fb), flag, clear, VDD, 1.2e-9)
    with pytest.raises(ValueError):
        window.cycle_flags(time, ref, fb[:-1], flag, clear, VDD, 1.2e-9)
    with pytest.raises(ValueError):
        window.cycle_flags(time, ref, fb, flag, clear, VDD, 0.3e-9)


def test_fitted_window_is_midway():
    cycles = [(0.0, False), (100e-12, True), (50e-12, False), (75e-12, True), (62.5e-12, False),
              (68.75e-12, True), (65.6e-12, False), (-100e-12, False), (-150e-12, True),
              (-125e-12, False), (-137.5e-12, False), (-143.75e-12, True)]
    assert window.fitted_window(cycles, 1, 4e-12) == pytest.approx(67.175e-12)
    assert window.fitted_window(cycles, -1, 7e-12) == pytest.approx(140.625e-12)
    with pytest.raises(ValueError, match="bracketed"):
        window.fitted_window(cycles, -1, 4e-12)
    with pytest.raises(ValueError, match="no quiet"):
        window.fitted_window([(0.0, True), (50e-12, True)], 1, 4e-12)


@pytest.mark.parametrize("up, dn", [(66.7e-12, 141.2e-12), (141.2e-12, 66.7e-12)])
def test_bisect_both_finds_each_side(up, dn):
    def run(offsets):
        return [(offset + 0.3e-12, offset + 0.3e-12 > up if offset > 0 else -offset - 0.3e-12 > dn)
                for offset in offsets]
    tries = window.bisect_both(run, 200e-12, 3.2e-12)
    assert tries[0] == (pytest.approx(0.3e-12), False)
    assert len(tries) == 13
    assert window.fitted_window(tries, 1, 4.2e-12) == pytest.approx(up, abs=1.6e-12)
    assert window.fitted_window(tries, -1, 4.2e-12) == pytest.approx(dn, abs=1.6e-12)


def test_bisect_both_faults():
    with pytest.raises(ValueError, match="results for"):
        window.bisect_both(lambda offsets: [(0.0, False)], 200e-12, 3.2e-12)
    with pytest.raises(ValueError):
        window.bisect_both(lambda offsets: [], 2e-12, 3.2e-12)
