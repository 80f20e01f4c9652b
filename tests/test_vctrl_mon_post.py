import numpy as np
import pytest

from tools import vctrl_mon_post as post
from tools.pump_post import C2

VDD = 1.2
STEP = 10e-9


def synthetic(thresholds=None, kicks=None, supply_ua=10.0, scale=1.0):
    """A ramp 0.6 -> 0.95 -> 0.25 -> 0.6 V at 10 mV/us and outputs that switch at the given
    vctrl thresholds, with charge kicks (C) as 20 ns current pulses at the switching instants."""
    thresholds = thresholds or {"high_rising": 0.906, "high_falling": 0.896,
                                "low_falling": 0.294, "low_rising": 0.304}
    kicks = kicks or {}
    corners = np.array([0, 35e-6, 105e-6, 140e-6])
    levels = np.array([0.6, 0.95, 0.25, 0.6])
    time = np.arange(0, corners[-1] + STEP / 2, STEP)
    vctrl = np.interp(time, corners, levels)
    rising = np.gradient(vctrl) > 0

    high = np.zeros_like(time)
    state = False
    low = np.zeros_like(time)
    flag = False
    instants = {}
    for index, value in enumerate(vctrl):
        if not state and rising[index] and value >= thresholds["high_rising"]:
            state = True
            instants["high_rising"] = time[index]
        elif state and not rising[index] and value <= thresholds["high_falling"]:
            state = False
            instants["high_falling"] = time[index]
        if not flag and not rising[index] and value <= thresholds["low_falling"]:
            flag = True
            instants["low_falling"] = time[index]
        elif flag and rising[index] and value >= thresholds["low_rising"]:
            flag = False
            instants["low_rising"] = time[index]
        high[index] = VDD if state else 0.0
        low[index] = VDD if flag else 0.0

    # the gates' own current on the ramp, 20 fF times the slope, then the kicks
    isense = 20e-15 * np.gradient(vctrl, time)
    for name, charge in kicks.items():
        pulse = (time >= instants[name] - STEP) & (time < instants[name] + 20e-9 - STEP)
        isense[pulse] += charge / 20e-9
    return {
        "time": time, "vctrl": vctrl,
        "t25": np.full_like(time, 0.3), "t75": np.full_like(time, 0.9),
        "vctrl_low": low, "vctrl_high": high, "isense": isense,
        "iddm": np.full_like(time, -supply_ua * 1e-6), "cscale_v": np.full_like(time, scale),
        "vddm": np.full_like(time, VDD),
    }


def test_thresholds_known_answer():
    result = post.figures(synthetic())
    assert result["high_rising_v"] == pytest.approx(0.906, abs=2e-4)
    assert result["high_falling_v"] == pytest.approx(0.896, abs=2e-4)
    assert result["low_falling_v"] == pytest.approx(0.294, abs=2e-4)
    assert result["low_rising_v"] == pytest.approx(0.304, abs=2e-4)
    assert result["hysteresis_high_mv"] == pytest.approx(10.0, abs=0.3)
    assert result["hysteresis_low_mv"] == pytest.approx(10.0, abs=0.3)
    assert result["high_falling_error_mv"] == pytest.approx(-4.0, abs=0.2)
    assert result["supply_ua"] == pytest.approx(10.0)


def test_swapped_hysteresis_reads_negative():
    # a comparator whose rising threshold sits below its falling one
    thresholds = {"high_rising": 0.896, "high_falling": 0.900, "low_falling": 0.294, "low_rising": 0.304}
    result = post.figures(synthetic(thresholds))
    assert result["hysteresis_high_mv"] == pytest.approx(-4.0, abs=0.3)


@pytest.mark.parametrize("high, low", [(0.915, 0.292), (0.905, 0.28)])
def test_worst_threshold_error_either_comparator(high, low):
    thresholds = {"high_rising": high, "high_falling": 0.896, "low_falling": low, "low_rising": 0.304}
    result = post.figures(synthetic(thresholds))
    expected = max(abs(high - 0.9), abs(low - 0.3)) * 1e3
    assert result["threshold_error_mv"] == pytest.approx(expected, abs=0.2)
    assert result["threshold_error_worst"] == ("high_rising" if high - 0.9 > 0.3 - low else "low_falling")


def test_kick_known_answer():
    result = post.figures(synthetic(kicks={"low_rising": 0.5e-15}))
    assert result["kick_charge_fc"] == pytest.approx(0.5, rel=0.05)
    assert result["kick_step_mv"] == pytest.approx(0.5e-15 / C2 * 1e3, rel=0.05)
    assert result["kick_worst"] == "low_rising"


@pytest.mark.parametrize("first, second", [(0.2e-15, -0.6e-15), (-0.6e-15, 0.2e-15)])
def test_largest_kick_either_order_and_sign(first, second):
    result = post.figures(synthetic(kicks={"high_rising": first, "high_falling": second}))
    assert result["kick_charge_fc"] == pytest.approx(0.6, rel=0.05)
    assert result["kick_worst"] == ("high_falling" if abs(second) > abs(first) else "high_rising")


def test_kick_scales_with_capacitor_corner():
    result = post.figures(synthetic(kicks={"high_rising": 0.5e-15}, scale=1.25))
    assert result["kick_step_mv"] == pytest.approx(0.5e-15 / (1.25 * C2) * 1e3, rel=0.05)


def test_ramp_current_alone_is_no_kick():
    assert post.figures(synthetic())["kick_charge_fc"] < 0.005


def test_missing_crossing_fails():
    thresholds = {"high_rising": 0.99, "high_falling": 0.896, "low_falling": 0.294, "low_rising": 0.304}
    with pytest.raises(ValueError):
        post.figures(synthetic(thresholds))


def test_extra_crossing_fails():
    wave = synthetic()
    wave["vctrl_low"][1000:1010] = VDD
    with pytest.raises(ValueError, match="crossings"):
        post.figures(wave)


def test_half_swing_output_fails():
    wave = synthetic()
    wave["vctrl_high"] = wave["vctrl_high"] * 0.6 + 0.2
    with pytest.raises(ValueError, match="rail to rail"):
        post.figures(wave)


def test_no_supply_current_fails():
    with pytest.raises(ValueError):
        post.figures(synthetic(supply_ua=0.0))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "vctrl_mon.dat"
    path.write_text("time vctrl t25\n0 0.6 0.3\n1e-9 0.6 0.3\n")
    with pytest.raises(ValueError, match="no column"):
        post.read_wrdata(path, post.COLUMNS)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "vctrl_mon.dat").write_text("time " + " ".join(post.COLUMNS) + "\n0 1 2 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.main()
