// Ring oscillator and phase buffers
`timescale 1ns/1fs

module ring (
  input  real        vreg,
  input  logic [1:0] band,
  input  logic       reg_en,
  output logic       ph0,
  output real        freq_hz
);
  import fit_file::*;

  // tuning table, bands 00, 01 and 11 in rows
  real table_vreg [5];
  real table_freq [3][5];
  real ring_start, ring_min_vreg, buffer_delay;
  string band_names [3] = '{"00", "01", "11"};
  logic ready = 1'b0;
  logic started = 1'b0;

  initial begin
    freq_hz = 0.0;
    for (int k = 0; k < 5; k++) begin
      table_vreg[k] = fit_value($sformatf("ring_vreg_%0d", k));
      for (int b = 0; b < 3; b++)
        table_freq[b][k] = fit_value($sformatf("ring_%s_%0d", band_names[b], k));
    end
    ring_start = ns(fit_value("ring_start"));
    ring_min_vreg = fit_value("ring_min_vreg");
    buffer_delay = ns(fit_value("buffer_delay"));
    ready = 1'b1;
  end

  // Parabola through table points c - 1, c and c + 1 of one band, at v.
  function automatic real parabola(int row, int c, real v);
    real x0, x1, x2;
    x0 = table_vreg[c - 1];
    x1 = table_vreg[c];
    x2 = table_vreg[c + 1];
    return table_freq[row][c - 1] * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
         + table_freq[row][c] * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
         + table_freq[row][c + 1] * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // Frequency at v in one band.
  // Inside the table, the two parabolas through the points around v are blended by position, so the curve
  // passes through every point and keeps the tuning's bend. Outside, the end segments are extended as lines.
  function automatic real tuning(int row, real v);
    int k;
    real w;
    k = 0;
    while (k < 3 && v > table_vreg[k + 1])
      k++;
    w = (v - table_vreg[k]) / (table_vreg[k + 1] - table_vreg[k]);
    if (w < 0.0 || w > 1.0)
      return table_freq[row][k] + (table_freq[row][k + 1] - table_freq[row][k]) * w;
    if (k == 0)
      return parabola(row, 1, v);
    if (k == 3)
      return parabola(row, 3, v);
    return (1.0 - w) * parabola(row, k, v) + w * parabola(row, k + 1, v);
  endfunction

  // Present frequency, or 0 when the ring cannot run.
  // Band 10 is not used and runs as 01.
  function automatic real present_frequency;
    int row;
    real f;
    if (!started || vreg < ring_min_vreg || $isunknown(band))
      return 0.0;
    row = band == 2'b00 ? 0 : band == 2'b11 ? 2 : 1;
    f = tuning(row, vreg);
    return f > 0.0 ? f : 0.0;
  endfunction

  // start the ring ring_start after reg_en rises
  always @(reg_en) begin
    started = 1'b0;
    if (reg_en === 1'b1) begin
      wait (ready);
      fork : kick
        #(ring_start) started = 1'b1;
        @(reg_en);
      join_any
      disable kick;
    end
  end

  // Mark the ring running, as a testbench starting point.
  task automatic preload;
    started = 1'b1;
  endtask

  // integrate the phase, in cycles, and toggle the ring node at each half cycle
  // The phase carries across every change of vreg or band, so no cycle is cut short.
  real phase = 0.0;
  logic node = 1'b0;
  realtime last = 0.0;
  initial begin
    real boundary, wait_time;
    logic at_boundary;
    wait (ready);
    forever begin
      freq_hz = present_frequency();
      boundary = phase < 0.5 ? 0.5 : 1.0;
      at_boundary = 1'b0;
      if (freq_hz > 0.0) begin
        wait_time = ns((boundary - phase) / freq_hz);
        fork : half_cycle
          begin
            #(wait_time);
            at_boundary = 1'b1;
          end
          @(vreg or band or started);
        join_any
        disable half_cycle;
      end else
        @(vreg or band or started);

      // advance the phase at the frequency that held since the last event
      // An event landing on the boundary within rounding counts as the boundary, so no half cycle is lost.
      if (at_boundary)
        phase = boundary;
      else
        phase = phase + freq_hz * ($realtime - last) * 1e-9;
      last = $realtime;
      if (phase >= boundary - 1e-9) begin
        node = ~node;
        phase = boundary == 1.0 ? 0.0 : 0.5;
      end
    end
  end

  // buffer to ph0
  initial ph0 = 1'b0;
  always @(node)
    ph0 <= #(buffer_delay) node;

endmodule
