`timescale 1ns / 1ps

module sequencer
  import pll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  mode_t      mode,
  input  logic       mode_changed,
  input  logic       channel_changed,
  input  logic       slip,
  input  logic       returned,
  input  logic       cal_leveling,
  input  logic       cal_done,
  input  logic       cal_error,
  input  logic [3:0] cal_bank,
  input  logic [2:0] cal_level,
  input  logic [4:0] cal_code,
  input  logic [3:0] manual_band,
  input  logic [4:0] manual_code,
  input  logic [2:0] hold_level,
  output state_t     state,
  output logic       cal_start,
  output logic       cal_stop,
  output logic       lock_enable,
  output logic       closed,
  output logic       modulate,
  output logic [3:0] b,
  output logic [4:0] c,
  output logic [4:0] sel,
  output logic       ladder_force,
  output logic       ladder_en,
  output logic       pump_en,
  output logic       en
);

  state_t      next;
  logic [15:0] timer;
  logic        restart, to_close, recover, active, calibrating, closing, manual, forcing, loop;
  logic [2:0]  level;

  assign manual      = mode == MODE_MANUAL;
  assign calibrating = state == STATE_BANK || state == STATE_KVCO;
  assign closing     = state == STATE_CLOSE || state == STATE_LOCK;
  assign active      = calibrating || closing || state == STATE_HOLD || state == STATE_ERROR;

  // A returning reference restarts a calibration, whose windows it has
  // corrupted, and closes the loop again with the codes it held. It wins over
  // the slip that its missing edges cause. BIAS and FORCE merely paused, and a
  // finished hold or an error stays.
  assign recover  = returned && (calibrating || closing);
  assign restart  = (active && channel_changed) || recover || (state == STATE_LOCK && slip);
  assign to_close = manual || (recover && closing && !channel_changed);

  // next state
  always_comb begin
    next = state;
    if (mode_changed && mode == MODE_OFF)
      next = STATE_OFF;
    else if (mode_changed)
      next = STATE_BIAS;
    else if (restart && to_close)
      next = STATE_CLOSE;
    else if (restart)
      next = STATE_BANK;
    else
      case (state)
        STATE_OFF:   if (mode != MODE_OFF) next = STATE_BIAS;
        STATE_BIAS:  if (timer == 16'(BIAS_CYCLES - 1)) next = STATE_FORCE;
        STATE_FORCE: if (timer == 16'(FORCE_CYCLES - 1) && manual) next = STATE_CLOSE;
                     else if (timer == 16'(FORCE_CYCLES - 1)) next = STATE_BANK;
        // the calibration starts a cycle after BANK is entered, so its flags
        // are read from the second cycle on
        STATE_BANK:  if (timer != '0 && cal_error) next = STATE_ERROR;
                     else if (timer != '0 && cal_leveling) next = STATE_KVCO;
        STATE_KVCO:  if (cal_error) next = STATE_ERROR;
                     else if (cal_done && mode == MODE_SELF_TEST) next = STATE_HOLD;
                     else if (cal_done) next = STATE_CLOSE;
        STATE_CLOSE: if (timer == 16'(CLOSE_CYCLES - 1)) next = STATE_LOCK;
        default: ;
      endcase
  end


  // unregistered, so that lock falls in the same cycle as the state leaves LOCK
  assign lock_enable = state == STATE_LOCK;

  // A restart from BANK re-enters BANK, so the start pulse is taken from the
  // restart as well as from the change of state. Both pulses are registered,
  // because they enable most of the calibration's registers.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= STATE_OFF;
      timer     <= '0;
      cal_start <= 1'b0;
      cal_stop  <= 1'b0;
    end else begin
      state     <= next;
      timer     <= (next != state || restart) ? '0 : timer + 1'b1;
      cal_start <= next == STATE_BANK && (state != STATE_BANK || restart);
      cal_stop  <= mode_changed || (restart && manual);
    end
  end

  // pin levels, registered so that no decoding glitch reaches the analog pins
  assign forcing = state == STATE_FORCE || state == STATE_BANK || state == STATE_KVCO
                || state == STATE_HOLD || state == STATE_ERROR;
  assign loop    = state == STATE_CLOSE || state == STATE_LOCK;
  assign level   = state == STATE_KVCO ? cal_level
                 : state == STATE_HOLD ? hold_level
                 : 3'(MID_LEVEL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b            <= '0;
      c            <= '0;
      sel          <= '0;
      ladder_force <= 1'b0;
      ladder_en    <= 1'b0;
      pump_en      <= 1'b0;
      en           <= 1'b0;
      closed       <= 1'b0;
      modulate     <= 1'b0;
    end else begin
      b            <= state == STATE_OFF ? '0 : manual ? manual_band : cal_bank;
      c            <= state == STATE_OFF ? '0 : manual ? manual_code : cal_code;
      sel          <= forcing ? 5'(1) << level : '0;
      ladder_force <= forcing;
      ladder_en    <= forcing;
      pump_en      <= loop;
      en           <= state != STATE_OFF;
      closed       <= loop;
      modulate     <= loop && mode != MODE_INTEGER;
    end
  end

endmodule
