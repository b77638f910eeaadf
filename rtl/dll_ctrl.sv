// DLL calibration control

module dll_ctrl #(parameter int TrialCycles = 8, LockReads = 16, LossReads = 64,
                  SettleReads = 700, MaxSearches = 3,
                  CalWaitReads = 16, CodeSettleReads = 10, CodeReads = 5,
                  TrackReads = 32, TrackMoveReads = 24, NeighbourRounds = 8)
  (input  logic clk, rst_n,
   input  logic enable, restart, band_override,
   input  logic [3:0] band_forced,
   input  logic offset_override,
   input  logic [8:0] offset_forced,
   input  logic [8:0] sample,
   input  logic early_late, win_lo, win_hi,
   input  logic early,
   input  logic rail_lo, rail_hi, near_lo, near_hi,
   output logic hold, en,
   output logic [3:0] band,
   output logic [7:0] trim_ref, trim_fb,
   output logic [8:0] offset_code,
   output logic lock, lol, cal_fail,
   output logic [1:0] searches,
   output logic status_near_lo, status_near_hi);

  localparam int TrialWidth = $clog2(TrialCycles + 1);
  localparam int LockWidth = $clog2(LockReads + 1);
  localparam int LossWidth = $clog2(LossReads + 1);
  localparam int SettleWidth = $clog2(SettleReads + 1);
  localparam int SearchWidth = $clog2(MaxSearches + 1);
  localparam int PhaseWidth = 8;
  localparam int CountWidth = $clog2(TrackReads + 1);
  localparam int RoundWidth = $clog2(NeighbourRounds + 1);

  localparam logic [TrialWidth-1:0] TrialLast = TrialWidth'(TrialCycles - 1);
  localparam logic [LockWidth-1:0] LockLast = LockWidth'(LockReads - 1);
  localparam logic [LossWidth-1:0] LossLast = LossWidth'(LossReads - 1);
  localparam logic [SettleWidth-1:0] SettleLast = SettleWidth'(SettleReads - 1);
  localparam logic [SearchWidth-1:0] SearchLast = SearchWidth'(MaxSearches - 1);
  localparam logic [PhaseWidth-1:0] WaitLast = PhaseWidth'(CalWaitReads - 1);
  localparam logic [PhaseWidth-1:0] SettleEnd = PhaseWidth'(CodeSettleReads);
  localparam logic [PhaseWidth-1:0] TrialEnd = PhaseWidth'(CodeSettleReads + CodeReads - 1);
  localparam logic [PhaseWidth-1:0] TrackEnd = PhaseWidth'(CodeSettleReads + TrackReads - 1);
  localparam logic [CountWidth-1:0] TrialMajority = CountWidth'(CodeReads / 2 + 1);
  localparam logic [CountWidth-1:0] TrackMoveDown = CountWidth'(TrackMoveReads);
  localparam logic [CountWidth-1:0] TrackMoveUp = CountWidth'(TrackReads - TrackMoveReads);
  localparam logic [RoundWidth-1:0] RoundLast = RoundWidth'(NeighbourRounds - 1);

  localparam logic signed [9:0] CodeMax = 10'sd255;
  localparam logic signed [9:0] CodeMin = -10'sd255;
  localparam logic signed [9:0] BelowRange = -10'sd256;
  localparam logic signed [9:0] AboveRange = 10'sd256;

  typedef enum logic [2:0] {Idle, Search, Run, Relock, Failed} state_t;
  typedef enum logic [1:0] {CalWait, CalSearch, Track} cal_t;

  state_t state_q, state_d;
  cal_t cal_q, cal_d;
  logic [3:0] band_q, band_d, low_q, low_d, high_q, high_d;
  logic [TrialWidth-1:0] trial_q, trial_d;
  logic [LockWidth-1:0] lock_count_q, lock_count_d;
  logic [LossWidth-1:0] loss_count_q, loss_count_d;
  logic [SettleWidth-1:0] settle_count_q, settle_count_d;
  logic [SearchWidth-1:0] failures_q, failures_d;
  logic hold_q, hold_d, en_q, en_d;
  logic lock_q, lock_d, lol_q, lol_d, cal_fail_q, cal_fail_d;

  // Offset calibration state
  logic signed [9:0] code_q, code_d, code_low_q, code_low_d, code_high_q, code_high_d;
  logic signed [9:0] origin_q, origin_d;
  logic [PhaseWidth-1:0] phase_q, phase_d;
  logic [CountWidth-1:0] early_count_q, early_count_d;
  logic [RoundWidth-1:0] round_q, round_d;
  logic neighbour_q, neighbour_d;

  // Synchronise the rail comparators
  // The comparators are continuous and switch at any time, unlike the sampler and the arbiter,
  // whose outputs are already registered on clk_lg.
  logic [3:0] rail_meta, rail_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rail_meta <= '0;
      rail_sync <= '0;
    end else begin
      rail_meta <= {rail_lo, rail_hi, near_lo, near_hi};
      rail_sync <= rail_meta;
    end
  end

  logic railed_lo, railed_hi;
  assign {railed_lo, railed_hi, status_near_lo, status_near_hi} = rail_sync;

  // Count the edges of the word
  logic [3:0] edges_line, edges_period;
  always_comb begin
    edges_line = '0;
    edges_period = '0;
    for (int k = 0; k < 8; k++)
      edges_line = edges_line + {3'b000, sample[k] ^ sample[k+1]};
    for (int k = 0; k < 7; k++)
      edges_period = edges_period + {3'b000, sample[k] ^ sample[k+1]};
  end

  // Classify the read
  logic long_line, too_slow, one_period, harmonic, in_window;
  assign long_line = edges_line >= 4'd3;
  assign too_slow = long_line || (edges_line == 4'd2 && !early_late) || (edges_line == 4'd0);
  assign one_period = (edges_period == 4'd1) || (edges_period == 4'd2);
  assign harmonic = edges_period >= 4'd3;
  assign in_window = !win_lo && win_hi;

  // Round up, (low + high + 1) / 2, in four bits
  function automatic logic [3:0] midpoint(input logic [3:0] low, input logic [3:0] high);
    midpoint = (low >> 1) + (high >> 1) + ((low | high) & 4'd1);
  endfunction

  // Convert between sign-magnitude and two's complement
  function automatic logic signed [9:0] from_sign_magnitude(input logic [8:0] word);
    logic signed [9:0] magnitude;
    magnitude = $signed({2'b00, word[7:0]});
    from_sign_magnitude = word[8] ? -magnitude : magnitude;
  endfunction

  function automatic logic [8:0] to_sign_magnitude(input logic signed [9:0] value);
    to_sign_magnitude = {value < 0, 8'(value < 0 ? -value : value)};
  endfunction

  // Next code of the search: double the step away from the origin until the sign changes,
  // then halve the bracket
  function automatic logic signed [9:0] next_trial(input logic signed [9:0] low, input logic signed [9:0] high,
                                                   input logic signed [9:0] origin);
    logic signed [10:0] stride, target;
    if (high == AboveRange) begin
      stride = (low - origin > 0) ? 11'(low - origin) : 11'sd1;
      target = 11'(low) + stride;
      next_trial = (target > 11'(CodeMax)) ? CodeMax : 10'(target);
    end else if (low == BelowRange) begin
      stride = (origin - high > 0) ? 11'(origin - high) : 11'sd1;
      target = 11'(high) - stride;
      next_trial = (target < 11'(CodeMin)) ? CodeMin : 10'(target);
    end else begin
      target = (11'(low) + 11'(high)) >>> 1;
      next_trial = 10'(target);
    end
  endfunction

  logic signed [9:0] forced_code;
  assign forced_code = from_sign_magnitude(offset_forced);

  // Compute the next state
  logic loss, early_loss, settle_loss, gave_up, start, rail_step, step_slower, step_faster, cal_failed;
  logic [CountWidth-1:0] early_total;
  logic [3:0] lower, upper;

  always_comb begin
    state_d = state_q;
    cal_d = cal_q;
    band_d = band_q;
    low_d = low_q;
    high_d = high_q;
    trial_d = trial_q;
    lock_count_d = lock_count_q;
    loss_count_d = loss_count_q;
    settle_count_d = settle_count_q;
    failures_d = failures_q;
    hold_d = hold_q;
    en_d = en_q;
    lock_d = lock_q;
    lol_d = lol_q;
    cal_fail_d = cal_fail_q;
    code_d = code_q;
    code_low_d = code_low_q;
    code_high_d = code_high_q;
    origin_d = origin_q;
    phase_d = phase_q;
    early_count_d = early_count_q;
    round_d = round_q;
    neighbour_d = neighbour_q;
    loss = 1'b0;
    early_loss = 1'b0;
    settle_loss = 1'b0;
    gave_up = 1'b0;
    rail_step = 1'b0;
    step_slower = 1'b0;
    step_faster = 1'b0;
    cal_failed = 1'b0;
    early_total = early_count_q + {{(CountWidth-1){1'b0}}, early};
    lower = 4'd0;
    upper = 4'd15;

    start = enable && (restart || state_q == Idle || (band_override && state_q != Run));

    if (!enable) begin
      state_d = Idle;
      band_d = '0;
      hold_d = 1'b1;
      en_d = 1'b0;
      lock_d = 1'b0;

    end else if (start) begin
      failures_d = '0;
      cal_fail_d = 1'b0;
      lol_d = 1'b0;
      lock_d = 1'b0;
      lock_count_d = '0;
      loss_count_d = '0;
      settle_count_d = '0;
      phase_d = '0;
      early_count_d = '0;
      round_d = '0;
      neighbour_d = 1'b0;
      if (band_override) begin
        state_d = Run;
        trial_d = TrialLast;
        band_d = band_forced;
        hold_d = 1'b0;
        en_d = 1'b1;
        // A forced code at this start skips the search, and tracking starts from it
        if (offset_override) begin
          cal_d = Track;
          code_d = forced_code;
        end else begin
          cal_d = CalWait;
        end
      end else begin
        state_d = Search;
        low_d = '0;
        high_d = 4'd15;
        band_d = midpoint(4'd0, 4'd15);
        trial_d = TrialLast;
        hold_d = 1'b1;
        en_d = 1'b0;
      end

    end else begin
      case (state_q)
        Search: begin
          if (trial_q != '0) begin
            trial_d = trial_q - 1'b1;
          end else begin
            // Step the binary search
            if (too_slow) high_d = band_q - 4'd1;
            else low_d = band_q;
            if (low_d < high_d) begin
              band_d = midpoint(low_d, high_d);
              trial_d = TrialLast;
            end else begin
              band_d = low_d;
              state_d = Run;
              cal_d = CalWait;
              phase_d = '0;
              trial_d = TrialLast;
              hold_d = 1'b0;
              en_d = 1'b1;
            end
          end
        end

        Relock: begin
          if (trial_q != '0) begin
            trial_d = trial_q - 1'b1;
          end else begin
            state_d = Run;
            cal_d = CalWait;
            phase_d = '0;
            trial_d = TrialLast;
            hold_d = 1'b0;
            en_d = 1'b1;
          end
        end

        Run: begin
          if (band_override) band_d = band_forced;

          // Skip the reads of the old band
          if (trial_q != '0) begin
            trial_d = trial_q - 1'b1;
          end else begin
            // Calibrate the detector offset
            if (offset_override) begin
              code_d = forced_code;
              cal_d = Track;
              phase_d = '0;
              early_count_d = '0;
              round_d = '0;
              neighbour_d = 1'b0;
            end else begin
              case (cal_q)
                CalWait: begin
                  if (phase_q == WaitLast) begin
                    cal_d = CalSearch;
                    phase_d = '0;
                    early_count_d = '0;
                    origin_d = code_q;
                    code_low_d = BelowRange;
                    code_high_d = AboveRange;
                  end else begin
                    phase_d = phase_q + 1'b1;
                  end
                end

                CalSearch: begin
                  if (phase_q >= SettleEnd) early_count_d = early_total;
                  if (phase_q == TrialEnd) begin
                    if (early_total >= TrialMajority) code_high_d = code_q;
                    else code_low_d = code_q;
                    phase_d = '0;
                    early_count_d = '0;
                    if (code_high_d - code_low_d == 10'sd1) begin
                      // A sign change between adjacent codes ends the search, unless the range
                      // ran out first
                      // A search that ran out learnt nothing of the offset (a railed loop reads
                      // one way at every code), so the next one starts from code 0.
                      if (code_low_d == BelowRange || code_high_d == AboveRange) begin
                        cal_failed = 1'b1;
                        code_d = '0;
                      end else begin
                        code_d = code_low_d;
                        cal_d = Track;
                        round_d = '0;
                        neighbour_d = 1'b0;
                      end
                    end else begin
                      code_d = next_trial(code_low_d, code_high_d, origin_q);
                    end
                  end else begin
                    phase_d = phase_q + 1'b1;
                  end
                end

                Track: begin
                  // Keep the code whose reads are late while its neighbour one step up reads early
                  // Test the neighbour only after a window in which the kept code read no early
                  // decision, because every test moves the lock point by a step for a window. Some
                  // early reads at the kept code put the balance within the arbiter's noise of it,
                  // where the neighbour would only return.
                  if (phase_q >= SettleEnd) early_count_d = early_total;
                  if (phase_q == TrackEnd) begin
                    phase_d = '0;
                    early_count_d = '0;
                    if (neighbour_q) begin
                      neighbour_d = 1'b0;
                      if (early_total > TrackMoveUp) code_d = code_q - 9'sd1;
                    end else if (early_total >= TrackMoveDown && code_q != CodeMin) begin
                      code_d = code_q - 9'sd1;
                      round_d = '0;
                    end else if (round_q == RoundLast && early_total == '0 && code_q != CodeMax) begin
                      code_d = code_q + 9'sd1;
                      neighbour_d = 1'b1;
                      round_d = '0;
                    end else if (round_q != RoundLast) begin
                      round_d = round_q + 1'b1;
                    end
                  end else begin
                    phase_d = phase_q + 1'b1;
                  end
                end

                default: ;
              endcase
            end

            // Judge lock only once the search has ended
            if (cal_q == Track && in_window && one_period && !railed_lo && !railed_hi) begin
              if (lock_count_q == LockLast) lock_d = 1'b1;
              else lock_count_d = lock_count_q + 1'b1;
            end else begin
              lock_count_d = '0;
            end
            if (lock_q && !in_window) loss_count_d = loss_count_q + 1'b1;
            else loss_count_d = '0;
            if (!lock_q) settle_count_d = settle_count_q + 1'b1;

            // Step the band away from a rail
            if (cal_q == Track && !band_override && (railed_lo || railed_hi)) begin
              rail_step = 1'b1;
              step_slower = railed_lo;
              step_faster = !railed_lo;
            end
            if (cal_q == Track && band_override && lock_q && (railed_lo || railed_hi)) loss = 1'b1;

            // Detect loss of lock
            if (!one_period) loss = 1'b1;
            if (lock_q && !in_window && loss_count_q == LossLast) loss = 1'b1;
            settle_loss = !lock_q && !lock_d && settle_count_q == SettleLast;
            gave_up = settle_loss || cal_failed;
            if (gave_up) loss = 1'b1;
            if ((step_slower && band_q == 4'd15) || (step_faster && band_q == 4'd0)) loss = 1'b1;
            early_loss = loss && !lock_q;
            if (lock_d && !lock_q) lol_d = 1'b0;

            if (loss) begin
              lock_d = 1'b0;
              lol_d = 1'b1;
              lock_count_d = '0;
              loss_count_d = '0;
              settle_count_d = '0;
              if (!band_override) begin
                // A line longer than one period when the settle limit or the offset search runs
                // out is a harmonic that the eight period samples can miss (up to 1.7 periods),
                // so the search goes faster as for a harmonic
                if ((harmonic || (gave_up && long_line)) && band_q != 4'd0) upper = band_q - 4'd1;
                else if (harmonic || (gave_up && long_line)) upper = 4'd0;

                // A band still too fast when the settle limit or the offset search runs out has
                // its period beyond its slow end, so the search starts one band slower
                if (gave_up && one_period && win_lo && win_hi && !long_line)
                  lower = (band_q == 4'd15) ? 4'd15 : band_q + 4'd1;

                if (early_loss && failures_q == SearchLast) begin
                  failures_d = failures_q + 1'b1;
                  cal_fail_d = 1'b1;
                  state_d = Failed;
                  hold_d = 1'b1;
                  en_d = 1'b0;
                end else begin
                  if (early_loss) failures_d = failures_q + 1'b1;
                  state_d = Search;
                  low_d = lower;
                  high_d = upper;
                  hold_d = 1'b1;
                  en_d = 1'b0;
                  if (upper != lower) begin
                    band_d = midpoint(lower, upper);
                    trial_d = TrialLast;
                  end else begin
                    band_d = lower;
                    state_d = Run;
                    cal_d = CalWait;
                    phase_d = '0;
                    trial_d = TrialLast;
                    hold_d = 1'b0;
                    en_d = 1'b1;
                  end
                end
              end

            end else if (rail_step) begin
              // Hold the line in the next band and calibrate again from the code in use
              if (lock_q) begin
                lol_d = 1'b1;
                settle_count_d = '0;
              end
              lock_d = 1'b0;
              lock_count_d = '0;
              loss_count_d = '0;
              band_d = step_slower ? band_q + 4'd1 : band_q - 4'd1;
              state_d = Relock;
              trial_d = TrialLast;
              hold_d = 1'b1;
              en_d = 1'b0;
              if (neighbour_q) code_d = code_q - 9'sd1;
              neighbour_d = 1'b0;
              round_d = '0;
            end
          end
        end

        Failed: begin
          hold_d = 1'b1;
          en_d = 1'b0;
        end

        default: ;
      endcase
    end
  end

  // Register the state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= Idle;
      cal_q <= CalWait;
      band_q <= '0;
      low_q <= '0;
      high_q <= '0;
      trial_q <= '0;
      lock_count_q <= '0;
      loss_count_q <= '0;
      settle_count_q <= '0;
      failures_q <= '0;
      hold_q <= 1'b1;
      en_q <= 1'b0;
      lock_q <= 1'b0;
      lol_q <= 1'b0;
      cal_fail_q <= 1'b0;
      code_q <= '0;
      code_low_q <= '0;
      code_high_q <= '0;
      origin_q <= '0;
      phase_q <= '0;
      early_count_q <= '0;
      round_q <= '0;
      neighbour_q <= 1'b0;
    end else begin
      state_q <= state_d;
      cal_q <= cal_d;
      band_q <= band_d;
      low_q <= low_d;
      high_q <= high_d;
      trial_q <= trial_d;
      lock_count_q <= lock_count_d;
      loss_count_q <= loss_count_d;
      settle_count_q <= settle_count_d;
      failures_q <= failures_d;
      hold_q <= hold_d;
      en_q <= en_d;
      lock_q <= lock_d;
      lol_q <= lol_d;
      cal_fail_q <= cal_fail_d;
      code_q <= code_d;
      code_low_q <= code_low_d;
      code_high_q <= code_high_d;
      origin_q <= origin_d;
      phase_q <= phase_d;
      early_count_q <= early_count_d;
      round_q <= round_d;
      neighbour_q <= neighbour_d;
    end
  end

  // Drive the outputs
  // band_override drives hold and band straight from the inputs, because the first clk_lg
  // edge comes only after eight input cycles and a registered hold would pull vctrl meanwhile.
  // en still waits for that edge, so that the detector never sees the pulses that the line
  // loses while it starts. offset_override drives the trims in the same way.
  logic [8:0] code_word;
  assign code_word = offset_override ? offset_forced : to_sign_magnitude(code_q);
  assign hold = band_override ? !enable : hold_q;
  assign en = band_override ? enable && en_q : en_q;
  assign band = band_override ? band_forced : band_q;
  assign trim_fb = code_word[8] ? 8'd0 : code_word[7:0];
  assign trim_ref = code_word[8] ? code_word[7:0] : 8'd0;
  assign offset_code = code_word;
  assign lock = lock_q;
  assign lol = lol_q;
  assign cal_fail = cal_fail_q;
  assign searches = (int'(failures_q) >= 3) ? 2'd3 : 2'(failures_q);

endmodule
