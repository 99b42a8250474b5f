// -----------------------------------------------------------------------------
// igain_pick.sv  igain code from the band's count gain, integer arithmetic
// -----------------------------------------------------------------------------
// As model/calibration.py igain_code. With D the divider edges counted at the
// high force level less those at the low one, both over 256 reference cycles,
// the model's ring gain is K_o = N D f_ref / (256 (0.643 - 0.357) VDD), and its
// loop gain over nominal is K_o V_X g(k) / N over K_nom V_X,nom g(8) / 19: N
// cancels, and with V_X / VDD held at the tt figures' 0.355 / 0.7 (V_X is VDD/2
// through a buffer) VDD cancels too, leaving D g(k) / DNom with
//   DNom = K_nom x (8/28 x 0.7 V) x 256 / (f_ref x 19) = 57.883 divider edges
// (K_nom = 5.37 GHz/V, the tt ring's count gain at band 8; model constants).
// The code is the k with |D g(k) - DNom| least, the lowest k on a tie (numpy's
// argmin); within_o when that distance is at most 15 % of DNom.
//
// g(k) = 1.07^(k - 8): loop_int's R_2 string (spice/loop_int.sp), tap k giving
// 1.5 kOhm x 1.07^(8 - k), with the loop gain in proportion to 1/R_2. The
// table holds g(k) x 2^16 rounded: 16 fractional bits keep the rounding of
// D g(k) (D < 2^12) under 0.03 of a divider edge; that this never moves a code
// against the model is checked for every D by the test.
// One code a cycle: 16 cycles and one 12 x 17-bit multiplier.
module igain_pick (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [11:0] d_i,          // count difference, > 0
  output logic [3:0]  igain_o,
  output logic        within_o,     // the gain lands within +-15 %
  output logic        done_o
);
  localparam logic [28:0] DNomFix   = 29'd3793417;  // 57.883 x 2^16
  localparam logic [28:0] WithinFix = 29'd569013;   // 15 % of DNomFix

  function automatic logic [16:0] gain_fix(input logic [3:0] k);
    case (k)
      4'd0:  gain_fix = 17'd38143;   // 1.07^-8 x 2^16
      4'd1:  gain_fix = 17'd40813;
      4'd2:  gain_fix = 17'd43669;
      4'd3:  gain_fix = 17'd46726;
      4'd4:  gain_fix = 17'd49997;
      4'd5:  gain_fix = 17'd53497;
      4'd6:  gain_fix = 17'd57242;
      4'd7:  gain_fix = 17'd61249;
      4'd8:  gain_fix = 17'd65536;   // nominal code
      4'd9:  gain_fix = 17'd70124;
      4'd10: gain_fix = 17'd75032;
      4'd11: gain_fix = 17'd80284;
      4'd12: gain_fix = 17'd85904;
      4'd13: gain_fix = 17'd91918;
      4'd14: gain_fix = 17'd98352;
      default: gain_fix = 17'd105236; // 1.07^7 x 2^16
    endcase
  endfunction

  logic        busy_q;
  logic [3:0]  k_q, best_k_q;
  logic [28:0] best_dist_q;          // 12 + 17 bits
  logic [28:0] prod, distance;

  assign prod = 29'(d_i) * 29'(gain_fix(k_q));
  assign distance = (prod >= DNomFix) ? prod - DNomFix : DNomFix - prod;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q      <= 1'b0;
      k_q         <= 4'd0;
      best_k_q    <= 4'd8;
      best_dist_q <= '1;
      igain_o     <= 4'd8;           // nominal until calibrated
      within_o    <= 1'b0;
      done_o      <= 1'b0;
    end else begin
      done_o <= 1'b0;
      if (start_i) begin
        busy_q      <= 1'b1;
        k_q         <= 4'd0;
        best_dist_q <= '1;
      end else if (busy_q) begin
        if (distance < best_dist_q) begin  // strictly less: the lowest k wins a tie
          best_dist_q <= distance;
          best_k_q    <= k_q;
        end
        if (k_q == 4'd15) begin
          busy_q   <= 1'b0;
          done_o   <= 1'b1;
          igain_o  <= (distance < best_dist_q) ? k_q : best_k_q;
          within_o <= ((distance < best_dist_q) ? distance : best_dist_q) <= WithinFix;
        end
        k_q <= k_q + 4'd1;
      end
    end
  end
endmodule
