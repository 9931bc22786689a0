module count_meter #(
  parameter int unsigned CountWidth = 15,
  parameter int unsigned Window     = 2048,
  parameter int unsigned LongWindow = 16384
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,
  input  logic                  start_i,
  input  logic                  long_i,
  input  logic                  quiet_i,
  input  logic [CountWidth-1:0] fb_count_i,
  output logic                  done_o,
  output logic [CountWidth-1:0] count_o
);

  localparam int unsigned TimerWidth = $clog2(LongWindow > Window ? LongWindow : Window);

  typedef enum logic [1:0] {
    MeterIdle,
    MeterWait,
    MeterCount
  } meter_state_e;

  meter_state_e state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic [CountWidth-1:0] first_q, first_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic done_d, done_q;

  always_comb begin
    state_d = state_q;
    timer_d = timer_q;
    first_d = first_q;
    count_d = count_q;
    done_d  = 1'b0;

    unique case (state_q)
      MeterIdle: begin
        if (start_i) begin
          state_d = MeterWait;
        end
      end

      MeterWait: begin
        if (quiet_i) begin
          first_d = fb_count_i;
          timer_d = long_i ? TimerWidth'(LongWindow - 1) : TimerWidth'(Window - 1);
          state_d = MeterCount;
        end
      end

      MeterCount: begin
        if (timer_q == '0) begin
          count_d = fb_count_i - first_q;
          done_d  = 1'b1;
          state_d = MeterIdle;
        end else begin
          timer_d = timer_q - TimerWidth'(1);
        end
      end

      default: state_d = MeterIdle;
    endcase

    if (clear_i) begin
      state_d = MeterIdle;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= MeterIdle;
      timer_q <= '0;
      first_q <= '0;
      count_q <= '0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      timer_q <= timer_d;
      first_q <= first_d;
      count_q <= count_d;
      done_q  <= done_d;
    end
  end

  assign done_o  = done_q;
  assign count_o = count_q;

endmodule
