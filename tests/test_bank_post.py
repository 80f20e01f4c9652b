import math
import os
import subprocess
import sys

import numpy as np
import pytest

from tools import bank_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "bank_post.py")
FREQUENCY = np.linspace(7e9, 14e9, 701)
L_HALF, R_HALF, C_OXIDE = 225e-12, 1.414, 25e-15


def coil_admittance(frequency, l_half=L_HALF):
    omega = 2 * math.pi * frequency
    return 1 / (2 * (R_HALF + 1j * omega * l_half)) + 1j * omega * C_OXIDE / 2


def sweep(capacitance, conductance=-5e-3, l_half=L_HALF):
    """Tank and coil impedances of a known LC with the pair's negative conductance."""
    coil = coil_admittance(FREQUENCY, l_half)
    tank = coil + conductance + 2j * math.pi * FREQUENCY * capacitance
    return FREQUENCY, 1 / tank, 1 / coil


def exact_f0(capacitance):
    """Root of the whole tank's susceptance by bisection."""
    low, high = 1e9, 100e9
    for _ in range(200):
        middle = (low + high) / 2
        total = coil_admittance(middle).imag + 2 * math.pi * middle * capacitance
        low, high = (middle, high) if total < 0 else (low, middle)
    return (low + high) / 2


def write_sweep(path, frequency, tank, coil, header="frequency zr zi cr ci"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(frequency, tank.real, tank.imag, coil.real, coil.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_codes(path, codes=range(16), high=1.2):
    with open(path, "w") as handle:
        handle.write("* code, high level, then band3 to band0 as set\n")
        for code in codes:
            bits = [high * ((code >> shift) & 1) for shift in (3, 2, 1, 0)]
            handle.write(f"{code} {high} " + " ".join(f"{bit:g}" for bit in bits) + "\n")


def write_bank(folder, capacitances):
    write_codes(folder / "bank_codes.txt")
    for code, capacitance in enumerate(capacitances):
        write_sweep(folder / f"bank_ac_code{code}", *sweep(capacitance))


def run_post(folder):
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


@pytest.mark.parametrize("capacitance", [500e-15, 1000e-15])
def test_known_lc(capacitance):
    f0, measured = bank_post.resonance(*sweep(capacitance))
    assert measured == pytest.approx(capacitance, rel=1e-3)
    assert f0 == pytest.approx(exact_f0(capacitance), rel=1e-4)


def test_coil_inductance_enters_once():
    # a coil of half the inductance resonates higher, and C still comes back
    f0, measured = bank_post.resonance(*sweep(800e-15, l_half=L_HALF / 2))
    assert measured == pytest.approx(800e-15, rel=1e-3)
    assert f0 > 1.35 * bank_post.resonance(*sweep(800e-15))[0]


def test_reversed_drive_fails():
    frequency, tank, coil = sweep(500e-15)
    with pytest.raises(ValueError, match="falls through zero"):
        bank_post.resonance(frequency, -tank, -coil)


def test_coil_in_tank_column_fails():
    frequency, _, coil = sweep(500e-15)
    with pytest.raises(ValueError, match="0 zero crossings"):
        bank_post.resonance(frequency, coil, coil)


def test_uniform_bank():
    result = bank_post.step_figures(500e-15 + 10e-15 * np.arange(16))
    assert result["step_mean"] == pytest.approx(10e-15)
    assert result["step_min"] == pytest.approx(10e-15)
    assert result["step_max"] == pytest.approx(10e-15)
    assert result["deviation_pct"] == pytest.approx(0, abs=1e-9)


def test_light_msb():
    # the MSB carries four steps instead of eight: 7 to 8 steps down by 3, mean 11/15
    codes = np.array([code - 4 * (code >= 8) for code in range(16)])
    result = bank_post.step_figures(500e-15 + 10e-15 * codes)
    assert result["worst_step"] == 7
    assert result["step_min"] == pytest.approx(-30e-15)
    assert result["deviation"] == pytest.approx(-30e-15 - 110e-15 / 15)
    assert result["deviation_pct"] == pytest.approx((30 + 110 / 15) / (110 / 15) * 100)


def test_falling_bank_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bank_post.step_figures(650e-15 - 10e-15 * np.arange(16))


@pytest.mark.parametrize("large, small", [(3, 11), (11, 3)])
def test_largest_deviation_positive(large, small):
    steps = np.full(15, 10e-15)
    steps[large] = 13e-15
    steps[small] = 8e-15
    result = bank_post.step_figures(np.concatenate(([500e-15], 500e-15 + np.cumsum(steps))))
    mean = 151e-15 / 15
    assert result["worst_step"] == large
    assert result["deviation"] == pytest.approx(13e-15 - mean)
    assert result["deviation_pct"] == pytest.approx((13e-15 - mean) / mean * 100)
    assert result["step_max"] == pytest.approx(13e-15)
    assert result["step_min"] == pytest.approx(8e-15)


@pytest.mark.parametrize("large, small", [(3, 11), (11, 3)])
def test_largest_deviation_negative(large, small):
    steps = np.full(15, 10e-15)
    steps[large] = 12e-15
    steps[small] = 7e-15
    result = bank_post.step_figures(np.concatenate(([500e-15], 500e-15 + np.cumsum(steps))))
    mean = 149e-15 / 15
    assert result["worst_step"] == small
    assert result["deviation"] == pytest.approx(7e-15 - mean)
    assert result["deviation_pct"] == pytest.approx((mean - 7e-15) / mean * 100)


def test_script_known_bank(tmp_path):
    capacitances = 490e-15 + 10e-15 * np.arange(16)
    capacitances[8:] += 2e-15
    write_bank(tmp_path, capacitances)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["c_code0_ff"] == pytest.approx(490, abs=0.05)
    assert values["c_code15_ff"] == pytest.approx(642, abs=0.05)
    assert values["step_max_ff"] == pytest.approx(12, abs=0.01)
    assert values["step_mean_ff"] == pytest.approx(152 / 15, abs=0.01)
    assert values["step_deviation_pct"] == pytest.approx((12 - 152 / 15) / (152 / 15) * 100, abs=0.05)
    assert values["fstep_min_mhz"] > 0


def test_script_missing_code(tmp_path):
    write_bank(tmp_path, 490e-15 + 10e-15 * np.arange(16))
    os.remove(tmp_path / "bank_ac_code9")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "bank_ac_code9" in result.stderr
    assert "step_deviation_pct" not in result.stdout


def test_script_nan(tmp_path):
    write_bank(tmp_path, 490e-15 + 10e-15 * np.arange(16))
    frequency, tank, coil = sweep(540e-15)
    tank[100] = complex(math.nan, 0)
    write_sweep(tmp_path / "bank_ac_code5", frequency, tank, coil)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "non-finite" in result.stderr


def test_script_empty_file(tmp_path):
    write_bank(tmp_path, 490e-15 + 10e-15 * np.arange(16))
    (tmp_path / "bank_ac_code0").write_text("")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_wrong_columns_fail(tmp_path):
    frequency, tank, coil = sweep(500e-15)
    write_sweep(tmp_path / "sweep", frequency, tank, coil, header="frequency zr zi ci cr")
    with pytest.raises(ValueError, match="columns"):
        bank_post.read_sweep(tmp_path / "sweep")


def test_garbled_row_fails(tmp_path):
    frequency, tank, coil = sweep(500e-15)
    write_sweep(tmp_path / "sweep", frequency, tank, coil)
    with open(tmp_path / "sweep", "a") as handle:
        handle.write("1.4e10 2.0 oops 1.0 1.0\n")
    with pytest.raises(ValueError, match="unreadable"):
        bank_post.read_sweep(tmp_path / "sweep")


def test_codes_missing_one(tmp_path):
    write_codes(tmp_path / "codes", codes=[code for code in range(16) if code != 12])
    with pytest.raises(ValueError, match="expected 0 to 15"):
        bank_post.read_codes(tmp_path / "codes")


def test_codes_bits_disagree(tmp_path):
    write_codes(tmp_path / "codes")
    text = (tmp_path / "codes").read_text().replace("\n5 1.2 0 1.2 0 1.2\n", "\n5 1.2 0 1.2 0 0\n")
    (tmp_path / "codes").write_text(text)
    with pytest.raises(ValueError, match="code 5"):
        bank_post.read_codes(tmp_path / "codes")


def test_codes_empty(tmp_path):
    (tmp_path / "codes").write_text("")
    with pytest.raises(ValueError, match="expected 0 to 15"):
        bank_post.read_codes(tmp_path / "codes")
