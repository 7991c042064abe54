`timescale 1ns / 1ps

module pll_ctrl_holdover_tb;

  import pll_pkg::*;

  logic        ref_clk = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [31:0] reg_write_data = '0;
  logic [31:0] reg_read_data;
  logic [3:0]  b, p;
  logic [4:0]  c, sel;
  logic        ladder_force, ladder_en, pump_en, en, lock, err_bank, err_pump, err_chan;

  pll_ctrl dut (.*);

  localparam real REF_PERIOD = 10.0;

  // run settings, from plusargs
  int  channel_integer = 24, channel_fraction = 0;
  int  segments = 9, segment_cycles = 10000, pilot_cycles = 1000, stop_cycles = 200;
  int  offset_first_ps = -1000, offset_step_ps = 250;
  real channel, osc_period;

  // reference, rising on a 10 ns grid, with edges left out while it is stopped
  logic ref_running = 1'b1;
  real  last_ref_rise = 0.0;

  initial forever begin
    #(REF_PERIOD / 2) ref_clk = 1'b0;
    #(REF_PERIOD / 2) if (ref_running) ref_clk = 1'b1;
  end

  always @(posedge ref_clk) last_ref_rise = $realtime;

  // oscillator and divider
  // Before the loop closes fdiv runs at (16 + p) oscillator periods. Once
  // pump_en has risen and the divider has left 31, edge k is placed at
  // reference edge n0 + k plus the offset plus the modulator's accumulated
  // quantisation, in oscillator periods of the RTL's own p, less its mean.
  logic grid = 1'b0;
  real  offset = 0.0, accumulated = 0.0, accumulated_mean = 0.0;
  real  accumulated_sum = 0.0, displacement_sum = 0.0;
  int   accumulated_count = 0, displacement_count = 0;
  longint grid_index = 0;

  initial begin
    real next_rise, displacement;
    @(posedge en);
    next_rise = $realtime + 20.0;
    forever begin
      if (next_rise < $realtime + 1.0) begin
        $display("holdover_error fdiv edge placed at %.3f ns, at or before %.3f ns", next_rise, $realtime);
        $finish;
      end
      #(next_rise - $realtime);
      fdiv = 1'b1;
      if (grid) begin
        displacement = $realtime - REF_PERIOD * grid_index;
        displacement_sum += displacement;
        displacement_count++;
        accumulated_sum += accumulated;
        accumulated_count++;
      end
      #1;
      if (!grid && pump_en && p != 4'd15) begin
        grid = 1'b1;
        grid_index = longint'($ceil(($realtime + 6.0 - offset) / REF_PERIOD));
        accumulated = 0.0;
      end else if (grid) begin
        accumulated += (16 + p) - channel;
        grid_index++;
      end
      if (grid)
        next_rise = REF_PERIOD * grid_index + offset + osc_period * (accumulated - accumulated_mean);
      else
        next_rise = $realtime - 1.0 + (16 + p) * osc_period;
      #2 fdiv = 1'b0;
    end
  end

  // tri-state phase detector, for the time that DN is held
  logic up = 1'b0, down = 1'b0;
  real  down_since = 0.0;

  always @(posedge ref_clk)
    if (down) down = 1'b0;
    else      up = 1'b1;

  always @(posedge fdiv)
    if (up) up = 1'b0;
    else if (!down) begin
      down = 1'b1;
      down_since = $realtime;
    end

  // pin events and the synchronised count's advance at each fdiv edge
  int  gate_falls = 0, lost_rises = 0, lock_falls = 0, lock_rises = 0;
  int  advances [4];
  int  repeated_stills = 0;
  logic last_still = 1'b0;
  real gate_fall_time = 0.0, lost_rise_time = 0.0, lock_fall_time = 0.0, lock_rise_time = 0.0;
  real gate_rise_time = 0.0, lost_fall_time = 0.0, held_down = 0.0;

  function automatic int decoded(logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  always @(negedge pump_en) begin
    gate_falls++;
    gate_fall_time = $realtime;
    held_down = down ? $realtime - down_since : 0.0;
  end
  always @(posedge pump_en) gate_rise_time = $realtime;
  always @(posedge dut.reference_lost) begin
    lost_rises++;
    lost_rise_time = $realtime;
  end
  always @(negedge dut.reference_lost) lost_fall_time = $realtime;
  always @(negedge lock) begin
    lock_falls++;
    lock_fall_time = $realtime;
  end
  always @(posedge lock) begin
    lock_rises++;
    lock_rise_time = $realtime;
  end

  always @(posedge fdiv) begin
    int advance;
    #0.5;
    advance = (decoded(dut.watchdog.gray_sync) - decoded(dut.watchdog.gray_last)) & 7;
    advances[advance > 3 ? 3 : advance]++;
    if (advance == 0 && last_still) repeated_stills++;
    last_still = advance == 0;
  end

  task automatic clear_counts();
    gate_falls = 0;
    lost_rises = 0;
    lock_falls = 0;
    lock_rises = 0;
    repeated_stills = 0;
    foreach (advances[i]) advances[i] = 0;
    displacement_sum = 0.0;
    displacement_count = 0;
  endtask

  // register bus, written on the falling edge as the SoC would
  task automatic write_register(logic [4:0] address, logic [31:0] data);
    @(negedge ref_clk);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic wait_lock(int limit, output int waited);
    waited = 0;
    while (!lock && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  initial begin
    int waited, restart_state;
    real stopped_at, returned_at, mean;

    void'($value$plusargs("integer=%d", channel_integer));
    void'($value$plusargs("fraction=%d", channel_fraction));
    void'($value$plusargs("segments=%d", segments));
    void'($value$plusargs("segment_cycles=%d", segment_cycles));
    void'($value$plusargs("pilot_cycles=%d", pilot_cycles));
    void'($value$plusargs("stop_cycles=%d", stop_cycles));
    void'($value$plusargs("offset_first_ps=%d", offset_first_ps));
    void'($value$plusargs("offset_step_ps=%d", offset_step_ps));
    channel = channel_integer + channel_fraction / real'(1 << FRACTION_BITS);
    osc_period = REF_PERIOD / channel;
    offset = offset_first_ps / 1000.0;
    $display("holdover channel=%.10f segments=%0d segment_cycles=%0d stop_cycles=%0d",
             channel, segments, segment_cycles, stop_cycles);

    // reset, then the channel and manual mode, so that no calibration runs
    #2 rst_n = 1'b0;
    repeat (10) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write_register(ADDRESS_MANUAL, {19'd0, 5'd11, 4'd0, 4'd8});
    write_register(ADDRESS_INTEGER, 32'(channel_integer));
    write_register(ADDRESS_FRACTION, 32'(channel_fraction));
    write_register(ADDRESS_COMMIT, 32'd1);
    write_register(ADDRESS_MODE, 32'(MODE_MANUAL));

    wait_lock(BIAS_CYCLES + FORCE_CYCLES + CLOSE_CYCLES + LOCK_CYCLES + 200, waited);
    if (!lock) begin
      $display("holdover_error no lock from reset");
      $finish;
    end

    // the mean of the accumulated quantisation, over a pilot stretch in lock first
    accumulated_sum = 0.0;
    accumulated_count = 0;
    repeat (pilot_cycles) @(posedge ref_clk);

    for (int segment = 0; segment < segments; segment++) begin
      if (accumulated_count == 0) begin
        $display("holdover_error no fdiv edge in lock");
        $finish;
      end
      offset = (offset_first_ps + segment * offset_step_ps) / 1000.0;
      accumulated_mean = accumulated_sum / accumulated_count;
      @(posedge fdiv);
      clear_counts();
      repeat (segment_cycles) @(posedge ref_clk);
      mean = displacement_sum / displacement_count;
      $display("lock segment=%0d offset_ps=%0d mean_ps=%.1f edges=%0d advance0=%0d advance1=%0d advance2=%0d advance3=%0d repeated_stills=%0d gate_falls=%0d lost_rises=%0d lock_falls=%0d",
               segment, offset_first_ps + segment * offset_step_ps, 1000.0 * (mean - offset),
               displacement_count, advances[0], advances[1], advances[2], advances[3], repeated_stills,
               gate_falls, lost_rises, lock_falls);

      // stop the reference after a rising edge, then let it return on its grid
      @(negedge ref_clk);
      ref_running = 1'b0;
      stopped_at = last_ref_rise;
      clear_counts();
      repeat (stop_cycles) #(REF_PERIOD);
      returned_at = $realtime + REF_PERIOD / 2;
      $display("stop segment=%0d offset_ps=%0d gate_falls=%0d gate_ns=%.2f held_down_ns=%.2f lost_rises=%0d lost_ns=%.2f lock_falls=%0d lock_ns=%.2f lock_rises=%0d",
               segment, offset_first_ps + segment * offset_step_ps, gate_falls, gate_fall_time - stopped_at,
               held_down, lost_rises, lost_rise_time - stopped_at, lock_falls, lock_fall_time - stopped_at,
               lock_rises);
      lock_rises = 0;
      ref_running = 1'b1;
      @(posedge ref_clk);
      restart_state = -1;
      for (int cycle = 0; cycle < 20 && restart_state < 0; cycle++) begin
        @(posedge ref_clk);
        #1;
        if (dut.sequencing.state != STATE_LOCK) restart_state = dut.sequencing.state;
      end
      wait_lock(CLOSE_CYCLES + LOCK_CYCLES + 100, waited);
      $display("return segment=%0d restart_state=%0d gate_back_ns=%.2f lost_clear_ns=%.2f early_lock_rises=%0d relock_cycles=%0d lock=%0d",
               segment, restart_state, gate_rise_time - returned_at, lost_fall_time - returned_at,
               lock_rises - (lock ? 1 : 0), waited, lock);
    end

    $display("holdover_done");
    $finish;
  end

endmodule
