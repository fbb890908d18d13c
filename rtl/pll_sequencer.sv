// Power-on sequencer
`timescale 1ns/1fs

module pll_sequencer #(
  parameter int SETTLE_CYCLES   = 64,
  parameter int PUMP_OFF_CYCLES = 110,
  parameter int PRESENT_CYCLES  = 4,
  // Pull-in gives up after 20.5 us. The slowest pull-in in the model, from a kept count of 48, takes 2.6 us, and
  // the margin covers a loop that slips a window or two on the way in.
  parameter int PULL_IN_CYCLES  = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       guard_sync,
  input  logic       lost_sync,
  input  logic       hold_preset_sync,
  input  logic       present_sync,
  input  logic       long_reset,
  input  logic       override_enable,
  input  logic [1:0] override_band,
  input  logic [1:0] search_band,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       lock_matched,
  input  logic       lock_missed,
  output logic [3:0] state,
  output logic       reg_en,
  output logic       preset,
  output logic       pump_run,
  output logic       guard_en,
  output logic       guard_clr,
  output logic       pfd_long,
  output logic       lock,
  output logic       usable,
  output logic       cal_fail,
  output logic       search_enable,
  output logic       detect_enable,
  output logic [1:0] band,
  output logic       icp_load,
  output logic [1:0] icp_value,
  output logic       lock_lost
);

  typedef enum logic [3:0] {
    OFF         = 4'd0,
    SOFT_START  = 4'd1,
    BAND_SEARCH = 4'd2,
    CLOSE       = 4'd3,
    PULL_IN     = 4'd4,
    LOCKED      = 4'd5,
    RECOVER     = 4'd6,
    WAIT_REF    = 4'd7,
    CAL_FAIL    = 4'd8
  } state_t;

  state_t     current, next;
  logic [10:0] count, next_count;
  logic [2:0] present_run;
  logic [1:0] band_held, band_next;
  logic       present_ok, open_loop, preset_next, first_lock;

  assign state      = current;
  assign present_ok = present_run == 3'(PRESENT_CYCLES);

  // choose the next state
  always_comb begin
    next = current;
    case (current)
      OFF:
        next = SOFT_START;
      SOFT_START:
        if (lost_sync)
          next = WAIT_REF;
        else if (count == 11'(SETTLE_CYCLES - 1) && override_enable)
          next = CLOSE;
        else if (count == 11'(SETTLE_CYCLES - 1))
          next = BAND_SEARCH;
      BAND_SEARCH:
        if (lost_sync)
          next = WAIT_REF;
        else if (search_done && search_failed)
          next = CAL_FAIL;
        else if (search_done)
          next = CLOSE;
      CLOSE:
        if (lost_sync && first_lock)
          next = RECOVER;
        else if (lost_sync)
          next = WAIT_REF;
        else if (count == 11'd2)
          next = PULL_IN;
      PULL_IN:
        if (lost_sync && first_lock)
          next = RECOVER;
        else if (lost_sync)
          next = WAIT_REF;
        else if (guard_sync)
          next = RECOVER;
        else if (lock_matched)
          next = LOCKED;
        else if (count == 11'(PULL_IN_CYCLES - 1))
          next = CAL_FAIL;
      LOCKED:
        if (lost_sync || guard_sync)
          next = RECOVER;
        else if (lock_missed)
          next = PULL_IN;
      RECOVER:
        if (count >= 11'(PUMP_OFF_CYCLES - 1) && present_ok && !lost_sync)
          next = CLOSE;
      WAIT_REF:
        if (present_ok && !lost_sync && override_enable)
          next = CLOSE;
        else if (present_ok && !lost_sync)
          next = BAND_SEARCH;
      default:
        next = CAL_FAIL;
    endcase
    next_count = next != current ? '0 : count == '1 ? count : count + 11'd1;
  end

  // take a band only when the loop first closes from an open state
  // The override is read here and nowhere else, because a band change in lock would move the ring by a whole
  // band step while clk_out is on the PLL.
  assign open_loop = current == SOFT_START || current == BAND_SEARCH || current == WAIT_REF;
  always_comb
    if (next == BAND_SEARCH || (next == CLOSE && current == BAND_SEARCH))
      band_next = search_band;
    else if (next == CLOSE && open_loop)
      band_next = override_band;
    else
      band_next = band_held;

  // keep the preset where it is held, and take the holdover's request in recover
  assign preset_next = next == OFF || next == SOFT_START || next == BAND_SEARCH || next == WAIT_REF ||
                       next == CAL_FAIL || (next == RECOVER && (preset || hold_preset_sync));

  // register the state and every output
  // The long detector reset outlasts t_guard, so pfd_long rises only once guard_en is low, and guard_en returns
  // one cycle after pfd_long clears. The loop stays usable through a recovery from lock, where the pump is off and
  // the filter holds the ring, until the preset is taken.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current       <= OFF;
      count         <= '0;
      present_run   <= '0;
      reg_en        <= 1'b0;
      preset        <= 1'b1;
      pump_run      <= 1'b0;
      guard_en      <= 1'b0;
      guard_clr     <= 1'b1;
      pfd_long      <= 1'b0;
      lock          <= 1'b0;
      first_lock    <= 1'b0;
      usable        <= 1'b0;
      cal_fail      <= 1'b0;
      search_enable <= 1'b0;
      detect_enable <= 1'b0;
      band          <= 2'b00;
      band_held     <= 2'b00;
      icp_load      <= 1'b0;
      icp_value     <= 2'b01;
      lock_lost     <= 1'b0;
    end else begin
      current       <= next;
      count         <= next_count;
      present_run   <= !present_sync ? '0 : present_ok ? present_run : present_run + 3'd1;
      reg_en        <= next != OFF;
      preset        <= preset_next;
      pump_run      <= next == PULL_IN || next == LOCKED;
      guard_en      <= next == LOCKED && !long_reset && !pfd_long;
      pfd_long      <= long_reset && !guard_en;
      lock          <= next == LOCKED;
      first_lock    <= first_lock || next == LOCKED;
      usable        <= next == LOCKED || (usable && next == RECOVER && !preset_next);
      cal_fail      <= next == CAL_FAIL;
      guard_clr     <= next == OFF || next == SOFT_START || next == BAND_SEARCH || next == WAIT_REF ||
                       next == CAL_FAIL || (next == CLOSE && next_count < 11'd2);
      search_enable <= next == BAND_SEARCH;
      detect_enable <= next == PULL_IN || next == LOCKED;
      band          <= band_next;
      lock_lost     <= current == LOCKED && next != LOCKED;
      icp_load      <= 1'b0;
      if (next == CLOSE && open_loop) begin
        band_held <= band_next;
        icp_load  <= 1'b1;
        case (band_next)
          2'b00:   icp_value <= 2'b10;
          2'b11:   icp_value <= 2'b00;
          default: icp_value <= 2'b01;
        endcase
      end
    end

endmodule
