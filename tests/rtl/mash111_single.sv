// the single-cycle modulator, kept as the reference of the pipelined one
`timescale 1ns / 1ps

module mash111_single #(
  parameter logic [3:0] RESET_P = 4'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [4:0]  n_int,
  input  logic [23:0] frac,
  output logic [3:0]  p
);

  logic [23:0] acc1, acc2, acc3;
  logic [24:0] sum1, sum2, sum3;
  logic        carry2_d, carry3_d, carry3_dd;
  logic [2:0]  offset;
  logic [5:0]  biased;

  // accumulator chain
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[23:0]};

  // The first accumulator starts odd. From a zero start a fraction with few
  // set bits (0.5 for instance) repeats a short cycle and gives strong spurs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= 24'd1;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
    end else if (!enable) begin
      acc1      <= 24'd1;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
    end else begin
      acc1      <= sum1[23:0];
      acc2      <= sum2[23:0];
      acc3      <= sum3[23:0];
      carry2_d  <= sum2[24];
      carry3_d  <= sum3[24];
      carry3_dd <= carry3_d;
    end
  end

  // noise cancellation
  // The sum c1 + (c2 - c2_d) + (c3 - 2 c3_d + c3_dd) lies in -3..+4. It is
  // carried with 3 added so that every term stays unsigned.
  assign offset = enable ? {2'b00, sum1[24]} + {2'b00, sum2[24]} + {2'b00, ~carry2_d}
                         + {2'b00, sum3[24]} + {1'b0, ~carry3_d, 1'b0} + {2'b00, carry3_dd}
                         : 3'd3;

  assign biased = {1'b0, n_int} + {3'b000, offset};

  // divider code with saturation
  // biased is N + 3, so p = N - 16 = biased - 19, clamped to 0..15.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      p <= RESET_P;
    else if (biased < 6'd19)
      p <= 4'd0;
    else if (biased > 6'd34)
      p <= 4'd15;
    else
      p <= 4'(biased - 6'd19);
  end

endmodule
