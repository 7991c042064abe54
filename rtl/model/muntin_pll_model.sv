`timescale 1ns / 1fs

module muntin_pll_model
  import pll_pkg::*;
#(
  // CORNER has no type, because Icarus 13 cannot override a string parameter from an instance
  parameter        CORNER = "tt",
  parameter real   REF_HZ = 100e6,
  parameter bit    CLOCK_IN_CALIBRATION = 1'b0
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,

  output logic        clk_out_p,
  output logic        clk_out_n,
  output logic        lock,
  output logic        err_bank,
  output logic        err_pump,
  output logic        err_chan,

  // Supplies and the off-cell coil have no model. They are ports only so that
  // the netlist connects to the model as it does to the hard IP.
  inout  wire         vdda,
  inout  wire         vssa,
  inout  wire         vddd,
  inout  wire         vssd,
  inout  wire         coil_p,
  inout  wire         coil_n
);

  `include "muntin_pll_model_tables.svh"

  localparam int CORNER_INDEX = CORNER == "ss" ? 1 : CORNER == "ff" ? 2 : 0;
  localparam int HOLDOFF_CYCLES = 16;
  localparam int LOST_CYCLES = 16;
  localparam real REF_PERIOD_NS = 1e9 / REF_HZ;
  localparam int BANK_STEP_CYCLES = BANK_SETTLE + BANK_COUNT;
  localparam int LEVEL_STEP_CYCLES = LEVEL_SETTLE + LEVEL_COUNT;

  // the logic reads G and the zone this many cycles into BANK
  localparam int PLAN_CYCLE = 24;

  initial
    if (CORNER != "tt" && CORNER != "ss" && CORNER != "ff")
      $fatal(1, "muntin_pll_model: CORNER is %s, not tt, ss or ff", CORNER);

  // registers
  logic [1:0]              ref_reset;
  logic                    ready;
  mode_t                   mode;
  logic [CHANNEL_BITS-1:0] channel;
  logic [4:0]              staged_integer;
  logic [FRACTION_BITS-1:0] staged_fraction;
  logic [GAIN_BITS-1:0]    gain;
  logic [ZONE_BITS-1:0]    zone;
  logic [3:0]              manual_band;
  logic [4:0]              manual_code;
  logic [2:0]              hold_level;
  logic [CHANNEL_BITS-1:0] staged;
  logic                    mode_changed, channel_changed, commit_held, commit;
  logic                    staged_legal, commit_taken, mode_write, mode_legal, refused, accepted, held_refusal;
  logic [FRACTION_BITS-1:0] fraction_after;
  mode_t                   requested;
  logic [3:0]              holdoff;

  // sequence and calibration results
  state_t                  state, next;
  int                      timer;
  int                      lock_wait;
  logic                    start, stop, restart, to_close, recover, calibrating, closing, step_ends, level_ends;
  logic                    locked;
  int                      step_index, level_index;
  logic [3:0]              band;
  logic [4:0]              code;
  logic [3:0]              step_band [BANK_STEPS];
  logic [COUNT_BITS-1:0]   step_count [BANK_STEPS];
  logic [COUNT_BITS-1:0]   level_count [LEVELS];

  // calibration worked out from the tables
  logic [3:0]              plan_band [BANK_STEPS];
  logic [3:0]              plan_kept [BANK_STEPS];
  int                      plan_count [BANK_STEPS];
  int                      plan_levels [LEVELS];
  logic [4:0]              plan_code;
  logic                    plan_bank_error, plan_pump_error;

  // reference watch
  longint                  ref_edges;
  realtime                 ref_seen;
  logic                    loss_toggle, loss_seen, returned, reference_lost;
  logic [1:0]              loss_sync;

  real                     clock_hz;

  // calibration, as muntin.calibration does it
  task automatic plan_calibration();
    longint unit, whole, rest, twice_floor, zone_low, zone_high, own, following, last, slope, units;
    logic   twice_exact, has_next, closer;
    int     kept, probe;

    // target N*400/31 as its floor, twice its value and the zone
    unit        = longint'(CAL_MODULUS) << FRACTION_BITS;
    whole       = longint'(BANK_COUNT) * channel / unit;
    rest        = longint'(BANK_COUNT) * channel % unit;
    twice_floor = 2 * whole + (2 * rest >= unit);
    twice_exact = (2 * rest) % unit == 0;
    zone_low    = whole - zone + (rest != 0);
    zone_high   = whole + zone;

    // successive approximation, then the slower neighbour
    kept = 0;
    own  = 0;
    for (int step = 0; step < BANK_STEPS - 1; step++) begin
      probe            = kept | (8 >> step);
      last             = table_bank_count(CORNER_INDEX, probe);
      plan_band[step]  = 4'(probe);
      plan_count[step] = int'(last);
      if (last > whole) begin
        kept = probe;
        own  = last;
      end
      plan_kept[step] = 4'(kept);
    end
    probe = kept == 0 || kept == 15 ? kept : kept + 1;
    plan_band[BANK_STEPS-1]  = 4'(probe);
    plan_count[BANK_STEPS-1] = table_bank_count(CORNER_INDEX, probe);
    has_next  = kept != 15;
    following = kept == 0 ? last : plan_count[BANK_STEPS-1];
    if (kept == 0 || kept == 15)
      own = plan_count[BANK_STEPS-1];
    closer = following > own ? (twice_exact ? following + own < twice_floor : following + own <= twice_floor)
           : following < own ? following + own > twice_floor
           : 1'b0;
    if (has_next && closer) begin
      kept = kept + 1;
      own  = following;
    end
    plan_kept[BANK_STEPS-1] = 4'(kept);
    plan_bank_error = own < zone_low || own > zone_high;

    // five levels, slope sum and pump code
    for (int level = 0; level < LEVELS; level++)
      plan_levels[level] = table_level_count(CORNER_INDEX, kept, level);
    slope = -2 * plan_levels[0] - plan_levels[1] + plan_levels[3] + 2 * plan_levels[4];
    plan_pump_error = 1'b1;
    plan_code       = '0;
    if (slope > 0) begin
      units = (((5 * longint'(gain) * channel) >> 33) + slope) / 2 / slope;
      plan_pump_error = units < CODE_OFFSET || units > CODE_OFFSET + 31;
      plan_code       = 5'(units - CODE_OFFSET);
    end
  endtask

  // loop
  function automatic real channel_hz();
    if (mode == MODE_INTEGER)
      return REF_HZ * channel[CHANNEL_BITS-1:FRACTION_BITS];
    return REF_HZ * channel / real'(1 << FRACTION_BITS);
  endfunction

  function automatic real settle_ns();
    real position, share;
    int  below;
    position = (channel / real'(1 << FRACTION_BITS) - TABLE_FIRST_CHANNEL) / TABLE_CHANNEL_STEP;
    below    = $floor(position);
    below    = below < 0 ? 0 : below > TABLE_CHANNELS - 2 ? TABLE_CHANNELS - 2 : below;
    share    = position - below;
    share    = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    return (1.0 - share) * table_settle_ns(CORNER_INDEX, below)
           + share * table_settle_ns(CORNER_INDEX, below + 1);
  endfunction

  // the band's range over the five levels, where the closed loop stops
  function automatic real reached_hz(input logic [3:0] loop_band);
    real hz, low, high;
    for (int level = 0; level < LEVELS; level++) begin
      hz   = table_hz(CORNER_INDEX, loop_band, level);
      low  = level == 0 || hz < low ? hz : low;
      high = level == 0 || hz > high ? hz : high;
    end
    return channel_hz() < low ? low : channel_hz() > high ? high : channel_hz();
  endfunction

  function automatic logic [3:0] loop_band();
    return mode == MODE_MANUAL ? manual_band : band;
  endfunction

  // reset synchroniser, as in the logic
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset <= '0;
    else        ref_reset <= {ref_reset[0], 1'b1};

  assign ready = ref_reset[1];

  // register port
  // A held commit applied in the cycle of a mode write is judged against the
  // mode in force, and the mode write against the channel that the commit
  // leaves. A refusal wins over a clear of err_chan, also when a refusal made
  // while the commit was held is followed by the commit itself.
  assign commit         = (commit_held || (reg_write && reg_address == ADDRESS_COMMIT)) && holdoff == '0;
  assign staged         = {staged_integer, staged_fraction};
  assign staged_legal   = staged >= CHANNEL_MIN && staged <= CHANNEL_MAX
                          && !(mode == MODE_INTEGER && staged_fraction != '0);
  assign commit_taken   = commit && staged_legal;
  assign fraction_after = commit_taken ? staged_fraction : channel[FRACTION_BITS-1:0];
  assign requested      = mode_t'(reg_write_data[2:0]);
  assign mode_write     = reg_write && reg_address == ADDRESS_MODE && reg_write_data[2:0] <= 3'(MODE_SELF_TEST);
  assign mode_legal     = !(requested == MODE_INTEGER && fraction_after != '0);
  assign refused        = (commit && !staged_legal) || (mode_write && !mode_legal);
  assign accepted       = (commit_taken && !(commit_held && held_refusal)) || (mode_write && mode_legal);

  always_ff @(posedge ref_clk or negedge ready) begin
    if (!ready) begin
      mode            <= MODE_FRACTIONAL;
      mode_changed    <= 1'b0;
      channel_changed <= 1'b0;
      channel         <= CHANNEL_RESET;
      staged_integer  <= CHANNEL_RESET[CHANNEL_BITS-1:FRACTION_BITS];
      staged_fraction <= CHANNEL_RESET[FRACTION_BITS-1:0];
      gain            <= GAIN_RESET;
      zone            <= ZONE_RESET;
      manual_band     <= 4'd8;
      manual_code     <= 5'd11;
      hold_level      <= 3'(MID_LEVEL);
      err_chan        <= 1'b0;
      commit_held     <= 1'b0;
      held_refusal    <= 1'b0;
      holdoff         <= '0;
    end else begin
      mode_changed    <= 1'b0;
      channel_changed <= 1'b0;
      if (holdoff != '0)
        holdoff <= holdoff - 1'b1;

      if (commit_taken) begin
        channel         <= staged;
        channel_changed <= 1'b1;
        holdoff         <= 4'(HOLDOFF_CYCLES - 1);
      end
      if (commit)
        commit_held <= 1'b0;
      else if (reg_write && reg_address == ADDRESS_COMMIT)
        commit_held <= 1'b1;

      if (commit || !commit_held)
        held_refusal <= 1'b0;
      else if (refused)
        held_refusal <= 1'b1;

      if (mode_write && mode_legal) begin
        mode_changed <= requested != mode;
        mode         <= requested;
      end

      if (refused)
        err_chan <= 1'b1;
      else if (accepted)
        err_chan <= 1'b0;

      if (reg_write)
        case (reg_address)
          ADDRESS_INTEGER:    staged_integer  <= reg_write_data[4:0];
          ADDRESS_FRACTION:   staged_fraction <= reg_write_data[FRACTION_BITS-1:0];
          ADDRESS_MANUAL:     {manual_code, manual_band} <= {reg_write_data[12:8], reg_write_data[3:0]};
          ADDRESS_GAIN:       gain <= reg_write_data[GAIN_BITS-1:0];
          ADDRESS_ZONE:       zone <= reg_write_data[ZONE_BITS-1:0];
          ADDRESS_HOLD_LEVEL: if (reg_write_data[2:0] < 3'(LEVELS)) hold_level <= reg_write_data[2:0];
          default: ;
        endcase
    end
  end

  // read-back, a cycle after the address
  // The status bit is the sequence's own lock, as in the logic, which a lost
  // reference clears at the pin only.
  always_ff @(posedge ref_clk or negedge ready) begin
    if (!ready) begin
      reg_read_data <= '0;
    end else begin
      reg_read_data <= '0;
      case (reg_address)
        ADDRESS_MODE:       reg_read_data[2:0] <= mode;
        ADDRESS_INTEGER:    reg_read_data[4:0] <= staged_integer;
        ADDRESS_FRACTION:   reg_read_data[FRACTION_BITS-1:0] <= staged_fraction;
        ADDRESS_MANUAL:     reg_read_data[12:0] <= {manual_code, 4'd0, manual_band};
        ADDRESS_GAIN:       reg_read_data[GAIN_BITS-1:0] <= gain;
        ADDRESS_ZONE:       reg_read_data[ZONE_BITS-1:0] <= zone;
        ADDRESS_HOLD_LEVEL: reg_read_data[2:0] <= hold_level;
        ADDRESS_STATUS:     reg_read_data[11:0] <= {state, 4'd0, err_chan, err_pump, err_bank, locked};
        ADDRESS_CHANNEL:    reg_read_data[CHANNEL_BITS-1:0] <= channel;
        ADDRESS_RESULT:     reg_read_data[12:0] <= {code, 4'd0, band};
        default:
          if (reg_address >= ADDRESS_BANK_STEP && reg_address < ADDRESS_BANK_STEP + BANK_STEPS)
            reg_read_data[19:0] <= {step_band[reg_address - ADDRESS_BANK_STEP],
                                    step_count[reg_address - ADDRESS_BANK_STEP]};
          else if (reg_address >= ADDRESS_LEVEL_COUNT && reg_address < ADDRESS_LEVEL_COUNT + LEVELS)
            reg_read_data[COUNT_BITS-1:0] <= level_count[reg_address - ADDRESS_LEVEL_COUNT];
      endcase
    end
  end

  // sequence
  assign step_index  = (timer + 1) / BANK_STEP_CYCLES - 1;
  assign step_ends   = state == STATE_BANK && !restart && (timer + 1) % BANK_STEP_CYCLES == 0;
  assign level_index = (timer + 1) / LEVEL_STEP_CYCLES - 1;
  assign level_ends  = state == STATE_KVCO && !restart && (timer + 1) % LEVEL_STEP_CYCLES == 0;

  // A returning reference restarts a calibration at BANK and a closed loop at
  // CLOSE with the codes it held. BIAS and FORCE pause, and HOLD and ERROR stay.
  assign calibrating = state == STATE_BANK || state == STATE_KVCO;
  assign closing     = state == STATE_CLOSE || state == STATE_LOCK;
  assign recover     = returned && (calibrating || closing);
  assign restart     = (channel_changed && (calibrating || closing || state == STATE_HOLD || state == STATE_ERROR))
                       || recover;
  assign to_close    = mode == MODE_MANUAL || (recover && closing && !channel_changed);

  always_comb begin
    next = state;
    if (mode_changed && mode == MODE_OFF)
      next = STATE_OFF;
    else if (mode_changed)
      next = STATE_BIAS;
    else if (restart && to_close)
      next = STATE_CLOSE;
    else if (restart)
      next = STATE_BANK;
    else
      case (state)
        STATE_OFF:   if (mode != MODE_OFF) next = STATE_BIAS;
        STATE_BIAS:  if (timer == BIAS_CYCLES - 1) next = STATE_FORCE;
        STATE_FORCE: if (timer == FORCE_CYCLES - 1 && mode == MODE_MANUAL) next = STATE_CLOSE;
                     else if (timer == FORCE_CYCLES - 1) next = STATE_BANK;
        STATE_BANK:  if (timer == BANK_STEPS * BANK_STEP_CYCLES - 1 && plan_bank_error) next = STATE_ERROR;
                     else if (timer == BANK_STEPS * BANK_STEP_CYCLES - 1) next = STATE_KVCO;
        STATE_KVCO:  if (timer == LEVELS * LEVEL_STEP_CYCLES - 1 && plan_pump_error) next = STATE_ERROR;
                     else if (timer == LEVELS * LEVEL_STEP_CYCLES - 1 && mode == MODE_SELF_TEST) next = STATE_HOLD;
                     else if (timer == LEVELS * LEVEL_STEP_CYCLES - 1) next = STATE_CLOSE;
        STATE_CLOSE: if (timer == CLOSE_CYCLES - 1) next = STATE_LOCK;
        default: ;
      endcase
  end

  always_ff @(posedge ref_clk or negedge ready) begin
    if (!ready) begin
      state     <= STATE_OFF;
      timer     <= 0;
      lock_wait <= 0;
      start     <= 1'b0;
      stop      <= 1'b0;
      locked    <= 1'b0;
      err_bank  <= 1'b0;
      err_pump  <= 1'b0;
      band      <= '0;
      code      <= '0;
      for (int i = 0; i < BANK_STEPS; i++) begin
        step_band[i]  <= '0;
        step_count[i] <= '0;
        plan_band[i]  <= 4'd8;
      end
      for (int i = 0; i < LEVELS; i++)
        level_count[i] <= '0;
    end else begin
      state <= next;
      timer <= next != state || restart ? 0 : timer + 1;
      start <= next == STATE_BANK && (state != STATE_BANK || restart);
      stop  <= mode_changed || (restart && mode == MODE_MANUAL);

      // flags clear a cycle after the calibration is started or stopped, as in the logic
      if (start || stop) begin
        err_bank <= 1'b0;
        err_pump <= 1'b0;
      end
      if (start) begin
        band         <= '0;
        plan_band[0] <= 4'd8;
      end

      // results as each step of the calibration ends
      if (state == STATE_BANK && next == STATE_BANK && timer == PLAN_CYCLE)
        plan_calibration();
      if (step_ends) begin
        step_band[step_index]  <= plan_band[step_index];
        step_count[step_index] <= COUNT_BITS'(plan_count[step_index]);
        band                   <= plan_kept[step_index];
      end
      if (state == STATE_BANK && next == STATE_ERROR)
        err_bank <= 1'b1;
      if (level_ends)
        level_count[level_index] <= COUNT_BITS'(plan_levels[level_index]);
      if (state == STATE_KVCO && next == STATE_ERROR)
        err_pump <= 1'b1;
      if (state == STATE_KVCO && (next == STATE_CLOSE || next == STATE_HOLD))
        code <= plan_code;

      // A manual band that cannot reach the channel never locks.
      if (next == STATE_LOCK && state != STATE_LOCK)
        lock_wait <= reached_hz(loop_band()) != channel_hz() ? 0
                   : LOCK_CYCLES + $rtoi($ceil(settle_ns() * REF_HZ / 1e9));
      locked <= next == STATE_LOCK && state == STATE_LOCK && (locked || (lock_wait > 0 && timer + 1 >= lock_wait));
    end
  end

  assign lock = locked && !reference_lost;

  // reference watch
  // The logic's watchdog runs on fdiv, so its steps are timed here from the
  // last reference edge on the simulator's clock. In lock an fdiv edge falls
  // within a nanosecond either side of each reference edge, so the logic
  // samples either just after a period or a whole period later, and the model
  // takes the middle. A reference missing at 2.5 periods is a loss, marked at
  // 4.5, and one still missing at LOST_CYCLES + 0.5 raises the flag at
  // LOST_CYCLES + 2.5.
  always @(posedge ref_clk) begin
    ref_edges++;
    ref_seen = $realtime;
  end

  task automatic wait_until(input realtime moment);
    if (moment > $realtime)
      #(moment - $realtime);
  endtask

  initial begin : watch
    longint  edges;
    realtime since;
    ref_edges      = 0;
    ref_seen       = 0.0;
    loss_toggle    = 1'b0;
    reference_lost = 1'b0;
    forever begin
      edges = ref_edges;
      since = ref_seen;
      wait_until(since + 2.5 * REF_PERIOD_NS);
      if (ref_edges == edges && ready && state != STATE_OFF) begin
        // the loss is marked two edges later, even if the reference is back by then
        wait_until(since + 4.5 * REF_PERIOD_NS);
        loss_toggle = ~loss_toggle;
        wait_until(since + (LOST_CYCLES + 0.5) * REF_PERIOD_NS);
        if (ref_edges == edges) begin
          wait_until(since + (LOST_CYCLES + 2.5) * REF_PERIOD_NS);
          reference_lost = 1'b1;
          // held until the sequence has left LOCK, so that lock cannot rise again in between
          wait (ref_edges != edges && !locked);
          reference_lost = 1'b0;
        end
      end
      wait (ref_edges != edges);
    end
  end

  // loss hand-over to the sequence, as in the logic
  always_ff @(posedge ref_clk or negedge ready) begin
    if (!ready) begin
      loss_sync <= {2{loss_toggle}};
      loss_seen <= loss_toggle;
      returned  <= 1'b0;
    end else begin
      loss_sync <= {loss_sync[0], loss_toggle};
      loss_seen <= loss_sync[1];
      returned  <= loss_sync[1] != loss_seen;
    end
  end

  // output clock, stopped in the same step as lock falls
  always @(posedge ref_clk or negedge ready or lock) begin
    if (!ready)
      clock_hz <= 0.0;
    else if (lock)
      clock_hz <= channel_hz();
    else if (!CLOCK_IN_CALIBRATION)
      clock_hz <= 0.0;
    else
      case (state)
        STATE_BIAS, STATE_FORCE, STATE_ERROR: clock_hz <= table_hz(CORNER_INDEX, loop_band(), MID_LEVEL);
        STATE_BANK:  clock_hz <= table_hz(CORNER_INDEX, plan_band[timer / BANK_STEP_CYCLES], MID_LEVEL);
        STATE_KVCO:  clock_hz <= table_hz(CORNER_INDEX, band, timer / LEVEL_STEP_CYCLES);
        STATE_HOLD:  clock_hz <= table_hz(CORNER_INDEX, band, hold_level);
        STATE_CLOSE, STATE_LOCK: clock_hz <= reached_hz(loop_band());
        default:     clock_hz <= 0.0;
      endcase
  end

  // Each edge is placed at its own multiple of the half period from the
  // frequency's first edge, so that rounding to the femtosecond never adds up.
  initial begin
    real    hz, origin;
    longint edges;
    forever begin
      clk_out_p = 1'b0;
      wait (clock_hz > 0.0);
      hz     = clock_hz;
      origin = $realtime;
      edges  = 0;
      forever begin
        edges++;
        #(origin + edges * 0.5e9 / hz - $realtime);
        if (clock_hz != hz) break;
        clk_out_p = ~clk_out_p;
      end
    end
  end

  assign clk_out_n = ~clk_out_p;

endmodule
