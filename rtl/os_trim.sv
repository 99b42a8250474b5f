// -----------------------------------------------------------------------------
// os_trim.sv  OTA1 offset trim: 6-bit SAR on the offset comparator
// -----------------------------------------------------------------------------
// As model/calibration.py ostrim_code: in offset mode (OSEN) SUM is tied to
// V_X and OTA1 runs open loop; OSC = 1 when SUM's balance point lies above
// V_X. A larger code raises the balance point, so each trial bit, most
// significant first, is kept while OSC = 0.
//
// Each trial waits SettleCycles reference cycles: OTA1's open-loop output
// slews to a rail well inside 64 ns, os_cmp decides on a reference edge and
// holds, and the comparator's output is synchronised by two flops outside.
module os_trim #(
  parameter int unsigned SettleCycles = 20
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       osc_i,        // synchronised comparator output
  output logic [5:0] ostrim_o,     // trial code while busy, result after
  output logic       done_o
);
  // 20 cycles fit a 5-bit timer
  logic [4:0] timer_q;
  logic [2:0] bit_q;               // bit under trial, 5..0
  logic       busy_q;
  logic [5:0] code_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q   <= 1'b0;
      bit_q    <= 3'd0;
      timer_q  <= 5'd0;
      code_q   <= 6'd32;           // mid-scale: loop_int's nominal code
      done_o   <= 1'b0;
    end else begin
      done_o <= 1'b0;
      if (start_i) begin
        busy_q  <= 1'b1;
        bit_q   <= 3'd5;
        code_q  <= 6'b100000;      // first trial: bit 5 alone
        timer_q <= 5'(SettleCycles - 1);
      end else if (busy_q) begin
        if (timer_q != 5'd0) begin
          timer_q <= timer_q - 5'd1;
        end else begin
          // keep the trial bit while OSC = 0 (balance point still below V_X)
          if (osc_i) code_q[bit_q] <= 1'b0;
          if (bit_q == 3'd0) begin
            busy_q <= 1'b0;
            done_o <= 1'b1;
          end else begin
            code_q[bit_q - 3'd1] <= 1'b1;  // next trial bit
            bit_q   <= bit_q - 3'd1;
            timer_q <= 5'(SettleCycles - 1);
          end
        end
      end
    end
  end

  assign ostrim_o = code_q;
endmodule
