`timescale 1ns / 1ps

// clocks the co-simulation wrapper and prints the modulus of every cycle
module mash_cosim_tb #(
  parameter int CYCLES = 64,
  parameter int N_INT = 23,
  parameter int FRAC = 10066330,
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
);

  logic       clk = 1'b0;
  logic [3:0] p;

  mash_cosim #(
    .N_INT(N_INT), .FRAC(FRAC), .P_START(P_START), .ACC1(ACC1), .ACC2(ACC2), .ACC3(ACC3),
    .CARRY1(CARRY1), .CARRY1_D(CARRY1_D), .CARRY2(CARRY2), .CARRY2_D(CARRY2_D),
    .CARRY3(CARRY3), .CARRY3_D(CARRY3_D), .EARLY(EARLY), .ENABLE_D(ENABLE_D), .ENABLE_DD(ENABLE_DD)
  ) wrapper (
    .clk(clk),
    .p(p)
  );

  initial begin
    #1 $display("start %0d", 16 + p);
    repeat (CYCLES) begin
      #4 clk = 1'b1;
      #1 $display("modulus %0d", 16 + p);
      #5 clk = 1'b0;
    end
    $finish;
  end

endmodule
