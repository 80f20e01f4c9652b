import numpy as np
import pytest

from tools import osc_post

VCTRL = np.array(osc_post.VCTRL_POINTS)
START, SLOT, SETTLE = 3e-9, 5e-9, 3.5e-9


def linear_table(top=10.9e9, step=100e6, kvco=330e6):
    bands = np.arange(osc_post.BANDS)[:, None]
    return top - step * bands + kvco * (VCTRL[None, :] - 0.6)


def test_band_figures_known_answer():
    figures = osc_post.band_figures(linear_table())
    assert figures["f_high_ghz"] == pytest.approx(10.9 + 0.099, abs=1e-9)
    assert figures["f_low_ghz"] == pytest.approx(10.9 - 1.5 - 0.099, abs=1e-9)
    assert figures["kvco_mhz_v"] == pytest.approx(np.full(16, 330.0))
    assert figures["step_min_mhz"] == pytest.approx(100.0)
    assert figures["step_max_mhz"] == pytest.approx(100.0)
    # each band spans 198 MHz, so neighbours share 98 MHz of a 100 MHz step
    assert figures["overlap_steps"] == pytest.approx(0.98)


def test_kvco_sign_follows_control():
    figures = osc_post.band_figures(linear_table(kvco=-330e6))
    assert figures["kvco_mhz_v"] == pytest.approx(np.full(16, -330.0))


@pytest.mark.parametrize("narrow, wide", [(2, 12), (12, 2)])
def test_worst_overlap_either_order(narrow, wide):
    table = linear_table()
    # a wider step below one band leaves less overlap there
    table[narrow + 1:] -= 60e6
    table[wide + 1:] -= 30e6
    figures = osc_post.band_figures(table)
    assert figures["overlap_worst_band"] == narrow
    assert figures["overlap_steps"] == pytest.approx((198 - 160) / 160)
    assert figures["step_max_mhz"] == pytest.approx(160.0)
    assert figures["step_min_mhz"] == pytest.approx(100.0)


def test_gap_is_negative():
    table = linear_table(step=250e6)
    assert osc_post.band_figures(table)["overlap_steps"] == pytest.approx((198 - 250) / 250)


def test_light_msb_reads_as_gap():
    # the MSB carries four steps instead of eight, so band 8 sits above band 7
    codes = np.array([code - 4 * (code >= 8) for code in range(16)])
    table = 10.9e9 - 100e6 * codes[:, None] + 330e6 * (VCTRL[None, :] - 0.6)
    figures = osc_post.band_figures(table)
    assert figures["overlap_steps"] < 0
    assert figures["overlap_worst_band"] == 7
    assert figures["step_min_mhz"] == pytest.approx(-300.0)


@pytest.mark.parametrize("table", [np.ones((15, 3)) * 1e10, np.full((16, 3), np.nan), np.zeros((16, 3))])
def test_bad_table_raises(table):
    with pytest.raises(ValueError):
        osc_post.band_figures(table)


def gray_points():
    points = []
    for code in range(16):
        band = code ^ (code >> 1)
        steps = osc_post.GAIN_POINTS if band == 8 else VCTRL
        points += [(band, vctrl) for vctrl in steps]
    return points


def extra_points(table, bow=0.0):
    # band 8 at 0.45 and 0.75 V, on the straight line plus a bow in Hz
    line = {vctrl: np.interp(vctrl, VCTRL, table[8]) for vctrl in (0.45, 0.75)}
    return {(8, 0.45): line[0.45] + bow, (8, 0.75): line[0.75] + bow}


def synthetic_run(tmp_path, table, drop_point=None, flat_point=None, power_mw=(10.0, 4.0, 12.0), bow=0.0):
    points = gray_points()
    extra = extra_points(table, bow)
    time = np.arange(0, START + len(points) * SLOT, 2e-12)
    slot = np.clip(((time - START) // SLOT).astype(int), 0, len(points) - 1)
    band = np.array([points[i][0] for i in slot])
    vctrl = np.array([points[i][1] for i in slot])
    point_freq = [extra[point] if point in extra else table[point[0], list(VCTRL).index(point[1])]
                  for point in points]
    freq = np.array(point_freq)[slot]
    vd = 0.4 * np.sin(2 * np.pi * np.cumsum(freq) * 2e-12)
    if flat_point is not None:
        vd[slot == flat_point] = 0.01 * vd[slot == flat_point]
    if drop_point is not None:
        band[slot == drop_point] = band[slot == drop_point - 3]
        vctrl[slot == drop_point] = vctrl[slot == drop_point - 3]
    columns = {"time": time, "vd": vd, "vctrl_set": vctrl}
    for bit, name in zip((3, 2, 1, 0), osc_post.BAND_BITS):
        columns[name] = 1.2 * ((band >> bit) & 1)
    for value, name in zip(power_mw, osc_post.POWER_COLUMNS.values()):
        columns[name] = np.full(time.size, value * 1e-3)
    with open(tmp_path / "osc_wave.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.10e")
    (tmp_path / "osc_schedule.txt").write_text(
        f"start_s {START}\nslot_s {SLOT}\nsettle_s {SETTLE}\npoints {len(points)}\nband_high_v 1.2\n"
    )
    (tmp_path / "osc_stress.txt").write_text(
        "hbt xvco.xq1 0.9\nhbt xbuf.xqfp 1.45\nhbt xvco.xqt 1.2\n"
        "mos xvco.xmvp 0.9 1.25 0.9\nmos xvco.xmb3 0.8 1.21 1.2 0.9 1.0 1.2\n"
    )
    return tmp_path


@pytest.fixture(scope="module")
def known_table():
    table = linear_table()
    table[5, 2] += 17e6
    return table


def test_tuning_table_recovers_frequencies(tmp_path, known_table):
    folder = synthetic_run(tmp_path, known_table)
    schedule = osc_post.read_keyed(folder / "osc_schedule.txt")
    wave = osc_post.read_wrdata(folder / "osc_wave.txt", ("vd", "vctrl_set") + osc_post.BAND_BITS)
    table, drift, extra = osc_post.tuning_table(wave, schedule)
    assert table == pytest.approx(known_table, rel=2e-5)
    assert np.abs(drift).max() < 1e6
    assert sorted(extra) == [(8, 0.45), (8, 0.75)]
    assert extra[(8, 0.45)] == pytest.approx(known_table[8, 0] + 0.15 * 330e6, rel=2e-5)


def test_main_prints_figures(tmp_path, known_table, monkeypatch, capsys):
    folder = synthetic_run(tmp_path, known_table)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    osc_post.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["f_high_ghz"]) == pytest.approx(10.999, abs=2e-4)
    assert float(lines["kvco_b5_mhz_v"]) == pytest.approx(330 + 17 / 0.6, abs=0.5)
    assert float(lines["vce_max_v"]) == pytest.approx(1.45)
    assert float(lines["mos_max_v"]) == pytest.approx(1.25)
    assert float(lines["power_osc_mw"]) == pytest.approx(26.0, rel=1e-6)
    assert float(lines["power_outbuf_mw"]) == pytest.approx(12.0, rel=1e-6)
    assert float(lines["kvco_spread"]) == pytest.approx(0.0, abs=2e-3)
    assert (folder / "osc_tuning.txt").read_text().count("\n") == 51


def test_main_prints_gain_spread(tmp_path, known_table, monkeypatch, capsys):
    # band 8 bowed up by 20 MHz at 0.45 and 0.75 V: steps of 49.5 MHz become 69.5, 29.5, 29.5, 69.5
    folder = synthetic_run(tmp_path, known_table, bow=20e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    osc_post.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["kvco_local_max"]) == pytest.approx(69.5 / 49.5, abs=2e-3)
    assert float(lines["kvco_local_min"]) == pytest.approx(29.5 / 49.5, abs=2e-3)
    assert float(lines["kvco_spread"]) == pytest.approx(20 / 49.5, abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_local_gain_known_answer(sign):
    table = linear_table(kvco=sign * 330e6)
    # band 8 steeper in the middle: 30, 60, 60, 30 MHz per 0.15 V step
    table[8] = table[8, 0] + sign * np.array([0.0, 90e6, 180e6])
    extra = {(8, 0.45): table[8, 0] + sign * 30e6, (8, 0.75): table[8, 0] + sign * 150e6}
    gains = osc_post.local_gain(table, extra)
    assert list(gains) == [8]
    assert gains[8] == pytest.approx([2 / 3, 4 / 3, 4 / 3, 2 / 3])


def test_local_gain_missing_point_raises():
    table = linear_table()
    with pytest.raises(ValueError, match="lacks"):
        osc_post.local_gain(table, {(8, 0.45): table[8, 0]})
    with pytest.raises(ValueError):
        osc_post.local_gain(table, {})


@pytest.mark.parametrize("fault, message", [
    ({"drop_point": 20}, "twice"),
    ({"flat_point": 30}, "no oscillation"),
])
def test_bad_point_raises(tmp_path, known_table, fault, message):
    folder = synthetic_run(tmp_path, known_table, **fault)
    schedule = osc_post.read_keyed(folder / "osc_schedule.txt")
    wave = osc_post.read_wrdata(folder / "osc_wave.txt", ("vd", "vctrl_set") + osc_post.BAND_BITS)
    with pytest.raises(ValueError, match=message):
        osc_post.tuning_table(wave, schedule)


def test_window_frequency_known_sine():
    time = np.arange(0, 3e-9, 2e-12)
    value = 0.3 * np.sin(2 * np.pi * 10.3125e9 * time + 0.4)
    assert osc_post.window_frequency(time, value, 1e-9, 3e-9) == pytest.approx(10.3125e9, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_worst_either_order(tmp_path, order):
    lines = ["hbt a 1.2", "hbt b 1.55", "mos c 0.4 1.3", "mos d 1.1 0.2"][::order]
    path = tmp_path / "stress.txt"
    path.write_text("\n".join(lines) + "\n")
    (vce, hbt), (vmos, mos) = osc_post.read_stress(path)
    assert (vce, hbt, vmos, mos) == (1.55, "b", 1.3, "c")


@pytest.mark.parametrize("text", ["hbt a 1.2\n", "hbt a 1.2\nmos b nan\n", "hbt a\nmos b 1\n", "fet a 1\nmos b 1\n", ""])
def test_stress_garbled_raises(tmp_path, text):
    path = tmp_path / "stress.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        osc_post.read_stress(path)


@pytest.mark.parametrize("text", ["", "start_s\n", "start_s 1e-9\nstart_s 2e-9\n", "start_s abc\n"])
def test_schedule_garbled_raises(tmp_path, text):
    path = tmp_path / "schedule.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        osc_post.read_keyed(path)


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        osc_post.main()
