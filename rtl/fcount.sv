// Counts clk_word cycles over 256 periods of the asynchronous reference.
// The reference is divided by four on its own clock and synchronised to clk_word. A window
// starts on the first synchronised rising edge of the divided reference after start and ends
// on the 64th edge after it, giving 1280 at a 500 MHz ring. A window that has not ended within
// WINDOW_LIMIT cycles of start (missing reference or a far too fast ring) ends with
// FCOUNT_NONE, which lies far from every target. A window started in slow mode (clk_word at
// clk250 / 4) counts two for each cycle, so every count means the same ring frequency and the
// slow count's resolution is two.
`timescale 1ns / 1ps

module fcount
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        start,
  input  logic        slow,
  output logic        done,
  output logic [15:0] count
);

  logic [1:0]  ref_divider;
  logic [2:0]  ref_sync;
  logic        ref_edge;
  logic        waiting;
  logic        counting;
  logic [8:0]  edges;
  logic [15:0] cycles;
  logic [12:0] timer;
  logic [15:0] step;

  // Divided first because a 25 MHz reference has 20 ns phases, which clk_word at clk250 / 4
  // (28 MHz in band 15 at ss) can step over. Its 80 ns phases each take at least two samples.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_divider <= '0;
    end else begin
      ref_divider <= ref_divider + 2'd1;
    end
  end

  // two-flop synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sync <= '0;
    end else begin
      ref_sync <= {ref_sync[1:0], ref_divider[1]};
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
      step     <= 16'd1;
      done     <= 1'b0;
      count    <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        waiting  <= 1'b1;
        counting <= 1'b0;
        timer    <= '0;
        step     <= slow ? 16'd2 : 16'd1;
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
          cycles <= cycles + step;
          if (ref_edge) begin
            edges <= edges + 9'd1;
            if (edges == 9'(REF_CYCLES / REF_DIVIDE - 1)) begin
              counting <= 1'b0;
              done     <= 1'b1;
              count    <= cycles + step;
            end
          end
        end
      end
    end
  end

endmodule
