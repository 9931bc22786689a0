module ssc_modulator (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       enable_i,
  input  logic [3:0] spread_i,
  input  logic [1:0] mode_i,

  output logic       enable_o,
  output logic [1:0] step_o
);

  localparam int unsigned TriangleWidth  = 32;
  localparam int unsigned FractionWidth  = 22;
  localparam int unsigned IncrementWidth = 18;

  // the increment a cycle is 629 N s, since 3 N 312.5e-6 2^32 / 6400 is 629.15 N
  localparam int unsigned TriangleScale = 629;

  logic       enable_sync;
  logic [3:0] spread_sync;
  logic [1:0] mode_sync;
  logic       enable_q;
  logic [3:0] spread_q;
  logic [1:0] mode_q;
  logic       restart;
  logic       restart_q;
  logic       hold;
  logic       returning;

  logic [IncrementWidth-1:0] increment_q, increment_d;
  logic [FractionWidth-1:0]  fraction;
  logic [1:0]                step;
  logic                      active_q, active_d;
  logic [1:0]                step_q, step_d;
  logic [2:0]                position_q, position;
  logic [3:0]                position_sum;

  // quasi-static settings from ref_clk
  bit_sync #(
    .Width (7)
  ) u_sync (
    .clk_i,
    .rst_ni,
    .d_i    ({enable_i, spread_i, mode_i}),
    .q_o    ({enable_sync, spread_sync, mode_sync})
  );

  // any change of the settings restarts the profile, and the profile is held at its start while off;
  // the hold lasts a cycle more, for the new increment to reach the triangle's addend
  assign restart = !enable_sync || {enable_sync, spread_sync, mode_sync} != {enable_q, spread_q, mode_q};
  assign hold    = restart || restart_q;

  // 629 N s from a table of the 48 settings, which is shallower than the product
  always_comb begin
    increment_d = '0;
    for (int unsigned mode = 0; mode < 3; mode++) begin
      for (int unsigned spread = 0; spread < 16; spread++) begin
        if (mode_sync == 2'(mode) && spread_sync == 4'(spread)) begin
          increment_d = IncrementWidth'(TriangleScale * (14 + 2 * mode) * spread);
        end
      end
    end
  end

  ssc_triangle #(
    .Width          (TriangleWidth),
    .IncrementWidth (IncrementWidth),
    .OutputWidth    (FractionWidth)
  ) u_triangle (
    .clk_i,
    .rst_ni,
    .restart_i   (hold),
    .increment_i (increment_q),
    .value_o     (fraction)
  );

  ssc_mash #(
    .Width (FractionWidth)
  ) u_mash (
    .clk_i,
    .rst_ni,
    .restart_i  (hold),
    .fraction_i (fraction),
    .step_o     (step)
  );

  // the selector's position after the registered code, modulo six; position_q leaves that code out
  assign position_sum = {1'b0, position_q} + {{2{step_q[1]}}, step_q};

  always_comb begin
    if (position_sum[3]) begin
      position = 3'(position_sum + 4'd6);
    end else if (position_sum >= 4'd6) begin
      position = 3'(position_sum - 4'd6);
    end else begin
      position = 3'(position_sum);
    end
  end

  // the selector jumps to position 0 when ssc_en falls, so switching off first steps it back there
  // the shorter way, in at most two codes: 1 by -1, 2 by -2, 3 by -2 -1, 4 by +1 +1, 5 by +1
  assign returning = active_q && !enable_sync && position != 3'd0;

  always_comb begin
    active_d = enable_sync || returning;
    step_d   = hold ? 2'd0 : step;
    if (returning) begin
      unique case (position)
        3'd1:       step_d = 2'b11;
        3'd2, 3'd3: step_d = 2'b10;
        default:    step_d = 2'b01;
      endcase
    end
  end

  // the code registered at an fb edge applies to the period that starts there
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q    <= 1'b0;
      spread_q    <= 4'd0;
      mode_q      <= 2'd0;
      increment_q <= '0;
      restart_q   <= 1'b0;
      active_q    <= 1'b0;
      step_q      <= 2'd0;
      position_q  <= 3'd0;
    end else begin
      enable_q    <= enable_sync;
      spread_q    <= spread_sync;
      mode_q      <= mode_sync;
      increment_q <= increment_d;
      restart_q   <= restart;
      active_q    <= active_d;
      step_q      <= step_d;
      position_q  <= position;
    end
  end

  assign enable_o = active_q;
  assign step_o   = step_q;

endmodule
