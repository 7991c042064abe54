`timescale 1ns / 1ps

module mash_cosim #(
  parameter int N_INT = 23,
  parameter int FRAC = 10066330,
  parameter bit ENABLE = 1'b1,
  parameter int P_START = N_INT - 16,
  parameter int ACC1 = 1,
  parameter int ACC2 = 0,
  parameter int ACC3 = 0,
  parameter bit CARRY1 = 1'b0,
  parameter bit CARRY1_D = 1'b0,
  parameter bit CARRY2 = 1'b0,
  parameter bit CARRY2_D = 1'b0,
  parameter bit CARRY3 = 1'b0,
  parameter bit CARRY3_D = 1'b0,
  parameter int EARLY = 3,
  parameter bit ENABLE_D = 1'b0,
  parameter bit ENABLE_DD = 1'b0
) (
  input  logic       clk,
  output logic [3:0] p
);

  logic rst_n = 1'b1;

  // A pulse at #0 is used, not a reset held from time zero, because the
  // flip-flop processes must already wait on their edge when it falls.
  // The registers are then loaded with a state of the channel's sequence, so
  // that a short run meets the modulator's later stages; the reset values
  // are the default. The integer's delay registers always take N_INT, as
  // after a hold at the channel.
  initial begin
    #0 rst_n = 1'b0;
    #0.1 rst_n = 1'b1;
    modulator.acc1 = 24'(ACC1);
    modulator.acc2 = 24'(ACC2);
    modulator.acc3 = 24'(ACC3);
    modulator.carry1 = CARRY1;
    modulator.carry1_d = CARRY1_D;
    modulator.carry2 = CARRY2;
    modulator.carry2_d = CARRY2_D;
    modulator.carry3 = CARRY3;
    modulator.carry3_d = CARRY3_D;
    modulator.early = 3'(EARLY);
    modulator.enable_d = ENABLE_D;
    modulator.enable_dd = ENABLE_DD;
    modulator.n_int_d = 5'(N_INT);
    modulator.n_int_dd = 5'(N_INT);
    modulator.n_int_ddd = 5'(N_INT);
  end

  mash111 #(
    .RESET_P(4'(P_START))
  ) modulator (
    .clk(clk),
    .rst_n(rst_n),
    .enable(ENABLE),
    .n_int(5'(N_INT)),
    .frac(24'(FRAC)),
    .p(p)
  );

endmodule
