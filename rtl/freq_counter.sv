`timescale 1ns / 1ps

module freq_counter
  import pll_pkg::*;
(
  input  logic                  fdiv,
  input  logic                  fdiv_rst_n,
  input  logic                  ref_clk,
  input  logic                  ref_rst_n,
  output logic [COUNT_BITS-1:0] count
);

  logic [COUNT_BITS-1:0] binary, binary_next, gray;
  logic [COUNT_BITS-1:0] gray_meta, gray_ref, decoded;

  // gray counter on fdiv
  // The gray word is a register of its own, so that exactly one bit changes
  // per fdiv edge and a sample taken during the change is off by at most one.
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // synchroniser on ref_clk, then gray to binary in a register of its own
  always_comb
    for (int i = 0; i < COUNT_BITS; i++)
      decoded[i] = ^(gray_ref >> i);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
      count     <= '0;
    end else begin
      gray_meta <= gray;
      gray_ref  <= gray_meta;
      count     <= decoded;
    end
  end

endmodule
