// Regulator
`timescale 1ns/1fs

module regulator (
  input  real  vctrl,
  input  logic en,
  output real  vreg
);
  import fit_file::*;

  real reg_gain, reg_offset, tau_follow, tau_rise;
  real step;
  real target_before = 0.0;
  logic applied_en = 1'b0;
  logic starting = 1'b0;
  realtime last = 0.0;
  logic ready = 1'b0;

  initial begin
    vreg = 0.0;
    reg_gain = fit_value("reg_gain");
    reg_offset = fit_value("reg_offset");
    tau_follow = 1.0 / (2.0 * 3.14159265358979 * fit_value("reg_bandwidth"));

    // soft start as one pole that reaches 90 % at reg_rise
    tau_rise = fit_value("reg_rise") / $ln(10.0);

    step = ns(tau_follow) / 20.0;
    ready = 1'b1;
  end

  // Steady-state vreg for the present vctrl, or 0 V with en low.
  function automatic real target(logic enabled);
    return enabled === 1'b1 ? reg_gain * vctrl + reg_offset : 0.0;
  endfunction

  // Advance vreg by h seconds while its target moves linearly from target_before to target_now.
  task automatic advance(real h, real target_now);
    real tau, slope;
    tau = starting ? tau_rise : tau_follow;
    slope = (target_now - target_before) / h;
    vreg = target_now - slope * tau + (vreg - target_before + slope * tau) * $exp(-h / tau);
  endtask

  // Bring vreg up to the present time, then apply en.
  task automatic catch_up;
    realtime now;
    real target_now;
    now = $realtime;
    target_now = target(applied_en);
    if (now > last)
      advance((now - last) * 1e-9, target_now);
    last = now;

    // end the soft start within 10 % of the final value
    if (starting && vreg >= 0.9 * target_now)
      starting = 1'b0;

    // start softly on a rising en
    if (en === 1'b1 && applied_en !== 1'b1)
      starting = 1'b1;
    if (en !== 1'b1)
      starting = 1'b0;
    applied_en = en;
    target_before = target(applied_en);
  endtask

  // Settle vreg at its steady state, as a testbench starting point.
  task automatic preload;
    catch_up();
    starting = 1'b0;
    vreg = target(applied_en);
    target_before = vreg;
  endtask

  // follow vctrl and en
  initial begin
    wait (ready);
    forever begin
      catch_up();
      @(vctrl or en);
    end
  end

  initial begin
    wait (ready);
    forever begin
      #(step);
      catch_up();
    end
  end

endmodule
