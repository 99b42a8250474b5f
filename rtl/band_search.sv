// -----------------------------------------------------------------------------
// band_search.sv  Binary search of the ring's band, inner loop open
// -----------------------------------------------------------------------------
// As model/calibration.py band_code, with V_CTRL forced mid by the sequencer:
// each step sets a trial bit (a higher code is a slower band), waits
// SettleCycles, counts divider edges over 64 reference cycles and keeps the
// bit while the count is at or above 64. The model counts ring cycles against
// N x 64; the divider counts them in units of N, so "divider edges >= 64" is
// the same test (exact when the window opens on a divider edge, otherwise to
// the one edge the sampling phase leaves undecided, 1.6 % of f_ref).
// The result is the slowest band still at or above N f_ref at mid.
//
// A target no band holds ends in an error rather than a code: the search
// never counts band 0, so when it ends there band 0 is counted once more; a
// result whose own count is more than ReachCounts off 64 (12.5 %, inside the
// +-15 % a band's control covers) cannot be pulled to the target.
module band_search #(
  parameter int unsigned SettleCycles = 8,
  parameter int unsigned ReachCounts  = 8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [11:0] div_count_i,
  output logic [4:0]  band_o,       // trial band while busy, result after
  output logic [7:0]  count_o,      // the last window's count (band 0 or 31: its own)
  output logic        done_o,
  output logic        err_slow_o,   // band 0 more than ReachCounts below 64
  output logic        err_fast_o    // band 31 more than ReachCounts above 64
);
  localparam logic [8:0] WindowCycles = 9'd64;   // one step: 64 reference cycles
  localparam logic [11:0] Target = 12'd64;       // N x 64 ring cycles = 64 divider edges

  typedef enum logic [1:0] {StIdle, StSettle, StCount} state_e;
  state_e     state_q;
  logic [3:0] timer_q;                           // 8 settle cycles
  logic [2:0] bit_q;                             // bit under trial, 4..0
  logic       check_q;                           // counting band 0 after the search
  logic [4:0] band_q;
  logic       win_start, win_done;
  logic [11:0] win_count;
  logic        keep;

  window_count u_win (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (win_start),
    .cycles_i   (WindowCycles),
    .div_count_i(div_count_i),
    .done_o     (win_done),
    .count_o    (win_count)
  );

  assign win_start = (state_q == StSettle) && (timer_q == 4'd0);
  assign keep      = (win_count >= Target);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= StIdle;
      timer_q    <= 4'd0;
      bit_q      <= 3'd0;
      check_q    <= 1'b0;
      band_q     <= 5'd16;               // mid band until searched
      count_o    <= 8'd0;
      done_o     <= 1'b0;
      err_slow_o <= 1'b0;
      err_fast_o <= 1'b0;
    end else begin
      done_o <= 1'b0;
      if (start_i) begin
        state_q    <= StSettle;
        timer_q    <= 4'(SettleCycles - 1);
        bit_q      <= 3'd4;
        check_q    <= 1'b0;
        band_q     <= 5'b10000;          // first trial: bit 4 alone
        err_slow_o <= 1'b0;
        err_fast_o <= 1'b0;
      end else begin
        case (state_q)
          StSettle: begin
            if (timer_q == 4'd0) state_q <= StCount;
            else timer_q <= timer_q - 4'd1;
          end
          StCount: begin
            if (win_done) begin
              // a count over 255 saturates the 8-bit report, not the decision
              count_o <= (win_count > 12'd255) ? 8'd255 : win_count[7:0];
              if (check_q) begin
                // band 0 counted after the search ended there
                state_q    <= StIdle;
                done_o     <= 1'b1;
                err_slow_o <= (win_count + 12'(ReachCounts) < Target);
              end else begin
                if (!keep) band_q[bit_q] <= 1'b0;
                if (bit_q != 3'd0) begin
                  band_q[bit_q - 3'd1] <= 1'b1;
                  bit_q   <= bit_q - 3'd1;
                  state_q <= StSettle;
                  timer_q <= 4'(SettleCycles - 1);
                end else if (!keep && band_q[4:1] == 4'd0) begin
                  // ended on band 0, never counted: count it once
                  check_q <= 1'b1;
                  state_q <= StSettle;
                  timer_q <= 4'(SettleCycles - 1);
                end else begin
                  state_q    <= StIdle;
                  done_o     <= 1'b1;
                  err_fast_o <= keep && (band_q == 5'd31) &&
                                (win_count > Target + 12'(ReachCounts));
                end
              end
            end
          end
          default: ;
        endcase
      end
    end
  end

  assign band_o = band_q;
endmodule
