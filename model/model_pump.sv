`timescale 1ps/1fs

// Charge pump by charge per reference cycle. While only one of up and dn is on, the DC current
// of that side flows. When the second one rises, the net charge of the cycle is known from the
// pulsed measurement, and what is still missing flows during the reset overlap.
module model_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] code,
  input  logic       pump_en,
  input  real        vctrl,
  input  real        ref_period_s,
  output real        i_out
);
  import dubcp_model_params::*;

  localparam real PS = 1.0e-12;
  localparam int  MAX_POINTS = 256;

  // A product such as $realtime * PS loses the fraction of $realtime in Verilator 5.046, so the
  // time goes through a variable.
  function real time_s();
    real now_ps;
    now_ps = $realtime;
    return now_ps * PS;
  endfunction

  real first_edge_s = 0.0;
  real first_current = 0.0;
  real start_vctrl = 0.0;
  bit  drive = 0;

  // the tables of the present code, interpolated in code once when it changes, since the
  // package lookups cost too much in Icarus to run on every pulse
  int  dc_points = 0;
  int  pulse_points = 0;
  real dc_v[0:MAX_POINTS-1];
  real dc_up[0:MAX_POINTS-1];
  real dc_dn[0:MAX_POINTS-1];
  real pulse_v[0:MAX_POINTS-1];
  real pulse_up[0:MAX_POINTS-1];
  real pulse_dn[0:MAX_POINTS-1];
  real pulse_off[0:MAX_POINTS-1];
  real up_slope[0:MAX_POINTS-1];
  real up_charge[0:MAX_POINTS-1];
  real dn_slope[0:MAX_POINTS-1];
  real dn_charge[0:MAX_POINTS-1];
  int  dc_index = 0;
  int  pulse_index = 0;

  function void build_tables(input int pump_code);
    int low, start;
    dc_index = 0;
    pulse_index = 0;
    if (pump_count[code_low(pump_code, 0)] > MAX_POINTS || pulse_count[code_low(pump_code, 1)] > MAX_POINTS)
      $fatal(1, "dubcp_model: more than %0d pump or pulse points in one code", MAX_POINTS);
    low = code_low(pump_code, 0);
    start = pump_start[low];
    dc_points = pump_count[low];
    for (int i = 0; i < dc_points; i++) begin
      dc_v[i] = store_v[start + i];
      dc_up[i] = pump_dc(pump_code, 0, dc_v[i]);
      dc_dn[i] = pump_dc(pump_code, 1, dc_v[i]);
    end
    low = code_low(pump_code, 1);
    start = pulse_start[low];
    pulse_points = pulse_count[low];
    for (int i = 0; i < pulse_points; i++) begin
      pulse_v[i] = store_v[start + i];
      pulse_up[i] = pulse_icp(pump_code, 0, pulse_v[i]);
      pulse_dn[i] = pulse_icp(pump_code, 1, pulse_v[i]);
      pulse_off[i] = pulse_offset(pump_code, pulse_v[i]);
      if (outer_given) begin
        up_slope[i] = pulse_outer(pump_code, 0, 0, pulse_v[i]);
        up_charge[i] = pulse_outer(pump_code, 0, 1, pulse_v[i]);
        dn_slope[i] = pulse_outer(pump_code, 1, 0, pulse_v[i]);
        dn_charge[i] = pulse_outer(pump_code, 1, 1, pulse_v[i]);
      end
    end
  endfunction

  function real line(input real v, input real v0, input real v1, input real y0, input real y1);
    return y0 + (y1 - y0) * (v - v0) / (v1 - v0);
  endfunction

  // DC current of one side, falling to zero at the rails outside the table
  function real dc_current(input bit sink, input real v);
    int i, last;
    last = dc_points - 1;
    if (v <= dc_v[0]) begin
      if (!sink) return dc_up[0];
      return (v <= 0.0) ? 0.0 : dc_dn[0] * v / dc_v[0];
    end
    if (v >= dc_v[last]) begin
      if (sink) return dc_dn[last];
      return (v >= vdd) ? 0.0 : dc_up[last] * (vdd - v) / (vdd - dc_v[last]);
    end
    i = dc_index;
    while (dc_v[i] > v) i--;
    while (dc_v[i + 1] < v) i++;
    dc_index = i;
    return sink ? line(v, dc_v[i], dc_v[i + 1], dc_dn[i], dc_dn[i + 1])
                : line(v, dc_v[i], dc_v[i + 1], dc_up[i], dc_up[i + 1]);
  endfunction

  // pulsed current, offset and outer lines; outside their vctrl span they follow the DC current
  real icp, offset, up_s, up_q, dn_s, dn_q;

  function void pulse_lookup(input bit sink, input real v);
    int i, last;
    real edge_v, edge_icp, scale;
    last = pulse_points - 1;
    if (v <= pulse_v[0] || v >= pulse_v[last]) begin
      i = (v <= pulse_v[0]) ? 0 : last;
      edge_v = pulse_v[i];
      edge_icp = sink ? pulse_dn[i] : pulse_up[i];
      offset = pulse_off[i];
      scale = (dc_current(sink, edge_v) > 0.0) ? dc_current(sink, v) / dc_current(sink, edge_v) : 0.0;
      icp = edge_icp * scale;
      up_s = up_slope[i] * scale;
      up_q = up_charge[i] * scale;
      dn_s = dn_slope[i] * scale;
      dn_q = dn_charge[i] * scale;
      return;
    end
    i = pulse_index;
    while (pulse_v[i] > v) i--;
    while (pulse_v[i + 1] < v) i++;
    pulse_index = i;
    icp = sink ? line(v, pulse_v[i], pulse_v[i + 1], pulse_dn[i], pulse_dn[i + 1])
               : line(v, pulse_v[i], pulse_v[i + 1], pulse_up[i], pulse_up[i + 1]);
    offset = line(v, pulse_v[i], pulse_v[i + 1], pulse_off[i], pulse_off[i + 1]);
    up_s = line(v, pulse_v[i], pulse_v[i + 1], up_slope[i], up_slope[i + 1]);
    up_q = line(v, pulse_v[i], pulse_v[i + 1], up_charge[i], up_charge[i + 1]);
    dn_s = line(v, pulse_v[i], pulse_v[i + 1], dn_slope[i], dn_slope[i + 1]);
    dn_q = line(v, pulse_v[i], pulse_v[i + 1], dn_charge[i], dn_charge[i + 1]);
  endfunction

  // The near-lock line runs from its zero out to where it meets the outer line of that side,
  // and the outer line beyond, as tools/model_fit.two_line_charge states it.
  function real pulsed_charge(input real error_s);
    real slope, charge, meet;
    if (!outer_given) return icp * (error_s - offset);
    slope = (error_s >= offset) ? up_s : dn_s;
    charge = (error_s >= offset) ? up_q : dn_q;
    if (icp != slope) begin
      meet = (charge + icp * offset) / (icp - slope);
      if ((meet - offset) * (error_s - meet) > 0.0) return slope * error_s + charge;
    end
    return icp * (error_s - offset);
  endfunction

  // net charge of a cycle with fb later than ref by error_s
  function real cycle_charge(input real v, input real error_s, input real span_s);
    bit  sink;
    real size;
    sink = error_s < 0.0;
    pulse_lookup(sink, v);
    size = sink ? -error_s : error_s;
    if (size <= span_s) return pulsed_charge(error_s);

    // beyond a reference period the switches run at their DC currents
    if (sink) return pulsed_charge(-span_s) - dc_current(1, v) * (size - span_s);
    return pulsed_charge(span_s) + dc_current(0, v) * (size - span_s);
  endfunction

  task first_edge(input bit sink);
    first_edge_s = time_s();
    start_vctrl = vctrl;
    first_current = 0.0;
    if (drive) first_current = sink ? -dc_current(1, vctrl) : dc_current(0, vctrl);
    i_out = first_current;
  endtask

  task second_edge(input real error_s);
    real delivered;
    delivered = first_current * ((error_s < 0.0) ? -error_s : error_s);
    i_out = drive ? (cycle_charge(start_vctrl, error_s, ref_period_s) - delivered) / overlap_s : 0.0;
  endtask

  initial begin
    i_out = 0.0;
    wait (loaded);
    if (!$isunknown(code)) build_tables(code);
    drive = pump_en === 1'b1 && !$isunknown(code);
  end

  always @(code, pump_en)
    if (loaded) begin
      if (!$isunknown(code)) build_tables(code);
      drive = pump_en === 1'b1 && !$isunknown(code);
      if (!drive) begin
        i_out = 0.0;
        first_current = 0.0;
      end
    end

  always @(posedge up)
    if (dn) second_edge(first_edge_s - time_s());
    else first_edge(0);

  always @(posedge dn)
    if (up) second_edge(time_s() - first_edge_s);
    else first_edge(1);

  always @(negedge up, negedge dn)
    if (!up && !dn) i_out = 0.0;

endmodule
