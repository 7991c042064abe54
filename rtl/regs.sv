`timescale 1ns / 1ps

module regs
  import pll_pkg::*;
(
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    write,
  input  logic [4:0]              address,
  input  logic [31:0]             write_data,
  output logic [31:0]             read_data,

  output mode_t                   mode,
  output logic                    mode_changed,
  output logic                    channel_changed,
  output logic [CHANNEL_BITS-1:0] channel,
  output logic [GAIN_BITS-1:0]    gain,
  output logic [ZONE_BITS-1:0]    zone,
  output logic [3:0]              manual_band,
  output logic [4:0]              manual_code,
  output logic [2:0]              hold_level,
  output logic                    err_chan,

  input  state_t                  state,
  input  logic                    lock,
  input  logic                    err_bank,
  input  logic                    err_pump,
  input  logic [3:0]              band,
  input  logic [4:0]              code,
  input  logic [3:0]              step_band [BANK_STEPS],
  input  logic [COUNT_BITS-1:0]   step_count [BANK_STEPS],
  input  logic [COUNT_BITS-1:0]   level_count [LEVELS]
);

  localparam int HOLDOFF_CYCLES = 16;

  logic [4:0]                  staged_integer;
  logic [FRACTION_BITS-1:0]    staged_fraction;
  logic [CHANNEL_BITS-1:0]     staged;
  logic                        staged_legal, mode_legal, mode_known, mode_write;
  logic                        commit, commit_held, commit_taken, refused, accepted, held_refusal;
  logic [FRACTION_BITS-1:0]    fraction_after;
  logic [3:0]                  holdoff;
  mode_t                       requested;
  logic [31:0]                 selected;

  // channel checks
  // Integer mode takes only a whole channel, and the same rule is applied
  // again when the mode is written, so a fractional channel never runs unmodulated.
  // A held commit can be applied in the cycle of a mode write. It was written
  // first, so it is judged against the mode in force and the mode write against
  // the channel that the commit leaves. A refusal wins over a clear of err_chan,
  // and a refusal made while a commit was held stays set when it is applied.
  assign staged         = {staged_integer, staged_fraction};
  assign staged_legal   = staged >= CHANNEL_MIN && staged <= CHANNEL_MAX
                          && !(mode == MODE_INTEGER && staged_fraction != '0);
  assign commit_taken   = commit && staged_legal;
  assign fraction_after = commit_taken ? staged_fraction : channel[FRACTION_BITS-1:0];
  assign requested      = mode_t'(write_data[2:0]);
  assign mode_known     = write_data[2:0] <= 3'(MODE_SELF_TEST);
  assign mode_write     = write && address == ADDRESS_MODE && mode_known;
  assign mode_legal     = !(requested == MODE_INTEGER && fraction_after != '0);
  assign refused        = (commit && !staged_legal) || (mode_write && !mode_legal);
  assign accepted       = (commit_taken && !(commit_held && held_refusal)) || (mode_write && mode_legal);

  // The fdiv domain loads its copy of the channel a few fdiv cycles after a
  // commit. A commit within 16 reference cycles of the last one is therefore
  // held and applied when they have passed, so that the copy never takes a
  // word that is changing.
  assign commit = (commit_held || (write && address == ADDRESS_COMMIT)) && holdoff == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode            <= MODE_FRACTIONAL;
      mode_changed    <= 1'b0;
      channel_changed <= 1'b0;
      channel         <= CHANNEL_RESET;
      staged_integer  <= CHANNEL_RESET[CHANNEL_BITS-1:FRACTION_BITS];
      staged_fraction <= CHANNEL_RESET[FRACTION_BITS-1:0];
      gain            <= GAIN_RESET;
      zone            <= ZONE_RESET;
      manual_band     <= 4'd8;
      manual_code     <= 5'd11;
      hold_level      <= 3'(MID_LEVEL);
      err_chan        <= 1'b0;
      commit_held     <= 1'b0;
      held_refusal    <= 1'b0;
      holdoff         <= '0;
      read_data       <= '0;
    end else begin
      mode_changed    <= 1'b0;
      channel_changed <= 1'b0;
      read_data       <= selected;
      if (holdoff != '0)
        holdoff <= holdoff - 1'b1;

      if (commit) begin
        commit_held <= 1'b0;
        if (staged_legal) begin
          channel         <= staged;
          channel_changed <= 1'b1;
          holdoff         <= 4'(HOLDOFF_CYCLES - 1);
        end
      end else if (write && address == ADDRESS_COMMIT) begin
        commit_held <= 1'b1;
      end

      if (commit || !commit_held)
        held_refusal <= 1'b0;
      else if (refused)
        held_refusal <= 1'b1;

      if (mode_write && mode_legal) begin
        mode_changed <= requested != mode;
        mode         <= requested;
      end

      if (refused)
        err_chan <= 1'b1;
      else if (accepted)
        err_chan <= 1'b0;

      if (write) begin
        case (address)
          ADDRESS_INTEGER:  staged_integer  <= write_data[4:0];
          ADDRESS_FRACTION: staged_fraction <= write_data[FRACTION_BITS-1:0];
          ADDRESS_MANUAL: begin
            manual_band <= write_data[3:0];
            manual_code <= write_data[12:8];
          end
          ADDRESS_GAIN:       gain       <= write_data[GAIN_BITS-1:0];
          ADDRESS_ZONE:       zone       <= write_data[ZONE_BITS-1:0];
          ADDRESS_HOLD_LEVEL: hold_level <= write_data[2:0] < 3'(LEVELS) ? write_data[2:0] : hold_level;
          default: ;
        endcase
      end
    end
  end

  // read-back, registered so that the bus sees a flip-flop
  always_comb begin
    selected = '0;
    case (address)
      ADDRESS_MODE:       selected[2:0] = mode;
      ADDRESS_INTEGER:    selected[4:0] = staged_integer;
      ADDRESS_FRACTION:   selected[FRACTION_BITS-1:0] = staged_fraction;
      ADDRESS_MANUAL:     selected[12:0] = {manual_code, 4'd0, manual_band};
      ADDRESS_GAIN:       selected[GAIN_BITS-1:0] = gain;
      ADDRESS_ZONE:       selected[ZONE_BITS-1:0] = zone;
      ADDRESS_HOLD_LEVEL: selected[2:0] = hold_level;
      ADDRESS_STATUS:     selected[11:0] = {state, 4'd0, err_chan, err_pump, err_bank, lock};
      ADDRESS_CHANNEL:    selected[CHANNEL_BITS-1:0] = channel;
      ADDRESS_RESULT:     selected[12:0] = {code, 4'd0, band};
      default: begin
        for (int i = 0; i < BANK_STEPS; i++)
          if (address == ADDRESS_BANK_STEP + 5'(i))
            selected[19:0] = {step_band[i], step_count[i]};
        for (int i = 0; i < LEVELS; i++)
          if (address == ADDRESS_LEVEL_COUNT + 5'(i))
            selected[COUNT_BITS-1:0] = level_count[i];
      end
    endcase
  end

endmodule
