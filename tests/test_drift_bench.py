import sys

import numpy as np
import pytest

# The benches put benches/ first on the path, where the bench's own name would hide the model package.
saved_path = list(sys.path)
from benches import drift, model as bench  # noqa: E402

sys.path[:] = saved_path


def log(temperature=-40.0, stated=None, thermometer=None, vbe=0.8535):
    stated = temperature if stated is None else stated
    thermometer = 1.0 + 1e-3 * (temperature - 27.0) if thermometer is None else thermometer
    return (f"Circuit: tuning\n\nDoing analysis at TEMP = {stated:.6f} and TNOM = 27.000000\n"
            f"No. of Data Rows : 100\nthermometer_v       =  {thermometer:.6e}\nvbe_v               =  {vbe:.6e}\n")


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_thermometer_reads_the_temperature(temperature):
    reads, vbe = bench.read_thermometer(log(temperature), temperature)
    assert reads == pytest.approx(temperature, abs=1e-6)
    assert vbe == pytest.approx(0.8535)


@pytest.mark.parametrize("text, message", [
    (log(-40.0, stated=27.0), "states"),
    (log(-40.0, thermometer=1.0), "thermometer reads"),
    (log(-40.0, thermometer=0.9329), "thermometer reads"),
    (log(-40.0).replace("Doing analysis", "Analysis"), "does not state"),
    (log(-40.0).replace("vbe_v", "vbe"), "readings of vbe_v"),
    (log(-40.0) + "thermometer_v = 0.933\n", "readings of thermometer_v"),
    ("", "does not state"),
])
def test_thermometer_fails_on_a_wrong_or_missing_reading(text, message):
    with pytest.raises(RuntimeError, match=message):
        bench.read_thermometer(text, -40.0)


@pytest.mark.parametrize("vdd, points", [
    (1.2, [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]),
    (1.14, [0.285, 0.4, 0.5, 0.57, 0.6, 0.7, 0.8, 0.855]),
    (1.26, [0.315, 0.4, 0.5, 0.6, 0.63, 0.7, 0.8, 0.945]),
])
def test_band_points(vdd, points):
    assert drift.band_points(vdd) == pytest.approx(points)


def test_placed_bands_are_linear_in_inverse_square():
    # an ideal bank: 1 / f^2 = a + b band
    a, b = 1 / 10.9e9 ** 2, 0.02 / 10.9e9 ** 2
    exact = {band: (a + b * band) ** -0.5 for band in range(16)}
    placed = drift.placed_bands({band: exact[band] for band in (2, 5, 10, 13)})
    assert [placed[band] for band in range(16)] == pytest.approx([exact[band] for band in range(16)])


def test_placed_bands_refuse_a_rising_frequency():
    with pytest.raises(ValueError, match="do not fall"):
        drift.placed_bands({0: 10.0e9, 5: 10.5e9})
    with pytest.raises(ValueError, match="two or more"):
        drift.placed_bands({0: 10.0e9})


def curve(frequency, gain=330e6):
    volts = np.array([0.3, 0.6, 0.9])
    return volts, frequency + gain * (volts - 0.6)


def test_pickable_takes_measured_and_placed_bands():
    mid = {band: 10.9e9 - 100e6 * band for band in range(16)}
    # targets 10.0 and 10.3125 GHz: bands whose 0.3 to 0.9 V span plus a step holds a target
    guessed = drift.pickable({}, mid, 1.2)
    measured = drift.pickable({band: curve(mid[band]) for band in range(16)}, mid, 1.2)
    # 120 MHz of flat guess either side plus a step of 100 MHz, against 99 MHz of measured span:
    # band 11 (9.8 GHz) comes within 220 MHz of 10.0 GHz but not within 199 MHz
    assert guessed == list(range(4, 12))
    assert measured == list(range(4, 11))


def thermometer_runs(monkeypatch, cold, hot):
    monkeypatch.setattr(bench, "THERMOMETERS", {"a_m40_0": (-40.0, cold), "a_m40_1": (-40.0, cold),
                                               "a_125_0": (125.0, hot)})


def test_thermometers_give_the_tempco(monkeypatch):
    thermometer_runs(monkeypatch, 0.8535, 0.6895)
    tempco, runs = drift.thermometers()
    assert tempco == pytest.approx(-0.164 / 165)
    assert runs == 3


@pytest.mark.parametrize("cold, hot", [(0.6895, 0.8535), (0.79, 0.79), (0.90, 0.40)])
def test_thermometers_refuse_a_wrong_tempco(monkeypatch, cold, hot):
    thermometer_runs(monkeypatch, cold, hot)
    with pytest.raises(RuntimeError, match="mV/K"):
        drift.thermometers()


def test_thermometers_need_both_temperatures(monkeypatch):
    monkeypatch.setattr(bench, "THERMOMETERS", {"a_m40_0": (-40.0, 0.85)})
    with pytest.raises(RuntimeError, match="read"):
        drift.thermometers()


def test_report_prints_the_worse_end(capsys):
    volts = np.array(drift.band_points(1.2))
    tables = {-40.0: {}, 125.0: {}}
    for band in (7, 8, 9):
        base = 10.9e9 - 100e6 * band
        tables[-40.0][band] = (volts, base + 60e6 + 280e6 * (volts - 0.6))
        tables[125.0][band] = (volts, base + 320e6 * (volts - 0.6))
    drift.report(tables, [7, 8, 9], 1.2)
    text = capsys.readouterr().out
    assert "drift_budget_calibration_c = -40" in text
    assert "step_max_mhz = 100.00" in text
    # drift 60 - 40 (v - 0.6) MHz, largest 72 MHz at 0.3 V
    assert "drift_max_mhz = 72.00" in text
    # one search count at 322.27 MHz is 10.07 MHz: 84 - (50 + 10.07 + 72) x 1.1
    assert f"drift_budget_margin_mhz = {84 - (50 + 10.0708 + 72) * 1.1:.2f}" in text
    assert "kvco_local_min_m40 = 1.0000" in text
    assert "kvco_local_max_125 = 1.0000" in text


def test_report_fails_on_an_unmeasured_band():
    volts = np.array(drift.band_points(1.2))
    tables = {-40.0: {8: (volts, 10e9 + 300e6 * volts)}, 125.0: {}}
    with pytest.raises(RuntimeError, match="not measured at 125 C"):
        drift.report(tables, [8], 1.2)


def mids_and_tables(cold_drift, hot_drift):
    placed = {band: 10.9e9 - 100e6 * band for band in range(16)}
    tables = {-40.0: {}, 125.0: {}}
    for band, drift_hz in ((4, cold_drift), (8, hot_drift)):
        tables[-40.0][band] = curve(placed[band])
        tables[125.0][band] = curve(placed[band] + drift_hz)
    return placed, tables


@pytest.mark.parametrize("low, high", [(-20e6, -10e6), (-10e6, -20e6)])
def test_placed_at_moves_the_other_end_by_the_nearest_drift(low, high):
    placed, tables = mids_and_tables(low, high)
    mids = drift.placed_at(placed, tables, 1.2)
    assert mids[-40.0] == placed
    # band 6 lies as near to 4 as to 8 and takes the lower band's drift
    for band, shift in ((0, low), (4, low), (6, low), (7, high), (15, high)):
        assert mids[125.0][band] == pytest.approx(placed[band] + shift, abs=1.0)


def test_placed_at_takes_no_drift_before_any_band_is_measured():
    placed = {band: 10.9e9 - 100e6 * band for band in range(16)}
    mids = drift.placed_at(placed, {-40.0: {}, 125.0: {}}, 1.2)
    assert mids[125.0] == placed


def test_placed_at_refuses_a_band_measured_at_one_end():
    placed, tables = mids_and_tables(-20e6, -10e6)
    del tables[125.0][8]
    with pytest.raises(ValueError, match="differ"):
        drift.placed_at(placed, tables, 1.2)


def fake_tuning(calls, hot_drift):
    """run_tuning on an ideal bank: 10.9 GHz less 100 MHz a band, 300 MHz/V, and hot_drift at 125 C."""
    def run(base, name, plan, settle, temperature):
        calls.append((name, temperature, [band for band, _ in plan]))
        shift = hot_drift if temperature > 0 else 0.0
        found = {}
        for band, points in plan:
            volts = np.array(sorted(set(points)))
            found[band] = (volts, 10.9e9 - 100e6 * band + shift + 300e6 * (volts - 0.6))
        return found
    return run


def test_tuning_places_at_one_end_and_finds_a_band_through_the_drift(monkeypatch):
    calls = []
    # 125 C lies a whole band step below -40 C, so band 3 is picked only there
    monkeypatch.setattr(bench, "run_tuning", fake_tuning(calls, -100e6))
    monkeypatch.setattr(drift.loopbench, "RUNS", 2)
    tables, picked = drift.tuning(None, 1.2)
    placing = [(name, temperature) for name, temperature, _ in calls if name.startswith("place")]
    assert placing == [("place_m40_0", -40.0)]
    rounds = sorted({name.split("_")[0] for name, _, _ in calls if name.startswith("bands")})
    assert rounds == ["bands0", "bands1"]
    assert sorted(band for name, t, bands in calls if name.startswith("bands1") and t > 0 for band in bands) == [3]
    assert picked == list(range(3, 11))
    assert sorted(tables[125.0]) == sorted(tables[-40.0]) == list(range(3, 12))
