// -----------------------------------------------------------------------------
// clvf_ctrl.sv  Control logic of the CLVF clock synthesiser (top)
// -----------------------------------------------------------------------------
// Everything runs on the buffered reference clock ref_clk_i (250 MHz) but
// the divider-side halves of div_counter and ref_watchdog, which run on
// div_clk_i. Crossings: divider edges reach the reference side as a gray
// count (div_counter); os_cmp, ctrl_lo and ctrl_hi (latched by analog
// comparators clocked on the reference, but on the analog side's own edge)
// and the watchdog's ref_lost through two flops (sync2); pll_en and the
// handshake acknowledge go the other way through two div_clk flops. LOCK and
// pll_en leave through an AND with ref_lost so that they fall on the
// divider's clock when the reference stops (DR-8).
module clvf_ctrl (
  input  logic        ref_clk_i,
  input  logic        rst_ni,
  input  logic        div_clk_i,
  input  logic        os_cmp_i,     // OTA1 offset comparator, 1: balance above V_X
  input  logic        ctrl_lo_i,    // V_CTRL near the low end of its range
  input  logic        ctrl_hi_i,    // V_CTRL near the high end
  // APB3
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,
  // to the analog top
  output logic [4:0]  band_o,
  output logic [4:0]  ndiv_o,
  output logic [3:0]  igain_o,
  output logic [4:0]  cf_o,
  output logic [3:0]  vtrim_o,
  output logic [5:0]  ostrim_o,
  output logic [3:0]  level_o,
  output logic        bias_en_o,    // EN
  output logic        fll_en_o,     // FLLEN
  output logic        pll_en_o,     // PLLEN
  output logic        gear_o,       // GEAR: 1 acquisition (I_cp x 4, R / 2)
  output logic        pre_o,        // PRE: V_T preset to V_T0
  output logic [1:0]  force_o,      // F1 F0: 00 mid, 01 low, 10 high
  output logic        osen_o,       // OSEN: offset-calibration mode
  output logic        lock_o
);
  logic        div_rst_n, ref_lost_div, ref_lost_sync, ack;
  logic        osc_sync, lo_sync, hi_sync;
  logic [11:0] div_count;
  logic        en, n_change, ref_lost_clr;
  logic        lock_en, lock_q, cal_done, busy, pll_en_q;
  logic [2:0]  err;
  logic [4:0]  state;
  logic [7:0]  band_count;
  logic [11:0] gain_d, c1, c2, diff;
  logic        ref_lost_sticky_q;

  reset_sync u_div_rst (
    .clk_i (div_clk_i),
    .rst_ni(rst_ni),
    .rst_no(div_rst_n)
  );

  div_counter u_count (
    .div_clk_i (div_clk_i),
    .div_rst_ni(div_rst_n),
    .ref_clk_i (ref_clk_i),
    .rst_ni    (rst_ni),
    .count_o   (div_count)
  );

  sync2 #(.Width(4)) u_sync_in (
    .clk_i (ref_clk_i),
    .rst_ni(rst_ni),
    .d_i   ({os_cmp_i, ctrl_lo_i, ctrl_hi_i, ref_lost_div}),
    .q_o   ({osc_sync, lo_sync, hi_sync, ref_lost_sync})
  );

  ref_watchdog u_watchdog (
    .ref_clk_i (ref_clk_i),
    .rst_ni    (rst_ni),
    .div_clk_i (div_clk_i),
    .div_rst_ni(div_rst_n),
    .arm_i     (pll_en_q),
    .ack_i     (ack),
    .ref_lost_o(ref_lost_div)
  );

  sequencer u_seq (
    .clk_i       (ref_clk_i),
    .rst_ni      (rst_ni),
    .en_i        (en),
    .n_change_i  (n_change),
    .div_count_i (div_count),
    .osc_i       (osc_sync),
    .ref_lost_i  (ref_lost_sync),
    .ack_o       (ack),
    .bias_en_o   (bias_en_o),
    .osen_o      (osen_o),
    .fll_en_o    (fll_en_o),
    .pll_en_o    (pll_en_q),
    .gear_o      (gear_o),
    .pre_o       (pre_o),
    .force_o     (force_o),
    .band_o      (band_o),
    .igain_o     (igain_o),
    .ostrim_o    (ostrim_o),
    .level_o     (level_o),
    .cf_o        (cf_o),
    .vtrim_o     (vtrim_o),
    .lock_en_o   (lock_en),
    .cal_done_o  (cal_done),
    .busy_o      (busy),
    .err_o       (err),
    .state_o     (state),
    .band_count_o(band_count),
    .gain_d_o    (gain_d),
    .c1_o        (c1),
    .c2_o        (c2)
  );

  lock_detect u_lock (
    .clk_i      (ref_clk_i),
    .rst_ni     (rst_ni),
    .en_i       (lock_en),
    .div_count_i(div_count),
    .ctrl_lo_i  (lo_sync),
    .ctrl_hi_i  (hi_sync),
    .lock_o     (lock_q),
    .diff_o     (diff)
  );

  // STATUS.REF_LOST: set by every loss the reference side sees, cleared by a
  // write of 1 (a loss still standing wins over the clear)
  always_ff @(posedge ref_clk_i or negedge rst_ni) begin
    if (!rst_ni) ref_lost_sticky_q <= 1'b0;
    else if (ref_lost_sync) ref_lost_sticky_q <= 1'b1;
    else if (ref_lost_clr) ref_lost_sticky_q <= 1'b0;
  end

  apb_regs u_regs (
    .clk_i         (ref_clk_i),
    .rst_ni        (rst_ni),
    .psel_i        (psel_i),
    .penable_i     (penable_i),
    .pwrite_i      (pwrite_i),
    .paddr_i       (paddr_i),
    .pwdata_i      (pwdata_i),
    .prdata_o      (prdata_o),
    .pready_o      (pready_o),
    .pslverr_o     (pslverr_o),
    .en_o          (en),
    .n_o           (ndiv_o),
    .n_change_o    (n_change),
    .ref_lost_clr_o(ref_lost_clr),
    .status_i      ({15'd0, ref_lost_sticky_q, 3'd0, state, 1'b0, err, 1'b0, busy, cal_done,
                     lock_q & !ref_lost_sync}),
    .band_i        ({4'd0, gain_d, band_count, 3'd0, band_o}),
    .cal_i         ({4'd0, vtrim_o, 3'd0, cf_o, level_o, igain_o, 2'd0, ostrim_o}),
    .count_i       ({4'd0, c2, 4'd0, c1})
  );

  // the watchdog's ref_lost acts on the divider's clock, with no reference
  assign pll_en_o = pll_en_q & !ref_lost_div;
  assign lock_o   = lock_q & !ref_lost_div;
endmodule
