// -----------------------------------------------------------------------------
// lock_detect.sv  LOCK from a running divider-minus-reference count
// -----------------------------------------------------------------------------
// The difference of two free-running counts, divider edges (div_counter) less
// reference cycles, is never cleared: in lock it holds still, and a window
// boundary cannot hide a slip. Every 64 reference cycles it is sampled; the
// first sample after enable is the anchor. LOCK is set after 4 windows whose
// samples all lie within one count of the anchor (one count is the sampling
// phase's own uncertainty, the divider's edges being aligned with the
// reference's in lock). A sample two or more counts from the anchor drops
// LOCK and becomes the new anchor; ctrl_lo or ctrl_hi (V_CTRL near an end of
// its range) drops LOCK and restarts from a new anchor.
//
// Widths: 12-bit counts and difference, as div_counter's; a 6-bit window
// timer for 64 cycles; a 3-bit window count up to 4.
module lock_detect (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,           // normal gear reached; 0 clears LOCK
  input  logic [11:0] div_count_i,
  input  logic        ctrl_lo_i,      // synchronised
  input  logic        ctrl_hi_i,      // synchronised
  output logic        lock_o,
  output logic [11:0] diff_o          // the running difference, for COUNT
);
  localparam logic [2:0] LockWindows = 3'd4;

  logic [11:0] ref_count_q, anchor_q, delta;
  logic [5:0]  timer_q;
  logic [2:0]  good_q;
  logic        anchored_q, near;

  assign diff_o = div_count_i - ref_count_q;
  assign delta  = diff_o - anchor_q;
  // within one count either way, modulo 4096
  assign near   = (delta == 12'd0) || (delta == 12'd1) || (delta == 12'hfff);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_count_q <= 12'd0;
      timer_q     <= 6'd0;
      anchor_q    <= 12'd0;
      anchored_q  <= 1'b0;
      good_q      <= 3'd0;
      lock_o      <= 1'b0;
    end else begin
      ref_count_q <= ref_count_q + 12'd1;     // never cleared
      timer_q     <= timer_q + 6'd1;          // a window every 64 cycles
      if (!en_i || ctrl_lo_i || ctrl_hi_i) begin
        anchored_q <= 1'b0;
        good_q     <= 3'd0;
        lock_o     <= 1'b0;
      end else if (timer_q == 6'd63) begin
        if (!anchored_q || !near) begin
          anchor_q   <= diff_o;
          anchored_q <= 1'b1;
          good_q     <= 3'd0;
          lock_o     <= 1'b0;
        end else begin
          if (good_q != LockWindows) good_q <= good_q + 3'd1;
          if (good_q == LockWindows - 3'd1) lock_o <= 1'b1;
        end
      end
    end
  end
endmodule
