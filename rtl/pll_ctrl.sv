// PLL controller
`timescale 1ns/1fs

module pll_ctrl (
  input  logic       ref_clk,
  input  logic       clk_div2,
  input  logic       fb,
  input  logic       guard,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       reg_en,
  output logic       preset,
  output logic       pump_en,
  output logic       guard_en,
  output logic       guard_clr,
  output logic       pfd_long,
  output logic [1:0] band,
  output logic [1:0] icp,
  output logic [2:0] trim,
  output logic       select,
  output logic       ref_lost,
  output logic       ref_missing,
  output logic       lock
);

  logic       ref_rst_n, div2_rst_n;
  logic [7:0] cycle_gray, fb_gray, cycle_gray_sync, fb_gray_sync, cycle_count, fb_count;
  logic       gap, lost, park, hold_preset, present, select_seq;
  logic       guard_sync, lost_sync, hold_preset_sync, present_sync;
  logic       bypass, long_reset, override_enable, icp_load, search_enable, search_done, search_failed;
  logic       detect_enable, lock_matched, lock_missed, lock_lost;
  logic       preset_seq, pump_run, lock_seq, usable, preset_ack, cal_fail;
  logic [1:0] override_band, search_band, icp_value;
  logic [3:0] state;

  // reset each clock domain
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync div2_reset (.clk(clk_div2), .rst_n(rst_n), .rst_n_sync(div2_rst_n));

  // clk_div2 domain
  div2_counters counters (
    .clk_div2(clk_div2), .rst_n(div2_rst_n), .fb(fb), .cycle_gray(cycle_gray), .fb_gray(fb_gray)
  );
  ref_watchdog watchdog (
    .clk_div2(clk_div2), .rst_n(div2_rst_n), .ref_clk(ref_clk), .usable(usable), .preset_ack(preset_ack),
    .gap(gap), .lost(lost), .park(park), .hold_preset(hold_preset), .ref_present(present), .ref_lost(ref_lost)
  );

  // cross into the reference domain
  sync_bits #(.WIDTH(8)) cycle_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(cycle_gray), .q(cycle_gray_sync));
  sync_bits #(.WIDTH(8)) fb_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(fb_gray), .q(fb_gray_sync));
  sync_bits #(.WIDTH(4)) flag_synchroniser (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({guard, lost, hold_preset, present}),
    .q({guard_sync, lost_sync, hold_preset_sync, present_sync})
  );

  // convert the Gray counts back to binary
  function automatic logic [7:0] binary(input logic [7:0] gray);
    binary[7] = gray[7];
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
  endfunction
  assign cycle_count = binary(cycle_gray_sync);
  assign fb_count    = binary(fb_gray_sync);

  // reference domain
  band_search search (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable(search_enable), .cycle_count(cycle_count),
    .band(search_band), .done(search_done), .failed(search_failed)
  );
  lock_detector detector (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable(detect_enable), .fb_count(fb_count),
    .matched(lock_matched), .missed(lock_missed)
  );
  pll_sequencer sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .guard_sync(guard_sync), .lost_sync(lost_sync), .hold_preset_sync(hold_preset_sync), .present_sync(present_sync),
    .long_reset(long_reset), .override_enable(override_enable), .override_band(override_band),
    .search_band(search_band), .search_done(search_done), .search_failed(search_failed),
    .lock_matched(lock_matched), .lock_missed(lock_missed),
    .state(state), .reg_en(reg_en), .preset(preset_seq), .pump_run(pump_run), .guard_en(guard_en),
    .guard_clr(guard_clr), .pfd_long(pfd_long), .lock(lock_seq), .usable(usable), .cal_fail(cal_fail),
    .search_enable(search_enable), .detect_enable(detect_enable), .band(band),
    .icp_load(icp_load), .icp_value(icp_value), .lock_lost(lock_lost)
  );
  ctrl_registers registers (
    .clk(ref_clk), .rst_n(ref_rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .lock(lock_seq), .lock_lost(lock_lost), .lost_sync(lost_sync), .cal_fail(cal_fail), .band(band), .state(state),
    .icp_load(icp_load), .icp_value(icp_value),
    .bypass(bypass), .long_reset(long_reset), .override_enable(override_enable), .override_band(override_band),
    .icp(icp), .trim(trim)
  );

  // keep clk_out on ref unless the loop is usable, and acknowledge the preset once select is up
  // A re-closure starts from any phase, and the pump's first pulse can push the ring past 500 MHz for a few ns.
  // The preset ring can run faster still at the fast corner.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      select_seq <= 1'b1;
      preset_ack <= 1'b0;
    end else begin
      select_seq <= !usable || bypass;
      preset_ack <= preset_seq && select_seq;
    end

  // The watchdog acts from clk_div2 while ref is absent, so its flags gate the reference-domain outputs here.
  // park lowers ref_lost and raises select a few cycles before the holdover preset, and both stay up until
  // preset_ack, so the switch holds clk_out low until the reference returns and select_seq has taken over.
  assign pump_en     = pump_run & ~gap;
  assign lock        = lock_seq & ~lost;
  assign preset      = preset_seq | hold_preset;
  assign select      = select_seq | park;
  assign ref_missing = lost;

endmodule
