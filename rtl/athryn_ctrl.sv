module athryn_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,

  input  logic       vint_low,
  input  logic       vint_high,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic [4:0] band,
  output logic [4:0] icode,
  output logic [4:0] pcode,
  output logic [1:0] mode,
  output logic [1:0] hold_sel,
  output logic       pfd_en,
  output logic       cal_up_i,
  output logic       cal_dn_i,
  output logic       cal_up_p,
  output logic       cal_dn_p,
  output logic       locked,
  output logic       lost,
  output logic       cal_fail,

  output logic       ssc_en,
  output logic [1:0] ssc_step
);

  localparam int unsigned CountWidth = 15;

  logic                  ref_rst_n;
  logic                  fb_rst_n;
  logic [CountWidth-1:0] fb_gray;
  logic [CountWidth-1:0] fb_count;
  logic [1:0]            vint_flags;

  logic                  restart;
  logic                  restart_on_loss;
  logic [4:0]            band_min;
  logic [11:0]           kp;
  logic [7:0]            ki;
  logic [4:0]            pcode_default;
  logic [4:0]            icode_default;
  logic                  closed;
  logic                  loss;
  logic [2:0]            step;
  logic [CountWidth-1:0] last_count;
  logic [7:0]            prop_difference;
  logic [7:0]            int_difference;
  logic                  ssc_active;
  logic [3:0]            ssc_spread;

  // resets
  reset_sync u_ref_reset (
    .clk_i  (ref_clk),
    .rst_ni (rst_n),
    .rst_no (ref_rst_n)
  );

  reset_sync u_fb_reset (
    .clk_i  (fb_clk),
    .rst_ni (rst_n),
    .rst_no (fb_rst_n)
  );

  // fb count, crossed to ref_clk in Gray code
  fb_counter #(
    .Width (CountWidth)
  ) u_fb_counter (
    .clk_i  (fb_clk),
    .rst_ni (fb_rst_n),
    .gray_o (fb_gray)
  );

  gray_sync #(
    .Width (CountWidth)
  ) u_fb_sync (
    .clk_i    (ref_clk),
    .rst_ni   (ref_rst_n),
    .gray_i   (fb_gray),
    .binary_o (fb_count)
  );

  bit_sync #(
    .Width (2)
  ) u_vint_sync (
    .clk_i  (ref_clk),
    .rst_ni (ref_rst_n),
    .d_i    ({vint_high, vint_low}),
    .q_o    (vint_flags)
  );

  ctrl_regs #(
    .CountWidth (CountWidth)
  ) u_regs (
    .clk_i             (ref_clk),
    .rst_ni            (ref_rst_n),
    .addr_i            (reg_addr),
    .wdata_i           (reg_wdata),
    .we_i              (reg_we),
    .rdata_o           (reg_rdata),
    .locked_i          (locked),
    .closed_i          (closed),
    .loss_i            (loss),
    .cal_fail_i        (cal_fail),
    .step_i            (step),
    .band_i            (band),
    .pcode_i           (pcode),
    .icode_i           (icode),
    .last_count_i      (last_count),
    .prop_difference_i (prop_difference),
    .int_difference_i  (int_difference),
    .restart_o         (restart),
    .restart_on_loss_o (restart_on_loss),
    .mode_o            (mode),
    .band_min_o        (band_min),
    .kp_o              (kp),
    .ki_o              (ki),
    .pcode_default_o   (pcode_default),
    .icode_default_o   (icode_default),
    .lost_o            (lost),
    .ssc_active_o      (ssc_active),
    .ssc_spread_o      (ssc_spread)
  );

  cal_sequencer #(
    .CountWidth (CountWidth)
  ) u_sequencer (
    .clk_i             (ref_clk),
    .rst_ni            (ref_rst_n),
    .restart_i         (restart),
    .loss_i            (loss),
    .restart_on_loss_i (restart_on_loss),
    .band_min_i        (band_min),
    .kp_i              (kp),
    .ki_i              (ki),
    .pcode_default_i   (pcode_default),
    .icode_default_i   (icode_default),
    .fb_count_i        (fb_count),
    .band_o            (band),
    .pcode_o           (pcode),
    .icode_o           (icode),
    .hold_sel_o        (hold_sel),
    .pfd_en_o          (pfd_en),
    .cal_up_int_o      (cal_up_i),
    .cal_dn_int_o      (cal_dn_i),
    .cal_up_prop_o     (cal_up_p),
    .cal_dn_prop_o     (cal_dn_p),
    .closed_o          (closed),
    .cal_fail_o        (cal_fail),
    .step_o            (step),
    .last_count_o      (last_count),
    .prop_difference_o (prop_difference),
    .int_difference_o  (int_difference)
  );

  lock_detector #(
    .CountWidth (CountWidth)
  ) u_lock (
    .clk_i       (ref_clk),
    .rst_ni      (ref_rst_n),
    .enable_i    (closed),
    .fb_count_i  (fb_count),
    .vint_low_i  (vint_flags[0]),
    .vint_high_i (vint_flags[1]),
    .locked_o    (locked),
    .loss_o      (loss)
  );

  // spread spectrum on fb_clk
  ssc_modulator u_ssc (
    .clk_i    (fb_clk),
    .rst_ni   (fb_rst_n),
    .enable_i (ssc_active),
    .spread_i (ssc_spread),
    .mode_i   (mode),
    .enable_o (ssc_en),
    .step_o   (ssc_step)
  );

endmodule
