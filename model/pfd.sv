// Phase-frequency detector
`timescale 1ns/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic pump_en,
  input  logic pfd_long,
  input  logic guard_en,
  input  logic guard_clr,
  output logic up,
  output logic dn,
  output logic guard
);
  import fit_file::*;

  real tau_pfd, tau_pfd_long, pfd_offset, t_guard, ref_delay;

  initial begin
    tau_pfd = ns(fit_value("tau_pfd"));
    tau_pfd_long = ns(fit_value("tau_pfd_long"));
    pfd_offset = ns(fit_value("pfd_offset"));
    if (pfd_offset >= tau_pfd)
      $fatal(1, "pfd_offset must be shorter than tau_pfd");
    t_guard = ns(fit_value("t_guard"));
    ref_delay = ns(fit_value("ref_delay"));
  end

  // retime the reference
  // The flop stage is a pure delay here, matched by fb_delay in the divider.
  logic ref_retimed = 1'b0;
  always @(ref_clk)
    ref_retimed <= #(ref_delay) ref_clk;

  // hold in reset while the pump is off or the guard is tripped or unknown
  logic hold;
  assign hold = (pump_en !== 1'b1) || (guard !== 1'b0);

  // set the up and down latches
  logic up_latch = 1'b0, dn_latch = 1'b0;
  assign up = up_latch;
  assign dn = dn_latch;
  always @(posedge ref_retimed)
    if (!hold) up_latch = 1'b1;
  always @(posedge fb)
    if (!hold) dn_latch = 1'b1;
  always @(posedge hold) begin
    up_latch = 1'b0;
    dn_latch = 1'b0;
  end

  // reset both after the reset delay
  // dn ends the reset delay after the later input edge and up ends pfd_offset before it, so the pulses balance with
  // fb pfd_offset late, where the transistor detector and pump balance.
  logic both;
  real reset_delay;
  assign both = up && dn;
  always @(posedge both) begin
    reset_delay = pfd_long === 1'b1 ? tau_pfd_long : tau_pfd;
    fork
      #(reset_delay - pfd_offset) up_latch = 1'b0;
      #(reset_delay) dn_latch = 1'b0;
    join
  end

  // time a held pulse
  // The guard's RC filter swallows pulses shorter than t_guard, so the timer restarts on every new pulse.
  logic active, held = 1'b0;
  assign active = up || dn;
  always @(posedge active) begin
    fork : timer
      begin
        #(t_guard);
        held = 1'b1;
      end
      @(negedge active);
    join_any
    disable timer;
  end
  always @(negedge active)
    held = 1'b0;

  // latch a trip until guard_clr
  // The latch has no reset and can power up either way, so it starts unknown and the detector treats that
  // as tripped. A trip wins over a clear held at the same time, as in the NAND latch.
  logic guard_latch = 1'bx;
  assign guard = guard_latch;
  initial forever begin
    if (held && guard_en === 1'b1)
      guard_latch = 1'b1;
    else if (guard_clr === 1'b1)
      guard_latch = 1'b0;
    @(held or guard_en or guard_clr);
  end

endmodule
