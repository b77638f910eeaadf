// dll_ctrl for d_cosim

module dll_ctrl_cosim #(parameter int TrialCycles = 8, LockReads = 16, LossReads = 64,
                        SettleReads = 700, MaxSearches = 3)
  // d_cosim lists din[34] first: clk rst_n enable band_override band_forced[3:0] s0..s8 el win_lo win_hi
  // offset_override offset_forced[8:0] early rail_lo rail_hi near_lo near_hi
  (input  logic [34:0] din,
   // d_cosim lists dout[24] first: hold en band[3:0] lock lol cal_fail trim_ref[7:0] trim_fb[7:0]
   output logic [24:0] dout);

  logic [8:0] sample;
  logic [1:0] searches;
  logic [8:0] offset_code;
  logic status_near_lo, status_near_hi;

  // Unpack the sampler word, s0 first
  for (genvar k = 0; k < 9; k++) begin : gen_sample
    assign sample[k] = din[26-k];
  end

  dll_ctrl #(.TrialCycles(TrialCycles), .LockReads(LockReads), .LossReads(LossReads),
             .SettleReads(SettleReads), .MaxSearches(MaxSearches)) ctrl
    (.clk(din[34]), .rst_n(din[33]), .enable(din[32]), .restart(1'b0),
     .band_override(din[31]), .band_forced(din[30:27]), .sample,
     .early_late(din[17]), .win_lo(din[16]), .win_hi(din[15]),
     .offset_override(din[14]), .offset_forced(din[13:5]),
     .early(din[4]), .rail_lo(din[3]), .rail_hi(din[2]), .near_lo(din[1]), .near_hi(din[0]),
     .hold(dout[24]), .en(dout[23]), .band(dout[22:19]),
     .lock(dout[18]), .lol(dout[17]), .cal_fail(dout[16]),
     .trim_ref(dout[15:8]), .trim_fb(dout[7:0]), .offset_code, .searches, .status_near_lo, .status_near_hi);

  // The search count, the code word and the status flags have no pin in the analog deck
  logic unused_outputs;
  assign unused_outputs = ^{searches, offset_code, status_near_lo, status_near_hi};

endmodule
