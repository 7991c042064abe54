`timescale 1ns / 1ps

module mash111_tb;

  localparam longint MODULUS = 64'd1 << 24;
  localparam int CYCLES = 1 << 16;
  localparam int LATENCY = 3;
  localparam int RESET_P = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [4:0]  n_int = 5'd24;
  logic [23:0] frac = '0;
  logic [3:0]  p;

  int passed = 0;
  int failed = 0;

  mash111 dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .n_int(n_int),
    .frac(frac),
    .p(p)
  );

  always #5 clk = ~clk;

  // reference model
  longint model_acc1, model_acc2, model_acc3;
  int     model_c2_d, model_c3_d, model_c3_dd;

  // the model's codes on their way through the pipeline, oldest first
  int     pending [LATENCY];

  function automatic int delayed(input int code);
    int oldest;
    oldest = pending[0];
    for (int i = 0; i < LATENCY - 1; i++) pending[i] = pending[i+1];
    pending[LATENCY-1] = code;
    return oldest;
  endfunction

  function automatic int model_step(input longint x);
    longint s1, s2, s3;
    int c1, c2, c3, y;
    s1 = model_acc1 + x;
    c1 = int'(s1 / MODULUS);
    model_acc1 = s1 % MODULUS;
    s2 = model_acc2 + model_acc1;
    c2 = int'(s2 / MODULUS);
    model_acc2 = s2 % MODULUS;
    s3 = model_acc3 + model_acc2;
    c3 = int'(s3 / MODULUS);
    model_acc3 = s3 % MODULUS;
    y = c1 + c2 - model_c2_d + c3 - 2 * model_c3_d + model_c3_dd;
    model_c2_d = c2;
    model_c3_dd = model_c3_d;
    model_c3_d = c3;
    return y;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic restart(input int integer_part, input longint fraction, input bit fractional);
    rst_n = 1'b0;
    n_int = 5'(integer_part);
    frac = 24'(fraction);
    enable = fractional;
    model_acc1 = 1;
    model_acc2 = 0;
    model_acc3 = 0;
    model_c2_d = 0;
    model_c3_d = 0;
    model_c3_dd = 0;
    for (int i = 0; i < LATENCY; i++) pending[i] = RESET_P;
    #2;
    check(p == 4'(RESET_P), $sformatf("reset value %0d", p));
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // channel run
  // Checks every p against the model three cycles before, and the range and
  // mean of N past the pipeline's fill.
  task automatic run_channel(input string name, input int integer_part, input longint fraction,
                             input int low, input int high);
    int expected, divide, mismatches, low_seen, high_seen;
    longint total;
    real mean, target, error;

    restart(integer_part, fraction, 1'b1);
    mismatches = 0;
    total = 0;
    low_seen = 99;
    high_seen = 0;

    for (int cycle = 0; cycle < CYCLES + LATENCY; cycle++) begin
      @(posedge clk);
      expected = integer_part + model_step(fraction) - 16;
      expected = delayed(expected < 0 ? 0 : (expected > 15 ? 15 : expected));
      #1;
      if (p !== 4'(expected)) mismatches++;
      if (cycle < LATENCY) continue;
      divide = 16 + int'(p);
      total += divide;
      if (divide < low_seen) low_seen = divide;
      if (divide > high_seen) high_seen = divide;
    end

    mean = real'(total) / CYCLES;
    target = integer_part + real'(fraction) / MODULUS;
    error = mean - target;

    check(mismatches == 0, $sformatf("%s model mismatches %0d", name, mismatches));
    check(low_seen >= low && high_seen <= high,
          $sformatf("%s N range %0d..%0d outside %0d..%0d", name, low_seen, high_seen, low, high));
    check(error <= 1.0 / (1 << 15) + 1.0 / MODULUS && error >= -(1.0 / (1 << 15) + 1.0 / MODULUS),
          $sformatf("%s mean error %e", name, error));
    $display("%-10s N %0d..%0d  mean %.7f  target %.7f  error %+.2e", name, low_seen, high_seen,
             mean, target, error);
  endtask

  // saturation run
  task automatic run_saturation(input string name, input int integer_part, input longint fraction,
                                input int limit);
    int expected, raw, mismatches, clamped;

    restart(integer_part, fraction, 1'b1);
    mismatches = 0;
    clamped = 0;

    for (int cycle = 0; cycle < 4096 + LATENCY; cycle++) begin
      @(posedge clk);
      raw = integer_part + model_step(fraction) - 16;
      expected = delayed(raw < 0 ? 0 : (raw > 15 ? 15 : raw));
      if (cycle < 4096 && (raw < 0 || raw > 15)) clamped++;
      #1;
      if (p !== 4'(expected)) mismatches++;
    end

    check(mismatches == 0, $sformatf("%s mismatches %0d", name, mismatches));
    check(clamped > 0, $sformatf("%s never reached the clamp", name));
    $display("%-10s clamped %0d of 4096 at p = %0d", name, clamped, limit);
  endtask

  // integer mode
  task automatic run_integer(input int integer_part, input int expected);
    int wrong;

    restart(integer_part, 64'd10066330, 1'b0);
    wrong = 0;
    for (int cycle = 0; cycle < 256 + LATENCY; cycle++) begin
      @(posedge clk);
      #1;
      if (p !== 4'(cycle < LATENCY ? RESET_P : expected)) wrong++;
    end
    check(wrong == 0, $sformatf("integer mode n_int %0d gave p %0d", integer_part, p));
    $display("integer    n_int %0d  p %0d", integer_part, p);
  endtask

  initial begin
    run_channel("23.1", 23, 64'd1677722, 20, 28);
    run_channel("23.5", 23, 64'd8388608, 20, 28);
    run_channel("23.6", 23, 64'd10066330, 20, 28);
    run_channel("24.2", 24, 64'd3355443, 20, 28);
    run_channel("24.0001", 24, 64'd1678, 20, 28);
    run_channel("23.9999", 23, 64'd16775538, 20, 28);

    run_saturation("high 31.5", 31, 64'd8388608, 15);
    run_saturation("low 16.5", 16, 64'd8388608, 0);

    run_integer(24, 8);
    run_integer(31, 15);
    run_integer(12, 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "mash111_tb failed");
    $finish;
  end

endmodule
