// -----------------------------------------------------------------------------
// apb_regs.sv  APB3 register block: CTRL, STATUS, BAND, CAL, COUNT, ID
// -----------------------------------------------------------------------------
// Zero-wait-state APB3 slave on the reference clock (PREADY tied high). A
// transfer acts in its access phase (PSEL and PENABLE). PSLVERR refuses, and
// leaves every register as it was:
//   - a CTRL write whose N field lies outside 13..19 (the range the IP
//     synthesises: 3.25..4.75 GHz from 250 MHz); EN in the same write is
//     refused with it;
//   - a write to a read-only register (BAND, CAL, COUNT, ID);
//   - any access to an address not in the map, or not word-aligned.
// An accepted CTRL write that changes N while EN stays 1 pulses n_change_o:
// the sequencer clears LOCK, opens both loops and restarts the band search.
//
// Map (byte addresses; PADDR is 8 bits, the map needs 6 words):
//   0x00 CTRL   RW  [0] EN (0), [12:8] N (16)
//   0x04 STATUS RO  [0] LOCK, [1] CAL_DONE, [2] BUSY, [6:4] ERR, [12:8] STATE;
//                   W1C [16] REF_LOST (sticky)
//   0x08 BAND   RO  [4:0] band, [15:8] last band-search count, [27:16] gain count D
//   0x0C CAL    RO  [5:0] ostrim, [11:8] igain, [15:12] level, [20:16] cf, [27:24] vtrim
//   0x10 COUNT  RO  [11:0] level count C1, [27:16] ratio count C2
//   0x14 ID     RO  0x434C5601 ("CLV", version 1)
module apb_regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,
  // to and from the IP
  output logic        en_o,
  output logic [4:0]  n_o,
  output logic        n_change_o,     // one-cycle pulse
  output logic        ref_lost_clr_o, // one-cycle pulse: W1C of REF_LOST
  input  logic [31:0] status_i,
  input  logic [31:0] band_i,
  input  logic [31:0] cal_i,
  input  logic [31:0] count_i
);
  localparam logic [7:0]  AddrCtrl   = 8'h00;
  localparam logic [7:0]  AddrStatus = 8'h04;
  localparam logic [7:0]  AddrBand   = 8'h08;
  localparam logic [7:0]  AddrCal    = 8'h0C;
  localparam logic [7:0]  AddrCount  = 8'h10;
  localparam logic [7:0]  AddrId     = 8'h14;
  localparam logic [31:0] IdValue    = 32'h434C_5601;
  localparam logic [4:0]  NMin = 5'd13, NMax = 5'd19, NReset = 5'd16;

  logic       access, mapped, n_ok, err;
  logic [4:0] n_new;

  assign access   = psel_i && penable_i;
  assign pready_o = 1'b1;
  assign n_new    = pwdata_i[12:8];
  assign n_ok     = (n_new >= NMin) && (n_new <= NMax);

  always_comb begin
    mapped   = 1'b1;
    prdata_o = 32'd0;
    case (paddr_i)
      AddrCtrl:   prdata_o = {19'd0, n_o, 7'd0, en_o};
      AddrStatus: prdata_o = status_i;
      AddrBand:   prdata_o = band_i;
      AddrCal:    prdata_o = cal_i;
      AddrCount:  prdata_o = count_i;
      AddrId:     prdata_o = IdValue;
      default:    mapped   = 1'b0;
    endcase
    if (!access || pwrite_i) prdata_o = 32'd0;
  end

  always_comb begin
    err = 1'b0;
    if (access) begin
      if (!mapped) err = 1'b1;
      else if (pwrite_i && paddr_i == AddrCtrl) err = !n_ok;
      else if (pwrite_i && paddr_i != AddrStatus) err = 1'b1;   // read-only
    end
  end
  assign pslverr_o = err;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_o           <= 1'b0;
      n_o            <= NReset;
      n_change_o     <= 1'b0;
      ref_lost_clr_o <= 1'b0;
    end else begin
      n_change_o     <= 1'b0;
      ref_lost_clr_o <= 1'b0;
      if (access && pwrite_i && !err) begin
        if (paddr_i == AddrCtrl) begin
          en_o       <= pwdata_i[0];
          n_o        <= n_new;
          n_change_o <= en_o && pwdata_i[0] && (n_new != n_o);
        end else if (paddr_i == AddrStatus) begin
          ref_lost_clr_o <= pwdata_i[16];
        end
      end
    end
  end
endmodule
