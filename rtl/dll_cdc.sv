// Clock crossings and clk_lg monitor

module dll_cdc #(parameter int ClockTimeout = 256)
  (input  logic reg_clk, reg_rst_n,
   input  logic lg_clk, lg_rst_n,

   input  logic enable, restart, band_override, offset_override,
   input  logic [3:0] band_forced,
   input  logic [8:0] offset_forced,
   output logic lg_enable, lg_restart, lg_band_override, lg_offset_override,
   output logic [3:0] lg_band_forced,
   output logic [8:0] lg_offset_forced,

   input  logic lg_lock, lg_lol, lg_cal_fail, lg_near_lo, lg_near_hi,
   input  logic [1:0] lg_searches,
   input  logic [3:0] lg_band,
   input  logic [8:0] lg_offset_code,
   output logic lock, lol, cal_fail, clock_lost, near_lo, near_hi,
   output logic [1:0] searches,
   output logic [3:0] band,
   output logic [8:0] offset_code);

  localparam int TimeoutWidth = $clog2(ClockTimeout + 1);
  localparam logic [TimeoutWidth-1:0] TimeoutLast = TimeoutWidth'(ClockTimeout);

  // Control levels into clk_lg
  logic [6:0] control_meta, control_sync;
  always_ff @(posedge lg_clk or negedge lg_rst_n) begin
    if (!lg_rst_n) begin
      control_meta <= '0;
      control_sync <= '0;
    end else begin
      control_meta <= {enable, band_override, offset_override, band_forced};
      control_sync <= control_meta;
    end
  end
  assign {lg_enable, lg_band_override, lg_offset_override, lg_band_forced} = control_sync;

  // Hold the forced code while it crosses into clk_lg
  // The nine bits travel as one word under a toggle handshake, so that clk_lg never takes a
  // code that mixes an old and a new write.
  logic [8:0] forced_word;
  logic forced_request, forced_done;
  logic [1:0] forced_acknowledge;
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      forced_word <= '0;
      forced_request <= 1'b0;
      forced_acknowledge <= '0;
    end else begin
      forced_acknowledge <= {forced_acknowledge[0], forced_done};
      if (forced_request == forced_acknowledge[1] && forced_word != offset_forced) begin
        forced_word <= offset_forced;
        forced_request <= !forced_request;
      end
    end
  end

  // Capture the forced code in clk_lg
  logic [1:0] forced_sync;
  always_ff @(posedge lg_clk or negedge lg_rst_n) begin
    if (!lg_rst_n) begin
      forced_sync <= '0;
      forced_done <= 1'b0;
      lg_offset_forced <= '0;
    end else begin
      forced_sync <= {forced_sync[0], forced_request};
      if (forced_sync[1] != forced_done) begin
        lg_offset_forced <= forced_word;
        forced_done <= forced_sync[1];
      end
    end
  end

  // Restart as a toggle
  logic restart_toggle;
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) restart_toggle <= 1'b0;
    else if (restart) restart_toggle <= !restart_toggle;
  end

  // Turn the toggle back into a pulse
  logic [2:0] restart_sync;
  always_ff @(posedge lg_clk or negedge lg_rst_n) begin
    if (!lg_rst_n) restart_sync <= '0;
    else restart_sync <= {restart_sync[1:0], restart_toggle};
  end
  assign lg_restart = restart_sync[2] ^ restart_sync[1];

  // Echo the restart back to reg_clk
  // The echo takes three flops, one more than the status flags, so that lock and cal_fail as
  // cleared by the restart are already in place when the echo arrives.
  logic [2:0] restart_echo;
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) restart_echo <= '0;
    else restart_echo <= {restart_echo[1:0], restart_sync[2]};
  end

  // Status flags into reg_clk
  logic [4:0] flags_meta, flags_sync;
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      flags_meta <= '0;
      flags_sync <= '0;
    end else begin
      flags_meta <= {lg_lock, lg_lol, lg_cal_fail, lg_near_lo, lg_near_hi};
      flags_sync <= flags_meta;
    end
  end

  // Hold the status word while a transfer is open
  // band, searches and the offset code travel as one word that changes only while the handshake
  // is idle, because a search moves the band and the code by several bits at once and gray code
  // would not make it safe.
  logic [14:0] word_lg;
  logic word_request, request_done;
  logic [1:0] acknowledge_sync;
  always_ff @(posedge lg_clk or negedge lg_rst_n) begin
    if (!lg_rst_n) begin
      word_lg <= '0;
      word_request <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], request_done};
      if (word_request == acknowledge_sync[1] && word_lg != {lg_offset_code, lg_searches, lg_band}) begin
        word_lg <= {lg_offset_code, lg_searches, lg_band};
        word_request <= !word_request;
      end
    end
  end

  // Capture the word in reg_clk
  logic [1:0] request_sync;
  logic [14:0] word_reg;
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      request_sync <= '0;
      request_done <= 1'b0;
      word_reg <= '0;
    end else begin
      request_sync <= {request_sync[0], word_request};
      if (request_sync[1] != request_done) begin
        word_reg <= word_lg;
        request_done <= request_sync[1];
      end
    end
  end

  // Echo a probe through clk_lg
  // The clk_lg flop toggles only when it sees the probe change. A free-running toggle would
  // alias to a constant when reg_clk is a sub-multiple of clk_lg / 2, and read as a dead clock.
  logic probe;
  logic [1:0] probe_sync;
  logic probe_echo;
  always_ff @(posedge lg_clk or negedge lg_rst_n) begin
    if (!lg_rst_n) begin
      probe_sync <= '0;
      probe_echo <= 1'b0;
    end else begin
      probe_sync <= {probe_sync[0], probe};
      probe_echo <= probe_sync[1];
    end
  end

  // Time the echo
  logic [1:0] echo_sync;
  logic [TimeoutWidth-1:0] wait_count;
  logic stopped;
  assign stopped = wait_count == TimeoutLast;
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      echo_sync <= '0;
      probe <= 1'b0;
      wait_count <= '0;
    end else begin
      echo_sync <= {echo_sync[0], probe_echo};
      if (echo_sync[1] == probe) begin
        probe <= !probe;
        wait_count <= '0;
      end else if (!stopped) begin
        wait_count <= wait_count + 1'b1;
      end
    end
  end

  // Flag a lost clock until a restart comes back
  logic restart_written;
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      clock_lost <= 1'b0;
      restart_written <= 1'b0;
    end else if (!clock_lost) begin
      clock_lost <= stopped && enable;
      restart_written <= 1'b0;
    end else begin
      if (restart) restart_written <= 1'b1;
      if (restart_written && !stopped && restart_echo[2] == restart_toggle) begin
        clock_lost <= 1'b0;
        restart_written <= 1'b0;
      end
    end
  end

  // Drive the status
  assign lock = flags_sync[4] && !clock_lost;
  assign lol = flags_sync[3];
  assign cal_fail = flags_sync[2] || clock_lost;
  assign {near_lo, near_hi} = flags_sync[1:0];
  assign {offset_code, searches, band} = word_reg;

endmodule
