// -----------------------------------------------------------------------------
// div_counter.sv  Divider-edge count, crossed from div_clk to the reference clock
// -----------------------------------------------------------------------------
// A free-running count of div_clk rising edges, never cleared while the IP is
// out of reset. Crossing: the count is kept in gray code in a div_clk flop, so
// exactly one bit changes per divider edge; two reference-clock flops sample
// it (sync2), and any sample is therefore the count at some instant near the
// sampling edge, never a mix of two counts. It is turned back to binary on the
// reference side. A window count is the difference of two such samples: both
// see the same two-cycle latency, so the window keeps its length exactly and
// the count is right to the one edge a sampling phase leaves undecided.
//
// Width: 12 bits. The longest window is the 500-cycle ratio count; div_clk
// runs at most about 1.8 x the reference (the ring's top band at N = 13), so
// a window holds under 1000 edges and a modulo-4096 difference never wraps.
module div_counter #(
  parameter int unsigned Width = 12
) (
  input  logic             div_clk_i,
  input  logic             div_rst_ni,   // div_clk-domain reset (reset_sync)
  input  logic             ref_clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] count_o       // binary, reference-clock domain
);
  logic [Width-1:0] bin_q, gray_q, bin_d;
  logic [Width-1:0] gray_sync;

  assign bin_d = bin_q + {{(Width-1){1'b0}}, 1'b1};

  always_ff @(posedge div_clk_i or negedge div_rst_ni) begin
    if (!div_rst_ni) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_d;
      gray_q <= bin_d ^ (bin_d >> 1);
    end
  end

  sync2 #(.Width(Width)) u_sync (
    .clk_i (ref_clk_i),
    .rst_ni(rst_ni),
    .d_i   (gray_q),
    .q_o   (gray_sync)
  );

  // gray to binary: each bit is the XOR of the gray bits at and above it
  always_comb begin
    count_o[Width-1] = gray_sync[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      count_o[i] = count_o[i+1] ^ gray_sync[i];
    end
  end
endmodule
