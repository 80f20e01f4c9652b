import math
import pathlib

import numpy as np
import pytest

from tools import spur

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREF = 312.5e6
KVCO = 350e6


def ripple(a1, a2, cycles=20, drift=0.0, points=40001):
    t = np.linspace(0.0, cycles / FREF, points)
    v = (0.6 + a1 * np.sin(2 * np.pi * FREF * t + 0.4) + a2 * np.cos(2 * np.pi * 2 * FREF * t - 1.1)
         + drift * t * FREF)
    return t, v


def write_point(path, t, vctrl):
    columns = np.column_stack([t, np.zeros_like(t), np.zeros_like(t), vctrl, np.full_like(t, 0.6),
                               np.ones_like(t), np.full_like(t, 1.14)])
    np.savetxt(path, columns, header="time ref fb vctrl vc1 cscale vddv", comments="")


def test_known_sideband_at_fref_and_twice_fref(tmp_path):
    t, v = ripple(1e-3, 1.5e-3)
    write_point(tmp_path / "lock.dat", t, v)
    data = spur.read_point(tmp_path / "lock.dat")
    amplitudes = spur.harmonics(data["time"], data["vctrl"], FREF, 2 / FREF, 16, 4)
    assert amplitudes == pytest.approx([1e-3, 1.5e-3, 0.0, 0.0], abs=2e-7)

    # 350 MHz/V times 1 mV over 625 MHz, and 1.5 mV over 1250 MHz at the second harmonic
    level, harmonic, amplitude = spur.point_spur(amplitudes, KVCO, FREF)
    assert harmonic == 1
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert level == pytest.approx(20 * math.log10(0.56e-3), abs=0.02)
    assert spur.sideband_dbc(1.5e-3, KVCO, 2, FREF) == pytest.approx(20 * math.log10(0.42e-3), abs=1e-9)


def test_second_harmonic_wins_when_large_enough():
    t, v = ripple(0.2e-3, 1e-3)
    amplitudes = spur.harmonics(t, v, FREF, 0.0, 20, 3)
    level, harmonic, _ = spur.point_spur(amplitudes, KVCO, FREF)
    assert harmonic == 2
    assert level == pytest.approx(20 * math.log10(0.28e-3), abs=0.02)


def test_drift_leaves_the_ripple_alone():
    t, v = ripple(1e-3, 0.0, drift=20e-6)
    assert spur.harmonics(t, v, FREF, 1 / FREF, 16, 2) == pytest.approx([1e-3, 0.0], abs=2e-7)
    _, _, slope = spur.detrended(t, v, FREF, 1 / FREF, 16)
    assert slope == pytest.approx(20e-6 * FREF, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_either_order(order):
    points = [{"code": 20, "dbc": -71.5}, {"code": 31, "dbc": -64.25}]
    ordered = [points[k] for k in order]
    assert spur.worst_point(ordered)["code"] == 31


@pytest.mark.parametrize("low, high", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_of_two_ripples_either_order(low, high):
    # the same ripple at a higher gain gives the higher sideband, whichever comes first
    t, v = ripple(1e-3, 0.0)
    amplitudes = spur.harmonics(t, v, FREF, 0.0, 20, 2)
    gains = {0.3: 300e6, 0.9: 420e6}
    points = []
    for vset in (low, high):
        level, _, _ = spur.point_spur(amplitudes, gains[vset], FREF)
        points.append({"vset": vset, "dbc": level})
    assert spur.worst_point(points)["vset"] == 0.9


@pytest.mark.parametrize("name", ["spur_empty.dat", "spur_header_only.dat", "spur_truncated.dat", "spur_nan.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(ValueError):
        spur.read_point(CASES / name)


def test_window_outside_waveform_fails():
    t, v = ripple(1e-3, 0.0, cycles=10)
    with pytest.raises(ValueError):
        spur.harmonics(t, v, FREF, 2 / FREF, 12, 2)


def test_nan_sample_fails():
    t, v = ripple(1e-3, 0.0)
    v[5000] = np.nan
    with pytest.raises(ValueError):
        spur.harmonics(t, v, FREF, 0.0, 16, 2)


@pytest.mark.parametrize("value", [float("nan"), -1e-6])
def test_bad_amplitude_fails(value):
    with pytest.raises(ValueError):
        spur.sideband_dbc(value, KVCO, 1, FREF)


def test_worst_point_without_level_fails():
    with pytest.raises(ValueError):
        spur.worst_point([{"dbc": -70.0}, {"dbc": float("nan")}])
    with pytest.raises(ValueError):
        spur.worst_point([])


def test_local_gain_known_and_falling():
    assert spur.local_gain(0.575, 10.0e9, 0.625, 10.0175e9) == pytest.approx(350e6)
    with pytest.raises(ValueError):
        spur.local_gain(0.575, 10.0175e9, 0.625, 10.0e9)


def test_net_charge_per_cycle():
    t = np.linspace(0.0, 5 / FREF, 5001)
    # 2 mV a cycle on vc1 and vctrl together is 2 mV times 53.9 pF
    vc1 = 0.6 + 2e-3 * t * FREF
    edges = (np.arange(1, 5) + 0.1) / FREF
    charges = spur.net_charges(t, vc1, vc1, edges, 50e-12, 3.9e-12, FREF)
    assert charges == pytest.approx(np.full(3, 2e-3 * 53.9e-12), rel=1e-9)


def test_next_offset_lands_on_a_line():
    # 160 uA of charge slope, zero at +12 ps
    charge = lambda offset: 160e-6 * (offset - 12e-12)
    tries = [(0.0, charge(0.0))]
    first = spur.next_offset(tries, 100e-6)
    assert first == pytest.approx(0.0 + 160e-6 * 12e-12 / 100e-6)
    tries.append((first, charge(first)))
    assert spur.next_offset(tries, 100e-6) == pytest.approx(12e-12, abs=1e-18)


def test_next_offset_ignores_the_chord_of_close_tries():
    # 0.05 fC of noise between tries 0.1 ps apart would give a chord of 500 uA
    tries = [(10.0e-12, -0.02e-15), (10.1e-12, 0.03e-15)]
    assert spur.next_offset(tries, 300e-6, 2e-12) == pytest.approx(10.0e-12 + 0.02e-15 / 300e-6)
    assert spur.next_offset(tries, 300e-6) == pytest.approx(10.04e-12)
