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


def write_point(path, iup=200e-6, idn=200e-6, overlap=150e-12, q0=0.0, skew=0.0, vdd=1.2, scale=1.0,
                r=None, lead_v=0.0, vset=0.6):
    """A pump bench waveform file for known pump currents, overlap and fixed charge per cycle.
    The charge lands on the whole vctrl node; with r given, vctrl starts lead_v above the C1 node
    and R moves charge between them."""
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
    node = pump_post.vctrl_capacitance(vset, scale)
    c1 = scale * pump_post.C1
    if r is None:
        data["vctrl"] = vset + total / (c1 + node)
        data["vc1"] = data["vctrl"]
    else:
        vctrl, vc1 = np.empty_like(time), np.empty_like(time)
        v, v1 = vset + lead_v, vset
        for k in range(time.size):
            if k:
                v += (total[k] - total[k - 1]) / node
                moved = (v - v1) / r * (time[k] - time[k - 1])
                v -= moved / node
                v1 += moved / c1
            vctrl[k], vc1[k] = v, v1
        data["vctrl"], data["vc1"] = vctrl, vc1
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


@pytest.mark.parametrize("lead_v", [5e-3, -5e-3])
def test_charge_that_r_moves_to_c1_is_counted_on_the_whole_node(tmp_path, lead_v):
    path = write_point(tmp_path / "p.dat", idn=210e-6, r=6e3, lead_v=lead_v)
    assert pump_post.analyse_point(path)["phase_error"] * 1e12 == pytest.approx(7.5, abs=0.3)


def test_a_count_on_the_plate_alone_misses_the_zero(tmp_path, monkeypatch):
    path = write_point(tmp_path / "p.dat", idn=210e-6, r=6e3, lead_v=5e-3)
    monkeypatch.setattr(pump_post, "NODE_REST", ((0.3, 0.0), (0.9, 0.0)))
    assert abs(pump_post.analyse_point(path)["phase_error"] * 1e12 - 7.5) > 2


def test_node_capacitance_at_the_window_points():
    assert pump_post.vctrl_capacitance(0.6, 1.0) == pytest.approx(pump_post.C2 + 1.48e-12)
    assert pump_post.vctrl_capacitance(0.45, 1.1) == pytest.approx(1.1 * pump_post.C2 + 1.43e-12)
    # held beyond the points
    assert pump_post.vctrl_capacitance(1.0, 1.0) == pytest.approx(pump_post.C2 + 1.04e-12)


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
    for code, voltages in pump_post.POINTS.items():
        for vctrl in voltages:
            idn = 220e-6 if (code, vctrl) == (17, 0.9) else 204e-6
            write_point(pump_post.point_file(tmp_path, code, vctrl), idn=idn)
    write_enable(tmp_path / pump_post.ENABLE_FILE, step=-1.5e-3)
    figures = dict(line.split(" = ") for line in pump_post.figures(tmp_path))
    assert float(figures["phase_error_ps"]) == pytest.approx(15.0, abs=0.3)
    assert float(figures["phase_error_c17_v90_ps"]) == pytest.approx(15.0, abs=0.3)
    assert float(figures["phase_error_c13_v30_ps"]) == pytest.approx(3.0, abs=0.3)
    assert float(figures["phase_error_c13_v60_ps"]) == pytest.approx(3.0, abs=0.3)
    assert float(figures["icp_c13_ua"]) == pytest.approx(202, abs=2)
    assert float(figures["overlap_ps"]) == pytest.approx(150, abs=1)
    assert float(figures["enable_step_mv"]) == pytest.approx(-1.5, abs=0.01)
    assert float(figures["enable_change_mv"]) == pytest.approx(-1.5, abs=0.01)


def write_enable(path, step, enable_at=30e-9, ripple=5e-3, vdd=1.2, rises=1, drift=0.0):
    """An enable run: ref edges, en rising once, and vctrl with a step just after en, a drift
    per cycle from then on, and pulse ripple that has died out by each idle instant."""
    time = np.arange(0.0, 64e-9, 5e-12)
    ref_phase = (time - FIRST) % PERIOD
    ref = np.where(ref_phase < PERIOD / 2, vdd, 0.0) * (time >= FIRST)
    en = np.zeros_like(time)
    for index in range(rises):
        en = np.where(time >= enable_at + index * 20e-9, vdd, en)
        if index + 1 < rises:
            en = np.where(time >= enable_at + index * 20e-9 + 10e-9, 0.0, en)
    vctrl = 0.6 + step * (time >= enable_at + 200e-12)
    vctrl = vctrl + drift * np.maximum(np.ceil((time - enable_at - 2.4e-9) / PERIOD), 0.0)
    vctrl = vctrl + ripple * ((ref_phase < 500e-12) & (time >= FIRST))
    data = {"time": time, "ref": ref, "en": en, "vctrl": vctrl, "vddv": np.full_like(time, vdd)}
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<14}" for name in data) + "\n")
        for row in np.column_stack(list(data.values())):
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return path


@pytest.mark.parametrize("step", [-1.5e-3, 2.0e-3])
def test_enable_step_known_answer(tmp_path, step):
    data = pump_post.read_wrdata(write_enable(tmp_path / "e.dat", step), pump_post.ENABLE_COLUMNS)
    change, edge = pump_post.enable_step(data)
    assert change == pytest.approx(step, abs=1e-6)
    assert edge == pytest.approx(step, abs=1e-6)


def test_enable_step_ignores_pulse_ripple(tmp_path):
    data = pump_post.read_wrdata(write_enable(tmp_path / "e.dat", 0.0, ripple=40e-3), pump_post.ENABLE_COLUMNS)
    assert np.all(np.abs(pump_post.enable_step(data)) < 1e-6)


@pytest.mark.parametrize("drift", [-0.4e-3, 0.3e-3])
def test_enable_step_removes_static_drift(tmp_path, drift):
    # the ten cycles of drift up to 30 ns after the edge show in the change but not in the step
    data = pump_post.read_wrdata(write_enable(tmp_path / "e.dat", -1e-3, drift=drift), pump_post.ENABLE_COLUMNS)
    change, edge = pump_post.enable_step(data)
    assert edge == pytest.approx(-1e-3, abs=1e-6)
    assert change == pytest.approx(-1e-3 + 10 * drift, abs=1e-6)


@pytest.mark.parametrize("enable_at", [7.6e-9, 30e-9])
def test_enable_step_early_or_late_edge(tmp_path, enable_at):
    # the bench raises en at 7.6 ns, after one cycle with the pump off
    path = write_enable(tmp_path / "e.dat", -1e-3, enable_at=enable_at, drift=0.3e-3)
    change, edge = pump_post.enable_step(pump_post.read_wrdata(path, pump_post.ENABLE_COLUMNS))
    assert edge == pytest.approx(-1e-3, abs=1e-6)
    assert change == pytest.approx(-1e-3 + 10 * 0.3e-3, abs=1e-6)


def test_enable_step_needs_an_idle_instant_before_the_edge(tmp_path):
    data = pump_post.read_wrdata(write_enable(tmp_path / "e.dat", 1e-3, enable_at=1.5e-9), pump_post.ENABLE_COLUMNS)
    with pytest.raises(ValueError):
        pump_post.enable_step(data)


def test_enable_step_needs_one_rising_edge(tmp_path):
    for rises in (0, 2):
        data = pump_post.read_wrdata(write_enable(tmp_path / "e.dat", 1e-3, rises=rises), pump_post.ENABLE_COLUMNS)
        with pytest.raises(ValueError):
            pump_post.enable_step(data)


def test_enable_step_needs_30_ns_after_the_edge(tmp_path):
    data = pump_post.read_wrdata(write_enable(tmp_path / "e.dat", 1e-3, enable_at=40e-9), pump_post.ENABLE_COLUMNS)
    with pytest.raises(ValueError):
        pump_post.enable_step(data)


def test_missing_enable_run_fails(tmp_path):
    for code, voltages in pump_post.POINTS.items():
        for vctrl in voltages:
            write_point(pump_post.point_file(tmp_path, code, vctrl))
    with pytest.raises(OSError):
        pump_post.figures(tmp_path)


def test_missing_point_fails(tmp_path):
    for vctrl in pump_post.POINTS[13][1:]:
        write_point(pump_post.point_file(tmp_path, 13, vctrl))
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
