module gray_sync #(
  parameter int unsigned Width = 15
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] gray_i,
  output logic [Width-1:0] binary_o
);

  logic [Width-1:0] gray_synced;
  logic [Width-1:0] binary_d, binary_q;

  bit_sync #(
    .Width(Width)
  ) u_sync (
    .clk_i,
    .rst_ni,
    .d_i (gray_i),
    .q_o (gray_synced)
  );

  always_comb begin
    for (int i = 0; i < Width; i++) begin
      binary_d[i] = ^(gray_synced >> i);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
    end else begin
      binary_q <= binary_d;
    end
  end

  assign binary_o = binary_q;

endmodule
