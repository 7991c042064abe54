`timescale 1ns / 1ps

module cal_fsm_tb;

  import pll_pkg::*;

  localparam int BANDS = 16;
  localparam int WORDS = 3 + BANDS * LEVELS;
  localparam int MAX_CASES = 1024;
  localparam int LIMIT = 20000;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b1;
  logic                    start = 1'b0;
  logic                    stop = 1'b0;
  logic [CHANNEL_BITS-1:0] channel = '0;
  logic [GAIN_BITS-1:0]    gain = '0;
  logic [ZONE_BITS-1:0]    zone = '0;
  logic [COUNT_BITS-1:0]   fdiv_count;
  logic                    leveling, done, err_bank, err_pump;
  logic [3:0]              bank, band;
  logic [2:0]              level;
  logic [4:0]              code;
  logic [3:0]              step_band [BANK_STEPS];
  logic [COUNT_BITS-1:0]   step_count [BANK_STEPS];
  logic [COUNT_BITS-1:0]   level_count [LEVELS];

  logic [31:0] vectors [MAX_CASES * WORDS];
  logic [47:0] counted = '0;
  int          base = 0;
  int          cases, waited;
  string       path;

  cal_fsm dut (.*);

  always #5 clk = ~clk;

  // fdiv edges at the rate of the driven band and level, in counts a cycle with 24 fraction bits
  always @(posedge clk)
    counted <= counted + vectors[base + 3 + bank * LEVELS + level];

  assign fdiv_count = counted[FRACTION_BITS +: COUNT_BITS];

  initial begin
    if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("cases=%d", cases)) begin
      $display("error: +vectors=FILE and +cases=N are needed");
      $finish;
    end
    if (cases > MAX_CASES) begin
      $display("error: %0d cases, at most %0d", cases, MAX_CASES);
      $finish;
    end
    $readmemh(path, vectors, 0, cases * WORDS - 1);

    // a reset that starts low gives no negedge, so it falls after time 0
    #2 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    for (int k = 0; k < cases; k++) begin
      @(negedge clk);
      base    = k * WORDS;
      channel = vectors[base][CHANNEL_BITS-1:0];
      gain    = vectors[base + 1][GAIN_BITS-1:0];
      zone    = vectors[base + 2][ZONE_BITS-1:0];
      start   = 1'b1;
      @(negedge clk);
      start   = 1'b0;

      waited = 0;
      do begin
        @(posedge clk);
        #1;
        waited++;
      end while (!(done || err_bank || err_pump) && waited < LIMIT);

      if (waited >= LIMIT) begin
        $display("case %0d timeout", k);
      end else begin
        $write("case %0d band %0d code %0d err_bank %0d err_pump %0d cycles %0d steps",
               k, band, code, err_bank, err_pump, waited);
        for (int i = 0; i < BANK_STEPS; i++)
          $write(" %0d:%0d", step_band[i], step_count[i]);
        $write(" levels");
        for (int i = 0; i < LEVELS; i++)
          $write(" %0d", level_count[i]);
        $write("\n");
      end
    end
    $display("cases_run = %0d", cases);
    $finish;
  end

endmodule
