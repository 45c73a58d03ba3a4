// Closed-loop testbench: rx_logic with the lane model through DPI, one case a run
`timescale 1ns / 1fs

module bench_tb;
  import rx_pkg::*;

  import "DPI-C" function int  rxm_init(input string params, input string options);
  import "DPI-C" function void rxm_step(input bit [31:0] controls, output bit [63:0] result);
  import "DPI-C" function real rxm_read(input int what);
  import "DPI-C" function void rxm_set(input string key, input real value);

  // register map
  localparam logic [3:0] A_CTRL = 4'd0;
  localparam logic [3:0] A_STATUS = 4'd1;
  localparam logic [3:0] A_BAND = 4'd2;
  localparam logic [3:0] A_DLY = 4'd3;
  localparam logic [3:0] A_LOOP = 4'd4;
  localparam logic [3:0] A_EYEW = 4'd5;
  localparam logic [3:0] A_EYE = 4'd6;
  localparam logic [3:0] A_ERRCNT = 4'd7;
  localparam logic [3:0] A_CMWAIT = 4'd9;

  // STATUS
  localparam int ST_RUN = 5;
  localparam int ST_FAIL = 6;
  localparam int NO_BAND = 1 << 4;
  localparam int FLL_TIMEOUT_BIT = 1 << 5;
  localparam int LOL = 1 << 8;

  // model reads
  localparam int M_TIME = 0;
  localparam int M_VCTRL = 1;
  localparam int M_BITS = 4;
  localparam int M_ERRORS = 5;
  localparam int M_OFFSET = 8;
  localparam int M_BEST_CODE = 9;
  localparam int M_VZ = 10;

  // case settings
  localparam real PROBE_SHIFT_UI = 0.1;
  // three delay codes at tt
  localparam real OFFSET_LIMIT_UI = 0.06;
  localparam real BRINGUP_US = 1500.0;
  // RESET lasts CMWAIT x 32 clk250 cycles in band 15 at 0.5 VDD, where clk250 is as slow as 112 MHz (ss)
  localparam real CMWAIT_US = 32.0 * 65535.0 * 9.0e-3;
  localparam real RUN_CHECK_US = 20.0;
  localparam real LONG_BITS = 1.0e6;

  logic        clk250 = 1'b0;
  logic        ref_clk = 1'b0;
  // Starts high so that the reset's first assertion is an edge, as at power-up.
  logic        rst_n = 1'b1;
  logic [7:0]  d8 = '0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  logic        clk_word;
  logic [15:0] word;
  logic        word_valid;
  logic [3:0]  band;
  logic [5:0]  dly;
  logic [1:0]  rd;
  logic [1:0]  cs;
  logic [1:0]  gm;
  logic        pd_en;
  logic        fll_up;
  logic        fll_dn;
  logic        lf_rst;
  logic        rstb;
  logic        locked;
  logic        fail;
  logic [15:0] reg_rdata;

  rx_logic dut (.*);

  rx_check check (
    .clk_word (clk_word),
    .rst_n    (dut.rst_core_n),
    .state    (dut.state),
    .pd_en    (pd_en),
    .fll_up   (fll_up),
    .fll_dn   (fll_dn),
    .lf_rst   (lf_rst),
    .band     (band),
    .dly      (dly),
    .rd       (rd),
    .cs       (cs),
    .gm       (gm),
    .cmwait   (dut.cmwait),
    .eye_low  (dut.eye_low),
    .eye_high (dut.eye_high)
  );

  string case_name;
  string params;
  string options;
  string extra;
  string trace;
  bit    clock_on;
  bit    locked_seen;
  bit    ended;
  real   word_edge_ns;
  real   word_period_ns;

  always @(posedge clk_word) begin
    if (locked) begin
      locked_seen <= 1'b1;
    end
  end

  // clk_word's shortest full period, rising edge to rising edge
  always @(posedge clk_word) begin
    if (word_edge_ns > 0.0 && (word_period_ns == 0.0 || $realtime - word_edge_ns < word_period_ns)) begin
      word_period_ns <= $realtime - word_edge_ns;
    end
    word_edge_ns <= $realtime;
  end

  // reference, 25 MHz
  initial begin
    #3ns;
    forever #20ns ref_clk = !ref_clk;
  end

  // clk250 and d8 from the model, stepped with the controls in force at each rising edge
  initial begin : lane
    bit [63:0] result;
    forever begin
      wait (clock_on);
      rxm_step({11'd0, rstb, lf_rst, fll_dn, fll_up, pd_en, gm, cs, rd, dly, band}, result);
      if (result[55:8] == 48'd0 || result[63:56] != 8'd0) begin
        abandon($sformatf("model gave a garbled result 0x%016h", result));
      end

      // The model's first period can be a part of one, with an empty half, so we skip the
      // edge that an empty half would make and never wait #0.
      /* verilator lint_off ZERODLY */
      if (result[31:8] != 24'd0) begin
        clk250 = 1'b1;
        #(real'(result[31:8]) * 1.0e-6);
      end
      d8 = result[7:0];
      if (result[55:32] != 24'd0) begin
        clk250 = 1'b0;
        #(real'(result[55:32]) * 1.0e-6);
      end
      /* verilator lint_on ZERODLY */
    end
  end

  // register port
  task automatic reg_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_word);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] address, output int data);
    @(negedge clk_word);
    reg_addr = address;
    @(negedge clk_word);
    data = int'(reg_rdata);
  endtask

  // A FAIL ends in $fatal for a non-zero exit, since $finish under Verilator always exits 0.
  task automatic verdict(input bit pass, input string reason);
    if (!ended) begin
      ended = 1'b1;
      $display("max_clk_word_mhz = %0.3f", (word_period_ns > 0.0) ? 1.0e3 / word_period_ns : 0.0);
      if (check.failures == 0 && pass) begin
        $display("case %s: PASS", case_name);
        $finish;
      end else begin
        if (check.failures != 0) begin
          $display("case %s: FAIL %0d assertion failures", case_name, check.failures);
        end else begin
          $display("case %s: FAIL %s", case_name, reason);
        end
        $fatal(1, "case %s failed", case_name);
      end
    end
  endtask

  // the model could not run the case, so there is nothing to judge
  task automatic abandon(input string reason);
    $display("case %s: not run, %s", case_name, reason);
    $fatal(1, reason);
  endtask

  function automatic int state_of(input int status);
    return status & 7;
  endfunction

  // polls STATUS every microsecond until the state is reached, FAIL is entered or time runs out
  task automatic wait_state(input int target, input real limit_us, output int status);
    real deadline;
    deadline = $realtime + limit_us * 1.0e3;
    reg_read(A_STATUS, status);
    while (state_of(status) != target && !(state_of(status) == ST_FAIL && target != ST_FAIL)
           && $realtime < deadline) begin
      #1us;
      reg_read(A_STATUS, status);
    end
  endtask

  task automatic start(input bit short_wait);
    #1ns;
    rst_n    = 1'b0;
    clock_on = 1'b1;
    repeat (20) @(posedge clk250);
    rst_n = 1'b1;
    if (short_wait) begin
      reg_write(A_CMWAIT, 1);
    end
  endtask

  // from reset to RUN, then error-free words and a delay code near the model's eye centre
  task automatic bring_up(input bit short_wait, input real limit_us);
    int status;
    int errors;
    int code;
    int eye;
    real best;
    real offset;

    start(short_wait);
    wait_state(ST_RUN, limit_us, status);
    if (state_of(status) != ST_RUN) begin
      verdict(1'b0, $sformatf("no RUN within %0.0f us (STATUS 0x%04h)", limit_us, status));
    end
    if ((status & 8) == 0) begin
      verdict(1'b0, "RUN without locked");
    end
    if (!word_valid || fail || word == 16'h0000 || word == 16'hffff) begin
      verdict(1'b0, $sformatf("RUN without data (word_valid %b, word 0x%04h, fail %b)",
                              word_valid, word, fail));
    end

    #(RUN_CHECK_US * 1us);
    reg_read(A_ERRCNT, errors);
    reg_read(A_STATUS, status);
    reg_read(A_DLY, code);
    reg_read(A_EYE, eye);
    best = rxm_read(M_BEST_CODE);
    offset = rxm_read(M_OFFSET);
    if (state_of(status) != ST_RUN || (status & 8) == 0) begin
      verdict(1'b0, $sformatf("left RUN or lock (STATUS 0x%04h)", status));
    end
    if (errors != 0) begin
      verdict(1'b0, $sformatf("%0d PRBS7 errors over %0.0f us in RUN", errors, RUN_CHECK_US));
    end
    // Where 64 codes span more than a UI, a code one UI from the model's best samples the next eye's
    // centre just as well, so the offset from the nearest centre decides.
    if ((real'(code) - best > 3.0 || best - real'(code) > 3.0) &&
        (offset > OFFSET_LIMIT_UI || offset < -OFFSET_LIMIT_UI)) begin
      verdict(1'b0, $sformatf("delay code %0d, model's best %0.0f, %0.3f UI from the eye centre (error-free run %0d..%0d, cut %0d)",
                              code, best, offset, eye & 63, (eye >> 6) & 63, (eye >> 12) & 3));
    end
  endtask

  // Trains once at the model's own sampling instant for the eye's centre and width in codes
  // (the model's best code and EYE) and for the codes a UI (the best code against
  // sample_shift_ui). It then shifts the sampling instant so that the error-free run ends at
  // code 0 (or 63) alone, shorter than the eye, and trains again. Such a run is the longest
  // only while 64 codes span less than 1 UI plus the eye.
  task automatic align_cut(input bit low);
    int  status;
    int  eye;
    int  eyew;
    int  code;
    int  first;
    int  last;
    int  width;
    int  expected;
    real centre;
    real early;
    real late;
    real per_ui;
    real span;
    real target;
    real shift;

    start(1'b1);
    wait_state(ST_RUN, BRINGUP_US, status);
    if (state_of(status) != ST_RUN) begin
      verdict(1'b0, $sformatf("no RUN at sample_shift_ui 0 (STATUS 0x%04h)", status));
    end
    reg_read(A_EYE, eye);
    first  = eye & 63;
    last   = (eye >> 6) & 63;
    centre = rxm_read(M_BEST_CODE);
    if (centre < real'(first) || centre > real'(last)) begin
      verdict(1'b0, $sformatf("model's best code %0.1f lies outside the run %0d..%0d", centre, first, last));
    end

    // eye width from its uncut side
    case ((eye >> 12) & 3)
      0: width = last - first + 1;
      1: width = 2 * int'(real'(last) - centre) + 1;
      2: width = 2 * int'(centre - real'(first)) + 1;
      default: verdict(1'b0, "run at sample_shift_ui 0 covers every code");
    endcase

    // codes a UI, probed on both sides
    rxm_set("sample_shift_ui", PROBE_SHIFT_UI);
    #1us;
    late = rxm_read(M_BEST_CODE);
    rxm_set("sample_shift_ui", -PROBE_SHIFT_UI);
    #1us;
    early = rxm_read(M_BEST_CODE);
    per_ui = (late - early) / (2.0 * PROBE_SHIFT_UI);
    span   = (per_ui < 0.0) ? -per_ui : per_ui;
    if (span < 8.0 || span > 200.0 || (late - centre) * (centre - early) <= 0.0) begin
      verdict(1'b0, $sformatf("model's best code went %0.1f, %0.1f, %0.1f for sample_shift_ui -%0.2f, 0, +%0.2f",
                              early, centre, late, PROBE_SHIFT_UI, PROBE_SHIFT_UI));
    end
    if (span + real'(width) <= 64.0) begin
      verdict(1'b0, $sformatf("64 codes span 1 UI (%0.1f codes) plus the eye (%0d codes), so no run ends at the range alone",
                              span, width));
    end

    // inner edge halfway through the window where the run is cut and still the longest
    if (low) begin
      target = ((62.0 - span + real'(width)) / 2.0 + real'(width - 1)) / 2.0;
      shift  = (target - real'(width - 1) / 2.0 - centre) / per_ui;
    end else begin
      target = (64.0 - real'(width) + (64.0 + span - real'(width)) / 2.0) / 2.0;
      shift  = (target + real'(width - 1) / 2.0 - centre) / per_ui;
    end
    $display("%s: %0.1f codes a UI, eye %0d codes about %0.1f, sample_shift_ui %0.4f", case_name,
             per_ui, width, centre, shift);
    rxm_set("sample_shift_ui", shift);
    reg_write(A_CTRL, 1);
    wait_state(ST_RUN, BRINGUP_US, status);
    if (state_of(status) != ST_RUN) begin
      verdict(1'b0, $sformatf("no RUN (STATUS 0x%04h)", status));
    end

    reg_read(A_EYE, eye);
    reg_read(A_EYEW, eyew);
    reg_read(A_DLY, code);
    first = eye & 63;
    last  = (eye >> 6) & 63;
    width = last - first + 1;
    if (low && (first != 0 || last == 63)) begin
      verdict(1'b0, $sformatf("run %0d..%0d does not end at code 0 alone", first, last));
    end
    if (!low && (last != 63 || first == 0)) begin
      verdict(1'b0, $sformatf("run %0d..%0d does not end at code 63 alone", first, last));
    end
    if (((eye >> 12) & 3) != (low ? 1 : 2)) begin
      verdict(1'b0, $sformatf("EYE 0x%04h names the wrong cut", eye));
    end
    if (width >= eyew) begin
      expected = (first + last) / 2;
    end else if (low) begin
      expected = (last >= eyew / 2) ? last - eyew / 2 : 0;
    end else begin
      expected = (first + eyew / 2 <= 63) ? first + eyew / 2 : 63;
    end
    if (code != expected) begin
      verdict(1'b0, $sformatf("delay code %0d, expected %0d (run %0d..%0d, EYEW %0d)",
                              code, expected, first, last, eyew));
    end
  endtask

  // With kvco_scale=0 the FLL cannot move the ring. A first band search at ring_scale 1 gives
  // the bands' counts, and ring_scale then puts 1280 halfway between the two bands around it,
  // so that a band is chosen but stays about half a band step away.
  int band_count [16];

  always @(posedge clk_word) begin
    if (dut.window_done && dut.state == S_BAND) begin
      band_count[dut.band] <= int'(dut.window_count);
    end
  end

  task automatic fll_stuck;
    int  above;
    int  below;
    real scale;

    start(1'b1);
    wait (dut.state == S_BAND);
    wait (dut.state != S_BAND);
    above = 0;
    below = 0;
    for (int b = 0; b < 16; b++) begin
      if (band_count[b] >= 1280 && (above == 0 || band_count[b] < above)) begin
        above = band_count[b];
      end
      if (band_count[b] < 1280 && band_count[b] > below) begin
        below = band_count[b];
      end
    end
    if (above == 0 || below == 0) begin
      verdict(1'b0, "no bands on both sides of 1280 at ring_scale 1");
    end
    scale = 2.0 * 1280.0 / real'(above + below);
    $display("%s: bands count %0d and %0d, ring_scale %0.4f", case_name, above, below, scale);
    rxm_set("ring_scale", scale);
    reg_write(A_CTRL, 1);
  endtask

  // ends in FAIL with one reason, never locked
  task automatic expect_fail(input int reason, input real limit_us, input bit started);
    int status;
    if (!started) begin
      start(1'b1);
    end
    wait_state(ST_FAIL, limit_us, status);
    if (state_of(status) != ST_FAIL) begin
      verdict(1'b0, $sformatf("no FAIL within %0.0f us (STATUS 0x%04h)", limit_us, status));
    end
    if (!fail) begin
      verdict(1'b0, "fail output low in FAIL");
    end
    if ((status & 'h1f0) != reason) begin
      verdict(1'b0, $sformatf("FAIL for another reason (STATUS 0x%04h)", status));
    end
    if (locked_seen) begin
      verdict(1'b0, "locked was high");
    end
  endtask

  // controls held at reset with clk250 stopped, and after a release that it cannot see
  task automatic clk_stopped;
    #1ns;
    rst_n = 1'b0;
    #2us;
    if (!(lf_rst && !pd_en && !rstb && !fll_up && !fll_dn && !clk_word)) begin
      verdict(1'b0, "controls not at reset while clk250 is stopped");
    end
    rst_n = 1'b1;
    #2us;
    if (!(lf_rst && !pd_en && !rstb && !clk_word)) begin
      verdict(1'b0, "logic left reset without clk250");
    end
    clock_on = 1'b1;
    repeat (8) @(posedge clk250);
    reg_write(A_CMWAIT, 1);
  endtask

  task automatic train_long;
    int status;
    int value;
    real released;
    real run_time;
    real bits;
    real errors;
    real long_errors;
    real deadline;

    start(1'b0);
    released = rxm_read(M_TIME);
    wait_state(ST_RUN, CMWAIT_US + BRINGUP_US, status);
    if (state_of(status) != ST_RUN) begin
      verdict(1'b0, $sformatf("no RUN (STATUS 0x%04h)", status));
    end
    run_time = rxm_read(M_TIME);
    bits     = rxm_read(M_BITS);
    errors   = rxm_read(M_ERRORS);
    deadline = $realtime + 4.0 * LONG_BITS * 0.5;
    while (rxm_read(M_BITS) - bits < LONG_BITS && $realtime < deadline) begin
      #10us;
    end
    if (rxm_read(M_BITS) - bits < LONG_BITS) begin
      verdict(1'b0, "model counted too few bits");
    end

    long_errors = rxm_read(M_ERRORS) - errors;
    $display("model.errors = %0.0f", long_errors);
    $display("model.bits = %0.0f", rxm_read(M_BITS) - bits);
    $display("model.training_us = %0.3f", (run_time - released) * 1.0e6);
    reg_read(A_BAND, value);
    $display("model.band = %0d", value);
    reg_read(A_DLY, value);
    $display("model.delay_code = %0d", value);
    $display("model.vctrl_v = %0.4f", rxm_read(M_VCTRL));
    $display("model.vz_v = %0.4f", rxm_read(M_VZ));
    reg_read(A_LOOP, value);
    $display("model.gm = %0d", (value >> 4) & 3);
    $display("model.rd = %0d", value & 3);
    $display("model.cs = %0d", (value >> 2) & 3);
    if (long_errors != 0.0) begin
      verdict(1'b0, $sformatf("%0.0f errors in the long run", long_errors));
    end
  endtask

  // trace every microsecond
  initial begin : tracer
    int file;
    if ($value$plusargs("trace=%s", trace)) begin
      file = $fopen(trace, "w");
      if (file == 0) begin
        abandon($sformatf("cannot write %s", trace));
      end
      $fdisplay(file, "time_us,state,band,fcount,vctrl_v,dly,errcnt");
      wait (clock_on);
      forever begin
        $fdisplay(file, "%0.3f,%0d,%0d,%0d,%0.5f,%0d,%0d", $realtime * 1.0e-3,
                  dut.u_regs.state_index, band, dut.window_count, rxm_read(M_VCTRL), dly,
                  dut.u_regs.errcnt);
        $fflush(file);
        #1us;
      end
    end
  end

  initial begin : run
    int status;

    if (!$value$plusargs("case=%s", case_name)) begin
      case_name = "none";
      verdict(1'b0, "no +case");
    end
    if (!$value$plusargs("params=%s", params)) begin
      abandon("no +params");
    end
    void'($value$plusargs("options=%s", extra));

    case (case_name)
      "no_band":         options = "ring_scale=2.5";
      "gm_offset_pos":   options = "gm_offset_v=0.005";
      "gm_offset_neg":   options = "gm_offset_v=-0.005";
      "cm_settle":       options = "cm_start_v=0";
      "train_long":      options = "cm_start_v=0";
      "fll_timeout":     options = "kvco_scale=0";
      default:           options = "";
    endcase
    if (extra != "") begin
      options = {options, " ", extra};
    end
    if (rxm_init(params, options) != 0) begin
      abandon($sformatf("model refused %s with '%s'", params, options));
    end

    case (case_name)
      "bringup_tt", "bringup_ff", "gm_offset_pos", "gm_offset_neg": begin
        bring_up(1'b1, BRINGUP_US);
      end
      "cm_settle": begin
        bring_up(1'b0, CMWAIT_US + BRINGUP_US);
      end
      "clk_stopped_reset": begin
        clk_stopped();
        wait_state(ST_RUN, BRINGUP_US, status);
        if (state_of(status) != ST_RUN || (status & 8) == 0) begin
          verdict(1'b0, $sformatf("no locked RUN (STATUS 0x%04h)", status));
        end
      end
      "no_band": begin
        expect_fail(NO_BAND, 400.0, 1'b0);
      end
      "fll_timeout": begin
        fll_stuck();
        expect_fail(FLL_TIMEOUT_BIT, BRINGUP_US, 1'b1);
      end
      "align_cut_low": begin
        align_cut(1'b1);
      end
      "align_cut_high": begin
        align_cut(1'b0);
      end
      "loss_of_lock": begin
        bring_up(1'b1, BRINGUP_US);
        // The ring stops following vctrl and steps 3 %, so the count leaves 1280. A data rate
        // step alone can leave the ring where it was once the loop no longer pulls in.
        rxm_set("kvco_scale", 0.0);
        rxm_set("ring_scale", 1.03);
        wait_state(ST_FAIL, 100.0, status);
        reg_read(A_STATUS, status);
        if ((status & LOL) == 0) begin
          verdict(1'b0, $sformatf("no lol within 100 us (STATUS 0x%04h)", status));
        end
        if ((status & 8) != 0) begin
          verdict(1'b0, "locked with lol set");
        end
      end
      "train_long": begin
        train_long();
      end
      default: begin
        verdict(1'b0, "unknown case");
      end
    endcase
    verdict(1'b1, "");
  end

endmodule
