// dll_ctrl for d_cosim

module dll_ctrl_cosim #(parameter int TrialCycles = 8, LockReads = 16, LossReads = 64,
                        SettleReads = 256, MaxSearches = 3)
  // d_cosim lists din[19] first: clk rst_n enable band_override band_forced[3:0] s0..s8 el win_lo win_hi
  (input  logic [19:0] din,
   // d_cosim lists dout[8] first: hold en band[3:0] lock lol cal_fail
   output logic [8:0] dout);

  logic [8:0] sample;
  logic [1:0] searches;

  // Unpack the sampler word, s0 first
  for (genvar k = 0; k < 9; k++) begin : gen_sample
    assign sample[k] = din[11-k];
  end

  dll_ctrl #(.TrialCycles(TrialCycles), .LockReads(LockReads), .LossReads(LossReads),
             .SettleReads(SettleReads), .MaxSearches(MaxSearches)) ctrl
    (.clk(din[19]), .rst_n(din[18]), .enable(din[17]), .restart(1'b0),
     .band_override(din[16]), .band_forced(din[15:12]), .sample,
     .early_late(din[2]), .win_lo(din[1]), .win_hi(din[0]),
     .hold(dout[8]), .en(dout[7]), .band(dout[6:3]),
     .lock(dout[2]), .lol(dout[1]), .cal_fail(dout[0]), .searches);

  // The search count has no pin in the analog deck
  logic unused_searches;
  assign unused_searches = ^searches;

endmodule
