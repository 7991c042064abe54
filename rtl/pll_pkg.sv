package pll_pkg;

  // state lengths in reference cycles; the phase-domain model parses these lines
  localparam int BIAS_CYCLES = 200;
  localparam int FORCE_CYCLES = 100;
  localparam int BANK_SETTLE = 50;
  localparam int BANK_COUNT = 400;
  localparam int BANK_STEPS = 5;
  localparam int LEVEL_SETTLE = 100;
  localparam int LEVEL_COUNT = 1000;
  localparam int LEVELS = 5;
  localparam int CLOSE_CYCLES = 600;
  localparam int LOCK_CYCLES = 512;
  localparam int LOCK_MOVE = 2;
  localparam int CAL_MODULUS = 31;

  // word widths
  localparam int COUNT_BITS = 16;
  localparam int FRACTION_BITS = 24;
  localparam int CHANNEL_BITS = 5 + FRACTION_BITS;
  localparam int GAIN_BITS = 16;
  localparam int GAIN_FRACTION_BITS = 11;
  localparam int ZONE_BITS = 8;
  localparam int MID_LEVEL = 2;
  localparam int CODE_OFFSET = 16;

  // The loop model sets the reset values of the gain and zone registers
  // (gain 8.5 with 11 fraction bits, zone half-width 3 counts).
  localparam logic [GAIN_BITS-1:0] GAIN_RESET = 16'd17408;
  localparam logic [ZONE_BITS-1:0] ZONE_RESET = 8'd3;

  // channel limits 23.1 and 24.2, and the reset channel 24.0, as integer and 24-bit fraction
  localparam logic [CHANNEL_BITS-1:0] CHANNEL_MIN = {5'd23, 24'd1677722};
  localparam logic [CHANNEL_BITS-1:0] CHANNEL_MAX = {5'd24, 24'd3355443};
  localparam logic [CHANNEL_BITS-1:0] CHANNEL_RESET = {5'd24, 24'd0};

  typedef enum logic [2:0] {
    MODE_OFF        = 3'd0,
    MODE_FRACTIONAL = 3'd1,
    MODE_INTEGER    = 3'd2,
    MODE_MANUAL     = 3'd3,
    MODE_SELF_TEST  = 3'd4
  } mode_t;

  typedef enum logic [3:0] {
    STATE_OFF   = 4'd0,
    STATE_BIAS  = 4'd1,
    STATE_FORCE = 4'd2,
    STATE_BANK  = 4'd3,
    STATE_KVCO  = 4'd4,
    STATE_CLOSE = 4'd5,
    STATE_LOCK  = 4'd6,
    STATE_HOLD  = 4'd7,
    STATE_ERROR = 4'd8
  } state_t;

  // register addresses
  localparam logic [4:0] ADDRESS_MODE = 5'd0;
  localparam logic [4:0] ADDRESS_INTEGER = 5'd1;
  localparam logic [4:0] ADDRESS_FRACTION = 5'd2;
  localparam logic [4:0] ADDRESS_COMMIT = 5'd3;
  localparam logic [4:0] ADDRESS_MANUAL = 5'd4;
  localparam logic [4:0] ADDRESS_GAIN = 5'd5;
  localparam logic [4:0] ADDRESS_ZONE = 5'd6;
  localparam logic [4:0] ADDRESS_HOLD_LEVEL = 5'd7;
  localparam logic [4:0] ADDRESS_STATUS = 5'd8;
  localparam logic [4:0] ADDRESS_CHANNEL = 5'd9;
  localparam logic [4:0] ADDRESS_RESULT = 5'd10;
  localparam logic [4:0] ADDRESS_BANK_STEP = 5'd16;
  localparam logic [4:0] ADDRESS_LEVEL_COUNT = 5'd24;

endpackage
