// Band search
`timescale 1ns/1fs

module band_search #(
  parameter int SETTLE    = 4,
  parameter int WINDOW    = 16,
  parameter int TARGET    = 64,
  // Counts within reach of 400 MHz from the preset. Over the window a band tunes from about half its preset
  // frequency to about 1.4 times it (model fits at tt and ff), so 48 needs 33 % more and 88 needs 27 % less.
  parameter int LOWEST    = 48,
  parameter int HIGHEST   = 88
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
  logic [7:0] first, count, best_count, kept;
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
  assign kept  = error < best_error ? count : best_count;

  // settle, then count clk_div2 over WINDOW reference cycles in each band
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      index      <= '0;
      timer      <= '0;
      first      <= '0;
      best_band  <= 2'b00;
      best_error <= '1;
      best_count <= '0;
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
          best_count <= count;
          best_band  <= candidate;
        end
        if (index == 2'd2) begin
          done   <= 1'b1;
          failed <= kept < 8'(LOWEST) || kept > 8'(HIGHEST);
        end else begin
          index <= index + 2'd1;
        end
      end
    end

endmodule
