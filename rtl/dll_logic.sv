// DLL logic top

module dll_logic #(parameter int ClockTimeout = 256)
  (input  logic reg_clk, clk, rst_n,
   input  logic [2:0] addr,
   input  logic write,
   input  logic [7:0] write_data,
   output logic [7:0] read_data,
   input  logic [8:0] sample,
   input  logic early_late, win_lo, win_hi,
   input  logic early,
   input  logic rail_lo, rail_hi, near_lo, near_hi,
   output logic hold, en,
   output logic [3:0] band,
   output logic [7:0] trim_ref, trim_fb,
   output logic [5:0] lane0_code, lane1_code, lane2_code, lane3_code);

  // Release reset in each domain
  logic [1:0] reg_reset_sync, lg_reset_sync;
  logic reg_rst_n, lg_rst_n;

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) reg_reset_sync <= '0;
    else reg_reset_sync <= {reg_reset_sync[0], 1'b1};
  end
  assign reg_rst_n = reg_reset_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lg_reset_sync <= '0;
    else lg_reset_sync <= {lg_reset_sync[0], 1'b1};
  end
  assign lg_rst_n = lg_reset_sync[1];

  // Register side, on reg_clk
  logic enable, restart, band_override, offset_override;
  logic [3:0] band_forced;
  logic [8:0] offset_forced, offset_code;
  logic lock, lol, cal_fail, clock_lost, status_near_lo, status_near_hi;
  logic [1:0] searches;
  logic [3:0] status_band;

  dll_regs regs
    (.clk(reg_clk), .rst_n(reg_rst_n), .addr, .write, .write_data, .read_data,
     .enable, .restart, .band_override, .offset_override, .band_forced, .offset_forced,
     .band(status_band), .offset_code, .lock, .lol, .cal_fail, .clock_lost, .searches,
     .near_lo(status_near_lo), .near_hi(status_near_hi), .lane0_code, .lane1_code, .lane2_code, .lane3_code);

  // Crossings
  logic lg_enable, lg_restart, lg_band_override, lg_offset_override;
  logic [3:0] lg_band_forced;
  logic [8:0] lg_offset_forced, lg_offset_code;
  logic lg_lock, lg_lol, lg_cal_fail, lg_near_lo, lg_near_hi;
  logic [1:0] lg_searches;

  dll_cdc #(.ClockTimeout(ClockTimeout)) cdc
    (.reg_clk, .reg_rst_n, .lg_clk(clk), .lg_rst_n,
     .enable, .restart, .band_override, .offset_override, .band_forced, .offset_forced,
     .lg_enable, .lg_restart, .lg_band_override, .lg_offset_override, .lg_band_forced, .lg_offset_forced,
     .lg_lock, .lg_lol, .lg_cal_fail, .lg_near_lo, .lg_near_hi, .lg_searches, .lg_band(band), .lg_offset_code,
     .lock, .lol, .cal_fail, .clock_lost, .near_lo(status_near_lo), .near_hi(status_near_hi), .searches,
     .band(status_band), .offset_code);

  // Controller, on clk_lg
  dll_ctrl ctrl
    (.clk, .rst_n(lg_rst_n), .enable(lg_enable), .restart(lg_restart),
     .band_override(lg_band_override), .band_forced(lg_band_forced),
     .offset_override(lg_offset_override), .offset_forced(lg_offset_forced),
     .sample, .early_late, .win_lo, .win_hi, .early, .rail_lo, .rail_hi, .near_lo, .near_hi,
     .hold, .en, .band, .trim_ref, .trim_fb, .offset_code(lg_offset_code), .lock(lg_lock), .lol(lg_lol), .cal_fail(lg_cal_fail),
     .searches(lg_searches), .status_near_lo(lg_near_lo), .status_near_hi(lg_near_hi));

endmodule
