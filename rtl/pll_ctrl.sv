`timescale 1ns / 1ps

module pll_ctrl
  import pll_pkg::*;
(
  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        rst_n,

  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,

  // force is a Verilog keyword, so the ladder's force pin is driven by ladder_force
  output logic [3:0]  b,
  output logic [4:0]  c,
  output logic [4:0]  sel,
  output logic        ladder_force,
  output logic        ladder_en,
  output logic        pump_en,
  output logic        en,
  output logic [3:0]  p,

  output logic        lock,
  output logic        err_bank,
  output logic        err_pump,
  output logic        err_chan
);

  logic [1:0] ref_reset, fdiv_reset;
  logic       ref_rst_n, fdiv_rst_n;

  mode_t                   mode;
  state_t                  state;
  logic                    mode_changed, channel_changed;
  logic [CHANNEL_BITS-1:0] channel;
  logic [GAIN_BITS-1:0]    gain;
  logic [ZONE_BITS-1:0]    zone;
  logic [3:0]              manual_band, cal_bank, band;
  logic [4:0]              manual_code, code;
  logic [2:0]              hold_level, cal_level;
  logic [COUNT_BITS-1:0]   fdiv_count;
  logic [3:0]              step_band [BANK_STEPS];
  logic [COUNT_BITS-1:0]   step_count [BANK_STEPS];
  logic [COUNT_BITS-1:0]   level_count [LEVELS];
  logic                    cal_start, cal_stop, cal_leveling, cal_done;
  logic                    lock_enable, slip, closed, modulate;
  logic                    lock_detected, pump_request, pump_gate, reference_lost, returned;
  logic [1:0]              closed_fdiv, modulate_fdiv;
  logic                    channel_toggle;
  logic [2:0]              channel_sync;
  logic [CHANNEL_BITS-1:0] channel_fdiv;

  // reset synchronisers, asserted at once and released on each domain's own clock
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset <= '0;
    else        ref_reset <= {ref_reset[0], 1'b1};

  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) fdiv_reset <= '0;
    else        fdiv_reset <= {fdiv_reset[0], 1'b1};

  assign ref_rst_n  = ref_reset[1];
  assign fdiv_rst_n = fdiv_reset[1];

  regs registers (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .write           (reg_write),
    .address         (reg_address),
    .write_data      (reg_write_data),
    .read_data       (reg_read_data),
    .mode            (mode),
    .mode_changed    (mode_changed),
    .channel_changed (channel_changed),
    .channel         (channel),
    .gain            (gain),
    .zone            (zone),
    .manual_band     (manual_band),
    .manual_code     (manual_code),
    .hold_level      (hold_level),
    .err_chan        (err_chan),
    .state           (state),
    .lock            (lock_detected),
    .err_bank        (err_bank),
    .err_pump        (err_pump),
    .band            (band),
    .code            (code),
    .step_band       (step_band),
    .step_count      (step_count),
    .level_count     (level_count)
  );

  freq_counter counter (
    .fdiv       (fdiv),
    .fdiv_rst_n (fdiv_rst_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .count      (fdiv_count)
  );

  cal_fsm calibration (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (cal_start),
    .stop        (cal_stop),
    .channel     (channel),
    .gain        (gain),
    .zone        (zone),
    .fdiv_count  (fdiv_count),
    .leveling    (cal_leveling),
    .done        (cal_done),
    .err_bank    (err_bank),
    .err_pump    (err_pump),
    .bank        (cal_bank),
    .level       (cal_level),
    .band        (band),
    .code        (code),
    .step_band   (step_band),
    .step_count  (step_count),
    .level_count (level_count)
  );

  lock_detect detector (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .enable     (lock_enable),
    .fdiv_count (fdiv_count),
    .lock       (lock_detected),
    .slip       (slip)
  );

  ref_watchdog watchdog (
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .fdiv       (fdiv),
    .fdiv_rst_n (fdiv_rst_n),
    .pump_gate  (pump_gate),
    .lost       (reference_lost),
    .returned   (returned)
  );

  sequencer sequencing (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .mode            (mode),
    .mode_changed    (mode_changed),
    .channel_changed (channel_changed),
    .slip            (slip),
    .returned        (returned),
    .cal_leveling    (cal_leveling),
    .cal_done        (cal_done),
    .cal_error       (err_bank || err_pump),
    .cal_bank        (cal_bank),
    .cal_level       (cal_level),
    .cal_code        (code),
    .manual_band     (manual_band),
    .manual_code     (manual_code),
    .hold_level      (hold_level),
    .state           (state),
    .cal_start       (cal_start),
    .cal_stop        (cal_stop),
    .lock_enable     (lock_enable),
    .closed          (closed),
    .modulate        (modulate),
    .b               (b),
    .c               (c),
    .sel             (sel),
    .ladder_force    (ladder_force),
    .ladder_en       (ladder_en),
    .pump_en         (pump_request),
    .en              (en)
  );

  // holdover
  // pump_en and lock are gated by flip-flops of the fdiv domain, which fall
  // while ref_clk has no edges. Each gate is a register, so it adds no glitch.
  assign pump_en = pump_request && pump_gate;
  assign lock    = lock_detected && !reference_lost;

  // channel commit toggle, a cycle after the word it announces
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)           channel_toggle <= 1'b0;
    else if (channel_changed) channel_toggle <= ~channel_toggle;

  // divider control in the fdiv domain
  // The fdiv copy of the channel is loaded when the synchronised toggle changes,
  // which lands a manual-mode change on an fdiv edge with the loop closed. While
  // the loop is open the copy follows the word on every edge, because two
  // commits while fdiv stands still (mode off) cancel in the toggle. It feeds
  // nothing then, since the modulator is held and n_int is 31.
  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) begin
      closed_fdiv   <= '0;
      modulate_fdiv <= '0;
      channel_sync  <= '0;
      channel_fdiv  <= CHANNEL_RESET;
    end else begin
      closed_fdiv   <= {closed_fdiv[0], closed};
      modulate_fdiv <= {modulate_fdiv[0], modulate};
      channel_sync  <= {channel_sync[1:0], channel_toggle};
      if (channel_sync[2] != channel_sync[1] || !closed_fdiv[1])
        channel_fdiv <= channel;
    end
  end

  // the held divider is 31, which the modulator gives with enable low and 31 in
  mash111 modulator (
    .clk    (fdiv),
    .rst_n  (fdiv_rst_n),
    .enable (modulate_fdiv[1]),
    .n_int  (closed_fdiv[1] ? channel_fdiv[CHANNEL_BITS-1:FRACTION_BITS] : 5'd31),
    .frac   (channel_fdiv[FRACTION_BITS-1:0]),
    .p      (p)
  );

endmodule
