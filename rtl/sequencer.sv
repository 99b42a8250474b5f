// -----------------------------------------------------------------------------
// sequencer.sv  Start-up sequencer: bias, trims, band, gain, loops, gears
// -----------------------------------------------------------------------------
// Steps, in model/calibration.py's order, on the reference clock (4 ns):
//   StBias        bias on, settle                                   250 cycles
//   StOsTrim      offset mode (OSEN), 6-bit SAR on OSC, 20 a bit    120
//   StBand        inner loop open, V_CTRL mid, 5 steps of 8 + 64    365 (+ 72 at band 0)
//   StGain        V_CTRL low then high, 32 + 256 each, 17 to pick  ~595
//   StInner       inner loop closed, V_T preset to tap 8           125
//   StLevelCount  500-cycle ratio count C1 at level 8, C_F 16       500
//   StLevelCalc   level code (one 32-cycle division)                ~35
//   StLevelSettle the new level settles                              32
//   StRatioCount  500-cycle ratio count C2 at the new level         500
//   StTrimCalc    C_F and vtrim codes (two divisions)               ~75
//   StPreset      V_T presets to the picked tap                      32
//   StOuterAcq    outer loop closed in the acquisition gear         750 (3 us)
//   StOuterNorm   normal gear; the lock detector runs; LOCK after 4 windows of 64
// A step that cannot succeed ends in StError with a code (STATUS.ERR):
//   1 band 0 too slow for N f_ref, 2 band 31 too fast, 3 igain cannot put the
//   loop gain within +-15 %, 4 no gain (the high count not above the low).
// EN low returns to StIdle from anywhere. An accepted change of N while
// enabled opens both loops (LOCK falls with them) and restarts the band
// search; the offset trim is kept (it does not depend on N). A reference
// loss seen by the watchdog (only while the pump is on) holds the pump off in
// StRefWait until the handshake is done, then resumes at the outer-loop close.
module sequencer (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,
  input  logic        n_change_i,
  input  logic [11:0] div_count_i,
  input  logic        osc_i,           // synchronised
  input  logic        ref_lost_i,      // synchronised from the watchdog
  output logic        ack_o,           // watchdog handshake
  // pins
  output logic        bias_en_o,
  output logic        osen_o,
  output logic        fll_en_o,
  output logic        pll_en_o,
  output logic        gear_o,
  output logic        pre_o,
  output logic [1:0]  force_o,
  output logic [4:0]  band_o,
  output logic [3:0]  igain_o,
  output logic [5:0]  ostrim_o,
  output logic [3:0]  level_o,
  output logic [4:0]  cf_o,
  output logic [3:0]  vtrim_o,
  // state and results for the registers
  output logic        lock_en_o,
  output logic        cal_done_o,
  output logic        busy_o,
  output logic [2:0]  err_o,
  output logic [4:0]  state_o,
  output logic [7:0]  band_count_o,
  output logic [11:0] gain_d_o,
  output logic [11:0] c1_o,
  output logic [11:0] c2_o
);
  // Cycle counts (reference cycles of 4 ns); see the table above.
  localparam logic [9:0] BiasCycles   = 10'd250;  // 1 us: the bias cell's start-up
  localparam logic [9:0] InnerCycles  = 10'd125;  // 0.5 us: inner loop settles, 20 MHz wide
  localparam logic [9:0] SettleCycles = 10'd32;   // 128 ns: a trim step or tap preset
  localparam logic [9:0] AcqCycles    = 10'd750;  // 3 us: pull-in and settle in the gear
  localparam logic [8:0] RatioCycles  = 9'd500;   // 2 us: 0.2 % of ratio a count (DR-22)

  localparam logic [2:0] ErrNone = 3'd0, ErrBandSlow = 3'd1, ErrBandFast = 3'd2,
                         ErrGainRange = 3'd3, ErrNoGain = 3'd4;

  typedef enum logic [4:0] {
    StIdle, StBias, StOsTrim, StBand, StGain, StInner, StLevelCount, StLevelCalc,
    StLevelSettle, StRatioCount, StTrimCalc, StPreset, StOuterAcq, StOuterNorm,
    StRefWait, StError
  } state_e;

  state_e      state_q;
  logic [9:0]  timer_q;
  logic        os_start_q, band_start_q, gain_start_q, win_start_q;
  logic        trim_init_q, level_start_q, trim_start_q;
  logic        os_done, band_done, band_err_slow, band_err_fast, gain_done, gain_err;
  logic        win_done, trim_done;
  logic [11:0] win_count;

  os_trim u_os (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .start_i (os_start_q),
    .osc_i   (osc_i),
    .ostrim_o(ostrim_o),
    .done_o  (os_done)
  );

  band_search u_band (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (band_start_q),
    .div_count_i(div_count_i),
    .band_o     (band_o),
    .count_o    (band_count_o),
    .done_o     (band_done),
    .err_slow_o (band_err_slow),
    .err_fast_o (band_err_fast)
  );

  logic [1:0] gain_force;
  gain_cal u_gain (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (gain_start_q),
    .div_count_i(div_count_i),
    .force_o    (gain_force),
    .igain_o    (igain_o),
    .d_o        (gain_d_o),
    .done_o     (gain_done),
    .err_o      (gain_err)
  );

  window_count u_ratio_win (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (win_start_q),
    .cycles_i   (RatioCycles),
    .div_count_i(div_count_i),
    .done_o     (win_done),
    .count_o    (win_count)
  );

  trim_calc u_trim (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .init_i       (trim_init_q),
    .start_level_i(level_start_q),
    .start_trim_i (trim_start_q),
    .c1_i         (c1_o),
    .c2_i         (c2_o),
    .level_o      (level_o),
    .cf_o         (cf_o),
    .vtrim_o      (vtrim_o),
    .done_o       (trim_done)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      timer_q       <= 10'd0;
      err_o         <= ErrNone;
      ack_o         <= 1'b0;
      c1_o          <= 12'd0;
      c2_o          <= 12'd0;
      os_start_q    <= 1'b0;
      band_start_q  <= 1'b0;
      gain_start_q  <= 1'b0;
      win_start_q   <= 1'b0;
      trim_init_q   <= 1'b0;
      level_start_q <= 1'b0;
      trim_start_q  <= 1'b0;
    end else begin
      os_start_q    <= 1'b0;
      band_start_q  <= 1'b0;
      gain_start_q  <= 1'b0;
      win_start_q   <= 1'b0;
      trim_init_q   <= 1'b0;
      level_start_q <= 1'b0;
      trim_start_q  <= 1'b0;
      // four-phase handshake with the watchdog: ack follows the loss it saw
      ack_o <= ref_lost_i;
      if (timer_q != 10'd0) timer_q <= timer_q - 10'd1;

      if (!en_i) begin
        state_q <= StIdle;
      end else if (n_change_i && state_q != StIdle && state_q != StBias &&
                   state_q != StOsTrim) begin
        // the band search ahead of StBias and StOsTrim takes the new N anyway
        state_q      <= StBand;
        band_start_q <= 1'b1;
        trim_init_q  <= 1'b1;
        err_o        <= ErrNone;
      end else if (ref_lost_i && state_q != StIdle) begin
        state_q <= StRefWait;
      end else begin
        case (state_q)
          StIdle: begin
            state_q     <= StBias;
            timer_q     <= BiasCycles - 10'd1;
            err_o       <= ErrNone;
            trim_init_q <= 1'b1;
          end
          StBias: if (timer_q == 10'd0) begin
            state_q    <= StOsTrim;
            os_start_q <= 1'b1;
          end
          StOsTrim: if (os_done) begin
            state_q      <= StBand;
            band_start_q <= 1'b1;
          end
          StBand: if (band_done) begin
            if (band_err_slow) begin
              state_q <= StError;
              err_o   <= ErrBandSlow;
            end else if (band_err_fast) begin
              state_q <= StError;
              err_o   <= ErrBandFast;
            end else begin
              state_q      <= StGain;
              gain_start_q <= 1'b1;
            end
          end
          StGain: if (gain_done) begin
            if (gain_err) begin
              state_q <= StError;
              err_o   <= (gain_d_o == 12'd0) ? ErrNoGain : ErrGainRange;
            end else begin
              state_q <= StInner;
              timer_q <= InnerCycles - 10'd1;
            end
          end
          StInner: if (timer_q == 10'd0) begin
            state_q     <= StLevelCount;
            win_start_q <= 1'b1;
          end
          StLevelCount: if (win_done) begin
            c1_o          <= win_count;
            level_start_q <= 1'b1;
            state_q       <= StLevelCalc;
          end
          StLevelCalc: if (trim_done) begin
            state_q <= StLevelSettle;
            timer_q <= SettleCycles - 10'd1;
          end
          StLevelSettle: if (timer_q == 10'd0) begin
            state_q     <= StRatioCount;
            win_start_q <= 1'b1;
          end
          StRatioCount: if (win_done) begin
            c2_o         <= win_count;
            trim_start_q <= 1'b1;
            state_q      <= StTrimCalc;
          end
          StTrimCalc: if (trim_done) begin
            state_q <= StPreset;
            timer_q <= SettleCycles - 10'd1;
          end
          StPreset: if (timer_q == 10'd0) begin
            state_q <= StOuterAcq;
            timer_q <= AcqCycles - 10'd1;
          end
          StOuterAcq: if (timer_q == 10'd0) begin
            state_q <= StOuterNorm;
          end
          StRefWait: if (!ref_lost_i && !ack_o) begin
            // handshake done: resume at the outer-loop close
            state_q <= StOuterAcq;
            timer_q <= AcqCycles - 10'd1;
          end
          default: ;   // StOuterNorm and StError hold
        endcase
      end
    end
  end

  // pins by state
  always_comb begin
    bias_en_o  = (state_q != StIdle);
    osen_o     = (state_q == StOsTrim);
    fll_en_o   = 1'b0;
    pll_en_o   = 1'b0;
    gear_o     = 1'b0;
    pre_o      = bias_en_o;           // V_T held at the tap until the outer loop closes
    force_o    = (state_q == StGain) ? gain_force : 2'b00;
    lock_en_o  = 1'b0;
    cal_done_o = 1'b0;
    busy_o     = 1'b0;
    case (state_q)
      StBias, StOsTrim, StBand, StGain: busy_o = 1'b1;
      StInner, StLevelCount, StLevelCalc, StLevelSettle, StRatioCount, StTrimCalc,
      StPreset: begin
        fll_en_o = 1'b1;
        busy_o   = 1'b1;
      end
      StOuterAcq: begin
        fll_en_o = 1'b1;
        pll_en_o = 1'b1;
        gear_o   = 1'b1;
        pre_o    = 1'b0;
      end
      StOuterNorm: begin
        fll_en_o   = 1'b1;
        pll_en_o   = 1'b1;
        pre_o      = 1'b0;
        lock_en_o  = 1'b1;
        cal_done_o = 1'b1;
      end
      StRefWait: begin
        fll_en_o = 1'b1;              // the pump is off; V_T holds on C1
        pre_o    = 1'b0;
      end
      default: ;
    endcase
  end

  assign state_o = state_q;
endmodule
