`timescale 1ps/1fs

// LC oscillator and the divide-by-32 feedback chain. The phase grows at the frequency of the
// band's tuning table, and every half feedback cycle becomes an fb edge exactly where the phase
// crosses it, div_delay_s later. Between filter updates the rate comes from vctrl, the filter's
// forecast of the coming step. When the step is over, its phase is taken again from vctrl_mean,
// the mean over the step as it really ran, so a step cut short by a pump edge costs no phase.
module model_osc #(
  parameter int DIVIDE = 32
) (
  input  real        vctrl,
  input  real        vctrl_mean,
  input  logic [3:0] band,
  input  logic       osc_on,
  input  logic       tuning_frozen,
  input  real        drift_hz,
  input  real        temperature_c,
  output logic       fb,
  output logic       fb_logic,
  output real        freq_hz
);
  import dubcp_model_params::*;

  localparam real PS = 1.0e-12;
  localparam real TOLERANCE_S = 2.0e-15;
  localparam real NEVER = 1.0e30;

  // A product such as $realtime * PS loses the fraction of $realtime in Verilator 5.046, so the
  // time goes through a variable.
  function real time_s();
    real now_ps;
    now_ps = $realtime;
    return now_ps * PS;
  endfunction

  // phase in feedback cycles, fb high in the first half of each cycle
  real anchor_phase = 0.75;
  real anchor_s = 0.0;
  int  half_cycles = 2;
  real now_s = 0.0;
  bit  band_known = 0;
  real rate = 0.0;
  real frozen_hz = 0.0;
  real wake_at_s = NEVER;
  int  wake_id = 0;
  int  wake = 0;
  bit  started = 0;
  bit  frozen = 0;
  int  segment_band = -1;

  // the segment in use is kept in scalars, since vctrl mostly stays within it and the table's
  // arrays are slow to read in Icarus
  real segment_low_v = 1.0;
  real segment_high_v = 0.0;
  real segment_hz = 0.0;
  real segment_slope = 0.0;

  function void find_segment(input real v);
    int first, last, index;
    first = tune_start[band];
    last = first + tune_count[band] - 1;
    if (v <= store_v[first]) begin
      segment_low_v = -1.0e9;
      segment_high_v = store_v[first];
      segment_hz = store_a[first];
      segment_slope = 0.0;
    end else if (v >= store_v[last]) begin
      segment_low_v = store_v[last];
      segment_high_v = 1.0e9;
      segment_hz = store_a[last];
      segment_slope = 0.0;
    end else begin
      index = first;
      while (v > store_v[index + 1]) index++;
      segment_low_v = store_v[index];
      segment_high_v = store_v[index + 1];
      segment_hz = store_a[index];
      segment_slope = (store_a[index + 1] - store_a[index]) / (segment_high_v - segment_low_v);
    end
    segment_band = band;
  endfunction

  function real table_frequency(input real v);
    if (temps > 0 && temperature_c != temp_c) return tune_freq_at(band, v, temperature_c);
    if (tune_count[band] == 0) return tune_freq(band, v);
    if (segment_band != band || v < segment_low_v || v > segment_high_v) find_segment(v);
    if (segment_slope == 0.0) return segment_hz;
    return segment_hz + segment_slope * (v - segment_low_v);
  endfunction

  // feedback cycles a second; the tuning part is held from the moment tuning_frozen rises
  function real cycle_rate(input real v);
    real hz;
    if (!band_known || osc_on !== 1'b1) return 0.0;
    if (tuning_frozen === 1'b1 && !frozen) frozen_hz = table_frequency(v);
    frozen = tuning_frozen === 1'b1;
    hz = (frozen ? frozen_hz : table_frequency(v)) + drift_hz;
    return (hz > 0.0) ? hz / DIVIDE : 0.0;
  endfunction

  // one edge at the divider output, delayed to the PFD and the logic
  task emit(input real edge_s, input logic level);
    real delay_ps;
    delay_ps = (edge_s + div_delay_s - now_s) / PS;
    if (delay_ps < 0.0) delay_ps = 0.0;
    fb <= #(delay_ps) level;
    fb_logic <= #(delay_ps) level;
  endtask

  // every half cycle that the phase has crossed by now, at the given rate since the anchor;
  // an even count of half cycles is a rising edge
  task emit_due(input real at_rate);
    real crossing_s;
    if (at_rate <= 0.0) return;
    crossing_s = anchor_s + (half_cycles * 0.5 - anchor_phase) / at_rate;
    while (crossing_s <= now_s + TOLERANCE_S) begin
      emit(crossing_s, half_cycles % 2 == 0);
      half_cycles++;
      crossing_s = anchor_s + (half_cycles * 0.5 - anchor_phase) / at_rate;
    end
  endtask

  task move_anchor(input real at_rate);
    if (now_s > anchor_s) begin
      anchor_phase += (now_s - anchor_s) * at_rate;
      anchor_s = now_s;
    end
  endtask

  // a wake that comes early only advances the phase, so only an earlier one is scheduled
  task schedule();
    real crossing_s;
    if (rate <= 0.0) return;
    crossing_s = anchor_s + (half_cycles * 0.5 - anchor_phase) / rate;
    if (crossing_s < now_s) crossing_s = now_s;
    if (crossing_s < wake_at_s - TOLERANCE_S || wake_at_s < now_s) begin
      wake_at_s = crossing_s;
      wake_id++;
      wake <= #((crossing_s - now_s) / PS) wake_id;
    end
  endtask

  // place the phase so that an fb rising edge reaches the PFD at edge_s, at the present rate
  task place_edge(input real edge_s);
    real early, before_s;
    now_s = time_s();
    band_known = !$isunknown(band);
    rate = cycle_rate(vctrl);
    if (rate <= 0.0) $fatal(1, "dubcp_model: an fb edge can only be placed on a running oscillator");
    anchor_phase = 1.0 - (edge_s - div_delay_s - now_s) * rate;
    anchor_phase -= $floor(anchor_phase);
    anchor_s = now_s;

    // the output shows the phase of div_delay_s ago, and a half cycle inside that delay is still due
    early = anchor_phase - div_delay_s * rate;
    half_cycles = $rtoi($floor(early * 2.0 + 1.0)) + 2;
    fb = half_cycles % 2 == 1;
    fb_logic = fb;
    before_s = now_s - div_delay_s;
    while (half_cycles * 0.5 - 1.0 <= anchor_phase) begin
      emit(before_s + (half_cycles * 0.5 - 1.0 - early) / rate, half_cycles % 2 == 0);
      half_cycles++;
    end
    anchor_phase += 1.0;
    wake_at_s = NEVER;
    started = 1;
    schedule();
  endtask

  initial begin
    fb = 1'b0;
    fb_logic = 1'b0;
    freq_hz = 0.0;
    wait (loaded);
    if (!started) begin
      now_s = time_s();
      anchor_s = now_s;
      band_known = !$isunknown(band);
      started = 1;
      rate = cycle_rate(vctrl);
      schedule();
    end
  end

  always @(rate) freq_hz = rate * DIVIDE;

  // filter step over: its phase again at the mean rate, then the forecast for the next one
  always @(vctrl, vctrl_mean)
    if (started) begin
      real mean_rate;
      now_s = time_s();
      mean_rate = cycle_rate(vctrl_mean);
      emit_due(mean_rate);
      move_anchor(mean_rate);
      rate = cycle_rate(vctrl);
      schedule();
    end

  always @(band, osc_on, tuning_frozen, drift_hz, temperature_c)
    if (started) begin
      now_s = time_s();
      emit_due(rate);
      band_known = !$isunknown(band);
      move_anchor(rate);
      rate = cycle_rate(vctrl);
      schedule();
    end

  always @(wake) begin
    now_s = time_s();
    if (wake == wake_id) wake_at_s = NEVER;
    emit_due(rate);
    schedule();
  end

endmodule
