import importlib.util
import math
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from tools import isf

CASES = pathlib.Path(__file__).parent / "cases"
F0 = 10e9
KT = isf.BOLTZMANN * 300.0


def gamma_true(x):
    return 0.1 + 0.8 * np.sin(x) + 0.2 * np.cos(2 * x)


def kicked_sine(phases, charge_ratio, drift=1e-4, step=0.5e-12, spacing=16, first=2e-9):
    """sin(phi(t)) with phi stepping by Gamma(x) * dq / qmax at each kick, over a slow drift."""
    period = 1 / F0
    kicks = first + period * (spacing * np.arange(len(phases)) + np.asarray(phases) / (2 * math.pi))
    t = np.arange(0.0, kicks[-1] + 2.5e-9, step)
    stop = t[-1]
    base = 2 * math.pi * F0 * (t + 0.5 * drift * t ** 2 / stop)
    phase_at = 2 * math.pi * F0 * (kicks + 0.5 * drift * kicks ** 2 / stop)
    shifts = np.zeros(kicks.size)
    for k in range(kicks.size):
        phase_at[k] = (phase_at[k] + shifts[:k].sum()) % (2 * math.pi)
        shifts[k] = gamma_true(phase_at[k]) * charge_ratio
    phi = base + np.sum(shifts[:, None] * (t[None, :] >= kicks[:, None]), axis=0)
    return t, np.sin(phi), kicks, phase_at, shifts


# kicks and the ISF

def test_kick_response_recovers_phase_and_shift():
    phases = 2 * math.pi * np.arange(24) / 24 + 0.05
    t, v, kicks, expected_phase, expected_shift = kicked_sine(phases, 0.01)
    phase, shift = isf.kick_response(t, v, kicks, 1.0e-9, 0.5e-9, 0.05e-9)
    assert np.allclose(phase, expected_phase, atol=1e-3)
    assert np.allclose(shift, expected_shift, atol=2e-5)


def test_isf_mean_and_rms_from_kicks():
    phases = 2 * math.pi * np.arange(24) / 24 + 0.05
    t, v, kicks, _, _ = kicked_sine(phases, 0.01)
    phase, shift = isf.kick_response(t, v, kicks, 1.0e-9, 0.5e-9, 0.05e-9)
    coefficients = isf.fourier_fit(phase, shift / 0.01, 6)
    mean, rms = isf.isf_mean_rms(coefficients)
    assert mean == pytest.approx(0.1, abs=0.003)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.32 + 0.02), rel=0.005)
    assert isf.fourier_value(coefficients, [math.pi / 2])[0] == pytest.approx(0.7, abs=0.005)


def test_fourier_fit_needs_enough_samples():
    with pytest.raises(ValueError):
        isf.fourier_fit(np.linspace(0, 6, 10), np.ones(10), 6)
    with pytest.raises(ValueError):
        isf.fourier_fit(np.full(20, 1.0), np.ones(20), 3)


def test_kick_without_crossings_fails():
    t = np.linspace(0, 10e-9, 2001)
    v = np.sin(2 * math.pi * F0 * t)
    v[(t > 3e-9) & (t < 5e-9)] = 0.5
    with pytest.raises(ValueError):
        isf.kick_response(t, v, [4e-9], 1.0e-9, 0.5e-9, 0.05e-9)


def test_kick_with_garbled_wave_fails():
    t, v, kicks, _, _ = kicked_sine([0.0, 1.0], 0.01)
    v[100] = np.nan
    with pytest.raises(ValueError):
        isf.kick_response(t, v, kicks, 1.0e-9, 0.5e-9, 0.05e-9)


# noise into phase noise

def test_white_tank_noise_gives_known_l_at_1mhz():
    # parallel RLC at 10 GHz, R = 283 ohm, C = 563 fF, 0.8 V peak, sinusoidal ISF
    resistance, capacitance, amplitude = 283.0, 563e-15, 0.8
    qmax = capacitance * amplitude
    x = 2 * math.pi * np.arange(12) / 12
    s_phi = isf.white_phase_noise(np.array([1e6]), np.sin(x) / qmax,
                                  np.full(12, 4 * KT / resistance))
    expected = KT / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * 1e6) ** 2)
    assert isf.ssb_dbc(s_phi)[0] == pytest.approx(10 * math.log10(expected), abs=0.01)
    assert isf.ssb_dbc(s_phi)[0] == pytest.approx(-117.4, abs=0.2)


def test_white_noise_follows_the_modulation():
    x = 2 * math.pi * np.arange(12) / 12
    on_peak = np.where(np.abs(np.sin(x)) > 0.7, 1e-22, 0.0)
    off_peak = np.where(np.abs(np.sin(x)) < 0.7, 1e-22, 0.0)
    offsets = np.array([1e6])
    high = isf.white_phase_noise(offsets, np.sin(x), on_peak)
    low = isf.white_phase_noise(offsets, np.sin(x), off_peak)
    assert high[0] == pytest.approx(5 * low[0], rel=1e-9)


def test_flicker_converts_through_the_mean():
    offsets = np.array([1e4, 1e5])
    x = 2 * math.pi * np.arange(12) / 12
    excess = np.tile(1e-18 / offsets, (12, 1))
    s_phi = isf.flicker_phase_noise(offsets, 0.1 + np.sin(x), excess)
    assert s_phi == pytest.approx(0.01 * 1e-18 / offsets / (2 * math.pi * offsets) ** 2, rel=1e-9)
    assert s_phi[0] / s_phi[1] == pytest.approx(1000, rel=1e-9)
    flipped = isf.flicker_phase_noise(offsets, -0.1 + np.sin(x), excess)
    assert flipped == pytest.approx(s_phi, rel=1e-9)


def test_pushing_and_ssb():
    offsets = np.array([1e5, 1e6])
    s_phi = isf.pushing_phase_noise(offsets, 1e8, np.full(2, 1e-16))
    assert s_phi == pytest.approx([1e-10, 1e-12], rel=1e-12)
    assert isf.ssb_dbc(np.array([2e-12]))[0] == pytest.approx(-120.0, abs=1e-9)


def test_pushing_gains_separate_coupled_steps():
    gains = np.array([2e8, -5e7])
    changes = np.array([[1e-3, 2e-4], [3e-4, 1e-3]])
    assert isf.pushing_gains(changes, changes @ gains) == pytest.approx(gains, rel=1e-9)
    swapped = changes[::-1]
    assert isf.pushing_gains(swapped, swapped @ gains) == pytest.approx(gains, rel=1e-9)
    with pytest.raises(ValueError):
        isf.pushing_gains([[1e-3, 1e-3], [2e-3, 2e-3]], [1.0, 2.0])


def test_negative_noise_fails():
    with pytest.raises(ValueError):
        isf.white_phase_noise(np.array([1e6]), np.ones(4), np.array([1.0, -1.0, 1.0, 1.0]))
    with pytest.raises(ValueError):
        isf.pushing_phase_noise(np.array([1e6]), 1.0, np.array([np.nan]))


# ngspice noise files, written at run time: the synthetic ones by their generator, the real one
# by ngspice from its deck

@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("isf_raw")
    spec = importlib.util.spec_from_file_location("isf_raw", CASES / "isf_raw.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write_all(folder)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed, and the real noise file needs it")
    deck = (CASES / "isf_noise_ngspice.cir").read_text()
    deck = deck.replace("/opt/pdk/", os.environ.get("PDK_ROOT", "/opt/pdk").rstrip("/") + "/")
    (folder / "isf_noise_ngspice.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "isf_noise_ngspice.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not (folder / "isf_noise_ngspice.raw").is_file():
        raise RuntimeError(f"ngspice failed on isf_noise_ngspice.cir: {result.stdout[-500:]}{result.stderr[-500:]}")
    return folder


def test_device_noise_from_raw(raws):
    vectors = isf.read_raw(raws / "isf_noise.raw")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    devices = isf.device_noise(vectors)
    assert set(devices) == {"q.xvco.xq1.qnpn13g2", "n.xvco.xrt.nr1"}
    assert devices["q.xvco.xq1.qnpn13g2"] == pytest.approx([4e-18, 4e-18], rel=1e-9)
    assert devices["n.xvco.xrt.nr1"] == pytest.approx([9e-18, 1.008e-18], rel=1e-9)


def test_device_noise_from_a_real_ngspice_file(raws):
    vectors = isf.read_raw(raws / "isf_noise_ngspice.raw")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    devices = isf.device_noise(vectors)
    assert {"q.xvco.xq1.qnpn13g2", "n.xvco.xrt.nr1"} <= set(devices)
    assert not any(" " in name for name in devices)
    flicker = vectors["onoise_n.xvco.xrt.nr1_body 1/f noise"] ** 2
    thermal = vectors["onoise_n.xvco.xrt.nr1_body thermal noise"] ** 2
    assert flicker[0] / flicker[1] == pytest.approx(1000, rel=0.1)
    assert thermal[0] / thermal[1] == pytest.approx(1, rel=0.01)


@pytest.mark.parametrize("name", ["isf_noise_truncated.raw", "isf_noise_nan.raw",
                                  "isf_noise_complex.raw", "no_such_file.raw"])
def test_bad_raw_fails(raws, name):
    with pytest.raises((ValueError, OSError)):
        isf.read_raw(raws / name)


def test_totals_that_miss_the_spectrum_fail(raws):
    vectors = isf.read_raw(raws / "isf_noise_mismatch.raw")
    with pytest.raises(ValueError):
        isf.device_noise(vectors)


# start point of the held decks

def test_nodesets_from_operating_point(raws):
    vectors = isf.read_raw(raws / "isf_start_op.raw")
    lines = isf.nodesets(vectors, ("vb",), ("xbias.",))
    assert lines == [".nodeset v(vb)=1.1987", ".nodeset v(xbias.e1)=0.4125", ".nodeset v(xbias.xqref.t)=1.528"]


def test_nodesets_by_name_only_and_never_internal(raws):
    vectors = isf.read_raw(raws / "isf_start_op.raw")
    assert isf.nodesets(vectors, ("tankn", "vccv")) == [".nodeset v(vccv)=2.375", ".nodeset v(tankn)=2.0604"]
    with pytest.raises(ValueError):
        isf.nodesets(vectors, ("vpp",))


@pytest.mark.parametrize("vectors, nodes, prefixes", [
    ({"v(vb)": np.array([1.2])}, ("vb", "tankp"), ()),
    ({"v(vb)": np.array([1.2])}, ("vb",), ("xbias.",)),
    ({"v(vb)": np.array([1.2, 1.3])}, ("vb",), ()),
    ({"v(vb)": np.array([1.2]), "v(n.xbias.xre.nr1#i1)": np.array([0.2])}, (), ("n.xbias.",)),
    ({"v(vb)": np.array([1.2])}, (), ()),
])
def test_nodesets_need_every_chosen_node_of_one_operating_point(vectors, nodes, prefixes):
    with pytest.raises(ValueError):
        isf.nodesets(vectors, nodes, prefixes)
