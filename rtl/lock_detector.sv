module lock_detector #(
  parameter int unsigned CountWidth = 15
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  enable_i,
  input  logic [CountWidth-1:0] fb_count_i,
  input  logic                  vint_low_i,
  input  logic                  vint_high_i,
  output logic                  locked_o,
  output logic                  loss_o
);

  localparam int unsigned WindowWidth = 8;
  localparam int unsigned LockWindows = 16;

  logic [CountWidth-1:0]  ref_count_q;
  logic [WindowWidth-1:0] window_q, window_d;
  logic [CountWidth-1:0]  reference_q, reference_d;
  logic                   referenced_q, referenced_d;
  logic [4:0]             good_q, good_d;
  logic                   locked_q, locked_d;
  logic                   loss_q, loss_d;
  logic [CountWidth-1:0]  phase;
  logic [CountWidth-1:0]  deviation;
  logic                   near;

  // fb less ref is the phase in whole cycles; only its change matters
  assign phase     = fb_count_i - ref_count_q;
  assign deviation = phase - reference_q;
  assign near      = deviation == '0 || deviation == CountWidth'(1) || deviation == '1;

  always_comb begin
    window_d     = window_q + WindowWidth'(1);
    reference_d  = reference_q;
    referenced_d = referenced_q;
    good_d       = good_q;
    locked_d     = locked_q;
    loss_d       = 1'b0;

    if (!enable_i) begin
      window_d     = '0;
      referenced_d = 1'b0;
      good_d       = '0;
      locked_d     = 1'b0;
    end else if (locked_q && (vint_low_i || vint_high_i)) begin
      locked_d     = 1'b0;
      loss_d       = 1'b1;
      referenced_d = 1'b0;
      good_d       = '0;
    end else if (window_q == '1) begin
      if (!referenced_q) begin
        reference_d  = phase;
        referenced_d = 1'b1;
        good_d       = '0;
      end else if (locked_q) begin
        if (!near) begin
          locked_d     = 1'b0;
          loss_d       = 1'b1;
          referenced_d = 1'b0;
          good_d       = '0;
        end
      end else if (near) begin
        // lock also needs the phase back at the first window's, since a steady frequency error
        // can stay within one count for all 16 windows
        if (good_q != 5'(LockWindows)) begin
          good_d = good_q + 5'd1;
        end
        if (good_q >= 5'(LockWindows - 1) && deviation == '0) begin
          locked_d = 1'b1;
        end
      end else begin
        // a slip before lock takes this window as the new reference
        reference_d = phase;
        good_d      = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_count_q  <= '0;
      window_q     <= '0;
      reference_q  <= '0;
      referenced_q <= 1'b0;
      good_q       <= '0;
      locked_q     <= 1'b0;
      loss_q       <= 1'b0;
    end else begin
      ref_count_q  <= ref_count_q + CountWidth'(1);
      window_q     <= window_d;
      reference_q  <= reference_d;
      referenced_q <= referenced_d;
      good_q       <= good_d;
      locked_q     <= locked_d;
      loss_q       <= loss_d;
    end
  end

  assign locked_o = locked_q;
  assign loss_o   = loss_q;

endmodule
