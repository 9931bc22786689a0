module cal_sequencer
  import athryn_pkg::*;
#(
  parameter int unsigned CountWidth = 15
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

  input  logic                  restart_i,
  input  logic                  loss_i,
  input  logic                  restart_on_loss_i,
  input  logic [4:0]            band_min_i,
  input  logic [11:0]           kp_i,
  input  logic [7:0]            ki_i,
  input  logic [4:0]            pcode_default_i,
  input  logic [4:0]            icode_default_i,
  input  logic [CountWidth-1:0] fb_count_i,

  output logic [4:0]            band_o,
  output logic [4:0]            pcode_o,
  output logic [4:0]            icode_o,
  output logic [1:0]            hold_sel_o,
  output logic                  pfd_en_o,
  output logic                  cal_up_int_o,
  output logic                  cal_dn_int_o,
  output logic                  cal_up_prop_o,
  output logic                  cal_dn_prop_o,
  output logic                  closed_o,
  output logic                  cal_fail_o,
  output logic [2:0]            step_o,
  output logic [CountWidth-1:0] last_count_o,
  output logic [7:0]            prop_difference_o,
  output logic [7:0]            int_difference_o
);

  localparam int unsigned Window     = 2048;
  localparam int unsigned Target     = 2048;
  localparam int unsigned HoldWait   = 1200;
  localparam int unsigned SettleWait = 32;
  localparam int unsigned LockWait   = 1024;

  // the first count waits for the vcm buffer's filtered reference to settle after power-up
  localparam int unsigned PowerUpWait  = 16384;
  localparam int unsigned PowerUpWidth = $clog2(PowerUpWait) + 1;

  // fb_count_i trails fb_clk by the synchroniser and the Gray decode, so every wait is
  // lengthened by that much to keep the whole counted window clear of the change
  localparam int unsigned SyncLatency = 3;

  localparam logic [1:0] HoldFree = 2'd0;
  localparam logic [1:0] HoldLow  = 2'd1;
  localparam logic [1:0] HoldMid  = 2'd2;
  localparam logic [1:0] HoldHigh = 2'd3;

  localparam logic [4:0] StartBand = 5'd16;
  localparam logic [4:0] TrimCode  = 5'd4;

  localparam logic [CountWidth-1:0] TargetCount = CountWidth'(Target);

  typedef enum logic [4:0] {
    StStart,
    StSearchTrial,
    StSearchCount,
    StSearchEnd,
    StBandCount,
    StNeighbourCount,
    StReachLow,
    StReachHigh,
    StReachDecide,
    StPropUp,
    StPropDown,
    StPropDivide,
    StIntSettle,
    StIntFirst,
    StIntAdd,
    StIntSecond,
    StIntRestore,
    StIntDivide,
    StClosed,
    StFailed
  } state_e;

  state_e state_q, state_d;

  logic [4:0] band_q, band_d;
  logic [4:0] pcode_q, pcode_d;
  logic [4:0] icode_q, icode_d;
  logic [1:0] hold_q, hold_d;
  logic       pfd_en_q, pfd_en_d;
  logic       cal_up_int_q, cal_up_int_d;
  logic       cal_dn_int_q, cal_dn_int_d;
  logic       cal_up_prop_q, cal_up_prop_d;
  logic       cal_dn_prop_q, cal_dn_prop_d;
  logic       cal_fail_q, cal_fail_d;

  logic [4:0] code_q, code_d;
  logic [2:0] steps_left_q, steps_left_d;
  logic [4:0] trial;

  logic [CountWidth-1:0] band_count_q, band_count_d;
  logic                  band_counted_q, band_counted_d;
  logic [CountWidth-1:0] floor_count_q, floor_count_d;
  logic                  floor_counted_q, floor_counted_d;
  logic [CountWidth-1:0] first_count_q, first_count_d;
  logic [CountWidth-1:0] low_count_q, low_count_d;
  logic                  moved_q, moved_d;
  logic                  moved_slower_q, moved_slower_d;
  logic                  below_q, below_d;

  logic [CountWidth-1:0] prop_difference_q, prop_difference_d;
  logic [CountWidth-1:0] int_difference_q, int_difference_d;
  logic [10:0]           timer_q, timer_d;

  logic [10:0] since_hold_q, since_hold_d;
  logic [5:0]  since_change_q, since_change_d;
  logic        quiet;
  logic [PowerUpWidth-1:0] since_reset_q;
  logic                    powered;

  logic                  meter_start, meter_done, meter_long;
  logic [CountWidth-1:0] meter_count;
  logic                  divider_start, divider_done;
  logic [12:0]           divider_numerator;
  logic [12:0]           divider_denominator;
  logic [4:0]            divider_code;
  logic                  restart;

  function automatic logic [CountWidth-1:0] distance(logic [CountWidth-1:0] count);
    return (count >= TargetCount) ? count - TargetCount : TargetCount - count;
  endfunction

  function automatic logic positive(logic [CountWidth-1:0] difference);
    return !difference[CountWidth-1] && (difference != '0);
  endfunction

  function automatic logic [7:0] saturate(logic [CountWidth-1:0] difference);
    if (difference[CountWidth-1]) begin
      return 8'd0;
    end else if (difference > CountWidth'(255)) begin
      return 8'd255;
    end
    return difference[7:0];
  endfunction

  assign trial = code_q | (5'd1 << (steps_left_q - 3'd1));

  assign restart = restart_i || (loss_i && restart_on_loss_i && state_q == StClosed);

  // sequence
  always_comb begin
    state_d            = state_q;
    band_d             = band_q;
    pcode_d            = pcode_q;
    icode_d            = icode_q;
    hold_d             = hold_q;
    pfd_en_d           = pfd_en_q;
    cal_up_int_d       = cal_up_int_q;
    cal_dn_int_d       = cal_dn_int_q;
    cal_up_prop_d      = cal_up_prop_q;
    cal_dn_prop_d      = cal_dn_prop_q;
    cal_fail_d         = cal_fail_q;
    code_d             = code_q;
    steps_left_d       = steps_left_q;
    band_count_d       = band_count_q;
    band_counted_d     = band_counted_q;
    floor_count_d      = floor_count_q;
    floor_counted_d    = floor_counted_q;
    first_count_d      = first_count_q;
    low_count_d        = low_count_q;
    moved_d            = moved_q;
    moved_slower_d     = moved_slower_q;
    below_d            = below_q;
    prop_difference_d  = prop_difference_q;
    int_difference_d   = int_difference_q;
    timer_d            = timer_q;
    meter_start        = 1'b0;
    divider_start      = 1'b0;
    divider_numerator  = 13'(kp_i);
    divider_denominator = prop_difference_q[12:0];

    unique case (state_q)
      StStart: begin
        band_d          = (band_min_i > StartBand) ? band_min_i : StartBand;
        pcode_d         = pcode_default_i;
        icode_d         = icode_default_i;
        hold_d          = HoldMid;
        pfd_en_d        = 1'b0;
        cal_up_int_d    = 1'b0;
        cal_dn_int_d    = 1'b0;
        cal_up_prop_d   = 1'b0;
        cal_dn_prop_d   = 1'b0;
        cal_fail_d      = 1'b0;
        code_d          = 5'd0;
        steps_left_d    = 3'd5;
        band_counted_d  = 1'b0;
        floor_counted_d = 1'b0;
        moved_d         = 1'b0;
        moved_slower_d  = 1'b0;
        below_d         = 1'b0;
        state_d         = StSearchTrial;
      end

      // band search
      StSearchTrial: begin
        if (steps_left_q == 3'd0) begin
          state_d = StSearchEnd;
        end else if (trial < band_min_i) begin
          code_d         = trial;
          band_counted_d = 1'b0;
          steps_left_d   = steps_left_q - 3'd1;
        end else begin
          band_d      = trial;
          meter_start = 1'b1;
          state_d     = StSearchCount;
        end
      end

      StSearchCount: begin
        if (meter_done) begin
          if (meter_count >= TargetCount) begin
            code_d         = band_q;
            band_count_d   = meter_count;
            band_counted_d = 1'b1;
          end
          if (band_q == band_min_i) begin
            floor_count_d   = meter_count;
            floor_counted_d = 1'b1;
          end
          steps_left_d = steps_left_q - 3'd1;
          state_d      = StSearchTrial;
        end
      end

      // a band that no trial counted is counted before the compare
      StSearchEnd: begin
        if (code_q < band_min_i) begin
          code_d         = band_min_i;
          band_count_d   = floor_count_q;
          band_counted_d = floor_counted_q;
        end else if (code_q == 5'd31) begin
          band_d      = code_q;
          below_d     = band_count_q > TargetCount;
          hold_d      = HoldLow;
          meter_start = 1'b1;
          state_d     = StReachLow;
        end else if (!band_counted_q) begin
          band_d      = code_q;
          meter_start = 1'b1;
          state_d     = StBandCount;
        end else begin
          band_d      = code_q + 5'd1;
          meter_start = 1'b1;
          state_d     = StNeighbourCount;
        end
      end

      StBandCount: begin
        if (meter_done) begin
          band_count_d   = meter_count;
          band_counted_d = 1'b1;
          state_d        = StSearchEnd;
        end
      end

      StNeighbourCount: begin
        if (meter_done) begin
          if (distance(meter_count) < distance(band_count_q)) begin
            band_d = band_q;
          end else begin
            band_d = code_q;
          end
          below_d     = (band_d == band_q) ? meter_count > TargetCount : band_count_q > TargetCount;
          hold_d      = HoldLow;
          meter_start = 1'b1;
          state_d     = StReachLow;
        end
      end

      // reach
      StReachLow: begin
        if (meter_done) begin
          low_count_d = meter_count;
          hold_d      = HoldHigh;
          meter_start = 1'b1;
          state_d     = StReachHigh;
        end
      end

      StReachHigh: begin
        if (meter_done) begin
          first_count_d = meter_count;
          state_d       = StReachDecide;
        end
      end

      StReachDecide: begin
        if (low_count_q <= TargetCount && TargetCount <= first_count_q) begin
          hold_d        = HoldMid;
          pcode_d       = TrimCode;
          cal_up_prop_d = 1'b1;
          meter_start   = 1'b1;
          state_d       = StPropUp;
        end else if (first_count_q < TargetCount) begin
          if (band_q == 5'd0 || band_q <= band_min_i || (moved_q && moved_slower_q)) begin
            state_d = StFailed;
          end else begin
            band_d         = band_q - 5'd1;
            moved_d        = 1'b1;
            moved_slower_d = 1'b0;
            below_d        = 1'b0;
            hold_d         = HoldLow;
            meter_start    = 1'b1;
            state_d        = StReachLow;
          end
        end else begin
          if (band_q == 5'd31 || (moved_q && !moved_slower_q)) begin
            state_d = StFailed;
          end else begin
            band_d         = band_q + 5'd1;
            moved_d        = 1'b1;
            moved_slower_d = 1'b1;
            below_d        = 1'b1;
            hold_d         = HoldLow;
            meter_start    = 1'b1;
            state_d        = StReachLow;
          end
        end
      end

      // proportional trim
      StPropUp: begin
        if (meter_done) begin
          first_count_d = meter_count;
          cal_up_prop_d = 1'b0;
          cal_dn_prop_d = 1'b1;
          meter_start   = 1'b1;
          state_d       = StPropDown;
        end
      end

      StPropDown: begin
        if (meter_done) begin
          cal_dn_prop_d     = 1'b0;
          prop_difference_d = first_count_q - meter_count;
          if (positive(prop_difference_d)) begin
            state_d = StPropDivide;
          end else begin
            state_d = StFailed;
          end
        end
      end

      StPropDivide: begin
        divider_start = 1'b1;
        state_d       = StIntSettle;
      end

      // integral trim about the locked vint
      StIntSettle: begin
        if (divider_done) begin
          pcode_d  = divider_code;
          icode_d  = icode_default_i;
          hold_d   = HoldFree;
          pfd_en_d = 1'b1;
          timer_d  = 11'(LockWait - 1);
        end else if (!pfd_en_q) begin
          timer_d = timer_q;
        end else if (timer_q != '0) begin
          timer_d = timer_q - 11'd1;
        end else begin
          pfd_en_d    = 1'b0;
          meter_start = 1'b1;
          state_d     = StIntFirst;
        end
      end

      // the test charge moves vint further from vcm, on the side where the band's vcm count put the lock
      StIntFirst: begin
        if (meter_done) begin
          first_count_d = meter_count;
          cal_up_int_d  = !below_q;
          cal_dn_int_d  = below_q;
          timer_d       = 11'(TestCycles - 1);
          state_d       = StIntAdd;
        end
      end

      StIntAdd: begin
        if (timer_q != '0) begin
          timer_d = timer_q - 11'd1;
        end else begin
          cal_up_int_d = 1'b0;
          cal_dn_int_d = 1'b0;
          meter_start  = 1'b1;
          state_d      = StIntSecond;
        end
      end

      StIntSecond: begin
        if (meter_done) begin
          int_difference_d = below_q ? first_count_q - meter_count : meter_count - first_count_q;
          cal_up_int_d     = below_q;
          cal_dn_int_d     = !below_q;
          timer_d          = 11'(TestCycles - 1);
          state_d          = StIntRestore;
        end
      end

      StIntRestore: begin
        if (timer_q != '0) begin
          timer_d = timer_q - 11'd1;
        end else begin
          cal_up_int_d = 1'b0;
          cal_dn_int_d = 1'b0;
          if (positive(int_difference_q)) begin
            divider_start = 1'b1;
            state_d       = StIntDivide;
          end else begin
            state_d = StFailed;
          end
        end
      end

      StIntDivide: begin
        if (divider_done) begin
          icode_d  = divider_code;
          pfd_en_d = 1'b1;
          state_d  = StClosed;
        end
      end

      StClosed: begin
      end

      StFailed: begin
        hold_d        = HoldMid;
        pfd_en_d      = 1'b0;
        cal_up_int_d  = 1'b0;
        cal_dn_int_d  = 1'b0;
        cal_up_prop_d = 1'b0;
        cal_dn_prop_d = 1'b0;
        cal_fail_d    = 1'b1;
      end

      default: state_d = StStart;
    endcase

    if (state_q == StIntRestore || state_q == StIntDivide) begin
      divider_numerator   = 13'(ki_i) * 13'(icode_q);
      divider_denominator = int_difference_q[12:0];
    end

    if (restart) begin
      state_d       = StStart;
      meter_start   = 1'b0;
      divider_start = 1'b0;
    end
  end

  // quiet time since the last change of the analog controls
  always_comb begin
    since_hold_d   = (since_hold_q == '1) ? since_hold_q : since_hold_q + 11'd1;
    since_change_d = (since_change_q == '1) ? since_change_q : since_change_q + 6'd1;
    if (hold_d != hold_q || state_q == StStart) begin
      since_hold_d = '0;
    end
    if ({band_d, pcode_d, icode_d, pfd_en_d, cal_up_int_d, cal_dn_int_d, cal_up_prop_d,
         cal_dn_prop_d} !=
        {band_q, pcode_q, icode_q, pfd_en_q, cal_up_int_q, cal_dn_int_q, cal_up_prop_q,
         cal_dn_prop_q} || state_q == StStart) begin
      since_change_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      since_reset_q <= '0;
    end else if (!powered) begin
      since_reset_q <= since_reset_q + PowerUpWidth'(1);
    end
  end

  assign powered = since_reset_q == PowerUpWidth'(PowerUpWait);

  assign quiet = powered && since_hold_q >= 11'(HoldWait + SyncLatency) &&
                 since_change_q >= 6'(SettleWait + SyncLatency);

  assign meter_long = state_q == StIntFirst || state_q == StIntSecond;

  count_meter #(
    .CountWidth (CountWidth),
    .Window     (Window),
    .LongWindow (IntWindow)
  ) u_meter (
    .clk_i,
    .rst_ni,
    .clear_i    (restart),
    .start_i    (meter_start),
    .long_i     (meter_long),
    .quiet_i    (quiet),
    .fb_count_i,
    .done_o     (meter_done),
    .count_o    (meter_count)
  );

  round_divider #(
    .NumeratorWidth   (13),
    .DenominatorWidth (13)
  ) u_divider (
    .clk_i,
    .rst_ni,
    .clear_i       (restart),
    .start_i       (divider_start),
    .numerator_i   (divider_numerator),
    .denominator_i (divider_denominator),
    .done_o        (divider_done),
    .code_o        (divider_code)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q           <= StStart;
      band_q            <= StartBand;
      pcode_q           <= PcodeDefault;
      icode_q           <= IcodeDefault;
      hold_q            <= HoldMid;
      pfd_en_q          <= 1'b0;
      cal_up_int_q      <= 1'b0;
      cal_dn_int_q      <= 1'b0;
      cal_up_prop_q     <= 1'b0;
      cal_dn_prop_q     <= 1'b0;
      cal_fail_q        <= 1'b0;
      code_q            <= 5'd0;
      steps_left_q      <= 3'd0;
      band_count_q      <= '0;
      band_counted_q    <= 1'b0;
      floor_count_q     <= '0;
      floor_counted_q   <= 1'b0;
      first_count_q     <= '0;
      low_count_q       <= '0;
      moved_q           <= 1'b0;
      moved_slower_q    <= 1'b0;
      below_q           <= 1'b0;
      prop_difference_q <= '0;
      int_difference_q  <= '0;
      timer_q           <= '0;
      since_hold_q      <= '0;
      since_change_q    <= '0;
    end else begin
      state_q           <= state_d;
      band_q            <= band_d;
      pcode_q           <= pcode_d;
      icode_q           <= icode_d;
      hold_q            <= hold_d;
      pfd_en_q          <= pfd_en_d;
      cal_up_int_q      <= cal_up_int_d;
      cal_dn_int_q      <= cal_dn_int_d;
      cal_up_prop_q     <= cal_up_prop_d;
      cal_dn_prop_q     <= cal_dn_prop_d;
      cal_fail_q        <= cal_fail_d;
      code_q            <= code_d;
      steps_left_q      <= steps_left_d;
      band_count_q      <= band_count_d;
      band_counted_q    <= band_counted_d;
      floor_count_q     <= floor_count_d;
      floor_counted_q   <= floor_counted_d;
      first_count_q     <= first_count_d;
      low_count_q       <= low_count_d;
      moved_q           <= moved_d;
      moved_slower_q    <= moved_slower_d;
      below_q           <= below_d;
      prop_difference_q <= prop_difference_d;
      int_difference_q  <= int_difference_d;
      timer_q           <= timer_d;
      since_hold_q      <= since_hold_d;
      since_change_q    <= since_change_d;
    end
  end

  // status
  always_comb begin
    unique case (state_q)
      StStart:                             step_o = 3'd1;
      StSearchTrial, StSearchCount, StSearchEnd, StBandCount,
      StNeighbourCount:                    step_o = 3'd2;
      StReachLow, StReachHigh, StReachDecide: step_o = 3'd3;
      StPropUp, StPropDown, StPropDivide:  step_o = 3'd4;
      StClosed:                            step_o = 3'd6;
      StFailed:                            step_o = 3'd7;
      default:                             step_o = 3'd5;
    endcase
  end

  assign band_o            = band_q;
  assign pcode_o           = pcode_q;
  assign icode_o           = icode_q;
  assign hold_sel_o        = hold_q;
  assign pfd_en_o          = pfd_en_q;
  assign cal_up_int_o      = cal_up_int_q;
  assign cal_dn_int_o      = cal_dn_int_q;
  assign cal_up_prop_o     = cal_up_prop_q;
  assign cal_dn_prop_o     = cal_dn_prop_q;
  assign closed_o          = state_q == StClosed;
  assign cal_fail_o        = cal_fail_q;
  assign last_count_o      = meter_count;
  assign prop_difference_o = saturate(prop_difference_q);
  assign int_difference_o  = saturate(int_difference_q);

endmodule
