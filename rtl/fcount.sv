// Counts clk_word cycles over 256 periods of the asynchronous reference.
// A window starts on the first synchronised ref_clk rising edge after start and ends on the
// 256th edge after it, giving 1280 at a 500 MHz ring. A window that has not ended within
// WINDOW_LIMIT cycles of start (missing reference or a far too fast ring) ends with
// FCOUNT_NONE, which lies far from every target.
`timescale 1ns / 1ps

module fcount
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        start,
  output logic        done,
  output logic [15:0] count
);

  logic [2:0]  ref_sync;
  logic        ref_edge;
  logic        waiting;
  logic        counting;
  logic [8:0]  edges;
  logic [15:0] cycles;
  logic [12:0] timer;

  // two-flop synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sync <= '0;
    end else begin
      ref_sync <= {ref_sync[1:0], ref_clk};
    end
  end

  assign ref_edge = ref_sync[1] && !ref_sync[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      waiting  <= 1'b0;
      counting <= 1'b0;
      edges    <= '0;
      cycles   <= '0;
      timer    <= '0;
      done     <= 1'b0;
      count    <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        waiting  <= 1'b1;
        counting <= 1'b0;
        timer    <= '0;
      end else if (waiting || counting) begin
        timer <= timer + 13'd1;

        if (timer == 13'(WINDOW_LIMIT)) begin
          waiting  <= 1'b0;
          counting <= 1'b0;
          done     <= 1'b1;
          count    <= FCOUNT_NONE;
        end else if (waiting && ref_edge) begin
          waiting  <= 1'b0;
          counting <= 1'b1;
          edges    <= '0;
          cycles   <= '0;
        end else if (counting) begin
          cycles <= cycles + 16'd1;
          if (ref_edge) begin
            edges <= edges + 9'd1;
            if (edges == 9'(REF_CYCLES - 1)) begin
              counting <= 1'b0;
              done     <= 1'b1;
              count    <= cycles + 16'd1;
            end
          end
        end
      end
    end
  end

endmodule
