// Charge pump
`timescale 1ns/1fs

module charge_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [1:0] icp,
  input  logic [2:0] trim,
  input  real        vctrl,
  output real        current
);
  import fit_file::*;

  // current tables, one row a code, one column a fit voltage
  real volts [3];
  real up_table [4][3], dn_table [4][3];
  real trim_step;
  string volt_names [3] = '{"0v80", "1v05", "1v30"};

  initial begin
    volts = '{0.80, 1.05, 1.30};
    for (int code = 0; code < 4; code++)
      for (int k = 0; k < 3; k++) begin
        up_table[code][k] = fit_value($sformatf("icp_up_%02b_%s", code[1:0], volt_names[k]));
        dn_table[code][k] = fit_value($sformatf("icp_dn_%02b_%s", code[1:0], volt_names[k]));
      end
    trim_step = fit_value("trim_step");
  end

  // Interpolate a current over vctrl, holding the end values outside the window.
  function automatic real over_window(real low, real middle, real high, real v);
    if (v <= volts[0]) return low;
    if (v >= volts[2]) return high;
    if (v <= volts[1]) return low + (middle - low) * (v - volts[0]) / (volts[1] - volts[0]);
    return middle + (high - middle) * (v - volts[1]) / (volts[2] - volts[1]);
  endfunction

  // source up, sink down
  // The current is set at each switch edge from the vctrl of that moment. vctrl moves little within a pulse,
  // and the filter integrates exactly between these events.
  real up_current, dn_current;
  initial current = 0.0;
  always @(up or dn or icp or trim) begin
    if (up === 1'b1 || dn === 1'b1) begin
      if ($isunknown(icp) || $isunknown(trim))
        $error("the pump is switched with icp %b and trim %b", icp, trim);
      up_current = over_window(up_table[icp][0], up_table[icp][1], up_table[icp][2], vctrl)
                   * (1.0 + trim_step * ($itor(trim) - 4.0));
      dn_current = over_window(dn_table[icp][0], dn_table[icp][1], dn_table[icp][2], vctrl);
    end
    current = (up === 1'b1 ? up_current : 0.0) - (dn === 1'b1 ? dn_current : 0.0);
  end

endmodule
