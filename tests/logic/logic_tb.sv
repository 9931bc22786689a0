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
  logic       ssc_en;
  logic [1:0] ssc_step;

  int unsigned fb_half_fs = 1250000;
  logic        fb_follow = 1'b0;
  int          fb_skew_fs = 0;
  logic        oscillator = 1'b0;
  logic        follower = 1'b0;

  logic [56:0] probe;

  // a second modulator and a bare MASH on a gated copy of ref_clk, for the known-answer cases
  logic         alone_run = 1'b0;
  logic         alone_rst_n = 1'b1;
  logic         alone_clk;
  logic         alone_enable = 1'b0;
  logic [3:0]   alone_spread = 4'd0;
  logic [1:0]   alone_mode = 2'd1;
  logic         alone_en;
  logic [1:0]   alone_step;
  logic         mash_restart = 1'b1;
  logic [21:0]  mash_fraction = '0;
  logic [1:0]   mash_step;
  logic [383:0] alone_history = '0;
  logic [255:0] mash_history = '0;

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
    .cal_fail,
    .ssc_en,
    .ssc_step
  );

  ssc_modulator u_ssc_alone (
    .clk_i    (alone_clk),
    .rst_ni   (alone_rst_n),
    .enable_i (alone_enable),
    .spread_i (alone_spread),
    .mode_i   (alone_mode),
    .enable_o (alone_en),
    .step_o   (alone_step)
  );

  ssc_mash u_mash_alone (
    .clk_i      (alone_clk),
    .rst_ni     (alone_rst_n),
    .restart_i  (mash_restart),
    .fraction_i (mash_fraction),
    .step_o     (mash_step)
  );

  assign alone_clk = alone_run & ref_clk;

  // the last 128 cycles, newest lowest, so that cocotb reads once every 128 cycles: the modulator's
  // outputs as the previous edge left them, and the bare MASH's code of the cycle that the edge ends
  always @(posedge alone_clk) begin
    alone_history <= {alone_history[380:0], alone_en, alone_step};
    mash_history  <= {mash_history[253:0], mash_step};
  end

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
  assign probe = {ssc_en, ssc_step, u_ctrl.u_sequencer.u_meter.count_o, u_ctrl.u_sequencer.u_meter.done_o,
                  u_ctrl.u_sequencer.step_o, reg_rdata, cal_fail, lost, locked, cal_dn_p, cal_up_p,
                  cal_dn_i, cal_up_i, pfd_en, hold_sel, mode, pcode, icode, band};

endmodule
