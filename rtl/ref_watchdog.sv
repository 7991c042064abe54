`timescale 1ns / 1ps

module ref_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fdiv,
  input  logic fdiv_rst_n,
  output logic pump_gate,
  output logic lost,
  output logic returned
);

  localparam int LOST_CYCLES = 16;

  logic [2:0] binary, binary_next, gray;
  logic [2:0] gray_meta, gray_sync, gray_last;
  logic [3:0] quiet;
  logic       still, pending;
  logic       loss_toggle, acknowledge;
  logic [1:0] acknowledge_sync, loss_sync;
  logic       loss_seen;

  // reference edges in gray code
  // A count, not a toggle: fdiv edges sit within about 1 ns of the reference
  // edges, so a toggle sampled on fdiv aliases and appears to stand still in lock.
  assign binary_next = binary + 1'b1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // stand-stills of the synchronised count
  // In lock the count advances by 0, 1 or 2 at each fdiv edge and never by 0
  // twice in a row, so a second stand-still opens the pump at once and the
  // sixteenth raises the flag.
  assign still   = gray_sync == gray_last;
  assign pending = loss_toggle != acknowledge_sync[1];

  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) begin
      gray_meta        <= '0;
      gray_sync        <= '0;
      gray_last        <= '0;
      quiet            <= '0;
      pump_gate        <= 1'b1;
      lost             <= 1'b0;
      loss_toggle      <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      gray_meta        <= gray;
      gray_sync        <= gray_meta;
      gray_last        <= gray_sync;
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      quiet            <= !still ? '0 : (quiet == 4'(LOST_CYCLES - 1)) ? quiet : quiet + 1'b1;
      pump_gate        <= !(still && quiet != '0);
      if (pump_gate && still && quiet != '0)
        loss_toggle <= ~loss_toggle;

      // The flag is held until the reference domain has taken the loss and
      // left LOCK, so that lock cannot rise again for the cycles in between.
      if (still && quiet == 4'(LOST_CYCLES - 1))
        lost <= 1'b1;
      else if (!still && !pending)
        lost <= 1'b0;
    end
  end

  // hand-over to the reference domain
  // Each loss flips a toggle while ref_clk may be stopped. The level waits
  // until the reference returns, so no loss is missed however short it was.
  // The acknowledgement changes with the sequencer's state, a cycle after the
  // pulse, and clears the flag in the fdiv domain.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      loss_sync   <= '0;
      loss_seen   <= 1'b0;
      returned    <= 1'b0;
      acknowledge <= 1'b0;
    end else begin
      loss_sync   <= {loss_sync[0], loss_toggle};
      loss_seen   <= loss_sync[1];
      returned    <= loss_sync[1] != loss_seen;
      acknowledge <= loss_seen;
    end
  end

endmodule
