import math

import numpy as np
import pytest

from tools import slots, twinrun


def linear_table(f_mid_low=9.6e9, step=100e6, gain=330e6):
    table = {}
    vctrl = np.array([0.3, 0.6, 0.9])
    for band in range(16):
        table[band] = (vctrl, f_mid_low + band * step + gain * (vctrl - 0.6))
    return table


def write_table(path, table):
    lines = ["band vctrl_v frequency_hz"]
    for band, (vctrl, frequency) in table.items():
        lines += [f"{band} {v:.2f} {f:.6e}" for v, f in zip(vctrl, frequency)]
    path.write_text("\n".join(lines) + "\n")


def test_fit_recovers_quadratic():
    vctrl = np.array([0.3, 0.6, 0.9])
    a0, a1, a2 = twinrun.fit_band(vctrl, 9.8e9 + 300e6 * vctrl - 100e6 * vctrl ** 2)
    assert a0 == pytest.approx(9.8e9, rel=1e-9)
    assert a1 == pytest.approx(300e6, rel=1e-6)
    assert a2 == pytest.approx(-100e6, rel=1e-6)


def test_lock_point_linear():
    assert twinrun.lock_point((9.8e9, 330e6, 0.0), 10e9) == pytest.approx(0.2 / 0.33, abs=1e-4)
    assert twinrun.lock_point((9.8e9, 330e6, 0.0), 11e9) is None


def test_choose_band_keeps_distance_from_preset():
    table = linear_table(f_mid_low=9.8e9, step=50e6)
    # band 4 locks exactly at 0.6 V, too close to the preset; bands 3 and 5 lock 0.15 V away
    band, vlock = twinrun.choose_band(table, 10e9, 0.6, 0.06)
    assert band in (3, 5)
    assert abs(vlock - 0.6) == pytest.approx(50e6 / 330e6, abs=1e-3)


def test_choose_band_prefers_nearest_in_both_orders():
    table = linear_table(f_mid_low=9.62e9)
    # band 4 locks at 0.6 - 20/330 = 0.539 V (61 mV away), band 3 at 0.842 V
    band, vlock = twinrun.choose_band(table, 10e9, 0.6, 0.06)
    assert band == 4
    assert vlock == pytest.approx(0.6 - 20e6 / 330e6, abs=1e-3)
    reversed_table = {15 - k: value for k, value in table.items()}
    band, _ = twinrun.choose_band(reversed_table, 10e9, 0.6, 0.06)
    assert band == 11


def test_choose_band_fails_out_of_reach():
    with pytest.raises(ValueError):
        twinrun.choose_band(linear_table(), 20e9, 0.6, 0.06)


def test_start_phase_places_edge_after_reference():
    fref, ndiv, f = 312.5e6, 32, 10.1e9
    lag = 250e-12
    phi0 = twinrun.start_phase(f, ndiv, fref, 30e-9, 1.025e-9, lag)
    # the edge of the divided phase nearest the first reference edge after release
    reference = 1.025e-9 + math.ceil((30e-9 - 1.025e-9) * fref) / fref
    phase = phi0 + f / ndiv * (reference + lag)
    assert phase == pytest.approx(round(phase), abs=1e-9)
    early = phi0 + f / ndiv * reference
    assert early - math.floor(early) > 0.5


def test_start_phase_lag_sign():
    a = twinrun.start_phase(10e9, 32, 312.5e6, 30e-9, 1e-9, 100e-12)
    b = twinrun.start_phase(10e9, 32, 312.5e6, 30e-9, 1e-9, -100e-12)
    assert (b - a) % 1 == pytest.approx((2 * 100e-12 * 10e9 / 32) % 1, abs=1e-9)


def test_divider_counts():
    time = np.linspace(0, 20e-9, 200001)
    tank = np.sin(2 * np.pi * 10e9 * time + 0.1)
    fb = np.arange(1, 6) * 3.2e-9 + 0.01e-9
    counts = twinrun.divider_counts(time, tank, fb)
    assert list(counts) == [32, 32, 32, 32]
    counts = twinrun.divider_counts(time, tank, fb[::2])
    assert list(counts) == [64, 64]


def test_edge_counts_with_feedback_on_the_tank_edge():
    tank = np.arange(400) * 100e-12
    jitter = np.array([0.3, -0.2, 0.1, -0.4, 0.2, -0.1]) * 1e-12
    fb = 1e-9 + np.arange(6) * 3.2e-9 + jitter
    assert list(twinrun.edge_counts(tank, fb)) == [32] * 5
    assert list(np.histogram(tank, bins=fb)[0]) != [32] * 5


def test_edge_counts_sees_a_lost_cycle_either_way():
    tank = np.arange(400) * 100e-12
    short = 1e-9 + np.array([0, 32, 63, 95, 127]) * 100e-12
    assert list(twinrun.edge_counts(tank, short)) == [32, 31, 32, 32]
    long = 1e-9 + np.array([0, 33, 65, 97, 129]) * 100e-12
    assert list(twinrun.edge_counts(tank, long)) == [33, 32, 32, 32]


def test_edge_counts_rejects_short_input():
    with pytest.raises(ValueError):
        twinrun.edge_counts(np.arange(400) * 100e-12, [1e-9])
    with pytest.raises(ValueError):
        twinrun.edge_counts([1e-10, 2e-10], [1e-9, 4.2e-9])


def test_correction_sign_both_ways():
    times = np.arange(10) * 3.2e-9
    vtime = np.linspace(0, 40e-9, 100)
    rising = 0.5 + 1e-3 * vtime / 40e-9
    falling = 0.5 - 1e-3 * vtime / 40e-9
    lag = np.full(10, 60e-12)
    assert twinrun.correction(times, lag, vtime, rising) == 1
    assert twinrun.correction(times, lag, vtime, falling) == -1
    assert twinrun.correction(times, -lag, vtime, falling) == 1
    assert twinrun.correction(times, -lag, vtime, rising) == -1


def test_read_tuning(tmp_path):
    table = linear_table()
    path = tmp_path / "osc_tuning.txt"
    write_table(path, table)
    read = twinrun.read_tuning(path)
    assert read[7][1][1] == pytest.approx(table[7][1][1], rel=1e-6)


def test_read_tuning_rejects_bad_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        twinrun.read_tuning(tmp_path / "missing.txt")
    table = linear_table()
    del table[9]
    path = tmp_path / "short.txt"
    write_table(path, table)
    with pytest.raises(ValueError):
        twinrun.read_tuning(path)
    path = tmp_path / "garbled.txt"
    path.write_text("band vctrl_v frequency_hz\n0 0.3 ten\n")
    with pytest.raises(ValueError):
        twinrun.read_tuning(path)


def stepped_sweep(freqs, start=4e-9, slot=4e-9):
    time = np.arange(0, start + len(freqs) * slot, 1e-12)
    slot_index = np.clip(((time - start) // slot).astype(int), 0, len(freqs) - 1)
    frequency = np.asarray(freqs)[slot_index]
    vctrl = 0.3 + 0.075 * slot_index
    phase = np.cumsum(frequency) * 1e-12
    return time, np.sin(2 * np.pi * phase), vctrl


def test_sweep_table_known_answer():
    freqs = [9.9e9, 9.95e9, 10.0e9]
    time, tank, vctrl = stepped_sweep(freqs)
    volts, hertz = twinrun.sweep_table(time, tank, vctrl, 4e-9, 4e-9, 1.5e-9, 3)
    assert volts == pytest.approx([0.3, 0.375, 0.45], abs=1e-3)
    assert hertz == pytest.approx(freqs, rel=2e-4)


def test_sweep_table_short_run_fails():
    time, tank, vctrl = stepped_sweep([9.9e9, 9.95e9])
    with pytest.raises(ValueError):
        twinrun.sweep_table(time, tank, vctrl, 4e-9, 4e-9, 1.5e-9, 3)


def test_table_lock_point_and_gain():
    volts = [0.3, 0.45, 0.6, 0.75, 0.9]
    hertz = [9.90e9, 9.95e9, 10.05e9, 10.10e9, 10.12e9]
    assert twinrun.table_lock_point(volts, hertz, 10.0e9) == pytest.approx(0.525)
    assert twinrun.table_gain(volts, hertz, 0.525) == pytest.approx(0.1e9 / 0.15)
    assert twinrun.table_gain(volts, hertz, 0.8) == pytest.approx(0.02e9 / 0.15)
    assert twinrun.table_lock_point(volts, hertz, 10.2e9) is None
    with pytest.raises(ValueError):
        twinrun.table_lock_point(volts, hertz[::-1], 10.0e9)


def test_ftune_line():
    line = twinrun.ftune_line([0.3, 0.9], [9.9e9, 10.1e9])
    assert line == ".func ftune(x) {pwl(x, 0.30000, 9.900000e+09, 0.90000, 1.010000e+10)}"


# refinement and the stepped reference

def test_interpolate_control_known_answer_both_orders():
    # 300 MHz/V about 0.5 V, target 3 MHz above the middle point
    points = [(0.49, 10e9 - 3e6), (0.50, 10e9), (0.51, 10e9 + 3e6)]
    assert twinrun.interpolate_control(points, 10e9 + 1.5e6) == pytest.approx(0.505)
    assert twinrun.interpolate_control(points[::-1], 10e9 + 1.5e6) == pytest.approx(0.505)
    assert twinrun.interpolate_control(points, 10e9 - 1.5e6) == pytest.approx(0.495)


def test_interpolate_control_outside_the_points():
    points = [(0.48, 10e9 - 9e6), (0.49, 10e9 - 6e6), (0.50, 10e9 - 3e6)]
    assert twinrun.interpolate_control(points, 10e9) == pytest.approx(0.51)
    assert twinrun.interpolate_control(points[::-1], 10e9 - 12e6) == pytest.approx(0.47)
    # no further than the largest step beyond the nearest point
    assert twinrun.interpolate_control(points, 10.1e9) == pytest.approx(0.55)


def test_interpolate_control_rejects_bad_input():
    with pytest.raises(ValueError):
        twinrun.interpolate_control([(0.5, 10e9 - 1e6)], 10e9)
    with pytest.raises(ValueError):
        twinrun.interpolate_control([(0.5, 10e9 - 1e6), (0.51, float("nan"))], 10e9)
    with pytest.raises(ValueError):
        twinrun.interpolate_control([(0.5, 10e9 - 1e6), (0.51, 10e9 - 2e6)], 10e9)
    with pytest.raises(ValueError):
        twinrun.interpolate_control([(0.5, 10e9 - 1e6), (0.5, 10e9 - 2e6)], 10e9)


def test_sweep_pieces_lead_in():
    points = [0.3, 0.375, 0.45, 0.525, 0.6, 0.675, 0.75, 0.825, 0.9]
    pieces = twinrun.sweep_pieces(points, 3)
    assert pieces == [(None, [0.3, 0.375, 0.45]), (0.45, [0.525, 0.6, 0.675]),
                      (0.675, [0.75, 0.825, 0.9])]
    assert twinrun.sweep_pieces(points, 4)[-1] == (0.825, [0.9])
    with pytest.raises(ValueError):
        twinrun.sweep_pieces(points[::-1], 3)
    with pytest.raises(ValueError):
        twinrun.sweep_pieces([0.3, float("nan")], 3)


def test_sweep_source_schedule():
    line = twinrun.sweep_source("Vsweep", "sweep", "0", [0.3, 0.375, 0.45], 4e-9, 4e-9)
    numbers = [float(word) for row in line.splitlines()[1:-1] for word in row[1:].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0, 7e-9, 8e-9, 11e-9, 12e-9], abs=1e-15)
    assert values == pytest.approx([0.3, 0.3, 0.375, 0.375, 0.45])
    with pytest.raises(ValueError):
        twinrun.sweep_source("Vsweep", "sweep", "0", [], 4e-9, 4e-9)
    with pytest.raises(ValueError):
        twinrun.sweep_source("Vsweep", "sweep", "0", [0.3, 0.4], 4e-9, 0.5e-9)


def test_sweep_table_after_a_lead_in():
    # the first slot is an unread lead-in, so the table starts one slot later
    freqs = [9.85e9, 9.9e9, 9.95e9, 10.0e9]
    time, tank, vctrl = stepped_sweep(freqs)
    volts, hertz = twinrun.sweep_table(time, tank, vctrl, 8e-9, 4e-9, 1.5e-9, 3)
    assert volts == pytest.approx([0.375, 0.45, 0.525], abs=1e-3)
    assert hertz == pytest.approx(freqs[1:], rel=2e-4)


def test_reference_starts_step_later():
    starts = twinrun.reference_starts(20e-9, 3.2e-9, 8, 5, 200e-12)
    assert np.diff(starts) == pytest.approx([3.2e-9] * 4 + [3.4e-9] + [3.2e-9] * 2, abs=1e-18)
    assert starts[0] == pytest.approx(20e-9)
    earlier = twinrun.reference_starts(20e-9, 3.2e-9, 8, 5, -200e-12)
    assert earlier[5] - earlier[4] == pytest.approx(3.0e-9)
    for step_cycle in (0, 8):
        with pytest.raises(ValueError):
            twinrun.reference_starts(20e-9, 3.2e-9, 8, step_cycle, 200e-12)


def test_reference_pwl_shape():
    points = twinrun.reference_pwl([1e-9, 4.2e-9], 3.2e-9, 1.2)
    assert points[:5] == [(0.0, 0.0), (1e-9, 0.0), (pytest.approx(1.05e-9), 1.2),
                          (pytest.approx(2.6e-9), 1.2), (pytest.approx(2.65e-9), 0.0)]
    times = [point[0] for point in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    line = twinrun.pwl_source("Vref", "refsrc", "0", points)
    assert line.startswith("Vref refsrc 0 pwl(\n+ 0.000000000e+00 0 1.000000000e-09 0")
    assert line.endswith("\n+ )")
    with pytest.raises(ValueError):
        twinrun.reference_pwl([0.0, 3.2e-9], 3.2e-9, 1.2)
    with pytest.raises(ValueError):
        twinrun.reference_pwl([1e-9, 3e-9], 3.2e-9, 1.2)


def test_reference_start_known_answer():
    period = 3.2e-9
    ref = 1e-9 + 25e-12 + 130e-12 + period * np.arange(12)
    fb = 0.7e-9 + period * np.arange(12)
    first_start, delay = twinrun.reference_start(ref, fb, period, 1e-9, 50e-12, 4e-9, 10e-9, 0.0)
    assert delay == pytest.approx(130e-12, abs=1e-15)
    # first feedback edge after 10.5 ns is 0.7 + 4 * 3.2 = 13.5 ns
    assert first_start == pytest.approx(13.5e-9 - 130e-12 - 25e-12, abs=1e-15)
    later, _ = twinrun.reference_start(ref, fb, period, 1e-9, 50e-12, 4e-9, 10e-9, 20e-12)
    assert later == pytest.approx(first_start - 20e-12, abs=1e-15)


def test_reference_start_needs_edges():
    period = 3.2e-9
    ref = 1.155e-9 + period * np.arange(12)
    with pytest.raises(ValueError):
        twinrun.reference_start(ref[:2], ref, period, 1e-9, 50e-12, 0.0, 10e-9, 0.0)
    with pytest.raises(ValueError):
        twinrun.reference_start(ref, ref[:3], period, 1e-9, 50e-12, 4e-9, 10e-9, 0.0)


def stepped_edges(errors_ps, step_s=200e-12, step_cycle=4, first=13.5e-9, before=3):
    period = 3.2e-9
    cycles = np.arange(-before, len(errors_ps))
    ref = first + cycles * period + np.where(cycles >= step_cycle, step_s, 0.0)
    fb = ref + np.concatenate((np.zeros(before), np.asarray(errors_ps) * 1e-12))
    return ref, fb


def test_step_errors_known_answer():
    errors_ps = [5, 5, 4, 4, -195, -170, -140, -110, -80, -60]
    ref, fb = stepped_edges(errors_ps)
    times, errors = twinrun.step_errors(ref, fb, 13.5e-9, 10, 4, 200e-12)
    assert times[0] == pytest.approx(13.5e-9)
    assert errors * 1e12 == pytest.approx(errors_ps, abs=1e-3)
    assert times[4] - times[3] == pytest.approx(3.4e-9)


def test_step_errors_wrong_step():
    errors_ps = [5, 5, 4, 4, 205, 170, 140, 110, 80, 60]
    ref, fb = stepped_edges(errors_ps, step_s=-200e-12)
    with pytest.raises(ValueError, match="step cycle"):
        twinrun.step_errors(ref, fb, 13.5e-9, 10, 4, 200e-12)
    ref, fb = stepped_edges([5] * 10, step_s=0.0)
    with pytest.raises(ValueError, match="step cycle"):
        twinrun.step_errors(ref, fb, 13.5e-9, 10, 4, 200e-12)


def test_step_errors_without_a_step():
    # a run without the step keeps its drift at the step cycle, held to the given tolerance
    errors_ps = [0.0, -0.5, -1.0, -1.5, -2.0, -2.5, -3.0, -3.5, -4.0, -4.5]
    ref, fb = stepped_edges(errors_ps, step_s=0.0)
    times, errors = twinrun.step_errors(ref, fb, 13.5e-9, 10, 4, 0.0, 2.5e-12)
    assert errors * 1e12 == pytest.approx(errors_ps, abs=1e-3)
    with pytest.raises(ValueError, match="step cycle"):
        twinrun.step_errors(ref, fb, 13.5e-9, 10, 4, 0.0, 0.2e-12)
    ref, fb = stepped_edges([0.0] * 4 + [-10.0] * 6, step_s=10e-12)
    with pytest.raises(ValueError, match="step cycle"):
        twinrun.step_errors(ref, fb, 13.5e-9, 10, 4, 0.0, 2.5e-12)


def test_step_errors_missing_cycles():
    errors_ps = [5, 5, 4, 4, -195, -170, -140, -110, -80, -60]
    ref, fb = stepped_edges(errors_ps)
    with pytest.raises(ValueError, match="expected 11"):
        twinrun.step_errors(ref, fb, 13.5e-9, 11, 4, 200e-12)
    with pytest.raises(ValueError, match="feedback edge"):
        twinrun.step_errors(ref, np.delete(fb, 8), 13.5e-9, 10, 4, 200e-12)
    with pytest.raises(ValueError, match="off its place"):
        twinrun.step_errors(ref, fb, 13.45e-9, 10, 4, 200e-12)


# ngspice run slots

def test_run_count():
    assert slots.run_count(None) == 3
    assert slots.run_count("") == 3
    assert slots.run_count(" 2 ") == 2
    for garbled in ("0", "-1", "two", "2.5"):
        with pytest.raises(ValueError):
            slots.run_count(garbled)


def test_slots_serve_urgent_first_then_in_order():
    import threading
    import time as clock

    pool = slots.Slots(1)
    served = []
    pool.acquire()

    def take(name):
        with pool:
            served.append(name)

    threads = [threading.Thread(target=take, args=("background 1",)),
               threading.Thread(target=take, args=("background 2",)),
               threading.Thread(target=pool.urgent, args=(take, "urgent"))]
    for thread in threads:
        thread.start()
        # each waiter queues before the next one starts
        while len(pool._queue) < threads.index(thread) + 1:
            clock.sleep(0.001)
    pool.release()
    for thread in threads:
        thread.join(5)
    assert served == ["urgent", "background 1", "background 2"]
    with pytest.raises(RuntimeError):
        pool.release()


def test_slots_wait_busy_returns_on_a_failed_job():
    import concurrent.futures

    pool = slots.Slots(2)
    with concurrent.futures.ThreadPoolExecutor(1) as executor:
        failed = executor.submit(lambda: 1 / 0)
        pool.wait_busy(1, failed)
        assert failed.done()
    with pool:
        pool.wait_busy(1)


# preset band and its neighbour

BANDS = {"tt": {312.5e6: 9, 322.265625e6: 5}, "slow": {312.5e6: 4, 322.265625e6: None}}


def test_preset_band_lookup():
    assert twinrun.preset_band(BANDS, "tt", 312.5e6) == 9
    assert twinrun.preset_band(BANDS, "tt", 322.265625e6) == 5
    assert twinrun.preset_band(BANDS, "slow", 312.5e6) == 4


@pytest.mark.parametrize("corner, fref", [("fast", 312.5e6), ("nokit", 312.5e6),
                                          ("tt", 300e6), ("slow", 322.265625e6)])
def test_preset_band_missing_fails(corner, fref):
    with pytest.raises(ValueError):
        twinrun.preset_band(BANDS, corner, fref)


def test_preset_band_out_of_range_fails():
    with pytest.raises(ValueError):
        twinrun.preset_band({"tt": {312.5e6: 16}}, "tt", 312.5e6)


def swept(lock_v, gain=330e6, target=10e9):
    volts = np.round(np.linspace(0.3, 0.9, 9), 4)
    return volts, target + gain * (volts - lock_v)


@pytest.mark.parametrize("lock_v, move", [(0.70, 0), (0.40, 0), (0.86, 0),
                                          (0.89, 1), (0.31, -1),
                                          (0.63, 1), (0.57, -1)])
def test_band_miss(lock_v, move):
    vlock, found = twinrun.band_miss(*swept(lock_v), 10e9, 0.6, 0.05)
    assert found == move
    assert vlock == pytest.approx(lock_v, abs=1e-6)


def test_band_miss_out_of_the_sweep_both_ways():
    # the whole sweep below target needs a faster band, above it a slower one
    assert twinrun.band_miss(*swept(1.2), 10e9, 0.6, 0.05) == (None, 1)
    assert twinrun.band_miss(*swept(0.1), 10e9, 0.6, 0.05) == (None, -1)


def test_band_miss_rejects_a_falling_sweep():
    volts, hertz = swept(0.7)
    with pytest.raises(ValueError):
        twinrun.band_miss(volts, hertz[::-1], 10e9, 0.6, 0.05)
