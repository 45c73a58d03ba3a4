// Delay-code alignment on the PRBS7 error count.
// Codes 0 to 63 are stepped in turn, each settled for 64 words and then judged error-free
// or not over 64 words, and the longest error-free run is kept as it goes (the lowest one on
// a tie). We settle at the centre of that run, except where it touches code 0 or 63 and is
// shorter than EYEW: the range then cut the eye, so we settle EYEW/2 inside its inner edge.
// done follows after 64 more words at the chosen code.
`timescale 1ns / 1ps

module align
  import rx_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [6:0] eyew,
  input  logic [4:0] errors,
  input  logic       errors_valid,
  output logic [5:0] code,
  output logic       done,
  output logic       fail,
  output logic [5:0] eye_low,
  output logic [5:0] eye_high,
  output logic       cut_low,
  output logic       cut_high
);

  logic       busy;
  logic       finish;
  logic       settling;
  logic [6:0] word_index;
  logic       clean;
  logic [5:0] run_start;
  logic [6:0] run_length;
  logic [5:0] best_start;
  logic [6:0] best_length;

  // end of sweep
  logic [6:0] half;
  logic [5:0] last;
  logic [6:0] above;
  logic [6:0] below;
  logic [6:0] centre;
  logic [5:0] settle_code;

  assign half  = {1'b0, eyew[6:1]};
  assign last  = 6'(7'(best_start) + best_length - 7'd1);
  assign above = 7'(best_start) + half;

  assign below       = 7'(last) - half;
  assign centre      = 7'(best_start) + 7'(last);
  assign settle_code = (best_start == 6'd0 && last != 6'd63 && best_length < eyew)
                     ? (below[6] ? 6'd0 : below[5:0])
                     : (best_start != 6'd0 && last == 6'd63 && best_length < eyew)
                     ? (above[6] ? 6'd63 : above[5:0])
                     : 6'(centre >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      finish      <= 1'b0;
      settling    <= 1'b0;
      code        <= '0;
      word_index  <= '0;
      clean       <= 1'b0;
      run_start   <= '0;
      run_length  <= '0;
      best_start  <= '0;
      best_length <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
      eye_low     <= '0;
      eye_high    <= '0;
      cut_low     <= 1'b0;
      cut_high    <= 1'b0;
    end else begin
      done   <= 1'b0;
      finish <= 1'b0;

      if (start) begin
        busy        <= 1'b1;
        settling    <= 1'b0;
        code        <= '0;
        word_index  <= '0;
        run_length  <= '0;
        best_start  <= '0;
        best_length <= '0;
        fail        <= 1'b0;
      end else if (busy) begin
        word_index <= word_index + 7'd1;

        // settle, then judge over the count words
        if (word_index == 7'(ALIGN_SETTLE_WORDS)) begin
          clean <= errors_valid && errors == 5'd0;
        end else if (word_index > 7'(ALIGN_SETTLE_WORDS) && (!errors_valid || errors != 5'd0)) begin
          clean <= 1'b0;
        end

        if (word_index == 7'(ALIGN_SETTLE_WORDS + ALIGN_COUNT_WORDS - 1)) begin
          if (clean && errors_valid && errors == 5'd0) begin
            if (run_length == 7'd0) begin
              run_start <= code;
            end
            run_length <= run_length + 7'd1;
            if (run_length + 7'd1 > best_length) begin
              best_start  <= (run_length == 7'd0) ? code : run_start;
              best_length <= run_length + 7'd1;
            end
          end else begin
            run_length <= '0;
          end

          if (code == 6'd63) begin
            busy   <= 1'b0;
            finish <= 1'b1;
          end else begin
            code <= code + 6'd1;
          end
        end
      end

      // result, one cycle after the last judgement, then settled at its code
      if (finish) begin
        fail     <= (best_length == 7'd0);
        eye_low  <= best_start;
        eye_high <= (best_length != 7'd0) ? last : 6'd0;
        cut_low  <= (best_length != 7'd0) && (best_start == 6'd0);
        cut_high <= (best_length != 7'd0) && (last == 6'd63);
        if (best_length != 7'd0) begin
          code <= settle_code;
        end
        settling   <= 1'b1;
        word_index <= '0;
      end else if (settling) begin
        word_index <= word_index + 7'd1;
        if (word_index == 7'(ALIGN_SETTLE_WORDS - 1)) begin
          settling <= 1'b0;
          done     <= 1'b1;
        end
      end
    end
  end

endmodule
