`timescale 1ns / 1ps

module lock_detect
  import pll_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic [COUNT_BITS-1:0] fdiv_count,
  output logic                  lock,
  output logic                  slip
);

  logic [COUNT_BITS-1:0]        ref_count, phase, anchor;
  logic signed [COUNT_BITS-1:0] move;
  logic [9:0]                   quiet;
  logic [3:0]                   pending;
  logic                         moved, settled;

  // Both edge counters run free and the phase count is their difference, so
  // nothing is cleared while the loop is closed. The anchor is taken when the
  // window opens and held, which also catches a slow drift.
  assign move  = signed'(phase - anchor);
  assign moved = (move >= LOCK_MOVE) || (move <= -LOCK_MOVE);
  assign lock  = enable && settled;

  // slip is a register, which keeps the restart off the count's timing path.
  // It comes five cycles after the move, while lock falls at once, because a
  // returning reference also moves the count and must restart at CLOSE first.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count <= '0;
      phase     <= '0;
      anchor    <= '0;
      quiet     <= '0;
      settled   <= 1'b0;
      pending   <= '0;
      slip      <= 1'b0;
    end else begin
      ref_count <= ref_count + 1'b1;
      phase     <= ref_count - fdiv_count;
      pending   <= {pending[2:0], enable && moved};
      slip      <= pending[3];
      if (!enable || moved) begin
        anchor  <= phase;
        quiet   <= '0;
        settled <= 1'b0;
      end else if (quiet == 10'(LOCK_CYCLES - 1)) begin
        settled <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end
  end

endmodule
