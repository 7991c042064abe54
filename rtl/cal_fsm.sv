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

  localparam int TARGET_BITS = CHANNEL_BITS + 9;
  localparam int QUOTIENT_BITS = 9;
  localparam int WIDE = 64;
  localparam int SUM_BITS = COUNT_BITS + 2;
  localparam logic [TARGET_BITS-1:0] CAL_UNIT = TARGET_BITS'(CAL_MODULUS) << FRACTION_BITS;

  typedef enum logic [3:0] {
    IDLE,
    BANK_WAIT,
    BANK_MEASURE,
    BANK_DECIDE,
    LEVEL_WAIT,
    LEVEL_MEASURE,
    SLOPE,
    MULTIPLY,
    SCALE,
    OFFSET,
    DIVIDE,
    FINISH
  } phase_t;

  phase_t                        phase;
  logic [15:0]                   timer;
  logic [2:0]                    step;
  logic [COUNT_BITS-1:0]         window_start, window_count, measured;
  logic [COUNT_BITS-1:0]         band_count, last_count;
  logic [3:0]                    probe;
  logic signed [19:0]            slope_sum;
  logic [WIDE-1:0]               product, multiplicand, remainder, divisor, difference;
  logic [GAIN_BITS-1:0]          multiplier;
  logic [4:0]                    counter;
  logic [6:0]                    units;

  // target N*400/31 as floor q and remainder r, by restoring division in the first settle
  logic [3:0]                    prepare;
  logic [TARGET_BITS-1:0]        target_rest, target_step;
  logic [QUOTIENT_BITS-1:0]      target_floor;
  logic [SUM_BITS-1:0]           twice_floor;
  logic                          twice_exact;
  logic signed [SUM_BITS:0]      zone_low, zone_high;

  // neighbour check
  // |x - T| < |y - T| is (x - y)(x + y - 2T) < 0, so only the floor of 2T and
  // whether 2T is a whole number are needed. Band 0 is never a trial, so when
  // every trial counts below the target the fifth step measures band 0 and
  // compares it with band 1.
  logic [COUNT_BITS-1:0]         own_count, next_count, chosen_count;
  logic [SUM_BITS-1:0]           pair_sum;
  logic                          has_next, take_next, below_twice, above_twice, in_zone;

  assign window_count = fdiv_count - window_start;
  assign own_count    = (band == 4'd0 || band == 4'd15) ? measured : band_count;
  assign next_count   = (band == 4'd0) ? last_count : measured;
  assign has_next     = band != 4'd15;
  assign pair_sum     = SUM_BITS'(own_count) + SUM_BITS'(next_count);
  assign below_twice  = twice_exact ? pair_sum < twice_floor : pair_sum <= twice_floor;
  assign above_twice  = pair_sum > twice_floor;
  assign take_next    = has_next && ((next_count > own_count && below_twice)
                                     || (next_count < own_count && above_twice));
  assign chosen_count = take_next ? next_count : own_count;
  assign in_zone      = $signed({1'b0, SUM_BITS'(chosen_count)}) >= zone_low
                        && $signed({1'b0, SUM_BITS'(chosen_count)}) <= zone_high;

  assign probe = (step < 3'd4) ? (band | (4'b1000 >> step))
               : (band == 4'd0 || band == 4'd15) ? band
               : band + 1'b1;

  assign busy       = phase != IDLE;
  assign leveling   = phase != IDLE && phase != BANK_WAIT && phase != BANK_MEASURE && phase != BANK_DECIDE;
  assign bank       = (phase == BANK_WAIT || phase == BANK_MEASURE || phase == BANK_DECIDE) ? probe : band;
  assign level      = (phase == LEVEL_WAIT || phase == LEVEL_MEASURE) ? step : 3'(MID_LEVEL);
  assign difference = remainder - divisor;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      timer        <= '0;
      step         <= '0;
      window_start <= '0;
      measured     <= '0;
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
      prepare      <= '0;
      target_rest  <= '0;
      target_step  <= '0;
      target_floor <= '0;
      twice_floor  <= '0;
      twice_exact  <= 1'b0;
      zone_low     <= '0;
      zone_high    <= '0;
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
      phase        <= BANK_WAIT;
      timer        <= '0;
      step         <= '0;
      band         <= '0;
      done         <= 1'b0;
      err_bank     <= 1'b0;
      err_pump     <= 1'b0;
      prepare      <= '0;
      target_rest  <= TARGET_BITS'(channel) * BANK_COUNT;
      target_step  <= CAL_UNIT << (QUOTIENT_BITS - 1);
      target_floor <= '0;
    end else begin
      done <= 1'b0;

      // target and zone bounds, ready long before the first count ends
      if (prepare < 4'(QUOTIENT_BITS)) begin
        if (target_rest >= target_step) begin
          target_rest                                  <= target_rest - target_step;
          target_floor[QUOTIENT_BITS - 1 - prepare]    <= 1'b1;
        end
        target_step <= target_step >> 1;
        prepare     <= prepare + 1'b1;
      end else if (prepare == 4'(QUOTIENT_BITS)) begin
        twice_floor <= {target_floor, 1'b0} + SUM_BITS'(target_rest >= (CAL_UNIT >> 1));
        twice_exact <= target_rest == '0 || target_rest == (CAL_UNIT >> 1);
        zone_low    <= $signed({1'b0, SUM_BITS'(target_floor)}) - $signed({1'b0, SUM_BITS'(zone)})
                       + (target_rest != '0);
        zone_high   <= $signed({1'b0, SUM_BITS'(target_floor)}) + $signed({1'b0, SUM_BITS'(zone)});
        prepare     <= prepare + 1'b1;
      end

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
            step_band[step]  <= probe;
            step_count[step] <= window_count;
            measured         <= window_count;
            phase            <= BANK_DECIDE;
          end
        end

        // The decision takes the first cycle of the next settle, so a step
        // still lasts 450 cycles.
        BANK_DECIDE: begin
          timer <= 16'd1;
          if (step < 3'd4) begin
            last_count <= measured;
            if (measured > COUNT_BITS'(target_floor)) begin
              band       <= probe;
              band_count <= measured;
            end
            step  <= step + 1'b1;
            phase <= BANK_WAIT;
          end else begin
            if (take_next)
              band <= band + 1'b1;
            step <= '0;
            if (!in_zone) begin
              err_bank <= 1'b1;
              phase    <= IDLE;
            end else begin
              phase <= LEVEL_WAIT;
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
              step  <= '0;
              phase <= SLOPE;
            end
          end
        end

        SLOPE: begin
          slope_sum    <= 20'(-2 * signed'({1'b0, level_count[0]}) - signed'({1'b0, level_count[1]})
                              + signed'({1'b0, level_count[3]}) + 2 * signed'({1'b0, level_count[4]}));
          product      <= '0;
          multiplicand <= WIDE'(channel);
          multiplier   <= gain;
          counter      <= '0;
          phase        <= MULTIPLY;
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
              phase <= SCALE;
            end
          end
        end

        // units = floor((20 g N + d) / 2d) with d = s << 35, which rounds g N / s half up
        SCALE: begin
          remainder <= (product << 4) + (product << 2);
          phase     <= OFFSET;
        end

        OFFSET: begin
          remainder <= remainder + (WIDE'(unsigned'(slope_sum)) << (GAIN_FRACTION_BITS + FRACTION_BITS));
          divisor   <= WIDE'(unsigned'(slope_sum)) << (GAIN_FRACTION_BITS + FRACTION_BITS + 1 + 6);
          units     <= '0;
          counter   <= '0;
          phase     <= DIVIDE;
        end

        DIVIDE: begin
          if (remainder >= divisor) begin
            remainder          <= difference;
            units[6 - counter] <= 1'b1;
          end
          divisor <= divisor >> 1;
          counter <= counter + 1'b1;
          if (counter == 5'd6)
            phase <= FINISH;
        end

        // a remainder of a whole divisor or more left means 128 units or more
        FINISH: begin
          phase <= IDLE;
          if (remainder >= (divisor << 1) || units < 7'(CODE_OFFSET) || units > 7'(CODE_OFFSET + 31)) begin
            err_pump <= 1'b1;
          end else begin
            code <= 5'(units - 7'(CODE_OFFSET));
            done <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
