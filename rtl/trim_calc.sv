// -----------------------------------------------------------------------------
// trim_calc.sv  DIV level, C_F and vtrim codes from the two ratio counts
// -----------------------------------------------------------------------------
// As model/calibration.py, in integers. Counts are divider edges over 500
// reference cycles (2 us) with the inner loop closed and V_T preset to the
// count tap (vtrim 8); e = count - 500.
//
// Level (level_code), from the first count C1 at level 8, C_F 16: the error
// in nominal steps of 5.3 % of ratio, 26.5 edges, is e1 / 26.5 = 2 e1 / 53,
// rounded half away from zero: level = 8 + sign(e1) floor((4|e1| + 53) / 106),
// held in 0..15. (2 e1 / 53 is never a half: no ties.)
//
// Trim gain (trim_gain), from the second count C2 at the picked level, with
// dl = level - 8: tg = (C1 - C2) / (dl x 26.5) = 2 (C1 - C2) / (53 dl), held in
// 0.25 .. 2, 1 when dl = 0. It is kept as a fraction P / Q, the signs folded
// into the numerator so that Q > 0: P = 2 n, Q = 53 d with n = (C1 - C2)
// sign(dl), d = |dl|; 1 / 4 when 8 n < 53 d; 2 / 1 when n > 53 d.
//
// C_F (cf_code): the error in steps of 0.39 % x tg, 1.95 tg edges, is
// x = e2 Q 20 / (39 P); cf = 16 - sign(e2) floor((40 |e2| Q + 39 P) / (78 P)),
// held in 0..31.
//
// vtrim: the model picks the tap nearest its predicted lock V_T from the
// corner's measured trim steps; the logic has only the counts, so it predicts
// the lock V_T from them with the nominal figures the model's own steps are
// given in. After the C_F code the count would still be off by
// E = e2 + (cf - 16) x 1.95 tg = A / (20 Q), A = 20 Q e2 + 39 P (cf - 16) edges;
// the lock V_T then sits E / (500 x 0.4 /V x VDD/105) taps from the count tap,
// 0.75 E taps, below it for E > 0 (the ratio rises with V_T at 0.4 /V, K_oeq / N
// of 100 MHz/V over f_ref; a tap is VDD / 105, and the gain goes as 1 / VDD, so
// VDD cancels). The nearest tap, the lower on a tie (vtrim_code), is
// vtrim = 8 - floor(0.75 A / (20 Q) + 1/2) = 8 - floor((6 A + 80 Q) / (160 Q)),
// held in 0..15.
//
// Widths: counts 12 bits (div_counter); |e2| Q 40 < 2^27, |6 A + 80 Q| < 2^28,
// denominators under 2^17: one 32-bit divider (udiv), four divisions at most.
module trim_calc (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        init_i,         // back to level 8, C_F 16, vtrim 8
  input  logic        start_level_i,  // C1 valid
  input  logic        start_trim_i,   // C2 valid
  input  logic [11:0] c1_i,
  input  logic [11:0] c2_i,
  output logic [3:0]  level_o,
  output logic [4:0]  cf_o,
  output logic [3:0]  vtrim_o,
  output logic        done_o          // one pulse after each start
);
  typedef enum logic [2:0] {StIdle, StLevelDiv, StGain, StCfStart, StCfDiv, StTap, StTapDiv}
    state_e;
  state_e state_q;

  // e = count - 500 in -500..3595: 13 bits with the sign; n = +-(C1 - C2) 14
  logic signed [12:0] e1, e2;
  logic        [11:0] abs_e1, abs_e2;
  logic signed [13:0] n_fold;
  logic        [3:0]  d_fold;          // |level - 8| <= 8
  logic        [10:0] p_q;             // P <= 2 x 53 x 8 = 848
  logic        [8:0]  q_q;             // Q <= 53 x 8 = 424
  logic        [20:0] eq_prod;         // |e2| Q < 2^21: the one variable product
  logic signed [16:0] pc_prod;         // P (cf - 16), |.| <= 848 x 16
  logic signed [31:0] a_s, b_s;        // |A| < 2^26, |6 A + 80 Q| < 2^29
  logic               neg_q;           // the rounded quotient's sign
  logic [31:0]        div_num_q, div_den_q, div_quo;
  logic               div_start_q, div_done;
  logic signed [31:0] quo_s, level_s, cf_s, tap_s;

  udiv #(.Width(32)) u_div (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .start_i(div_start_q),
    .num_i  (div_num_q),
    .den_i  (div_den_q),
    .quo_o  (div_quo),
    .done_o (div_done)
  );

  assign e1      = $signed({1'b0, c1_i}) - 13'sd500;
  assign e2      = $signed({1'b0, c2_i}) - 13'sd500;
  assign abs_e1  = e1[12] ? 12'(-e1) : 12'(e1);
  assign abs_e2  = e2[12] ? 12'(-e2) : 12'(e2);
  // signs folded so the denominator d_fold = |level - 8| is positive
  assign d_fold  = (level_o >= 4'd8) ? level_o - 4'd8 : 4'd8 - level_o;
  assign n_fold  = (level_o >= 4'd8) ? $signed({2'b0, c1_i}) - $signed({2'b0, c2_i})
                                     : $signed({2'b0, c2_i}) - $signed({2'b0, c1_i});
  assign eq_prod = abs_e2 * q_q;
  assign pc_prod = $signed({1'b0, p_q}) * ($signed({1'b0, cf_o}) - 7'sd16);
  assign a_s     = (e2[12] ? -$signed(32'(eq_prod) * 32'd20) : $signed(32'(eq_prod) * 32'd20))
                 + 32'sd39 * 32'(pc_prod);
  assign b_s     = 32'sd6 * a_s + $signed(32'd80 * 32'(q_q));
  assign quo_s   = $signed(div_quo);
  assign level_s = neg_q ? 32'sd8 - quo_s : 32'sd8 + quo_s;
  assign cf_s    = neg_q ? 32'sd16 + quo_s : 32'sd16 - quo_s;
  // floor of b / (160 q): the divider gives |b| / d rounded down, or up for b < 0
  assign tap_s   = neg_q ? 32'sd8 + quo_s : 32'sd8 - quo_s;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      level_o     <= 4'd8;
      cf_o        <= 5'd16;
      vtrim_o     <= 4'd8;
      p_q         <= 11'd1;
      q_q         <= 9'd1;
      neg_q       <= 1'b0;
      div_num_q   <= 32'd0;
      div_den_q   <= 32'd1;
      div_start_q <= 1'b0;
      done_o      <= 1'b0;
    end else begin
      div_start_q <= 1'b0;
      done_o      <= 1'b0;
      if (init_i) begin
        state_q <= StIdle;
        level_o <= 4'd8;
        cf_o    <= 5'd16;
        vtrim_o <= 4'd8;
      end else if (start_level_i) begin
        neg_q       <= e1[12];
        div_num_q   <= 32'd4 * 32'(abs_e1) + 32'd53;
        div_den_q   <= 32'd106;
        div_start_q <= 1'b1;
        state_q     <= StLevelDiv;
      end else if (start_trim_i) begin
        state_q <= StGain;
      end else begin
        case (state_q)
          StLevelDiv: if (div_done) begin
            level_o <= (level_s < 0) ? 4'd0 : (level_s > 15) ? 4'd15 : level_s[3:0];
            done_o  <= 1'b1;
            state_q <= StIdle;
          end
          StGain: begin
            if (d_fold == 4'd0) begin
              p_q <= 11'd1;  q_q <= 9'd1;
            end else if (32'sd8 * 32'(n_fold) < $signed(32'd53 * 32'(d_fold))) begin
              p_q <= 11'd1;  q_q <= 9'd4;               // held at 0.25
            end else if (32'(n_fold) > $signed(32'd53 * 32'(d_fold))) begin
              p_q <= 11'd2;  q_q <= 9'd1;               // held at 2
            end else begin
              p_q <= 11'(2 * n_fold);  q_q <= 9'(53 * d_fold);
            end
            state_q <= StCfStart;
          end
          StCfStart: begin
            neg_q       <= e2[12];
            div_num_q   <= 32'd40 * 32'(eq_prod) + 32'd39 * 32'(p_q);
            div_den_q   <= 32'd78 * 32'(p_q);
            div_start_q <= 1'b1;
            state_q     <= StCfDiv;
          end
          StCfDiv: if (div_done) begin
            cf_o    <= (cf_s < 0) ? 5'd0 : (cf_s > 31) ? 5'd31 : cf_s[4:0];
            state_q <= StTap;
          end
          StTap: begin
            neg_q       <= b_s < 0;
            div_num_q   <= (b_s < 0) ? 32'(-b_s) + 32'd160 * 32'(q_q) - 32'd1 : 32'(b_s);
            div_den_q   <= 32'd160 * 32'(q_q);
            div_start_q <= 1'b1;
            state_q     <= StTapDiv;
          end
          StTapDiv: if (div_done) begin
            vtrim_o <= (tap_s < 0) ? 4'd0 : (tap_s > 15) ? 4'd15 : tap_s[3:0];
            done_o  <= 1'b1;
            state_q <= StIdle;
          end
          default: ;
        endcase
      end
    end
  end
endmodule
