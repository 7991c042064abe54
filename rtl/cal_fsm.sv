`timescale 1ns / 1ps

module cal_fsm
  import pll_pkg::*;
(
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    start,
  input  logic                    stop,
  input  logic [CHANNEL_BITS-1:0] channel,
  input  logic [GAIN_BITS-1:0]    gain,
  input  logic [ZONE_BITS-1:0]    zone,
  input  logic [COUNT_BITS-1:0]   fdiv_count,
  output logic                    busy,
  output logic                    leveling,
  output logic                    done,
  output logic                    err_bank,
  output logic                    err_pump,
  output logic [3:0]              bank,
  output logic [2:0]              level,
  output logic [3:0]              band,
  output logic [4:0]              code,
  output logic [3:0]              step_band [BANK_STEPS],
  output logic [COUNT_BITS-1:0]   step_count [BANK_STEPS],
  output logic [COUNT_BITS-1:0]   level_count [LEVELS]
);

  localparam int DEVIATION_BITS = COUNT_BITS + 5 + FRACTION_BITS + 2;
  localparam int WIDE = 64;

  typedef enum logic [2:0] {
    IDLE,
    BANK_WAIT,
    BANK_MEASURE,
    LEVEL_WAIT,
    LEVEL_MEASURE,
    MULTIPLY,
    DIVIDE
  } phase_t;

  phase_t                      phase;
  logic [15:0]                 timer;
  logic [2:0]                  step;
  logic [COUNT_BITS-1:0]       window_start, window_count;
  logic [COUNT_BITS-1:0]       band_count, last_count;
  logic [3:0]                  probe;
  logic signed [19:0]          slope_sum;
  logic [WIDE-1:0]             product, multiplicand, remainder, divisor;
  logic [GAIN_BITS-1:0]        multiplier;
  logic [4:0]                  counter;
  logic [6:0]                  units;

  // deviation from the zone's centre, in units of 1/(31 * 2^24) count
  function automatic logic signed [DEVIATION_BITS-1:0] deviation(input logic [COUNT_BITS-1:0] value);
    logic signed [DEVIATION_BITS-1:0] measured, target;
    measured = DEVIATION_BITS'(value) * CAL_MODULUS <<< FRACTION_BITS;
    target   = DEVIATION_BITS'(channel) * BANK_COUNT;
    return measured - target;
  endfunction

  function automatic logic [DEVIATION_BITS-1:0] magnitude(input logic signed [DEVIATION_BITS-1:0] value);
    return value < 0 ? -value : value;
  endfunction

  // neighbour check
  // Band 0 is never a trial, so when every trial counts below the target
  // the fifth step measures band 0 and compares it with band 1.
  logic [COUNT_BITS-1:0]     own_count, next_count, chosen_count;
  logic                      has_next, take_next;
  logic [DEVIATION_BITS-1:0] zone_limit;

  assign window_count = fdiv_count - window_start;
  assign own_count    = (band == 4'd0 || band == 4'd15) ? window_count : band_count;
  assign next_count   = (band == 4'd0) ? last_count : window_count;
  assign has_next     = band != 4'd15;
  assign take_next    = has_next && magnitude(deviation(next_count)) < magnitude(deviation(own_count));
  assign chosen_count = take_next ? next_count : own_count;
  assign zone_limit   = (DEVIATION_BITS'(zone) * CAL_MODULUS) << FRACTION_BITS;

  assign probe = (step < 3'd4) ? (band | (4'b1000 >> step))
               : (band == 4'd0 || band == 4'd15) ? band
               : band + 1'b1;

  assign busy     = phase != IDLE;
  assign leveling = phase == LEVEL_WAIT || phase == LEVEL_MEASURE || phase == MULTIPLY || phase == DIVIDE;
  assign bank     = (phase == BANK_WAIT || phase == BANK_MEASURE) ? probe : band;
  assign level    = (phase == LEVEL_WAIT || phase == LEVEL_MEASURE) ? step : 3'(MID_LEVEL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      timer        <= '0;
      step         <= '0;
      window_start <= '0;
      band_count   <= '0;
      last_count   <= '0;
      slope_sum    <= '0;
      product      <= '0;
      multiplicand <= '0;
      multiplier   <= '0;
      remainder    <= '0;
      divisor      <= '0;
      counter      <= '0;
      units        <= '0;
      done         <= 1'b0;
      err_bank     <= 1'b0;
      err_pump     <= 1'b0;
      band         <= '0;
      code         <= '0;
      for (int i = 0; i < BANK_STEPS; i++) begin
        step_band[i]  <= '0;
        step_count[i] <= '0;
      end
      for (int i = 0; i < LEVELS; i++)
        level_count[i] <= '0;
    end else if (stop) begin
      phase    <= IDLE;
      done     <= 1'b0;
      err_bank <= 1'b0;
      err_pump <= 1'b0;
    end else if (start) begin
      phase    <= BANK_WAIT;
      timer    <= '0;
      step     <= '0;
      band     <= '0;
      done     <= 1'b0;
      err_bank <= 1'b0;
      err_pump <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: ;

        // band search at mid-level
        BANK_WAIT: begin
          timer <= timer + 1'b1;
          if (timer == 16'(BANK_SETTLE - 1)) begin
            timer        <= '0;
            window_start <= fdiv_count;
            phase        <= BANK_MEASURE;
          end
        end

        BANK_MEASURE: begin
          timer <= timer + 1'b1;
          if (timer == 16'(BANK_COUNT - 1)) begin
            timer            <= '0;
            step_band[step]  <= probe;
            step_count[step] <= window_count;
            if (step < 3'd4) begin
              last_count <= window_count;
              if (deviation(window_count) > 0) begin
                band       <= probe;
                band_count <= window_count;
              end
              step  <= step + 1'b1;
              phase <= BANK_WAIT;
            end else begin
              if (take_next)
                band <= band + 1'b1;
              step <= '0;
              if (magnitude(deviation(chosen_count)) > zone_limit) begin
                err_bank <= 1'b1;
                phase    <= IDLE;
              end else begin
                phase <= LEVEL_WAIT;
              end
            end
          end
        end

        // five forced levels
        LEVEL_WAIT: begin
          timer <= timer + 1'b1;
          if (timer == 16'(LEVEL_SETTLE - 1)) begin
            timer        <= '0;
            window_start <= fdiv_count;
            phase        <= LEVEL_MEASURE;
          end
        end

        LEVEL_MEASURE: begin
          timer <= timer + 1'b1;
          if (timer == 16'(LEVEL_COUNT - 1)) begin
            timer             <= '0;
            level_count[step] <= window_count;
            if (step < 3'(LEVELS - 1)) begin
              step  <= step + 1'b1;
              phase <= LEVEL_WAIT;
            end else begin
              step         <= '0;
              slope_sum    <= 20'(-2 * signed'({1'b0, level_count[0]}) - signed'({1'b0, level_count[1]})
                                  + signed'({1'b0, level_count[3]}) + 2 * signed'({1'b0, window_count}));
              product      <= '0;
              multiplicand <= WIDE'(channel);
              multiplier   <= gain;
              counter      <= '0;
              phase        <= MULTIPLY;
            end
          end
        end

        // gain times channel, one multiplier bit a cycle
        MULTIPLY: begin
          if (multiplier[0])
            product <= product + multiplicand;
          multiplicand <= multiplicand << 1;
          multiplier   <= multiplier >> 1;
          counter      <= counter + 1'b1;
          if (counter == 5'(GAIN_BITS - 1)) begin
            counter <= '0;
            if (slope_sum <= 0) begin
              err_pump <= 1'b1;
              phase    <= IDLE;
            end else begin
              phase <= DIVIDE;
            end
          end
        end

        // units = floor((20 g N + d) / 2d) with d = s << 35, which rounds g N / s half up
        DIVIDE: begin
          if (counter == 5'd0) begin
            remainder <= product * 20
                         + (WIDE'(unsigned'(slope_sum)) << (GAIN_FRACTION_BITS + FRACTION_BITS));
            divisor   <= WIDE'(unsigned'(slope_sum)) << (GAIN_FRACTION_BITS + FRACTION_BITS + 1 + 6);
            units     <= '0;
            counter   <= 5'd1;
          end else if (counter < 5'd8) begin
            if (remainder >= divisor) begin
              remainder         <= remainder - divisor;
              units[7 - counter] <= 1'b1;
            end
            divisor <= divisor >> 1;
            counter <= counter + 1'b1;
          end else begin
            phase <= IDLE;
            if (remainder >= (divisor << 1) || units < 7'(CODE_OFFSET) || units > 7'(CODE_OFFSET + 31)) begin
              err_pump <= 1'b1;
            end else begin
              code <= 5'(units - 7'(CODE_OFFSET));
              done <= 1'b1;
            end
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
