`timescale 1ns / 1fs

module muntin_pll_model_tb
  import pll_pkg::*;
#(
  parameter CORNER = "tt"
);

  `include "muntin_pll_model_tables.svh"

  localparam int CORNER_INDEX = CORNER == "ss" ? 1 : CORNER == "ff" ? 2 : 0;
  localparam int LOCK_LIMIT = 12000;
  localparam real CLOCK_WINDOW_NS = 2000.0;
  localparam logic [31:0] FRACTION_ONE = 32'(1 << FRACTION_BITS);
  localparam int LONG_STOP = 200;
  localparam int SHORT_STOP = 6;
  localparam int RETURN_CYCLES = 10;
  localparam int HELD_COMMIT_CYCLE = 16;

  logic        ref_clk = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [31:0] reg_write_data = '0;
  logic [31:0] rtl_read, model_read;
  logic [3:0]  b, p;
  logic [4:0]  c, sel;
  logic        ladder_force, ladder_en, pump_en, en;
  logic        rtl_lock, rtl_err_bank, rtl_err_pump, rtl_err_chan;
  logic        clk_out_p, clk_out_n, model_lock, model_err_bank, model_err_pump, model_err_chan;
  wire         vdda, vssa, vddd, vssd, coil_p, coil_n;

  realtime     released, model_locked, rtl_locked, model_fell, rtl_fell;
  longint      edge_count = 0;
  int          reads = 0, mismatches = 0, unlocked_edges = 0;
  bit          quick, reference_running = 1'b1;

  pll_ctrl rtl (
    .ref_clk, .fdiv, .rst_n, .reg_write, .reg_address, .reg_write_data, .reg_read_data(rtl_read),
    .b, .c, .sel, .ladder_force, .ladder_en, .pump_en, .en, .p,
    .lock(rtl_lock), .err_bank(rtl_err_bank), .err_pump(rtl_err_pump), .err_chan(rtl_err_chan)
  );

  logic calibrating_clk_p, calibrating_clk_n, calibrating_lock, watch_calibration = 1'b0;

  muntin_pll_model #(.CORNER(CORNER), .CLOCK_IN_CALIBRATION(1'b1)) calibrating (
    .ref_clk, .rst_n(rst_n && watch_calibration), .reg_write, .reg_address, .reg_write_data, .reg_read_data(),
    .clk_out_p(calibrating_clk_p), .clk_out_n(calibrating_clk_n), .lock(calibrating_lock), .err_bank(),
    .err_pump(), .err_chan(), .vdda, .vssa, .vddd, .vssd, .coil_p, .coil_n
  );

  muntin_pll_model #(.CORNER(CORNER)) model (
    .ref_clk, .rst_n, .reg_write, .reg_address, .reg_write_data, .reg_read_data(model_read),
    .clk_out_p, .clk_out_n, .lock(model_lock), .err_bank(model_err_bank), .err_pump(model_err_pump),
    .err_chan(model_err_chan), .vdda, .vssa, .vddd, .vssd, .coil_p, .coil_n
  );

  // reference, on a 10 ns grid with rising edges at 5 ns past each step, left out while stopped
  always #5 ref_clk = reference_running ? ~ref_clk : 1'b0;

  always @(posedge ref_clk) edge_count++;

  always @(posedge model_lock) model_locked = $realtime;
  always @(posedge rtl_lock) rtl_locked = $realtime;
  always @(negedge model_lock) model_fell = $realtime;
  always @(negedge rtl_lock) rtl_fell = $realtime;

  always @(posedge clk_out_p)
    if (!model_lock) unlocked_edges++;

  // oscillator and divider around the logic, at the same tuning
  // While a count runs, its period is set so that the window holds exactly the
  // table's count, which the logic then reads as the model does. Closed, it
  // puts fdiv 3 ns after each step of the reference grid when the band reaches
  // the channel, which is a settled loop, and otherwise drifts at the band's
  // edge. The loop state is taken from the sequencer's pump request, because
  // vctrl holds on C1 while the watchdog gates pump_en.
  function automatic int tap(input logic [4:0] one_hot);
    for (int level = 0; level < LEVELS; level++)
      if (one_hot == 5'(1 << level)) return level;
    return MID_LEVEL;
  endfunction

  function automatic real loop_hz(input logic [3:0] band, input real wanted);
    real hz, low, high;
    for (int level = 0; level < LEVELS; level++) begin
      hz   = table_hz(CORNER_INDEX, band, level);
      low  = level == 0 || hz < low ? hz : low;
      high = level == 0 || hz > high ? hz : high;
    end
    return wanted < low ? low : wanted > high ? high : wanted;
  endfunction

  function automatic real fdiv_period();
    real channel, hz;
    if (rtl.sequencing.state == STATE_BANK && ladder_force)
      return BANK_COUNT * 10.0 / table_bank_count(CORNER_INDEX, b);
    if (rtl.sequencing.state == STATE_KVCO && ladder_force)
      return LEVEL_COUNT * 10.0 / table_level_count(CORNER_INDEX, b, tap(sel));
    if (rtl.pump_request) begin
      channel = rtl.registers.channel / real'(FRACTION_ONE);
      return channel / loop_hz(b, channel * 100e6) * 1e9;
    end
    return (16 + p) / table_hz(CORNER_INDEX, b, ladder_force ? tap(sel) : MID_LEVEL) * 1e9;
  endfunction

  initial begin : oscillator
    real    period, origin, channel;
    longint edges;
    period = 0.0;
    forever begin
      channel = rtl.registers.channel / real'(FRACTION_ONE);
      if (en !== 1'b1) begin
        period = 0.0;
        #10;
      end else if (rtl.pump_request && loop_hz(b, channel * 100e6) == channel * 100e6) begin
        period = 0.0;
        #(10.0 * ($floor(($realtime - 5.0) / 10.0) + 1.0) + 5.0 - $realtime);
        #3 fdiv = 1'b1;
        #3 fdiv = 1'b0;
      end else begin
        if (fdiv_period() != period) begin
          period = fdiv_period();
          origin = $realtime;
          edges  = 0;
        end
        edges++;
        #(origin + edges * period - $realtime) fdiv = 1'b1;
        #3 fdiv = 1'b0;
      end
    end
  end

  // register port, shared by both
  task automatic write(input logic [4:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(posedge ref_clk);
    #1 reg_write = 1'b0;
  endtask

  task automatic read(input logic [4:0] address, output logic [31:0] from_rtl, output logic [31:0] from_model);
    @(negedge ref_clk);
    reg_address = address;
    @(posedge ref_clk);
    #1;
    from_rtl   = rtl_read;
    from_model = model_read;
  endtask

  function automatic logic [CHANNEL_BITS-1:0] channel_word(input real channel);
    return CHANNEL_BITS'(longint'($floor(channel)) << FRACTION_BITS)
         + CHANNEL_BITS'(longint'((channel - $floor(channel)) * FRACTION_ONE));
  endfunction

  task automatic set_channel(input real channel, input bit apply = 1'b1);
    logic [CHANNEL_BITS-1:0] word;
    word = channel_word(channel);
    write(ADDRESS_INTEGER, 32'(word[CHANNEL_BITS-1:FRACTION_BITS]));
    write(ADDRESS_FRACTION, 32'(word[FRACTION_BITS-1:0]));
    if (apply) write(ADDRESS_COMMIT, 32'd1);
  endtask

  // every address, compared whole: the bench's oscillator gives the logic the table's counts
  task automatic compare_registers(input string where);
    logic [31:0] from_rtl, from_model;
    for (int address = 0; address < 32; address++) begin
      read(5'(address), from_rtl, from_model);
      reads++;
      if (from_rtl != from_model) begin
        mismatches++;
        $display("mismatch corner=%s where=%s address=%0d rtl=%h model=%h", CORNER, where, address, from_rtl, from_model);
      end
    end
  endtask

  task automatic check(input string name, input bit passed);
    $display("check corner=%s name=%s pass=%0d", CORNER, name, passed);
  endtask

  task automatic reset_both(input int cycles);
    rst_n = 1'b0;
    repeat (cycles) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    released = $realtime;
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic wait_locks(input string where);
    int waited;
    waited = 0;
    repeat (3) @(posedge ref_clk);
    while (!(model_lock && rtl_lock) && waited < LOCK_LIMIT) begin
      @(posedge ref_clk);
      waited++;
    end
    if (!(model_lock && rtl_lock)) begin
      mismatches++;
      $display("mismatch corner=%s where=%s no lock within %0d cycles, model %0d rtl %0d",
               CORNER, where, LOCK_LIMIT, model_lock, rtl_lock);
    end
  endtask

  task automatic wait_states(input state_t wanted, input string where);
    int waited;
    waited = 0;
    repeat (3) @(posedge ref_clk);
    while (!(model.state == wanted && rtl.sequencing.state == wanted) && waited < LOCK_LIMIT) begin
      @(posedge ref_clk);
      waited++;
    end
    if (!(model.state == wanted && rtl.sequencing.state == wanted)) begin
      mismatches++;
      $display("mismatch corner=%s where=%s states model %0d rtl %0d, waiting for %0d",
               CORNER, where, model.state, rtl.sequencing.state, wanted);
    end
  endtask

  task automatic measure_clock(input real channel);
    realtime first, last;
    int      edges, complement_errors;
    edges = 0;
    complement_errors = 0;
    @(posedge clk_out_p);
    first = $realtime;
    last  = first;
    while (last - first < CLOCK_WINDOW_NS && model_lock) begin
      @(posedge clk_out_p);
      last = $realtime;
      edges++;
      #0.001 if (clk_out_n !== 1'b0) complement_errors++;
    end
    $display("clock corner=%s channel=%.1f hz=%.6f edges=%0d", CORNER, channel, edges / (last - first) * 1e9, edges);
    if (complement_errors != 0) begin
      mismatches++;
      $display("mismatch corner=%s clk_out_n was not the complement of clk_out_p at %0d edges", CORNER, complement_errors);
    end
  endtask

  task automatic calibrating_hz(input real window_ns, output real hz);
    realtime first, last;
    int      edges;
    edges = 0;
    @(posedge calibrating_clk_p);
    first = $realtime;
    last  = first;
    while (last - first < window_ns) begin
      @(posedge calibrating_clk_p);
      last = $realtime;
      edges++;
    end
    hz = edges / (last - first) * 1e9;
  endtask

  // two commits 3 cycles apart, the second held until 16 cycles after the first
  task automatic held_commit();
    int changes [2];
    changes = '{-1, -1};
    fork
      begin
        set_channel(23.9);
        set_channel(23.6);
      end
      for (int cycle = 0; cycle < 40; cycle++) begin
        @(posedge ref_clk);
        #1;
        if (model.channel != rtl.registers.channel) begin
          mismatches++;
          $display("mismatch corner=%s where=held commit cycle %0d rtl=%h model=%h",
                   CORNER, cycle, rtl.registers.channel, model.channel);
        end
        if (model.channel[FRACTION_BITS-1:0] > 24'd14000000 && changes[0] < 0) changes[0] = cycle;
        if (changes[0] >= 0 && model.channel[FRACTION_BITS-1:0] < 24'd14000000 && changes[1] < 0) changes[1] = cycle;
      end
    join
    check("commit_holdoff", changes[0] >= 0 && changes[1] - changes[0] == 16);
    wait_locks("after the held commit");
    compare_registers("locked after the held commit");
  endtask

  task automatic lock_from_reset(input real channel);
    reset_both(10);
    set_channel(channel);
    @(posedge ref_clk);
    if (model_err_chan || rtl_err_chan) begin
      mismatches++;
      $display("mismatch corner=%s channel %.1f was refused", CORNER, channel);
    end
    wait_locks($sformatf("lock at %.1f", channel));
    $display("lock corner=%s channel=%.1f lock_us=%.4f", CORNER, channel, (model_locked - released) / 1e3);
    compare_registers($sformatf("locked at %.1f", channel));
    measure_clock(channel);
  endtask

  // reference stops
  task automatic stop_reference(input int cycles, output realtime last, output realtime back);
    @(posedge ref_clk);
    last = $realtime;
    #1 reference_running = 1'b0;
    #(cycles * 10.0 - 2.0) reference_running = 1'b1;
    @(posedge ref_clk);
    back = $realtime;
  endtask

  // the edge after the return, the first being 1, at which each leaves the state it had, or -1
  task automatic follow_return(input state_t stopped_in, input int limit, output int rtl_left, output int model_left,
                               output state_t rtl_to, output state_t model_to);
    rtl_left   = -1;
    model_left = -1;
    rtl_to     = stopped_in;
    model_to   = stopped_in;
    for (int cycle = 1; cycle <= limit && (rtl_left < 0 || model_left < 0); cycle++) begin
      if (cycle > 1) @(posedge ref_clk);
      #1;
      if (rtl_left < 0 && rtl.sequencing.state != stopped_in) begin
        rtl_left = cycle;
        rtl_to   = rtl.sequencing.state;
      end
      if (model_left < 0 && model.state != stopped_in) begin
        model_left = cycle;
        model_to   = model.state;
      end
    end
  endtask

  function automatic real fall_ns(input realtime fell, input realtime last);
    return fell > last ? fell - last : -1.0;
  endfunction

  function automatic real relock_us(input realtime rose, input realtime back);
    return rose > back ? (rose - back) / 1e3 : -1.0;
  endfunction

  // in lock; a long stop raises the flag, a short one only restarts on the return
  task automatic reference_stop_in_lock(input string name, input int cycles);
    realtime last, back;
    int      rtl_left, model_left;
    state_t  rtl_to, model_to;
    real     rtl_fall, model_fall;
    bit      passed, flagged;
    flagged    = cycles == LONG_STOP;
    passed     = model_lock && rtl_lock;
    model_fell = 0.0;
    rtl_fell   = 0.0;
    stop_reference(cycles, last, back);
    follow_return(STATE_LOCK, RETURN_CYCLES, rtl_left, model_left, rtl_to, model_to);
    rtl_fall   = fall_ns(rtl_fell, last);
    model_fall = fall_ns(model_fell, last);
    wait_locks($sformatf("relock after a stop of %0d cycles", cycles));
    $display({"loss corner=%s stop_cycles=%0d rtl_fall_ns=%.3f model_fall_ns=%.3f rtl_restart=%0d model_restart=%0d ",
              "rtl_relock_us=%.4f model_relock_us=%.4f"}, CORNER, cycles, rtl_fall, model_fall, rtl_left, model_left,
             relock_us(rtl_locked, back), relock_us(model_locked, back));
    passed &= rtl_left > 0 && rtl_left == model_left && rtl_to == STATE_CLOSE && model_to == STATE_CLOSE
              && rtl_fall >= 0.0 && model_fall >= 0.0
              && (flagged ? rtl_fell < back && model_fell < back : rtl_fell >= back && model_fell >= back)
              && rtl_locked > back && model_locked > back && rtl_lock && model_lock;
    compare_registers($sformatf("relocked after a stop of %0d cycles", cycles));
    if (flagged) measure_clock(model.channel / real'(FRACTION_ONE));
    check(name, passed);
  endtask

  // gaps of one to four missing edges in lock, of which only the first is no loss
  task automatic gap_reference_stops();
    realtime last, back;
    int      rtl_left, model_left;
    state_t  rtl_to, model_to;
    bit      passed;
    passed = 1'b1;
    for (int missing = 1; missing <= 4; missing++) begin
      stop_reference(missing + 1, last, back);
      follow_return(STATE_LOCK, RETURN_CYCLES, rtl_left, model_left, rtl_to, model_to);
      $display("gap_stop corner=%s missing=%0d rtl_restart=%0d model_restart=%0d", CORNER, missing, rtl_left,
               model_left);
      passed &= rtl_left == model_left && rtl_to == model_to
                && (missing == 1 ? rtl_left < 0 && rtl_lock && model_lock : rtl_to == STATE_CLOSE);
      wait_locks($sformatf("relock after %0d missing edges", missing));
    end
    compare_registers("after the gaps of missing edges");
    check("gap_reference_stops", passed);
  endtask

  // outside lock, the sequence restarts at the same edge in both or stays
  task automatic reference_stop_in_state(input string name, input state_t stopped_in, input state_t after,
                                         input int limit);
    realtime last, back;
    int      rtl_left, model_left;
    state_t  rtl_to, model_to;
    bit      passed;
    passed = model.state == stopped_in && rtl.sequencing.state == stopped_in;
    stop_reference(LONG_STOP, last, back);
    follow_return(stopped_in, limit, rtl_left, model_left, rtl_to, model_to);
    passed &= rtl_left == model_left && rtl_to == after && model_to == after && (after == stopped_in) == (rtl_left < 0);
    if (!passed)
      $display("mismatch corner=%s where=stop in state %0d, rtl left at %0d for %0d, model at %0d for %0d",
               CORNER, stopped_in, rtl_left, rtl_to, model_left, model_to);
    compare_registers(name);
    check(name, passed);
  endtask

  // The mode is written on edge cycle after the first of two commits, whose
  // second is held until edge 16. Mode, channel and err_chan must end as given.
  task automatic mode_on_held_commit(input real first, input real second, input mode_t in_force, input mode_t written,
                                     input int cycle, input mode_t mode_after, input real channel_after,
                                     input bit err_after, output bit passed);
    longint committed;
    int     counted;
    bit     landed;
    reset_both(10);
    if (in_force != MODE_FRACTIONAL) write(ADDRESS_MODE, 32'(in_force));
    set_channel(first);
    committed = edge_count;
    set_channel(second);
    // counted at falling edges, where edge_count has settled
    do @(negedge ref_clk); while (edge_count < committed + cycle - 1);
    reg_address    = ADDRESS_MODE;
    reg_write_data = 32'(written);
    reg_write      = 1'b1;
    #1 landed = rtl.registers.commit;
    passed = landed == (cycle == HELD_COMMIT_CYCLE) && model.commit == landed;
    @(posedge ref_clk);
    #1 reg_write = 1'b0;
    counted = mismatches;
    compare_registers($sformatf("mode %0d on edge %0d after commits of %.1f and %.1f", written, cycle, first, second));
    passed &= mismatches == counted && model.mode == mode_after && model.channel == channel_word(channel_after)
              && model_err_chan == err_after && rtl_err_chan == err_after;
    if (!passed)
      $display("mismatch corner=%s where=mode %0d on edge %0d after %.1f and %.1f: mode %0d channel %h err_chan %0d",
               CORNER, written, cycle, first, second, model.mode, model.channel, model_err_chan);
  endtask

  task automatic mode_write_on_held_commit();
    bit passed [3];

    // the commit leaves 23.5, so integer mode is refused, also on the edge before and after
    mode_on_held_commit(24.0, 23.5, MODE_FRACTIONAL, MODE_INTEGER, HELD_COMMIT_CYCLE - 1, MODE_INTEGER, 24.0, 1'b1,
                        passed[0]);
    mode_on_held_commit(24.0, 23.5, MODE_FRACTIONAL, MODE_INTEGER, HELD_COMMIT_CYCLE, MODE_FRACTIONAL, 23.5, 1'b1,
                        passed[1]);
    mode_on_held_commit(24.0, 23.5, MODE_FRACTIONAL, MODE_INTEGER, HELD_COMMIT_CYCLE + 1, MODE_FRACTIONAL, 23.5, 1'b1,
                        passed[2]);
    check("held_commit_mode_refused", passed[0] && passed[1] && passed[2]);

    // the commit leaves 24.0, so integer mode is taken
    mode_on_held_commit(23.5, 24.0, MODE_FRACTIONAL, MODE_INTEGER, HELD_COMMIT_CYCLE - 1, MODE_FRACTIONAL, 24.0, 1'b1,
                        passed[0]);
    mode_on_held_commit(23.5, 24.0, MODE_FRACTIONAL, MODE_INTEGER, HELD_COMMIT_CYCLE, MODE_INTEGER, 24.0, 1'b0,
                        passed[1]);
    mode_on_held_commit(23.5, 24.0, MODE_FRACTIONAL, MODE_INTEGER, HELD_COMMIT_CYCLE + 1, MODE_INTEGER, 24.0, 1'b0,
                        passed[2]);
    check("held_commit_mode_taken", passed[0] && passed[1] && passed[2]);

    // in integer mode the held 23.5 is refused, and the refusal outlasts the accepted mode write
    mode_on_held_commit(24.0, 23.5, MODE_INTEGER, MODE_FRACTIONAL, HELD_COMMIT_CYCLE, MODE_FRACTIONAL, 24.0, 1'b1,
                        passed[0]);
    check("held_commit_refusal_wins", passed[0]);

    // integer mode refused while 24.0 is held, then the held commit is applied
    mode_on_held_commit(23.5, 24.0, MODE_FRACTIONAL, MODE_INTEGER, 8, MODE_FRACTIONAL, 24.0, 1'b1, passed[0]);
    check("held_refusal_kept", passed[0]);
  endtask

  logic [31:0] from_rtl, from_model;
  real         hz;
  bit          passed;
  realtime     last, back;

  initial begin
    quick = $test$plusargs("quick");
    #2;

    if (quick) begin
      lock_from_reset(23.6);
      held_commit();
      reference_stop_in_lock("reference_loss", LONG_STOP);
      reference_stop_in_lock("short_reference_stop", SHORT_STOP);
      $display("registers corner=%s reads=%0d mismatches=%0d", CORNER, reads, mismatches);
      $display("bench_done corner=%s", CORNER);
      $finish;
    end

    // reset values, then each write
    reset_both(10);
    compare_registers("reset");
    write(ADDRESS_GAIN, 32'd12345);
    write(ADDRESS_ZONE, 32'd7);
    write(ADDRESS_HOLD_LEVEL, 32'd6);
    compare_registers("gain, zone and an out-of-range hold level");
    write(ADDRESS_HOLD_LEVEL, 32'd4);
    write(ADDRESS_MANUAL, 32'hffff_f5a3);
    write(ADDRESS_MODE, 32'd7);
    set_channel(23.45, 1'b0);
    compare_registers("hold level, manual, unknown mode, staged channel");
    write(ADDRESS_MODE, 32'(MODE_INTEGER));
    compare_registers("integer mode at 24.0");
    write(ADDRESS_COMMIT, 32'd1);
    compare_registers("fraction refused in integer mode");
    write(ADDRESS_MODE, 32'(MODE_FRACTIONAL));
    write(ADDRESS_COMMIT, 32'd1);
    compare_registers("commit of 23.45");

    mode_write_on_held_commit();

    // lock from reset at three channels
    lock_from_reset(23.1);
    lock_from_reset(24.2);
    lock_from_reset(23.6);

    // refusals while locked
    write(ADDRESS_MODE, 32'(MODE_INTEGER));
    compare_registers("integer mode refused at 23.6");
    check("integer_refused", model_err_chan && model_lock && model.mode == MODE_FRACTIONAL
                             && rtl_err_chan && rtl_lock);
    write(ADDRESS_MODE, 32'(MODE_FRACTIONAL));
    set_channel(24.3);
    compare_registers("channel 24.3 refused");
    read(ADDRESS_CHANNEL, from_rtl, from_model);
    check("refused_channel", model_err_chan && model_lock && rtl_err_chan && rtl_lock
                             && from_model == 32'(model.channel) && model.channel[CHANNEL_BITS-1:FRACTION_BITS] == 5'd23);

    held_commit();
    reference_stop_in_lock("reference_loss", LONG_STOP);
    reference_stop_in_lock("short_reference_stop", SHORT_STOP);
    gap_reference_stops();

    // a zone too narrow for any band
    write(ADDRESS_ZONE, 32'd0);
    write(ADDRESS_COMMIT, 32'd1);
    wait_states(STATE_ERROR, "zone 0");
    compare_registers("zone 0");
    check("zone_too_narrow", model_err_bank && !model_err_pump && !model_lock && model.state == STATE_ERROR
                             && rtl_err_bank && !rtl_lock);
    reference_stop_in_state("stop_in_error", STATE_ERROR, STATE_ERROR, RETURN_CYCLES);
    write(ADDRESS_ZONE, 32'(ZONE_RESET));

    // a gain that puts the code out of range
    write(ADDRESS_GAIN, 32'hffff);
    write(ADDRESS_COMMIT, 32'd1);
    wait_states(STATE_ERROR, "gain out of range");
    compare_registers("gain out of range");
    check("gain_out_of_range", model_err_pump && !model_err_bank && !model_lock && model.state == STATE_ERROR
                               && rtl_err_pump && !rtl_lock);

    // reset in the middle of the level counts
    write(ADDRESS_COMMIT, 32'd1);
    repeat (4000) @(posedge ref_clk);
    reference_stop_in_state("stop_in_kvco", STATE_KVCO, STATE_BANK, RETURN_CYCLES);
    reset_both(3);
    compare_registers("reset in KVCO");
    check("reset_mid_calibration", model.state == STATE_BIAS && !model_err_pump && model.gain == GAIN_RESET
                                   && model.channel == CHANNEL_RESET && rtl.sequencing.state == STATE_BIAS);
    reference_stop_in_state("stop_in_bias", STATE_BIAS, STATE_FORCE, BIAS_CYCLES);

    // integer mode at 24.0
    write(ADDRESS_MODE, 32'(MODE_INTEGER));
    wait_locks("integer mode");
    compare_registers("locked in integer mode");
    measure_clock(24.0);
    check("integer_mode", model_lock && model.mode == MODE_INTEGER);

    // manual mode with the calibrated codes, then a commit that restarts at CLOSE
    read(ADDRESS_RESULT, from_rtl, from_model);
    write(ADDRESS_MANUAL, from_model);
    write(ADDRESS_MODE, 32'(MODE_MANUAL));
    wait_locks("manual mode");
    compare_registers("locked in manual mode");
    measure_clock(24.0);
    check("manual_mode", model_lock && rtl_lock && model.state == STATE_LOCK);
    set_channel(24.1);
    repeat (3) @(posedge ref_clk);
    check("manual_restart", model.state == STATE_CLOSE && rtl.sequencing.state == STATE_CLOSE && !model_lock);
    compare_registers("manual commit");

    // self-test ends in HOLD without lock
    write(ADDRESS_HOLD_LEVEL, 32'd1);
    write(ADDRESS_MODE, 32'(MODE_SELF_TEST));
    wait_states(STATE_HOLD, "self-test");
    compare_registers("self-test hold");
    check("self_test", !model_lock && !rtl_lock && model.state == STATE_HOLD);
    reference_stop_in_state("stop_in_hold", STATE_HOLD, STATE_HOLD, RETURN_CYCLES);

    // off
    write(ADDRESS_MODE, 32'(MODE_OFF));
    repeat (3) @(posedge ref_clk);
    compare_registers("off");
    check("mode_off", !model_lock && model.state == STATE_OFF && rtl.sequencing.state == STATE_OFF);

    // a model whose clock runs through the calibration, at the second level and then in lock
    watch_calibration = 1'b1;
    reset_both(10);
    set_channel(23.6);
    while (!(calibrating.state == STATE_KVCO && calibrating.timer >= 2 * LEVEL_SETTLE + LEVEL_COUNT))
      @(posedge ref_clk);
    calibrating_hz(500.0, hz);
    passed = $abs(hz / table_hz(CORNER_INDEX, calibrating.band, 1) - 1.0) < 1e-6;
    wait_locks("clock in calibration");
    calibrating_hz(500.0, hz);
    check("calibration_clock", passed && calibrating_lock && $abs(hz / calibrating.channel_hz() - 1.0) < 1e-6);

    // holdover of that clock through a stop, then a restart at CLOSE
    fork
      stop_reference(LONG_STOP, last, back);
      begin
        #300;
        calibrating_hz(1000.0, hz);
        passed = !calibrating_lock && $abs(hz / calibrating.channel_hz() - 1.0) < 1e-6;
      end
    join
    repeat (RETURN_CYCLES) @(posedge ref_clk);
    check("holdover_clock", passed && calibrating.state == STATE_CLOSE);
    wait_locks("after the holdover");
    watch_calibration = 1'b0;

    check("clock_held", unlocked_edges == 0);
    $display("registers corner=%s reads=%0d mismatches=%0d", CORNER, reads, mismatches);
    $display("bench_done corner=%s", CORNER);
    $finish;
  end

endmodule
