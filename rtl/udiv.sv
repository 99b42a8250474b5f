// -----------------------------------------------------------------------------
// udiv.sv  Sequential unsigned divider, one quotient bit a cycle
// -----------------------------------------------------------------------------
// Restoring division for the trim arithmetic, which runs once per start-up
// and can spend 32 cycles a quotient; a combinational divider of this width
// would not close at 250 MHz. Width 32: the largest numerator, the tap
// rounding's 6 A + 80 Q, stays under 2^29 (trim_calc).
module udiv #(
  parameter int unsigned Width = 32
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic [Width-1:0] num_i,
  input  logic [Width-1:0] den_i,     // 1 .. 2^(Width-1) - 1: trim_calc's are under 2^17
  output logic [Width-1:0] quo_o,
  output logic             done_o
);
  logic [Width-1:0] rem_q, quo_q, den_q;
  logic [$clog2(Width+1)-1:0] left_q;
  logic             busy_q;
  logic [Width:0]   trial;

  assign trial = {rem_q, quo_q[Width-1]} - {1'b0, den_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rem_q  <= '0;
      quo_q  <= '0;
      den_q  <= '0;
      left_q <= '0;
      busy_q <= 1'b0;
      done_o <= 1'b0;
    end else begin
      done_o <= 1'b0;
      if (start_i) begin
        rem_q  <= '0;
        quo_q  <= num_i;
        den_q  <= den_i;
        left_q <= ($clog2(Width+1))'(Width);
        busy_q <= 1'b1;
      end else if (busy_q) begin
        // shift the next numerator bit into the remainder; subtract if it fits
        if (!trial[Width]) begin
          rem_q <= trial[Width-1:0];
          quo_q <= {quo_q[Width-2:0], 1'b1};
        end else begin
          rem_q <= {rem_q[Width-2:0], quo_q[Width-1]};
          quo_q <= {quo_q[Width-2:0], 1'b0};
        end
        left_q <= left_q - 1'b1;
        if (left_q == ($clog2(Width+1))'(1)) begin
          busy_q <= 1'b0;
          done_o <= 1'b1;
        end
      end
    end
  end

  assign quo_o = quo_q;
endmodule
