`timescale 1ns / 1ps

module mash_cosim #(
  parameter int N_INT = 23,
  parameter int FRAC = 10066330,
  parameter bit ENABLE = 1'b1
) (
  input  logic       clk,
  output logic [3:0] p
);

  logic rst_n = 1'b1;

  // A pulse at #0 is used, not a reset held from time zero, because the
  // flip-flop processes must already wait on their edge when it falls.
  initial begin
    #0 rst_n = 1'b0;
    #0.1 rst_n = 1'b1;
  end

  mash111 #(
    .RESET_P(4'(N_INT - 16))
  ) modulator (
    .clk(clk),
    .rst_n(rst_n),
    .enable(ENABLE),
    .n_int(5'(N_INT)),
    .frac(24'(FRAC)),
    .p(p)
  );

endmodule
