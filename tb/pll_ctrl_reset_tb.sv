// Controller reset test
`timescale 1ns/1fs

module pll_ctrl_reset_tb;

  localparam int INSTANCES = 16;
  localparam int TRIALS    = 8;
  localparam int OUTPUTS   = 14;

  int unknown_outputs = 0, checked = 0, finished = 0;

  for (genvar copy = 0; copy < INSTANCES; copy++) begin : trial
    logic       ref_clk = 1'b0, clk_div2 = 1'b0, fb = 1'b0, guard = 1'b0, rst_n = 1'b1, we = 1'b0;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0, rdata;
    logic       reg_en, preset, pump_en, guard_en, guard_clr, pfd_long, select, ref_lost, ref_missing, lock;
    logic [1:0] band, icp;
    logic [2:0] trim;

    pll_ctrl controller (
      .ref_clk(ref_clk), .clk_div2(clk_div2), .fb(fb), .guard(guard), .rst_n(rst_n),
      .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .reg_en(reg_en), .preset(preset), .pump_en(pump_en), .guard_en(guard_en), .guard_clr(guard_clr),
      .pfd_long(pfd_long), .band(band), .icp(icp), .trim(trim), .select(select), .ref_lost(ref_lost),
      .ref_missing(ref_missing), .lock(lock)
    );

    int seed = 7919 * (copy + 1);
    bit div2_running;

    // Count the outputs that hold an x or z bit.
    function automatic int unknown;
      return $isunknown(rdata) + $isunknown(reg_en) + $isunknown(preset) + $isunknown(pump_en)
             + $isunknown(guard_en) + $isunknown(guard_clr) + $isunknown(pfd_long) + $isunknown(band)
             + $isunknown(icp) + $isunknown(trim) + $isunknown(select) + $isunknown(ref_lost) + $isunknown(ref_missing)
             + $isunknown(lock);
    endfunction

    // Move every input at random for a number of steps.
    task automatic wander(input int steps);
      repeat (steps) begin
        #(1 + {$random(seed)} % 5);
        if ({$random(seed)} % 2) ref_clk = ~ref_clk;
        if (div2_running && {$random(seed)} % 2) clk_div2 = ~clk_div2;
        fb = $random(seed);
        guard = $random(seed);
        we = $random(seed);
        addr = $random(seed);
        wdata = $random(seed);
      end
    endtask

    initial begin
      for (int run = 0; run < TRIALS; run++) begin
        div2_running = {$random(seed)} % 4 != 0;

        // inputs at random, from the unknown state of power-up in the first trial
        wander(1 + {$random(seed)} % 40);

        // reset with the inputs still moving
        rst_n = 1'b0;
        #1;
        unknown_outputs += unknown();
        checked += OUTPUTS;
        wander({$random(seed)} % 20);
        unknown_outputs += unknown();
        checked += OUTPUTS;

        // release and run on
        rst_n = 1'b1;
        wander(20 + {$random(seed)} % 200);
        unknown_outputs += unknown();
        checked += OUTPUTS;
      end
      finished++;
    end
  end

  // report once every instance is done
  initial begin
    wait (finished == INSTANCES);
    $display("reset trials %0d outputs checked %0d unknown %0d", INSTANCES * TRIALS, checked, unknown_outputs);
    $finish;
  end

endmodule
