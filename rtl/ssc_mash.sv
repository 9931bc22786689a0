module ssc_mash #(
  parameter int unsigned Width = 22
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             restart_i,
  input  logic [Width-1:0] fraction_i,
  output logic [1:0]       step_o
);

  // x^15 + x^14 + 1, maximal length, shifted four times a cycle for a four-bit dither
  localparam int unsigned LfsrWidth   = 15;
  localparam int unsigned DitherWidth = 4;
  localparam logic [LfsrWidth-1:0] LfsrSeed = LfsrWidth'(1);

  logic [LfsrWidth-1:0]   lfsr_q, lfsr_d, lfsr_next;
  logic [DitherWidth-1:0] dither;
  logic [Width-1:0]       first_q, first_d;
  logic                   first_carry_q, first_carry_d;
  logic                   first_carry_late_q;
  logic [Width-1:0]       second_q, second_d;
  logic                   second_carry_q, second_carry_d;
  logic                   second_carry_late_q;
  logic [1:0]             primed_q;
  logic [Width:0]         first_sum;
  logic [Width:0]         second_sum;

  // dither on the low bits: the four new bits, the first of them the most significant
  always_comb begin
    lfsr_next = lfsr_q;
    for (int unsigned shift = 0; shift < DitherWidth; shift++) begin
      lfsr_next = {lfsr_next[LfsrWidth-2:0], lfsr_next[LfsrWidth-1] ^ lfsr_next[LfsrWidth-2]};
    end
  end

  assign dither = lfsr_next[DitherWidth-1:0];

  // each stage takes a cycle of its own, so that no path holds more than one adder: the first stage
  // runs two cycles ahead of the output and the second one cycle, and a restart primes them in turn
  assign first_sum  = {1'b0, first_q} + {1'b0, fraction_i} + (Width + 1)'(dither);
  assign second_sum = {1'b0, second_q} + {1'b0, first_q};

  // the step code is minus c1 + c2 - c2[n-1]: -2 to +1 in two bits, two's complement
  assign step_o = primed_q[1] ? 2'(second_carry_late_q) - 2'(first_carry_late_q) - 2'(second_carry_q) : 2'd0;

  always_comb begin
    lfsr_d         = lfsr_next;
    first_d        = first_sum[Width-1:0];
    first_carry_d  = first_sum[Width];
    second_d       = second_q;
    second_carry_d = second_carry_q;
    if (primed_q[0]) begin
      second_d       = second_sum[Width-1:0];
      second_carry_d = second_sum[Width];
    end
    if (restart_i) begin
      lfsr_d         = LfsrSeed;
      first_d        = '0;
      first_carry_d  = 1'b0;
      second_d       = '0;
      second_carry_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lfsr_q              <= LfsrSeed;
      first_q             <= '0;
      first_carry_q       <= 1'b0;
      first_carry_late_q  <= 1'b0;
      second_q            <= '0;
      second_carry_q      <= 1'b0;
      second_carry_late_q <= 1'b0;
      primed_q            <= 2'b00;
    end else begin
      lfsr_q              <= lfsr_d;
      first_q             <= first_d;
      first_carry_q       <= first_carry_d;
      first_carry_late_q  <= restart_i ? 1'b0 : first_carry_q;
      second_q            <= second_d;
      second_carry_q      <= second_carry_d;
      second_carry_late_q <= restart_i ? 1'b0 : second_carry_q;
      primed_q            <= restart_i ? 2'b00 : {primed_q[0], 1'b1};
    end
  end

endmodule
