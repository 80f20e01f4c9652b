import pytest

from tools import window

from test_window import bisect

TOP = 250e-12
RESOLUTION = 2.5e-12


def detector(up_threshold, dn_threshold, shift=0.4e-12):
    """Flags a lone UP above up_threshold and a lone DN above dn_threshold, seen through an
    offset error of shift. Keeps every commanded offset."""
    commanded = []

    def run(offset):
        commanded.append(offset)
        measured = offset + shift
        if measured >= 0:
            return measured, measured >= up_threshold
        return measured, -measured >= dn_threshold
    return run, commanded


def test_grid_of_the_bisection():
    assert window.grid_steps(250e-12, 2.5e-12) == 128
    assert window.grid_steps(250e-12, 250e-12 / 128) == 128
    assert window.grid_steps(10e-12, 5e-12) == 2
    with pytest.raises(ValueError):
        window.grid_steps(250e-12, 0.0)


@pytest.mark.parametrize("up, dn", [(93.7e-12, 61.3e-12), (61.3e-12, 93.7e-12)])
@pytest.mark.parametrize("guess", [0.0, 40e-12, 62e-12, 93e-12, 94e-12, 140e-12, 250e-12, 400e-12])
def test_same_answer_as_bisection(up, dn, guess):
    for sign in (1, -1):
        run, _ = detector(up, dn)
        expected = window.threshold(bisect(run, 0.0, sign * TOP, RESOLUTION), sign)
        run, _ = detector(up, dn)
        found = window.threshold(window.search(run, sign, TOP, RESOLUTION, guess), sign)
        assert found == pytest.approx(expected, abs=1e-18)
        threshold = up if sign == 1 else dn
        size, below = found
        assert threshold <= size <= threshold + TOP / 128
        assert size - below == pytest.approx(TOP / 128)


def test_runs_the_bisection_offsets():
    run, bisected = detector(93.7e-12, 61.3e-12)
    bisect(run, 0.0, TOP, RESOLUTION)
    run, searched = detector(93.7e-12, 61.3e-12)
    window.search(run, 1, TOP, RESOLUTION, 90e-12)
    size = TOP / 128
    assert all(abs(offset / size - round(offset / size)) < 1e-9 for offset in searched)
    # the bracket it ends on was run by the bisection too
    quiet = max(offset for offset in searched if offset + 0.4e-12 < 93.7e-12)
    hit = min(offset for offset in searched if offset + 0.4e-12 >= 93.7e-12)
    assert any(abs(quiet - offset) < 1e-18 for offset in bisected)
    assert any(abs(hit - offset) < 1e-18 for offset in bisected)


def test_close_guess_saves_runs():
    run, commanded = detector(93.7e-12, 61.3e-12)
    tries = window.search(run, 1, TOP, RESOLUTION, 94e-12)
    assert len(tries) == 3
    # 4 grid steps away: zero, the guess, three steps out and two back
    run, commanded = detector(93.7e-12, 61.3e-12)
    tries = window.search(run, -1, TOP, RESOLUTION, 54e-12)
    assert len(tries) == 7
    assert all(offset <= 0 for offset in commanded)


def test_flag_at_zero_gives_zero():
    run, commanded = detector(-1.0, 80e-12, shift=0.0)
    tries = window.search(run, 1, TOP, RESOLUTION, 90e-12)
    assert tries == [(0.0, True)]
    assert window.threshold(tries, 1)[0] == 0.0


def test_faults():
    with pytest.raises(ValueError, match="top of the search"):
        window.search(detector(300e-12, 300e-12)[0], 1, TOP, RESOLUTION, 90e-12)
    with pytest.raises(ValueError, match="top of the search"):
        window.search(detector(300e-12, 300e-12)[0], -1, TOP, RESOLUTION, 400e-12)
    with pytest.raises(ValueError):
        window.search(detector(90e-12, 90e-12)[0], 0, TOP, RESOLUTION, 90e-12)
    with pytest.raises(ValueError):
        window.search(detector(90e-12, 90e-12)[0], 1, TOP, 0.0, 90e-12)
