import numpy as np
import pytest

from tools import pump_post

PERIOD = pump_post.PERIOD
FIRST = 2.0e-9
EDGE = 40e-12
DELAY = 220e-12
OFFSETS_PS = (0, 0, 50, -50, 200, -200)


def _pulse(times, values, start, stop, high):
    times += [start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2]
    values += [0.0, high, high, 0.0]


def write_point(path, iup=200e-6, idn=200e-6, overlap=150e-12, q0=0.0, skew=0.0, vdd=1.2, scale=1.0):
    """A pump bench waveform file for known pump currents, overlap and fixed charge per cycle."""
    columns = {name: ([], []) for name in ("ref", "fb", "up", "dn")}
    steps = []
    for cycle, offset_ps in enumerate(OFFSETS_PS):
        ref = FIRST + cycle * PERIOD
        fb = ref + skew + offset_ps * 1e-12
        _pulse(*columns["ref"], ref, ref + PERIOD / 2, vdd)
        _pulse(*columns["fb"], fb, fb + PERIOD / 2, vdd)
        up_start, dn_start = ref + DELAY, fb + DELAY
        end = max(up_start, dn_start) + overlap
        _pulse(*columns["up"], up_start, end, vdd)
        _pulse(*columns["dn"], dn_start, end, vdd)
        charge = iup * (end - up_start) - idn * (end - dn_start) + q0
        steps.append((end + 100e-12, charge))

    t_stop = FIRST + len(OFFSETS_PS) * PERIOD
    grid = np.arange(0.0, t_stop, 10e-12)
    time = np.unique(np.concatenate([grid, [t_stop]] + [np.array(columns[n][0]) for n in columns]))
    time = time[(time >= 0) & (time <= t_stop)]
    data = {"time": time}
    for name, (t, v) in columns.items():
        data[name] = np.interp(time, t, v, left=0.0, right=0.0)

    total = np.zeros_like(time)
    for when, charge in steps:
        total += np.where(time >= when, charge, 0.0)
    capacitance = scale * (pump_post.C1 + pump_post.C2)
    data["vctrl"] = 0.6 + total / capacitance
    data["vc1"] = data["vctrl"]
    data["cscale"] = np.full_like(time, scale)
    data["vddv"] = np.full_like(time, vdd)

    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<14}" for name in data) + "\n")
        for row in np.column_stack(list(data.values())):
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return path


def test_dn_stronger_needs_fb_late(tmp_path):
    # 5% more DN current over a 150 ps overlap is cancelled by 7.5 ps more UP
    point = pump_post.analyse_point(write_point(tmp_path / "p.dat", iup=200e-6, idn=210e-6))
    assert point["phase_error"] * 1e12 == pytest.approx(7.5, abs=0.3)
    assert point["overlap"] * 1e12 == pytest.approx(150, abs=1)
    assert point["iup"] * 1e6 == pytest.approx(200, rel=0.01)
    assert point["idn"] * 1e6 == pytest.approx(210, rel=0.01)


def test_up_stronger_needs_fb_early(tmp_path):
    point = pump_post.analyse_point(write_point(tmp_path / "p.dat", iup=210e-6, idn=200e-6))
    assert point["phase_error"] * 1e12 == pytest.approx(-7.5, abs=0.3)


def test_fixed_charge_and_input_skew(tmp_path):
    # -4 fC a cycle at 200 uA is 20 ps, measured from the fb edge the PFD sees
    path = write_point(tmp_path / "p.dat", q0=-4e-15, skew=13e-12)
    point = pump_post.analyse_point(path)
    assert point["phase_error"] * 1e12 == pytest.approx(20, abs=0.3)


def test_capacitor_corner_scales_currents_only(tmp_path):
    point = pump_post.analyse_point(write_point(tmp_path / "p.dat", idn=210e-6, scale=1.1))
    assert point["phase_error"] * 1e12 == pytest.approx(7.5, abs=0.3)
    assert point["iup"] * 1e6 == pytest.approx(200, rel=0.01)


def test_currents_from_late_and_early_cycles():
    iup, idn = pump_post.pump_currents((5e-12, 1e-15), (205e-12, 41e-15), (-195e-12, -43e-15))
    assert iup * 1e6 == pytest.approx(200)
    assert idn * 1e6 == pytest.approx(220)


def test_offsets_need_one_late_and_one_early_cycle():
    offset = np.array([0.0, 50e-12, -50e-12, 200e-12, 210e-12])
    with pytest.raises(ValueError):
        pump_post.split_offsets(offset, np.arange(5) * 1e-15, np.full(5, 150e-12))


def test_zero_crossing_known_line():
    offset = np.array([-50e-12, 0.0, 50e-12])
    charge = np.array([-12e-15, -2e-15, 8e-15])
    assert pump_post.zero_crossing(offset, charge) * 1e12 == pytest.approx(10.0)


def test_zero_crossing_extrapolates_a_little():
    offset = np.array([-50e-12, 0.0, 50e-12])
    charge = np.array([2e-15, 12e-15, 22e-15])
    assert pump_post.zero_crossing(offset, charge) * 1e12 == pytest.approx(-60.0)


def test_zero_crossing_refuses_far_or_falling():
    offset = np.array([-50e-12, 0.0, 50e-12])
    with pytest.raises(ValueError):
        pump_post.zero_crossing(offset, np.array([100e-15, 101e-15, 102e-15]))
    with pytest.raises(ValueError):
        pump_post.zero_crossing(offset, np.array([5e-15, 0.0, -5e-15]))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_largest_magnitude(order):
    points = [{"phase_error": 4e-12}, {"phase_error": -9e-12}, {"phase_error": 6e-12}][::order]
    assert pump_post.worst(points, "phase_error")["phase_error"] == -9e-12


def test_figures_report_the_worst_point(tmp_path):
    for code in pump_post.CODES:
        for vctrl in pump_post.CONTROL_VOLTAGES:
            idn = 220e-6 if (code, vctrl) == (31, 0.9) else 204e-6
            write_point(pump_post.point_file(tmp_path, code, vctrl), idn=idn)
    figures = dict(line.split(" = ") for line in pump_post.figures(tmp_path))
    assert float(figures["phase_error_ps"]) == pytest.approx(15.0, abs=0.3)
    assert float(figures["phase_error_c31_v9_ps"]) == pytest.approx(15.0, abs=0.3)
    assert float(figures["phase_error_c20_v3_ps"]) == pytest.approx(3.0, abs=0.3)
    assert float(figures["icp_c20_ua"]) == pytest.approx(202, abs=2)
    assert float(figures["overlap_ps"]) == pytest.approx(150, abs=1)


def test_missing_point_fails(tmp_path):
    for vctrl in pump_post.CONTROL_VOLTAGES[1:]:
        write_point(pump_post.point_file(tmp_path, 20, vctrl))
    with pytest.raises(OSError):
        pump_post.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.dat"
    path.write_text("time ref fb\n0 0 oops\n")
    with pytest.raises(ValueError):
        pump_post.analyse_point(path)


def test_missing_fb_edge_fails(tmp_path):
    path = write_point(tmp_path / "p.dat")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    rows[rows[:, 0] > FIRST + 2.5 * PERIOD, names.index("fb")] = 0.0
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(f"{x: .10e}" for x in row) for row in rows) + "\n")
    with pytest.raises(ValueError):
        pump_post.analyse_point(path)


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        pump_post.main(["pump_post.py"])
