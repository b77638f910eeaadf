// dll_ctrl sequencing check
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int TrialCycles = 8;
  localparam int LockReads = 16;
  localparam int LossReads = 64;
  localparam int SettleReads = 256;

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
  logic [8:0] sample = '0;
  logic early_late = 1'b0, win_lo = 1'b0, win_hi = 1'b0;
  logic hold, en, lock, lol, cal_fail;
  logic [3:0] band;
  logic [1:0] searches;

  int passed = 0, failed = 0;
  bit clock_on = 1'b1;

  dll_ctrl dut (.*);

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
    wait_for(40, cycles, Lock);
    check("lock with s8 apart from s0..s7", lock && cycles > 0);
    run_pattern = Locked;
    repeat (4) @(negedge clk);
    check("lock holds", lock && !lol);

    // Time the lock from the end of the search
    target = 7;
    pulse_restart();
    wait_search(80, cycles);
    wait_for(40, cycles, Lock);
    check($sformatf("lock %0d cycles after the search (%0d expected)", cycles,
                    TrialCycles + LockReads - 1),
          lock && cycles == TrialCycles + LockReads - 1 && good_reads >= LockReads);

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
    wait_for(40, cycles, Lock);
    check($sformatf("lock %0d cycles after entering the run state", cycles + TrialCycles + 4),
          lock && cycles + TrialCycles + 4 == TrialCycles + LockReads - 1);
    target = 7;
    slow_kind = 0;
    pulse_restart();
    wait_search(80, cycles);
    wait_for(40, cycles, Lock);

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
    wait_for(40, cycles, Lock);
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
    wait_for(40, cycles, Lock);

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
    wait_for(40, cycles, Lock);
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
    wait_for(40, cycles, Lock);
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
    wait_for(40, cycles, Lock);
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
    wait_for(40, cycles, Lock);
    check("lock detection runs with the band forced", lock && !cal_fail);
    run_pattern = OutOfWindow;
    wait_for(LossReads + 4, cycles, Lol);
    repeat (20) @(negedge clk);
    check("loss with the band forced keeps the band", lol && !lock && band == 4'd11 && !hold && en);
    run_pattern = Locked;
    wait_for(40, cycles, Lock);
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
    wait_for(40, cycles, Lock);
    enable = 1'b0;
    @(negedge clk);
    check("enable low: hold 1, band 0, en 0, lock 0", hold && band == 4'd0 && !en && !lock);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #100000;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
