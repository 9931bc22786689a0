module round_divider #(
  parameter int unsigned NumeratorWidth   = 13,
  parameter int unsigned DenominatorWidth = 13
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,
  input  logic                        clear_i,
  input  logic                        start_i,
  input  logic [NumeratorWidth-1:0]   numerator_i,
  input  logic [DenominatorWidth-1:0] denominator_i,
  output logic                        done_o,
  output logic [4:0]                  code_o
);

  // round half up is floor((2n + d) / 2d) for positive n and d
  localparam int unsigned DividendWidth =
      (NumeratorWidth > DenominatorWidth ? NumeratorWidth : DenominatorWidth) + 2;
  localparam int unsigned DivisorWidth = DenominatorWidth + 1;
  localparam int unsigned StepWidth    = $clog2(DividendWidth + 1);

  logic                     busy_q, busy_d;
  logic [StepWidth-1:0]     steps_q, steps_d;
  logic [DividendWidth-1:0] quotient_q, quotient_d;
  logic [DivisorWidth:0]    remainder_q, remainder_d;
  logic [DivisorWidth-1:0]  divisor_q, divisor_d;
  logic [DivisorWidth:0]    shifted;
  logic                     done_d, done_q;
  logic [4:0]               code_d, code_q;

  assign shifted = {remainder_q[DivisorWidth-1:0], quotient_q[DividendWidth-1]};

  always_comb begin
    busy_d      = busy_q;
    steps_d     = steps_q;
    quotient_d  = quotient_q;
    remainder_d = remainder_q;
    divisor_d   = divisor_q;
    done_d      = 1'b0;
    code_d      = code_q;

    if (start_i) begin
      busy_d      = 1'b1;
      steps_d     = StepWidth'(DividendWidth);
      quotient_d  = (DividendWidth'(numerator_i) << 1) + DividendWidth'(denominator_i);
      remainder_d = '0;
      divisor_d   = DivisorWidth'(denominator_i) << 1;
    end else if (busy_q) begin
      if (shifted >= {1'b0, divisor_q}) begin
        remainder_d = shifted - {1'b0, divisor_q};
        quotient_d  = {quotient_q[DividendWidth-2:0], 1'b1};
      end else begin
        remainder_d = shifted;
        quotient_d  = {quotient_q[DividendWidth-2:0], 1'b0};
      end
      steps_d = steps_q - StepWidth'(1);
      if (steps_q == StepWidth'(1)) begin
        busy_d = 1'b0;
        done_d = 1'b1;
        if (quotient_d > DividendWidth'(31)) begin
          code_d = 5'd31;
        end else if (quotient_d == '0) begin
          code_d = 5'd1;
        end else begin
          code_d = quotient_d[4:0];
        end
      end
    end

    if (clear_i) begin
      busy_d = 1'b0;
      done_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q      <= 1'b0;
      steps_q     <= '0;
      quotient_q  <= '0;
      remainder_q <= '0;
      divisor_q   <= '0;
      done_q      <= 1'b0;
      code_q      <= 5'd1;
    end else begin
      busy_q      <= busy_d;
      steps_q     <= steps_d;
      quotient_q  <= quotient_d;
      remainder_q <= remainder_d;
      divisor_q   <= divisor_d;
      done_q      <= done_d;
      code_q      <= code_d;
    end
  end

  assign done_o = done_q;
  assign code_o = code_q;

endmodule
