module ctrl_regs
  import athryn_pkg::*;
#(
  parameter int unsigned CountWidth = 15
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

  input  logic [3:0]            addr_i,
  input  logic [7:0]            wdata_i,
  input  logic                  we_i,
  output logic [7:0]            rdata_o,

  input  logic                  locked_i,
  input  logic                  closed_i,
  input  logic                  loss_i,
  input  logic                  cal_fail_i,
  input  logic [2:0]            step_i,
  input  logic [4:0]            band_i,
  input  logic [4:0]            pcode_i,
  input  logic [4:0]            icode_i,
  input  logic [CountWidth-1:0] last_count_i,
  input  logic [7:0]            prop_difference_i,
  input  logic [7:0]            int_difference_i,

  output logic                  restart_o,
  output logic                  restart_on_loss_o,
  output logic [1:0]            mode_o,
  output logic [4:0]            band_min_o,
  output logic [11:0]           kp_o,
  output logic [7:0]            ki_o,
  output logic [4:0]            pcode_default_o,
  output logic [4:0]            icode_default_o,
  output logic                  lost_o,
  output logic                  ssc_active_o,
  output logic [3:0]            ssc_spread_o
);

  localparam logic [3:0] AddrControl      = 4'h0;
  localparam logic [3:0] AddrMode         = 4'h1;
  localparam logic [3:0] AddrStatus       = 4'h2;
  localparam logic [3:0] AddrBandMin      = 4'h3;
  localparam logic [3:0] AddrKpLow        = 4'h4;
  localparam logic [3:0] AddrKpHigh       = 4'h5;
  localparam logic [3:0] AddrKi           = 4'h6;
  localparam logic [3:0] AddrPcodeDefault = 4'h7;
  localparam logic [3:0] AddrIcodeDefault = 4'h8;
  localparam logic [3:0] AddrBand         = 4'h9;
  localparam logic [3:0] AddrPcode        = 4'hA;
  localparam logic [3:0] AddrIcode        = 4'hB;
  localparam logic [3:0] AddrCountLow     = 4'hC;
  localparam logic [3:0] AddrCountHigh    = 4'hD;
  localparam logic [3:0] AddrPropDiff     = 4'hE;
  localparam logic [3:0] AddrIntDiff      = 4'hF;

  // mode register fields, bit 7 reads 0
  localparam int unsigned ModeLsb      = 0;  // [1:0] N select, 0 to 2 for N 14, 16, 18
  localparam int unsigned SscEnableBit = 2;  // [2]   spread-spectrum enable
  localparam int unsigned SpreadLsb    = 3;  // [6:3] spread code s, peak down-spread s 312.5 ppm
  localparam int unsigned SpreadWidth  = 4;

  localparam logic [SpreadWidth-1:0] SpreadDefault = SpreadWidth'(15);

  logic        restart_on_loss_q;
  logic [1:0]  mode_q;
  logic        ssc_enable_q;
  logic [SpreadWidth-1:0] ssc_spread_q;
  logic        ssc_active_q, ssc_active_d;
  logic [1:0]  mode_write;
  logic        mode_change;
  logic [4:0]  band_min_q;
  logic [11:0] kp_q;
  logic [7:0]  ki_q;
  logic [4:0]  pcode_default_q;
  logic [4:0]  icode_default_q;
  logic        lost_q;
  logic        restart_q;
  logic [7:0]  rdata_q, rdata_d;
  logic [7:0]  mode_read;
  logic [15:0] count_wide;

  // writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      restart_on_loss_q <= 1'b1;
      mode_q            <= 2'd1;
      ssc_enable_q      <= 1'b0;
      ssc_spread_q      <= SpreadDefault;
      band_min_q        <= 5'd0;
      kp_q              <= KpDefault;
      ki_q              <= KiDefault;
      pcode_default_q   <= PcodeDefault;
      icode_default_q   <= IcodeDefault;
      restart_q         <= 1'b0;
    end else begin
      restart_q <= 1'b0;
      if (we_i) begin
        unique case (addr_i)
          AddrControl: begin
            restart_on_loss_q <= wdata_i[1];
            restart_q         <= wdata_i[0];
          end
          // mode 3 has no divider setting, so such a write is dropped whole
          AddrMode: begin
            if (mode_write != 2'd3) begin
              ssc_enable_q <= wdata_i[SscEnableBit];
              ssc_spread_q <= wdata_i[SpreadLsb +: SpreadWidth];
            end
            if (mode_change) begin
              mode_q    <= mode_write;
              restart_q <= 1'b1;
            end
          end
          AddrBandMin:      band_min_q      <= wdata_i[4:0];
          AddrKpLow:        kp_q[7:0]       <= wdata_i;
          AddrKpHigh:       kp_q[11:8]      <= wdata_i[3:0];
          AddrKi:           ki_q            <= wdata_i;
          AddrPcodeDefault: pcode_default_q <= wdata_i[4:0];
          AddrIcodeDefault: icode_default_q <= wdata_i[4:0];
          default: ;
        endcase
      end
    end
  end

  assign mode_write  = wdata_i[ModeLsb +: 2];
  assign mode_change = we_i && addr_i == AddrMode && mode_write != 2'd3 && mode_write != mode_q;

  // spread spectrum runs only in lock, and stops at the write or restart that starts a calibration
  assign ssc_active_d = ssc_enable_q && locked_i && closed_i && !restart_q && !mode_change;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ssc_active_q <= 1'b0;
    end else begin
      ssc_active_q <= ssc_active_d;
    end
  end

  // sticky loss of lock, cleared by writing one
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lost_q <= 1'b0;
    end else if (loss_i) begin
      lost_q <= 1'b1;
    end else if (we_i && addr_i == AddrStatus && wdata_i[1]) begin
      lost_q <= 1'b0;
    end
  end

  // reads
  assign count_wide = 16'(last_count_i);

  always_comb begin
    mode_read                           = 8'd0;
    mode_read[ModeLsb +: 2]             = mode_q;
    mode_read[SscEnableBit]             = ssc_enable_q;
    mode_read[SpreadLsb +: SpreadWidth] = ssc_spread_q;
  end

  always_comb begin
    unique case (addr_i)
      AddrControl:      rdata_d = {6'd0, restart_on_loss_q, 1'b0};
      AddrMode:         rdata_d = mode_read;
      // bit 3 reads spread spectrum as running: enabled, locked and closed
      AddrStatus:       rdata_d = {1'b0, step_i, ssc_active_q, cal_fail_i, lost_q, locked_i};
      AddrBandMin:      rdata_d = {3'd0, band_min_q};
      AddrKpLow:        rdata_d = kp_q[7:0];
      AddrKpHigh:       rdata_d = {4'd0, kp_q[11:8]};
      AddrKi:           rdata_d = ki_q;
      AddrPcodeDefault: rdata_d = {3'd0, pcode_default_q};
      AddrIcodeDefault: rdata_d = {3'd0, icode_default_q};
      AddrBand:         rdata_d = {3'd0, band_i};
      AddrPcode:        rdata_d = {3'd0, pcode_i};
      AddrIcode:        rdata_d = {3'd0, icode_i};
      AddrCountLow:     rdata_d = count_wide[7:0];
      AddrCountHigh:    rdata_d = count_wide[15:8];
      AddrPropDiff:     rdata_d = prop_difference_i;
      AddrIntDiff:      rdata_d = int_difference_i;
      default:          rdata_d = 8'd0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= 8'd0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign rdata_o           = rdata_q;
  assign restart_o         = restart_q;
  assign restart_on_loss_o = restart_on_loss_q;
  assign mode_o            = mode_q;
  assign band_min_o        = band_min_q;
  assign kp_o              = kp_q;
  assign ki_o              = ki_q;
  assign pcode_default_o   = pcode_default_q;
  assign icode_default_o   = icode_default_q;
  assign lost_o            = lost_q;
  assign ssc_active_o      = ssc_active_q;
  assign ssc_spread_o      = ssc_spread_q;

endmodule
