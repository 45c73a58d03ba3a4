// Training and data logic of the receive lane.
// clk250 from the deserialiser is divided into clk_word, on which every register sits, by four
// until the sequencer has found a band and by two from then on. The reset is applied at once and released on clk250, one clk250 period before the
// first clk_word edge. The sequencer trains band, vctrl and the delay code from frequency
// windows against ref_clk and the PRBS7 error count, then runs with both going on.
`timescale 1ns / 1ps

module rx_logic
  import rx_pkg::*;
  import band_table_pkg::BAND_TABLE;
(
  input  logic        clk250,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic [7:0]  d8,
  output logic        clk_word,
  output logic [15:0] word,
  output logic        word_valid,
  output logic [3:0]  band,
  output logic [5:0]  dly,
  output logic [1:0]  rd,
  output logic [1:0]  cs,
  output logic [1:0]  gm,
  output logic        pd_en,
  output logic        fll_up,
  output logic        fll_dn,
  output logic        lf_rst,
  output logic        rstb,
  output logic        locked,
  output logic        fail,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  logic [1:0]  rst_sync;
  logic        rst_core_n;
  logic        slow_mode;
  logic        divide_slow;
  logic        skipped;

  logic        restart;
  logic        manual;
  logic        retrain;
  logic [1:0]  manual_gm;
  logic [6:0]  manual_eyew;
  logic [15:0] cmwait;
  logic [15:0] bandtol;
  logic [6:0]  eyew;
  band_entry_t entry;
  logic        counting;

  state_t      state;
  logic        run_start;
  logic        no_band;
  logic        fll_timeout;
  logic        lock_timeout;
  logic        align_failed;
  logic        lol;

  logic        window_start;
  logic        window_done;
  logic [15:0] window_count;

  logic [4:0]  errors;
  logic        errors_valid;

  logic        align_start;
  logic        align_done;
  logic        align_fail;
  logic [5:0]  align_code;
  logic [5:0]  eye_low;
  logic [5:0]  eye_high;
  logic        cut_low;
  logic        cut_high;

  // reset release on clk250
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync <= '0;
    end else begin
      rst_sync <= {rst_sync[0], 1'b1};
    end
  end

  assign rst_core_n = rst_sync[1];

  // word clock
  // In slow mode every second clk250 edge is skipped. The sequencer's mode is taken only on the
  // clk250 edge where clk_word rises, so every clk_word period runs at one ratio and no phase is
  // shorter than a clk250 period. That edge samples slow_mode a whole clk_word period after the
  // sequencer launched it, and the SDC times the path over that period.
  always_ff @(posedge clk250 or negedge rst_core_n) begin
    if (!rst_core_n) begin
      clk_word    <= 1'b0;
      divide_slow <= 1'b1;
      skipped     <= 1'b1;
    end else if (!divide_slow || skipped) begin
      clk_word <= !clk_word;
      skipped  <= 1'b0;
      if (!clk_word) begin
        divide_slow <= slow_mode;
      end
    end else begin
      skipped <= 1'b1;
    end
  end

  gearbox u_gearbox (
    .clk250     (clk250),
    .rst250_n   (rst_core_n),
    .word_phase (clk_word),
    .d8         (d8),
    .clk_word   (clk_word),
    .rst_word_n (rst_core_n),
    .enable     (rstb),
    .word       (word),
    .word_valid (word_valid)
  );

  prbs7_check u_prbs7_check (
    .clk          (clk_word),
    .rst_n        (rst_core_n),
    .word         (word),
    .word_valid   (word_valid),
    .errors       (errors),
    .errors_valid (errors_valid)
  );

  fcount u_fcount (
    .clk     (clk_word),
    .rst_n   (rst_core_n),
    .ref_clk (ref_clk),
    .start   (window_start),
    .slow    (slow_mode),
    .done    (window_done),
    .count   (window_count)
  );

  align u_align (
    .clk          (clk_word),
    .rst_n        (rst_core_n),
    .start        (align_start),
    .eyew         (eyew),
    .errors       (errors),
    .errors_valid (errors_valid),
    .code         (align_code),
    .done         (align_done),
    .fail         (align_fail),
    .eye_low      (eye_low),
    .eye_high     (eye_high),
    .cut_low      (cut_low),
    .cut_high     (cut_high)
  );

  seq u_seq (
    .clk          (clk_word),
    .rst_n        (rst_core_n),
    .restart      (restart),
    .retrain      (retrain),
    .cmwait       (cmwait),
    .bandtol      (bandtol),
    .window_start (window_start),
    .window_done  (window_done),
    .window_count (window_count),
    .align_start  (align_start),
    .align_done   (align_done),
    .align_fail   (align_fail),
    .align_code   (align_code),
    .state        (state),
    .band         (band),
    .dly          (dly),
    .pd_en        (pd_en),
    .fll_up       (fll_up),
    .fll_dn       (fll_dn),
    .lf_rst       (lf_rst),
    .rstb         (rstb),
    .slow_mode    (slow_mode),
    .locked       (locked),
    .fail         (fail),
    .run_start    (run_start),
    .no_band      (no_band),
    .fll_timeout  (fll_timeout),
    .lock_timeout (lock_timeout),
    .align_failed (align_failed),
    .lol          (lol)
  );

  // table or host values, registered so that gm never glitches
  assign entry = BAND_TABLE[band];

  always_ff @(posedge clk_word or negedge rst_core_n) begin
    if (!rst_core_n) begin
      gm   <= GM_RESET;
      eyew <= EYEW_RESET;
    end else begin
      gm   <= manual ? manual_gm : entry.gm;
      eyew <= manual ? manual_eyew : entry.eyew;
    end
  end

  assign counting = (state == S_RUN) && errors_valid;

  regs u_regs (
    .clk          (clk_word),
    .rst_n        (rst_core_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .restart      (restart),
    .manual       (manual),
    .retrain      (retrain),
    .rd           (rd),
    .cs           (cs),
    .manual_gm    (manual_gm),
    .manual_eyew  (manual_eyew),
    .cmwait       (cmwait),
    .bandtol      (bandtol),
    .state        (state),
    .locked       (locked),
    .no_band      (no_band),
    .fll_timeout  (fll_timeout),
    .lock_timeout (lock_timeout),
    .align_failed (align_failed),
    .lol          (lol),
    .band         (band),
    .dly          (dly),
    .gm           (gm),
    .eyew         (eyew),
    .eye_low      (eye_low),
    .eye_high     (eye_high),
    .cut_low      (cut_low),
    .cut_high     (cut_high),
    .fcount       (window_count),
    .run_start    (run_start),
    .counting     (counting),
    .errors       (errors)
  );

endmodule
