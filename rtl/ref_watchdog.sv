// -----------------------------------------------------------------------------
// ref_watchdog.sv  Reference-loss watchdog clocked by the divider
// -----------------------------------------------------------------------------
// The logic runs on the reference clock, so if the reference stops it freezes
// with LOCK high and the pump's DN on (DR-8). This part runs on div_clk. A
// 3-bit gray count of reference cycles (the only reference-clock flops here)
// is synchronised into the div_clk domain, and each divider edge that sees it
// unchanged adds one to a miss count. ref_lost_o is set by the fifth divider
// edge after the last reference edge ("more than 4"): the synchroniser and
// the previous-sample flop show a reference edge two divider edges late, so
// the miss count trips at 2 (MissLimit).
//
// It is armed only while the pump is enabled (arm_i, pll_en): f_div is then
// within a few % of f_ref, and a running reference leaves at most one divider
// edge in a row without a new count (after a sampling-phase tie), a miss
// count of 1. During calibration the divider may run at 1.8 f_ref (the top
// band at N = 13), where two edges in a row may see no reference edge; there
// is neither pump nor LOCK to protect then, and a stopped reference only
// freezes the sequencer. A gray count rather than a toggle: a toggle sampled
// below its own rate can alias to a still level; 3 bits alias only at exactly
// 8 reference edges a divider edge.
//
// ref_lost_o gates LOCK and pll_en at the outputs without the reference
// clock. It stays set until the reference side, running again, has seen it
// and raised ack_i (a four-phase handshake: ack_i falls once ref_lost_o is
// seen low), so the sequencer learns of every loss.
module ref_watchdog (
  input  logic ref_clk_i,
  input  logic rst_ni,        // reference-domain reset
  input  logic div_clk_i,
  input  logic div_rst_ni,    // div_clk-domain reset (reset_sync)
  input  logic arm_i,         // reference domain: pll_en, quasi-static
  input  logic ack_i,         // reference domain: loss seen
  output logic ref_lost_o     // div_clk domain
);
  localparam logic [2:0] MissLimit = 3'd2;

  // reference side: 3-bit gray count of reference cycles
  logic [2:0] ref_bin_q, ref_gray_q, ref_bin_d;
  assign ref_bin_d = ref_bin_q + 3'd1;
  always_ff @(posedge ref_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_bin_q  <= 3'd0;
      ref_gray_q <= 3'd0;
    end else begin
      ref_bin_q  <= ref_bin_d;
      ref_gray_q <= ref_bin_d ^ (ref_bin_d >> 1);
    end
  end

  // divider side
  logic [2:0] gray_sync, gray_prev_q, miss_q, miss_d;
  logic       ack_sync, arm_sync;

  sync2 #(.Width(3)) u_sync_ref (
    .clk_i (div_clk_i),
    .rst_ni(div_rst_ni),
    .d_i   (ref_gray_q),
    .q_o   (gray_sync)
  );
  sync2 #(.Width(1)) u_sync_ack (
    .clk_i (div_clk_i),
    .rst_ni(div_rst_ni),
    .d_i   (ack_i),
    .q_o   (ack_sync)
  );
  sync2 #(.Width(1)) u_sync_arm (
    .clk_i (div_clk_i),
    .rst_ni(div_rst_ni),
    .d_i   (arm_i),
    .q_o   (arm_sync)
  );

  assign miss_d = (!arm_sync || gray_sync != gray_prev_q) ? 3'd0
                : (miss_q == 3'd7) ? 3'd7 : miss_q + 3'd1;

  always_ff @(posedge div_clk_i or negedge div_rst_ni) begin
    if (!div_rst_ni) begin
      gray_prev_q <= 3'd0;
      miss_q      <= 3'd0;
      ref_lost_o  <= 1'b0;
    end else begin
      gray_prev_q <= gray_sync;
      miss_q      <= miss_d;
      if (ack_sync) ref_lost_o <= 1'b0;
      else if (miss_d >= MissLimit) ref_lost_o <= 1'b1;
    end
  end
endmodule
