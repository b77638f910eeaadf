// DLL logic top

module dll_logic
  (input  logic clk, rst_n,
   input  logic [2:0] addr,
   input  logic write,
   input  logic [7:0] write_data,
   output logic [7:0] read_data,
   input  logic [8:0] sample,
   input  logic early_late, win_lo, win_hi,
   output logic hold, en,
   output logic [3:0] band,
   output logic [5:0] lane0_code, lane1_code, lane2_code, lane3_code);

  logic enable, restart, band_override;
  logic [3:0] band_forced;
  logic lock, lol, cal_fail;
  logic [1:0] searches;

  dll_regs regs
    (.clk, .rst_n, .addr, .write, .write_data, .read_data,
     .enable, .restart, .band_override, .band_forced,
     .band, .lock, .lol, .cal_fail, .searches,
     .lane0_code, .lane1_code, .lane2_code, .lane3_code);

  dll_ctrl ctrl
    (.clk, .rst_n, .enable, .restart, .band_override, .band_forced,
     .sample, .early_late, .win_lo, .win_hi,
     .hold, .en, .band, .lock, .lol, .cal_fail, .searches);

endmodule
