// dll_ctrl sequencing check
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int TrialCycles = 8;
  localparam int LockReads = 16;
  localparam int LossReads = 64;
  localparam int SettleReads = 700;
  localparam int CalWaitReads = 16;
  localparam int TrialReads = 15;
  localparam int TrackWindow = 42;
  localparam int NeighbourRounds = 8;

  // Cycles from the end of the band search to lock, with no offset (two trial codes)
  localparam int LockCycles = TrialCycles + CalWaitReads + 2 * TrialReads + LockReads - 1;

  // Arbiter step, 0.40 ps, in units of 0.01 ps
  localparam int TrimStep = 40;

  // Sample words, bit k = sk
  localparam logic [8:0] OneEdge = 9'b000001111;
  localparam logic [8:0] TwoEdges = 9'b000111100;
  localparam logic [8:0] ThreeEdges = 9'b011100011;
  localparam logic [8:0] NoEdge = 9'b000000000;
  localparam logic [8:0] LockWord = 9'b000011110;
  localparam logic [8:0] LockCoincident = 9'b100011110;
  localparam logic [8:0] HarmonicWord = 9'b000110011;

  typedef enum int {Locked, Coincident, OutOfWindow, Early, Harmonic, Dead} run_t;

  logic clk = 1'b0, rst_n = 1'b1;
  logic enable = 1'b0, restart = 1'b0, band_override = 1'b0;
  logic [3:0] band_forced = '0;
  logic offset_override = 1'b0;
  logic [8:0] offset_forced = '0;
  logic early = 1'b0;
  logic rail_lo = 1'b0, rail_hi = 1'b0, near_lo = 1'b0, near_hi = 1'b0;
  logic [7:0] trim_ref, trim_fb;
  logic [8:0] offset_code;
  logic [8:0] sample = '0;
  logic early_late = 1'b0, win_lo = 1'b0, win_hi = 1'b0;
  logic hold, en, lock, lol, cal_fail;
  logic [3:0] band;
  logic [1:0] searches;
  logic status_near_lo, status_near_hi;

  int passed = 0, failed = 0;
  bit clock_on = 1'b1;

  dll_ctrl #(.SettleReads(SettleReads)) dut (.*);

  always #1 if (clock_on) clk = !clk;

  // Scripted line
  int target = 0;
  int slow_kind = 0;
  bit fast_two = 1'b0;
  run_t run_pattern = Locked;

  // Sample as dll_sample does, so that a read shows the word of the edge before
  always @(posedge clk) begin
    if (hold) begin
      win_lo <= 1'b1;
      win_hi <= 1'b1;
      if (int'(band) <= target) begin
        sample <= fast_two ? TwoEdges : OneEdge;
        early_late <= 1'b1;
      end else begin
        case (slow_kind)
          0: begin sample <= ThreeEdges; early_late <= 1'b1; end
          1: begin sample <= TwoEdges; early_late <= 1'b0; end
          default: begin sample <= NoEdge; early_late <= 1'b1; end
        endcase
      end
    end else begin
      early_late <= 1'b1;
      win_lo <= 1'b0;
      win_hi <= 1'b1;
      case (run_pattern)
        Locked: sample <= LockWord;
        Coincident: sample <= LockCoincident;
        OutOfWindow: begin sample <= LockWord; win_hi <= 1'b0; end
        Early: begin sample <= LockWord; win_lo <= 1'b1; end
        Harmonic: sample <= HarmonicWord;
        default: sample <= NoEdge;
      endcase
    end
  end

  // Scripted arbiter, a flop on clk_lg: early when the trims delay fb past the detector offset
  // arbiter_noise is the rms of a Gaussian draw added to each decision, from a fixed seed.
  int detector_offset = 0;
  int arbiter_noise = 0;
  int noise_seed = 7;
  int code_in_use;
  assign code_in_use = int'(trim_fb) - int'(trim_ref);
  always @(posedge clk)
    early <= code_in_use * TrimStep + (arbiter_noise > 0 ? $dist_normal(noise_seed, 0, arbiter_noise) : 0)
             > detector_offset;

  // Count the tests of the neighbour code
  int neighbour_tests = 0;
  always @(posedge clk) if (dut.neighbour_d && !dut.neighbour_q) neighbour_tests++;

  // Count the trial codes of the offset search and catch a lock while a rail flag is high
  int code_trials = 0;
  bit railed_lock = 1'b0;
  always @(posedge clk) begin
    if (dut.state_q == 3'd2 && dut.cal_q == 2'd1 && dut.trial_q == '0 && dut.phase_q == 8'd14)
      code_trials <= code_trials + 1;
    if (dut.lock_d && !dut.lock_q && (dut.railed_lo || dut.railed_hi)) railed_lock <= 1'b1;
  end

  // Count good reads
  int good_reads = 0;
  always @(posedge clk) begin
    if (!win_lo && win_hi && (sample[7:0] == LockWord[7:0])) good_reads <= good_reads + 1;
    else good_reads <= 0;
  end

  // Record the bands tried by the latest search
  int trials = 0;
  int highest_trial = 0;
  int first_trial = -1;
  logic [3:0] band_before = '0;
  logic hold_before = 1'b1;
  logic enable_before = 1'b0;
  bit search_started = 1'b0;
  always @(posedge clk) begin
    search_started <= restart || (enable && !enable_before);
    enable_before <= enable;
  end
  always @(negedge clk) begin
    if (hold && !cal_fail && enable && (!hold_before || search_started)) begin
      trials = 1;
      first_trial = int'(band);
      highest_trial = int'(band);
    end else if (hold && !cal_fail && enable && band != band_before) begin
      trials = trials + 1;
      if (int'(band) > highest_trial) highest_trial = int'(band);
    end
    band_before = band;
    hold_before = hold;
  end

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (hold %b en %b band %0d lock %b lol %b cal_fail %b searches %0d)",
               name, hold, en, band, lock, lol, cal_fail, searches);
    end
  endtask

  // Wait for hold to drop, return the cycle count or -1
  task automatic wait_search(input int limit, output int cycles);
    cycles = -1;
    for (int i = 1; i <= limit; i++) begin
      @(negedge clk);
      if (!hold) begin
        cycles = i;
        return;
      end
    end
  endtask

  typedef enum int {Lock, Lol, CalFail, Hold} flag_t;

  // Wait for an output flag, return the cycle count or -1
  task automatic wait_for(input int limit, output int cycles, input flag_t flag);
    cycles = -1;
    for (int i = 1; i <= limit; i++) begin
      @(negedge clk);
      if ((flag == Lock && lock) || (flag == Lol && lol) || (flag == CalFail && cal_fail)
          || (flag == Hold && hold)) begin
        cycles = i;
        return;
      end
    end
  endtask

  task automatic pulse_restart;
    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
  endtask

  // Sample word of an ideal line of delay ratio D / T at instant t / T
  function automatic logic [8:0] line_word(input real ratio, input real instant);
    real phase;
    for (int k = 0; k < 9; k++) begin
      phase = instant - ratio * k / 8.0;
      phase = phase - $floor(phase);
      line_word[k] = phase < 0.5;
    end
  endfunction

  // Check whether any phase edge lies within margin of the instant
  function automatic bit near_edge(input real ratio, input real instant, input real margin);
    real phase;
    near_edge = 1'b0;
    for (int k = 0; k < 9; k++) begin
      phase = instant - ratio * k / 8.0;
      phase = phase - $floor(phase);
      if (phase < margin || phase > 1.0 - margin || (phase > 0.5 - margin && phase < 0.5 + margin))
        near_edge = 1'b1;
    end
  endfunction

  // Sweep the read instant over a period for each line delay
  task automatic sweep_rules;
    int wrong_search = 0, wrong_period = 0, wrong_harmonic = 0, blind_short = 0, judged = 0;
    real ratio, instant, el_phase;
    for (int d = 50; d <= 260; d++) begin
      ratio = d / 100.0;
      if (d >= 98 && d <= 102) continue;
      for (int i = 0; i < 97; i++) begin
        instant = (i + 0.37) / 97.0;
        if (near_edge(ratio, instant, 0.004)) continue;
        sample = line_word(ratio, instant);
        el_phase = 1.0 - ratio - $floor(1.0 - ratio);
        early_late = el_phase < 0.5;
        #0.01;
        judged++;
        if (dut.too_slow != (ratio > 1.0)) wrong_search++;
        if (ratio >= 0.9 && ratio <= 1.1 && !dut.one_period) wrong_period++;
        if (ratio >= 1.9 && ratio <= 2.1 && !dut.harmonic) wrong_harmonic++;
      end
    end
    for (int d = 30; d < 50; d++) begin
      ratio = d / 100.0;
      for (int i = 0; i < 97; i++) begin
        instant = (i + 0.37) / 97.0;
        if (near_edge(ratio, instant, 0.004)) continue;
        sample = line_word(ratio, instant);
        #0.01;
        if (dut.too_slow) blind_short++;
      end
    end
    $display("  %0d reads judged, lines of 0.3 to 0.5 periods read as too slow at %0d instants",
             judged, blind_short);
    check("search rule exact over every read instant, 0.5 to 2.6 periods", wrong_search == 0);
    check("one period read over every instant, 0.9 to 1.1 periods", wrong_period == 0);
    check("harmonic read over every instant, 1.9 to 2.1 periods", wrong_harmonic == 0);
  endtask

  // Record a lock and any move of the kept code
  bit lock_seen = 1'b0;
  int kept_low = 0, kept_high = 0;
  int kept_code;
  assign kept_code = code_in_use - int'(dut.neighbour_q);
  always @(posedge clk) begin
    if (lock) lock_seen <= 1'b1;
    if (kept_code < kept_low) kept_low <= kept_code;
    if (kept_code > kept_high) kept_high <= kept_code;
  end

  task automatic clear_kept;
    @(negedge clk);
    kept_low = kept_code;
    kept_high = kept_code;
  endtask

  // Reset, search from code 0 against a detector offset and judge the kept code
  task automatic offset_case(input int offset, input int expected_code, input int expected_trials);
    int cycles, trials_before;
    string name;
    rst_n = 1'b0;
    detector_offset = offset;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_search(80, cycles);
    trials_before = code_trials;
    wait_for(LockCycles + 18 * TrialReads, cycles, Lock);
    name = $sformatf("offset %0.2f ps: code %0d after %0d trials, lock %0d cycles after the search",
                     offset / 100.0, code_in_use, code_trials - trials_before, cycles);
    check(name, lock && code_in_use == expected_code
                && code_in_use * TrimStep <= offset && (code_in_use + 1) * TrimStep > offset
                && (expected_trials < 0 || (code_trials - trials_before == expected_trials
                    && cycles == LockCycles + (expected_trials - 2) * TrialReads)));
  endtask

  int cycles;
  int searches_before;
  bit all_found;

  initial begin
    $display("dll_ctrl sequencing check");

    // Sweep the read rules with the clock stopped
    $display("read rules against an ideal line, read instant swept over a period");
    clock_on = 1'b0;
    sweep_rules();

    // Check the forced band before any clock edge
    $display("band_override before the first clock edge");
    clock_on = 1'b0;
    #1 rst_n = 1'b0;
    band_override = 1'b1;
    band_forced = 4'd11;
    #5;
    check("override, enable low: hold 1, en 0, band 11", hold && !en && band == 4'd11);
    enable = 1'b1;
    #1;
    check("override, enable high: hold 0, en still 0 with no clock edge", !hold && !en && band == 4'd11);
    enable = 1'b0;
    band_override = 1'b0;
    band_forced = '0;
    #1;
    check("reset state: hold 1, en 0, band 0, flags low",
          hold && !en && band == 4'd0 && !lock && !lol && !cal_fail && searches == 2'd0);
    clock_on = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check("idle with enable low: hold 1, en 0, band 0", hold && !en && band == 4'd0);

    // Search to every band
    $display("band search to a scripted line");
    all_found = 1'b1;
    enable = 1'b1;
    for (int t = 0; t < 16; t++) begin
      target = t;
      slow_kind = t % 3;
      fast_two = t[0];
      run_pattern = Locked;
      if (t > 0) pulse_restart();
      wait_search(80, cycles);
      if (cycles < 0 || band != 4'(t) || !en || trials != 4) begin
        all_found = 1'b0;
        $display("  band %0d: found %0d after %0d cycles, %0d trials", t, band, cycles, trials);
      end
    end
    check("every target band 0..15 found in four trials", all_found);
    check("searches 0 after clean searches", searches == 2'd0);

    // Lock with ph0 and ph8 coincident at the sampler
    $display("lock");
    target = 5;
    run_pattern = Coincident;
    pulse_restart();
    wait_search(80, cycles);
    check("search to band 5", band == 4'd5 && !hold && en);
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock with s8 apart from s0..s7", lock && cycles > 0);
    run_pattern = Locked;
    repeat (4) @(negedge clk);
    check("lock holds", lock && !lol);

    // Time the lock from the end of the search
    target = 7;
    pulse_restart();
    wait_search(80, cycles);
    wait_for(LockCycles + 20, cycles, Lock);
    check($sformatf("lock %0d cycles after the search (%0d expected)", cycles, LockCycles),
          lock && cycles == LockCycles && good_reads >= LockReads);

    // Skip the no-edge read of the last trial band
    $display("last trial band with no edge");
    target = 4;
    slow_kind = 2;
    fast_two = 1'b0;
    pulse_restart();
    wait_search(80, cycles);
    check($sformatf("search to band 4 after trying band 5 last (%0d trials)", trials),
          band == 4'd4 && trials == 4 && !lol);
    wait_for(TrialCycles + 4, cycles, Lol);
    check("no loss of lock from the reads of band 5", cycles < 0 && !lol);
    wait_for(LockCycles + 20, cycles, Lock);
    check($sformatf("lock %0d cycles after entering the run state", cycles + TrialCycles + 4),
          lock && cycles + TrialCycles + 4 == LockCycles);
    target = 7;
    slow_kind = 0;
    pulse_restart();
    wait_search(80, cycles);
    wait_for(LockCycles + 20, cycles, Lock);

    // Harmonic after lock bounds the next search
    $display("harmonic after lock");
    run_pattern = Harmonic;
    wait_for(4, cycles, Lol);
    check("harmonic read flags lol and clears lock", lol && !lock && hold && !en);
    run_pattern = Locked;
    target = 2;
    wait_search(80, cycles);
    check($sformatf("search bounded to bands 0..6 (first %0d, highest %0d)", first_trial, highest_trial),
          first_trial == 3 && highest_trial <= 6);
    check("bounded search ends in band 2", band == 4'd2 && en);
    check("a loss after lock is no failed search", searches == 2'd0);
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock again clears lol", lock && !lol);

    // Loss of lock from the window searches every band
    $display("loss of lock outside the window");
    target = 9;
    run_pattern = OutOfWindow;
    wait_for(LossReads + 4, cycles, Lol);
    check($sformatf("lol after %0d reads outside the window (%0d cycles)", LossReads, cycles),
          lol && !lock && cycles == LossReads + 1);
    run_pattern = Locked;
    wait_search(80, cycles);
    check($sformatf("full search after a window loss (first %0d)", first_trial),
          first_trial == 8 && band == 4'd9);
    check("searches still 0", searches == 2'd0);
    wait_for(LockCycles + 20, cycles, Lock);

    // Harmonic before lock counts a failed search
    $display("harmonic before lock");
    target = 9;
    run_pattern = Harmonic;
    pulse_restart();
    wait_search(80, cycles);
    wait_for(20, cycles, Lol);
    check("pre-lock harmonic flags lol", lol && hold);
    run_pattern = Locked;
    target = 4;
    wait_search(80, cycles);
    check($sformatf("search bounded to bands 0..8 (first %0d, highest %0d)", first_trial, highest_trial),
          first_trial == 4 && highest_trial <= 8 && band == 4'd4);
    check("searches 1", searches == 2'd1);
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock in band 4", lock && band == 4'd4);

    // A line with no edge after the search counts as a loss
    $display("no edge after the search");
    run_pattern = Dead;
    wait_for(4, cycles, Lol);
    run_pattern = Locked;
    wait_search(80, cycles);
    check("no-edge read searches every band", lol && first_trial == 8 && band == 4'd4);
    check("searches still 1 after a loss from lock", searches == 2'd1);

    // Three failed searches
    $display("calibration failure");
    target = 6;
    run_pattern = OutOfWindow;
    pulse_restart();
    all_found = 1'b1;
    for (int n = 0; n < 3; n++) begin
      wait_search(80, cycles);
      if (cycles < 0 || first_trial != 8 || band != 4'd6) all_found = 1'b0;
      wait_for(SettleReads + TrialCycles + 4, cycles, Hold);
      if (cycles != SettleReads + TrialCycles - 1) begin
        all_found = 1'b0;
        $display("  search %0d: hold after %0d cycles", n + 1, cycles);
      end
    end
    check("three full searches, each failed after the settle limit", all_found);
    check("cal_fail with hold 1, en 0, lock 0, searches 3",
          cal_fail && hold && !en && !lock && searches == 2'd3);
    repeat (400) @(negedge clk);
    check("cal_fail holds", cal_fail && hold && !en && !lock);
    run_pattern = Locked;
    pulse_restart();
    @(negedge clk);
    check("restart clears cal_fail and searches", !cal_fail && searches == 2'd0 && hold);
    wait_search(80, cycles);
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock after restart", lock && band == 4'd6);

    // A band still too fast at its slow end moves the search one band slower
    $display("period beyond the kept band's slow end");
    target = 5;
    run_pattern = Early;
    pulse_restart();
    wait_search(80, cycles);
    check("search to band 5 with the line too fast at hold", cycles > 0 && band == 4'd5);
    wait_for(SettleReads + TrialCycles + 4, cycles, Hold);
    check($sformatf("settle limit with ph8 early restarts the search (%0d cycles)", cycles),
          cycles == SettleReads + TrialCycles - 1 && lol && searches == 2'd1);
    run_pattern = Locked;
    wait_search(80, cycles);
    check($sformatf("search bounded to bands 6..15 (first %0d)", first_trial),
          first_trial == 11 && band == 4'd6);
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock in band 6", lock && band == 4'd6 && !cal_fail);

    // Band 15 too fast at its slow end keeps band 15 and reaches cal_fail
    target = 15;
    run_pattern = Early;
    pulse_restart();
    wait_for(3 * (SettleReads + 80), cycles, CalFail);
    check("band 15 too fast reaches cal_fail in band 15", cal_fail && band == 4'd15 && searches == 2'd3);
    run_pattern = Locked;

    // Harmonics in band 0 reach cal_fail
    $display("harmonic in the fastest band");
    target = 0;
    run_pattern = Harmonic;
    pulse_restart();
    wait_for(200, cycles, CalFail);
    check("cal_fail after three harmonic reads in band 0", cal_fail && searches == 2'd3 && band == 4'd0);

    // Forced band from the run state
    $display("band_override");
    run_pattern = Locked;
    band_forced = 4'd11;
    band_override = 1'b1;
    #0.1;
    check("override takes band 11 and releases hold at once", band == 4'd11 && !hold);
    @(negedge clk);
    check("override raises en at the next clock edge", band == 4'd11 && !hold && en);
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock detection runs with the band forced", lock && !cal_fail);
    run_pattern = OutOfWindow;
    wait_for(LossReads + 4, cycles, Lol);
    repeat (20) @(negedge clk);
    check("loss with the band forced keeps the band", lol && !lock && band == 4'd11 && !hold && en);
    run_pattern = Locked;
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock again with the band forced", lock);
    band_override = 1'b0;
    band_forced = 4'd0;
    repeat (4) @(negedge clk);
    check("override cleared: the loop keeps band 11", band == 4'd11 && !hold && en && lock);
    run_pattern = Harmonic;
    target = 3;
    wait_for(4, cycles, Lol);
    run_pattern = Locked;
    wait_search(80, cycles);
    check($sformatf("later harmonic searches bands 0..10 (first %0d)", first_trial),
          first_trial == 5 && band == 4'd3);

    // Enable low
    $display("enable low");
    wait_for(LockCycles + 20, cycles, Lock);
    enable = 1'b0;
    @(negedge clk);
    check("enable low: hold 1, band 0, en 0, lock 0", hold && band == 4'd0 && !en && !lock);

    // Offset search to the first sign change between adjacent codes
    $display("offset search against a scripted arbiter, step 0.40 ps");
    enable = 1'b1;
    target = 7;
    slow_kind = 0;
    fast_two = 1'b0;
    run_pattern = Locked;
    offset_case(0, 0, 2);
    check("no offset: trim_ref 0, trim_fb 0", trim_ref == 8'd0 && trim_fb == 8'd0 && offset_code == 9'h000);
    offset_case(810, 20, 11);
    check("+8.10 ps: trim_fb 20, trim_ref 0, code word 0x014",
          trim_fb == 8'd20 && trim_ref == 8'd0 && offset_code == 9'h014);
    offset_case(-1990, -50, 13);
    check("-19.90 ps: trim_ref 50, trim_fb 0, code word 0x132",
          trim_ref == 8'd50 && trim_fb == 8'd0 && offset_code == 9'h132);
    offset_case(-5, -1, -1);
    offset_case(10190, 254, 17);
    offset_case(-10190, -255, -1);
    check("-101.90 ps: trim_ref 255, code word 0x1ff", trim_ref == 8'd255 && trim_fb == 8'd0 && offset_code == 9'h1ff);

    // Tracking after lock
    $display("tracking after lock");
    offset_case(810, 20, 11);
    clear_kept();
    lock_seen = 1'b0;
    detector_offset = 770;
    repeat (2 * TrackWindow + 4) @(negedge clk);
    check($sformatf("offset 0.40 ps lower: kept code 19 (%0d)", kept_code), kept_code == 19 && lock);
    detector_offset = 850;
    repeat (2 * (NeighbourRounds + 1) * TrackWindow + 4) @(negedge clk);
    check($sformatf("offset 0.80 ps higher: kept code 21 (%0d)", kept_code), kept_code == 21 && lock);
    clear_kept();
    neighbour_tests = 0;
    repeat (3 * (NeighbourRounds + 1) * TrackWindow) @(negedge clk);
    check($sformatf("steady offset: kept code stays 21 (%0d to %0d), %0d neighbour tests, lock holds",
                    kept_low, kept_high, neighbour_tests),
          kept_low == 21 && kept_high == 21 && neighbour_tests == 3 && lock && !lol);

    // Hold the offset 0.05 ps above code 21 with 0.25 ps rms on each decision
    // Code 21 then reads some early decisions in every window, so the neighbour is never tested.
    detector_offset = 845;
    arbiter_noise = 25;
    clear_kept();
    neighbour_tests = 0;
    repeat (3 * (NeighbourRounds + 1) * TrackWindow) @(negedge clk);
    check($sformatf("steady offset with arbiter noise: kept code stays 21 (%0d to %0d), %0d neighbour tests",
                    kept_low, kept_high, neighbour_tests),
          kept_low == 21 && kept_high == 21 && neighbour_tests == 0 && lock && !lol);

    // Ramp the offset with the same noise
    // The noise lets the kept code settle anywhere from 0.17 ps early to 0.57 ps late, where a
    // quarter of the reads still turns the move, so the checks allow two codes at each end.
    detector_offset = 770;
    repeat (2 * (NeighbourRounds + 1) * TrackWindow) @(negedge clk);
    for (int offset = 770; offset <= 890; offset += 2) begin
      detector_offset = offset;
      repeat (TrackWindow) @(negedge clk);
    end
    repeat (2 * (NeighbourRounds + 1) * TrackWindow) @(negedge clk);
    check($sformatf("offset ramped up 1.20 ps with arbiter noise: kept code 21 or 22 (%0d), %0d tests",
                    kept_code, neighbour_tests),
          (kept_code == 21 || kept_code == 22) && lock && !lol);
    for (int offset = 890; offset >= 770; offset -= 2) begin
      detector_offset = offset;
      repeat (TrackWindow) @(negedge clk);
    end
    repeat (2 * (NeighbourRounds + 1) * TrackWindow) @(negedge clk);
    check($sformatf("offset ramped down 1.20 ps with arbiter noise: kept code 18 or 19 (%0d)", kept_code),
          (kept_code == 18 || kept_code == 19) && lock && !lol);
    arbiter_noise = 0;

    // Search that reaches an end of the code range
    // Each failed search leaves code 0 for the next, since a search that ran out learnt nothing.
    $display("offset beyond the trim range");
    for (int side = 0; side < 2; side++) begin
      rst_n = 1'b0;
      detector_offset = side == 0 ? 12000 : -12000;
      repeat (2) @(negedge clk);
      lock_seen = 1'b0;
      rst_n = 1'b1;
      wait_for(3 * (SettleReads + 100), cycles, CalFail);
      check($sformatf("offset %0d ps: cal_fail after three failed searches, code %0d, lock never",
                      detector_offset / 100, code_in_use),
            cal_fail && searches == 2'd3 && hold && !en && !lock_seen && code_in_use == 0);
    end

    // OFFSET override drives the trims without a clock edge
    $display("offset_override");
    detector_offset = -3000;
    pulse_restart();
    wait_search(80, cycles);
    @(negedge clk);
    #0.3;
    offset_forced = 9'h105;
    offset_override = 1'b1;
    #0.1;
    check("forced 0x105: trim_ref 5, trim_fb 0 before a clock edge",
          trim_ref == 8'd5 && trim_fb == 8'd0 && offset_code == 9'h105 && !clk);
    offset_forced = 9'h0c5;
    #0.1;
    check("forced 0x0c5: trim_fb 197, trim_ref 0", trim_fb == 8'd197 && trim_ref == 8'd0 && offset_code == 9'h0c5);
    offset_forced = 9'h100;
    #0.1;
    check("forced 0x100: both trims 0", trim_fb == 8'd0 && trim_ref == 8'd0);
    offset_forced = 9'h005;
    pulse_restart();
    wait_search(80, cycles);
    searches_before = code_trials;
    wait_for(LockCycles + 20, cycles, Lock);
    check($sformatf("override: lock %0d cycles after the search with no trial code (%0d expected)",
                    cycles, TrialCycles + LockReads),
          lock && cycles == TrialCycles + LockReads && code_trials == searches_before);
    clear_kept();
    repeat (2 * (NeighbourRounds + 1) * TrackWindow) @(negedge clk);
    check($sformatf("override with every read early: code stays 5 (%0d to %0d)", kept_low, kept_high),
          kept_low == 5 && kept_high == 5 && lock);
    detector_offset = 210;
    offset_override = 1'b0;
    offset_forced = 9'h000;
    clear_kept();
    repeat (2 * (NeighbourRounds + 1) * TrackWindow) @(negedge clk);
    check($sformatf("override cleared: tracking keeps the forced code 5 with no search (%0d to %0d)",
                    kept_low, kept_high),
          kept_low == 5 && kept_high == 5 && lock && code_trials == searches_before);
    detector_offset = 170;
    repeat (2 * TrackWindow + 4) @(negedge clk);
    check($sformatf("tracking from the forced code moves it down to 4 (%0d)", kept_code), kept_code == 4);

    // Forced band and code at a start skip the wait and the search
    $display("band_override and offset_override at a start");
    enable = 1'b0;
    @(negedge clk);
    detector_offset = -390;
    band_forced = 4'd9;
    band_override = 1'b1;
    offset_forced = 9'h10a;
    offset_override = 1'b1;
    searches_before = code_trials;
    enable = 1'b1;
    wait_for(TrialCycles + LockReads + 4, cycles, Lock);
    check($sformatf("lock %0d cycles after the start in band 9 with code -10, no trial code", cycles),
          lock && band == 4'd9 && code_in_use == -10 && code_trials == searches_before);
    band_override = 1'b0;
    offset_override = 1'b0;
    clear_kept();
    repeat ((NeighbourRounds + 1) * TrackWindow + 4) @(negedge clk);
    check($sformatf("both cleared: band 9 and code -10 kept (%0d to %0d), lock holds", kept_low, kept_high),
          band == 4'd9 && kept_low == -10 && kept_high == -10 && lock && code_trials == searches_before);

    // Rail flag before lock, from code 0
    $display("rail flags");
    detector_offset = 0;
    target = 7;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_search(80, cycles);
    #0.3 rail_lo = 1'b1;
    wait_for(LockCycles, cycles, Hold);
    check($sformatf("rail_lo ignored through the wait and the offset search, then one band slower (%0d cycles)",
                    cycles),
          cycles == TrialCycles + CalWaitReads + 2 * TrialReads && band == 4'd8 && !lock && !lol);
    #0.7 rail_lo = 1'b0;
    wait_search(TrialCycles + 4, cycles);
    check($sformatf("relock releases hold after %0d cycles in band 8", cycles),
          cycles == TrialCycles && band == 4'd8);
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock in band 8 after the rail step", lock && band == 4'd8 && !lol);

    // Rail flag after lock
    #0.7 rail_hi = 1'b1;
    wait_for(4, cycles, Lol);
    check($sformatf("rail_hi after lock: lol and one band faster after %0d cycles", cycles),
          cycles == 3 && lol && !lock && hold && band == 4'd7);
    rail_hi = 1'b0;
    wait_for(LockCycles + 20, cycles, Lock);
    check("lock again in band 7 clears lol", lock && !lol && band == 4'd7 && searches == 2'd0);

    // Near flags step nothing and show in the status after two clk_lg edges
    near_hi = 1'b1;
    pulse_restart();
    wait_search(80, cycles);
    wait_for(2 * LockCycles, cycles, Lock);
    check($sformatf("near_hi held from the start: no step, lock in band 7 after %0d cycles", cycles),
          lock && band == 4'd7 && cycles == LockCycles && status_near_hi && !status_near_lo);
    near_hi = 1'b0;
    #0.3 near_lo = 1'b1;
    @(negedge clk);
    check("near_lo after lock: not in the status after one edge", !status_near_lo && status_near_hi);
    @(negedge clk);
    check("near_lo after lock: in the status after two edges", status_near_lo && !status_near_hi);
    repeat (200) @(negedge clk);
    check("near_lo after lock: no step, lock holds in band 7", lock && !lol && band == 4'd7 && !hold);
    near_lo = 1'b0;

    // Railed loop never counts as lock
    rail_lo = 1'b1;
    railed_lock = 1'b0;
    pulse_restart();
    lock_seen = 1'b0;
    wait_for(4000, cycles, CalFail);
    check($sformatf("rail_lo held: bands stepped to 15, cal_fail after %0d cycles, lock never", cycles),
          cal_fail && searches == 2'd3 && !lock_seen && !railed_lock && band == 4'd15);
    rail_lo = 1'b0;

    // Rail with the band forced
    rail_hi = 1'b1;
    band_forced = 4'd5;
    band_override = 1'b1;
    lock_seen = 1'b0;
    repeat (600) @(negedge clk);
    check("rail_hi held with the band forced: no lock, band 5, hold 0, en 1",
          !lock_seen && !railed_lock && band == 4'd5 && !hold && en);
    rail_hi = 1'b0;
    wait_for(LockCycles + 20, cycles, Lock);
    check("rail_hi released: lock in band 5", lock && band == 4'd5);
    #0.7 rail_lo = 1'b1;
    wait_for(4, cycles, Lol);
    repeat (20) @(negedge clk);
    check("rail_lo after lock with the band forced: lol, band 5 kept, no relock",
          lol && !lock && band == 4'd5 && !hold && en);
    rail_lo = 1'b0;
    band_override = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #200000;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
