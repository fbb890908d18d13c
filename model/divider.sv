// Divider
`timescale 1ns/1fs

module divider (
  input  logic tap,
  input  logic rst_n,
  output logic fb,
  output logic clk_div2
);
  import fit_file::*;

  int div_ratio, div2_ratio;
  real fb_delay;

  // take the nearest whole ratios, which the fit measures from edge counts
  real measured_ratio, measured_ratio2;
  initial begin
    measured_ratio = fit_value("div_ratio");
    measured_ratio2 = fit_value("div2_ratio");
    div_ratio = $rtoi(measured_ratio + 0.5);
    div2_ratio = $rtoi(measured_ratio2 + 0.5);
    if ($abs(measured_ratio - div_ratio) > 0.01 || $abs(measured_ratio2 - div2_ratio) > 0.01)
      $fatal(1, "the fit's divider ratios %f and %f are not whole numbers", measured_ratio, measured_ratio2);
    if (div_ratio < 2 || div2_ratio < 2 || div2_ratio % 2 != 0 || div_ratio % div2_ratio != 0)
      $fatal(1, "the divider needs an even div2_ratio that divides div_ratio, not %0d and %0d", div_ratio, div2_ratio);
    fb_delay = ns(fit_value("fb_delay"));
  end

  // count tap cycles
  // Reset leaves the count one short of a wrap, so the first fb high time after reset is a whole one.
  int count = 0;
  logic fb_level = 1'b0, div2_level = 1'b0;
  always @(posedge tap or negedge rst_n)
    if (rst_n !== 1'b1) begin
      count <= div_ratio - 1;
      fb_level <= 1'b0;
      div2_level <= 1'b0;
    end else begin
      count <= (count + 1) % div_ratio;
      fb_level <= (count + 1) % div_ratio < div_ratio / 2;
      div2_level <= (count + 1) % div2_ratio < div2_ratio / 2;
    end

  // retime and buffer
  // clk_div2 comes out of a flop and a buffer of the same speed as the fb retiming, so both take fb_delay.
  initial begin
    fb = 1'b0;
    clk_div2 = 1'b0;
  end
  always @(fb_level)
    fb <= #(fb_delay) fb_level;
  always @(div2_level)
    clk_div2 <= #(fb_delay) div2_level;

endmodule
