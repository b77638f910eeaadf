// dll_logic reset test
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic reg_clk = 1'b0;
  logic rst_n;
  logic [2:0] addr = '0;
  logic write = 1'b0;
  logic [7:0] write_data = '0;
  logic [8:0] sample;
  logic early_late, win_lo, win_hi;
  logic early, rail_lo, rail_hi, near_lo, near_hi;
  logic [7:0] read_data;
  logic hold, en;
  logic [3:0] band;
  logic [7:0] trim_ref, trim_fb;
  logic [5:0] lane0_code, lane1_code, lane2_code, lane3_code;

  bit clock_on = 1'b0;
  bit reg_clock_on = 1'b0;
  int unknowns = 0;
  int mismatches = 0;

  dll_logic dut (.*);

  always #1 if (clock_on) clk = !clk;
  always #2.5 if (reg_clock_on) reg_clk = !reg_clk;

  // Count the output bits that are X or Z
  function automatic int unknown_bits(input logic [53:0] word);
    int count = 0;
    for (int i = 0; i < 54; i++)
      if (word[i] !== 1'b0 && word[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_outputs(input string phase);
    logic [53:0] word;
    int count;
    word = {read_data, hold, en, band, trim_ref, trim_fb, lane0_code, lane1_code, lane2_code, lane3_code};
    count = unknown_bits(word);
    unknowns += count;
    if (count != 0) $display("  %s: %0d output bits unknown (%b)", phase, count, word);
    if (word !== {8'd0, 1'b1, 1'b0, 4'd0, 16'd0, 24'd0}) begin
      mismatches++;
      $display("  %s: outputs %b differ from the reset values", phase, word);
    end else begin
      $display("  %s: outputs at their reset values", phase);
    end
  endtask

  string samples_mode;
  string clock_mode;

  initial begin
    if (!$value$plusargs("samples=%s", samples_mode)) samples_mode = "x";
    if (!$value$plusargs("clock=%s", clock_mode)) clock_mode = "held";
    $display("reset test, sampler inputs %s, clocks %s", samples_mode, clock_mode);

    // Drive the sampler inputs
    case (samples_mode)
      "0": {sample, early_late, win_lo, win_hi, early, rail_lo, rail_hi, near_lo, near_hi} = '0;
      "1": {sample, early_late, win_lo, win_hi, early, rail_lo, rail_hi, near_lo, near_hi} = '1;
      "x": {sample, early_late, win_lo, win_hi, early, rail_lo, rail_hi, near_lo, near_hi} = 'x;
      default: begin
        $display("unknown sampler mode %s", samples_mode);
        $finish;
      end
    endcase

    if (clock_mode != "held" && clock_mode != "running" && clock_mode != "dead") begin
      $display("unknown clock mode %s", clock_mode);
      $finish;
    end

    // Assert reset from an unknown level
    clock_on = (clock_mode == "running");
    reg_clock_on = (clock_mode == "running");
    #1 rst_n = 1'b0;
    #20;
    check_outputs("in reset");

    // Release reset, then start reg_clk, and clk_lg as the divider does
    rst_n = 1'b1;
    #0.5;
    check_outputs("after release");
    reg_clock_on = 1'b1;
    clock_on = (clock_mode != "dead");
    repeat (16) @(negedge reg_clk);
    check_outputs("after 16 register clocks");

    // Read every address through the idle port
    for (int a = 0; a < 8; a++) begin
      addr = 3'(a);
      @(negedge reg_clk);
      @(negedge reg_clk);
      if (unknown_bits({44'd0, read_data}) != 0) begin
        unknowns += unknown_bits({44'd0, read_data});
        $display("  address %0d reads %b", a, read_data);
      end
    end
    $display("  read all eight addresses");

    $display("reset_mismatches = %0d", mismatches);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
