import numpy as np
import pytest

from tools import osc_post

VCTRL = np.array(osc_post.VCTRL_POINTS)
START, SLOT, SETTLE = 3e-9, 5e-9, 3.5e-9
GAIN_BANDS = (0, 8, 15)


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
        steps = osc_post.GAIN_POINTS if band in GAIN_BANDS else VCTRL
        points += [(band, vctrl) for vctrl in steps]
    return points


def bump(height, centre=0.6):
    # triangle 0.1 V wide, so the local gain moves by height / 0.05 V either side of centre
    return lambda vctrl: height * max(0.0, 1 - abs(vctrl - centre) / 0.05)


def extra_points(table, bumps=None):
    # the gain bands between their set points, on the straight line plus a bump in Hz
    bumps = bumps or {}
    extra = {}
    for band in GAIN_BANDS:
        shape = bumps.get(band, bump(0.0))
        for vctrl in osc_post.GAIN_POINTS:
            if vctrl not in osc_post.VCTRL_POINTS:
                extra[(band, vctrl)] = np.interp(vctrl, VCTRL, table[band]) + shape(vctrl)
    return extra


def synthetic_run(tmp_path, table, drop_point=None, flat_point=None, power_mw=(10.0, 4.0, 12.0), bumps=None,
                  gain_bands=GAIN_BANDS):
    points = gray_points()
    extra = extra_points(table, bumps)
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
        + "gain_bands " + " ".join(str(band) for band in gain_bands) + "\n"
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
    assert sorted(extra) == sorted((band, vctrl) for band in GAIN_BANDS for vctrl in osc_post.GAIN_POINTS
                                   if vctrl not in osc_post.VCTRL_POINTS)
    assert extra[(8, 0.45)] == pytest.approx(known_table[8, 0] + 0.15 * 330e6, rel=2e-5)
    assert extra[(15, 0.8)] == pytest.approx(known_table[15, 0] + 0.5 * 330e6, rel=2e-5)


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
    assert (folder / "osc_tuning.txt").read_text().count("\n") == 1 + 48 + 3 * 8


def read_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    osc_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


@pytest.mark.parametrize("dip, peak", [(0, 15), (15, 0), (8, 0)])
def test_main_prints_gain_spread_either_order(tmp_path, known_table, monkeypatch, capsys, dip, peak):
    # bumps at the window's ends move one step each: 1.65 MHz at 0.4 V lowers the 0.4 to 0.45 V gain
    # by a tenth of 330 MHz/V, 2.475 MHz at 0.8 V raises the 0.75 to 0.8 V gain by 0.15
    bumps = {dip: bump(1.65e6, 0.4), peak: bump(2.475e6, 0.8)}
    lines = read_figures(synthetic_run(tmp_path, known_table, bumps=bumps), monkeypatch, capsys)
    assert float(lines["kvco_local_min"]) == pytest.approx(0.9, abs=2e-3)
    assert float(lines["kvco_local_max"]) == pytest.approx(1.15, abs=2e-3)
    assert float(lines["kvco_spread"]) == pytest.approx(0.15, abs=2e-3)


def test_main_spread_takes_the_larger_side(tmp_path, known_table, monkeypatch, capsys):
    # band 8 alone, 0.8 at 0.4 to 0.45 V and 1.05 at 0.75 to 0.8 V, so the spread is 0.2
    bumps = {8: lambda vctrl: bump(3.3e6, 0.4)(vctrl) + bump(0.825e6, 0.8)(vctrl)}
    lines = read_figures(synthetic_run(tmp_path, known_table, bumps=bumps), monkeypatch, capsys)
    assert float(lines["kvco_local_min"]) == pytest.approx(0.8, abs=2e-3)
    assert float(lines["kvco_local_max"]) == pytest.approx(1.05, abs=2e-3)
    assert float(lines["kvco_spread"]) == pytest.approx(0.2, abs=2e-3)


def test_main_fails_when_schedule_lists_other_gain_bands(tmp_path, known_table, monkeypatch):
    folder = synthetic_run(tmp_path, known_table, gain_bands=(0, 8))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(ValueError, match="schedule lists"):
        osc_post.main()


@pytest.mark.parametrize("listed", [(0, 8, 16), (0, 8.5, 15)])
def test_main_fails_on_garbled_gain_bands(tmp_path, known_table, monkeypatch, listed):
    folder = synthetic_run(tmp_path, known_table, gain_bands=listed)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(ValueError, match="not band numbers"):
        osc_post.main()


def fine_extra(table, band, curve):
    points = [vctrl for vctrl in osc_post.GAIN_POINTS if vctrl not in osc_post.VCTRL_POINTS]
    return {(band, vctrl): curve(vctrl) for vctrl in points}


@pytest.mark.parametrize("sign", [1, -1])
def test_local_gain_known_answer(sign):
    table = linear_table(kvco=sign * 330e6)
    # band 8 at half the gain below 0.6 V and one and a half times above, same 0.3 to 0.9 V chord
    start = table[8, 0]
    curve = lambda vctrl: start + sign * 330e6 * (0.5 * (vctrl - 0.3) if vctrl <= 0.6
                                                  else 0.15 + 1.5 * (vctrl - 0.6))
    table[8] = [curve(vctrl) for vctrl in osc_post.VCTRL_POINTS]
    gains = osc_post.local_gain(table, fine_extra(table, 8, curve), [8])
    assert list(gains) == [8]
    assert gains[8] == pytest.approx([0.5] * 4 + [1.5] * 4)


def test_local_gain_missing_point_raises():
    table = linear_table()
    extra = fine_extra(table, 8, lambda vctrl: np.interp(vctrl, VCTRL, table[8]))
    del extra[(8, 0.55)]
    with pytest.raises(ValueError, match="lacks"):
        osc_post.local_gain(table, extra, [8])
    with pytest.raises(ValueError):
        osc_post.local_gain(table, {}, [])
    with pytest.raises(ValueError, match="schedule lists"):
        osc_post.local_gain(table, fine_extra(table, 8, lambda vctrl: 1e10), [0, 8])


def test_local_gain_flat_band_raises():
    table = linear_table()
    table[8] = 1e10
    with pytest.raises(ValueError, match="does not tune"):
        osc_post.local_gain(table, fine_extra(table, 8, lambda vctrl: 1e10), [8])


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
