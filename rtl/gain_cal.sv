// -----------------------------------------------------------------------------
// gain_cal.sv  Band gain from two 256-cycle counts, then the igain code
// -----------------------------------------------------------------------------
// As model/calibration.py ring_gain_hz_per_v and igain_code: with the inner
// loop open and the band found, loop_int forces V_CTRL to its low level
// (force = 01, 0.357 VDD), then to its high one (10, 0.643 VDD); divider
// edges are counted over 256 reference cycles at each, after SettleCycles for
// the force string and the ring to settle. D = high - low picks igain
// (igain_pick). A D of zero or less (no gain, or the wrong sign) and a best
// code still more than 15 % off are errors, not codes.
//
// 256 cycles: DR-5's resolution; one divider edge in D is 1.7 % of the
// nominal D of 57.9, so the two counts resolve the gain to about +-3.5 %.
module gain_cal #(
  parameter int unsigned SettleCycles = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [11:0] div_count_i,
  output logic [1:0]  force_o,       // loop_int F1 F0: 00 mid, 01 low, 10 high
  output logic [3:0]  igain_o,
  output logic [11:0] d_o,           // count difference, for the BAND register
  output logic        done_o,
  output logic        err_o          // no gain, or outside the trim range
);
  localparam logic [8:0] WindowCycles = 9'd256;

  typedef enum logic [2:0] {StIdle, StSettleLo, StCountLo, StSettleHi, StCountHi, StPick}
    state_e;
  state_e      state_q;
  logic [5:0]  timer_q;             // 32 settle cycles
  logic [11:0] low_q;
  logic        win_start, win_done;
  logic [11:0] win_count;
  logic [12:0] diff;                // high - low with a sign bit
  logic        pick_start, pick_done, pick_within;
  logic [3:0]  pick_code;

  window_count u_win (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (win_start),
    .cycles_i   (WindowCycles),
    .div_count_i(div_count_i),
    .done_o     (win_done),
    .count_o    (win_count)
  );

  igain_pick u_pick (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .start_i (pick_start),
    .d_i     (d_o),
    .igain_o (pick_code),
    .within_o(pick_within),
    .done_o  (pick_done)
  );

  assign win_start = ((state_q == StSettleLo) || (state_q == StSettleHi)) && (timer_q == 6'd0);
  assign diff      = {1'b0, win_count} - {1'b0, low_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= StIdle;
      timer_q    <= 6'd0;
      low_q      <= 12'd0;
      d_o        <= 12'd0;
      force_o    <= 2'b00;
      pick_start <= 1'b0;
      done_o     <= 1'b0;
      err_o      <= 1'b0;
    end else begin
      done_o     <= 1'b0;
      pick_start <= 1'b0;
      if (start_i) begin
        state_q <= StSettleLo;
        timer_q <= 6'(SettleCycles - 1);
        force_o <= 2'b01;
        err_o   <= 1'b0;
      end else begin
        case (state_q)
          StSettleLo, StSettleHi: begin
            if (timer_q != 6'd0) timer_q <= timer_q - 6'd1;
            else if (state_q == StSettleLo) state_q <= StCountLo;
            else state_q <= StCountHi;
          end
          StCountLo: begin
            if (win_done) begin
              low_q   <= win_count;
              force_o <= 2'b10;
              timer_q <= 6'(SettleCycles - 1);
              state_q <= StSettleHi;
            end
          end
          StCountHi: begin
            if (win_done) begin
              force_o <= 2'b00;
              if (diff[12] || diff == 13'd0) begin
                d_o     <= 12'd0;
                err_o   <= 1'b1;
                done_o  <= 1'b1;
                state_q <= StIdle;
              end else begin
                d_o        <= diff[11:0];
                pick_start <= 1'b1;
                state_q    <= StPick;
              end
            end
          end
          StPick: begin
            if (pick_done) begin
              err_o   <= !pick_within;
              done_o  <= 1'b1;
              state_q <= StIdle;
            end
          end
          default: ;
        endcase
      end
    end
  end

  assign igain_o = pick_code;
endmodule
