`timescale 1ps/1fs

// Real-number model of the analog part of dubcp, with parameters fitted at one corner
module dubcp_model (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [4:0] code,
  input  logic       pump_en,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  input  logic       window_clear,
  input  logic       osc_on,
  input  logic       tuning_frozen,
  input  real        drift_hz,
  input  real        temperature_c,
  output logic       fb,
  output logic       fb_logic,
  output logic       clk_dig,
  output logic       fb_monitor,
  output logic       window_flag,
  output logic       vctrl_low,
  output logic       vctrl_high,
  output real        vctrl,
  output real        vc1,
  output real        phase_error_s
);
  import dubcp_model_params::*;

  logic up, dn;
  real  i_pump, ref_period_s, freq_hz, vtune, vmean;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "dubcp_model: no +params=PATH given");
    load(path);
  end

  model_osc u_osc (
    .vctrl(vtune), .vctrl_mean(vmean), .band(band), .osc_on(osc_on), .tuning_frozen(tuning_frozen),
    .drift_hz(drift_hz), .temperature_c(temperature_c), .fb(fb), .fb_logic(fb_logic), .freq_hz(freq_hz)
  );

  model_pfd u_pfd (
    .ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn), .phase_error_s(phase_error_s),
    .ref_period_s(ref_period_s)
  );

  model_pump u_pump (
    .up(up), .dn(dn), .code(code), .pump_en(pump_en), .vctrl(vctrl),
    .ref_period_s(ref_period_s), .i_out(i_pump)
  );

  model_filter u_filter (
    .i_in(i_pump), .preset_en(preset_en), .preset_sel(preset_sel), .vctrl(vctrl), .vc1(vc1),
    .vtune(vtune), .vmean(vmean)
  );

  model_window u_window (.up(up), .dn(dn), .window_clear(window_clear), .window_flag(window_flag));

  model_compare u_compare (.vctrl(vctrl), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high));

  model_div4 u_div4 (.clk_in(ref_clk), .clk_out(clk_dig));

  model_div4 u_monitor_div4 (.clk_in(fb_logic), .clk_out(fb_monitor));

  // assertions on the controls and on vctrl
  always @(band)
    if (loaded && (^band) === 1'bx) $error("dubcp_model: band is unknown (%b)", band);

  always @(code)
    if (loaded && (^code) === 1'bx) $error("dubcp_model: code is unknown (%b)", code);

  always @(code, pump_en)
    if (pump_en === 1'b1 && code === 5'd0) $warning("dubcp_model: code 0 with the pump enabled");

  always @(pump_en, preset_en, preset_sel, osc_on, tuning_frozen)
    if ((^{pump_en, preset_en, osc_on, tuning_frozen}) === 1'bx
        || (preset_en === 1'b1 && (^preset_sel) === 1'bx))
      $error("dubcp_model: unknown control: pump_en %b preset_en %b preset_sel %b osc_on %b tuning_frozen %b",
             pump_en, preset_en, preset_sel, osc_on, tuning_frozen);

  bit vctrl_outside = 0;
  always @(vctrl)
    if (loaded) begin
      if (!vctrl_outside && (vctrl < 0.0 || vctrl > vdd))
        $error("dubcp_model: vctrl %.4f V left 0 to %.2f V", vctrl, vdd);
      vctrl_outside = vctrl < 0.0 || vctrl > vdd;
    end

endmodule
