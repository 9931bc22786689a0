`timescale 1ps / 1fs

module logic_tb;

  logic       ref_clk = 1'b0;
  logic       fb_clk;
  logic       rst_n = 1'b1;
  logic [1:0] vint_flags = 2'b00;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic [4:0] band, icode, pcode;
  logic [1:0] mode, hold_sel;
  logic       pfd_en, cal_up_i, cal_dn_i, cal_up_p, cal_dn_p;
  logic       locked, lost, cal_fail;

  int unsigned fb_half_fs = 1250000;
  logic        fb_follow = 1'b0;
  int          fb_skew_fs = 0;
  logic        oscillator = 1'b0;
  logic        follower = 1'b0;

  logic [53:0] probe;

  athryn_ctrl u_ctrl (
    .ref_clk,
    .fb_clk,
    .rst_n,
    .vint_low  (vint_flags[0]),
    .vint_high (vint_flags[1]),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .reg_rdata,
    .band,
    .icode,
    .pcode,
    .mode,
    .hold_sel,
    .pfd_en,
    .cal_up_i,
    .cal_dn_i,
    .cal_up_p,
    .cal_dn_p,
    .locked,
    .lost,
    .cal_fail
  );

  always #1250 ref_clk = ~ref_clk;

  always begin
    #(fb_half_fs / 1000.0);
    oscillator = ~oscillator;
  end

  // the follower rises fb_skew_fs from each rising edge of ref_clk, early or late
  always @(negedge ref_clk) begin
    follower <= #(1250 + fb_skew_fs / 1000.0) 1'b1;
  end

  always @(posedge ref_clk) begin
    follower <= #1250 1'b0;
  end

  assign fb_clk = fb_follow ? follower : oscillator;

  // every output and the count monitor in one word, read once a cycle
  assign probe = {u_ctrl.u_sequencer.u_meter.count_o, u_ctrl.u_sequencer.u_meter.done_o,
                  u_ctrl.u_sequencer.step_o, reg_rdata, cal_fail, lost, locked, cal_dn_p, cal_up_p,
                  cal_dn_i, cal_up_i, pfd_en, hold_sel, mode, pcode, icode, band};

endmodule
