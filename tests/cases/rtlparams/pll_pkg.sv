package pll_pkg;
  // sequencer state lengths in reference cycles
  localparam int BIAS_CYCLES  = 200;
  localparam int FORCE_CYCLES = 100;
  localparam int BANK_SETTLE  = 50;
  localparam int BANK_COUNT   = 400;
  localparam int BANK_STEPS   = 5;
  localparam int LEVEL_SETTLE = 100;
  localparam int LEVEL_COUNT  = 1_000;
  localparam int LEVELS       = 5;
  localparam int CLOSE_CYCLES = 600;
  localparam int LOCK_CYCLES  = 512;
  localparam int UNUSED_WIDTH = 24;
  localparam logic [3:0] BANK_RESET = 4'd8;
endpackage
