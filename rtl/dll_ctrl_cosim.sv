// dll_ctrl for d_cosim

module dll_ctrl_cosim #(parameter int TrialCycles = 8, LockReads = 16, LossReads = 64,
                        SettleReads = 640, MaxSearches = 3)
  // d_cosim lists din[33] first: clk rst_n enable band_override band_forced[3:0] s0..s8 el win_lo win_hi
  // offset_override offset_forced[7:0] early rail_lo rail_hi near_lo near_hi
  (input  logic [33:0] din,
   // d_cosim lists dout[22] first: hold en band[3:0] lock lol cal_fail trim_ref[6:0] trim_fb[6:0]
   output logic [22:0] dout);

  logic [8:0] sample;
  logic [1:0] searches;
  logic [7:0] offset_code;
  logic status_near_lo, status_near_hi;

  // Unpack the sampler word, s0 first
  for (genvar k = 0; k < 9; k++) begin : gen_sample
    assign sample[k] = din[25-k];
  end

  dll_ctrl #(.TrialCycles(TrialCycles), .LockReads(LockReads), .LossReads(LossReads),
             .SettleReads(SettleReads), .MaxSearches(MaxSearches)) ctrl
    (.clk(din[33]), .rst_n(din[32]), .enable(din[31]), .restart(1'b0),
     .band_override(din[30]), .band_forced(din[29:26]), .sample,
     .early_late(din[16]), .win_lo(din[15]), .win_hi(din[14]),
     .offset_override(din[13]), .offset_forced(din[12:5]),
     .early(din[4]), .rail_lo(din[3]), .rail_hi(din[2]), .near_lo(din[1]), .near_hi(din[0]),
     .hold(dout[22]), .en(dout[21]), .band(dout[20:17]),
     .lock(dout[16]), .lol(dout[15]), .cal_fail(dout[14]),
     .trim_ref(dout[13:7]), .trim_fb(dout[6:0]), .offset_code, .searches, .status_near_lo, .status_near_hi);

  // The search count, the code word and the status flags have no pin in the analog deck
  logic unused_outputs;
  assign unused_outputs = ^{searches, offset_code, status_near_lo, status_near_hi};

endmodule
