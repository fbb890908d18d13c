// Reference watchdog on clk_div2
`timescale 1ns/1fs

module ref_watchdog #(
  parameter int LEVEL_STAGES    = 8,
  parameter int RETURN_EDGES    = 8,
  parameter int HOLDOVER_CYCLES = 420,
  parameter int PARK_CYCLES     = 4
) (
  input  logic clk_div2,
  input  logic rst_n,
  input  logic ref_clk,
  input  logic usable,
  input  logic preset_ack,
  output logic gap,
  output logic lost,
  output logic park,
  output logic hold_preset,
  output logic ref_present,
  output logic ref_lost
);

  localparam int LIMIT_BITS = $clog2(LEVEL_STAGES + 1);
  localparam int TAP_BITS   = $clog2(LEVEL_STAGES);

  logic                    ref_sync, ref_last, ref_rise, usable_sync, ack_sync, silent;
  logic [5:0]              since, lost_since;
  logic [4:0]              span;
  logic [LIMIT_BITS-1:0]   level_limit;
  logic [TAP_BITS-1:0]     level_tap;
  logic [3:0]              run;
  logic [8:0]              holdover;
  logic [LEVEL_STAGES-1:0] low_run, high_run;
  logic                    low_clear, high_clear, trip, tripped, lost_event, returned, lost_next, park_next, park_done;

  // synchronise ref and the sequencer's flags
  sync_bits ref_synchroniser (.clk(clk_div2), .rst_n(rst_n), .d(ref_clk), .q(ref_sync));
  sync_bits #(.WIDTH(2)) flag_synchroniser (
    .clk(clk_div2), .rst_n(rst_n), .d({usable, preset_ack}), .q({usable_sync, ack_sync})
  );
  assign ref_rise = ref_sync & ~ref_last;

  // set both limits from a count of two reference periods in clk_div2 cycles
  // A level held for a little under a whole period trips the gate, which leaves room for a duty cycle up to 60 %
  // and for the ring slowing while dn runs unchecked in pull-in. A silence of two and a half periods is a loss.
  // So the gate falls before the second missing edge and one missing edge is never flagged, at any count.
  function automatic logic [LIMIT_BITS-1:0] level_limit_for(input logic [4:0] two_periods);
    return two_periods < 5'd4 ? LIMIT_BITS'(2)
         : two_periods > 5'(3 * LEVEL_STAGES - 2) ? LIMIT_BITS'(LEVEL_STAGES)
         : LIMIT_BITS'((6'(two_periods) + 6'd2) / 6'd3);
  endfunction

  // give the count of since at which the silence is a loss, one less than its limit
  function automatic logic [5:0] lost_since_for(input logic [4:0] two_periods);
    return 6'(two_periods) + 6'((two_periods + 5'd1) >> 2) - 6'd1;
  endfunction

  // measure the reference periods, load both limits on each rise and mark a long silence
  // span holds the two-period count that a rise in this cycle gives, the last period and the running one each capped
  // at 15 cycles. silent is set on the cycle that since reaches lost_since, which holds still between rises. Neither a
  // sum nor a magnitude compare then lies before the loss flag, where they did not fit one clk_div2 cycle at the slow
  // corner.
  always_ff @(posedge clk_div2 or negedge rst_n)
    if (!rst_n) begin
      ref_last    <= 1'b0;
      since       <= '0;
      silent      <= 1'b0;
      span        <= 5'd16;
      level_limit <= level_limit_for(5'd30);
      lost_since  <= lost_since_for(5'd30);
    end else begin
      ref_last <= ref_sync;
      if (ref_rise) begin
        since       <= '0;
        silent      <= 1'b0;
        span        <= since >= 6'd14 ? 5'd16 : 5'(since + 6'd2);
        level_limit <= level_limit_for(span);
        lost_since  <= lost_since_for(span);
      end else if (since != '1) begin
        since  <= since + 6'd1;
        silent <= silent || since + 6'd1 == lost_since;
        span   <= span + 5'(since < 6'd14);
      end
    end

  // count clk_div2 edges while ref holds one level
  // Each chain is cleared at once by the opposite level, so the gate needs no synchroniser delay. The first stage
  // takes a constant 1, so only the release of its clear can leave it undecided, and the second stage takes it a
  // whole cycle later, as in reset_sync. The later stages take settled values. Timing must treat ref at these
  // clears as asynchronous, with no recovery or removal check.
  assign low_clear  = ref_clk | ~rst_n;
  assign high_clear = ~ref_clk | ~rst_n;
  always_ff @(posedge clk_div2 or posedge low_clear)
    if (low_clear)
      low_run <= '0;
    else
      low_run <= {low_run[LEVEL_STAGES-2:0], 1'b1};
  always_ff @(posedge clk_div2 or posedge high_clear)
    if (high_clear)
      high_run <= '0;
    else
      high_run <= {high_run[LEVEL_STAGES-2:0], 1'b1};
  // tap each chain at the limit less one, which lies between 1 and LEVEL_STAGES - 1
  assign level_tap = TAP_BITS'(level_limit - LIMIT_BITS'(1));
  assign trip      = low_run[level_tap] | high_run[level_tap];

  // count returning edges and find a loss
  assign returned   = run == 4'(RETURN_EDGES);
  assign lost_event = !ref_rise && silent;
  assign lost_next  = lost_event | (lost & !returned);

  // hold park and the preset request from the end of the holdover until the sequencer acknowledges its own preset
  // A reference that returns near the end of the holdover then cannot cut the request shorter than the sequencer's
  // synchroniser, nor let select fall before the sequencer holds it. The reference is reported present only once
  // park is released, so the sequencer cannot close the loop while the request is pending.
  assign park_done  = ack_sync && !lost_next;
  assign park_next  = (lost_next && holdover >= 9'(HOLDOVER_CYCLES)) || (park && !park_done);

  // gate the pump, flag the loss and time the holdover
  // trip falls at once when ref changes level, so gap and tripped can catch it changing only when an edge comes
  // a whole period late. gap then drives the pump gate alone, where either value is safe, and the logic reads
  // tripped a cycle later, as the second stage of a synchroniser. The pump stays gated from reset until the
  // reference has been seen, because a closed loop needs it.
  always_ff @(posedge clk_div2 or negedge rst_n)
    if (!rst_n) begin
      gap         <= 1'b1;
      tripped     <= 1'b0;
      run         <= '0;
      lost        <= 1'b0;
      ref_lost    <= 1'b0;
      holdover    <= '0;
      park        <= 1'b0;
      hold_preset <= 1'b0;
      ref_present <= 1'b0;
    end else begin
      tripped <= trip;
      if (trip)
        gap <= 1'b1;
      else if (returned && !tripped)
        gap <= 1'b0;
      if (tripped)
        run <= '0;
      else if (ref_rise && !returned)
        run <= run + 4'd1;
      lost        <= lost_next;
      ref_lost    <= lost_next && usable_sync && !park_next;
      holdover    <= !(lost_next || park_next) ? '0 : holdover + 9'(holdover < 9'(HOLDOVER_CYCLES + PARK_CYCLES));
      park        <= park_next;
      hold_preset <= park_next && holdover >= 9'(HOLDOVER_CYCLES + PARK_CYCLES);
      ref_present <= returned && !tripped && !park_next;
    end

endmodule
