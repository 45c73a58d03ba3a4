// Reset test of rx_logic: unknown output bits after reset, with both clocks running
`timescale 1ns / 1ps

module reset_tb;

  localparam int HOLD_CYCLES = 50;
  localparam int RUN_CYCLES = 4000;

  logic        clk250 = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  d8 = '0;
  logic [6:0]  pattern = 7'h7f;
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

  always #2 clk250 = !clk250;

  initial begin
    #7;
    forever #20 ref_clk = !ref_clk;
  end

  // PRBS7 bytes launched on the falling edge, bit 0 first
  always @(negedge clk250) begin
    for (int k = 0; k < 8; k++) begin
      pattern = {pattern[5:0], pattern[6] ^ pattern[5]};
      d8[k] = pattern[0];
    end
  end

  // every output bit in one vector
  logic [63:0] outputs;
  logic [63:0] unknown = '0;

  assign outputs = {8'd0, clk_word, word, word_valid, band, dly, rd, cs, gm, pd_en, fll_up,
                    fll_dn, lf_rst, rstb, locked, fail, reg_rdata};

  int cycles = 0;
  int count = 0;

  initial begin
    #100us;
    $fatal(1, "reset test did not reach its end");
  end

  initial begin
    repeat (HOLD_CYCLES) @(posedge clk250);
    @(negedge clk250);
    rst_n = 1'b1;

    // reads sweep every register address through reg_rdata
    repeat (RUN_CYCLES) begin
      @(posedge clk250);
      cycles++;
      for (int k = 0; k < 64; k++) begin
        if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
          unknown[k] = 1'b1;
        end
      end
      if (cycles % 16 == 0) begin
        reg_addr = reg_addr + 4'd1;
      end
    end

    for (int k = 0; k < 64; k++) begin
      count += unknown[k];
    end
    $display("logic.reset_unknown_bits = %0d", count);
    $finish;
  end

endmodule
