// dll_logic clock crossing check
`timescale 1ns / 1ps

module logic_tb;

  localparam int ClockTimeout = 256;
  localparam int TrialCycles = 8;
  localparam int LockReads = 16;

  localparam logic [2:0] AddrCtrl = 3'd0;
  localparam logic [2:0] AddrBand = 3'd1;
  localparam logic [2:0] AddrStatus = 3'd2;
  localparam logic [2:0] AddrLane2 = 3'd5;
  localparam logic [2:0] AddrOffset = 3'd7;

  // Arbiter step, 0.40 ps, in units of 0.01 ps
  localparam int TrimStep = 40;

  localparam logic [8:0] OneEdge = 9'b000001111;
  localparam logic [8:0] ThreeEdges = 9'b011100011;
  localparam logic [8:0] LockWord = 9'b000011110;

  logic reg_clk = 1'b0, clk = 1'b0, rst_n = 1'b1;
  logic [2:0] addr = '0;
  logic write = 1'b0;
  logic [7:0] write_data = '0;
  logic [7:0] read_data;
  logic [8:0] sample = '0;
  logic early_late = 1'b0, win_lo = 1'b0, win_hi = 1'b0;
  logic early = 1'b0;
  logic rail_lo = 1'b0, rail_hi = 1'b0, near_lo = 1'b0, near_hi = 1'b0;
  logic hold, en;
  logic [3:0] band;
  logic [7:0] trim_ref, trim_fb;
  logic [5:0] lane0_code, lane1_code, lane2_code, lane3_code;

  int passed = 0, failed = 0;

  dll_logic #(.ClockTimeout(ClockTimeout)) dut (.*);

  // Clocks with settable half periods
  realtime reg_half = 2.5;
  realtime lg_half = 1.6;
  bit reg_on = 1'b1;
  bit lg_on = 1'b1;
  always begin
    #(reg_half);
    if (reg_on) reg_clk = !reg_clk;
  end
  always begin
    #(lg_half);
    if (lg_on) clk = !clk;
  end

  // Scripted line, as dll_sample presents it
  int target = 5;
  always @(posedge clk) begin
    early_late <= 1'b1;
    if (hold) begin
      win_lo <= 1'b1;
      win_hi <= 1'b1;
      sample <= (int'(band) <= target) ? OneEdge : ThreeEdges;
    end else begin
      win_lo <= 1'b0;
      win_hi <= 1'b1;
      sample <= LockWord;
    end
  end

  // Scripted arbiter, a flop on clk_lg: early when the trims delay fb past the detector offset
  int detector_offset = 0;
  int code_in_use;
  assign code_in_use = int'(trim_fb) - int'(trim_ref);
  always @(posedge clk) early <= code_in_use * TrimStep > detector_offset;

  // Count restart pulses and record the bands held
  int restart_pulses = 0;
  logic [15:0] bands_held = 16'd1;
  always @(posedge clk) begin
    if (dut.lg_restart) restart_pulses++;
    bands_held[band] <= 1'b1;
  end

  // Check every band that STATUS shows was held by the controller
  int torn_bands = 0;
  always @(posedge reg_clk)
    if (rst_n && !bands_held[dut.status_band]) torn_bands++;

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (hold %b en %b band %0d status %b)", name, hold, en, band,
               dut.regs.read_data);
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge reg_clk);
    addr = address;
    write_data = data;
    write = 1'b1;
    @(negedge reg_clk);
    write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge reg_clk);
    addr = address;
    @(negedge reg_clk);
    data = read_data;
  endtask

  // Poll STATUS until its bits under mask equal value, return the reg_clk cycles or -1
  task automatic poll_status(input logic [7:0] mask, input logic [7:0] value, input int limit,
                             output int cycles);
    logic [7:0] status;
    cycles = -1;
    for (int i = 0; i < limit; i += 2) begin
      read_register(AddrStatus, status);
      if ((status & mask) == value) begin
        cycles = i + 2;
        return;
      end
    end
  endtask

  // STATUS bits
  localparam logic [7:0] Lock = 8'h01;
  localparam logic [7:0] Lol = 8'h02;
  localparam logic [7:0] CalFail = 8'h04;
  localparam logic [7:0] ClockLost = 8'h20;
  localparam logic [7:0] NearLo = 8'h40;
  localparam logic [7:0] NearHi = 8'h80;
  localparam logic [7:0] Failure = CalFail | ClockLost;

  task automatic apply_reset;
    rst_n = 1'b0;
    #50;
    rst_n = 1'b1;
    repeat (4) @(negedge reg_clk);
  endtask

  logic [7:0] data, status_word;
  int cycles, pulses_before, lock_cycles;
  realtime stop_time;

  initial begin
    $display("dll_logic clock crossing check");

    // Reset with both clocks running
    $display("reset, reg_clk 200 MHz, clk_lg 312.5 MHz");
    apply_reset();
    read_register(AddrStatus, data);
    check("STATUS reads 0 after reset", data == 8'h00);
    check("hold 1, en 0, band 0 after reset", hold && !en && band == 4'd0);

    // Forced band through the crossing
    $display("register crossing");
    write_register(AddrBand, 8'd11);
    write_register(AddrCtrl, 8'h05);
    repeat (4) @(negedge clk);
    check("BAND then CTRL with band_override: band 11, hold 0, en 1", band == 4'd11 && !hold && en);
    read_register(AddrCtrl, data);
    check("CTRL reads enable and band_override", data == 8'h05);
    repeat (4) @(negedge reg_clk);
    read_register(AddrBand, data);
    check($sformatf("BAND reads the band in use (%0d)", data), data == 8'd11);

    // Restart crosses as one pulse
    target = 5;
    write_register(AddrCtrl, 8'h01);
    pulses_before = restart_pulses;
    write_register(AddrCtrl, 8'h03);
    repeat (8) @(negedge clk);
    check($sformatf("one restart write gives one clk_lg pulse (%0d)", restart_pulses - pulses_before),
          restart_pulses - pulses_before == 1);
    poll_status(Lock, Lock, 400, lock_cycles);
    check($sformatf("lock reads 1 through the crossing (%0d reg_clk cycles)", lock_cycles),
          lock_cycles > 0);
    read_register(AddrBand, data);
    check($sformatf("BAND reads the searched band (%0d)", data), data == 8'd5);
    check($sformatf("STATUS showed only bands that the controller held (%0d off)", torn_bands),
          torn_bands == 0);

    // Clock stops after lock
    $display("clk_lg stops after lock");
    @(negedge clk);
    lg_on = 1'b0;
    stop_time = $realtime;
    poll_status(Failure | Lock, Failure, 4 * ClockTimeout, cycles);
    check($sformatf("cal_fail 1, clock_lost 1, lock 0 after %0d reg_clk cycles (timeout %0d)",
                    cycles, ClockTimeout),
          cycles > ClockTimeout - 8 && cycles < ClockTimeout + 16);
    write_register(AddrLane2, 8'h2a);
    read_register(AddrLane2, data);
    check("register port works with clk_lg stopped", data == 8'h2a && lane2_code == 6'h2a);

    // Clock returns, then restart
    $display("clk_lg returns");
    lg_on = 1'b1;
    repeat (200) @(negedge reg_clk);
    read_register(AddrStatus, data);
    check("clock_lost and cal_fail hold until a restart", (data & (Failure | Lock)) == Failure);
    write_register(AddrCtrl, 8'h03);
    poll_status(Failure, 8'h00, 40, cycles);
    check($sformatf("restart clears clock_lost and cal_fail (%0d reg_clk cycles)", cycles), cycles > 0);
    read_register(AddrStatus, data);
    check("no stale lock once clock_lost clears", (data & Lock) == 8'h00);
    poll_status(Lock, Lock, 400, cycles);
    check($sformatf("lock again after the restart (%0d reg_clk cycles)", cycles), cycles > 0);

    // Restart written while the clock is stopped
    $display("restart while clk_lg is stopped");
    lg_on = 1'b0;
    poll_status(ClockLost, ClockLost, 4 * ClockTimeout, cycles);
    write_register(AddrCtrl, 8'h03);
    repeat (40) @(negedge reg_clk);
    read_register(AddrStatus, data);
    check("clock_lost holds while the clock is stopped", (data & Failure) == Failure);
    lg_on = 1'b1;
    poll_status(Failure, 8'h00, 40, cycles);
    check($sformatf("pending restart clears clock_lost when clk_lg returns (%0d cycles)", cycles),
          cycles > 0);
    poll_status(Lock, Lock, 400, cycles);
    check("lock after the pending restart", cycles > 0);

    // Clock never starts
    $display("clk_lg never starts");
    lg_on = 1'b0;
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    poll_status(Failure | Lock, Failure, 4 * ClockTimeout, cycles);
    check($sformatf("cal_fail 1, clock_lost 1, lock 0 after %0d reg_clk cycles", cycles),
          cycles > 0 && cycles <= ClockTimeout + 16);
    check("line held: hold 1, en 0, band 0", hold && !en && band == 4'd0);
    lg_on = 1'b1;
    write_register(AddrCtrl, 8'h03);
    poll_status(Lock | Failure, Lock, 600, cycles);
    check($sformatf("first clk_lg edges and a restart bring lock (%0d cycles)", cycles), cycles > 0);

    // Slowest reg_clk
    $display("reg_clk 25 MHz");
    reg_half = 20;
    repeat (3 * ClockTimeout) @(negedge reg_clk);
    read_register(AddrStatus, data);
    check("no clock loss at 25 MHz", (data & (Failure | Lock)) == Lock);

    // Register clock at a sub-multiple of clk_lg / 2
    $display("reg_clk 78.125 MHz, an exact sub-multiple of clk_lg / 2");
    reg_half = 6.4;
    repeat (3 * ClockTimeout) @(negedge reg_clk);
    read_register(AddrStatus, data);
    check("no clock loss when reg_clk aliases with clk_lg", (data & (Failure | Lock)) == Lock);

    // Slowest clk_lg at the fastest reg_clk
    $display("clk_lg 300 MHz, reg_clk 200 MHz");
    reg_half = 2.5;
    lg_half = 5.0 / 3.0;
    repeat (3 * ClockTimeout) @(negedge reg_clk);
    read_register(AddrStatus, data);
    check("no clock loss at the slowest clk_lg", (data & (Failure | Lock)) == Lock);

    // Offset calibration through the register port
    $display("OFFSET register and offset_override");
    detector_offset = 810;
    write_register(AddrCtrl, 8'h03);
    poll_status(Lock, 8'h00, 40, cycles);
    check($sformatf("restart clears lock (%0d reg_clk cycles)", cycles), cycles > 0);
    poll_status(Lock, Lock, 600, cycles);
    check($sformatf("lock with an offset of +8.10 ps (%0d reg_clk cycles)", cycles), cycles > 0);
    read_register(AddrOffset, data);
    check($sformatf("OFFSET reads the calibrated magnitude 0x14 (0x%h), trim_fb 20, trim_ref 0", data),
          data == 8'h14 && trim_fb == 8'd20 && trim_ref == 8'd0);
    write_register(AddrOffset, 8'h93);
    write_register(AddrCtrl, 8'h11);
    repeat (8) @(negedge reg_clk);
    read_register(AddrOffset, data);
    check($sformatf("a written 0x93 and sign leave the code in use while offset_override is clear (0x%h)", data),
          data == 8'h14 && trim_fb == 8'd20);
    read_register(AddrCtrl, data);
    check($sformatf("CTRL reads the sign of the code in use, 0 (0x%h)", data), data == 8'h01);
    write_register(AddrCtrl, 8'h19);
    repeat (8) @(negedge reg_clk);
    check("offset_override takes the written code: trim_ref 147, trim_fb 0",
          trim_ref == 8'd147 && trim_fb == 8'd0);
    read_register(AddrCtrl, data);
    check($sformatf("CTRL reads enable, offset_override and the sign (0x%h)", data), data == 8'h19);
    read_register(AddrOffset, data);
    check($sformatf("OFFSET reads the forced magnitude 0x93 (0x%h)", data), data == 8'h93);
    write_register(AddrOffset, 8'h07);
    write_register(AddrCtrl, 8'h09);
    repeat (8) @(negedge reg_clk);
    read_register(AddrOffset, data);
    check($sformatf("a new forced code +7 reaches the trims and reads back (0x%h)", data),
          data == 8'h07 && trim_fb == 8'd7 && trim_ref == 8'd0);
    read_register(AddrStatus, data);
    check("lock holds under offset_override", (data & (Failure | Lock)) == Lock);
    write_register(AddrCtrl, 8'h01);
    repeat (8) @(negedge reg_clk);
    read_register(AddrOffset, data);
    check($sformatf("offset_override cleared: the forced code stays in use (0x%h)", data),
          data == 8'h07 && trim_fb == 8'd7);

    // Rail flag after lock through the synchroniser
    $display("rail_hi after lock");
    read_register(AddrBand, data);
    check($sformatf("locked in band 5 (%0d)", data), data == 8'd5);
    #0.37 rail_hi = 1'b1;
    poll_status(Lol | Lock, Lol, 40, cycles);
    check($sformatf("rail_hi: lol and no lock after %0d reg_clk cycles", cycles), cycles > 0);
    rail_hi = 1'b0;
    poll_status(Lol | Lock, Lock, 600, cycles);
    read_register(AddrBand, data);
    check($sformatf("lock again one band faster (band %0d, %0d reg_clk cycles)", data, cycles),
          cycles > 0 && data == 8'd4 && band == 4'd4);
    read_register(AddrOffset, data);
    check($sformatf("the relock's search moves the code back to 0x14 (0x%h)", data), data == 8'h14);

    // Near flags after lock, read through STATUS
    $display("near flags after lock");
    #0.37 near_lo = 1'b1;
    poll_status(NearLo | NearHi | Lock, NearLo | Lock, 40, cycles);
    check($sformatf("near_lo: STATUS bit 6 after %0d reg_clk cycles, lock held", cycles), cycles > 0);
    near_lo = 1'b0;
    #0.41 near_hi = 1'b1;
    poll_status(NearLo | NearHi | Lock, NearHi | Lock, 40, cycles);
    check($sformatf("near_hi: STATUS bit 7 after %0d reg_clk cycles, lock held", cycles), cycles > 0);
    near_hi = 1'b0;
    poll_status(NearLo | NearHi, 8'h00, 40, cycles);
    repeat (200) @(negedge reg_clk);
    read_register(AddrStatus, status_word);
    read_register(AddrBand, data);
    check($sformatf("near flags cleared: STATUS 0x%h, no band step (band %0d)", status_word, data),
          cycles > 0 && status_word == Lock && data == 8'd4);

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
