import math

import numpy as np
import pytest

from tools import model_fit

FREQUENCIES = np.logspace(4, math.log10(3e8), 120)


# filter

@pytest.mark.parametrize("c1, c2", [(50e-12, 3.9e-12), (3.9e-12, 50e-12)])
def test_filter_fit_returns_known_values_either_way_round(c1, c2):
    admittance = model_fit.filter_admittance(FREQUENCIES, 6000, c1, c2)
    fit = model_fit.fit_filter(FREQUENCIES, admittance)
    assert fit["r"] == pytest.approx(6000, rel=1e-4)
    assert fit["c1"] == pytest.approx(c1, rel=1e-4)
    assert fit["c2"] == pytest.approx(c2, rel=1e-4)
    assert fit["residual"] < 1e-6


def test_filter_fit_reports_a_residual_for_a_wrong_shape():
    admittance = model_fit.filter_admittance(FREQUENCIES, 6000, 50e-12, 3.9e-12) + 1e-4
    assert model_fit.fit_filter(FREQUENCIES, admittance)["residual"] > 0.05


def test_filter_fit_refuses_garbled_input():
    admittance = model_fit.filter_admittance(FREQUENCIES, 6000, 50e-12, 3.9e-12)
    broken = admittance.copy()
    broken[5] = complex("nan")
    with pytest.raises(ValueError):
        model_fit.fit_filter(FREQUENCIES, broken)
    with pytest.raises(ValueError):
        model_fit.fit_filter(FREQUENCIES[:3], admittance[:3])
    with pytest.raises(ValueError):
        model_fit.fit_filter(FREQUENCIES[::-1], admittance)


# lines: preset taps and pulsed charge

def test_tap_source_known_answer():
    volts = np.array([0.55, 0.575, 0.6, 0.625, 0.65])
    currents = (0.6 - volts) / 2300
    fit = model_fit.tap_source(volts, currents)
    assert fit["volts"] == pytest.approx(0.6, abs=1e-9)
    assert fit["ohms"] == pytest.approx(2300, rel=1e-9)


def test_tap_source_refuses_a_current_of_the_wrong_sign():
    volts = np.array([0.55, 0.6, 0.65])
    with pytest.raises(ValueError):
        model_fit.tap_source(volts, (volts - 0.6) / 2300)


def test_pulse_fit_known_current_and_offset():
    offsets = np.array([0, -150, -75, 0, 75, 150]) * 1e-12
    charges = 200e-6 * (offsets - 7e-12)
    fit = model_fit.pulse_fit(offsets, charges)
    assert fit["icp"] == pytest.approx(200e-6, rel=1e-9)
    assert fit["offset"] == pytest.approx(7e-12, abs=1e-16)


def test_pulse_fit_refuses_a_swapped_sign():
    offsets = np.array([-150, -75, 0, 75, 150]) * 1e-12
    with pytest.raises(ValueError):
        model_fit.pulse_fit(offsets, -200e-6 * offsets)


def test_pulse_fit_refuses_missing_points():
    with pytest.raises(ValueError):
        model_fit.pulse_fit([1e-12], [2e-16])
    with pytest.raises(ValueError):
        model_fit.pulse_fit([1e-12, 2e-12], [2e-16])


# near lock: a slope of 380 uA within 12 ps of a zero at 3.7 ps, 250 uA beyond (a curve steeper
# at its centre, as the pump's), and a 190 uA line across the whole span for contrast
def curved(offsets, zero=3.7e-12, inner=380e-6, outer=250e-6, knee=12e-12):
    x = np.asarray(offsets) - zero
    return np.where(np.abs(x) <= knee, inner * x, np.sign(x) * (inner * knee + outer * (np.abs(x) - knee)))


OFFSETS = np.array([0, 10, -10, 20, -20, 5, -5, 15, -15, 25, -25]) * 1e-12


def test_near_lock_fit_reads_the_slope_at_the_zero():
    fit = model_fit.near_lock_fit(OFFSETS, curved(OFFSETS))
    assert fit["icp"] == pytest.approx(380e-6, rel=1e-6)
    assert fit["zero"] == pytest.approx(3.7e-12, abs=1e-16)
    assert fit["offset"] == pytest.approx(3.7e-12, abs=1e-16)
    assert fit["points"] == 4
    # the whole span's line is flatter, which the near-lock fit must not return
    assert model_fit.pulse_fit(OFFSETS, curved(OFFSETS))["icp"] < 340e-6


@pytest.mark.parametrize("zero", [-4e-12, 6e-12])
def test_near_lock_fit_follows_the_zero_either_side(zero):
    fit = model_fit.near_lock_fit(OFFSETS, curved(OFFSETS, zero=zero, knee=10.5e-12))
    assert fit["icp"] == pytest.approx(380e-6, rel=1e-6)
    assert fit["offset"] == pytest.approx(zero, abs=1e-16)


def test_near_lock_fit_in_either_order_of_points():
    charges = curved(OFFSETS)
    forward = model_fit.near_lock_fit(OFFSETS, charges)
    backward = model_fit.near_lock_fit(OFFSETS[::-1], charges[::-1])
    assert forward["icp"] == pytest.approx(backward["icp"], rel=1e-12)


def test_near_lock_fit_refuses_a_swapped_sign():
    with pytest.raises(ValueError):
        model_fit.near_lock_fit(OFFSETS, -curved(OFFSETS))


def test_near_lock_fit_refuses_a_zero_near_the_span_end():
    with pytest.raises(ValueError):
        model_fit.near_lock_fit(OFFSETS, curved(OFFSETS, zero=18e-12))


def test_near_lock_fit_refuses_no_zero_and_garbled_input():
    with pytest.raises(ValueError):
        model_fit.near_lock_fit(OFFSETS, curved(OFFSETS) + 1e-14)
    with pytest.raises(ValueError):
        model_fit.near_lock_fit(OFFSETS, curved(OFFSETS)[:-1])
    garbled = curved(OFFSETS)
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        model_fit.near_lock_fit(OFFSETS, garbled)


def test_outer_lines_read_each_side():
    offsets = np.array([0, 10, -10, 75, -75, 150, -150]) * 1e-12
    charges = curved(offsets, zero=0.0)
    lines = model_fit.outer_lines(offsets, charges)
    # 380 uA to the 12 ps knee, 250 uA beyond: 4.56 fC at the knee less 3.0 fC of the flatter line
    assert lines["up"][0] == pytest.approx(250e-6, rel=1e-9)
    assert lines["up"][1] == pytest.approx(1.56e-15, rel=1e-6)
    assert lines["dn"][0] == pytest.approx(250e-6, rel=1e-9)
    assert lines["dn"][1] == pytest.approx(-1.56e-15, rel=1e-6)


def test_outer_lines_refuse_one_point_a_side_and_a_falling_line():
    with pytest.raises(ValueError):
        model_fit.outer_lines(np.array([0, 10, 75, -75, -150]) * 1e-12, np.arange(5) * 1e-15)
    offsets = np.array([75, 150, -75, -150]) * 1e-12
    with pytest.raises(ValueError):
        model_fit.outer_lines(offsets, -curved(offsets))


@pytest.mark.parametrize("error", [-200e-12, -30e-12, -12e-12, 0.0, 5e-12, 12e-12, 40e-12, 200e-12])
def test_two_line_charge_retraces_the_curve(error):
    up, dn = (250e-6, 1.56e-15), (250e-6, -1.56e-15)
    assert model_fit.two_line_charge(error, 380e-6, 0.0, up, dn) == pytest.approx(
        float(curved([error], zero=0.0)[0]), rel=1e-6, abs=1e-22)


def test_two_line_charge_keeps_the_near_line_where_the_outer_never_meets_it():
    # an outer line steeper and above the near line on its side meets it only past the zero
    up = (500e-6, 1e-15)
    assert model_fit.two_line_charge(50e-12, 380e-6, 0.0, up, up) == pytest.approx(380e-6 * 50e-12)


def test_held_charges_known_pulses():
    # 100 uA for 50 ps in the first cycle (5 fC into the node), -60 uA for 50 ps in the second
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 1.5e-9) & (time <= 1.55e-9), 100e-6, 0.0)
    current += np.where((time > 4.7e-9) & (time <= 4.75e-9), -60e-6, 0.0)
    edges = np.array([1.0, 4.2, 7.4]) * 1e-9
    charges = model_fit.held_charges(time, current, edges, 3.2e-9)
    assert charges == pytest.approx([5e-15, -3e-15], rel=0.03)


def test_held_charges_refuses_a_short_wave():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(ValueError):
        model_fit.held_charges(time, np.zeros(101), np.array([1.0, 4.2, 7.4]) * 1e-9, 3.2e-9)


# dividers

def test_stage_delay_known_answer():
    period = 100e-12
    inputs = np.arange(40) * period / 2
    outputs = inputs[::2][1:] + 20e-12
    assert model_fit.stage_delay(inputs, outputs, period) == pytest.approx(20e-12, abs=1e-18)


def test_stage_delay_refuses_a_delay_near_half_the_period():
    period = 100e-12
    inputs = np.arange(40) * period / 2
    with pytest.raises(ValueError):
        model_fit.stage_delay(inputs, inputs[1:] + 48e-12, period)


# tuning

def synthetic_table():
    volts = np.round(np.arange(0.1, 1.1001, 0.05), 3)
    return {band: (volts, 10.9e9 - 100e6 * band + 330e6 * (volts - 0.6)) for band in range(16)}


def test_local_slope_known_segments():
    volts = np.array([0.3, 0.35, 0.4])
    hertz = np.array([10.0e9, 10.02e9, 10.03e9])
    assert model_fit.local_slope(volts, hertz, 0.31) == pytest.approx(400e6)
    assert model_fit.local_slope(volts, hertz, 0.37) == pytest.approx(200e6)
    with pytest.raises(ValueError):
        model_fit.local_slope(volts, hertz, 0.45)
    with pytest.raises(ValueError):
        model_fit.local_slope(volts[::-1], hertz, 0.35)


def test_search_bands_pick_targets_within_a_step():
    bands = model_fit.search_bands(synthetic_table(), [10.0e9])
    # band b spans 10.801 - 0.1 b to 10.999 - 0.1 b GHz over 0.3 to 0.9 V, and the step is 0.1 GHz
    assert bands == [8, 9, 10]


def test_trim_code_known_values_and_order():
    # 198 MHz over the taps at 312.5 MHz is a difference of 40.55 counts
    assert model_fit.trim_code(9.9e9, 10.098e9, 312.5e6, 811) == 20
    assert model_fit.trim_code(9.9e9, 10.2e9, 312.5e6, 811) == 13
    assert model_fit.trim_code(9.9e9, 10.098e9, 312.5e6, 640) == 16
    with pytest.raises(ValueError):
        model_fit.trim_code(10.098e9, 9.9e9, 312.5e6, 811)


def test_trim_constant_from_the_logic(tmp_path):
    source = tmp_path / "gain.sv"
    source.write_text("module m;\n  localparam int K = 640;\nendmodule\n")
    assert model_fit.trim_constant(source) == 640
    source.write_text("module m;\n  localparam int J = 640;\nendmodule\n")
    with pytest.raises(ValueError):
        model_fit.trim_constant(source)
    with pytest.raises(FileNotFoundError):
        model_fit.trim_constant(tmp_path / "missing.sv")


def test_interpolate_pulse_between_codes_and_voltages():
    volts = np.array([0.3, 0.6, 0.9])
    rows = {20: (volts, np.array([190e-6, 200e-6, 210e-6])), 22: (volts, np.array([210e-6, 220e-6, 230e-6]))}
    assert model_fit.interpolate_pulse(rows, 21, 0.45) == pytest.approx(205e-6)
    assert model_fit.interpolate_pulse(rows, 20, 0.75) == pytest.approx(205e-6)
    with pytest.raises(ValueError):
        model_fit.interpolate_pulse(rows, 23, 0.6)
    with pytest.raises(ValueError):
        model_fit.interpolate_pulse(rows, 21, 0.95)


# loop

def test_loop_figures_nominal_and_swapped_c2():
    nominal = model_fit.loop_figures(200e-6, 330e6, 6000, 50e-12, 3.9e-12)
    assert nominal["bandwidth"] == pytest.approx(2.87e6, rel=0.01)
    assert nominal["margin"] == pytest.approx(60, abs=0.5)
    swapped = model_fit.loop_figures(200e-6, 330e6, 6000, 3.9e-12, 50e-12)
    assert swapped["margin"] < 55


def test_linear_step_starts_at_the_step_and_settles():
    errors = model_fit.linear_step(200e-6, 330e6, 6000, 50e-12, 3.9e-12, 312.5e6, 200e-12, 400)
    assert errors[0] == pytest.approx(-200e-12)
    assert errors[1] > errors[0]
    assert abs(errors[-1]) < 2e-12


def test_linear_step_gain_sets_the_speed():
    slow = model_fit.linear_step(100e-6, 330e6, 6000, 50e-12, 3.9e-12, 312.5e6, 200e-12, 40)
    fast = model_fit.linear_step(200e-6, 330e6, 6000, 50e-12, 3.9e-12, 312.5e6, 200e-12, 40)
    assert fast[20] > slow[20]


def test_step_deviation_known_answer_in_both_orders():
    linear = np.linspace(-200e-12, 0, 50)
    model = linear.copy()
    model[10] += 20e-12
    assert model_fit.step_deviation_pct(model, linear, 200e-12) == pytest.approx(10)
    assert model_fit.step_deviation_pct(linear, model, 200e-12) == pytest.approx(10)
    assert model_fit.step_deviation_pct(linear, linear, 200e-12) == 0


def test_step_deviation_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        model_fit.step_deviation_pct(np.zeros(5), np.zeros(6), 200e-12)


# harness output and files

RESULT = """locked = 1
lock_time_us = 16.2000
vctrl_lock_v = 0.61000
band = 8
code = 20
vctrl_release_v = 0.60000
cal_error = 0
"""
KEYS = ("locked", "lock_time_us", "band", "code", "vctrl_lock_v", "vctrl_release_v", "cal_error")


def test_read_result_known_values():
    result = model_fit.read_result(RESULT, KEYS)
    assert result["lock_time_us"] == pytest.approx(16.2)
    assert result["code"] == 20


def test_read_result_refuses_missing_or_garbled_lines():
    with pytest.raises(ValueError):
        model_fit.read_result(RESULT.replace("code = 20\n", ""), KEYS)
    with pytest.raises(ValueError):
        model_fit.read_result(RESULT.replace("code = 20", "code = x20"), KEYS)
    with pytest.raises(ValueError):
        model_fit.read_result(RESULT + "band = 9\n", KEYS)


def test_read_result_takes_nan_only_where_allowed():
    text = RESULT.replace("lock_time_us = 16.2000", "lock_time_us = nan")
    assert math.isnan(model_fit.read_result(text, KEYS, may_be_nan=("lock_time_us",))["lock_time_us"])
    with pytest.raises(ValueError):
        model_fit.read_result(text, KEYS)


def test_farthest_from_in_both_orders():
    assert model_fit.farthest_from([0.55, 0.72, 0.6], 0.6) == 0.72
    assert model_fit.farthest_from([0.6, 0.72, 0.55][::-1], 0.6) == 0.72
    assert model_fit.farthest_from([0.45, 0.7], 0.6) == 0.45


def test_read_table_known_and_broken(tmp_path):
    path = tmp_path / "dc.dat"
    path.write_text(" v-sweep iout\n 0.1 1e-5\n 0.2 2e-5\n")
    table = model_fit.read_table(path, "v-sweep", ["iout"])
    assert list(table["iout"]) == [1e-5, 2e-5]
    path.write_text(" v-sweep iout\n 0.1 1e-5\n 0.2\n")
    with pytest.raises(ValueError):
        model_fit.read_table(path, "v-sweep", ["iout"])
    path.write_text(" frequency iout\n 0.1 1e-5\n 0.2 2e-5\n")
    with pytest.raises(ValueError):
        model_fit.read_table(path, "v-sweep", ["iout"])
    with pytest.raises(OSError):
        model_fit.read_table(tmp_path / "missing.dat", "v-sweep", ["iout"])


# bench schedule

def bench():
    import importlib.util
    import pathlib
    import sys

    root = pathlib.Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", root / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_value(line, when):
    words = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
    return float(np.interp(when, times, [float(word) for word in words[1::2]]))


def test_tuning_schedule_windows_sit_on_their_points_both_ways():
    model = bench()
    plan = model.tuning_plan([8, 3], [0.1, 0.15, 0.2], both_ways=True)
    windows, sources = model.tuning_schedule(plan)
    assert [(band, vctrl) for band, vctrl, _, _ in windows] == [
        (8, 0.1), (8, 0.15), (8, 0.2), (8, 0.15), (8, 0.1),
        (3, 0.1), (3, 0.15), (3, 0.2), (3, 0.15), (3, 0.1)]
    vctrl_line = sources.splitlines()[0]
    for band, vctrl, begin, end in windows:
        assert end > begin
        assert pwl_value(vctrl_line, begin) == pytest.approx(vctrl)
        assert pwl_value(vctrl_line, end) == pytest.approx(vctrl)
    starts = [begin for _, _, begin, _ in windows]
    assert all(later > earlier for earlier, later in zip(starts, starts[1:]))


def test_tuning_schedule_takes_its_settle():
    model = bench()
    plan = model.tuning_plan([8, 3], [0.1, 0.15, 0.2], both_ways=True)
    windows, sources = model.tuning_schedule(plan, 0.4e-9)
    assert [end - begin for _, _, begin, end in windows] == pytest.approx([model.WINDOW] * 10, abs=1e-15)
    gaps = [later[2] - earlier[3] for earlier, later in zip(windows, windows[1:])]
    step = model.STEP_RAMP + 0.4e-9
    band = model.BAND_RAMP + model.BAND_SETTLE
    assert gaps == pytest.approx([step] * 4 + [band] + [step] * 4, abs=1e-15)
    assert windows[0][2] == pytest.approx(model.START + model.BAND_SETTLE, abs=1e-15)
    stop = float(sources.splitlines()[-1].split("=")[1])
    assert stop == pytest.approx(windows[-1][3] + 0.05e-9, abs=1e-15)


def test_tuning_schedule_sets_band_bits_msb_first():
    model = bench()
    windows, sources = model.tuning_schedule(model.tuning_plan([8, 3], [0.6]))
    lines = {line.split()[0]: line for line in sources.splitlines() if line.startswith("Vb")}
    second = windows[1][2]
    levels = {name: lines[name].split()[-1] for name in ("Vb3", "Vb2", "Vb1", "Vb0")}
    assert levels == {"Vb3": "{0*vdd})", "Vb2": "{0*vdd})", "Vb1": "{1*vdd})", "Vb0": "{1*vdd})"}
    assert lines["Vb3"].split()[4] == "{1*vdd}"
    assert second > windows[0][3]


# cold-start trace

def test_read_trace_known_and_broken(tmp_path):
    from tools import plot_cold_start

    path = tmp_path / "trace.txt"
    path.write_text("4.4e-09 0 8 20 0.17 0.02 0\n1.72e-08 1 8 20 0.41 0.09 0\n")
    trace = plot_cold_start.read_trace(path)
    assert list(trace["band"]) == [8, 8]
    assert trace["vctrl"][1] == pytest.approx(0.41)
    path.write_text("4.4e-09 0 8 20 0.17 0.02\n1.72e-08 1 8 20 0.41 0.09\n")
    with pytest.raises(ValueError):
        plot_cold_start.read_trace(path)
    path.write_text("1.72e-08 0 8 20 0.17 0.02 0\n4.4e-09 1 8 20 0.41 0.09 0\n")
    with pytest.raises(ValueError):
        plot_cold_start.read_trace(path)
    with pytest.raises(OSError):
        plot_cold_start.read_trace(tmp_path / "missing.txt")
