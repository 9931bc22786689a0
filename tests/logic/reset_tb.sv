`timescale 1ps / 1fs

module reset_tb;

  localparam int unsigned Cycles = 40000;
  localparam int unsigned Seed   = 20251;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       vint_low = 1'b0;
  logic       vint_high = 1'b0;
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

  int unsigned fb_half_fs = 1190000;
  int unsigned seed = Seed;
  logic [15:0] unknown_mask = '0;
  logic        watching = 1'b0;
  logic [15:0] known;

  athryn_ctrl u_ctrl (
    .ref_clk,
    .fb_clk,
    .rst_n,
    .vint_low,
    .vint_high,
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

  always #1250 ref_clk = ~ref_clk;

  always begin
    #(fb_half_fs / 1000.0);
    fb_clk = ~fb_clk;
  end

  string names [16] = '{"cal_fail", "lost", "locked", "cal_dn_p", "cal_up_p", "cal_dn_i",
                        "cal_up_i", "pfd_en", "hold_sel", "mode", "pcode", "icode", "band",
                        "reg_rdata", "ssc_en", "ssc_step"};

  // one bit for each output port
  always_comb begin
    known = {!$isunknown(ssc_step), !$isunknown(ssc_en), !$isunknown(reg_rdata), !$isunknown(band),
             !$isunknown(icode), !$isunknown(pcode), !$isunknown(mode), !$isunknown(hold_sel),
             !$isunknown(pfd_en), !$isunknown(cal_up_i), !$isunknown(cal_dn_i), !$isunknown(cal_up_p),
             !$isunknown(cal_dn_p), !$isunknown(locked), !$isunknown(lost), !$isunknown(cal_fail)};
  end

  always @(known or posedge ref_clk or negedge ref_clk or posedge fb_clk or negedge fb_clk) begin
    if (watching) begin
      #0;
      unknown_mask = unknown_mask | ~known;
    end
  end

  // stimulus
  initial begin
    #1000;
    rst_n = 1'b0;
    watching = 1'b1;
    repeat (8) @(posedge ref_clk);
    #300;
    rst_n = 1'b1;

    for (int cycle = 0; cycle < Cycles; cycle++) begin
      @(posedge ref_clk);
      #100;
      reg_we = 1'b0;
      if ($urandom(seed) % 64 == 0) begin
        reg_addr  = 4'($urandom(seed));
        reg_wdata = 8'($urandom(seed));
        reg_we    = 1'b1;
      end else begin
        reg_addr = 4'($urandom(seed));
      end
      if (cycle % 512 == 0) begin
        fb_half_fs = 1000000 + $urandom(seed) % 600000;
        vint_low   = ($urandom(seed) % 8) == 0;
        vint_high  = ($urandom(seed) % 8) == 0;
      end
      // a random fb never locks, so spread spectrum is forced on across the second reset
      if (cycle == Cycles / 4) begin
        force u_ctrl.ssc_active = 1'b1;
      end
      if (cycle == 3 * Cycles / 4) begin
        release u_ctrl.ssc_active;
      end
      if (cycle == Cycles / 2) begin
        rst_n = 1'b0;
        #700;
        rst_n = 1'b1;
      end
    end

    for (int port = 15; port >= 0; port--) begin
      $display("reset_tb port %0s %0d", names[port], unknown_mask[port]);
    end
    $display("reset_tb done");
    $finish;
  end

endmodule
