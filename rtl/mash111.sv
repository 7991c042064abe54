`timescale 1ns / 1ps

module mash111 #(
  parameter logic [3:0] RESET_P = 4'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [4:0]  n_int,
  input  logic [23:0] frac,
  output logic [3:0]  p
);

  localparam logic [4:0] RESET_INTEGER = 5'd16 + 5'(RESET_P);

  logic [23:0] acc1, acc2, acc3;
  logic [24:0] sum1, sum2, sum3;
  logic        carry1, carry1_d;
  logic        carry2, carry2_d;
  logic        carry3, carry3_d;
  logic        enable_d, enable_dd;
  logic [4:0]  n_int_d, n_int_dd, n_int_ddd;
  logic [2:0]  known, early;
  logic [5:0]  biased;

  // one addition a stage
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};

  // first accumulator
  // It starts odd. From a zero start a fraction with few set bits (0.5 for
  // instance) repeats a short cycle and gives strong spurs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1   <= 24'd1;
      carry1 <= 1'b0;
    end else if (!enable) begin
      acc1   <= 24'd1;
      carry1 <= 1'b0;
    end else begin
      acc1   <= sum1[23:0];
      carry1 <= sum1[24];
    end
  end

  // second accumulator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc2     <= '0;
      carry2   <= 1'b0;
      carry1_d <= 1'b0;
    end else if (!enable_d) begin
      acc2     <= '0;
      carry2   <= 1'b0;
      carry1_d <= 1'b0;
    end else begin
      acc2     <= sum2[23:0];
      carry2   <= sum2[24];
      carry1_d <= carry1;
    end
  end

  // third accumulator and the early part of the cancellation sum
  // Every term of c1 + (c2 - c2_d) + (c3 - 2 c3_d + c3_dd) but the newest c3 is
  // known a cycle ahead, so those terms are summed here, with 3 added to keep them
  // unsigned, and the last stage adds c3 alone. This keeps fdiv at 7.4 ns without
  // moving the sequence. A stopped cycle clears the carries and leaves the early
  // sum at its bias of 3, as the single-cycle modulator did, so a restart sees
  // none of the older carries.
  assign known = {2'b00, carry1_d} + {2'b00, carry2} + {2'b00, ~carry2_d}
               + {1'b0, ~carry3, 1'b0} + {2'b00, carry3_d};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc3     <= '0;
      carry3   <= 1'b0;
      carry3_d <= 1'b0;
      carry2_d <= 1'b0;
      early    <= 3'd3;
    end else if (!enable_dd) begin
      acc3     <= '0;
      carry3   <= 1'b0;
      carry3_d <= 1'b0;
      carry2_d <= 1'b0;
      early    <= 3'd3;
    end else begin
      acc3     <= sum3[23:0];
      carry3   <= sum3[24];
      carry3_d <= carry3;
      carry2_d <= carry2;
      early    <= known;
    end
  end

  // enable and integer beside the stages
  // p answers its inputs three fdiv cycles late, one 24-bit addition a cycle.
  // The integer resets to 16 + RESET_P, so p holds RESET_P until the
  // pipeline has filled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_d  <= 1'b0;
      enable_dd <= 1'b0;
      n_int_d   <= RESET_INTEGER;
      n_int_dd  <= RESET_INTEGER;
      n_int_ddd <= RESET_INTEGER;
    end else begin
      enable_d  <= enable;
      enable_dd <= enable_d;
      n_int_d   <= n_int;
      n_int_dd  <= n_int_d;
      n_int_ddd <= n_int_dd;
    end
  end

  // noise cancellation
  assign biased = {1'b0, n_int_ddd} + {3'b000, early} + {5'b00000, carry3};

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
