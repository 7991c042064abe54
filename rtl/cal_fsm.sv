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
  localparam int SLOPE_BITS = 20;
  localparam int DIVISOR_BITS = SLOPE_BITS - 1;
  localparam int UNIT_BITS = 7;
  localparam logic [8:0] TARGET_MULTIPLIER = 9'(BANK_COUNT);

  // serial steps that form the target, then 5 g N, from the calibration's start
  localparam int TARGET_DIVIDE = $bits(TARGET_MULTIPLIER);
  localparam int TARGET_ZONE = TARGET_DIVIDE + TARGET_BITS;
  localparam int PREPARED = TARGET_ZONE + 1 + MULTIPLIER_BITS;

  typedef enum logic [3:0] {
    IDLE,
    BANK_WAIT,
    BANK_MEASURE,
    BANK_TALLY,
    BANK_DECIDE,
    BANK_CHECK,
    LEVEL_WAIT,
    LEVEL_MEASURE,
    SLOPE,
    OFFSET,
    DIVIDE,
    FINISH
  } phase_t;

  phase_t                        phase;
  logic [15:0]                   timer;
  logic [2:0]                    step;
  logic [COUNT_BITS-1:0]         window_start, window_end, window_count, measured;
  logic [COUNT_BITS-1:0]         band_count, last_count;
  logic [3:0]                    probe;
  logic [5:0]                    prepare;
  logic [CHANNEL_BITS:0]         product, product_sum;
  logic [MULTIPLIER_BITS-1:0]    multiplier;

  // target T = N*400/31 as its floor and the remainder's flags. 400 N is formed
  // by shift and add, and its whole part divided by 31 a bit a cycle. Of the 24
  // fraction bits only bit 23 and whether the rest are zero are kept.
  logic [4:0]                    target_rest;
  logic [5:0]                    target_shifted;
  logic [QUOTIENT_BITS-1:0]      target_floor;
  logic                          shifted_out, fraction_half, fraction_zero;
  logic [SUM_BITS-1:0]           twice_floor;
  logic                          twice_exact;
  logic signed [SUM_BITS:0]      zone_low, zone_high;

  // neighbour check
  // |x - T| < |y - T| is (x - y)(x + y - 2T) < 0, so only the floor of 2T and
  // whether 2T is a whole number are needed. Band 0 is never a trial, so when
  // every trial counts below the target the fifth step measures band 0 and
  // compares it with band 1.
  logic [COUNT_BITS-1:0]         own_count, next_count;
  logic [SUM_BITS-1:0]           pair_sum;
  logic                          next_above, next_below, own_in_zone, next_in_zone;
  logic                          has_next, take_next, below_twice, above_twice, banking;

  // level counts and the slope sum -2 c0 - c1 + c3 + 2 c4, all but the last
  // term added while the last level counts
  logic [1:0]                    closing;
  logic [2:0]                    counted;
  logic [COUNT_BITS+1:0]         falling;
  logic signed [SLOPE_BITS-1:0]  partial, slope_sum;

  // pump code, units = floor(h / s) by restoring division with the remainder shifted
  logic [DIVISOR_BITS-1:0]       divisor, remainder;
  logic [DIVISOR_BITS:0]         shifted;
  logic [DIVISOR_BITS+1:0]       difference;
  logic [DIVISOR_BITS:0]         ratio;
  logic [UNIT_BITS-1:0]          units;
  logic [2:0]                    counter;

  function automatic logic inside_zone(logic [COUNT_BITS-1:0] value, logic signed [SUM_BITS:0] low,
                                       logic signed [SUM_BITS:0] high);
    return $signed({1'b0, SUM_BITS'(value)}) >= low && $signed({1'b0, SUM_BITS'(value)}) <= high;
  endfunction

  assign window_count = window_end - window_start;
  assign has_next     = band != 4'd15;
  assign below_twice  = twice_exact ? pair_sum < twice_floor : pair_sum <= twice_floor;
  assign above_twice  = pair_sum > twice_floor;
  assign take_next    = has_next && ((next_above && below_twice) || (next_below && above_twice));

  assign probe = (step < 3'd4) ? (band | (4'b1000 >> step))
               : (band == 4'd0 || band == 4'd15) ? band
               : band + 1'b1;

  assign banking  = phase == BANK_WAIT || phase == BANK_MEASURE || phase == BANK_TALLY
                 || phase == BANK_DECIDE || phase == BANK_CHECK;
  assign leveling = phase != IDLE && !banking;
  assign bank     = banking ? probe : band;
  assign level    = (phase == LEVEL_WAIT || phase == LEVEL_MEASURE) ? step : 3'(MID_LEVEL);

  assign product_sum    = product + (multiplier[0] ? (CHANNEL_BITS + 1)'(channel) : '0);
  assign target_shifted = {target_rest, product[CHANNEL_BITS-1]};

  assign ratio      = (DIVISOR_BITS + 1)'(product[CHANNEL_BITS:33 - MULTIPLIER_BITS])
                      + (DIVISOR_BITS + 1)'(unsigned'(slope_sum));
  assign shifted    = {remainder, units[UNIT_BITS-1]};
  assign difference = {1'b0, shifted} - {2'b00, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      timer          <= '0;
      step           <= '0;
      window_start   <= '0;
      window_end     <= '0;
      measured       <= '0;
      band_count     <= '0;
      last_count     <= '0;
      own_count      <= '0;
      next_count     <= '0;
      pair_sum       <= '0;
      next_above     <= 1'b0;
      next_below     <= 1'b0;
      own_in_zone    <= 1'b0;
      next_in_zone   <= 1'b0;
      prepare        <= 6'(PREPARED);
      product        <= '0;
      multiplier     <= '0;
      target_rest    <= '0;
      target_floor   <= '0;
      shifted_out    <= 1'b0;
      fraction_half  <= 1'b0;
      fraction_zero  <= 1'b0;
      twice_floor    <= '0;
      twice_exact    <= 1'b0;
      zone_low       <= '0;
      zone_high      <= '0;
      closing        <= '0;
      counted        <= '0;
      falling        <= '0;
      partial        <= '0;
      slope_sum      <= '0;
      divisor        <= '0;
      remainder      <= '0;
      units          <= '0;
      counter        <= '0;
      done           <= 1'b0;
      err_bank       <= 1'b0;
      err_pump       <= 1'b0;
      band           <= '0;
      code           <= '0;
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
      closing  <= '0;
    end else if (start) begin
      // the start pulse is a cycle behind the sequencer's BANK, which the timer counts in
      phase        <= BANK_WAIT;
      timer        <= 16'd1;
      step         <= '0;
      band         <= '0;
      done         <= 1'b0;
      err_bank     <= 1'b0;
      err_pump     <= 1'b0;
      closing      <= '0;
      prepare      <= '0;
      product      <= '0;
      multiplier   <= MULTIPLIER_BITS'(TARGET_MULTIPLIER);
      shifted_out  <= 1'b0;
      target_rest  <= '0;
      target_floor <= '0;
    end else begin
      done <= 1'b0;

      // target and zone bounds, then 5 g N, long before the first count ends
      if (prepare < 6'(TARGET_DIVIDE)) begin
        product     <= product_sum >> 1;
        multiplier  <= multiplier >> 1;
        shifted_out <= shifted_out || product_sum[0];
      end else if (prepare < 6'(TARGET_ZONE)) begin
        if (prepare == 6'(TARGET_DIVIDE)) begin
          fraction_half <= product[FRACTION_BITS - 1 - TARGET_DIVIDE];
          fraction_zero <= product[FRACTION_BITS - 2 - TARGET_DIVIDE:0] == '0 && !shifted_out;
        end
        if (target_shifted >= 6'(CAL_MODULUS)) begin
          target_rest  <= 5'(target_shifted - 6'(CAL_MODULUS));
          target_floor <= {target_floor[QUOTIENT_BITS-2:0], 1'b1};
        end else begin
          target_rest  <= target_shifted[4:0];
          target_floor <= {target_floor[QUOTIENT_BITS-2:0], 1'b0};
        end
        product <= product << 1;
      end else if (prepare == 6'(TARGET_ZONE)) begin
        // a half is 15 whole units of 1/31 and 2^23 of the fraction
        twice_floor <= {target_floor, 1'b0} + SUM_BITS'({target_rest, fraction_half} >= 6'(CAL_MODULUS));
        twice_exact <= fraction_zero && (fraction_half ? target_rest == 5'd15 : target_rest == '0);
        zone_low    <= $signed({1'b0, SUM_BITS'(target_floor)}) - $signed({1'b0, SUM_BITS'(zone)})
                       + (target_rest != '0 || fraction_half || !fraction_zero);
        zone_high   <= $signed({1'b0, SUM_BITS'(target_floor)}) + $signed({1'b0, SUM_BITS'(zone)});
        product     <= '0;
        multiplier  <= {gain, 2'b00} + MULTIPLIER_BITS'(gain);
      end else if (prepare < 6'(PREPARED)) begin
        // 5 g N, the bits shifted out lie below the 2^33 that the quotient keeps
        product    <= product_sum >> 1;
        multiplier <= multiplier >> 1;
      end
      if (prepare < 6'(PREPARED))
        prepare <= prepare + 1'b1;

      // a level's count a cycle after its window, and the last level's slope term the cycle after
      closing <= {closing[0], 1'b0};
      if (closing[0])
        level_count[counted] <= window_count;
      if (closing[1] && counted == 3'(LEVELS - 1))
        slope_sum <= partial + $signed({2'b00, level_count[LEVELS-1], 1'b0});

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
            window_end <= fdiv_count;
            phase      <= BANK_TALLY;
          end
        end

        // The count and the decision take the first two cycles of the next
        // settle, or three before the levels, so a step still lasts 450 cycles.
        BANK_TALLY: begin
          step_band[step]  <= probe;
          step_count[step] <= window_count;
          measured         <= window_count;
          own_count        <= (band == 4'd0 || band == 4'd15) ? window_count : band_count;
          next_count       <= (band == 4'd0) ? last_count : window_count;
          phase            <= BANK_DECIDE;
        end

        BANK_DECIDE: begin
          if (step < 3'd4) begin
            last_count <= measured;
            if (measured > COUNT_BITS'(target_floor)) begin
              band       <= probe;
              band_count <= measured;
            end
            step  <= step + 1'b1;
            timer <= 16'd2;
            phase <= BANK_WAIT;
          end else begin
            pair_sum     <= SUM_BITS'(own_count) + SUM_BITS'(next_count);
            next_above   <= next_count > own_count;
            next_below   <= next_count < own_count;
            own_in_zone  <= inside_zone(own_count, zone_low, zone_high);
            next_in_zone <= inside_zone(next_count, zone_low, zone_high);
            phase        <= BANK_CHECK;
          end
        end

        BANK_CHECK: begin
          timer <= 16'd3;
          step  <= '0;
          if (take_next)
            band <= band + 1'b1;
          if (!(take_next ? next_in_zone : own_in_zone)) begin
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
          if (step == 3'(LEVELS - 1) && timer == 16'd0)
            falling <= {level_count[0], 1'b0} + (COUNT_BITS + 2)'(level_count[1]);
          if (step == 3'(LEVELS - 1) && timer == 16'd1)
            partial <= $signed({2'b00, level_count[3]}) - $signed({2'b00, falling});
          if (timer == 16'(LEVEL_COUNT - 1)) begin
            timer      <= '0;
            window_end <= fdiv_count;
            closing    <= 2'b01;
            counted    <= step;
            if (step < 3'(LEVELS - 1)) begin
              step  <= step + 1'b1;
              phase <= LEVEL_WAIT;
            end else begin
              step  <= '0;
              phase <= SLOPE;
            end
          end
        end

        SLOPE:
          if (closing[1] && counted == 3'(LEVELS - 1))
            phase <= OFFSET;

        // units = floor((20 g N + s 2^35) / (s 2^36)), which rounds g N / s half up,
        // is floor(h / s) with h = ((5 g N >> 33) + s) >> 1
        OFFSET: begin
          if (slope_sum <= 0) begin
            err_pump <= 1'b1;
            phase    <= IDLE;
          end else begin
            divisor   <= DIVISOR_BITS'(unsigned'(slope_sum));
            remainder <= DIVISOR_BITS'(ratio >> (UNIT_BITS + 1));
            units     <= ratio[UNIT_BITS:1];
            counter   <= '0;
            phase     <= DIVIDE;
          end
        end

        // a remainder of a whole divisor before the first step means 128 units or more
        DIVIDE: begin
          if (counter == '0 && remainder >= divisor) begin
            err_pump <= 1'b1;
            phase    <= IDLE;
          end else begin
            if (!difference[DIVISOR_BITS+1]) begin
              remainder <= DIVISOR_BITS'(difference);
              units     <= {units[UNIT_BITS-2:0], 1'b1};
            end else begin
              remainder <= DIVISOR_BITS'(shifted);
              units     <= {units[UNIT_BITS-2:0], 1'b0};
            end
            counter <= counter + 1'b1;
            if (counter == 3'(UNIT_BITS - 1))
              phase <= FINISH;
          end
        end

        FINISH: begin
          phase <= IDLE;
          if (units < 7'(CODE_OFFSET) || units > 7'(CODE_OFFSET + 31)) begin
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
