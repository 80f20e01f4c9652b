import sys

import numpy as np
import pytest

# The model bench puts benches/ first on the path, where its own names would hide the packages.
saved_path = list(sys.path)
from benches import gain as bench  # noqa: E402

sys.path[:] = saved_path

from tests.test_filter_bench import ARCHITECTURE, ARCHITECTURE_K, read_back  # noqa: E402
from tools import model_fit  # noqa: E402


def fits(ratio, codes=(12, 17), points=(0.3, 0.9), unit=12e-6):
    """Pulsed fits whose near-lock slope is ratio times code x unit."""
    return {(code, vctrl): {"icp": ratio(code, vctrl) * code * unit, "offset": 0.0, "zero": 0.0,
                            "points": 4, "icp_wide": 0.7 * ratio(code, vctrl) * code * unit}
            for code in codes for vctrl in points}


def test_design_slope_gives_the_target_loop_between_its_rounding_ends(tmp_path):
    values = read_back(tmp_path, ARCHITECTURE)
    loops = bench.after_trim(fits(lambda code, v: 1.0), values, ARCHITECTURE_K, references=[312.5e6])
    target = model_fit.trim_target(312.5e6, values.vctrl_high_v - values.vctrl_low_v, ARCHITECTURE_K)
    for loop in loops:
        exact = model_fit.loop_figures(loop["code"] * 12e-6, target / loop["code"], 6.0e3, 50e-12, 3.9e-12)
        # rounding down the code raises the oscillator gain that picks it, and the bandwidth
        if loop["end"] < 0:
            assert loop["bandwidth"] > exact["bandwidth"]
        else:
            assert loop["bandwidth"] < exact["bandwidth"]
        assert loop["ratio"] == pytest.approx(1.0)
    # 2.87 MHz at the architecture's loop, within a code's rounding at code 12
    assert min(loop["bandwidth"] for loop in loops) > 2.87e6 * 0.93
    assert max(loop["bandwidth"] for loop in loops) < 2.87e6 * 1.07


def test_a_doubled_slope_widens_the_loop_and_is_reported(tmp_path, capsys):
    values = read_back(tmp_path, ARCHITECTURE)
    pulses = fits(lambda code, v: 2.0 if v > 0.5 else 1.0)
    loops = bench.after_trim(pulses, values, ARCHITECTURE_K)
    bench.report(pulses, loops, 12e-6)
    text = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))
    assert float(figures["slope_ratio_min"]) == pytest.approx(1.0)
    assert float(figures["slope_ratio_max"]) == pytest.approx(2.0)
    high = max(loops, key=lambda loop: loop["bandwidth"])
    assert high["vctrl"] == 0.9 and high["end"] == -0.5
    assert float(figures["bandwidth_high_mhz"]) == pytest.approx(high["bandwidth"] / 1e6, abs=1e-4)
    assert float(figures["bandwidth_high_mhz"]) > 1.6 * float(figures["bandwidth_low_mhz"])
    least = min(loop["margin"] for loop in loops)
    assert float(figures["phase_margin_deg"]) == pytest.approx(least, abs=1e-3)
    assert "# widest: 322.266 MHz, code 12-0.5, 0.90 V" in text


def test_a_broken_trim_span_fails(tmp_path):
    values = read_back(tmp_path, ARCHITECTURE, low=0.9, high=0.3)
    with pytest.raises(ValueError):
        bench.after_trim(fits(lambda code, v: 1.0), values, ARCHITECTURE_K)
