// Band search
`timescale 1ns/1fs

module band_search #(
  parameter int SETTLE    = 4,
  parameter int WINDOW    = 16,
  parameter int TARGET    = 64,
  parameter int TOLERANCE = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [7:0] cycle_count,
  output logic [1:0] band,
  output logic       done,
  output logic       failed
);

  localparam int LAST = SETTLE + WINDOW;

  logic [1:0] index, best_band, candidate;
  logic [4:0] timer;
  logic [7:0] first, count;
  logic [8:0] error, best_error;

  // thermometer codes from slowest to fastest, then the best once done
  always_comb
    case (index)
      2'd0:    candidate = 2'b00;
      2'd1:    candidate = 2'b01;
      default: candidate = 2'b11;
    endcase
  assign band = done ? best_band : candidate;

  // distance of this band's count from the target
  assign count = cycle_count - first;
  assign error = count >= 8'(TARGET) ? 9'(count) - 9'(TARGET) : 9'(TARGET) - 9'(count);

  // settle, then count clk_div2 over WINDOW reference cycles in each band
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      index      <= '0;
      timer      <= '0;
      first      <= '0;
      best_band  <= 2'b00;
      best_error <= '1;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else if (!enable) begin
      index      <= '0;
      timer      <= '0;
      best_error <= '1;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else if (!done) begin
      timer <= timer + 5'd1;
      if (timer == 5'(SETTLE))
        first <= cycle_count;
      if (timer == 5'(LAST)) begin
        timer <= '0;
        if (error < best_error) begin
          best_error <= error;
          best_band  <= candidate;
        end
        if (index == 2'd2) begin
          done   <= 1'b1;
          failed <= (error < best_error ? error : best_error) > 9'(TOLERANCE);
        end else begin
          index <= index + 2'd1;
        end
      end
    end

endmodule
