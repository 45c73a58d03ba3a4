// align against known error-free code maps, each checked against the settling rule
`timescale 1ns / 1ps

module align_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [6:0] eyew = 7'd40;
  logic [4:0] errors;
  logic       errors_valid = 1'b1;
  logic [5:0] code;
  logic       done;
  logic       fail;
  logic [5:0] eye_low;
  logic [5:0] eye_high;
  logic       cut_low;
  logic       cut_high;
  logic [63:0] clean;

  int failures = 0;
  int trials = 0;

  align dut (.*);

  always #4 clk = !clk;

  assign errors = clean[code] ? 5'd0 : 5'd3;

  // error-free run from first to last, the rest in error
  function automatic logic [63:0] run(input int first, input int last);
    run = '0;
    for (int k = first; k <= last; k++) begin
      run[k] = 1'b1;
    end
  endfunction

  task automatic trial(input logic [63:0] map, input int width, input bit want_fail, input int want_low,
                       input int want_high, input int want_code, input bit want_cut_low,
                       input bit want_cut_high);
    clean = map;
    eyew  = 7'(width);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge done);
    @(negedge clk);
    trials++;
    if (fail != want_fail || (!want_fail && (eye_low != want_low || eye_high != want_high
        || code != want_code || cut_low != want_cut_low || cut_high != want_cut_high))) begin
      failures++;
      $display("trial %0d: fail %b eye %0d..%0d cut %b%b code %0d, expected fail %b eye %0d..%0d cut %b%b code %0d",
               trials, fail, eye_low, eye_high, cut_high, cut_low, code, want_fail, want_low, want_high,
               want_cut_high, want_cut_low, want_code);
    end
  endtask

  initial begin
    #20 rst_n = 1'b1;

    // inside the range: centre
    trial(run(11, 49), 40, 0, 11, 49, 30, 0, 0);
    // cut at code 0, shorter than EYEW: EYEW/2 inside the inner edge
    trial(run(0, 29), 40, 0, 0, 29, 9, 1, 0);
    // cut at code 63
    trial(run(34, 63), 40, 0, 34, 63, 54, 0, 1);
    // cut runs so short that the rule clamps to the end
    trial(run(0, 10), 40, 0, 0, 10, 0, 1, 0);
    trial(run(58, 63), 40, 0, 58, 63, 63, 0, 1);
    // cut but not shorter than EYEW: centre
    trial(run(0, 45), 40, 0, 0, 45, 22, 1, 0);
    // every code clean
    trial('1, 40, 0, 0, 63, 31, 1, 1);
    // the longest run wins over a cut one, and the lower of two equal runs
    trial(run(0, 20) | run(30, 55), 40, 0, 30, 55, 42, 0, 0);
    trial(run(2, 12) | run(20, 30), 40, 0, 2, 12, 7, 0, 0);
    // the longest run is the cut one
    trial(run(0, 27) | run(45, 63), 40, 0, 0, 27, 7, 1, 0);
    // other EYEW: cut and longer than it, then cut and shorter
    trial(run(0, 29), 20, 0, 0, 29, 14, 1, 0);
    trial(run(0, 15), 24, 0, 0, 15, 3, 1, 0);
    // nothing clean
    trial('0, 40, 1, 0, 0, 0, 0, 0);

    $display("align.trials = %0d", trials);
    $display("align.failures = %0d", failures);
    if (failures != 0) begin
      $fatal(1, "align test failed");
    end
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "align test did not reach its end");
  end

endmodule
