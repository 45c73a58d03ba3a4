// Invariants of rx_logic on clk_word, counted as failures for the testbench
`timescale 1ns / 1ps

module rx_check
  import rx_pkg::*;
(
  input logic        clk_word,
  input logic        rst_n,
  input logic [6:0]  state,
  input logic        pd_en,
  input logic        fll_up,
  input logic        fll_dn,
  input logic        lf_rst,
  input logic [3:0]  band,
  input logic [5:0]  dly,
  input logic [1:0]  rd,
  input logic [1:0]  cs,
  input logic [1:0]  gm,
  input logic [15:0] cmwait,
  input logic [5:0]  eye_low,
  input logic [5:0]  eye_high
);

  int          failures;
  int          cycles;
  int          since_cmwait;
  logic [6:0]  last_state;
  logic [15:0] last_cmwait;

  function automatic int time_out(input logic [6:0] current, input logic [15:0] wait_words);
    case (current)
      S_RESET: time_out = 16 * int'(wait_words) + 2;
      S_BAND:  time_out = BAND_TIMEOUT + 2;
      S_FLL:   time_out = FLL_TIMEOUT + 2;
      S_LOCK:  time_out = LOCK_TIMEOUT + 2;
      S_ALIGN: time_out = ALIGN_TIMEOUT + 2;
      default: time_out = 0;
    endcase
  endfunction

  task automatic report(input string what);
    failures++;
    if (failures <= 10) begin
      $display("assertion failed at %0t: %s (state %b)", $time, what, state);
    end
  endtask

  always @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      cycles       <= 0;
      since_cmwait <= 0;
      last_state   <= '0;
      last_cmwait  <= '0;
    end else begin
      cycles       <= (state == last_state) ? cycles + 1 : 1;
      since_cmwait <= (cmwait == last_cmwait) ? since_cmwait + 1 : 0;
      last_state   <= state;
      last_cmwait  <= cmwait;

      // one state at a time
      assert ($onehot(state)) else report("state is not one-hot");

      // lane controls
      assert (!(pd_en && (fll_up || fll_dn || lf_rst))) else report("pd_en with a pump or lf_rst");
      assert (!(fll_up && fll_dn)) else report("fll_up with fll_dn");

      // codes
      assert (!$isunknown({band, dly, rd, cs, gm, pd_en, fll_up, fll_dn, lf_rst}))
        else report("unknown code");
      if (state == S_RUN) begin
        assert (dly >= eye_low && dly <= eye_high) else report("delay code outside the error-free run");
      end

      // time-outs
      if (state != S_RUN && state != S_FAIL && state == last_state) begin
        assert (cycles <= time_out(state, cmwait) || (state == S_RESET && since_cmwait <= 2))
          else report("state held past its time-out");
      end
    end
  end

endmodule
