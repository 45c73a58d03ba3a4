// Pairs the deserialiser's bytes into 16-bit words on clk_word.
// d8 is sampled on every rising edge of clk250. The byte taken as clk_word rises is the
// earlier half, and the pair is formed on the next clk250 edge, as clk_word falls, so the
// clk_word side always samples a pair that has been stable for half its period.
`timescale 1ns / 1ps

module gearbox (
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        word_phase,
  input  logic [7:0]  d8,
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        enable,
  output logic [15:0] word,
  output logic        word_valid
);

  logic [7:0]  first;
  logic [15:0] pair;
  logic [2:0]  fill;

  // clk250 side
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      first <= '0;
      pair  <= '0;
    end else if (!word_phase) begin
      first <= d8;
    end else begin
      pair <= {d8, first};
    end
  end

  // clk_word side
  // word_valid waits four words after rstb rises, for the deserialiser and the pair to fill
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word       <= '0;
      fill       <= '0;
      word_valid <= 1'b0;
    end else begin
      word <= pair;
      if (!enable) begin
        fill       <= '0;
        word_valid <= 1'b0;
      end else if (fill != 3'd3) begin
        fill <= fill + 3'd1;
      end else begin
        word_valid <= 1'b1;
      end
    end
  end

endmodule
