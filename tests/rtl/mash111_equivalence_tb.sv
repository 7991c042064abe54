`timescale 1ns / 1ps

module mash111_equivalence_tb;

  localparam int LATENCY = 3;
  localparam int MINIMUM_CYCLES = 130000;
  localparam logic [3:0] OTHER_RESET_P = 4'd3;
  localparam longint MODULUS = 64'd1 << 24;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [4:0]  n_int = 5'd24;
  logic [23:0] frac = '0;
  logic [3:0]  p_single, p_pipelined, p_single_other, p_pipelined_other;

  mash111_single reference (
    .clk(clk), .rst_n(rst_n), .enable(enable), .n_int(n_int), .frac(frac), .p(p_single)
  );

  mash111 dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .n_int(n_int), .frac(frac), .p(p_pipelined)
  );

  mash111_single #(.RESET_P(OTHER_RESET_P)) reference_other (
    .clk(clk), .rst_n(rst_n), .enable(enable), .n_int(n_int), .frac(frac), .p(p_single_other)
  );

  mash111 #(.RESET_P(OTHER_RESET_P)) dut_other (
    .clk(clk), .rst_n(rst_n), .enable(enable), .n_int(n_int), .frac(frac), .p(p_pipelined_other)
  );

  always #5 clk = ~clk;

  // the reference's codes of the last LATENCY cycles, newest first
  logic [3:0] history [LATENCY];
  logic [3:0] history_other [LATENCY];
  int compared = 0;
  int mismatches = 0;
  int failed = 0;

  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      compared++;
      if (p_pipelined !== history[LATENCY-1] || p_pipelined_other !== history_other[LATENCY-1]) begin
        mismatches++;
        if (mismatches <= 10)
          $display("FAIL cycle %0d: pipelined %0d and %0d against single %0d and %0d three cycles before",
                   compared, p_pipelined, p_pipelined_other, history[LATENCY-1], history_other[LATENCY-1]);
      end
      for (int i = LATENCY - 1; i > 0; i--) begin
        history[i] = history[i-1];
        history_other[i] = history_other[i-1];
      end
      history[0] = p_single;
      history_other[0] = p_single_other;
    end
  end

  // fixed-seed generator (xorshift64)
  logic [63:0] seed = 64'h2545_f491_4f6c_dd1d;

  function automatic logic [63:0] draw();
    seed ^= seed << 13;
    seed ^= seed >> 7;
    seed ^= seed << 17;
    return seed;
  endfunction

  // Reset falls between edges. The reference's codes before it count as
  // RESET_P, which the pipelined modulator's fill gives.
  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    for (int i = 0; i < LATENCY; i++) begin
      history[i] = 4'd8;
      history_other[i] = OTHER_RESET_P;
    end
    #1;
    rst_n = 1'b1;
  endtask

  task automatic apply(input logic on, input int integer_part, input longint fraction);
    @(negedge clk);
    enable = on;
    n_int = 5'(integer_part);
    frac = 24'(fraction);
  endtask

  task automatic hold(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // channel in tenths, with an enable drop and an integer step on the way
  task automatic run_tenths(input int tenths, input int drop);
    int integer_part;
    longint fraction;
    integer_part = tenths / 10;
    fraction = ((tenths % 10) * MODULUS + 5) / 10;
    apply(1'b0, 31, fraction);
    hold(4);
    apply(1'b1, integer_part, fraction);
    hold(3000);
    apply(1'b0, integer_part, fraction);
    hold(drop);
    apply(1'b1, integer_part, fraction);
    hold(3000);
    apply(1'b1, integer_part + 1, fraction);
    hold(50);
    apply(1'b1, integer_part, fraction);
    hold(2950);
  endtask

  task automatic run_word(input int integer_part, input longint fraction, input int cycles);
    apply(1'b0, integer_part, fraction);
    hold(2);
    apply(1'b1, integer_part, fraction);
    hold(cycles);
  endtask

  // random words that change now and then
  task automatic run_random_segment(input int cycles);
    logic [63:0] value;
    int integer_part;
    longint fraction;
    value = draw();
    integer_part = int'(value[4:0]);
    fraction = longint'(value[47:24]);
    apply(1'b1, integer_part, fraction);
    repeat (cycles) begin
      value = draw();
      if (value[5:0] == 0) begin
        apply(1'b0, integer_part, fraction);
        hold(1 + int'(value[7:6]));
      end
      if (value[14:8] == 0) integer_part = int'(value[20:16]);
      if (value[29:22] == 0) fraction = longint'(value[63:40]);
      apply(1'b1, integer_part, fraction);
    end
  endtask

  // every input new on every cycle
  task automatic run_scrambled(input int cycles);
    logic [63:0] value;
    repeat (cycles) begin
      value = draw();
      apply(value[0], int'(value[5:1]), longint'(value[39:16]));
    end
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  initial begin
    for (int i = 0; i < LATENCY; i++) begin
      history[i] = 4'bx;
      history_other[i] = 4'bx;
    end
    #2 rst_n = 1'b0;
    restart();

    // the band's channels, 23.1 to 24.2
    for (int tenths = 231; tenths <= 242; tenths++)
      run_tenths(tenths, 1 + tenths % 3);

    // integer channels, integer mode, one half, near-integer words
    run_word(23, 0, 2000);
    run_word(24, 0, 2000);
    apply(1'b0, 24, 0);
    hold(500);
    run_word(23, 64'd8388608, 4000);
    run_word(24, 64'd1, 3000);
    run_word(23, MODULUS - 1, 3000);
    run_word(24, 64'd1678, 3000);

    // held divider
    apply(1'b0, 31, 64'd10066330);
    hold(LATENCY + 1);
    #2;
    check(p_pipelined == 4'd15 && p_pipelined_other == 4'd15,
          $sformatf("held divider gave p %0d and %0d", p_pipelined, p_pipelined_other));
    hold(200);

    // a reset in the middle of a run
    run_word(23, 64'd10066330, 500);
    restart();
    apply(1'b1, 23, 64'd10066330);
    hold(2000);

    for (int segment = 0; segment < 20; segment++)
      run_random_segment(1000);
    run_scrambled(3000);
    hold(LATENCY + 1);

    check(compared >= MINIMUM_CYCLES, $sformatf("only %0d cycles compared", compared));
    check(mismatches == 0, $sformatf("%0d mismatches", mismatches));
    $display("compared = %0d", compared);
    $display("mismatches = %0d", mismatches);
    if (failed != 0) $fatal(1, "mash111_equivalence_tb failed");
    $finish;
  end

endmodule
