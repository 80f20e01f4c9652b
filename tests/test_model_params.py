import numpy as np
import pytest

from model import params

SYNTHETIC = params.ROOT / "tests" / "cases" / "model_synthetic.params"


def synthetic_text():
    return SYNTHETIC.read_text()


def test_synthetic_file_matches_its_generator():
    assert synthetic_text() == params.format_params(params.synthetic())


def test_synthetic_values():
    read = params.read(SYNTHETIC)
    assert read.corner == "tt"
    assert read.vdd == 1.2
    assert read.r_ohm == 6000 and read.c1_f == 50e-12 and read.c2_f == 3.9e-12
    assert read.overlap_s == params.OPTIONAL_SCALARS["overlap_s"]
    assert sorted(read.tune) == list(range(16))
    vctrl, freq = read.tune[8]
    assert vctrl.size == 21 and vctrl[0] == pytest.approx(0.1) and vctrl[-1] == pytest.approx(1.1)
    assert np.interp(0.6, vctrl, freq) == pytest.approx(10.1e9)
    assert np.interp(0.6, *read.tune[0]) - np.interp(0.6, *read.tune[15]) == pytest.approx(1.5e9)
    assert np.polyfit(vctrl, freq, 1)[0] == pytest.approx(330e6)
    vctrl, i_up, i_dn = read.pump[20]
    assert np.interp(0.6, vctrl, i_up) == pytest.approx(200e-6)
    assert np.interp(0.1, vctrl, i_dn) == pytest.approx(100e-6)
    assert np.interp(1.1, vctrl, i_up) == pytest.approx(100e-6)
    vctrl, icp, offset = read.pulse[12]
    assert np.all(icp == pytest.approx(120e-6)) and np.all(offset == 0)
    assert read.preset_tap == {1: (0.3, 2300.0), 2: (0.6, 2300.0), 3: (0.9, 2300.0)}


def test_round_trip(tmp_path):
    first = params.read(SYNTHETIC)
    first.scalars["overlap_s"] = 1.5e-10
    first.pulse[20][2][:] = 7e-12
    path = tmp_path / "copy.params"
    params.write(first, path)
    second = params.read(path)
    assert second.overlap_s == 1.5e-10
    assert np.all(second.pulse[20][2] == 7e-12)
    assert params.format_params(second) == path.read_text()


def test_rows_of_one_band_may_be_apart():
    lines = synthetic_text().splitlines()
    rows = [line for line in lines if line.startswith("tune 3 ")]
    others = [line for line in lines if not line.startswith("tune 3 ")]
    read = params.parse("\n".join(others + rows))
    assert read.tune[3][0].size == 21


def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize(
    "start, new, message",
    [
        ("vdd ", "vdd 1.2 volts", "takes one number"),
        ("vdd ", "vdd one", "not a number"),
        ("r_ohm ", "r_ohm nan", "not finite"),
        ("tune 4 0.1 ", "tune 4 0.1", "tune takes"),
        ("tune 4 0.1 ", "tune 4.5 0.1 9e9", "not an integer"),
        ("tune 4 0.1 ", "tune 16 0.1 9e9", "outside 0 to 15"),
        ("pump 20 0.05 ", "pump 0 0.05 1e-6 1e-6", "outside 1 to 31"),
        ("pulse 20 0.3 ", "pulse 20 0.3 2e-4", "pulse takes"),
        ("preset_tap 2 ", "preset_tap 2 0.6 -5", "must be positive"),
        ("window_up_s ", "window_z 1e-10", "unknown key"),
        ("window_dn_s ", "window_dn_s -1e-10", "must be positive"),
        ("corner ", "corner tt ss", "corner takes one word"),
    ],
)
def test_garbled_line_raises(start, new, message):
    with pytest.raises(ValueError, match=message):
        params.parse(replace_line(synthetic_text(), start, new))


@pytest.mark.parametrize("key", ["corner ", "vdd ", "c2_f ", "div_delay_s ", "window_up_s ", "window_dn_s ", "vctrl_high_v ", "preset_tap 3 "])
def test_missing_key_raises(key):
    with pytest.raises(ValueError, match="lacks"):
        params.parse(replace_line(synthetic_text(), key, None))


@pytest.mark.parametrize("kind", ["tune ", "pump ", "pulse "])
def test_missing_table_raises(kind):
    kept = [line for line in synthetic_text().splitlines() if not line.startswith(kind)]
    with pytest.raises(ValueError, match=f"lacks .*{kind.strip()}"):
        params.parse("\n".join(kept))


def test_duplicate_key_raises():
    with pytest.raises(ValueError, match="given twice"):
        params.parse(synthetic_text() + "vdd 1.1\n")


def test_band_with_four_points_raises():
    kept = [line for line in synthetic_text().splitlines()
            if not (line.startswith("tune 7 ") and float(line.split()[2]) > 0.26)]
    with pytest.raises(ValueError, match="tune band 7 has 4 points"):
        params.parse("\n".join(kept))


def test_band_with_five_points_passes():
    kept = [line for line in synthetic_text().splitlines()
            if not (line.startswith("tune 7 ") and float(line.split()[2]) > 0.31)]
    assert params.parse("\n".join(kept)).tune[7][0].size == 5


@pytest.mark.parametrize("swap", [False, True])
def test_unsorted_vctrl_raises(swap):
    lines = synthetic_text().splitlines()
    low = lines.index(next(line for line in lines if line.startswith("tune 5 0.4 ")))
    if swap:
        lines[low], lines[low + 1] = lines[low + 1], lines[low]
        with pytest.raises(ValueError, match="tune band 5: vctrl is not rising"):
            params.parse("\n".join(lines))
    else:
        assert params.parse("\n".join(lines)).tune[5][0].size == 21


def test_repeated_vctrl_raises():
    text = synthetic_text().replace("pump 8 0.1 ", "pump 8 0.05 ")
    with pytest.raises(ValueError, match="pump code 8: vctrl is not rising"):
        params.parse(text)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        params.read(tmp_path / "none.params")


def test_check_command(tmp_path, capsys):
    assert params.main(["check", str(SYNTHETIC)]) == 0
    assert "16 bands, 9 pump codes, 9 pulse codes" in capsys.readouterr().out
    broken = tmp_path / "broken.params"
    broken.write_text(synthetic_text().replace("c1_f 5e-11", "c1_f"))
    assert params.main(["check", str(broken)]) == 1
    assert params.main(["check", str(tmp_path / "none.params")]) == 1


# tables at other temperatures

def with_temperatures(temperatures=(-40.0, 125.0), corner_c=27.0, shift_hz_per_k=-0.36e6):
    values = params.synthetic()
    values.scalars["temp_c"] = corner_c
    values.tune_temps = {t: {band: (volts, hertz + shift_hz_per_k * (t - corner_c))
                             for band, (volts, hertz) in values.tune.items()} for t in temperatures}
    return values


def test_temperature_tables_round_trip(tmp_path):
    path = tmp_path / "temps.params"
    params.write(with_temperatures(), path)
    read = params.read(path)
    assert read.temp_c == 27.0
    assert sorted(read.tune_temps) == [-40.0, 125.0]
    # 67 K below 27 C at -0.36 MHz/K
    assert np.interp(0.6, *read.tune_temps[-40.0][8]) == pytest.approx(10.1e9 + 24.12e6)
    assert np.interp(0.6, *read.tune_temps[125.0][8]) == pytest.approx(10.1e9 - 35.28e6)
    again = params.parse(params.format_params(read))
    assert params.format_params(again) == params.format_params(read)


def test_file_without_temperature_tables_reads_as_before():
    read = params.read(SYNTHETIC)
    assert read.tune_temps == {}
    assert "temp_c" not in read.scalars


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("temp_c 27\n", ""), "need temp_c"),
    (lambda text: text.replace("temp_c 27\n", "temp_c 125\n"), "corner's own 125"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tune_temp -40 3 ")),
     "bands"),
    (lambda text: text + "tune_temp 85 3 0.5 1e10\n", "more than 2"),
    (lambda text: text + "tune_temp -40 3 0.5\n", "tune_temp takes"),
    (lambda text: text + "tune_temp cold 3 0.5 1e10\n", "not a number"),
    (lambda text: text + "tune_temp -40 16 0.5 1e10\n", "outside"),
    (lambda text: text + "tune_temp -40 3 0.5 -1e10\n", "positive"),
])
def test_broken_temperature_tables_raise(tmp_path, change, message):
    path = tmp_path / "temps.params"
    params.write(with_temperatures(), path)
    with pytest.raises(ValueError, match=message):
        params.parse(change(path.read_text()))


# vctrl node table

def with_node(volts=(0.2, 0.6, 1.0), farads=(7.0e-12, 6.0e-12, 5.0e-12)):
    values = params.synthetic()
    values.node_c2 = (np.array(volts), np.array(farads))
    return values


def test_node_table_round_trip(tmp_path):
    path = tmp_path / "node.params"
    params.write(with_node(), path)
    read = params.read(path)
    assert read.c2_at(0.6) == pytest.approx(6.0e-12)
    assert read.c2_at(0.4) == pytest.approx(6.5e-12)
    assert read.c2_at(0.8) == pytest.approx(5.5e-12)
    # held at the ends, not extrapolated
    assert read.c2_at(0.0) == pytest.approx(7.0e-12)
    assert read.c2_at(1.2) == pytest.approx(5.0e-12)
    again = params.parse(params.format_params(read))
    assert params.format_params(again) == params.format_params(read)


def test_file_without_node_table_takes_c2_f():
    read = params.read(SYNTHETIC)
    assert read.node_c2 == ()
    assert read.c2_at(0.3) == read.c2_at(0.9) == 3.9e-12


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "node_c2 0.5\n", "node_c2 takes"),
    (lambda text: text + "node_c2 0.5 big\n", "not a number"),
    (lambda text: text + "node_c2 0.7 -1e-12\n", "positive"),
    (lambda text: text.replace("node_c2 1 5e-12\n", "node_c2 0.4 5e-12\n"), "not rising"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith(("node_c2 1 ", "node_c2 0.6 "))) + "\n", "needs 2"),
])
def test_broken_node_table_raises(tmp_path, change, message):
    path = tmp_path / "node.params"
    params.write(with_node(), path)
    with pytest.raises(ValueError, match=message):
        params.parse(change(path.read_text()))


def with_outer():
    values = params.read(SYNTHETIC)
    for code, (vctrl, icp, _) in values.pulse.items():
        values.pulse_outer[code] = (vctrl, 0.6 * icp, np.full(vctrl.size, 2e-15),
                                    0.7 * icp, np.full(vctrl.size, -3e-15))
    return values


def test_outer_lines_round_trip(tmp_path):
    path = tmp_path / "outer.params"
    params.write(with_outer(), path)
    read = params.read(path)
    vctrl, up_slope, up_charge, dn_slope, dn_charge = read.pulse_outer[20]
    assert np.all(vctrl == read.pulse[20][0])
    assert up_slope == pytest.approx(0.6 * 200e-6)
    assert dn_charge == pytest.approx(-3e-15)
    assert params.format_params(read) == path.read_text()
    # a file without them reads as before
    assert params.read(SYNTHETIC).pulse_outer == {}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pulse_outer 20 0.3 ", "pulse_outer 20 0.3 1e-4 ", 1), "pulse_outer takes"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pulse_outer 20 "))
     + "\n", "pulse_outer has codes"),
    (lambda text: text.replace("pulse_outer 20 0.3 ", "pulse_outer 20 0.31 ", 1), "not at the pulse rows"),
    (lambda text: text.replace("pulse_outer 20 0.3 0.00012", "pulse_outer 20 0.3 -0.00012", 1), "positive"),
])
def test_broken_outer_lines_raise(tmp_path, change, message):
    path = tmp_path / "outer.params"
    params.write(with_outer(), path)
    text = change(path.read_text())
    assert text != path.read_text()
    with pytest.raises(ValueError, match=message):
        params.parse(text)
