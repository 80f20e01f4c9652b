import pytest

from tools import osc_budget

POINTS = (0.3, 0.6, 0.9)


def table(step=100e6, gain=300e6, shift=(0.0, 0.0, 0.0), bands=range(16)):
    return {(band, vctrl): 10.9e9 - step * band + gain * (vctrl - 0.6) + offset
            for band in bands for vctrl, offset in zip(POINTS, shift)}


def write(path, rows, header="band vctrl_v frequency_hz"):
    lines = [header] + [f"{band} {vctrl:.2f} {value:.6e}" for (band, vctrl), value in sorted(rows.items())]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_known_answer():
    room = table()
    cold = table(shift=(30e6, 20e6, 10e6))
    hot = table(shift=(-20e6, -10e6, 0.0))
    rows = osc_budget.budget(room, cold, hot, [8], 10e6)
    row = rows[0]
    assert row["step"] == pytest.approx(100e6)
    assert row["gain"] == pytest.approx(300e6)
    assert row["drift"] == pytest.approx([50e6, 30e6, 10e6])
    # (50 + 10 + 50) x 1.1 against 0.3 V x 300 MHz/V
    assert row["need"] == pytest.approx(121e6)
    assert row["window"] == pytest.approx(90e6)
    assert row["margin"] == pytest.approx(-31e6)


def test_cold_and_hot_swapped_flip_the_drift():
    room = table()
    cold = table(shift=(30e6, 20e6, 10e6))
    row = osc_budget.budget(room, room, cold, [8], 10e6)[0]
    assert row["drift"] == pytest.approx([-30e6, -20e6, -10e6])
    assert row["need"] == pytest.approx((50e6 + 10e6 + 30e6) * 1.1)


@pytest.mark.parametrize("shift", [(40e6, 0.0, 5e6), (5e6, 0.0, 40e6)])
def test_largest_drift_either_end(shift):
    room = table()
    row = osc_budget.budget(room, table(shift=shift), room, [8], 0.0)[0]
    assert row["need"] == pytest.approx((50e6 + 40e6) * 1.1)


@pytest.mark.parametrize("first, second", [(6, 9), (9, 6)])
def test_worst_band_either_order(first, second, capsys):
    room = table()
    cold = dict(room)
    for vctrl in POINTS:
        cold[(first, vctrl)] += 20e6
        cold[(second, vctrl)] += 10e6
    osc_budget.print_table(osc_budget.budget(room, cold, room, [first, second], 0.0))
    text = capsys.readouterr().out
    assert "worst_band = %d" % first in text
    assert "margin_min_mhz = %.1f" % (90 - (50 + 20) * 1.1) in text


def test_missing_band_raises():
    room = table()
    with pytest.raises(ValueError, match="band 11"):
        osc_budget.budget(room, table(bands=range(11)), room, [11], 10e6)


def test_band_zero_has_no_step():
    room = table()
    with pytest.raises(ValueError):
        osc_budget.budget(room, room, room, [0], 10e6)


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


def test_command_line(tmp_path, capsys):
    room = write(tmp_path / "room.txt", table())
    cold = write(tmp_path / "cold.txt", table(shift=(30e6, 20e6, 10e6)))
    hot = write(tmp_path / "hot.txt", table())
    osc_budget.main([room, cold, hot, "--count-mhz", "10", "--bands", "7-8"])
    text = capsys.readouterr().out
    assert "| 8 | 10.1000 | 300 | 100.0 | 30.0, 20.0, 10.0 | 99.0 | 90.0 | -9.0 |" in text
    assert "window_over_need_min = 0.909" in text


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        osc_budget.main([str(tmp_path / "none.txt")] * 3)
