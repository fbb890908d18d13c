// Clock switch
`timescale 1ns/1fs

module clock_switch (
  input  logic pll,
  input  logic ref_clk,
  input  logic select,
  input  logic ref_lost,
  input  logic rst_n,
  output logic clk_out
);
  import fit_file::*;

  real switch_delay;
  initial switch_delay = ns(fit_value("switch_delay"));

  // side requests
  // ref_lost overrides select, so the pll side takes over from a stopped ref without a new select.
  logic select_ref, pll_request, ref_request;
  logic pll_meta = 1'b0, pll_on = 1'b0;
  logic ref_meta = 1'b0, ref_sync = 1'b0, ref_on = 1'b0;
  logic lost_meta = 1'b0, lost_on = 1'b0;
  assign select_ref = select && !ref_lost;
  assign pll_request = !select_ref && !ref_on;
  assign ref_request = select_ref && !pll_on;

  // synchronise the pll side on its falling edge
  always @(negedge pll or negedge rst_n)
    if (rst_n !== 1'b1) begin
      pll_meta <= 1'b0;
      pll_on <= 1'b0;
    end else begin
      pll_meta <= pll_request;
      pll_on <= pll_meta;
    end

  // synchronise the ref side on its falling edge, cleared by ref_lost
  logic ref_reset_n;
  assign ref_reset_n = rst_n && !ref_lost;
  always @(negedge ref_clk or negedge ref_reset_n)
    if (ref_reset_n !== 1'b1) begin
      ref_meta <= 1'b0;
      ref_sync <= 1'b0;
    end else begin
      ref_meta <= ref_request;
      ref_sync <= ref_meta;
    end

  // bring ref_lost into the pll side
  always @(negedge pll or negedge rst_n)
    if (rst_n !== 1'b1) begin
      lost_meta <= 1'b0;
      lost_on <= 1'b0;
    end else begin
      lost_meta <= ref_lost;
      lost_on <= lost_meta;
    end

  // hold the ref enable while ref is high
  // The latch passes a clear only while ref is low, so a ref pulse is never cut short. A ref that stopped high
  // keeps the latch closed, and lost_on clears it instead after two pll falling edges.
  logic hold_reset_n;
  assign hold_reset_n = rst_n && !lost_on;
  always @*
    if (hold_reset_n !== 1'b1)
      ref_on = 1'b0;
    else if (ref_clk === 1'b0)
      ref_on = ref_sync;

  // gate, merge and drive
  logic merged;
  assign merged = (ref_clk && ref_on) || (pll && pll_on);
  initial clk_out = 1'b0;
  always @(merged)
    clk_out <= #(switch_delay) (merged === 1'b1);

endmodule
