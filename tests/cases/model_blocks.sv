// Block checks of the real-number models
`timescale 1ns/1fs

// Charge per detector pulse, ref 0.5 ns ahead of fb or behind it
module pump_charge;
  import fit_file::*;
  logic ref_clk = 1'b0, fb = 1'b0, pump_en = 1'b0, guard_clr = 1'b1, pfd_long;
  logic [2:0] trim;
  logic up, dn, guard;
  real current, vctrl, ref_delay, charge_before, lead, c1, c2, up_width, dn_width;
  realtime up_rise, dn_rise;

  pfd detector (.ref_clk(ref_clk), .fb(fb), .pump_en(pump_en), .pfd_long(pfd_long), .guard_en(1'b0),
                .guard_clr(guard_clr), .up(up), .dn(dn), .guard(guard));
  charge_pump pump (.up(up), .dn(dn), .icp(2'b01), .trim(trim), .vctrl(vctrl), .current(current));
  loop_filter filter (.current(current), .preset(1'b0), .vctrl(vctrl));

  always @(posedge up) up_rise = $realtime;
  always @(negedge up) up_width = $realtime - up_rise;
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) dn_width = $realtime - dn_rise;

  initial begin
    if (!$value$plusargs("lead=%f", lead)) $fatal(1, "no +lead");
    if (!$value$plusargs("trim=%b", trim)) $fatal(1, "no +trim");
    if (!$value$plusargs("long=%b", pfd_long)) $fatal(1, "no +long");
    ref_delay = ns(fit_value("ref_delay"));
    c1 = fit_value("c1");
    c2 = fit_value("c2");
    #1 filter.preload(1.05);
    guard_clr = 1'b0;
    pump_en = 1'b1;
    charge_before = c1 * filter.vc1 + c2 * vctrl;

    // one edge on each input, ref lead ns ahead of fb at the detector
    #(100 - $realtime);
    fork
      #(lead < 0 ? -lead : 0) ref_clk = 1'b1;
      #((lead < 0 ? -lead : 0) + ref_delay + lead) fb = 1'b1;
    join
    #300;
    filter.catch_up();
    $display("up_width_ns = %.6f", up_width);
    $display("dn_width_ns = %.6f", dn_width);
    $display("charge_fc = %.6f", (c1 * filter.vc1 + c2 * vctrl - charge_before) * 1e15);
    $display("drop_mv = %.6f", (vctrl - filter.vc1) * 1e3);
    $finish;
  end
endmodule

// Filter with a constant current, then the preset
module filter_current;
  real current = 0.0, vctrl;
  logic preset = 1'b0;
  real c1, c2;

  loop_filter filter (.current(current), .preset(preset), .vctrl(vctrl));

  initial begin
    #1 filter.preload(1.0);
    current = 40e-6;
    #200;
    filter.catch_up();
    $display("charge_pc = %.6f", (filter.c1 * filter.vc1 + filter.c2 * vctrl) * 1e12);
    $display("drop_mv = %.6f", (vctrl - filter.vc1) * 1e3);
    current = 0.0;
    #1000;
    $display("drop_after_mv = %.6f", (vctrl - filter.vc1) * 1e3);
    filter.preload(0.5);
    preset = 1'b1;
    #50;
    filter.catch_up();
    $display("preset_50ns_vctrl = %.9f", vctrl);
    $display("preset_50ns_vc1 = %.9f", filter.vc1);
    #1000;
    $display("preset_vctrl = %.6f", vctrl);
    $display("preset_vc1 = %.6f", filter.vc1);
    $finish;
  end
endmodule

// Regulator step and soft start
module regulator_step;
  import fit_file::*;
  real vctrl = 1.0, vreg, tau;
  logic en = 1'b1;
  realtime start;

  regulator supply (.vctrl(vctrl), .en(en), .vreg(vreg));

  initial begin
    tau = ns(1.0 / (2.0 * 3.14159265358979 * fit_value("reg_bandwidth")));
    #1 supply.preload();
    #10 vctrl = 1.1;
    #(tau);
    $display("vreg_after_tau = %.6f", vreg);
    #200;
    $display("vreg_settled = %.6f", vreg);
    en = 1'b0;
    #200;
    $display("vreg_off = %.6f", vreg);
    vctrl = 1.05;
    en = 1'b1;
    start = $realtime;
    wait (vreg >= 0.9 * (fit_value("reg_gain") * 1.05 + fit_value("reg_offset")));
    $display("rise_ns = %.3f", $realtime - start);
    $finish;
  end
endmodule

// Ring frequency at a chosen vreg and band
module ring_frequency;
  real vreg;
  logic [1:0] band;
  logic reg_en = 1'b1, ph0;
  real freq_hz;
  realtime first, last;
  int edges = 0;

  ring oscillator (.vreg(vreg), .band(band), .reg_en(reg_en), .ph0(ph0), .freq_hz(freq_hz));

  initial begin
    if (!$value$plusargs("vreg=%f", vreg)) $fatal(1, "no +vreg");
    if (!$value$plusargs("band=%b", band)) $fatal(1, "no +band");
    #1 oscillator.preload();
    #2000;
    $display("edges = %0d", edges);
    if (edges > 1)
      $display("measured_mhz = %.6f", (edges - 1) / (last - first) * 1e3);
    $display("reported_mhz = %.6f", freq_hz / 1e6);
    $finish;
  end

  always @(posedge ph0) begin
    if (edges == 0) first = $realtime;
    last = $realtime;
    edges++;
  end
endmodule

// Ring edges across vreg steps, and its start after reg_en
module ring_edges;
  real vreg = 0.0;
  logic reg_en = 1'b0, ph0;
  real freq_hz;

  ring oscillator (.vreg(vreg), .band(2'b01), .reg_en(reg_en), .ph0(ph0), .freq_hz(freq_hz));

  initial begin
    #10 vreg = 1.05;
    #10 reg_en = 1'b1;
    $display("reg_en %.15e", $realtime * 1e-9);
    #300 vreg = 0.925;
    #0.7 vreg = 1.3;
    #0.4 vreg = 0.8;
    #50 vreg = 0.3;
    #50 vreg = 1.05;
    #50 $finish;
  end

  always @(ph0)
    $display("%s %.15e", ph0 ? "rise" : "fall", $realtime * 1e-9);
endmodule

// Divider ratios and delay
module divider_ratio;
  logic tap = 1'b0, rst_n = 1'b0, fb, clk_div2;

  divider feedback (.tap(tap), .rst_n(rst_n), .fb(fb), .clk_div2(clk_div2));

  always #1.25 tap = ~tap;
  initial begin
    #10.1 rst_n = 1'b1;
    #400 $finish;
  end

  always @(posedge tap) $display("tap %.15e", $realtime * 1e-9);
  always @(fb) $display("fb%s %.15e", fb ? "_rise" : "_fall", $realtime * 1e-9);
  always @(posedge clk_div2) $display("div2 %.15e", $realtime * 1e-9);
endmodule

// Guard latch: power-up, trip after t_guard and clear
module guard_trip;
  logic ref_clk = 1'b0, fb = 1'b0, pump_en = 1'b0, guard_en = 1'b0, guard_clr = 1'b0;
  logic up, dn, guard;
  realtime up_rise;

  pfd detector (.ref_clk(ref_clk), .fb(fb), .pump_en(pump_en), .pfd_long(1'b0), .guard_en(guard_en),
                .guard_clr(guard_clr), .up(up), .dn(dn), .guard(guard));

  always @(posedge up) up_rise = $realtime;
  always @(posedge guard) $display("trip_after_ns = %.6f", $realtime - up_rise);

  initial begin
    #1 $display("guard_at_start = %b", guard);
    pump_en = 1'b1;
    #10 ref_clk = 1'b1;
    #10 $display("up_while_unknown = %b", up);
    ref_clk = 1'b0;
    guard_clr = 1'b1;
    #1 $display("guard_cleared = %b", guard);
    guard_clr = 1'b0;

    // a held up pulse with the guard off, then on
    #10 ref_clk = 1'b1;
    #10 $display("guard_without_enable = %b", guard);
    ref_clk = 1'b0;
    fb = 1'b1;
    #5 fb = 1'b0;
    guard_en = 1'b1;
    #10 ref_clk = 1'b1;
    #10 $display("guard_tripped = %b", guard);
    $display("up_after_trip = %b", up);
    ref_clk = 1'b0;
    #10 $display("guard_held = %b", guard);
    guard_clr = 1'b1;
    #1 guard_clr = 1'b0;
    $display("guard_after_clear = %b", guard);
    $finish;
  end
endmodule

// Clock switch from reset through both directions and a stopped ref
module switch_pulses;
  logic pll = 1'b0, ref_clk = 1'b0, select = 1'b1, ref_lost = 1'b0, rst_n = 1'b0, clk_out;
  logic ref_running = 1'b1;

  clock_switch output_switch (.pll(pll), .ref_clk(ref_clk), .select(select), .ref_lost(ref_lost), .rst_n(rst_n),
                              .clk_out(clk_out));

  always #1.25 pll = ~pll;
  always #10.3 if (ref_running) ref_clk = ~ref_clk;

  initial begin
    #200 rst_n = 1'b1;
    #300 select = 1'b0;
    #307 select = 1'b1;
    #411 @(posedge ref_clk) ref_running = 1'b0;
    #30 ref_lost = 1'b1;
    #200 $finish;
  end

  initial #150 $display("out_in_reset %b", clk_out);
  always @(clk_out) $display("out %0d %.15e", clk_out, $realtime * 1e-9);
  always @(posedge ref_clk) $display("ref %.15e", $realtime * 1e-9);
  always @(posedge pll) $display("pll %.15e", $realtime * 1e-9);
  always @(select or ref_lost or ref_running) $display("event select %b ref_lost %b running %b %.15e", select, ref_lost, ref_running, $realtime * 1e-9);
endmodule

// Closed loop from the preset to lock
module closed_loop;
  logic ref_clk = 1'b0, reg_en = 1'b0, preset = 1'b1, pump_en = 1'b0, guard_en = 1'b0, guard_clr = 1'b1;
  logic [1:0] band = 2'b01, icp = 2'b01;
  logic [2:0] trim = 3'b100;
  logic select = 1'b0, ref_lost = 1'b0, rst_n = 1'b0;
  logic ph0, clk_out, fb, clk_div2, guard;

  pll_model dut (.pfd_long(1'b0), .*);

  always #10 ref_clk = ~ref_clk;
  initial begin
    #20 rst_n = 1'b1;
    #100 reg_en = 1'b1;
    #800 preset = 1'b0;
    guard_clr = 1'b0;
    pump_en = 1'b1;
    #3000;
    $display("lock_vctrl = %.9f", dut.vctrl);
    $display("lock_mhz = %.9f", dut.freq_hz / 1e6);
    $finish;
  end
endmodule
