// Phase step testbench
`timescale 1ns/1fs

module step_bench;
  import fit_file::*;

  logic ref_clk = 1'b0;
  logic reg_en = 1'b1, preset = 1'b0, pump_en = 1'b0, guard_en = 1'b0, guard_clr = 1'b1, pfd_long = 1'b0;
  logic [1:0] band, icp;
  logic [2:0] trim;
  logic select = 1'b0, ref_lost = 1'b0, rst_n = 1'b0;
  logic ph0, clk_out, fb, clk_div2, guard;

  pll_model dut (.*);

  real vctrl, start_error, ref_period, ref_delay;
  int cycles;
  realtime first_fb, next_fb, fb_period, target, pump_on, first_ref, stop;

  // Read a plusarg that the run cannot go without.
  function automatic string needed(string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value))
      $fatal(1, "no +%s given", name);
    return value;
  endfunction

  // stop a run whose fb never comes, within simulated time
  initial begin
    #0.0005;
    #(2000.0 + (cycles + 10) * ns(ref_period));
    $fatal(1, "the run overran; fb edges did not come as expected");
  end

  initial begin
    // settings of the run
    if ($sscanf(needed("band"), "%b", band) != 1 || $sscanf(needed("icp"), "%b", icp) != 1
        || $sscanf(needed("trim"), "%b", trim) != 1 || $sscanf(needed("vctrl"), "%f", vctrl) != 1
        || $sscanf(needed("start_error"), "%f", start_error) != 1
        || $sscanf(needed("ref_period"), "%f", ref_period) != 1 || $sscanf(needed("cycles"), "%d", cycles) != 1)
      $fatal(1, "a setting of the run does not parse");
    ref_delay = ns(fit_value("ref_delay"));
    $display("setting band %b icp %b trim %b vctrl %.6f", band, icp, trim, vctrl);

    // start from vctrl on both capacitors, vreg settled and the ring running
    #0.001;
    dut.filter.preload(vctrl);
    dut.supply.preload();
    dut.oscillator.preload();
    rst_n = 1'b1;

    // time the free-running fb at the detector
    repeat (4) @(posedge fb);
    first_fb = $realtime;
    @(posedge fb);
    next_fb = $realtime;
    fb_period = next_fb - first_fb;
    $display("free fb period %.6e s, ring %.6e Hz", fb_period * 1e-9, dut.freq_hz);

    // place the reference start_error ahead of the fb edge after next, and start the pump 5 ns before that edge
    target = next_fb + 2 * fb_period;
    first_ref = target - ns(start_error) - ref_delay;
    pump_on = target - 5.0;
    stop = pump_on + (cycles + 0.5) * ns(ref_period);
    $display("pump on %.9e s", pump_on * 1e-9);
    fork
      begin
        #(first_ref - ns(ref_period) - $realtime);
        forever begin
          ref_clk = 1'b1;
          #(ns(ref_period) / 2.0);
          ref_clk = 1'b0;
          #(ns(ref_period) / 2.0);
        end
      end
      begin
        #(pump_on - 1.0 - $realtime);
        guard_clr = 1'b0;
        #1.0;
        pump_en = 1'b1;
      end
      begin
        #(stop - $realtime);
        $display("done");
        $finish;
      end
    join
  end

  // report edges at the detector, the reference's from the pump start on
  always @(posedge dut.detector.ref_retimed)
    if (pump_en)
      $display("ref %.15e", $realtime * 1e-9);
  always @(posedge fb)
    $display("fb %.15e", $realtime * 1e-9);

endmodule
