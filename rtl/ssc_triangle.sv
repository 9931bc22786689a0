module ssc_triangle #(
  parameter int unsigned Width          = 32,
  parameter int unsigned IncrementWidth = 18,
  parameter int unsigned OutputWidth    = 22
) (
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic                      restart_i,
  input  logic [IncrementWidth-1:0] increment_i,
  output logic [OutputWidth-1:0]    value_o
);

  localparam int unsigned HalfProfile = 6400;
  localparam int unsigned Profile     = 2 * HalfProfile;
  localparam int unsigned CountWidth  = $clog2(Profile);

  logic [CountWidth-1:0] count_q, count_d;
  logic [Width-1:0]      value_q, value_d;
  logic [Width-1:0]      addend_q, addend_d;
  logic [Width-1:0]      negative_q;
  logic                  rising_next;

  // the next cycle's addend comes from a flop, the increment or its two's complement, so that the
  // adder starts at the clock edge; a restart loads the first, rising one
  assign rising_next = count_q < CountWidth'(HalfProfile - 1) || count_q == CountWidth'(Profile - 1);

  always_comb begin
    if (restart_i) begin
      count_d  = '0;
      value_d  = '0;
      addend_d = Width'(increment_i);
    end else begin
      count_d  = (count_q == CountWidth'(Profile - 1)) ? '0 : count_q + CountWidth'(1);
      value_d  = value_q + addend_q;
      addend_d = rising_next ? Width'(increment_i) : negative_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q    <= '0;
      value_q    <= '0;
      addend_q   <= '0;
      negative_q <= '0;
    end else begin
      count_q    <= count_d;
      value_q    <= value_d;
      addend_q   <= addend_d;
      negative_q <= -Width'(increment_i);
    end
  end

  assign value_o = value_q[Width-1 -: OutputWidth];

endmodule
