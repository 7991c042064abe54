`timescale 1ns / 1fs

module muntin_pll_model_alone_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [31:0] reg_write_data = '0;
  logic [31:0] reg_read_data;
  logic        clk_out_p, clk_out_n, lock, err_bank, err_pump, err_chan;
  wire         vdda, vssa, vddd, vssd, coil_p, coil_n;
  realtime     released, first, last, stopped, fell, back;
  int          edges = 0;
  bit          running = 1'b1;

  muntin_pll_model dut (.*);

  always #5 ref_clk = running ? ~ref_clk : 1'b0;

  always @(negedge lock) fell = $realtime;

  always @(posedge clk_out_p) begin
    if (edges == 0) first = $realtime;
    last = $realtime;
    edges++;
  end

  // from reset at the reset channel, 24.0
  initial begin
    #2 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    released = $realtime;
    wait (lock);
    $display("lock_us = %.3f", ($realtime - released) / 1e3);
    #2000;
    $display("clock_hz = %.3f", (edges - 1) / (last - first) * 1e9);

    // the reference stopped for 2 us
    @(posedge ref_clk);
    stopped = $realtime;
    #1 running = 1'b0;
    #1998 running = 1'b1;
    @(posedge ref_clk);
    back = $realtime;
    $display("lock_fall_ns = %.3f", fell - stopped);
    wait (lock);
    $display("relock_us = %.3f", ($realtime - back) / 1e3);
    $finish;
  end

endmodule
