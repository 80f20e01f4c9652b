import numpy as np
import pytest

from tools import osc_budget

POINTS = (0.3, 0.6, 0.9)


def table(step=100e6, gain=300e6, shift=(0.0, 0.0, 0.0), bands=range(16)):
    return {band: (np.array(POINTS), np.array([10.9e9 - step * band + gain * (vctrl - 0.6) + offset
                                               for vctrl, offset in zip(POINTS, shift)]))
            for band in bands}


def ghz(*values):
    return np.array(POINTS), np.array(values) * 1e9


def write(path, rows, header="band vctrl_v frequency_hz"):
    lines = [header] + [f"{band} {vctrl:.2f} {value:.6e}"
                        for band, (volts, hertz) in sorted(rows.items()) for vctrl, value in zip(volts, hertz)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# hand-worked bands 7 and 8: 300 and 400 MHz/V below and above 0.6 V in band 8
ROOM = {7: ghz(10.000, 10.100, 10.220), 8: ghz(9.910, 10.000, 10.120)}
COLD = {8: ghz(9.960, 10.040, 10.150)}
HOT = {8: ghz(9.880, 9.970, 10.100)}


@pytest.mark.parametrize("vdd, points", [(1.14, (0.285, 0.57, 0.855)), (1.2, (0.3, 0.6, 0.9)),
                                         (1.26, (0.315, 0.63, 0.945))])
def test_window_edges(vdd, points):
    assert osc_budget.window_points(vdd) == pytest.approx(points)


def test_known_answer_slow():
    row = osc_budget.budget(ROOM, COLD, HOT, [8], 10e6, 1.14)[0]
    # band 8 at 0.57 V is 9.991 GHz, band 7 10.090 GHz
    assert row["frequency"] == pytest.approx(9.991e9)
    assert row["step"] == pytest.approx(99.0e6)
    # 9.9055 to 10.102 GHz over 0.285 to 0.855 V
    assert row["gain"] == pytest.approx(196.5e6 / 0.57)
    assert row["drift"] == pytest.approx([80.5e6, 71.0e6, 53.0e6])
    assert row["largest"] == pytest.approx(80.5e6)
    # (49.5 + 10 + 80.5) x 1.1 against half of 196.5
    assert row["need"] == pytest.approx(154.0e6)
    assert row["window"] == pytest.approx(98.25e6)
    assert row["margin"] == pytest.approx(-55.75e6)


def test_known_answer_fast():
    row = osc_budget.budget(ROOM, COLD, HOT, [8], 10e6, 1.26)[0]
    # band 8 at 0.63 V is 10.012 GHz, band 7 10.112 GHz
    assert row["step"] == pytest.approx(100.0e6)
    # 9.9145 to 10.138 GHz over 0.315 to 0.945 V, the top 45 mV past the last point
    assert row["gain"] == pytest.approx(223.5e6 / 0.63)
    assert row["drift"] == pytest.approx([79.5e6, 68.0e6, 47.0e6])
    assert row["need"] == pytest.approx(153.45e6)
    assert row["window"] == pytest.approx(111.75e6)
    assert row["margin"] == pytest.approx(-41.7e6)


def test_known_answer_table(capsys):
    osc_budget.print_table(osc_budget.budget(ROOM, COLD, HOT, [8], 10e6, 1.14), 1.14)
    text = capsys.readouterr().out
    assert "window_v = 0.2850 to 0.8550" in text
    assert "| 8 | 9.9910 | 345 | 99.0 | 80.5, 71.0, 53.0 | 80.5 | 154.0 | 98.2 | -55.8 |" in text
    assert "margin_min_mhz = -55.8" in text


# 30 MHz of drift at one end of the table only, carried to the window's edge along the end segment
@pytest.mark.parametrize("vdd, end, expected", [(1.14, 0, 31.5e6), (1.26, 0, 28.5e6),
                                                (1.14, 2, 25.5e6), (1.26, 2, 34.5e6)])
def test_window_ends_not_swapped(vdd, end, expected):
    shift = [0.0, 0.0, 0.0]
    shift[end] = 30e6
    row = osc_budget.budget(table(), table(shift=shift), table(), [8], 0.0, vdd)[0]
    assert row["drift"][end] == pytest.approx(expected)
    assert row["drift"][2 - end] == pytest.approx(0.0)
    assert row["gain"] == pytest.approx(300e6)


def test_gain_and_window_follow_vdd():
    slow, fast = (osc_budget.budget(table(), table(), table(), [8], 0.0, vdd)[0] for vdd in (1.14, 1.26))
    assert slow["window"] == pytest.approx(0.285 * 300e6)
    assert fast["window"] == pytest.approx(0.315 * 300e6)


def test_drift_peak_between_window_points():
    # 10, 40, 10 MHz at 0.3, 0.6, 0.9 V: at 1.14 V the window points read 8.5, 37 and 14.5
    row = osc_budget.budget(table(), table(shift=(10e6, 40e6, 10e6)), table(), [8], 0.0, 1.14)[0]
    assert row["drift"] == pytest.approx([8.5e6, 37e6, 14.5e6])
    assert row["largest"] == pytest.approx(40e6)
    assert row["need"] == pytest.approx((50e6 + 40e6) * 1.1)


def test_cold_and_hot_swapped_flip_the_drift():
    room = table()
    cold = table(shift=(30e6, 20e6, 10e6))
    row = osc_budget.budget(room, room, cold, [8], 10e6, 1.2)[0]
    assert row["drift"] == pytest.approx([-30e6, -20e6, -10e6])
    assert row["need"] == pytest.approx((50e6 + 10e6 + 30e6) * 1.1)


@pytest.mark.parametrize("shift", [(40e6, 0.0, 5e6), (5e6, 0.0, 40e6)])
def test_largest_drift_either_end(shift):
    room = table()
    row = osc_budget.budget(room, table(shift=shift), room, [8], 0.0, 1.2)[0]
    assert row["need"] == pytest.approx((50e6 + 40e6) * 1.1)


@pytest.mark.parametrize("first, second", [(6, 9), (9, 6)])
def test_worst_band_either_order(first, second, capsys):
    room = table()
    cold = table()
    for band, extra in ((first, 20e6), (second, 10e6)):
        cold[band] = (cold[band][0], cold[band][1] + extra)
    osc_budget.print_table(osc_budget.budget(room, cold, room, [first, second], 0.0, 1.14), 1.14)
    text = capsys.readouterr().out
    assert "worst_band = %d" % first in text
    assert "margin_min_mhz = %.1f" % (85.5 - (50 + 20) * 1.1) in text


def test_missing_band_raises():
    room = table()
    with pytest.raises(ValueError, match="band 11"):
        osc_budget.budget(room, table(bands=range(11)), room, [11], 10e6, 1.2)


def test_band_zero_has_no_step():
    room = table()
    with pytest.raises(ValueError):
        osc_budget.budget(room, room, room, [0], 10e6, 1.2)


@pytest.mark.parametrize("vdd", [0.9, 1.4])
def test_window_far_outside_the_table_raises(vdd):
    room = table()
    with pytest.raises(ValueError, match="covers"):
        osc_budget.budget(room, room, room, [8], 10e6, vdd)


@pytest.mark.parametrize("text", [
    "freq band vctrl\n8 0.30 1e10\n",
    "band vctrl_v frequency_hz\n8 0.30\n",
    "band vctrl_v frequency_hz\n8 0.30 nan\n",
    "band vctrl_v frequency_hz\n8 0.30 1e10\n8 0.30 1e10\n",
    "band vctrl_v frequency_hz\n",
    "",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        osc_budget.read_tuning(str(path))


def test_repeated_point_raises(tmp_path):
    rows = table()
    volts, hertz = rows[8]
    rows[8] = (np.array([0.3, 0.6, 0.6]), hertz)
    with pytest.raises(ValueError, match="twice"):
        osc_budget.read_tuning(write(tmp_path / "room.txt", rows))


def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    room = write(tmp_path / "room.txt", table())
    cold = write(tmp_path / "cold.txt", table(shift=(30e6, 20e6, 10e6)))
    hot = write(tmp_path / "hot.txt", table())
    osc_budget.main([room, cold, hot, "--vdd", "1.14", "--count-mhz", "10", "--bands", "7-8"])
    text = capsys.readouterr().out
    # drift 30.5, 21.0, 11.5 MHz at 0.285, 0.57, 0.855 V
    assert "| 8 | 10.0910 | 300 | 100.0 | 30.5, 21.0, 11.5 | 30.5 | 99.6 | 85.5 | -14.1 |" in text
    assert "window_over_need_min = 0.859" in text


def test_command_line_under_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.26")
    room = write(tmp_path / "room.txt", table())
    osc_budget.main([room, room, room, "--count-mhz", "10", "--bands", "8-8"])
    text = capsys.readouterr().out
    assert "window_v = 0.3150 to 0.9450" in text
    assert "| 8 | 10.1090 | 300 | 100.0 | 0.0, 0.0, 0.0 | 0.0 | 66.0 | 94.5 | 28.5 |" in text


def test_missing_vdd_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    room = write(tmp_path / "room.txt", table())
    with pytest.raises(ValueError, match="no vdd"):
        osc_budget.main([room, room, room])


@pytest.mark.parametrize("text", ["", "1.2V", "nan", "inf", "0", "-1.14", "one"])
def test_garbled_vdd_raises(text):
    with pytest.raises(ValueError):
        osc_budget.read_vdd(text, {})
    with pytest.raises(ValueError):
        osc_budget.read_vdd(None, {"SIGNOFF_VDD": text})


def test_vdd_from_either_source():
    assert osc_budget.read_vdd("1.14", {}) == pytest.approx(1.14)
    assert osc_budget.read_vdd(None, {"SIGNOFF_VDD": "1.26"}) == pytest.approx(1.26)
    assert osc_budget.read_vdd("1.26", {"SIGNOFF_VDD": "1.26"}) == pytest.approx(1.26)


@pytest.mark.parametrize("argument, environment", [("1.14", "1.26"), ("1.26", "1.14")])
def test_vdd_sources_disagree_raises(argument, environment):
    with pytest.raises(ValueError, match="disagrees"):
        osc_budget.read_vdd(argument, {"SIGNOFF_VDD": environment})


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        osc_budget.main([str(tmp_path / "none.txt")] * 3 + ["--vdd", "1.2"])


# two-table form: the tables at both ends of the temperature range

def grid_table(step=100e6, gain=300e6, offset=0.0, slope_change=0.0, bands=range(16)):
    volts = np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    return {band: (volts, 10.9e9 - step * band + gain * (volts - 0.6) + offset + slope_change * (volts - 0.6))
            for band in bands}


def test_travel_known_answer():
    # cold 60 MHz above hot at 0.6 V, falling 40 MHz/V with vctrl, gains 280 and 320 MHz/V
    cold = grid_table(offset=60e6, gain=280e6)
    hot = grid_table(gain=320e6)
    rows = osc_budget.travel({-40.0: cold, 125.0: hot}, [8], 10e6, 1.2)
    by_end = {row["calibration"]: row for row in rows}
    assert sorted(by_end) == [-40.0, 125.0]
    # drift 60 - 40 x (v - 0.6): 72, 60, 48 MHz at 0.3, 0.6, 0.9 V
    assert by_end[-40.0]["drift"] == pytest.approx([72e6, 60e6, 48e6])
    assert by_end[125.0]["drift"] == pytest.approx([-72e6, -60e6, -48e6])
    assert by_end[-40.0]["gain"] == pytest.approx(280e6)
    assert by_end[125.0]["gain"] == pytest.approx(320e6)
    # (50 + 10 + 72) x 1.1 = 145.2 against 84 and 96 MHz
    assert by_end[-40.0]["need"] == pytest.approx(145.2e6)
    assert by_end[-40.0]["margin"] == pytest.approx(84e6 - 145.2e6)
    assert by_end[125.0]["margin"] == pytest.approx(96e6 - 145.2e6)


@pytest.mark.parametrize("order", [(-40.0, 125.0), (125.0, -40.0)])
def test_travel_same_rows_in_either_order(order):
    tables = {-40.0: grid_table(offset=60e6, gain=280e6), 125.0: grid_table(gain=320e6)}
    rows = osc_budget.travel({t: tables[t] for t in order}, [7, 8], 10e6, 1.2)
    worst = min(rows, key=lambda row: row["margin"])
    assert worst["calibration"] == -40.0
    assert worst["margin"] == pytest.approx(84e6 - 145.2e6)
    assert len(rows) == 4


@pytest.mark.parametrize("vdd, bottom, top", [(1.14, 0.285, 0.855), (1.26, 0.315, 0.945)])
def test_travel_window_follows_vdd(vdd, bottom, top):
    table = grid_table()
    row = osc_budget.travel({-40.0: table, 125.0: table}, [8], 0.0, vdd)[0]
    assert row["window"] == pytest.approx((0.5 * vdd - bottom) * 300e6)
    assert row["drift"] == pytest.approx([0.0, 0.0, 0.0])
    assert row["need"] == pytest.approx(50e6 * 1.1)


@pytest.mark.parametrize("first, second", [(40e6, 30e6), (30e6, 40e6)])
def test_neighbour_step_takes_the_larger(first, second):
    volts = np.array([0.3, 0.6, 0.9])
    table = {7: (volts, np.full(3, 10.0e9 + first)), 8: (volts, np.full(3, 10.0e9)),
             9: (volts, np.full(3, 10.0e9 - second))}
    assert osc_budget.neighbour_step(table, 8, 1.2, "t") == pytest.approx(40e6)
    # an edge band has one measured neighbour
    assert osc_budget.neighbour_step(table, 9, 1.2, "t") == pytest.approx(second)


def test_travel_needs_two_tables_and_the_band():
    table = grid_table(bands=range(7, 9))
    with pytest.raises(ValueError, match="two temperatures"):
        osc_budget.travel({-40.0: table}, [8], 10e6, 1.2)
    with pytest.raises(ValueError, match="band 9"):
        osc_budget.travel({-40.0: table, 125.0: table}, [9], 10e6, 1.2)
    with pytest.raises(ValueError, match="neighbour"):
        osc_budget.travel({-40.0: grid_table(bands=[8]), 125.0: grid_table(bands=[8])}, [8], 10e6, 1.2)


def test_local_gain_known_answer():
    # 300 MHz/V with a 0.1 V segment at 0.5 to 0.6 V of 390 MHz/V
    volts = np.array([0.3, 0.4, 0.5, 0.57, 0.6, 0.7, 0.8, 0.9])
    hertz = 10e9 + 300e6 * (volts - 0.3)
    hertz[volts >= 0.6] += 9e6
    hertz[3] += 4e6
    table = {8: (volts, hertz)}
    gains = osc_budget.local_gain(table, [8], 1.2)
    average = (hertz[-1] - hertz[0]) / 0.6
    assert average == pytest.approx(315e6)
    # the 0.57 V point is passed over
    assert gains[8] == pytest.approx(np.array([300e6, 390e6, 300e6, 300e6]) / 315e6)


def test_local_gain_chord_follows_vdd():
    volts = np.array([0.285, 0.4, 0.5, 0.6, 0.7, 0.8, 0.855])
    hertz = 10e9 + 300e6 * volts + 200e6 * (volts - 0.5) ** 2
    gains = osc_budget.local_gain({3: (volts, hertz)}, [3], 1.14)
    chord = (hertz[-1] - hertz[0]) / 0.57
    slopes = np.diff(hertz[1:6]) / 0.1
    assert gains[3] == pytest.approx(slopes / chord)
    assert gains[3][0] < gains[3][-1]


@pytest.mark.parametrize("volts", [(0.3, 0.4, 0.5, 0.6, 0.7, 0.9), (0.3, 0.5, 0.6, 0.7, 0.8, 0.9)])
def test_local_gain_missing_point_raises(volts):
    volts = np.array(volts)
    with pytest.raises(ValueError, match="lacks"):
        osc_budget.local_gain({8: (volts, 10e9 + 300e6 * volts)}, [8], 1.2)


def test_local_gain_flat_band_raises():
    volts = np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    with pytest.raises(ValueError, match="does not tune"):
        osc_budget.local_gain({8: (volts, np.full(7, 10e9))}, [8], 1.2)
