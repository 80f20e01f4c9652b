import re
import subprocess

import numpy as np
import pytest

from model import params
from tools import model_fit

ROOT = params.ROOT
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.params"
MODEL = [ROOT / "model" / "dubcp_model_params.sv"] + sorted((ROOT / "model").glob("model_*.sv"))
TOP = [ROOT / "model" / "dubcp_model.sv"]
STEP_TB = [ROOT / "model" / "step_tb.sv"]


def build(folder, sources, bench_text=None, name="bench"):
    sources = [str(path) for path in sources]
    if bench_text is not None:
        bench = folder / f"{name}.sv"
        bench.write_text("`timescale 1ps/1fs\n" + bench_text)
        sources.append(str(bench))
    program = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, check=True,
                   capture_output=True, text=True)
    return program


def run(program, *plusargs, check=True):
    result = subprocess.run(["vvp", "-n", str(program)] + list(plusargs), capture_output=True,
                            text=True, timeout=120, cwd=program.parent)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
        assert "ERROR" not in result.stdout + result.stderr, result.stdout + result.stderr
    return result


def values(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert found, f"no {name} in output:\n{text}"
    return np.array([float(value) for value in found])


def variant(folder, change, name):
    """A copy of the synthetic parameters, changed by change(Params)."""
    copy = params.synthetic()
    change(copy)
    path = folder / f"{name}.params"
    params.write(copy, path)
    return path


# filter

FILTER_BENCH = """
module bench;
  import dubcp_model_params::*;
  real i_in = 0.0, vctrl, vc1, vtune, vmean;
  logic preset_en = 1'b0;
  logic [1:0] preset_sel = 2'b01;
  model_filter u_filter (.i_in(i_in), .preset_en(preset_en), .preset_sel(preset_sel),
                         .vctrl(vctrl), .vc1(vc1), .vtune(vtune), .vmean(vmean));
  real times_ns[0:6] = '{0.1, 1.0, 5.0, 20.0, 50.0, 100.0, 400.0};
  initial begin
    string path, mode;
    real v;
    void'($value$plusargs("params=%s", path));
    void'($value$plusargs("mode=%s", mode));
    load(path);
    u_filter.set_state(0.5, 0.5);
    #1000;
    if (mode == "current") i_in = 100.0e-6;
    else preset_en = 1'b1;
    for (int k = 0; k < 7; k++) begin
      #(1000.0 + times_ns[k] * 1000.0 - $realtime);
      u_filter.sample(v);
      $display("vctrl = %.12e", v);
    end
    $finish;
  end
endmodule
"""


def filter_closed_form(times, current, r, c1, c2, v0):
    total = c1 + c2
    tau = r * c1 * c2 / total
    return v0 + current * (times / total + r * (c1 / total) ** 2 * (1 - np.exp(-times / tau)))


def test_filter_current_step_matches_closed_form(tmp_path):
    program = build(tmp_path, MODEL, FILTER_BENCH)
    out = run(program, f"+params={SYNTHETIC}", "+mode=current").stdout
    times = np.array([0.1, 1.0, 5.0, 20.0, 50.0, 100.0, 400.0]) * 1e-9
    expected = filter_closed_form(times, 100e-6, 6000, 50e-12, 3.9e-12, 0.5)
    assert values(out, "vctrl") == pytest.approx(expected, abs=1e-9)
    # a factor of 2 in C2 or swapped capacitors would move the 5 ns point by millivolts
    assert expected[2] - expected[0] > 0.05


@pytest.mark.parametrize("volts, farads, c2", [
    ((0.2, 1.0), (7.8e-12, 7.8e-12), 7.8e-12),
    # C2 is read where vctrl is: the rise far above the step's path must not show
    ((0.2, 0.9, 1.0), (3.9e-12, 3.9e-12, 50e-12), 3.9e-12),
])
def test_filter_c2_follows_the_node_table(tmp_path, volts, farads, c2):
    def change(values):
        values.node_c2 = (np.array(volts), np.array(farads))
    path = variant(tmp_path, change, "node")
    program = build(tmp_path, MODEL, FILTER_BENCH)
    out = run(program, f"+params={path}", "+mode=current").stdout
    times = np.array([0.1, 1.0, 5.0, 20.0, 50.0, 100.0, 400.0]) * 1e-9
    expected = filter_closed_form(times, 100e-6, 6000, 50e-12, c2, 0.5)
    # vctrl stays under 0.85 V for 20 ns, where the table holds C2 within 0.1% of c2
    assert values(out, "vctrl")[:4] == pytest.approx(expected[:4], rel=2e-3)


def test_filter_preset_matches_matrix_exponential(tmp_path):
    program = build(tmp_path, MODEL, FILTER_BENCH)
    out = run(program, f"+params={SYNTHETIC}", "+mode=preset").stdout
    r, c1, c2, rs, tap = 6000, 50e-12, 3.9e-12, 2300.0, 0.3
    a = np.array([[-1 / (r * c2) - 1 / (rs * c2), 1 / (r * c2)],
                  [1 / (r * c1), -1 / (r * c1) - 1 / (rs * c1)]])
    b = np.array([tap / (rs * c2), tap / (rs * c1)])
    final = -np.linalg.solve(a, b)
    lambdas, vectors = np.linalg.eig(a)
    expected = []
    for time in np.array([0.1, 1.0, 5.0, 20.0, 50.0, 100.0, 400.0]) * 1e-9:
        decay = vectors @ np.diag(np.exp(lambdas * time)) @ np.linalg.inv(vectors)
        expected.append((final + decay @ (np.array([0.5, 0.5]) - final))[0])
    assert final == pytest.approx([tap, tap])
    assert values(out, "vctrl") == pytest.approx(expected, abs=1e-9)


# oscillator and divider

OSC_BENCH = """
module bench;
  import dubcp_model_params::*;
  real v, f;
  logic fb, fb_logic;
  int band_arg;
  logic [3:0] band;
  real rise[0:200];
  real fall[0:200];
  real logic_rise[0:200];
  int rises = 0, falls = 0, logic_rises = 0;
  model_osc u_osc (.vctrl(v), .vctrl_mean(v), .band(band), .osc_on(1'b1), .tuning_frozen(1'b0),
                   .drift_hz(0.0), .fb(fb), .fb_logic(fb_logic), .freq_hz(f));
  always @(posedge fb) if (rises <= 200) begin rise[rises] = $realtime * 1.0e-12; rises++; end
  always @(negedge fb) if (falls <= 200) begin fall[falls] = $realtime * 1.0e-12; falls++; end
  always @(posedge fb_logic) if (logic_rises <= 200) begin
    logic_rise[logic_rises] = $realtime * 1.0e-12; logic_rises++;
  end
  initial begin
    string path;
    void'($value$plusargs("params=%s", path));
    void'($value$plusargs("vctrl=%f", v));
    void'($value$plusargs("band=%d", band_arg));
    band = band_arg;
    load(path);
    #10;
    u_osc.place_edge(1.0e-9);
    wait (rises == 201 && falls == 201 && logic_rises == 201);
    $display("first_rise = %.15e", rise[0]);
    for (int k = 1; k <= 200; k++) $display("period = %.15e", rise[k] - rise[k - 1]);
    for (int k = 0; k < 200; k++) $display("high = %.15e", fall[k] - rise[k]);
    $display("span = %.15e", rise[200] - rise[0]);
    $display("logic_offset = %.15e", logic_rise[200] - rise[200]);
    $finish;
  end
endmodule
"""


def osc_run(program, params_path, vctrl, band=9):
    out = run(program, f"+params={params_path}", f"+vctrl={vctrl}", f"+band={band}").stdout
    return {name: values(out, name) for name in ("first_rise", "period", "high", "span", "logic_offset")}


def test_oscillator_feedback_period_at_fixed_vctrl(tmp_path):
    program = build(tmp_path, MODEL, OSC_BENCH)
    result = osc_run(program, SYNTHETIC, 0.537)
    freq = 10.0e9 + 330e6 * (0.537 - 0.6)
    assert result["first_rise"][0] == pytest.approx(1.0e-9, abs=1e-16)
    assert np.max(np.abs(result["period"] - 32 / freq)) < 0.1e-12
    assert np.max(np.abs(result["high"] - 16 / freq)) < 0.1e-12
    assert result["span"][0] == pytest.approx(200 * 32 / freq, rel=1e-9)
    assert result["logic_offset"][0] == 0.0


def test_local_slope_follows_the_segment(tmp_path):
    def kink(copy):
        vctrl = copy.tune[9][0]
        copy.tune[9] = (vctrl, 10.0e9 + np.where(vctrl < 0.6, 200e6, 500e6) * (vctrl - 0.6))

    kinked = variant(tmp_path, kink, "kink")
    program = build(tmp_path, MODEL, OSC_BENCH)

    def frequency(vctrl):
        return 200 * 32 / osc_run(program, kinked, vctrl)["span"][0]

    low_slope = (frequency(0.45) - frequency(0.40)) / 0.05
    high_slope = (frequency(0.85) - frequency(0.80)) / 0.05
    assert low_slope == pytest.approx(200e6, rel=1e-4)
    assert high_slope == pytest.approx(500e6, rel=1e-4)
    assert frequency(1.30) == pytest.approx(10.0e9 + 500e6 * 0.5, rel=1e-9)
    assert frequency(0.00) == pytest.approx(10.0e9 - 200e6 * 0.5, rel=1e-9)


def test_band_without_table_is_taken_from_its_neighbours(tmp_path):
    def drop(copy):
        del copy.tune[9]

    dropped = variant(tmp_path, drop, "drop")
    program = build(tmp_path, MODEL, OSC_BENCH)
    result = run(program, f"+params={dropped}", "+vctrl=0.6", "+band=9")
    assert "band 9 has no tuning table" in result.stdout + result.stderr
    assert 200 * 32 / values(result.stdout, "span")[0] == pytest.approx(10.0e9, rel=1e-9)


# PFD and pump

PUMP_BENCH = """
module bench;
  import dubcp_model_params::*;
  logic ref_clk = 1'b0, fb = 1'b0, pump_en = 1'b1, up, dn;
  logic [4:0] code;
  real vctrl, i_out, error_s, period_s, charge, last_s, last_i;
  int code_arg;
  model_pfd u_pfd (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn), .phase_error_s(error_s),
                   .ref_period_s(period_s));
  model_pump u_pump (.up(up), .dn(dn), .code(code), .pump_en(pump_en), .vctrl(vctrl),
                     .ref_period_s(period_s), .i_out(i_out));
  initial begin
    charge = 0.0; last_s = 0.0; last_i = 0.0;
  end
  always @(i_out) begin
    charge += last_i * ($realtime * 1.0e-12 - last_s);
    last_s = $realtime * 1.0e-12;
    last_i = i_out;
  end
  initial begin
    string path;
    real offset_s, enable;
    void'($value$plusargs("params=%s", path));
    void'($value$plusargs("vctrl=%f", vctrl));
    void'($value$plusargs("code=%d", code_arg));
    void'($value$plusargs("offset_s=%f", offset_s));
    void'($value$plusargs("enable=%f", enable));
    code = code_arg;
    pump_en = enable > 0.5;
    load(path);
    #1000;
    // one cycle: ref at 2 ns, fb offset_s later
    fork
      #(1000.0) ref_clk = 1'b1;
      #(1000.0 + offset_s * 1.0e12) fb = 1'b1;
    join
    #3000;
    $display("charge = %.12e", charge);
    $display("phase_error_s = %.12e", error_s);
    $finish;
  end
endmodule
"""


def pump_charge(program, params_path, offset_s, vctrl=0.6, code=20, enable=1):
    out = run(program, f"+params={params_path}", f"+vctrl={vctrl}", f"+code={code}",
              f"+offset_s={offset_s}", f"+enable={enable}").stdout
    return values(out, "charge")[0], values(out, "phase_error_s")[0]


@pytest.mark.parametrize("offset_s", [50e-12, -80e-12])
def test_pump_charge_per_cycle(tmp_path, offset_s):
    program = build(tmp_path, MODEL, PUMP_BENCH)
    charge, error = pump_charge(program, SYNTHETIC, offset_s)
    assert error == pytest.approx(offset_s, abs=1e-16)
    assert charge == pytest.approx(200e-6 * offset_s, rel=1e-6)


@pytest.mark.parametrize("offset_s, pump_offset", [(50e-12, 15e-12), (50e-12, -15e-12)])
def test_pump_offset_of_zero_charge(tmp_path, offset_s, pump_offset):
    def shift(copy):
        for code, (vctrl, icp, _) in copy.pulse.items():
            copy.pulse[code] = (vctrl, icp, np.full(vctrl.size, pump_offset))

    program = build(tmp_path, MODEL, PUMP_BENCH)
    charge, _ = pump_charge(program, variant(tmp_path, shift, "offset"), offset_s)
    assert charge == pytest.approx(200e-6 * (offset_s - pump_offset), rel=1e-6)


def test_pump_code_between_measured_codes(tmp_path):
    program = build(tmp_path, MODEL, PUMP_BENCH)
    charge, _ = pump_charge(program, SYNTHETIC, 60e-12, code=22)
    assert charge == pytest.approx(220e-6 * 60e-12, rel=1e-6)


def test_pump_follows_dc_current_outside_window(tmp_path):
    program = build(tmp_path, MODEL, PUMP_BENCH)
    # at 0.1 V the sink has half its current and the source all of it
    sink, _ = pump_charge(program, SYNTHETIC, -60e-12, vctrl=0.1)
    source, _ = pump_charge(program, SYNTHETIC, 60e-12, vctrl=0.1)
    assert sink == pytest.approx(-100e-6 * 60e-12, rel=1e-6)
    assert source == pytest.approx(200e-6 * 60e-12, rel=1e-6)


# outer lines: 200 uA near lock with its zero at 4 ps, 120 uA beyond the knees, the up side's
# line 2 fC above and the dn side's 3 fC below zero at zero offset
UP_LINE = (120e-6, 2e-15)
DN_LINE = (120e-6, -3e-15)


def with_outer(copy, up=UP_LINE, dn=DN_LINE, offset=4e-12):
    for code, (vctrl, icp, _) in copy.pulse.items():
        copy.pulse[code] = (vctrl, icp, np.full(vctrl.size, offset))
        scale = code / 20
        copy.pulse_outer[code] = (vctrl, np.full(vctrl.size, up[0] * scale), np.full(vctrl.size, up[1] * scale),
                                  np.full(vctrl.size, dn[0] * scale), np.full(vctrl.size, dn[1] * scale))


@pytest.mark.parametrize("offset_s", [10e-12, 40e-12, 200e-12, -10e-12, -60e-12, -200e-12])
def test_pump_takes_the_outer_lines_past_their_knees(tmp_path, offset_s):
    program = build(tmp_path, MODEL, PUMP_BENCH)
    charge, _ = pump_charge(program, variant(tmp_path, with_outer, "outer"), offset_s)
    expected = model_fit.two_line_charge(offset_s, 200e-6, 4e-12, UP_LINE, DN_LINE)
    assert charge == pytest.approx(expected, rel=1e-6)
    # knees at 29 ps (fb late) and -21.5 ps (fb early)
    if abs(offset_s) < 20e-12:
        assert charge == pytest.approx(200e-6 * (offset_s - 4e-12), rel=1e-6)
    else:
        line = UP_LINE if offset_s > 0 else DN_LINE
        assert charge == pytest.approx(line[0] * offset_s + line[1], rel=1e-6)


def test_pump_outer_lines_between_measured_codes(tmp_path):
    program = build(tmp_path, MODEL, PUMP_BENCH)
    charge, _ = pump_charge(program, variant(tmp_path, with_outer, "outer"), 100e-12, code=22)
    # code 22 lies midway between the measured 20 and 24, so every line is 1.1 times code 20's
    assert charge == pytest.approx(1.1 * (UP_LINE[0] * 100e-12 + UP_LINE[1]), rel=1e-6)


def test_pump_outer_lines_at_other_points_fail(tmp_path):
    def shifted(copy):
        with_outer(copy)
        vctrl, *lines = copy.pulse_outer[12]
        copy.pulse_outer[12] = (vctrl + 0.01, *lines)

    path = variant(tmp_path, shifted, "shifted")
    program = build(tmp_path, MODEL, PUMP_BENCH)
    result = run(program, f"+params={path}", "+vctrl=0.6", "+code=20", "+offset_s=1e-11", "+enable=1",
                 check=False)
    assert "pulse_outer code 12 is not at the pulse rows' points" in result.stdout + result.stderr


def test_pump_disabled_gives_no_charge(tmp_path):
    program = build(tmp_path, MODEL, PUMP_BENCH)
    charge, error = pump_charge(program, SYNTHETIC, 60e-12, enable=0)
    assert charge == 0.0
    assert error == pytest.approx(60e-12, abs=1e-16)


# window detector

WINDOW_BENCH = """
module bench;
  import dubcp_model_params::*;
  logic up = 1'b0, dn = 1'b0, window_clear = 1'b0, window_flag;
  model_window u_window (.up(up), .dn(dn), .window_clear(window_clear), .window_flag(window_flag));
  task pulse(input real first_ps, input real second_ps, input bit dn_first);
    #(first_ps);
    if (dn_first) dn = 1'b1; else up = 1'b1;
    #(second_ps);
    up = 1'b1; dn = 1'b1;
    #120 up = 1'b0; dn = 1'b0;
  endtask
  initial begin
    string path;
    void'($value$plusargs("params=%s", path));
    load(path);
    pulse(1000, 90, 0);
    $display("flag = %0d", window_flag);
    pulse(1000, 90, 1);
    $display("flag = %0d", window_flag);
    pulse(1000, 110, 1);
    $display("flag = %0d", window_flag);
    pulse(3000, 0, 0);
    $display("flag = %0d", window_flag);
    #1000 window_clear = 1'b1;
    #1000 window_clear = 1'b0;
    $display("flag = %0d", window_flag);
    pulse(1000, 110, 0);
    $display("flag = %0d", window_flag);
    #1000 window_clear = 1'b1;
    #1000 window_clear = 1'b0;
    #100 up = 1'b1;
    #99 $display("flag = %0d", window_flag);
    #2 $display("flag = %0d", window_flag);
    $finish;
  end
endmodule
"""


def test_window_detector(tmp_path):
    program = build(tmp_path, MODEL, WINDOW_BENCH)
    out = run(program, f"+params={SYNTHETIC}").stdout
    # 90 ps either way passes, 110 ps flags and holds through a clean cycle until cleared,
    # and a lone pulse flags once it is longer than the window
    assert list(values(out, "flag")) == [0, 0, 1, 1, 0, 1, 0, 1]



CLEAR_BENCH = """
module bench;
  import dubcp_model_params::*;
  logic up = 1'b0, dn = 1'b0, window_clear = 1'b0, window_flag;
  model_window u_window (.up(up), .dn(dn), .window_clear(window_clear), .window_flag(window_flag));
  task pulse(input real lone_ps, input bit dn_first);
    if (dn_first) dn = 1'b1; else up = 1'b1;
    #(lone_ps);
    up = 1'b1; dn = 1'b1;
    #120 up = 1'b0; dn = 1'b0;
  endtask
  initial begin
    string path;
    void'($value$plusargs("params=%s", path));
    load(path);
    #1000 pulse(100, 0);
    #1000 $display("flag = %0d", window_flag);
    window_clear = 1'b1;
    #1000 pulse(100, 1);
    #1000 $display("flag = %0d", window_flag);
    window_clear = 1'b0;
    #1000 $display("flag = %0d", window_flag);
    window_clear = 1'b1;
    #500 up = 1'b1;
    #200 $display("flag = %0d", window_flag);
    window_clear = 1'b0;
    #1 $display("flag = %0d", window_flag);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("up_ps, dn_ps, expected", [(80, 120, [1, 0, 0, 0, 1]), (120, 80, [0, 0, 0, 0, 1])])
def test_window_sides_and_clear(tmp_path, up_ps, dn_ps, expected):
    def windows(copy):
        copy.scalars["window_up_s"] = up_ps * 1e-12
        copy.scalars["window_dn_s"] = dn_ps * 1e-12
    path = variant(tmp_path, windows, "windows")
    program = build(tmp_path, MODEL, CLEAR_BENCH)
    out = run(program, f"+params={path}").stdout
    # a 100 ps lone UP flags only against the shorter UP window, a lone DN that ends during the
    # clear is lost, the flag stays low while the clear is high, and a lone UP still running past
    # its window when the clear falls flags at once
    assert list(values(out, "flag")) == expected


# the model top and step_tb

def linear_step_errors(cycles_after, step_s, icp=200e-6, kvco=330e6, f0=10e9, period=3.2e-9):
    """Phase error after a reference step, from the continuous-time loop with the nominal filter."""
    r, c1, c2 = 6000.0, 50e-12, 3.9e-12
    dt = 0.5e-12
    vctrl = vc1 = lag = 0.0
    errors = {}
    wanted = {round(cycle * period / dt): cycle for cycle in cycles_after}
    for index in range(max(wanted) + 1):
        if index in wanted:
            errors[wanted[index]] = lag - step_s
        current = icp * (lag - step_s) / period
        vctrl, vc1 = (vctrl + (current - (vctrl - vc1) / r) / c2 * dt, vc1 + (vctrl - vc1) / (r * c1) * dt)
        lag -= kvco * vctrl / f0 * dt
    return np.array([errors[cycle] for cycle in cycles_after])


def step_run(tmp_path, params_path, cycles=40, step_s=200e-12, step_cycle=4, error0_s=0.0, band=9,
             vctrl0=0.6, check=True):
    program = build(tmp_path, MODEL + TOP + STEP_TB, name="step")
    out = tmp_path / "step.txt"
    result = run(program, f"+params={params_path}", "+fref_hz=312.5e6", f"+band={band}", "+code=20",
                 f"+vctrl0={vctrl0}", f"+error0_s={error0_s}", f"+step_s={step_s}",
                 f"+step_cycle={step_cycle}", f"+cycles={cycles}", f"+out={out}", check=check)
    return result, out


def test_step_tb_settles_like_the_linear_loop(tmp_path):
    result, out = step_run(tmp_path, SYNTHETIC)
    assert values(result.stdout, "step_settled")[0] == 1
    table = np.loadtxt(out)
    assert table.shape == (40, 5)
    assert list(table[:, 0]) == list(range(40))
    assert np.all(np.abs(table[:4, 3]) < 1e-15)
    assert table[4, 3] == pytest.approx(-200e-12, abs=1e-15)
    assert np.diff(table[:, 1])[3] == pytest.approx(3.2e-9 + 200e-12, abs=1e-15)
    # fb early after the step pumps down, so vctrl falls
    assert np.all(np.diff(table[3:12, 4]) < 0)
    after = np.arange(1, 36)
    expected = linear_step_errors(after, 200e-12)
    assert np.max(np.abs(table[4 + after, 3] - expected)) < 3e-12
    assert abs(table[-1, 3]) < 100e-12


@pytest.mark.parametrize("pump_offset", [15e-12, -15e-12])
def test_step_tb_locks_at_the_pump_offset(tmp_path, pump_offset):
    def shift(copy):
        for code, (vctrl, icp, _) in copy.pulse.items():
            copy.pulse[code] = (vctrl, icp, np.full(vctrl.size, pump_offset))

    # the zero at R C1 (300 ns) makes the last picoseconds slow
    result, out = step_run(tmp_path, variant(tmp_path, shift, "offset"), cycles=1000, step_s=0.0,
                           step_cycle=1000)
    errors = np.loadtxt(out)[:, 3]
    assert errors[-1] == pytest.approx(pump_offset, abs=0.1e-12)


@pytest.mark.parametrize("error0_s", [-123e-12, 140e-12])
def test_step_tb_start_error(tmp_path, error0_s):
    _, out = step_run(tmp_path, SYNTHETIC, cycles=3, step_s=0.0, step_cycle=3, error0_s=error0_s)
    first = np.loadtxt(out)[0]
    assert first[3] == pytest.approx(error0_s, abs=1e-16)
    assert first[2] - first[1] == pytest.approx(error0_s, abs=1e-16)


def test_step_tb_reports_a_loop_that_does_not_settle(tmp_path):
    # band 8 runs 100 MHz fast at 0.6 V, so the loop is still slewing after 40 cycles
    result, _ = step_run(tmp_path, SYNTHETIC, band=8, check=False)
    assert values(result.stdout, "step_settled")[0] == 0
    assert "outside the window" in result.stdout + result.stderr


def test_missing_params_file_fails(tmp_path):
    result, out = step_run(tmp_path, tmp_path / "none.params", check=False)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr
    assert not out.exists()


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("vdd 1.2\n", ""), "lacks vdd"),
        (lambda text: text.replace("tune 3 0.5 ", "tune 3 0.5 x"), "tune takes"),
        (lambda text: text.replace("window_up_s 1e-10", "window 1e-10"), "unknown key"),
        (lambda text: text.replace("window_dn_s 1e-10\n", ""), "lacks window_dn_s"),
        (lambda text: text.replace("window_up_s 1e-10", "window_up_s 0"), "must be positive"),
        (lambda text: "\n".join(line for line in text.splitlines()
                                if not (line.startswith("tune 2 ") and float(line.split()[2]) > 0.26)),
         "needs 5"),
        (lambda text: text.replace("pump 8 0.1 ", "pump 8 0.05 "), "not rising"),
        (lambda text: text.replace("vdd 1.2\n", "vdd 1.2x\n"), "vdd takes one number"),
        (lambda text: text.replace("window_dn_s 1e-10", "window_dn_s 1e-10 s"), "window_dn_s takes one number"),
        (lambda text: text.replace("corner tt\n", "corner tt ss\n"), "corner takes one word"),
        (lambda text: text.replace("pump 8 0.1 ", "pump 8.5 0.1 "), "pump takes"),
        (lambda text: text.replace("pulse 12 ", "pulse 12 0.1 ", 1), "pulse takes"),
        (lambda text: text.replace("c2_f 3.9e-12\n", "c2_f 3.9e-12\nnode_c2 0.6\n"), "node_c2 takes"),
        (lambda text: text.replace("c2_f 3.9e-12\n", "c2_f 3.9e-12\nnode_c2 0.6 0\n"), "must be positive"),
        (lambda text: text.replace("c2_f 3.9e-12\n", "c2_f 3.9e-12\nnode_c2 0.6 4e-12\n"), "one point"),
        (lambda text: text.replace("c2_f 3.9e-12\n", "c2_f 3.9e-12\nnode_c2 0.6 4e-12\nnode_c2 0.5 4e-12\n"),
         "not rising"),
    ],
)
def test_broken_params_file_fails(tmp_path, edit, message):
    broken = tmp_path / "broken.params"
    broken.write_text(edit(SYNTHETIC.read_text()))
    result, _ = step_run(tmp_path, broken, check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_params_file_with_tabs_and_crlf_reads_the_same(tmp_path):
    plain_folder, odd_folder = tmp_path / "plain", tmp_path / "odd"
    plain_folder.mkdir()
    odd_folder.mkdir()
    odd = odd_folder / "odd.params"
    text = SYNTHETIC.read_text().replace("tune 3 0.5 ", "tune\t3  0.5\t")
    odd.write_bytes(text.replace("\n", "\r\n").encode())
    _, plain_out = step_run(plain_folder, SYNTHETIC)
    _, odd_out = step_run(odd_folder, odd)
    assert odd_out.read_text() == plain_out.read_text()


def test_step_tb_needs_its_plusargs(tmp_path):
    program = build(tmp_path, MODEL + TOP + STEP_TB, name="step")
    result = run(program, f"+params={SYNTHETIC}", "+fref_hz=312.5e6", check=False)
    assert result.returncode != 0
    assert "no +band given" in result.stdout + result.stderr


CONTROL_BENCH = """
module bench;
  import dubcp_model_params::*;
  logic ref_clk = 1'b0, osc_on = 1'b1, tuning_frozen = 1'b0, preset_en = 1'b1;
  logic fb, fb_logic, clk_dig, fb_monitor, window_flag, vctrl_low, vctrl_high;
  real vctrl, vc1, phase_error_s, drift_hz = 0.0;
  real last_rise = 0.0, period = 0.0, ref_rise = 0.0, dig_rise = 0.0, dig_period = 0.0;
  real dig_delay = 0.0, logic_rise = 0.0, monitor_rise = 0.0, monitor_period = 0.0;
  real monitor_delay = 0.0;
  int rises = 0;
  logic [1:0] sel = 2'b10;
  dubcp_model dut (
    .ref_clk(ref_clk), .band(4'd9), .code(5'd20), .pump_en(1'b0), .preset_en(preset_en),
    .preset_sel(sel), .window_clear(1'b0), .osc_on(osc_on), .tuning_frozen(tuning_frozen),
    .drift_hz(drift_hz), .fb(fb), .fb_logic(fb_logic), .clk_dig(clk_dig),
    .fb_monitor(fb_monitor), .window_flag(window_flag), .vctrl_low(vctrl_low),
    .vctrl_high(vctrl_high), .vctrl(vctrl), .vc1(vc1), .phase_error_s(phase_error_s));
  always #1600 ref_clk = ~ref_clk;
  always @(posedge fb_logic) logic_rise = $realtime * 1.0e-12;
  always @(posedge fb_monitor) begin
    if (monitor_rise > 0.0) monitor_period = $realtime * 1.0e-12 - monitor_rise;
    monitor_rise = $realtime * 1.0e-12;
    monitor_delay = monitor_rise - logic_rise;
  end
  always @(posedge ref_clk) ref_rise = $realtime * 1.0e-12;
  always @(posedge clk_dig) begin
    if (dig_rise > 0.0) dig_period = $realtime * 1.0e-12 - dig_rise;
    dig_rise = $realtime * 1.0e-12;
    dig_delay = dig_rise - ref_rise;
  end
  always @(posedge fb) begin
    rises++;
    period = $realtime * 1.0e-12 - last_rise;
    last_rise = $realtime * 1.0e-12;
  end
  task report(input string name);
    #20000;
    $display("%s_freq = %.9e", name, 32.0 / period);
    $display("%s_rises = %0d", name, rises);
    $display("%s_low = %0d", name, vctrl_low);
    $display("%s_high = %0d", name, vctrl_high);
  endtask
  initial begin
    #1 $display("start_low = %0d", vctrl_low);
    #1999999 report("mid");
    $display("monitor_period = %.9e", monitor_period);
    $display("monitor_delay = %.9e", monitor_delay);
    sel = 2'b01;
    #2000000 report("low");
    tuning_frozen = 1'b1;
    sel = 2'b11;
    #2000000 report("frozen");
    drift_hz = 50.0e6;
    report("drift");
    tuning_frozen = 1'b0;
    #10 report("high");
    osc_on = 1'b0;
    #10 rises = 0;
    report("off");
    $display("div4_period = %.9e", dig_period);
    $display("div4_delay = %.9e", dig_delay);
    $finish;
  end
endmodule
"""


def test_preset_comparators_and_oscillator_controls(tmp_path):
    # the comparators sit on the trim taps, so they are moved 20 mV inside to read a tap as out of range
    text = SYNTHETIC.read_text()
    assert "vctrl_low_v 0.3\n" in text and "vctrl_high_v 0.9\n" in text
    inside = tmp_path / "inside.params"
    inside.write_text(text.replace("vctrl_low_v 0.3\n", "vctrl_low_v 0.32\n")
                      .replace("vctrl_high_v 0.9\n", "vctrl_high_v 0.88\n"))
    program = build(tmp_path, MODEL + TOP, CONTROL_BENCH)
    out = run(program, f"+params={inside}").stdout

    def figure(name):
        return values(out, name)[0]

    assert figure("start_low") == 1
    # the preset settles within a few microseconds: mid tap 0.6 V, low 0.3 V, high 0.9 V
    assert figure("mid_freq") == pytest.approx(10.0e9, rel=1e-5)
    assert (figure("mid_low"), figure("mid_high")) == (0, 0)
    assert figure("low_freq") == pytest.approx(10.0e9 - 330e6 * 0.3, rel=1e-5)
    assert (figure("low_low"), figure("low_high")) == (1, 0)
    # frozen at the low tap's frequency while vctrl goes to the high tap
    assert figure("frozen_freq") == pytest.approx(figure("low_freq"), rel=1e-6)
    assert (figure("frozen_low"), figure("frozen_high")) == (0, 1)
    assert figure("drift_freq") == pytest.approx(figure("low_freq") + 50e6, rel=1e-6)
    assert figure("high_freq") == pytest.approx(10.0e9 + 330e6 * 0.3 + 50e6, rel=1e-5)
    assert figure("off_rises") == 0
    assert figure("div4_period") == pytest.approx(4 * 3.2e-9, abs=1e-16)
    assert figure("div4_delay") == pytest.approx(200e-12, abs=1e-16)
    # fb_monitor is fb_logic divided by 4, one div4 delay after the fb_logic edge
    assert figure("monitor_period") == pytest.approx(4 * 32 / figure("mid_freq"), rel=1e-6)
    assert figure("monitor_delay") == pytest.approx(200e-12, abs=1e-15)


ASSERT_BENCH = """
module bench;
  logic ref_clk = 1'b0, pump_en = 1'b0, preset_en = 1'b1;
  logic [3:0] band = 4'd9;
  logic [4:0] code = 5'd20;
  logic fb, fb_logic, clk_dig, fb_monitor, window_flag, vctrl_low, vctrl_high;
  real vctrl, vc1, phase_error_s;
  dubcp_model dut (
    .ref_clk(ref_clk), .band(band), .code(code), .pump_en(pump_en), .preset_en(preset_en),
    .preset_sel(2'b11), .window_clear(1'b0), .osc_on(1'b1), .tuning_frozen(1'b0),
    .drift_hz(0.0), .fb(fb), .fb_logic(fb_logic), .clk_dig(clk_dig),
    .fb_monitor(fb_monitor), .window_flag(window_flag), .vctrl_low(vctrl_low),
    .vctrl_high(vctrl_high), .vctrl(vctrl), .vc1(vc1), .phase_error_s(phase_error_s));
  initial begin
    string mode;
    void'($value$plusargs("mode=%s", mode));
    #1000;
    if (mode == "band") band = 4'bx01x;
    if (mode == "code") code = 5'bx;
    if (mode == "zero") begin code = 5'd0; pump_en = 1'b1; end
    #2000000 $display("vctrl = %.6f", vctrl);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("mode, message", [
    ("band", "band is unknown"),
    ("code", "code is unknown"),
    ("zero", "code 0 with the pump enabled"),
    ("rail", "left 0 to 1.20 V"),
    ("none", None),
])
def test_model_assertions(tmp_path, mode, message):
    def high_tap(copy):
        copy.preset_tap[3] = (1.5, 2300.0)

    path = variant(tmp_path, high_tap, "rail") if mode == "rail" else SYNTHETIC
    program = build(tmp_path, MODEL + TOP, ASSERT_BENCH)
    result = run(program, f"+params={path}", f"+mode={mode}", check=False)
    text = result.stdout + result.stderr
    if message is None:
        assert "ERROR" not in text and "WARNING" not in text
        assert values(result.stdout, "vctrl")[0] == pytest.approx(0.9, abs=1e-3)
    else:
        assert message in text


def test_step_tb_refuses_a_start_error_beyond_half_a_period(tmp_path):
    result, out = step_run(tmp_path, SYNTHETIC, cycles=3, error0_s=1.7e-9, check=False)
    assert result.returncode != 0
    assert "within half a reference period" in result.stdout + result.stderr
    assert not out.exists()


# tables at other temperatures

TEMPERATURE_BENCH = """
module bench;
  import dubcp_model_params::*;
  real v, f, temperature;
  logic fb, fb_logic;
  logic [3:0] band = 4'd9;
  int rises = 0;
  real first, last;
  model_osc u_osc (.vctrl(v), .vctrl_mean(v), .band(band), .osc_on(1'b1), .tuning_frozen(1'b0),
                   .drift_hz(0.0), .temperature_c(temperature), .fb(fb), .fb_logic(fb_logic), .freq_hz(f));
  always @(posedge fb) begin
    if (rises == 0) first = $realtime * 1.0e-12;
    last = $realtime * 1.0e-12;
    rises++;
  end
  initial begin
    string path;
    void'($value$plusargs("params=%s", path));
    void'($value$plusargs("vctrl=%f", v));
    void'($value$plusargs("temp_c=%f", temperature));
    load(path);
    #10;
    u_osc.place_edge(1.0e-9);
    wait (rises == 101);
    $display("frequency = %.15e", 100 * 32 / (last - first));
    $display("table_at = %.15e", tune_freq_at(9, v, temperature));
    $finish;
  end
endmodule
"""

# 30 MHz up at -40 C and 50 MHz down at 125 C from the 27 C table, so the middle is not a straight line
TEMPERATURE_SHIFTS = {-40.0: 30e6, 125.0: -50e6}


def temperature_params(folder, shifts=TEMPERATURE_SHIFTS, corner_c=27.0):
    def add(copy):
        copy.scalars["temp_c"] = corner_c
        copy.tune_temps = {t: {band: (volts, hertz + shift) for band, (volts, hertz) in copy.tune.items()}
                           for t, shift in shifts.items()}
    return variant(folder, add, "temperatures")


@pytest.mark.parametrize("temperature, shift", [
    (27.0, 0.0), (-40.0, 30e6), (125.0, -50e6), (-6.5, 15e6), (76.0, -25e6), (-60.0, 30e6), (150.0, -50e6),
])
def test_oscillator_follows_the_temperature_tables(tmp_path, temperature, shift):
    program = build(tmp_path, MODEL, TEMPERATURE_BENCH)
    out = run(program, f"+params={temperature_params(tmp_path)}", "+vctrl=0.537", f"+temp_c={temperature}").stdout
    expected = 10.0e9 + 330e6 * (0.537 - 0.6) + shift
    assert values(out, "table_at")[0] == pytest.approx(expected, rel=1e-12)
    assert values(out, "frequency")[0] == pytest.approx(expected, rel=1e-8)


def test_two_temperature_tables_interpolate_between_the_ends(tmp_path):
    # corner at 125 C: the only other table is at -40 C, so 27 C lies on the straight line
    path = temperature_params(tmp_path, {-40.0: 66e6}, corner_c=125.0)
    program = build(tmp_path, MODEL, TEMPERATURE_BENCH)
    out = run(program, f"+params={path}", "+vctrl=0.6", "+temp_c=27").stdout
    assert values(out, "table_at")[0] == pytest.approx(10.0e9 + 66e6 * 98 / 165, rel=1e-12)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("temp_c 27\n", ""), "no temp_c"),
    (lambda text: text.replace("temp_c 27\n", "temp_c -40\n"), "corner's own"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tune_temp 125 4 ")),
     "but not both"),
    (lambda text: text.replace("tune_temp 125 4 0.1 ", "tune_temp 125 4 0.1 x"), "tune_temp takes"),
])
def test_broken_temperature_tables_fail(tmp_path, edit, message):
    broken = tmp_path / "broken.params"
    broken.write_text(edit(temperature_params(tmp_path).read_text()))
    program = build(tmp_path, MODEL, TEMPERATURE_BENCH)
    result = run(program, f"+params={broken}", "+vctrl=0.6", "+temp_c=27", check=False)
    assert result.returncode != 0 or "FATAL" in (result.stdout + result.stderr).upper()
    assert message in result.stdout + result.stderr


# drift runs of the closed loop

def cold_start_program(folder):
    from benches import model as bench
    return build(folder, bench.sources() + [ROOT / "tb" / "closed_loop.sv", ROOT / "tb" / "cold_start_tb.sv"],
                 name="cold_start")


def drift_params(folder, hertz_per_kelvin):
    return temperature_params(folder, {t: hertz_per_kelvin * (t - 27.0) for t in (-40.0, 125.0)})


def test_drift_run_moves_vctrl_by_the_drift_over_the_gain(tmp_path):
    program = cold_start_program(tmp_path)
    # -0.36 MHz/K: 59.4 MHz over 165 K at 330 MHz/V is 0.18 V
    out = run(program, f"+params={drift_params(tmp_path, -0.36e6)}", "+fref_hz=312.5e6", "+stop_s=22e-6",
              "+temp_c=-40", "+drift_to_c=125", "+ramp_s=5e-6", "+hold_s=3e-6").stdout
    assert values(out, "temp_start_c")[0] == -40.0 and values(out, "temp_end_c")[0] == 125.0
    assert values(out, "locked_before")[0] == 1 and values(out, "locked")[0] == 1
    moved = values(out, "vctrl_after_v")[0] - values(out, "vctrl_before_v")[0]
    assert moved == pytest.approx(0.18, abs=0.002)
    assert values(out, "band")[0] == values(out, "band_before")[0]
    assert values(out, "recalibrations")[0] == 0 and values(out, "losses")[0] == 0
    assert values(out, "lost_lock")[0] == 0


def test_drift_out_of_the_window_recalibrates(tmp_path):
    program = cold_start_program(tmp_path)
    # 1.5 MHz/K cooling from 125 C: 248 MHz, 0.75 V at 330 MHz/V
    out = run(program, f"+params={drift_params(tmp_path, -1.5e6)}", "+fref_hz=312.5e6", "+stop_s=22e-6",
              "+temp_c=125", "+drift_to_c=-40", "+ramp_s=5e-6", "+hold_s=3e-6", check=False).stdout
    assert values(out, "locked_before")[0] == 1
    assert values(out, "recalibrations")[0] >= 1
    assert values(out, "losses")[0] >= 1
    assert values(out, "lost_lock")[0] == 1


def test_drift_run_needs_its_ramp(tmp_path):
    program = cold_start_program(tmp_path)
    result = run(program, f"+params={SYNTHETIC}", "+fref_hz=312.5e6", "+stop_s=22e-6", "+drift_to_c=125",
                 check=False)
    assert "needs +ramp_s and +hold_s" in result.stdout + result.stderr


def test_cold_start_bench_passes_verilator_lint(tmp_path):
    # the model bench builds its cold starts in Verilator, which refuses some things Icarus takes
    import shutil
    from benches import model as modelbench
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    files = [str(path) for path in modelbench.sources()]
    files += [str(ROOT / "tb" / "closed_loop.sv"), str(ROOT / "tb" / "cold_start_tb.sv")]
    result = subprocess.run(["verilator", "--lint-only", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                             "--top-module", "cold_start_tb"] + files, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and "%Error" not in result.stderr, result.stderr
