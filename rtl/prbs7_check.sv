// Self-seeding PRBS7 checker, 16 bits a clk_word cycle.
// Each received bit is predicted from the received bits seven and six before it
// (b[n] = b[n-7] ^ b[n-6]), so the checker needs no seed and recovers seven bits after any
// slip. A single wrong bit shows as up to three errors.
`timescale 1ns / 1ps

module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        word_valid,
  output logic [4:0]  errors,
  output logic        errors_valid
);

  logic [6:0]  history;
  logic        primed;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [11:0] quads_held;
  logic        judged;

  // oldest bit in stream[0]
  assign stream = {word, history};

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      mismatch[k] = stream[k + 7] ^ stream[k] ^ stream[k + 1];
    end
  end

  // error count as an adder tree, split about the register: the pairs and quads of this cycle's
  // mismatches are held, and the octets and their sum taken a cycle later. The whole tree in one
  // cycle missed setup at the band search's fastest clk_word.
  function automatic logic [11:0] quads(input logic [15:0] bits);
    logic [1:0] pairs [8];
    for (int k = 0; k < 8; k++) begin
      pairs[k] = {1'b0, bits[2*k]} + {1'b0, bits[2*k + 1]};
    end
    for (int k = 0; k < 4; k++) begin
      quads[3*k +: 3] = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k + 1]};
    end
  endfunction

  function automatic logic [4:0] ones(input logic [11:0] held);
    logic [3:0] octets [2];
    for (int k = 0; k < 2; k++) begin
      octets[k] = {1'b0, held[6*k +: 3]} + {1'b0, held[6*k + 3 +: 3]};
    end
    ones = {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      primed        <= 1'b0;
      quads_held    <= '0;
      judged        <= 1'b0;
      errors        <= '0;
      errors_valid  <= 1'b0;
    end else begin
      history       <= word[15:9];
      primed        <= word_valid;
      judged        <= word_valid && primed;
      quads_held    <= (word_valid && primed) ? quads(mismatch) : 12'd0;
      errors_valid  <= judged;
      errors        <= ones(quads_held);
    end
  end

endmodule
