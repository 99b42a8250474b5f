// -----------------------------------------------------------------------------
// reset_sync.sv  Asynchronous assert, synchronous release of an active-low reset
// -----------------------------------------------------------------------------
// Used for the div_clk domain: the reset reaches the divider-side flops at
// once, and is released two div_clk edges later, so no flop leaves reset on a
// metastable edge. While div_clk is still, that domain simply stays in reset.
module reset_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
);
  logic meta_q, sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= 1'b0;
      sync_q <= 1'b0;
    end else begin
      meta_q <= 1'b1;
      sync_q <= meta_q;
    end
  end

  assign rst_no = sync_q;
endmodule
