// DLL calibration control

module dll_ctrl #(parameter int TrialCycles = 8, LockReads = 16, LossReads = 64,
                  SettleReads = 256, MaxSearches = 3)
  (input  logic clk, rst_n,
   input  logic enable, restart, band_override,
   input  logic [3:0] band_forced,
   input  logic [8:0] sample,
   input  logic early_late, win_lo, win_hi,
   output logic hold, en,
   output logic [3:0] band,
   output logic lock, lol, cal_fail,
   output logic [1:0] searches);

  localparam int TrialWidth = $clog2(TrialCycles + 1);
  localparam int LockWidth = $clog2(LockReads + 1);
  localparam int LossWidth = $clog2(LossReads + 1);
  localparam int SettleWidth = $clog2(SettleReads + 1);
  localparam int SearchWidth = $clog2(MaxSearches + 1);

  localparam logic [TrialWidth-1:0] TrialLast = TrialWidth'(TrialCycles - 1);
  localparam logic [LockWidth-1:0] LockLast = LockWidth'(LockReads - 1);
  localparam logic [LossWidth-1:0] LossLast = LossWidth'(LossReads - 1);
  localparam logic [SettleWidth-1:0] SettleLast = SettleWidth'(SettleReads - 1);
  localparam logic [SearchWidth-1:0] SearchLast = SearchWidth'(MaxSearches - 1);

  typedef enum logic [1:0] {Idle, Search, Run, Failed} state_t;

  state_t state_q, state_d;
  logic [3:0] band_q, band_d, low_q, low_d, high_q, high_d;
  logic [TrialWidth-1:0] trial_q, trial_d;
  logic [LockWidth-1:0] lock_count_q, lock_count_d;
  logic [LossWidth-1:0] loss_count_q, loss_count_d;
  logic [SettleWidth-1:0] settle_count_q, settle_count_d;
  logic [SearchWidth-1:0] failures_q, failures_d;
  logic hold_q, hold_d, en_q, en_d;
  logic lock_q, lock_d, lol_q, lol_d, cal_fail_q, cal_fail_d;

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

  // Compute the next state
  logic loss, early_loss, settle_loss, start;
  logic [3:0] lower, upper;

  always_comb begin
    state_d = state_q;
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
    loss = 1'b0;
    early_loss = 1'b0;
    settle_loss = 1'b0;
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
      if (band_override) begin
        state_d = Run;
        trial_d = TrialLast;
        band_d = band_forced;
        hold_d = 1'b0;
        en_d = 1'b1;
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
              trial_d = TrialLast;
              hold_d = 1'b0;
              en_d = 1'b1;
            end
          end
        end

        Run: begin
          if (band_override) band_d = band_forced;

          // Skip the reads of the old band
          if (trial_q != '0) begin
            trial_d = trial_q - 1'b1;
          end else begin
            // Track lock
            if (in_window && one_period) begin
              if (lock_count_q == LockLast) lock_d = 1'b1;
              else lock_count_d = lock_count_q + 1'b1;
            end else begin
              lock_count_d = '0;
            end
            if (lock_q && !in_window) loss_count_d = loss_count_q + 1'b1;
            else loss_count_d = '0;
            if (!lock_q) settle_count_d = settle_count_q + 1'b1;

            // Detect loss of lock
            if (!one_period) loss = 1'b1;
            if (lock_q && !in_window && loss_count_q == LossLast) loss = 1'b1;
            settle_loss = !lock_q && !lock_d && settle_count_q == SettleLast;
            if (settle_loss) loss = 1'b1;
            early_loss = loss && !lock_q;
            if (lock_d && !lock_q) lol_d = 1'b0;

            if (loss) begin
              lock_d = 1'b0;
              lol_d = 1'b1;
              lock_count_d = '0;
              loss_count_d = '0;
              settle_count_d = '0;
              if (!band_override) begin
                // A line longer than one period when the settle limit runs out is a harmonic
                // that the eight period samples can miss (up to 1.7 periods), so the search
                // goes faster as for a harmonic
                if ((harmonic || (settle_loss && long_line)) && band_q != 4'd0) upper = band_q - 4'd1;
                else if (harmonic || (settle_loss && long_line)) upper = 4'd0;

                // A band still too fast when the settle limit runs out has its period beyond
                // its slow end, so the search starts one band slower
                if (settle_loss && one_period && win_lo && win_hi && !long_line)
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
                    trial_d = TrialLast;
                    hold_d = 1'b0;
                    en_d = 1'b1;
                  end
                end
              end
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
    end else begin
      state_q <= state_d;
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
    end
  end

  // Drive the outputs
  // band_override drives hold and band straight from the inputs, because the first clk_lg
  // edge comes only after eight input cycles and a registered hold would pull vctrl meanwhile.
  // en still waits for that edge, so that the detector never sees the pulses that the line
  // loses while it starts.
  assign hold = band_override ? !enable : hold_q;
  assign en = band_override ? enable && en_q : en_q;
  assign band = band_override ? band_forced : band_q;
  assign lock = lock_q;
  assign lol = lol_q;
  assign cal_fail = cal_fail_q;
  assign searches = (int'(failures_q) >= 3) ? 2'd3 : 2'(failures_q);

endmodule
