// Controller closed around the model
`timescale 1ns/1fs

module pll_logic_tb;
  import fit_file::*;

  localparam real REF_PERIOD   = 20.0;
  localparam real TARGET_HZ    = 400e6;
  localparam real MIN_PULSE    = 1.0;
  localparam real LOCK_LIMIT   = 10000.0;
  localparam real HOLDOVER     = 2000.0;
  localparam real PUMP_OFF     = 2000.0;
  localparam real TIME_LIMIT   = 60000.0;
  localparam real SWEEP_LIMIT  = 200000.0;
  localparam real NO_REF_TIME  = 20000.0;
  localparam int  RETURN_FIRST = 1940;
  localparam int  RETURN_LAST  = 2020;
  localparam int  RETURN_STEP  = 5;
  localparam int  PHASES       = 8;
  localparam int  PULL_IN_LIMIT = 1024;

  localparam int OFF         = 0;
  localparam int SOFT_START  = 1;
  localparam int BAND_SEARCH = 2;
  localparam int CLOSE       = 3;
  localparam int PULL_IN     = 4;
  localparam int LOCKED      = 5;
  localparam int RECOVER     = 6;
  localparam int WAIT_REF    = 7;
  localparam int CAL_FAIL    = 8;
  localparam int STATES      = 9;

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND    = 4'h1;
  localparam logic [3:0] PUMP    = 4'h2;
  localparam logic [3:0] STATUS  = 4'h3;
  localparam logic [3:0] STATE   = 4'h4;

  // controller and model
  logic       ref_clk = 1'b0, rst_n = 1'b1, we = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0, rdata;
  logic       reg_en, preset, pump_en, guard_en, guard_clr, pfd_long, select, ref_lost, ref_missing, lock;
  logic [1:0] band, icp;
  logic [2:0] trim;
  logic       ph0, clk_out, fb, clk_div2, guard;

  // clk_div2 reaches the controller late by div2_shift, which moves its phase against ref
  real  div2_shift = 0.0;
  logic clk_div2_late = 1'b0;
  always @(clk_div2)
    clk_div2_late <= #(div2_shift) clk_div2;

  pll_ctrl controller (
    .ref_clk(ref_clk), .clk_div2(clk_div2_late), .fb(fb), .guard(guard), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .reg_en(reg_en), .preset(preset), .pump_en(pump_en), .guard_en(guard_en), .guard_clr(guard_clr),
    .pfd_long(pfd_long), .band(band), .icp(icp), .trim(trim), .select(select), .ref_lost(ref_lost),
    .ref_missing(ref_missing), .lock(lock)
  );
  pll_model dut (
    .ref_clk(ref_clk), .reg_en(reg_en), .preset(preset), .pump_en(pump_en), .guard_en(guard_en),
    .guard_clr(guard_clr), .pfd_long(pfd_long), .band(band), .icp(icp), .trim(trim), .select(select),
    .ref_lost(ref_lost), .rst_n(rst_n), .ph0(ph0), .clk_out(clk_out), .fb(fb), .clk_div2(clk_div2), .guard(guard)
  );

  string case_name;
  int    checks = 0, failures = 0;

  function automatic real micro(realtime t);
    return t / 1000.0;
  endfunction

  function automatic string state_name(int s);
    case (s)
      OFF:         return "off";
      SOFT_START:  return "soft_start";
      BAND_SEARCH: return "band_search";
      CLOSE:       return "close";
      PULL_IN:     return "pull_in";
      LOCKED:      return "locked";
      RECOVER:     return "recover";
      WAIT_REF:    return "wait_ref";
      CAL_FAIL:    return "cal_fail";
      default:     return "unknown";
    endcase
  endfunction

  // Count one check, and print it when it fails.
  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail %.3f %s: %s", micro($realtime), case_name, what);
    end
  endfunction

  // reference source
  // Edges can be stopped (low or high), skipped, delayed and retimed, and each rising edge is recorded.
  real      ref_period = REF_PERIOD;
  real      shift_pending = 0.0;
  bit       ref_run = 1'b1, stop_high = 1'b0, skip_pending = 1'b0;
  realtime  ref_rises [$];
  initial forever begin
    if (!ref_run) begin
      ref_clk = stop_high;
      wait (ref_run);
      if (ref_clk) begin
        ref_clk = 1'b0;
        #(ref_period / 2.0);
      end
    end
    if (shift_pending != 0.0) begin
      #(shift_pending);
      shift_pending = 0.0;
    end
    if (skip_pending) begin
      skip_pending = 1'b0;
      #(ref_period);
    end else begin
      ref_clk = 1'b1;
      ref_rises.push_back($realtime);
      if (ref_rises.size() > 64)
        void'(ref_rises.pop_front());
      #(ref_period / 2.0);
      if (ref_run || !stop_high)
        ref_clk = 1'b0;
      #(ref_period / 2.0);
    end
  end

  // times of the watchdog's responses after the reference stops
  realtime last_rise, gate_at, missing_at, switched_at, unlocked_at;
  always @(negedge pump_en)
    if (gate_at == 0.0)
      gate_at = $realtime;
  always @(posedge ref_missing)
    if (missing_at == 0.0)
      missing_at = $realtime;
  always @(posedge ref_lost)
    if (switched_at == 0.0)
      switched_at = $realtime;
  always @(negedge lock)
    if (unlocked_at == 0.0)
      unlocked_at = $realtime;

  task automatic stop_ref(input bit high);
    stop_high = high;
    if (high)
      @(posedge ref_clk);
    else
      @(negedge ref_clk);
    last_rise = ref_rises[$];
    ref_run = 1'b0;
    gate_at = 0.0;
    missing_at = 0.0;
    switched_at = 0.0;
    unlocked_at = 0.0;
  endtask

  // Delay of a recorded response after the last reference edge, or 1e9 when there was none.
  function automatic real after_last(realtime at);
    return at == 0.0 ? 1e9 : at - last_rise;
  endfunction

  // register port on ref
  task automatic write_reg(input logic [3:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic write_twice(input logic [3:0] where, input logic [7:0] first, input logic [7:0] second);
    @(negedge ref_clk);
    addr = where;
    wdata = first;
    we = 1'b1;
    @(negedge ref_clk);
    wdata = second;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] where, output logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    we = 1'b0;
    @(negedge ref_clk);
    value = rdata;
  endtask

  // sequence steps
  int       state_now = OFF;
  bit       visited [STATES];
  realtime  entered [STATES];
  int       search_entries = 0;
  always @(controller.state) begin
    state_now = controller.state;
    if (state_now < STATES) begin
      visited[state_now] = 1'b1;
      entered[state_now] = $realtime;
    end
    if (state_now == BAND_SEARCH)
      search_entries++;
    #1;
    $display("step %.3f %s band %b icp %b preset %b pump_en %b guard_clr %b guard_en %b lock %b select %b",
             micro($realtime) - 0.001, state_name(state_now), band, icp, preset, pump_en, guard_clr, guard_en, lock, select);
  end

  // reset and lock times
  realtime released = 0.0, first_lock_at = 0.0;
  bit      first_lock_seen = 1'b0;
  always @(posedge lock)
    if (!first_lock_seen) begin
      first_lock_seen = 1'b1;
      first_lock_at = $realtime;
    end

  task automatic power_up;
    rst_n = 1'b0;
    #(3 * REF_PERIOD);
    rst_n = 1'b1;
    released = $realtime;
    first_lock_seen = 1'b0;
  endtask

  task automatic wait_lock(input real timeout, output bit ok);
    ok = 1'b0;
    fork : waiting
      begin
        wait (lock === 1'b1);
        ok = 1'b1;
      end
      #(timeout);
    join_any
    disable waiting;
  endtask

  task automatic wait_state(input int wanted, input real timeout, output bit ok);
    ok = 1'b0;
    fork : waiting
      begin
        wait (controller.state == wanted);
        ok = 1'b1;
      end
      #(timeout);
    join_any
    disable waiting;
    #1;
  endtask

  // clk_out pulses
  realtime clk_out_edge = 0.0;
  real     min_pulse = 1e9;
  int      short_pulses = 0;
  always @(clk_out)
    if (rst_n === 1'b1 && clk_out_edge > 0.0) begin
      if ($realtime - clk_out_edge < min_pulse)
        min_pulse = $realtime - clk_out_edge;
      if ($realtime - clk_out_edge < MIN_PULSE) begin
        short_pulses++;
        if (short_pulses <= 5)
          $display("fail %.3f %s: clk_out pulse of %.3f ns", micro($realtime), case_name, $realtime - clk_out_edge);
      end
      clk_out_edge = $realtime;
    end else
      clk_out_edge = $realtime;

  int clk_out_rises = 0;
  always @(posedge clk_out)
    clk_out_rises++;

  // clk_out frequency in a window
  bit      measuring = 1'b0;
  realtime clk_out_rise = 0.0;
  int      periods = 0, off_periods = 0;
  always @(posedge clk_out) begin
    if (measuring && clk_out_rise > 0.0) begin
      periods++;
      if (1.0 / (($realtime - clk_out_rise) * 1e-9) < 0.95 * TARGET_HZ
          || 1.0 / (($realtime - clk_out_rise) * 1e-9) > 1.05 * TARGET_HZ) begin
        off_periods++;
        if (off_periods <= 5)
          $display("fail %.3f %s: clk_out period %.4f ns", micro($realtime), case_name, $realtime - clk_out_rise);
      end
    end
    clk_out_rise = $realtime;
  end

  task automatic measure_holdover(input real span);
    periods = 0;
    off_periods = 0;
    clk_out_rise = 0.0;
    measuring = 1'b1;
    #(span);
    measuring = 1'b0;
    check(off_periods == 0 && periods >= int'(0.95 * span * TARGET_HZ * 1e-9),
          $sformatf("clk_out within 5 %% of 400 MHz for %.0f ns: %0d periods, %0d outside", span, periods, off_periods));
  endtask

  // clk_out periods while the switch passes the PLL side
  // They are held to 5 % of 400 MHz only while the reference runs at 50 MHz, because two cases step it on purpose.
  realtime pll_side_rise = 0.0;
  int      pll_side_periods = 0, pll_side_off = 0;
  real     pll_side_hz, pll_side_worst = 0.0;
  always @(negedge dut.output_switch.pll_on)
    pll_side_rise = 0.0;
  always @(posedge clk_out) begin
    if (dut.output_switch.pll_on === 1'b1 && pll_side_rise > 0.0 && ref_period == REF_PERIOD) begin
      pll_side_hz = 1e9 / ($realtime - pll_side_rise);
      pll_side_periods++;
      if ((pll_side_hz > TARGET_HZ ? pll_side_hz / TARGET_HZ - 1.0 : 1.0 - pll_side_hz / TARGET_HZ) > pll_side_worst)
        pll_side_worst = pll_side_hz > TARGET_HZ ? pll_side_hz / TARGET_HZ - 1.0 : 1.0 - pll_side_hz / TARGET_HZ;
      if (pll_side_hz < 0.95 * TARGET_HZ || pll_side_hz > 1.05 * TARGET_HZ) begin
        pll_side_off++;
        if (pll_side_off <= 5)
          $display("fail %.3f %s: clk_out at %.1f MHz on the PLL side", micro($realtime), case_name, pll_side_hz / 1e6);
      end
    end
    pll_side_rise = dut.output_switch.pll_on === 1'b1 ? $realtime : 0.0;
  end

  // preset opens only as the loop closes
  int preset_rises = 0, early_opens = 0, closing_opens = 0;
  always @(posedge preset)
    if (rst_n === 1'b1)
      preset_rises++;
  always @(negedge preset)
    if (rst_n === 1'b1) begin
      #0.1;
      if (controller.state == CLOSE)
        closing_opens++;
      else begin
        early_opens++;
        $display("fail %.3f %s: preset opened in %s", micro($realtime), case_name, state_name(controller.state));
      end
    end

  int div2_rises = 0;
  always @(posedge clk_div2)
    div2_rises++;

  // rules that hold in every case
  int early_selects = 0, pump_with_preset = 0, lock_outside = 0, select_errors = 0, frozen_band_moves = 0;
  always @(select or first_lock_seen or rst_n)
    if (rst_n === 1'b1 && !first_lock_seen && select !== 1'b1)
      early_selects++;
  always @(pump_en or preset)
    if (pump_en === 1'b1 && preset !== 1'b0)
      pump_with_preset++;
  always @(lock or controller.state) begin
    #0.1;
    if (lock === 1'b1 && controller.state != LOCKED)
      lock_outside++;
  end
  always @(band)
    if (!ref_run && rst_n === 1'b1)
      frozen_band_moves++;

  // select follows bypass while the loop is usable, and the holdover's park overrides it
  bit expected_select;
  always @(posedge ref_clk)
    if (rst_n === 1'b1) begin
      expected_select = !controller.usable || controller.bypass;
      #1;
      if (select !== (expected_select || controller.park))
        select_errors++;
    end

  // pump closures: off for 2 us after a trip, and only after 8 present reference cycles
  int      unsteady_closures = 0, early_closures = 0;
  realtime pump_fell = 0.0;
  bit      after_trip = 1'b0;
  always @(negedge pump_en)
    pump_fell = $realtime;
  always @(posedge guard)
    if (guard_en === 1'b1)
      after_trip = 1'b1;
  always @(posedge pump_en)
    if (rst_n === 1'b1 && ref_rises.size() >= 9) begin
      for (int k = 1; k <= 8; k++)
        if (ref_rises[ref_rises.size() - k] - ref_rises[ref_rises.size() - k - 1] > 1.5 * ref_period
            || $realtime - ref_rises[$] > 1.5 * ref_period) begin
          unsteady_closures++;
          $display("fail %.3f %s: pump closed without 8 present reference cycles", micro($realtime), case_name);
          break;
        end
      if (after_trip && $realtime - pump_fell < PUMP_OFF) begin
        early_closures++;
        $display("fail %.3f %s: pump off for only %.1f ns after a trip", micro($realtime), case_name,
                 $realtime - pump_fell);
      end
      after_trip = 1'b0;
    end

  // bypass written twice on entry to every state
  bit toggling = 1'b0;
  bit bypass_rose [STATES], bypass_fell [STATES];
  always @(controller.bypass)
    if (rst_n === 1'b1 && controller.state < STATES) begin
      if (controller.bypass === 1'b1)
        bypass_rose[controller.state] = 1'b1;
      else
        bypass_fell[controller.state] = 1'b1;
    end
  initial forever begin
    @(controller.state);
    if (toggling && rst_n === 1'b1 && ref_run)
      write_twice(CONTROL, {6'b0, controller.long_reset, ~controller.bypass}, {6'b0, controller.long_reset, controller.bypass});
  end

  task automatic check_toggles;
    for (int s = SOFT_START; s < STATES; s++)
      if (visited[s])
        check(bypass_rose[s] && bypass_fell[s], $sformatf("bypass switched both ways in %s", state_name(s)));
  endtask

  // band nearest 64 counts at the preset, from the fit's own tuning table
  function automatic real preset_frequency(int row);
    real volts [5], freq [5], v;
    string names [3] = '{"00", "01", "11"};
    int k;
    for (k = 0; k < 5; k++) begin
      volts[k] = fit_value($sformatf("ring_vreg_%0d", k));
      freq[k] = fit_value($sformatf("ring_%s_%0d", names[row], k));
    end
    v = fit_value("reg_gain") * fit_value("v_preset") + fit_value("reg_offset");
    k = 0;
    while (k < 3 && v > volts[k + 1])
      k++;
    return freq[k] + (freq[k + 1] - freq[k]) * (v - volts[k]) / (volts[k + 1] - volts[k]);
  endfunction

  function automatic real count_error(logic [1:0] code);
    int row;
    row = code == 2'b00 ? 0 : code == 2'b11 ? 2 : 1;
    return preset_frequency(row) / TARGET_HZ * 64.0 > 64.0 ? preset_frequency(row) / TARGET_HZ * 64.0 - 64.0
                                                           : 64.0 - preset_frequency(row) / TARGET_HZ * 64.0;
  endfunction

  function automatic logic [1:0] icp_for(logic [1:0] code);
    return code == 2'b00 ? 2'b10 : code == 2'b11 ? 2'b00 : 2'b01;
  endfunction

  // Power on and check the sequence up to lock.
  task automatic power_on_to_lock(input bit print_time);
    bit ok;
    real best;
    int kept;
    power_up();
    #1;
    check(reg_en === 1'b0 && preset === 1'b1 && pump_en === 1'b0 && guard_en === 1'b0 && guard_clr === 1'b1
          && select === 1'b1 && lock === 1'b0, "reset state after release");
    wait_lock(LOCK_LIMIT, ok);
    check(ok, "lock within 10 us of reset");
    if (!ok)
      return;
    if (print_time)
      $display("figure lock_time_us %.4f", micro(first_lock_at - released));
    $display("note kept count %0d, pull-in %.3f us", controller.search.best_count,
             micro(first_lock_at - entered[PULL_IN]));
    if ($value$plusargs("kept=%d", kept))
      check(controller.search.best_count == kept, $sformatf("band search keeps count %0d, not %0d", kept,
                                                            controller.search.best_count));
    check(visited[SOFT_START] && visited[BAND_SEARCH] && visited[CLOSE] && visited[PULL_IN],
          "steps soft_start, band_search, close and pull_in before lock");
    check(entered[BAND_SEARCH] - released >= 60 * REF_PERIOD, "settle time counted before the band search");
    check(entered[SOFT_START] < entered[BAND_SEARCH] && entered[BAND_SEARCH] < entered[CLOSE]
          && entered[CLOSE] < entered[PULL_IN] && entered[PULL_IN] < entered[LOCKED], "steps in order");
    best = count_error(2'b00);
    if (count_error(2'b01) < best) best = count_error(2'b01);
    if (count_error(2'b11) < best) best = count_error(2'b11);
    check(count_error(band) <= best + 1.5, $sformatf("band %b has the count nearest 64", band));
    check(icp === icp_for(band), $sformatf("icp %b set for band %b", icp, band));
    #(4 * REF_PERIOD);
    check(guard_en === 1'b1 && preset === 1'b0 && guard_clr === 1'b0 && pump_en === 1'b1, "closed loop in lock");
    check(dut.freq_hz > 0.99 * TARGET_HZ && dut.freq_hz < 1.01 * TARGET_HZ,
          $sformatf("ring at %.2f MHz in lock", dut.freq_hz / 1e6));
  endtask

  // Lose the reference and check the watchdog's response, in lock or before the first lock.
  // The pump must be gated between the first and second missing edge, and the loss flagged within 8 periods.
  task automatic lose_reference(input bit high, input bit in_lock, input int phase);
    logic [1:0] held_band;
    real gate, flag;
    held_band = band;
    check(pump_en === 1'b1, $sformatf("pump on before the loss at phase %0d", phase));
    stop_ref(high);
    #(10 * ref_period);
    gate = after_last(gate_at);
    flag = after_last(missing_at);
    $display("timing %0s phase %0d gate %.2f ns flag %.2f ns limit %0d, loss at %0d cycles",
             in_lock ? "lock" : "pull_in", phase, gate, flag, controller.watchdog.level_limit,
             controller.watchdog.lost_since + 1);
    check(gate > (high ? 0.5 : 1.0) * ref_period && gate < 2 * ref_period,
          $sformatf("phase %0d: pump gated %.2f ns after the last edge", phase, gate));
    check(flag <= 8 * ref_period, $sformatf("phase %0d: ref_missing raised %.2f ns after the last edge", phase, flag));
    if (in_lock) begin
      check(after_last(switched_at) <= 8 * ref_period,
            $sformatf("ref_lost raised %.2f ns after the last edge", after_last(switched_at)));
      check(after_last(unlocked_at) <= 8 * ref_period,
            $sformatf("lock cleared %.2f ns after the last edge", after_last(unlocked_at)));
      check(pump_en === 1'b0 && ref_lost === 1'b1 && lock === 1'b0 && ref_missing === 1'b1,
            "pump gated, ref_lost and ref_missing raised and lock cleared");
    end else begin
      check(switched_at == 0.0 && select === 1'b1, "clk_out kept on the stopped ref before the first lock");
      check(pump_en === 1'b0 && ref_missing === 1'b1, "pump gated and ref_missing raised");
    end
    check(band === held_band, "band frozen");
  endtask

  // Period of clk_div2 at the ring's present frequency.
  function automatic real div2_period;
    return dut.freq_hz > 0.0 ? 2e9 / dut.freq_hz : 5.0;
  endfunction

  // Check a closure after a trip or loss, with no new band search, up to the next lock.
  task automatic check_recovery(input int searches_before, input string what);
    bit ok;
    wait (lock === 1'b0);
    wait_lock(3 * LOCK_LIMIT, ok);
    check(ok, {"lock again after ", what});
    check(search_entries == searches_before, {"no band search after ", what});
    #(2 * REF_PERIOD);
    check(guard_en === 1'b1, {"guard_en back with lock after ", what});
  endtask

  // cases
  initial begin
    bit ok;
    logic [7:0] value;
    int searches, rises, opens;
    real vreg_before, vreg_held;
    logic [1:0] held_band;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case=NAME given");
    $display("case %s", case_name);

    if (case_name == "power_on") begin
      power_on_to_lock(1'b1);
      #2000;
      check(lock === 1'b1 && controller.state == LOCKED, "lock held for 2 us");
    end else if (case_name == "cal_fail") begin
      toggling = 1'b1;
      power_up();
      wait_state(CAL_FAIL, LOCK_LIMIT, ok);
      check(ok, "calibration fails with a ring that cannot reach 400 MHz");
      #3000;
      toggling = 1'b0;
      #(4 * REF_PERIOD);
      check(!visited[CLOSE] && !visited[PULL_IN] && pump_en === 1'b0 && preset === 1'b1 && lock === 1'b0,
            "loop never closed");
      check(select === 1'b1, "clk_out kept on ref");
      read_reg(STATUS, value);
      check(value[3] === 1'b1 && value[0] === 1'b0, $sformatf("status %b shows cal_fail", value));
      check_toggles();
    end else if (case_name == "ref_loss") begin
      power_on_to_lock(1'b0);

      // one loss at each clk_div2 phase, the first held for 2 us
      for (int phase = 0; phase < PHASES; phase++) begin
        searches = search_entries;
        div2_shift = phase * div2_period() / PHASES;
        #(4 * REF_PERIOD);
        fork
          lose_reference(1'b0, 1'b1, phase);
          if (phase == 0)
            measure_holdover(HOLDOVER);
        join
        check(controller.state == LOCKED || controller.state == RECOVER, "no sequencer step without ref");
        ref_run = 1'b1;
        check_recovery(searches, $sformatf("reference return at phase %0d", phase));
      end
      read_reg(STATUS, value);
      check(value[2] === 1'b1 && value[1] === 1'b1, $sformatf("status %b keeps reference lost and loss of lock", value));
    end else if (case_name == "ref_loss_bypass") begin
      power_on_to_lock(1'b0);
      searches = search_entries;
      write_reg(CONTROL, 8'h01);
      #500;
      check(select === 1'b1, "clk_out on ref with bypass");
      lose_reference(1'b1, 1'b1, 0);
      #300;
      measure_holdover(HOLDOVER - 500);
      ref_run = 1'b1;
      check_recovery(searches, "reference return with bypass");
      #500;
      check(select === 1'b1 && ref_lost === 1'b0, "clk_out back on ref");
    end else if (case_name == "loss_of_lock") begin
      power_on_to_lock(1'b0);
      searches = search_entries;
      read_reg(STATUS, value);
      check(value[1:0] === 2'b01, $sformatf("status %b shows lock and no loss", value));
      @(posedge ref_clk);
      ref_period = REF_PERIOD / 1.04;
      wait_state(RECOVER, 1000, ok);
      check(ok || lock === 1'b0, "lock lost after a 4 % reference step");
      check(lock === 1'b0, "lock low");
      check_recovery(searches, "a reference frequency step");
      read_reg(STATUS, value);
      check(value[1] === 1'b1 && value[2] === 1'b0, $sformatf("status %b shows loss of lock only", value));
      write_reg(STATUS, 8'h02);
      read_reg(STATUS, value);
      check(value[1] === 1'b0 && value[0] === 1'b1, $sformatf("status %b after clearing loss of lock", value));

      // hold the pump off at the model, so that only the lock detector sees a step from 52 to 56 MHz
      searches = search_entries;
      force pump_en = 1'b0;
      @(posedge ref_clk);
      ref_period = REF_PERIOD / 1.12;
      wait_state(PULL_IN, 1000, ok);
      check(ok && lock === 1'b0 && controller.pump_run === 1'b1, "lock detector drops lock on a count mismatch");
      release pump_en;
      ref_period = REF_PERIOD;
      check_recovery(searches, "a count mismatch");
      read_reg(STATUS, value);
      check(value[1] === 1'b1, $sformatf("status %b shows the second loss of lock", value));
    end else if (case_name == "bypass_states") begin
      toggling = 1'b1;
      power_on_to_lock(1'b0);
      #1000;
      searches = search_entries;
      shift_pending = 2.0;
      wait_state(RECOVER, 1000, ok);
      check(ok, "recovery after a phase step");
      check_recovery(searches, "a phase step");
      #1000;
      toggling = 1'b0;
      check_toggles();
    end else if (case_name == "reset_mid") begin
      power_up();
      wait_state(BAND_SEARCH, LOCK_LIMIT, ok);
      #300;
      rst_n = 1'b0;
      #1;
      check(reg_en === 1'b0 && preset === 1'b1 && pump_en === 1'b0 && guard_en === 1'b0 && guard_clr === 1'b1
            && select === 1'b1 && lock === 1'b0 && ref_lost === 1'b0, "reset state in the band search");
      #200;
      power_up();
      wait_state(PULL_IN, LOCK_LIMIT, ok);
      #100;
      rst_n = 1'b0;
      #1;
      check(reg_en === 1'b0 && preset === 1'b1 && pump_en === 1'b0 && guard_clr === 1'b1 && select === 1'b1,
            "reset state in the pull-in");
      #200;
      power_on_to_lock(1'b0);
    end else if (case_name == "registers") begin
      power_up();
      read_reg(CONTROL, value);
      check(value === 8'h00, $sformatf("control resets to %h", value));
      read_reg(BAND, value);
      check(value === 8'h00, $sformatf("band override resets to %h", value));
      read_reg(PUMP, value);
      check(value === 8'h11, $sformatf("pump resets to %h (icp 01, trim 100)", value));
      read_reg(STATE, value);
      check(value[3:0] === SOFT_START, $sformatf("state reads %h in the soft start", value));
      for (int pattern = 0; pattern < 8; pattern++) begin
        write_reg(PUMP, {3'b0, pattern[2:0], pattern[1:0]});
        read_reg(PUMP, value);
        check(value === {3'b0, pattern[2:0], pattern[1:0]} && trim === pattern[2:0] && icp === pattern[1:0],
              $sformatf("pump register and outputs hold %h", value));
      end
      write_reg(CONTROL, 8'hff);
      read_reg(CONTROL, value);
      check(value === 8'h03 && pfd_long === 1'b1, $sformatf("control holds %h with pfd_long out", value));
      check(select === 1'b1, "bypass ignored before the first lock");
      write_reg(CONTROL, 8'h00);
      write_reg(4'hf, 8'hff);
      read_reg(4'hf, value);
      check(value === 8'h00, "unused address reads 0");
      write_reg(STATE, 8'hff);
      read_reg(STATE, value);
      check(value[3:0] !== 4'hf, "state is read-only");
      wait_lock(LOCK_LIMIT, ok);
      check(ok, "lock with registers written");
      read_reg(PUMP, value);
      check(value[1:0] === icp_for(band), "icp loaded from the band found");
      read_reg(STATE, value);
      check(value === {2'b0, band, 4'(LOCKED)}, $sformatf("state register %h in lock", value));

      // hold the guard off with the long reset delay, whose pulses would otherwise trip it every cycle
      write_reg(CONTROL, 8'h02);
      #2000;
      check(lock === 1'b1 && guard_en === 1'b0 && pfd_long === 1'b1, "lock held with pfd_long and the guard off");
      write_reg(CONTROL, 8'h00);
      #200;
      check(lock === 1'b1 && guard_en === 1'b1, "guard back on with pfd_long cleared");

      // override the band in lock, which waits for the next start, then power on with the override set
      held_band = band;
      write_reg(BAND, {5'b0, 1'b1, ~band});
      repeat (4) @(posedge ref_clk);
      check(band === held_band, "band override ignored in lock");
      read_reg(BAND, value);
      check(value === {5'b0, 1'b1, ~held_band}, "band override reads back");
      write_reg(BAND, 8'h05);
      searches = search_entries;
      rst_n = 1'b0;
      #100;
      power_up();
      repeat (4) @(posedge ref_clk);
      write_reg(BAND, 8'h05);
      wait_state(CLOSE, LOCK_LIMIT, ok);
      check(ok && search_entries == searches && band === 2'b01, "override skips the band search");
      check(icp === icp_for(2'b01), "icp set from the override band");
    end else if (case_name == "missing_edge") begin
      power_on_to_lock(1'b0);
      searches = search_entries;
      @(posedge ref_clk);
      skip_pending = 1'b1;
      wait_state(RECOVER, 500, ok);
      check(ok, "guard trip handled after one missing edge");
      check(lock === 1'b0 && guard_en === 1'b0 && pump_en === 1'b0, "lock, guard_en and pump_en low after the trip");
      #1000;
      check(ref_lost === 1'b0, "ref_lost stays low for one missing edge");
      check_recovery(searches, "one missing edge");
      read_reg(STATUS, value);
      check(value[2] === 1'b0 && value[1] === 1'b1, $sformatf("status %b shows loss of lock without reference loss", value));
    end else if (case_name == "phase_step") begin
      power_on_to_lock(1'b0);
      searches = search_entries;
      @(posedge ref_clk);
      shift_pending = 2.0;
      wait_state(RECOVER, 500, ok);
      check(ok, "guard trip handled after a 2 ns phase step");
      check(ref_lost === 1'b0, "ref_lost stays low for a phase step");
      check_recovery(searches, "a 2 ns phase step");
    end else if (case_name == "drift_return") begin
      power_on_to_lock(1'b0);
      searches = search_entries;
      fork
        lose_reference(1'b0, 1'b1, 0);
        measure_holdover(HOLDOVER);
      join
      ref_period = REF_PERIOD / 1.05;
      ref_run = 1'b1;
      check_recovery(searches, "return with 5 % drift");
      #(20 * REF_PERIOD);
      check(dut.freq_hz > 1.04 * TARGET_HZ && dut.freq_hz < 1.06 * TARGET_HZ,
            $sformatf("ring follows the drifted reference at %.2f MHz", dut.freq_hz / 1e6));
    end else if (case_name == "guard_powerup") begin
      dut.detector.guard_latch = 1'b1;
      rst_n = 1'b1;
      #5;
      check(guard === 1'b1, "guard latch powered up tripped");
      fork
        power_on_to_lock(1'b0);
        begin
          wait (controller.state == CLOSE);
          check(guard === 1'b0, "guard cleared before the first closure");
        end
        begin
          wait (rst_n === 1'b1 && controller.state == SOFT_START);
          fork : holding
            begin
              wait (guard_clr !== 1'b1);
              check(controller.state == CLOSE, $sformatf("guard_clr held until the closure, not %s",
                                                           state_name(controller.state)));
            end
            #(LOCK_LIMIT);
          join_any
          disable holding;
        end
      join
    end else if (case_name == "loss_in_search") begin
      toggling = 1'b1;
      power_up();
      wait_state(BAND_SEARCH, LOCK_LIMIT, ok);
      #(25 * REF_PERIOD);
      searches = search_entries;
      stop_ref(1'b0);
      #1000;
      $display("timing search flag %.2f ns", after_last(missing_at));
      check(after_last(missing_at) <= 8 * ref_period,
            $sformatf("ref_missing raised %.2f ns after the last edge", after_last(missing_at)));
      check(ref_lost === 1'b0 && select === 1'b1, "clk_out kept on the stopped ref before the first lock");
      ref_run = 1'b1;
      wait_state(WAIT_REF, 500, ok);
      check(ok, "sequencer waits for the reference");
      wait_state(BAND_SEARCH, 1000, ok);
      @(posedge ref_clk);
      #1;
      check(ok && search_entries == searches + 1 && band === 2'b00, "band search restarts from the slowest band");
      wait_lock(LOCK_LIMIT, ok);
      check(ok, "lock after the restarted search");
      #(10 * REF_PERIOD);
      toggling = 1'b0;
      #(4 * REF_PERIOD);
      read_reg(STATUS, value);
      check(value[2] === 1'b1, $sformatf("status %b shows the reference loss", value));
      check_toggles();
    end else if (case_name == "stutter") begin
      power_on_to_lock(1'b0);
      searches = search_entries;
      vreg_before = dut.vreg;
      vreg_held = 0.0;
      rises = 0;
      @(posedge ref_clk);
      shift_pending = 2.0;
      fork : stuttering
        repeat (40) begin
          #(3 * REF_PERIOD);
          stop_ref(1'b0);
          #(2.5 * REF_PERIOD);
          ref_run = 1'b1;
        end
        forever begin
          @(posedge pump_en);
          rises++;
        end
        begin
          // The stutter never gives 8 edges in a row, so the holdover ends and preset rises after 2 us.
          wait (preset === 1'b1);
          vreg_held = dut.vreg;
        end
      join_any
      disable stuttering;

      // The stutter may be cut off while the reference is stopped, so start it again.
      ref_run = 1'b1;
      if (preset !== 1'b1)
        vreg_held = dut.vreg;
      check(vreg_held > vreg_before - 0.02 && vreg_held < vreg_before + 0.02,
            $sformatf("vreg moved %.1f mV before the holdover ended", (vreg_held - vreg_before) * 1e3));
      check(rises == 0 && controller.state == RECOVER, "pump kept off through the stutter");
      check_recovery(searches, "a stuttering reference");
    end else if (case_name == "pull_in_loss") begin
      // one loss in each pull-in, at each clk_div2 phase, while the ring is still near its preset frequency
      power_up();
      for (int phase = 0; phase < PHASES; phase++) begin
        wait_state(PULL_IN, LOCK_LIMIT, ok);
        check(ok, $sformatf("pull-in reached before the loss at phase %0d", phase));
        div2_shift = phase * div2_period() / PHASES;
        repeat (2) @(posedge ref_clk);
        lose_reference(1'b0, 1'b0, phase);
        check(controller.state == PULL_IN, "sequencer still in pull_in without ref");
        ref_run = 1'b1;
        wait_state(WAIT_REF, 500, ok);
        check(ok, "sequencer waits for the reference after a loss in the pull-in");
      end
      wait_lock(LOCK_LIMIT, ok);
      check(ok, "lock after the last loss");
      read_reg(STATUS, value);
      check(value[2] === 1'b1 && value[0] === 1'b1, $sformatf("status %b shows lock and the reference loss", value));
    end else if (case_name == "pull_in_timeout") begin
      // hold the pump off at the model, so that the loop can never pull in
      force pump_en = 1'b0;
      power_up();
      wait_state(PULL_IN, LOCK_LIMIT, ok);
      check(ok, "pull-in reached");
      wait_state(CAL_FAIL, (PULL_IN_LIMIT + 10) * REF_PERIOD, ok);
      release pump_en;
      check(ok && $realtime - entered[PULL_IN] > (PULL_IN_LIMIT - 2) * REF_PERIOD,
            $sformatf("pull-in given up after %.2f us", micro($realtime - entered[PULL_IN])));
      #(4 * REF_PERIOD);
      check(pump_en === 1'b0 && preset === 1'b1 && lock === 1'b0 && select === 1'b1,
            "loop opened, clk_out kept on ref");
      read_reg(STATUS, value);
      check(value[3] === 1'b1 && value[0] === 1'b0, $sformatf("status %b shows cal_fail", value));
    end else if (case_name == "long_loss") begin
      power_on_to_lock(1'b0);
      searches = search_entries;
      fork
        lose_reference(1'b0, 1'b1, 0);
        measure_holdover(HOLDOVER);
        begin
          wait (preset === 1'b1);
          check($realtime - last_rise >= HOLDOVER, $sformatf("preset raised %.0f ns after the last edge",
                                                             $realtime - last_rise));
          check(select === 1'b1 && ref_lost === 1'b0, "clk_out parked before the preset rose");
        end
      join

      // clk_out stays low on the stopped ref while the preset ring runs
      #20;
      rises = clk_out_rises;
      #3980;
      check(clk_out_rises == rises && clk_out === 1'b0,
            $sformatf("clk_out held low through the preset, %0d rises", clk_out_rises - rises));
      check(preset === 1'b1, "preset held through a long loss");
      check(dut.freq_hz > 0.85 * preset_frequency(band == 2'b00 ? 0 : band == 2'b11 ? 2 : 1),
            $sformatf("ring still running at %.1f MHz", dut.freq_hz / 1e6));
      ref_run = 1'b1;
      check_recovery(searches, "a long loss");
      check(preset === 1'b0, "preset opened on closure");
    end else if (case_name == "second_loss") begin
      // a loss past the holdover, then a second one 600 ns into the recovery while the preset is held
      power_on_to_lock(1'b0);
      searches = search_entries;
      stop_ref(1'b0);
      wait (preset === 1'b1);
      #500;
      ref_run = 1'b1;
      wait_state(RECOVER, 1000, ok);
      check(ok, "recovery after the first loss");
      #600;
      check(preset === 1'b1 && controller.state == RECOVER, "preset held 600 ns into the recovery");
      stop_ref(1'b0);
      rises = clk_out_rises;
      #(HOLDOVER + 500);
      check(ref_lost === 1'b0 && select === 1'b1, "clk_out kept off the preset ring through the second loss");
      check(clk_out_rises == rises, $sformatf("clk_out held low through the second loss, %0d rises",
                                              clk_out_rises - rises));
      ref_run = 1'b1;
      check_recovery(searches, "a second loss in the recovery");
    end else if (case_name == "timeout_loss") begin
      // hold the pump off at the model and step the reference, so that the loop leaves lock and times out
      power_on_to_lock(1'b0);
      force pump_en = 1'b0;
      @(posedge ref_clk);
      ref_period = REF_PERIOD / 1.12;
      wait_state(PULL_IN, 1000, ok);
      check(ok, "pull-in after a count mismatch");
      wait_state(CAL_FAIL, (PULL_IN_LIMIT + 10) * REF_PERIOD, ok);
      check(ok, "pull-in given up with cal_fail");
      ref_period = REF_PERIOD;
      release pump_en;
      #(8 * REF_PERIOD);
      check(select === 1'b1 && preset === 1'b1 && pump_en === 1'b0, "loop open, preset held and clk_out on ref");
      stop_ref(1'b0);
      rises = clk_out_rises;
      #(HOLDOVER + 1000);
      check(ref_lost === 1'b0 && select === 1'b1, "clk_out kept off the preset ring after the time-out");
      check(clk_out_rises == rises, $sformatf("clk_out held low through the loss, %0d rises", clk_out_rises - rises));
      ref_run = 1'b1;
      #(20 * REF_PERIOD);
      check(controller.state == CAL_FAIL && select === 1'b1 && lock === 1'b0, "cal_fail held after the return");
    end else if (case_name == "reacquire_loss") begin
      // a guard trip, then a loss two cycles into the pull-in that follows it
      power_on_to_lock(1'b0);
      searches = search_entries;
      @(posedge ref_clk);
      shift_pending = 2.0;
      wait_state(RECOVER, 500, ok);
      check(ok, "guard trip after a 2 ns phase step");
      wait_state(PULL_IN, PUMP_OFF + 2000, ok);
      check(ok, "loop closed again after the trip");
      repeat (2) @(posedge ref_clk);
      stop_ref(1'b0);
      rises = clk_out_rises;
      #1000;
      check(ref_lost === 1'b0 && select === 1'b1, "clk_out kept off the pulling-in ring during the loss");
      check(clk_out_rises == rises, $sformatf("clk_out held low through the loss, %0d rises", clk_out_rises - rises));
      ref_run = 1'b1;
      wait_state(RECOVER, 500, ok);
      #(10 * REF_PERIOD);
      check(ok && select === 1'b1, "clk_out kept on ref while a loop that had not locked recovers");
      check_recovery(searches, "a loss in the pull-in after a trip");
    end else if (case_name == "return_sweep") begin
      // the reference returns across the end of the holdover, where park and the preset rise
      power_on_to_lock(1'b0);
      for (int delay = RETURN_FIRST; delay <= RETURN_LAST; delay += RETURN_STEP) begin
        searches = search_entries;
        rises = preset_rises;
        opens = closing_opens;
        stop_ref(1'b0);
        wait (ref_missing === 1'b1);
        #(delay);
        ref_run = 1'b1;
        check_recovery(searches, $sformatf("a return %0d ns after the loss flag", delay));
        $display("note return %0d ns after the loss flag: preset %0s", delay,
                 preset_rises == rises ? "not raised" : closing_opens > opens ? "held to the closure" : "dropped");
        check(preset_rises - rises <= 1, $sformatf("preset raised at most once for a return after %0d ns", delay));
        #(10 * REF_PERIOD);
      end
    end else if (case_name == "no_reference") begin
      // no reference from reset, which leaves the controller with no running clock
      ref_run = 1'b0;
      power_up();
      rises = clk_out_rises;
      #(NO_REF_TIME);
      check(reg_en === 1'b0 && preset === 1'b1 && pump_en === 1'b0 && guard_en === 1'b0 && guard_clr === 1'b1
            && select === 1'b1 && lock === 1'b0 && ref_lost === 1'b0, "reset state held with no reference");
      check($isunknown(rdata) + $isunknown(reg_en) + $isunknown(preset) + $isunknown(pump_en) + $isunknown(guard_en)
            + $isunknown(guard_clr) + $isunknown(pfd_long) + $isunknown(band) + $isunknown(icp) + $isunknown(trim)
            + $isunknown(select) + $isunknown(ref_lost) + $isunknown(ref_missing) + $isunknown(lock) == 0,
            "no output unknown with no reference");
      check(ref_missing === 1'b0 && div2_rises == 0, "ring stopped and ref_missing low with no reference");
      check(clk_out_rises == rises && clk_out === 1'b0, "clk_out held low with no reference");
      ref_run = 1'b1;
      released = $realtime;
      wait_lock(LOCK_LIMIT, ok);
      check(ok, "lock within 10 us of the reference's start");
      if (ok)
        $display("note lock %.3f us after the reference's start", micro(first_lock_at - released));
    end else
      $fatal(1, "unknown case %s", case_name);

    // rules held over the whole case
    check(short_pulses == 0, $sformatf("no clk_out pulse under 1.0 ns (shortest %.3f ns)", min_pulse));
    check(early_selects == 0, "clk_out on ref until the first lock");
    check(pump_with_preset == 0, "pump never on with the preset closed");
    check(lock_outside == 0, "lock only in the locked state");
    check(select_errors == 0, "select follows bypass from the first lock");
    check(unsteady_closures == 0, "pump closes only after 8 present reference cycles");
    check(early_closures == 0, "pump off for 2 us after a guard trip");
    check(frozen_band_moves == 0, "band frozen while the reference is absent");
    check(pll_side_off == 0, $sformatf("clk_out within 5 %% of 400 MHz on the PLL side (%0d periods, worst %.2f %%)",
                                       pll_side_periods, 100.0 * pll_side_worst));
    check(early_opens == 0, "preset opened only on closure");
    $display("note clk_out on the PLL side for %0d periods, worst %.2f %% from 400 MHz", pll_side_periods,
             100.0 * pll_side_worst);
    $display("result %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

  initial begin
    string name;
    void'($value$plusargs("case=%s", name));
    #(name == "return_sweep" ? SWEEP_LIMIT : TIME_LIMIT);
    check(1'b0, "time limit reached");
    $display("result %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
