`timescale 1ns / 1ps

// The MASH 1-1-1 RTL with the phase-domain divider's threshold. fdiv rises when the
// oscillator phase passes the threshold, and falls when the threshold, one pulse
// width later, advances by the modulus of the interval that the rise opened.
module phase_cosim #(
  parameter int N_INT = 23,
  parameter int FRAC = 10066330,
  parameter int FIRST = 23,
  parameter int WIDTH_PS = 1700,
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
  input  logic        clk,
  output logic [17:0] q
);

  logic rst_n = 1'b1;
  logic [3:0] p;
  logic [13:0] threshold = 14'(FIRST);

  // a pulse at #0, as in the loop bench's wrapper, so that the flip-flops already wait on
  // their edge, then the registers loaded with a state of the channel's sequence and the
  // integer's delay registers with N_INT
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
    .enable(1'b1),
    .n_int(5'(N_INT)),
    .frac(24'(FRAC)),
    .p(p)
  );

  // p before the rise sets the interval that the rise opens, as in the divider; the
  // delayed update is the model's pulse width and is no logic of the product
  always @(posedge clk) threshold <= #(WIDTH_PS * 1ps) threshold + 14'd16 + 14'(p);

  assign q = {p, threshold};

endmodule
