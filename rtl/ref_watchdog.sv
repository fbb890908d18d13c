// Reference watchdog on clk_div2
`timescale 1ns/1fs

module ref_watchdog #(
  parameter int GAP_CYCLES      = 5,
  parameter int LOST_CYCLES     = 10,
  parameter int RETURN_EDGES    = 8,
  parameter int HOLDOVER_CYCLES = 420
) (
  input  logic clk_div2,
  input  logic rst_n,
  input  logic ref_clk,
  input  logic first_lock,
  output logic gap,
  output logic lost,
  output logic hold_preset,
  output logic ref_present,
  output logic ref_lost
);

  logic       ref_sync, ref_last, ref_rise, first_lock_sync;
  logic [3:0] silent, run;
  logic [8:0] holdover;
  logic       gap_event, lost_event, returned, lost_next;

  // synchronise ref and the first-lock flag
  sync_bits ref_synchroniser (.clk(clk_div2), .rst_n(rst_n), .d(ref_clk), .q(ref_sync));
  sync_bits lock_synchroniser (.clk(clk_div2), .rst_n(rst_n), .d(first_lock), .q(first_lock_sync));
  assign ref_rise = ref_sync & ~ref_last;

  // A rising edge is expected every four cycles, give or take one from the synchroniser. Five quiet cycles
  // mean that one edge is missing, and ten mean that two are.
  assign gap_event  = !ref_rise && silent == 4'(GAP_CYCLES - 1);
  assign lost_event = !ref_rise && silent == 4'(LOST_CYCLES - 1);
  assign returned   = run == 4'(RETURN_EDGES);
  assign lost_next  = lost_event | (lost & !returned);

  // time the quiet spells and the runs of edges
  always_ff @(posedge clk_div2 or negedge rst_n)
    if (!rst_n) begin
      ref_last <= 1'b0;
      silent   <= '0;
      run      <= '0;
    end else begin
      ref_last <= ref_sync;
      if (ref_rise)
        silent <= '0;
      else if (silent != '1)
        silent <= silent + 4'd1;
      if (gap_event)
        run <= '0;
      else if (ref_rise && !returned)
        run <= run + 4'd1;
    end

  // gate the pump, flag the loss and time the holdover
  // The pump stays gated from reset until the reference has been seen, because a closed loop needs it.
  always_ff @(posedge clk_div2 or negedge rst_n)
    if (!rst_n) begin
      gap         <= 1'b1;
      lost        <= 1'b0;
      ref_lost    <= 1'b0;
      holdover    <= '0;
      hold_preset <= 1'b0;
      ref_present <= 1'b0;
    end else begin
      if (gap_event)
        gap <= 1'b1;
      else if (returned)
        gap <= 1'b0;
      lost        <= lost_next;
      ref_lost    <= lost_next & first_lock_sync;
      holdover    <= lost_next ? holdover + 9'(holdover != 9'(HOLDOVER_CYCLES)) : '0;
      hold_preset <= lost_next && holdover == 9'(HOLDOVER_CYCLES);
      ref_present <= returned && !gap_event;
    end

endmodule
