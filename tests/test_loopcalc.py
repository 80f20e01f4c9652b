import math

import pytest

from tools import loopcalc

OLD = dict(icp=200e-6, kvco=330e6, r=10e3, c1=18e-12, c2=1.4e-12, n=32)
NEW = dict(icp=200e-6, kvco=330e6, r=6.0e3, c1=50e-12, c2=3.9e-12, n=32)


def loop(**change):
    return loopcalc.Loop(**{**NEW, **change})


def test_old_loop():
    old = loopcalc.Loop(**OLD)
    assert loopcalc.crossover(old) == pytest.approx(3.07e6, rel=0.01)
    assert loopcalc.bandwidth(old) == pytest.approx(4.78e6, rel=0.01)


def test_new_loop():
    new = loop()
    assert loopcalc.crossover(new) == pytest.approx(1.84e6, rel=0.01)
    assert loopcalc.bandwidth(new) == pytest.approx(2.87e6, rel=0.01)
    assert loopcalc.phase_margin(new) == pytest.approx(60.0, abs=0.6)
    assert loopcalc.peaking(new) == pytest.approx(1.8, abs=0.1)


def test_closed_loop_is_wider_than_crossover():
    new = loop()
    assert loopcalc.bandwidth(new) > 1.4 * loopcalc.crossover(new)


@pytest.mark.parametrize(
    "name, factor, faster",
    [("icp", 2, True), ("icp", 0.5, False), ("kvco", 2, True), ("n", 2, False), ("n", 0.5, True)],
)
def test_gain_factor_of_two_moves_figures(name, factor, faster):
    changed = loop(**{name: NEW[name] * factor})
    assert loopcalc.crossover(changed) != pytest.approx(1.84e6, rel=0.2)
    assert loopcalc.bandwidth(changed) != pytest.approx(2.87e6, rel=0.2)
    assert (loopcalc.crossover(changed) > 1.84e6) == faster


def test_swapped_capacitors():
    swapped = loop(c1=NEW["c2"], c2=NEW["c1"])
    assert loopcalc.phase_margin(swapped) < 10
    assert loopcalc.peaking(swapped) > 10


def test_margin_falls_with_less_resistance():
    assert loopcalc.phase_margin(loop(r=3e3)) < loopcalc.phase_margin(loop()) - 10


def test_matches_second_order_formula():
    # With C2 negligible the loop is the textbook second-order one.
    icp, kvco, r, c1, n = 100e-6, 500e6, 4e3, 100e-12, 16
    simple = loopcalc.Loop(icp, kvco, r, c1, 1e-18, n)
    wn = math.sqrt(icp * kvco / (n * c1))
    zeta = r * c1 * wn / 2
    a = 1 + 2 * zeta**2
    expected = wn * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi)
    assert loopcalc.bandwidth(simple) == pytest.approx(expected, rel=1e-4)

    crossing = loopcalc.crossover(simple)
    assert abs(loopcalc.Loop(icp, kvco, r, c1, 1e-18, n).open_loop(crossing)) == pytest.approx(1, rel=1e-6)
    expected_margin = math.degrees(math.atan(2 * math.pi * crossing * r * c1))
    assert loopcalc.phase_margin(simple) == pytest.approx(expected_margin, rel=1e-4)


def test_peaking_matches_second_order_formula():
    # textbook |H|^2 = (1 + (2 zeta x)^2) / ((1 - x^2)^2 + (2 zeta x)^2) with x = w / wn
    for r in (3e3, 20e3):
        wn = math.sqrt(NEW["icp"] * NEW["kvco"] / (NEW["n"] * NEW["c1"]))
        zeta = r * NEW["c1"] * wn / 2
        peak = max(
            (1 + (2 * zeta * x) ** 2) / ((1 - x * x) ** 2 + (2 * zeta * x) ** 2)
            for x in (k / 10000 for k in range(1, 30000))
        )
        expected = 10 * math.log10(peak)
        assert loopcalc.peaking(loop(r=r, c2=1e-18)) == pytest.approx(expected, rel=1e-3)


def test_peaking_grows_as_margin_falls():
    assert 0 < loopcalc.peaking(loop(r=60e3, c2=1e-15)) < 0.05
    assert loopcalc.peaking(loop(r=20e3)) > 5


@pytest.mark.parametrize("name", ["icp", "kvco", "r", "c1", "c2", "n"])
@pytest.mark.parametrize("value", [0, -1, float("nan"), float("inf"), "x", None])
def test_invalid_input(name, value):
    with pytest.raises(ValueError):
        loop(**{name: value})


def test_out_of_span():
    with pytest.raises(ValueError):
        loopcalc.crossover(loop(icp=1e6))


def test_command_line(capsys):
    loopcalc.main(["--icp", "200e-6", "--kvco", "330e6", "--r", "6e3", "--c1", "50e-12", "--c2", "3.9e-12"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["crossover_mhz"]) == pytest.approx(1.84, rel=0.01)
    assert float(lines["bandwidth_mhz"]) == pytest.approx(2.87, rel=0.01)
    assert float(lines["phase_margin_deg"]) == pytest.approx(60, abs=0.6)
