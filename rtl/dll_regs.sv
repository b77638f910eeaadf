// DLL register block

module dll_regs
  (input  logic clk, rst_n,
   input  logic [2:0] addr,
   input  logic write,
   input  logic [7:0] write_data,
   output logic [7:0] read_data,
   output logic enable, restart, band_override, offset_override,
   output logic [3:0] band_forced,
   output logic [8:0] offset_forced,
   input  logic [3:0] band,
   input  logic [8:0] offset_code,
   input  logic lock, lol, cal_fail, clock_lost,
   input  logic [1:0] searches,
   input  logic near_lo, near_hi,
   output logic [5:0] lane0_code, lane1_code, lane2_code, lane3_code);

  localparam logic [2:0] AddrCtrl = 3'd0;
  localparam logic [2:0] AddrBand = 3'd1;
  localparam logic [2:0] AddrStatus = 3'd2;
  localparam logic [2:0] AddrLane0 = 3'd3;
  localparam logic [2:0] AddrLane1 = 3'd4;
  localparam logic [2:0] AddrLane2 = 3'd5;
  localparam logic [2:0] AddrLane3 = 3'd6;
  localparam logic [2:0] AddrOffset = 3'd7;

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      restart <= 1'b0;
      band_override <= 1'b0;
      offset_override <= 1'b0;
      band_forced <= '0;
      offset_forced <= '0;
      lane0_code <= '0;
      lane1_code <= '0;
      lane2_code <= '0;
      lane3_code <= '0;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (addr)
          AddrCtrl: begin
            enable <= write_data[0];
            restart <= write_data[1];
            band_override <= write_data[2];
            offset_override <= write_data[3];
            offset_forced[8] <= write_data[4];
          end
          AddrBand: band_forced <= write_data[3:0];
          AddrLane0: lane0_code <= write_data[5:0];
          AddrLane1: lane1_code <= write_data[5:0];
          AddrLane2: lane2_code <= write_data[5:0];
          AddrLane3: lane3_code <= write_data[5:0];
          AddrOffset: offset_forced[7:0] <= write_data;
          default: ;
        endcase
      end
    end
  end

  // Read, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (addr)
        AddrCtrl: read_data <= {3'd0, offset_code[8], offset_override, band_override, 1'b0, enable};
        AddrBand: read_data <= {4'd0, band};
        AddrStatus: read_data <= {near_hi, near_lo, clock_lost, searches, cal_fail, lol, lock};
        AddrLane0: read_data <= {2'd0, lane0_code};
        AddrLane1: read_data <= {2'd0, lane1_code};
        AddrLane2: read_data <= {2'd0, lane2_code};
        AddrLane3: read_data <= {2'd0, lane3_code};
        AddrOffset: read_data <= offset_code[7:0];
      endcase
    end
  end

endmodule
