// Loop filter
`timescale 1ns/1fs

module loop_filter (
  input  real  current,
  input  logic preset,
  output real  vctrl
);
  import fit_file::*;

  real r1, c1, c2, r_preset, v_preset;
  real step;
  real vc1 = 0.0;
  real applied_current = 0.0;
  logic applied_preset = 1'b0;
  realtime last = 0.0;
  logic ready = 1'b0;

  initial begin
    vctrl = 0.0;
    r1 = fit_value("r1");
    c1 = fit_value("c1");
    c2 = fit_value("c2");
    r_preset = fit_value("r_preset");
    v_preset = fit_value("v_preset");

    // refresh vctrl at a tenth of the fastest time constant
    // The solution below is exact for a constant current, so the step sets only how often the regulator sees vctrl.
    step = ns(r1 * c1 * c2 / (c1 + c2));
    if (ns(r_preset * c2) < step)
      step = ns(r_preset * c2);
    step = step / 10.0;
    ready = 1'b1;
  end

  // Advance vctrl and the C1 node by h seconds at the applied current.
  task automatic advance(real h);
    real charge, split, split_final, tau, g, a11, a12, a21, a22, b1, b2, det, x1, x2, y1, y2, s, q, e, ch, sh;

    if (applied_preset !== 1'b1) begin
      // charge on both capacitors, and the drop across R1
      charge = c1 * vc1 + c2 * vctrl + applied_current * h;
      tau = r1 * c1 * c2 / (c1 + c2);
      split_final = applied_current * r1 * c1 / (c1 + c2);
      split = split_final + (vctrl - vc1 - split_final) * $exp(-h / tau);
      vctrl = (charge + c1 * split) / (c1 + c2);
      vc1 = (charge - c2 * split) / (c1 + c2);
    end else begin
      // both nodes tied to v_preset through r_preset, x' = A x + b
      g = 1.0 / r_preset;
      a11 = -(1.0 / r1 + g) / c2;
      a12 = 1.0 / (r1 * c2);
      a21 = 1.0 / (r1 * c1);
      a22 = -(1.0 / r1 + g) / c1;
      b1 = (applied_current + g * v_preset) / c2;
      b2 = g * v_preset / c1;

      // final values
      det = a11 * a22 - a12 * a21;
      y1 = -(a22 * b1 - a12 * b2) / det;
      y2 = -(-a21 * b1 + a11 * b2) / det;

      // exp(A h) applied to the distance from the final values
      s = (a11 + a22) / 2.0;
      q = $sqrt(s * s - det);
      e = $exp(s * h);
      ch = $cosh(q * h);
      sh = (q * h == 0.0) ? h : $sinh(q * h) / q;
      x1 = vctrl - y1;
      x2 = vc1 - y2;
      vctrl = y1 + e * (ch * x1 + sh * ((a11 - s) * x1 + a12 * x2));
      vc1 = y2 + e * (ch * x2 + sh * (a21 * x1 + (a22 - s) * x2));
    end
  endtask

  // Bring the state up to the present time.
  task automatic catch_up;
    realtime now;
    now = $realtime;
    if (now > last)
      advance((now - last) * 1e-9);
    last = now;
  endtask

  // Charge both capacitors to v, as a testbench starting point.
  task automatic preload(real v);
    catch_up();
    vc1 = v;
    vctrl = v;
  endtask

  // integrate up to each change of the pump current or the preset
  initial begin
    wait (ready);
    forever begin
      catch_up();
      applied_current = current;
      applied_preset = preset;
      @(current or preset);
    end
  end

  // refresh vctrl for the regulator
  initial begin
    wait (ready);
    forever begin
      #(step);
      catch_up();
    end
  end

endmodule
