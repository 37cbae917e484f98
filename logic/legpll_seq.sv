// Calibration and lock sequencer

module legpll_seq #(
    parameter int BAND_MARGIN_PERMILLE = 35
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,

    input  logic [1:0]  nsel,
    input  logic        band_override,
    input  logic [3:0]  band_forced,
    input  logic        trim_override,
    input  logic [3:0]  trim_forced,
    input  logic [7:0]  trim_target,
    input  logic        restart,
    input  logic        lol_clear,

    input  logic [10:0] calq,
    input  logic        early,
    input  logic        late,

    output logic        hold,
    output logic        pre,
    output logic [1:0]  psel,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic        calen,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [2:0]  state,
    output logic [10:0] last_count,
    output logic [10:0] diff
);

  localparam logic [2:0] BIAS     = 3'd0;
  localparam logic [2:0] PRESET   = 3'd1;
  localparam logic [2:0] BAND     = 3'd2;
  localparam logic [2:0] GAIN     = 3'd3;
  localparam logic [2:0] TRIM     = 3'd4;
  localparam logic [2:0] TRACK    = 3'd5;
  localparam logic [2:0] LOCKED   = 3'd6;
  localparam logic [2:0] CAL_FAIL = 3'd7;

  localparam logic [1:0] TAP_LOW  = 2'd0;
  localparam logic [1:0] TAP_MID  = 2'd1;
  localparam logic [1:0] TAP_HIGH = 2'd2;

  // Window lengths in reference cycles
  // BIAS is 250 ns, because the oscillator's bypassed gate filters take up to 217 ns (ss_cold) to come
  // within 0.1 % of their current after power-up.
  localparam logic [10:0] BIAS_CYCLES   = 11'd100;
  localparam logic [10:0] PRESET_CYCLES = 11'd80;
  localparam logic [10:0] BAND_SETTLE   = 11'd8;
  localparam logic [10:0] BAND_COUNT    = 11'd32;
  localparam logic [10:0] GAIN_SETTLE   = 11'd64;
  localparam logic [10:0] GAIN_COUNT    = 11'd160;
  localparam logic [10:0] READ_DELAY    = 11'd2;
  localparam logic [10:0] TRACK_PRESET  = 11'd40;
  localparam logic [10:0] TRACK_TIMEOUT = 11'd2000;
  localparam logic [5:0]  LOCK_QUIET    = 6'd32;
  localparam logic [2:0]  LOCK_MISSES   = 3'd4;

  localparam logic [10:0] BAND_STEP_END = BAND_SETTLE + BAND_COUNT + READ_DELAY - 11'd1;
  localparam logic [10:0] GAIN_STEP_END = GAIN_SETTLE + GAIN_COUNT + READ_DELAY - 11'd1;

  // Divide ratio and count targets
  logic [3:0]  n;
  logic [10:0] band_limit;
  logic [10:0] gain_goal;

  assign n = 4'd8 + {2'd0, nsel};
  assign gain_goal = GAIN_COUNT * {7'd0, n};

  // Band limit: 32 N less the margin, rounded to whole counts
  localparam logic [10:0] LIMIT_N8  = 11'(256 - (256 * BAND_MARGIN_PERMILLE + 500) / 1000);
  localparam logic [10:0] LIMIT_N9  = 11'(288 - (288 * BAND_MARGIN_PERMILLE + 500) / 1000);
  localparam logic [10:0] LIMIT_N10 = 11'(320 - (320 * BAND_MARGIN_PERMILLE + 500) / 1000);

  always_comb begin
    case (nsel)
      2'd0:    band_limit = LIMIT_N8;
      2'd1:    band_limit = LIMIT_N9;
      default: band_limit = LIMIT_N10;
    endcase
  end

  // Trim by binary search over the code, one midpoint a cycle
  logic [3:0] trim_trial;
  logic       trim_below;
  logic [7:0] target_q, target_d;

  legpll_trim trim_boundary (
      .diff  (diff),
      .n     (n),
      .target(target_q),
      .code  (trim_trial),
      .below (trim_below)
  );

  // Sequencer registers
  logic [2:0]  state_q, state_d;
  logic [10:0] timer_q, timer_d;
  logic [1:0]  step_q, step_d;
  logic [3:0]  code_q, code_d;
  logic        second_q, second_d;
  logic        upper_q, upper_d;
  logic [10:0] mid_count_q, mid_count_d;
  logic [10:0] last_count_q, last_count_d;
  logic [10:0] diff_q, diff_d;
  logic [3:0]  trim_q, trim_d;
  logic [3:0]  search_q, search_d;
  logic [5:0]  quiet_q, quiet_d;
  logic [2:0]  miss_q, miss_d;
  logic        lol_q, lol_d;
  logic        early_q, late_q;

  logic        flagged;
  logic        lol_set;
  logic [3:0]  trial;

  assign flagged = early_q || late_q;
  assign trial = code_q | (4'd1 << step_q);
  assign trim_trial = search_q | (4'd1 << step_q);

  // Next state
  always_comb begin
    state_d      = state_q;
    timer_d      = (timer_q == 11'h7FF) ? timer_q : timer_q + 11'd1;
    step_d       = step_q;
    code_d       = code_q;
    second_d     = second_q;
    upper_d      = upper_q;
    mid_count_d  = mid_count_q;
    last_count_d = last_count_q;
    diff_d       = diff_q;
    trim_d       = trim_q;
    search_d     = search_q;
    target_d     = target_q;
    quiet_d      = quiet_q;
    miss_d       = miss_q;
    lol_set      = 1'b0;

    case (state_q)
      BIAS: begin
        if (timer_q == BIAS_CYCLES - 11'd1) begin
          state_d = PRESET;
          timer_d = '0;
        end
      end

      PRESET: begin
        if (timer_q == PRESET_CYCLES - 11'd1) begin
          timer_d  = '0;
          second_d = 1'b0;
          if (band_override) begin
            code_d  = band_forced;
            state_d = GAIN;
          end else begin
            code_d  = 4'd0;
            step_d  = 2'd3;
            state_d = BAND;
          end
        end
      end

      // Keep the trial bit when the band counts at or below the limit
      BAND: begin
        if (timer_q == BAND_STEP_END) begin
          last_count_d = calq;
          if (calq <= band_limit)
            code_d = trial;
          timer_d = '0;
          if (step_q == 2'd0) begin
            second_d = 1'b0;
            state_d  = GAIN;
          end else begin
            step_d = step_q - 2'd1;
          end
        end
      end

      // Count at the middle tap, then at the tap on the side where lock lies
      GAIN: begin
        if (timer_q == GAIN_STEP_END) begin
          last_count_d = calq;
          timer_d = '0;
          if (!second_q) begin
            mid_count_d = calq;
            upper_d     = calq < gain_goal;
            second_d    = 1'b1;
          end else begin
            if (upper_q)
              diff_d = (calq > mid_count_q) ? calq - mid_count_q : '0;
            else
              diff_d = (mid_count_q > calq) ? mid_count_q - calq : '0;
            if ((code_q == 4'd0 && !upper_q && calq > gain_goal) ||
                (code_q == 4'd15 && upper_q && calq < gain_goal))
              state_d = CAL_FAIL;
            else begin
              state_d  = TRIM;
              step_d   = 2'd3;
              search_d = 4'd0;
              target_d = trim_target;
            end
          end
        end
      end

      // Keep the trial bit while the count difference lies below the trial code's lower midpoint.
      // The search runs on its own register and the trim changes on the last cycle alone, so a
      // restart or power-down inside TRIM leaves the previous trim in place.
      TRIM: begin
        if (trim_below)
          search_d = trim_trial;
        if (step_q == 2'd0) begin
          trim_d  = trim_override ? trim_forced : search_d;
          timer_d = '0;
          quiet_d = '0;
          state_d = TRACK;
        end else begin
          step_d = step_q - 2'd1;
        end
      end

      TRACK: begin
        if (timer_q >= TRACK_PRESET) begin
          quiet_d = flagged ? 6'd0 : quiet_q + 6'd1;
          if (quiet_d == LOCK_QUIET) begin
            state_d = LOCKED;
            miss_d  = '0;
          end
        end
        if (state_d != LOCKED && timer_q == TRACK_TIMEOUT - 11'd1)
          state_d = CAL_FAIL;
      end

      // Drop lock after a run of flagged cycles and go on tracking without a preset
      LOCKED: begin
        miss_d = flagged ? miss_q + 3'd1 : 3'd0;
        if (miss_d == LOCK_MISSES) begin
          lol_set = 1'b1;
          state_d = TRACK;
          timer_d = TRACK_PRESET;
          quiet_d = '0;
        end
      end

      default: ;
    endcase

    // Restart from PRESET on an N write or a recalibration
    if (restart && state_q != BIAS) begin
      state_d  = PRESET;
      timer_d  = '0;
      second_d = 1'b0;
      quiet_d  = '0;
      miss_d   = '0;
    end

    // Stop everything while powered down
    if (pd) begin
      state_d  = BIAS;
      timer_d  = '0;
      second_d = 1'b0;
      quiet_d  = '0;
      miss_d   = '0;
    end

    lol_d = (lol_q && !lol_clear) || lol_set;
  end

  // Registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= BIAS;
      timer_q      <= '0;
      step_q       <= 2'd3;
      code_q       <= 4'd8;
      second_q     <= 1'b0;
      upper_q      <= 1'b0;
      mid_count_q  <= '0;
      last_count_q <= '0;
      diff_q       <= '0;
      trim_q       <= 4'd8;
      search_q     <= '0;
      target_q     <= '0;
      quiet_q      <= '0;
      miss_q       <= '0;
      lol_q        <= 1'b0;
      early_q      <= 1'b0;
      late_q       <= 1'b0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      step_q       <= step_d;
      code_q       <= code_d;
      second_q     <= second_d;
      upper_q      <= upper_d;
      mid_count_q  <= mid_count_d;
      last_count_q <= last_count_d;
      diff_q       <= diff_d;
      trim_q       <= trim_d;
      search_q     <= search_d;
      target_q     <= target_d;
      quiet_q      <= quiet_d;
      miss_q       <= miss_d;
      lol_q        <= lol_d;
      early_q      <= early;
      late_q       <= late;
    end
  end

  // Analog controls, registered from the next state so that each pin is a flop output
  logic       hold_d, pre_d, calen_d;
  logic [1:0] psel_d;
  logic [3:0] band_d;

  always_comb begin
    hold_d  = 1'b1;
    pre_d   = 1'b0;
    psel_d  = TAP_LOW;
    calen_d = 1'b0;
    band_d  = band;

    case (state_d)
      PRESET: begin
        pre_d  = 1'b1;
        band_d = band_override ? band_forced : 4'd8;
      end

      BAND: begin
        pre_d   = 1'b1;
        band_d  = code_d | (4'd1 << step_d);
        calen_d = timer_d >= BAND_SETTLE && timer_d < BAND_SETTLE + BAND_COUNT;
      end

      GAIN: begin
        pre_d   = 1'b1;
        band_d  = code_d;
        psel_d  = !second_d ? TAP_MID : (upper_d ? TAP_HIGH : TAP_LOW);
        calen_d = timer_d >= GAIN_SETTLE && timer_d < GAIN_SETTLE + GAIN_COUNT;
      end

      TRIM, CAL_FAIL: begin
        pre_d  = 1'b1;
        psel_d = TAP_MID;
      end

      TRACK: begin
        psel_d = TAP_MID;
        if (timer_d < TRACK_PRESET)
          pre_d = 1'b1;
        else
          hold_d = 1'b0;
      end

      LOCKED: begin
        psel_d = TAP_MID;
        hold_d = 1'b0;
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold  <= 1'b1;
      pre   <= 1'b0;
      psel  <= TAP_LOW;
      calen <= 1'b0;
      band  <= 4'd8;
    end else begin
      hold  <= hold_d;
      pre   <= pre_d;
      psel  <= psel_d;
      calen <= calen_d;
      band  <= band_d;
    end
  end

  // Status
  assign trim       = trim_q;
  assign lock       = state_q == LOCKED;
  assign cal_fail   = state_q == CAL_FAIL;
  assign lol        = lol_q;
  assign state      = state_q;
  assign last_count = last_count_q;
  assign diff       = diff_q;

endmodule
