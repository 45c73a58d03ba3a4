// Constants and the per-band training table of rx_logic
`timescale 1ns / 1ps

package rx_pkg;

  // frequency windows
  localparam int REF_CYCLES = 256;
  localparam int REF_DIVIDE = 4;
  localparam logic [15:0] FCOUNT_TARGET = 16'd1280;
  localparam int WINDOW_LIMIT = 4095;
  localparam logic [15:0] FCOUNT_NONE = 16'hffff;

  // sequencer timing in clk_word cycles
  localparam int SETTLE_CYCLES = 64;
  localparam int FLL_PACKET_START = 64;
  localparam int FLL_PACKETS = 64;
  localparam int LOCK_GOOD_WINDOWS = 4;
  localparam int LOCK_WINDOWS = 32;
  localparam int ALIGN_SETTLE_WORDS = 64;
  localparam int ALIGN_COUNT_WORDS = 64;

  // tolerances on |count - 1280|
  localparam logic [15:0] FLL_TOL = 16'd1;
  localparam logic [15:0] LOCK_TOL = 16'd2;
  localparam logic [15:0] LOL_TOL = 16'd8;

  // A window ends within WINDOW_LIMIT + 8 cycles of its start, and each state's time-out
  // adds its own settle and pump cycles to its windows.
  localparam int WINDOW_SPAN = WINDOW_LIMIT + 8;
  localparam int BAND_TIMEOUT = 16 * (SETTLE_CYCLES + WINDOW_SPAN);
  localparam int FLL_TIMEOUT = (FLL_PACKETS + 1) * (SETTLE_CYCLES + FLL_PACKET_START + WINDOW_SPAN);
  localparam int LOCK_TIMEOUT = LOCK_WINDOWS * WINDOW_SPAN;
  localparam int ALIGN_TIMEOUT = 64 * (ALIGN_SETTLE_WORDS + ALIGN_COUNT_WORDS) + ALIGN_SETTLE_WORDS + 16;

  // register reset values
  localparam logic [15:0] CMWAIT_RESET = 16'hffff;
  localparam logic [15:0] BANDTOL_RESET = 16'd128;
  localparam logic [1:0] RD_RESET = 2'd3;
  localparam logic [1:0] CS_RESET = 2'd0;
  localparam logic [6:0] EYEW_RESET = 7'd40;
  localparam logic [1:0] GM_RESET = 2'd0;

  // sequencer states, one-hot
  typedef enum logic [6:0] {
    S_RESET = 7'b0000001,
    S_BAND  = 7'b0000010,
    S_FLL   = 7'b0000100,
    S_LOCK  = 7'b0001000,
    S_ALIGN = 7'b0010000,
    S_RUN   = 7'b0100000,
    S_FAIL  = 7'b1000000
  } state_t;

  // expected eye width (codes) and gm field by the band found, tabled in band_table_pkg
  typedef struct packed {
    logic [6:0] eyew;
    logic [1:0] gm;
  } band_entry_t;

  function automatic logic [15:0] distance(input logic [15:0] count);
    distance = (count >= FCOUNT_TARGET) ? count - FCOUNT_TARGET : FCOUNT_TARGET - count;
  endfunction

endpackage
