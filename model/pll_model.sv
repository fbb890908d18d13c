// PLL real-number model
`timescale 1ns/1fs

module pll_model (
  input  logic       ref_clk,
  input  logic       reg_en, preset, pump_en, guard_en, guard_clr, pfd_long,
  input  logic [1:0] band, icp,
  input  logic [2:0] trim,
  input  logic       select, ref_lost, rst_n,
  output logic       ph0, clk_out, fb, clk_div2, guard
);

  real pump_current, vctrl, vreg, freq_hz;
  logic up, dn;

  // detector and pump
  pfd detector (
    .ref_clk(ref_clk), .fb(fb), .pump_en(pump_en), .pfd_long(pfd_long),
    .guard_en(guard_en), .guard_clr(guard_clr), .up(up), .dn(dn), .guard(guard)
  );
  charge_pump pump (.up(up), .dn(dn), .icp(icp), .trim(trim), .vctrl(vctrl), .current(pump_current));
  loop_filter filter (.current(pump_current), .preset(preset), .vctrl(vctrl));

  // oscillator
  regulator supply (.vctrl(vctrl), .en(reg_en), .vreg(vreg));
  ring oscillator (.vreg(vreg), .band(band), .reg_en(reg_en), .ph0(ph0), .freq_hz(freq_hz));

  // divider and output switch
  divider feedback (.tap(ph0), .rst_n(rst_n), .fb(fb), .clk_div2(clk_div2));
  clock_switch output_switch (
    .pll(ph0), .ref_clk(ref_clk), .select(select), .ref_lost(ref_lost), .rst_n(rst_n), .clk_out(clk_out)
  );

endmodule
