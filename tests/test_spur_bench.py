import pathlib
import sys

import pytest

# The bench puts benches/ first on the path, where its own names would hide the packages.
saved_path = list(sys.path)
from benches import spur as bench  # noqa: E402

sys.path[:] = saved_path

LEAD = 159e-12
FOLDER = pathlib.Path("unused")


def linear_deck(lock_offset, slope, runs):
    """A lock deck whose net charge per cycle is slope times the fb offset's distance from
    lock_offset. fb sits 0.45 ps late against the clock start that LEAD predicts."""
    def run(folder, code, vset, tclk, cycles):
        offset = tclk - (bench.T_REF - LEAD) + 0.45e-12
        runs.append((cycles, offset))
        return {"offset": offset, "charge": slope * (offset - lock_offset), "data": None}
    return run


@pytest.mark.parametrize("lock_offset, slope, count", [
    (0.72e-12, 280e-6, 2),
    (-0.89e-12, 290e-6, 2),
    (-11.94e-12, 400e-6, 3),
    (7.54e-12, 356e-6, 3),
])
def test_lock_search_ends_on_a_long_run(monkeypatch, lock_offset, slope, count):
    runs = []
    monkeypatch.setattr(bench, "lock_run", linear_deck(lock_offset, slope, runs))
    monkeypatch.setattr(bench, "ripple", lambda result, code, vset, slope, runs: (result, slope, runs))
    result, found, taken = bench.lock_point(FOLDER, 31, 0.6, LEAD)
    assert taken == count == len(runs)
    assert [cycles for cycles, _ in runs] == [bench.SHORT_CYCLES] * (count - 1) + [
        bench.SETTLE_CYCLES + bench.WINDOW_CYCLES]
    assert abs(result["offset"] - lock_offset) <= bench.OFFSET_TOLERANCE
    if count > 2:
        assert found == pytest.approx(slope)


def test_lock_search_that_never_balances_fails(monkeypatch):
    runs = []
    monkeypatch.setattr(bench, "lock_run", linear_deck(0.0, -300e-6, runs))
    with pytest.raises(RuntimeError):
        bench.lock_point(FOLDER, 20, 0.6, LEAD)


def test_mid_pass_settles_after_each_switch():
    windows, _ = bench.tuning_schedule(bench.mid_plan([4, 5, 6], 0.6))
    begins = [begin for _, _, begin, _ in windows]
    assert begins[0] == pytest.approx(6.5e-9)
    assert begins[1] - begins[0] == pytest.approx(bench.WINDOW + bench.MID_SWITCH + bench.MID_SETTLE)
    assert begins[2] - begins[1] == pytest.approx(3.55e-9)
    assert [band for band, _, _, _ in windows] == [4, 5, 6]

