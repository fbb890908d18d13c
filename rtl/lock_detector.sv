// Lock detector
`timescale 1ns/1fs

// The fb count changes two to three clk_div2 cycles after an fb edge. In lock, fb edges line up with reference
// edges, so the count is still when the reference samples it and a coincident edge cannot move it by one.
module lock_detector #(
  parameter int WINDOW  = 16,
  parameter int WINDOWS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [7:0] fb_count,
  output logic       matched,
  output logic       missed
);

  logic [3:0] timer;
  logic [7:0] last;
  logic [2:0] streak;
  logic       primed, boundary, match;

  assign boundary = timer == 4'(WINDOW - 1);
  assign match    = fb_count - last == 8'(WINDOW);
  assign matched  = streak == 3'(WINDOWS);

  // compare fb edges with reference cycles over each window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer  <= '0;
      last   <= '0;
      streak <= '0;
      primed <= 1'b0;
      missed <= 1'b0;
    end else if (!enable) begin
      timer  <= '0;
      streak <= '0;
      primed <= 1'b0;
      missed <= 1'b0;
    end else begin
      timer  <= boundary ? '0 : timer + 4'd1;
      missed <= boundary && primed && !match;
      if (boundary) begin
        last   <= fb_count;
        primed <= 1'b1;
        if (primed)
          streak <= !match ? '0 : matched ? streak : streak + 3'd1;
      end
    end

endmodule
