// Register block
`timescale 1ns/1fs

module ctrl_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  // Bits 7:5 are reserved in every register, and writes to them are ignored.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       we,
  output logic [7:0] rdata,
  input  logic       lock,
  input  logic       lock_lost,
  input  logic       lost_sync,
  input  logic       cal_fail,
  input  logic [1:0] band,
  input  logic [3:0] state,
  input  logic       icp_load,
  input  logic [1:0] icp_value,
  output logic       bypass,
  output logic       long_reset,
  output logic       override_enable,
  output logic [1:0] override_band,
  output logic [1:0] icp,
  output logic [2:0] trim
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND    = 4'h1;
  localparam logic [3:0] PUMP    = 4'h2;
  localparam logic [3:0] STATUS  = 4'h3;
  localparam logic [3:0] STATE   = 4'h4;

  logic loss_of_lock, ref_lost;

  // writes, sequencer loads and sticky flags
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bypass          <= 1'b0;
      long_reset      <= 1'b0;
      override_enable <= 1'b0;
      override_band   <= 2'b00;
      icp             <= 2'b01;
      trim            <= 3'b100;
      loss_of_lock    <= 1'b0;
      ref_lost        <= 1'b0;
    end else begin
      if (we && addr == CONTROL) begin
        bypass   <= wdata[0];
        long_reset <= wdata[1];
      end
      if (we && addr == BAND) begin
        override_band   <= wdata[1:0];
        override_enable <= wdata[2];
      end
      if (icp_load)
        icp <= icp_value;
      else if (we && addr == PUMP)
        icp <= wdata[1:0];
      if (we && addr == PUMP)
        trim <= wdata[4:2];

      // a set wins over a clear written in the same cycle
      if (lock_lost)
        loss_of_lock <= 1'b1;
      else if (we && addr == STATUS && wdata[1])
        loss_of_lock <= 1'b0;
      if (lost_sync)
        ref_lost <= 1'b1;
      else if (we && addr == STATUS && wdata[2])
        ref_lost <= 1'b0;
    end

  // read data, one cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        CONTROL: rdata <= {6'b0, long_reset, bypass};
        BAND:    rdata <= {5'b0, override_enable, override_band};
        PUMP:    rdata <= {3'b0, trim, icp};
        STATUS:  rdata <= {4'b0, cal_fail, ref_lost, loss_of_lock, lock};
        STATE:   rdata <= {2'b0, band, state};
        default: rdata <= '0;
      endcase

endmodule
