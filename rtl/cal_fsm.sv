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

  localparam int TARGET_BITS = CHANNEL_BITS + 9 - FRACTION_BITS;
  localparam int QUOTIENT_BITS = 9;
  localparam int SUM_BITS = COUNT_BITS + 2;
  localparam int MULTIPLIER_BITS = GAIN_BITS + 3;
  localparam int RATIO_BITS = 26;

  typedef enum logic [3:0] {
    IDLE,
    BANK_WAIT,
    BANK_MEASURE,
    BANK_DECIDE,
    BANK_CHECK,
    LEVEL_WAIT,
    LEVEL_MEASURE,
    SLOPE,
    MULTIPLY,
    OFFSET,
    DIVIDE,
    FINISH
  } phase_t;

  phase_t                        phase;
  logic [15:0]                   timer;
  logic [2:0]                    step;
  logic [COUNT_BITS-1:0]         window_start, window_count, measured;
  logic [COUNT_BITS-1:0]         band_count, last_count, chosen;
  logic                          step_up;
  logic [3:0]                    probe;
  logic signed [19:0]            slope_sum;
  logic [CHANNEL_BITS:0]         product, product_sum;
  logic [GAIN_BITS+2:0]          multiplier;
  logic [RATIO_BITS-1:0]         remainder, divisor;
  logic [RATIO_BITS:0]           difference;
  logic [4:0]                    counter;
  logic [6:0]                    units;

  // target T = N*400/31 as its floor and the remainder's two flags, by restoring
  // division of the whole part of 400 N in the first settle; the 24 fraction
  // bits below it only decide whether the remainder is zero or a half
  logic [3:0]                    prepare;
  logic [TARGET_BITS-1:0]        target_rest, target_step;
  logic [FRACTION_BITS-1:0]      target_fraction;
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
  logic                          has_next, take_next, below_twice, above_twice, in_zone, banking;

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
  assign in_zone      = $signed({1'b0, SUM_BITS'(chosen)}) >= zone_low
                        && $signed({1'b0, SUM_BITS'(chosen)}) <= zone_high;

  assign probe = (step < 3'd4) ? (band | (4'b1000 >> step))
               : (band == 4'd0 || band == 4'd15) ? band
               : band + 1'b1;

  assign banking    = phase == BANK_WAIT || phase == BANK_MEASURE || phase == BANK_DECIDE || phase == BANK_CHECK;
  assign leveling   = phase != IDLE && !banking;
  assign bank       = banking ? probe : band;
  assign level      = (phase == LEVEL_WAIT || phase == LEVEL_MEASURE) ? step : 3'(MID_LEVEL);
  assign difference  = {1'b0, remainder} - {1'b0, divisor};
  assign product_sum = product + (multiplier[0] ? (CHANNEL_BITS + 1)'(channel) : '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      timer        <= '0;
      step         <= '0;
      window_start <= '0;
      measured     <= '0;
      band_count   <= '0;
      last_count   <= '0;
      chosen       <= '0;
      step_up      <= 1'b0;
      slope_sum    <= '0;
      product      <= '0;
      multiplier   <= '0;
      remainder    <= '0;
      divisor      <= '0;
      counter      <= '0;
      units        <= '0;
      prepare      <= '0;
      target_rest  <= '0;
      target_step  <= '0;
      target_fraction <= '0;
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
      {target_rest, target_fraction} <= (TARGET_BITS + FRACTION_BITS)'(channel) * BANK_COUNT;
      target_step  <= TARGET_BITS'(CAL_MODULUS) << (QUOTIENT_BITS - 1);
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
        // a half is 15 whole units of 1/31 and 2^23 of the fraction
        twice_floor <= {target_floor, 1'b0} + SUM_BITS'({target_rest, target_fraction[FRACTION_BITS-1]} >= CAL_MODULUS);
        twice_exact <= target_fraction == '0 && target_rest == '0
                       || target_fraction == 24'h800000 && target_rest == TARGET_BITS'(15);
        zone_low    <= $signed({1'b0, SUM_BITS'(target_floor)}) - $signed({1'b0, SUM_BITS'(zone)})
                       + (target_rest != '0 || target_fraction != '0);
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

        // The decision takes the first cycle of the next settle (two before the
        // levels), so a step still lasts 450 cycles.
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
            step_up <= take_next;
            chosen  <= chosen_count;
            phase   <= BANK_CHECK;
          end
        end

        BANK_CHECK: begin
          timer <= 16'd2;
          step  <= '0;
          if (step_up)
            band <= band + 1'b1;
          if (!in_zone) begin
            err_bank <= 1'b1;
            phase    <= IDLE;
          end else begin
            phase <= LEVEL_WAIT;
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
          slope_sum   <= 20'(-2 * signed'({1'b0, level_count[0]}) - signed'({1'b0, level_count[1]})
                             + signed'({1'b0, level_count[3]}) + 2 * signed'({1'b0, level_count[4]}));
          product     <= '0;
          multiplier  <= {gain, 2'b00} + MULTIPLIER_BITS'(gain);
          counter     <= '0;
          phase       <= MULTIPLY;
        end

        // 5 g N, one multiplier bit a cycle, the product shifting right; the bits
        // shifted out lie below the 2^33 that the quotient keeps
        MULTIPLY: begin
          product     <= product_sum >> 1;
          multiplier  <= multiplier >> 1;
          counter     <= counter + 1'b1;
          if (counter == 5'(MULTIPLIER_BITS - 1)) begin
            counter <= '0;
            if (slope_sum <= 0) begin
              err_pump <= 1'b1;
              phase    <= IDLE;
            end else begin
              phase <= OFFSET;
            end
          end
        end

        // units = floor((20 g N + s 2^35) / (s 2^36)), which rounds g N / s half up,
        // is floor(h / s) with h = ((5 g N >> 33) + s) >> 1
        OFFSET: begin
          remainder <= (RATIO_BITS'(product[CHANNEL_BITS:33 - MULTIPLIER_BITS])
                        + RATIO_BITS'(unsigned'(slope_sum))) >> 1;
          divisor   <= RATIO_BITS'(unsigned'(slope_sum)) << 6;
          units     <= '0;
          counter   <= '0;
          phase     <= DIVIDE;
        end

        DIVIDE: begin
          if (!difference[RATIO_BITS]) begin
            remainder          <= difference[RATIO_BITS-1:0];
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
          if (remainder >= RATIO_BITS'(unsigned'(slope_sum)) || units < 7'(CODE_OFFSET)
              || units > 7'(CODE_OFFSET + 31)) begin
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
