import math
import pathlib

import numpy as np
import pytest

from tools import jitter, loopcalc

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREF = 312.5e6
LOW, HIGH = jitter.BAND


class FirstOrder:
    """Loop stand-in with H = 1 / (1 + j f / fc), whose integrals have closed forms."""

    def __init__(self, fc=3e6, n=32, icp=250e-6, kvco=330e6):
        self.fc, self.n, self.icp, self.kvco = fc, n, icp, kvco

    def closed_loop(self, f):
        return 1 / (1 + 1j * np.asarray(f, dtype=float) / self.fc)


def arc(fc):
    return fc * (math.atan(HIGH / fc) - math.atan(LOW / fc))


def flat(level, low=1e3, high=1e12):
    return {"freq": np.array([low, high]), "psd": np.array([level, level])}


# known answers

def test_white_pump_current_through_h():
    loop = FirstOrder()
    level = 1e-23
    result = jitter.budget(loop, FREF, {"pump": {"kind": "pump", "duty": 1.0, **flat(level)}})
    kpd = loop.icp / (2 * math.pi)
    expected = loop.n ** 2 * level / kpd ** 2 * arc(loop.fc)
    assert result["variance"] == pytest.approx(expected, rel=1e-3)
    assert result["rj"] == pytest.approx(math.sqrt(expected) / (2 * math.pi * loop.n * FREF), rel=1e-3)


def test_free_oscillator_one_over_f_squared_through_one_minus_h():
    loop = FirstOrder()
    level = 1e-2
    f = np.logspace(3, 9, 61)
    result = jitter.budget(loop, FREF, {"osc": {"kind": "oscillator", "freq": f, "psd": level / f ** 2}})
    assert result["variance"] == pytest.approx(level / loop.fc ** 2 * arc(loop.fc), rel=1e-3)


def test_swapped_transfers_miss_the_known_answers():
    loop = FirstOrder()
    f = jitter.grid()
    white = jitter.integral(f, jitter.oscillator_side(loop, f))
    assert white != pytest.approx(arc(loop.fc), rel=0.5)
    steep = jitter.integral(f, jitter.reference_side(loop, f) / loop.n ** 2 / f ** 2)
    assert steep != pytest.approx(arc(loop.fc) / loop.fc ** 2, rel=0.5)


def test_control_voltage_through_kvco_over_f():
    loop = FirstOrder()
    level = 1e-17
    result = jitter.budget(loop, FREF, {"r": {"kind": "control", **flat(level)}})
    # (Kvco / f)^2 (f / fc)^2 / (1 + (f / fc)^2) leaves (Kvco / fc)^2 times the arc
    assert result["variance"] == pytest.approx(level * (loop.kvco / loop.fc) ** 2 * arc(loop.fc), rel=1e-3)


def test_rms_jitter_factor():
    f0 = 10e9
    assert jitter.rms_jitter((2 * math.pi * f0 * 1e-12) ** 2, f0) == pytest.approx(1e-12, rel=1e-12)
    with pytest.raises(ValueError):
        jitter.rms_jitter(float("nan"), f0)


def test_single_sided_density_in_dbc():
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)


def test_loop_transfer_is_g_over_one_plus_g():
    loop = loopcalc.Loop(240e-6, 330e6, 6.0e3, 50e-12, 3.9e-12, 32)
    f = np.array([1e5, 3e6, 3e7])
    s = 2j * math.pi * f
    z = (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)))
    g = loop.icp / (2 * math.pi) * z * 2 * math.pi * loop.kvco / (s * loop.n)
    h = g / (1 + g)
    assert jitter.reference_side(loop, f) == pytest.approx(loop.n ** 2 * np.abs(h) ** 2, rel=1e-9)
    assert jitter.oscillator_side(loop, f) == pytest.approx(np.abs(1 - h) ** 2, rel=1e-9)


# sampling and switching

def test_white_edge_noise_folds_into_baseband():
    rate = FREF
    source = flat(1e-30, 1e3, 100 * rate)
    at = np.array([1e4, 1e6, 1e8])
    # one direct term, 99 pairs of images and the last image below 100 rate
    assert jitter.folded(source["freq"], source["psd"], rate, at) == pytest.approx(200e-30, rel=1e-6)


def test_slow_edge_noise_is_not_folded():
    rate = FREF
    f = np.logspace(3, 12, 91)
    psd = 1e-24 / f + 1e-40
    at = np.array([1e4])
    assert jitter.folded(f, psd, rate, at)[0] == pytest.approx(1e-28, rel=0.01)


def test_fold_needs_the_source_past_the_rate():
    with pytest.raises(ValueError):
        jitter.folded([1e3, 1e9], [1.0, 1.0], FREF, [1e6])


def test_edge_kind_takes_the_reference_frequency():
    loop = FirstOrder()
    source = {"kind": "edge", **flat(1e-30, 1e3, 100 * FREF)}
    result = jitter.budget(loop, FREF, {"edge": source})
    expected = loop.n ** 2 * (2 * math.pi * FREF) ** 2 * 200e-30 * arc(loop.fc)
    assert result["variance"] == pytest.approx(expected, rel=1e-3)


def test_pump_window_passes_duty_of_white_noise():
    assert jitter.windowed([1e3, 1e12], [4e-23, 4e-23], 0.04, FREF, [1e6])[0] == pytest.approx(0.04 * 4e-23)


def test_pump_window_passes_duty_squared_of_flicker():
    f = np.logspace(3, 12, 91)
    psd = 1e-17 / f
    low = jitter.windowed(f, psd, 0.05, FREF, [1e4])[0]
    assert low == pytest.approx(0.05 ** 2 * 1e-21 + (0.05 - 0.05 ** 2) * 1e-17 / FREF, rel=0.01)


def test_integrated_current_edge():
    timing = jitter.integrated_current([1e3, 1e12], [1e-22, 1e-22], 1e-3, 20e-12)
    assert timing[0] == pytest.approx(1e-22 * (20e-12 / 1e-3) ** 2, rel=1e-6)
    assert timing[1] < 1e-3 * timing[0]


# shares, both orders

@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_shares_follow_the_sources_in_either_order(order):
    loop = FirstOrder()
    levels = {"small": 1e-24, "large": 3e-24}
    sources = {name: {"kind": "pump", "duty": 1.0, **flat(levels[name])} for name in order}
    result = jitter.budget(loop, FREF, sources)
    shares = {name: entry["share"] for name, entry in result["sources"].items()}
    assert shares["large"] == pytest.approx(75.0, rel=1e-6)
    assert shares["small"] == pytest.approx(25.0, rel=1e-6)
    rj = {name: entry["rj"] for name, entry in result["sources"].items()}
    assert result["rj"] == pytest.approx(math.hypot(rj["small"], rj["large"]), rel=1e-9)


# bad input

@pytest.mark.parametrize("source", [
    {"kind": "pump", "freq": [1e3, 1e12], "psd": [1e-24, 1e-24]},
    {"kind": "ring", "freq": [1e3, 1e12], "psd": [1e-24, 1e-24]},
    {"kind": "oscillator", "freq": [1e5, 1e9], "psd": [1e-8, 1e-16]},
    {"kind": "oscillator", "freq": [1e3, 1e9], "psd": [1e-8, -1e-16]},
    {"kind": "oscillator", "freq": [1e9, 1e3], "psd": [1e-16, 1e-8]},
    {"kind": "oscillator", "freq": [1e3, 1e9], "psd": [1e-8, float("nan")]},
    {"kind": "control", "psd": [1e-17, 1e-17]},
])
def test_bad_sources_raise(source):
    with pytest.raises(ValueError):
        jitter.budget(FirstOrder(), FREF, {"bad": source})


def test_no_source_raises():
    with pytest.raises(ValueError):
        jitter.budget(FirstOrder(), FREF, {})


def test_spectra_file_round_trip(tmp_path):
    path = tmp_path / "spectra.dat"
    f = np.array([1e4, 1e6, 1e8])
    jitter.write_spectra(path, "jitter bench, tt", f, {"pump": [3e-12, 2e-12, 1e-16]})
    title, columns = jitter.read_spectra(path)
    assert title == "jitter bench, tt"
    assert columns["pump"] == pytest.approx([3e-12, 2e-12, 1e-16])


def test_spectra_case_reads():
    title, columns = jitter.read_spectra(CASES / "jitter_good.dat")
    assert "312.5 MHz" in title
    assert columns["total"][1] == pytest.approx(2.1e-12)


@pytest.mark.parametrize("name", ["jitter_garbled.dat", "jitter_short_row.dat", "jitter_zero.dat",
                                  "jitter_no_header.dat"])
def test_bad_spectra_files_raise(name):
    with pytest.raises(ValueError):
        jitter.read_spectra(CASES / name)


def test_missing_spectra_file_raises():
    with pytest.raises(OSError):
        jitter.read_spectra(CASES / "jitter_missing.dat")


# plot

def test_plot_writes_a_png(tmp_path):
    from tools import plot_phase_noise

    f = np.logspace(3, 9, 61)
    data = tmp_path / "spectra.dat"
    jitter.write_spectra(data, "jitter bench, tt", f, {"osc": 1e-2 / f ** 2, "total": 1e-2 / f ** 2 + 1e-16})
    png = tmp_path / "plot.png"
    plot_phase_noise.plot(data, png, "test run")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("names, span", [(("osc",), (1e3, 1e9)), (("osc", "total"), (1e4, 1e9))])
def test_plot_refuses_missing_total_or_span(tmp_path, names, span):
    from tools import plot_phase_noise

    f = np.logspace(np.log10(span[0]), np.log10(span[1]), 31)
    data = tmp_path / "spectra.dat"
    jitter.write_spectra(data, "jitter bench, tt", f, {name: 1e-2 / f ** 2 for name in names})
    with pytest.raises(ValueError):
        plot_phase_noise.plot(data, tmp_path / "plot.png", "test run")


@pytest.mark.parametrize("order", [("f312", "f322"), ("f322", "f312")])
def test_worse_reference_in_either_order(order):
    values = {"f312": 0.30e-12, "f322": 0.25e-12}
    assert jitter.worse({key: {"rj": values[key]} for key in order}) == "f312"


def test_worse_needs_a_budget():
    with pytest.raises(ValueError):
        jitter.worse({})


# resistor noise moved onto the loaded node

def test_loaded_resistor_noise_known_answers():
    freq = np.logspace(3, 10, 71)
    psd = np.full(freq.size, 1e-16)
    moved_f, moved = jitter.loaded_resistor_noise(freq, psd, 6e3, 65e-12, 2e-12, 5e-12)
    assert np.all(moved_f == freq)
    # far below the zero C1 and C2 divide the source, far above C2 alone loads R
    assert moved[0] / psd[0] == pytest.approx(((65 + 2) / (65 + 5)) ** 2, rel=1e-3)
    assert moved[-1] / psd[-1] == pytest.approx((2 / 5) ** 2, rel=1e-3)
    same = jitter.loaded_resistor_noise(freq, psd, 6e3, 65e-12, 4e-12, 4e-12)[1]
    assert same == pytest.approx(psd, rel=1e-12)


def test_loaded_resistor_noise_swapped_capacitances_go_the_other_way():
    freq = np.logspace(3, 10, 71)
    psd = np.full(freq.size, 1e-16)
    more = jitter.loaded_resistor_noise(freq, psd, 6e3, 65e-12, 2e-12, 5e-12)[1]
    less = jitter.loaded_resistor_noise(freq, psd, 6e3, 65e-12, 5e-12, 2e-12)[1]
    assert more[-1] < psd[-1] < less[-1]
    assert more * less == pytest.approx(psd ** 2, rel=1e-9)


@pytest.mark.parametrize("args", [
    (np.array([1e3, 1e4]), np.array([1e-16, np.nan]), 6e3, 65e-12, 2e-12, 5e-12),
    (np.array([1e3, 1e4]), np.array([1e-16, 1e-16]), 6e3, 65e-12, 0.0, 5e-12),
    (np.array([1e4, 1e3]), np.array([1e-16, 1e-16]), 6e3, 65e-12, 2e-12, 5e-12),
])
def test_loaded_resistor_noise_refuses_bad_input(args):
    with pytest.raises(ValueError):
        jitter.loaded_resistor_noise(*args)
