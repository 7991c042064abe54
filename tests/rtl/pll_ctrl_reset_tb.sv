`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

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

  localparam int OUTPUTS = 15;
  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;

  // reference at 100 MHz, fdiv near the held divider's rate and unrelated to it
  always #5 ref_clk = ~ref_clk;
  always #6.37 fdiv = ~fdiv;

  task automatic sample();
    logic [OUTPUTS-1:0] seen;
    seen = {$isunknown(reg_read_data), $isunknown(b), $isunknown(c), $isunknown(sel),
            $isunknown(ladder_force), $isunknown(ladder_en), $isunknown(pump_en),
            $isunknown(en), $isunknown(p), $isunknown(lock), $isunknown(err_bank),
            $isunknown(err_pump), $isunknown(err_chan), 1'b0, 1'b0};
    unknown |= seen;
    checks++;
  endtask

  // Reset falls before the first clock edge; a variable that starts low gives
  // no negedge, which would leave the asynchronous resets untriggered.
  initial begin
    #2 rst_n = 1'b0;
    @(posedge ref_clk);
    #1;
    repeat (20) begin
      sample();
      @(posedge ref_clk);
      #1;
    end

    // the read-back is registered, so each address is read on the edge after it is set
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      sample();
      @(negedge ref_clk);
      reg_address = 5'(cycle);
      @(posedge ref_clk);
      #1;
    end

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0) $display("unknown output mask = %b", unknown);
    $finish;
  end

endmodule
