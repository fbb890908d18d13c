// Cycle and feedback counters on clk_div2
`timescale 1ns/1fs

module div2_counters (
  input  logic       clk_div2,
  input  logic       rst_n,
  input  logic       fb,
  output logic [7:0] cycle_gray,
  output logic [7:0] fb_gray
);

  logic [7:0] cycles, fb_edges;
  logic       fb_sync, fb_last, fb_rise;

  // synchronise fb and find its rising edges
  sync_bits fb_synchroniser (.clk(clk_div2), .rst_n(rst_n), .d(fb), .q(fb_sync));
  assign fb_rise = fb_sync & ~fb_last;

  // count both in binary and hand them over in Gray code
  always_ff @(posedge clk_div2 or negedge rst_n)
    if (!rst_n) begin
      fb_last    <= 1'b0;
      cycles     <= '0;
      fb_edges   <= '0;
      cycle_gray <= '0;
      fb_gray    <= '0;
    end else begin
      fb_last    <= fb_sync;
      cycles     <= cycles + 8'd1;
      cycle_gray <= (cycles + 8'd1) ^ ((cycles + 8'd1) >> 1);
      if (fb_rise) begin
        fb_edges <= fb_edges + 8'd1;
        fb_gray  <= (fb_edges + 8'd1) ^ ((fb_edges + 8'd1) >> 1);
      end
    end

endmodule
