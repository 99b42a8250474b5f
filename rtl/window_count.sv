// -----------------------------------------------------------------------------
// window_count.sv  Divider edges counted over a window of reference cycles
// -----------------------------------------------------------------------------
// start_i opens a window of cycles_i reference cycles; done_o pulses when it
// closes, with count_o the divider edges seen in it (the difference of the
// synchronised running count at its two ends; see div_counter).
//
// Widths: cycles_i 9 bits holds the 500-cycle ratio count, the longest
// window; count_o 12 bits as the running count it is taken from.
module window_count #(
  parameter int unsigned Width = 12
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic [8:0]       cycles_i,
  input  logic [Width-1:0] div_count_i,
  output logic             done_o,
  output logic [Width-1:0] count_o
);
  logic             busy_q;
  logic [8:0]       left_q;
  logic [Width-1:0] base_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q  <= 1'b0;
      left_q  <= 9'd0;
      base_q  <= '0;
      done_o  <= 1'b0;
      count_o <= '0;
    end else begin
      done_o <= 1'b0;
      if (start_i) begin
        busy_q <= 1'b1;
        left_q <= cycles_i;
        base_q <= div_count_i;
      end else if (busy_q) begin
        if (left_q == 9'd1) begin
          busy_q  <= 1'b0;
          done_o  <= 1'b1;
          count_o <= div_count_i - base_q;
        end
        left_q <= left_q - 9'd1;
      end
    end
  end
endmodule
