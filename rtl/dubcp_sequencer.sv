`timescale 1ps/1fs
// Start-up sequencer: preset, band search, gain trim, close loop, lock and loss of lock.
// A calibration holds vctrl and C1 at the mid tap, searches the 16 bands in four binary steps
// and ends on the band with the smallest count error of the four. The trim then counts at the
// low and high taps, checks that the target lies inside them and sets the pump code from their
// difference. Once locked we watch the window flag and the vctrl comparators, and loss of lock
// or a persistent drift out of the control window (0.25 to 0.75 vdd) starts a new calibration
// while enable is set. Eight flagged looks are a loss of lock, and only two clean looks in a row
// clear their count, because a fast fb whose slip period is four reference cycles past a
// multiple of 16 can put one clean look after every slip (R24).
//
// Every count lasts a fixed number of clk_dig cycles and every wait has a limit, so a late,
// dead or stuck oscillator ends in the error state. The longest path to error is 4799 cycles
// from the start of a calibration (61.4 us at 312.5 MHz), and the watchdog makes 5120 cycles
// (65.5 us) a hard bound.
module dubcp_sequencer (
  input  logic        clk_dig,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        calibrate,
  input  logic        force_band,
  input  logic        force_code,
  input  logic [3:0]  band_forced,
  input  logic [4:0]  code_forced,
  input  logic [12:0] edge_count,
  input  logic        fb_running,
  input  logic        flag_look,
  input  logic        flag_seen,
  input  logic        vctrl_low,
  input  logic        vctrl_high,
  output logic        counter_clear,
  output logic        gate_start,
  output logic        gate_end,
  output logic        gate_mark,
  output logic [2:0]  state,
  output logic        locked,
  output logic        cal_error,
  output logic        lost_lock_set,
  output logic [12:0] trim_low,
  output logic [12:0] trim_high,
  output logic [3:0]  band,
  output logic [4:0]  code,
  output logic        pump_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel
);

  // gates and targets, in clk_dig cycles (ref / 4) and edges
  localparam int SEARCH_GATE    = 128;   // 512 reference cycles
  localparam int TRIM_GATE      = 256;   // 1024 reference cycles
  localparam int SEARCH_TARGET  = 1024;
  localparam int TRIM_TARGET    = 2048;
  localparam int PLAUSIBLE_LOW  = 768;
  localparam int PLAUSIBLE_HIGH = 1280;
  localparam int TRIM_GUARD     = 2;

  // waits and limits, in clk_dig cycles
  // A trim tap drives C1 and the vctrl node, about 70 pF, through about 1.9 kOhm (tau near
  // 0.13 us). The output register and the synchronizer take three of these cycles, so a count
  // opens 53 cycles (0.66 us, 5 tau at 322 MHz) after the tap changes, and 3 cycles after a band
  // change.
  localparam int TAP_SETTLE   = 56;
  localparam int BAND_SETTLE  = 6;
  localparam int CLOSE_HOLD   = 84;     // 1.04 us at 322 MHz, 1.08 us at 312.5 MHz
  localparam int LOCK_LOOKS   = 65;     // clean looks that span 64 cycles, 256 reference cycles
  localparam int SETTLE_LIMIT = 512;
  localparam int LOSS_LOOKS   = 8;
  localparam int DRIFT_CYCLES = 128;
  localparam int FIRST_TRIES  = 5;
  localparam int TRIM_TRIES   = 3;
  localparam int CAL_LIMIT    = 5120;

  localparam logic [1:0] SEL_LOW  = 2'b01;
  localparam logic [1:0] SEL_MID  = 2'b10;
  localparam logic [1:0] SEL_HIGH = 2'b11;
  localparam logic [3:0] BAND_START = 4'd8;
  localparam logic [4:0] CODE_START = 5'd20;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    PRESET = 3'd1,
    SEARCH = 3'd2,
    TRIM   = 3'd3,
    CLOSE  = 3'd4,
    SETTLE = 3'd5,
    LOCKED = 3'd6,
    ERROR  = 3'd7
  } state_t;

  typedef enum logic [2:0] {
    BAND_WAIT    = 3'd0,
    BAND_COUNT   = 3'd1,
    BAND_DECIDE  = 3'd2,
    LOW_WAIT     = 3'd3,
    LOW_COUNT    = 3'd4,
    HIGH_WAIT    = 3'd5,
    HIGH_COUNT   = 3'd6,
    TRIM_DECIDE  = 3'd7
  } phase_t;

  state_t state_q;
  phase_t phase_q;
  logic [9:0]  timer_q;
  logic [12:0] cal_timer_q;
  logic [1:0]  step_q;
  logic [2:0]  first_tries_q;
  logic [1:0]  tries_q;
  logic [3:0]  band_cal_q, best_band_q;
  logic [4:0]  code_cal_q;
  logic [12:0] best_error_q;
  logic [12:0] trim_low_q, trim_high_q;
  logic [6:0]  quiet_q;
  logic [3:0]  loss_q;
  logic        clean_q;
  logic [7:0]  drift_q;
  logic        drift_armed_q;
  logic        cal_error_q;

  // count checks
  logic [12:0] search_error;
  logic        search_fast, plausible;
  logic        low_inside, high_inside;
  logic [4:0]  trim_code;
  logic        trim_rising, trim_in_range;

  assign search_fast  = edge_count > 13'(SEARCH_TARGET);
  assign search_error = search_fast ? edge_count - 13'(SEARCH_TARGET)
                                    : 13'(SEARCH_TARGET) - edge_count;
  assign plausible    = edge_count >= 13'(PLAUSIBLE_LOW) && edge_count <= 13'(PLAUSIBLE_HIGH);

  // the high count is edge_count itself in TRIM_DECIDE
  assign low_inside  = {1'b0, trim_low_q} + 14'(TRIM_GUARD) <= 14'(TRIM_TARGET);
  assign high_inside = edge_count >= 13'(TRIM_TARGET + TRIM_GUARD);

  dubcp_gain_code #(.WIDTH(13)) gain_code (
    .low_count(trim_low_q), .high_count(edge_count),
    .code(trim_code), .rising(trim_rising), .in_range(trim_in_range)
  );

  // restarts and failures
  logic calibrating, watchdog, loss_now, drift_now, auto_start, settle_failed;

  assign calibrating = state_q != IDLE && state_q != LOCKED && state_q != ERROR;
  assign watchdog    = calibrating && cal_timer_q == 13'(CAL_LIMIT - 1);
  assign loss_now    = state_q == LOCKED && flag_seen && loss_q == 4'(LOSS_LOOKS - 1);
  assign drift_now   = state_q == LOCKED && drift_armed_q && (vctrl_low || vctrl_high)
                       && drift_q == 8'(DRIFT_CYCLES - 1);
  assign auto_start  = enable && ((state_q == IDLE) || loss_now || drift_now);
  // a drift recalibration drops the clock as well, so the host sees it in lost_lock too
  assign lost_lock_set = loss_now || (enable && drift_now);
  assign settle_failed = state_q == SETTLE && timer_q == 10'(SETTLE_LIMIT - 1);

  // gate strobes, decoded from state (they only feed clk_dig flops)
  always_comb begin
    gate_start = 1'b0;
    gate_end   = 1'b0;
    gate_mark  = 1'b0;
    if (state_q == SEARCH) begin
      gate_mark  = phase_q == BAND_WAIT && timer_q == 10'd0;
      gate_start = phase_q == BAND_WAIT && timer_q == 10'(BAND_SETTLE - 1);
      gate_end   = phase_q == BAND_COUNT && timer_q == 10'(SEARCH_GATE - 1);
    end else if (state_q == TRIM) begin
      gate_start = (phase_q == LOW_WAIT || phase_q == HIGH_WAIT)
                   && timer_q == 10'(TAP_SETTLE - 1);
      gate_end   = (phase_q == LOW_COUNT || phase_q == HIGH_COUNT)
                   && timer_q == 10'(TRIM_GATE - 1);
    end
  end

  // sequence
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= IDLE;
      phase_q       <= BAND_WAIT;
      timer_q       <= '0;
      cal_timer_q   <= '0;
      step_q        <= '0;
      first_tries_q <= '0;
      tries_q       <= '0;
      band_cal_q    <= BAND_START;
      best_band_q   <= BAND_START;
      code_cal_q    <= CODE_START;
      best_error_q  <= '0;
      trim_low_q    <= 13'(TRIM_TARGET);
      trim_high_q   <= 13'(TRIM_TARGET);
      quiet_q       <= '0;
      loss_q        <= '0;
      clean_q       <= 1'b0;
      drift_q       <= '0;
      drift_armed_q <= 1'b0;
      cal_error_q   <= 1'b0;
    end else begin
      timer_q <= timer_q + 10'd1;
      if (calibrating)
        cal_timer_q <= cal_timer_q + 13'd1;

      if (calibrate || auto_start) begin
        state_q       <= PRESET;
        timer_q       <= '0;
        cal_timer_q   <= '0;
        first_tries_q <= '0;
        tries_q       <= '0;
        band_cal_q    <= BAND_START;
        cal_error_q   <= 1'b0;
      end else if (watchdog) begin
        state_q     <= ERROR;
        cal_error_q <= 1'b1;
      end else begin
        case (state_q)
          IDLE, ERROR: ;

          PRESET:
            if (timer_q == 10'(TAP_SETTLE - 1)) begin
              timer_q <= '0;
              step_q  <= '0;
              if (!force_band) begin
                state_q <= SEARCH;
                phase_q <= BAND_WAIT;
              end else if (!force_code) begin
                state_q <= TRIM;
                phase_q <= LOW_WAIT;
              end else begin
                state_q <= CLOSE;
              end
            end

          SEARCH:
            case (phase_q)
              BAND_WAIT:
                if (timer_q == 10'(BAND_SETTLE - 1)) begin
                  phase_q <= BAND_COUNT;
                  timer_q <= '0;
                end
              BAND_COUNT:
                if (timer_q == 10'(SEARCH_GATE - 1))
                  phase_q <= BAND_DECIDE;
              default: begin
                phase_q <= BAND_WAIT;
                timer_q <= '0;
                if (step_q == 2'd0 && !(plausible && fb_running)) begin
                  // Late or dead feedback: count band 8 again, a bounded number of times. A
                  // count that fb started inside the gate is short, so it is rejected too.
                  first_tries_q <= first_tries_q + 3'd1;
                  if (first_tries_q == 3'(FIRST_TRIES - 1)) begin
                    state_q     <= ERROR;
                    cal_error_q <= 1'b1;
                  end
                end else begin
                  if (step_q == 2'd0 || search_error < best_error_q) begin
                    best_error_q <= search_error;
                    best_band_q  <= band_cal_q;
                  end
                  if (step_q == 2'd3) begin
                    if (search_error >= best_error_q)
                      band_cal_q <= best_band_q;
                    state_q <= TRIM;
                    phase_q <= LOW_WAIT;
                    if (force_code)
                      state_q <= CLOSE;
                  end else begin
                    // frequency falls as band rises
                    if (search_fast)
                      band_cal_q <= band_cal_q + (4'd4 >> step_q);
                    else
                      band_cal_q <= band_cal_q - (4'd4 >> step_q);
                    step_q <= step_q + 2'd1;
                  end
                end
              end
            endcase

          TRIM:
            case (phase_q)
              LOW_WAIT, HIGH_WAIT: begin
                if (phase_q == HIGH_WAIT && timer_q == 10'd0)
                  trim_low_q <= edge_count;
                if (timer_q == 10'(TAP_SETTLE - 1)) begin
                  phase_q <= HIGH_COUNT;
                  if (phase_q == LOW_WAIT)
                    phase_q <= LOW_COUNT;
                  timer_q <= '0;
                end
              end
              LOW_COUNT, HIGH_COUNT:
                if (timer_q == 10'(TRIM_GATE - 1)) begin
                  phase_q <= TRIM_DECIDE;
                  if (phase_q == LOW_COUNT)
                    phase_q <= HIGH_WAIT;
                  timer_q <= '0;
                end
              default: begin
                trim_high_q <= edge_count;
                timer_q     <= '0;
                if (trim_rising && low_inside && high_inside && trim_in_range) begin
                  code_cal_q <= trim_code;
                  state_q    <= CLOSE;
                end else begin
                  // failed try, and a target outside the window steps the band towards it
                  if (trim_rising && !force_band) begin
                    if (!low_inside && band_cal_q != 4'd15)
                      band_cal_q <= band_cal_q + 4'd1;
                    else if (low_inside && !high_inside && band_cal_q != 4'd0)
                      band_cal_q <= band_cal_q - 4'd1;
                  end
                  tries_q <= tries_q + 2'd1;
                  phase_q <= LOW_WAIT;
                  if (tries_q == 2'(TRIM_TRIES - 1)) begin
                    state_q     <= ERROR;
                    cal_error_q <= 1'b1;
                  end
                end
              end
            endcase

          CLOSE:
            if (timer_q == 10'(CLOSE_HOLD - 1)) begin
              state_q <= SETTLE;
              timer_q <= '0;
              quiet_q <= '0;
            end

          SETTLE:
            if (flag_look && !flag_seen && quiet_q == 7'(LOCK_LOOKS - 1)) begin
              state_q       <= LOCKED;
              loss_q        <= '0;
              clean_q       <= 1'b0;
              drift_q       <= '0;
              drift_armed_q <= 1'b0;
            end else if (settle_failed) begin
              tries_q <= tries_q + 2'd1;
              timer_q <= '0;
              if (tries_q == 2'(TRIM_TRIES - 1)) begin
                state_q     <= ERROR;
                cal_error_q <= 1'b1;
              end else if (force_code) begin
                state_q <= CLOSE;
              end else begin
                state_q <= TRIM;
                phase_q <= LOW_WAIT;
              end
            end else if (flag_seen) begin
              quiet_q <= '0;
            end else if (flag_look) begin
              quiet_q <= quiet_q + 7'd1;
            end

          LOCKED: begin
            // loss count, cleared by the second clean look in a row
            if (flag_seen) begin
              loss_q  <= loss_q + 4'd1;
              clean_q <= 1'b0;
            end else if (flag_look) begin
              if (clean_q)
                loss_q <= '0;
              clean_q <= 1'b1;
            end
            // A lock that lands outside the window would come back to the same place after
            // a recalibration, so the drift check arms only once vctrl has been inside.
            if (!(vctrl_low || vctrl_high)) begin
              drift_q       <= '0;
              drift_armed_q <= 1'b1;
            end else if (drift_armed_q && drift_q != 8'(DRIFT_CYCLES - 1)) begin
              drift_q <= drift_q + 8'd1;
            end
            // without enable a loss of lock opens the loop and waits for the host
            if (loss_now)
              state_q <= IDLE;
          end
        endcase
      end
    end
  end

  // analog controls, registered so that they never glitch
  logic [1:0] sel_next;
  logic loop_closed, counting;

  assign loop_closed = state_q == SETTLE || state_q == LOCKED;
  assign counting    = state_q == PRESET || state_q == SEARCH || state_q == TRIM;

  always_comb begin
    sel_next = SEL_MID;
    if (state_q == TRIM)
      sel_next = (phase_q == LOW_WAIT || phase_q == LOW_COUNT) ? SEL_LOW : SEL_HIGH;
  end

  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) begin
      band          <= BAND_START;
      code          <= CODE_START;
      pump_en       <= 1'b0;
      preset_en     <= 1'b1;
      preset_sel    <= SEL_MID;
      // The clear rises in the first cycle after reset, which resets the fb-domain counters
      // even if fb never ran and rst_n never had a falling edge in simulation.
      counter_clear <= 1'b0;
    end else begin
      band          <= force_band ? band_forced : band_cal_q;
      code          <= force_code ? code_forced : code_cal_q;
      pump_en       <= loop_closed;
      preset_en     <= !loop_closed;
      preset_sel    <= sel_next;
      counter_clear <= !counting;
    end
  end

  assign state     = state_q;
  assign locked    = state_q == LOCKED;
  assign cal_error = cal_error_q;
  assign trim_low  = trim_low_q;
  assign trim_high = trim_high_q;

endmodule
