// Watchdog over the band-search window
`timescale 1ns/1fs

module ref_watchdog_tb;

  localparam real REF_PERIOD  = 20.0;
  localparam int  LOWEST      = 48;
  localparam int  HIGHEST     = 88;
  localparam int  PHASES      = 16;
  localparam int  SETTLE      = 12;
  localparam int  HOLD        = 30;
  localparam int  OUTER_LOW   = 28;
  localparam int  OUTER_HIGH  = 160;
  localparam int  OUTER_STEP  = 4;

  logic ref_clk = 1'b0, clk_div2 = 1'b0, rst_n = 1'b0;
  logic gap, lost, park, hold_preset, ref_present, ref_lost;

  ref_watchdog watchdog (
    .clk_div2(clk_div2), .rst_n(rst_n), .ref_clk(ref_clk), .usable(1'b1), .preset_ack(hold_preset),
    .gap(gap), .lost(lost), .park(park), .hold_preset(hold_preset), .ref_present(ref_present), .ref_lost(ref_lost)
  );

  string case_name = "watchdog_window";
  int    checks = 0, failures = 0;

  // Count one check, and print it when it fails.
  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("fail %.3f %s: %s", $realtime / 1000.0, case_name, what);
    end
  endfunction

  // clk_div2 at the period of a band-search count, started at a fraction of its period
  real div2_period = 5.0, div2_offset = 0.0;
  bit  div2_on = 1'b0;
  initial forever begin
    wait (div2_on);
    #(div2_offset);
    while (div2_on) begin
      clk_div2 = 1'b1;
      #(div2_period / 2.0);
      clk_div2 = 1'b0;
      #(div2_period / 2.0);
    end
  end

  // reference edges, which can stop low or high or skip one rising edge
  realtime last_rise;
  task automatic reference(input int periods, input bit stop_low, input bit stop_high, input bit skip_last);
    for (int k = 0; k < periods; k++) begin
      if (k == periods - 1 && skip_last) begin
        #(REF_PERIOD);
        continue;
      end
      ref_clk = 1'b1;
      last_rise = $realtime;
      if (k == periods - 1 && stop_high)
        return;
      #(REF_PERIOD / 2.0);
      ref_clk = 1'b0;
      if (k == periods - 1 && stop_low)
        return;
      #(REF_PERIOD / 2.0);
    end
  endtask

  // Time the first rises of gap and lost after the last reference edge, giving 1e9 for a flag that stays low.
  realtime gap_rose, lost_rose;
  always @(posedge gap)
    if (gap_rose == 0.0)
      gap_rose = $realtime;
  always @(posedge lost)
    if (lost_rose == 0.0)
      lost_rose = $realtime;

  task automatic time_flags(input real limit, output real gate, output real flag);
    gap_rose = 0.0;
    lost_rose = 0.0;
    #(limit);
    gate = gap_rose == 0.0 ? 1e9 : gap_rose - last_rise;
    flag = lost_rose == 0.0 ? 1e9 : lost_rose - last_rise;
  endtask

  // gap and lost stay low with the reference present
  bit watching = 1'b0;
  int false_gaps = 0, false_losses = 0;
  always @(posedge gap)
    if (watching)
      false_gaps++;
  always @(posedge lost)
    if (watching)
      false_losses++;

  // Start the watchdog on a running reference at one count and phase.
  task automatic start(input int count, input int phase);
    div2_on = 1'b0;
    #(2 * div2_period);
    rst_n = 1'b0;
    div2_period = 16.0 * REF_PERIOD / count;
    div2_offset = div2_period * phase / PHASES;
    ref_clk = 1'b0;
    #1;
    div2_on = 1'b1;
    #(3 * div2_period);
    rst_n = 1'b1;
    reference(SETTLE, 1'b0, 1'b0, 1'b0);
  endtask

  // Run the reference with no loss and count false flags.
  task automatic hold_present(input int count, input string where);
    check(gap === 1'b0 && lost === 1'b0, $sformatf("count %0d: gap and lost low %s", count, where));
    false_gaps = 0;
    false_losses = 0;
    watching = 1'b1;
    reference(HOLD, 1'b0, 1'b0, 1'b0);
    watching = 1'b0;
    check(false_gaps == 0 && false_losses == 0,
          $sformatf("count %0d: %0d gate and %0d loss flags with the reference present %s", count, false_gaps,
                    false_losses, where));
  endtask

  // extremes of one count's gate and flag times, stopped low and stopped high
  real gate_min [2], gate_max [2], flag_min, flag_max;

  function automatic void record(bit high, real gate, real flag);
    if (gate < gate_min[high]) gate_min[high] = gate;
    if (gate > gate_max[high]) gate_max[high] = gate;
    if (flag < flag_min) flag_min = flag;
    if (flag > flag_max) flag_max = flag;
  endfunction

  initial begin
    real gate, flag, late_gate, late_flag;

    $display("case %s", case_name);

    // every count the band search keeps, at every phase
    for (int count = LOWEST; count <= HIGHEST; count++) begin
      gate_min = '{1e9, 1e9};
      gate_max = '{0.0, 0.0};
      flag_min = 1e9;
      flag_max = 0.0;
      for (int phase = 0; phase < PHASES; phase++) begin
        start(count, phase);
        hold_present(count, "after reset");

        // stop low after a falling edge
        fork
          reference(1, 1'b1, 1'b0, 1'b0);
          time_flags(10 * REF_PERIOD, gate, flag);
        join
        record(1'b0, gate, flag);
        check(gate > REF_PERIOD && gate < 2 * REF_PERIOD,
              $sformatf("count %0d phase %0d: stopped low, gate %.2f ns after the last edge", count, phase, gate));
        check(flag > 2 * REF_PERIOD && flag <= 8 * REF_PERIOD,
              $sformatf("count %0d phase %0d: stopped low, loss flagged %.2f ns after the last edge", count, phase, flag));

        // stop high after a rising edge
        reference(SETTLE, 1'b0, 1'b0, 1'b0);
        hold_present(count, "after a loss");
        fork
          reference(1, 1'b0, 1'b1, 1'b0);
          time_flags(10 * REF_PERIOD, gate, flag);
        join
        record(1'b1, gate, flag);
        check(gate > REF_PERIOD / 2.0 && gate < 2 * REF_PERIOD,
              $sformatf("count %0d phase %0d: stopped high, gate %.2f ns after the last edge", count, phase, gate));
        check(flag > 2 * REF_PERIOD && flag <= 8 * REF_PERIOD,
              $sformatf("count %0d phase %0d: stopped high, loss flagged %.2f ns after the last edge", count, phase,
                        flag));
        ref_clk = 1'b0;
        #(REF_PERIOD / 2.0);

        // one missing edge gates the pump but is no loss
        reference(SETTLE, 1'b0, 1'b0, 1'b0);
        fork
          reference(2, 1'b0, 1'b0, 1'b1);
          time_flags(2 * REF_PERIOD - 1.0, gate, flag);
        join
        fork
          reference(SETTLE, 1'b0, 1'b0, 1'b0);
          time_flags(SETTLE * REF_PERIOD - 1.0, late_gate, late_flag);
        join
        check(gate > REF_PERIOD && gate < 2 * REF_PERIOD,
              $sformatf("count %0d phase %0d: one edge missing, gate %.2f ns after the last edge", count, phase, gate));
        check(flag > 1e8 && late_flag > 1e8, $sformatf("count %0d phase %0d: one missing edge flagged as a loss", count, phase));
        check(gap === 1'b0, $sformatf("count %0d phase %0d: gate open again after one missing edge", count, phase));
      end
      $display("count %0d gate %.2f to %.2f ns stopped low, %.2f to %.2f ns stopped high, loss flag %.2f to %.2f ns",
               count, gate_min[0], gate_max[0], gate_min[1], gate_max[1], flag_min, flag_max);
    end

    // no loss flag with the reference present at counts outside the window, as in the band search
    for (int count = OUTER_LOW; count <= OUTER_HIGH; count += OUTER_STEP)
      for (int phase = 0; phase < PHASES; phase += 4) begin
        start(count, phase);
        false_losses = 0;
        watching = 1'b1;
        reference(HOLD, 1'b0, 1'b0, 1'b0);
        watching = 1'b0;
        check(false_losses == 0 && lost === 1'b0,
              $sformatf("count %0d phase %0d: loss flagged with the reference present", count, phase));
      end
    $display("counts %0d to %0d: no loss flag with the reference present", OUTER_LOW, OUTER_HIGH);

    $display("result %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
