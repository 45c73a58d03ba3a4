// Training sequencer: reset wait, band search, frequency loop, lock, alignment and run.
// Frequency steps use fcount's windows (1280 clk_word cycles at 500 MHz) and the delay code
// comes from align. Every state except RUN and FAIL has a time-out in clk_word cycles that
// ends in FAIL with its reason, and the lane's control outputs are registered decodes of
// the state, so none of them glitches.
`timescale 1ns / 1ps

module seq
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        retrain,
  input  logic [15:0] cmwait,
  input  logic [15:0] bandtol,
  output logic        window_start,
  input  logic        window_done,
  input  logic [15:0] window_count,
  output logic        align_start,
  input  logic        align_done,
  input  logic        align_fail,
  input  logic [5:0]  align_code,
  output state_t      state,
  output logic [3:0]  band,
  output logic [5:0]  dly,
  output logic        pd_en,
  output logic        fll_up,
  output logic        fll_dn,
  output logic        lf_rst,
  output logic        rstb,
  output logic        slow_mode,
  output logic        locked,
  output logic        fail,
  output logic        run_start,
  output logic        no_band,
  output logic        fll_timeout,
  output logic        lock_timeout,
  output logic        align_failed,
  output logic        lol
);

  logic [20:0] state_cycles;
  logic        in_window;
  logic [5:0]  settle;

  // window results, a cycle after fcount's done
  logic        window_ready;
  logic [15:0] window_distance;
  logic        count_low;
  logic        count_high;

  // band search
  logic [3:0]  best_band;
  logic [15:0] best_distance;
  logic        nearer;
  logic [3:0]  found_band;
  logic [15:0] found_distance;
  logic        band_decide;

  // frequency loop
  logic        pumping;
  logic        pump_up;
  logic        last_up;
  logic        have_direction;
  logic [6:0]  packet_length;
  logic [6:0]  pump_count;
  logic [6:0]  packets;

  // lock and run
  logic [5:0]  windows;
  logic [2:0]  good;
  logic        bad;

  // The distance and its compares get a register of their own, because from fcount's count
  // through them into the frequency loop's decision is too long a path for one clk_word cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_ready    <= 1'b0;
      window_distance <= '1;
      count_low       <= 1'b0;
      count_high      <= 1'b0;
    end else begin
      window_ready    <= window_done;
      window_distance <= distance(window_count);
      count_low       <= window_count < FCOUNT_TARGET;
      count_high      <= window_count > FCOUNT_TARGET;
    end
  end

  assign nearer         = window_distance < best_distance;
  assign found_band     = nearer ? band : best_band;
  assign found_distance = nearer ? window_distance : best_distance;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_RESET;
      state_cycles   <= '0;
      in_window      <= 1'b0;
      settle         <= '0;
      window_start   <= 1'b0;
      align_start    <= 1'b0;
      run_start      <= 1'b0;
      band           <= 4'd15;
      dly            <= '0;
      best_band      <= '0;
      best_distance  <= '1;
      band_decide    <= 1'b0;
      pumping        <= 1'b0;
      pump_up        <= 1'b0;
      last_up        <= 1'b0;
      have_direction <= 1'b0;
      packet_length  <= 7'(FLL_PACKET_START);
      pump_count     <= '0;
      packets        <= '0;
      windows        <= '0;
      good           <= '0;
      bad            <= 1'b0;
      locked         <= 1'b0;
      no_band        <= 1'b0;
      fll_timeout    <= 1'b0;
      lock_timeout   <= 1'b0;
      align_failed   <= 1'b0;
      lol            <= 1'b0;
    end else begin
      window_start <= 1'b0;
      align_start  <= 1'b0;
      run_start    <= 1'b0;
      if (state_cycles != '1) begin
        state_cycles <= state_cycles + 21'd1;
      end

      if (restart) begin
        state        <= S_RESET;
        state_cycles <= '0;
        in_window    <= 1'b0;
        pumping      <= 1'b0;
        locked       <= 1'b0;
        no_band      <= 1'b0;
        fll_timeout  <= 1'b0;
        lock_timeout <= 1'b0;
        align_failed <= 1'b0;
        lol          <= 1'b0;
      end else begin
        case (state)
          // Held in the slowest band. clk_word runs at clk250 / 4 here, so CMWAIT x 8 cycles
          // last as long as CMWAIT x 16 at the lock ratio.
          S_RESET: begin
            band <= 4'd15;
            if (state_cycles >= {2'b0, cmwait, 3'd0}) begin
              state         <= S_BAND;
              state_cycles  <= '0;
              band          <= 4'd15;
              settle        <= '0;
              in_window     <= 1'b0;
              best_band     <= '0;
              best_distance <= '1;
              band_decide   <= 1'b0;
            end
          end

          // Bands from the slowest at vctrl = 0.5 VDD, up to the first that counts above 1280;
          // the nearer of it and the one before is kept. The fast bands run the ring at up to
          // 1.38 GHz, which the logic is not timed for.
          S_BAND: begin
            if (state_cycles >= 21'(BAND_TIMEOUT)) begin
              state        <= S_FAIL;
              state_cycles <= '0;
              no_band      <= 1'b1;
            end else if (!in_window) begin
              settle <= settle + 6'd1;
              if (settle == 6'(SETTLE_CYCLES - 1)) begin
                window_start <= 1'b1;
                in_window    <= 1'b1;
              end
            end else if (window_ready) begin
              best_band     <= found_band;
              best_distance <= found_distance;
              band_decide   <= 1'b1;

            // a cycle later, so the nearest-band compare and the tolerance compare each get one
            end else if (band_decide) begin
              band_decide <= 1'b0;
              in_window   <= 1'b0;
              settle      <= '0;
              if (!count_high && band != 4'd0) begin
                band <= band - 4'd1;
              end else if (best_distance > bandtol) begin
                state        <= S_FAIL;
                state_cycles <= '0;
                no_band      <= 1'b1;
              end else begin
                state          <= S_FLL;
                state_cycles   <= '0;
                band           <= best_band;
                pumping        <= 1'b0;
                have_direction <= 1'b0;
                packet_length  <= 7'(FLL_PACKET_START);
                packets        <= '0;
              end
            end
          end

          // The first window re-counts the chosen band after the switch, then packets of
          // pumping alternate with windows, the packet halving at each change of sign.
          S_FLL: begin
            if (state_cycles >= 21'(FLL_TIMEOUT)) begin
              state        <= S_FAIL;
              state_cycles <= '0;
              pumping      <= 1'b0;
              fll_timeout  <= 1'b1;
            end else if (pumping) begin
              pump_count <= pump_count + 7'd1;
              if (pump_count == packet_length - 7'd1) begin
                pumping      <= 1'b0;
                window_start <= 1'b1;
                in_window    <= 1'b1;
              end
            end else if (!in_window) begin
              settle <= settle + 6'd1;
              if (settle == 6'(SETTLE_CYCLES - 1)) begin
                window_start <= 1'b1;
                in_window    <= 1'b1;
              end
            end else if (window_ready) begin
              if (window_distance <= FLL_TOL) begin
                state        <= S_LOCK;
                state_cycles <= '0;
                in_window    <= 1'b0;
                windows      <= '0;
                good         <= '0;
              end else if (packets == 7'(FLL_PACKETS)) begin
                state        <= S_FAIL;
                state_cycles <= '0;
                in_window    <= 1'b0;
                fll_timeout  <= 1'b1;
              end else begin
                if (have_direction && count_low != last_up && packet_length != 7'd1) begin
                  packet_length <= packet_length >> 1;
                end
                last_up        <= count_low;
                have_direction <= 1'b1;
                pump_up        <= count_low;
                pumping        <= 1'b1;
                pump_count     <= '0;
                packets        <= packets + 7'd1;
              end
            end
          end

          // detector on, four good windows in a row
          S_LOCK: begin
            if (state_cycles >= 21'(LOCK_TIMEOUT)) begin
              state        <= S_FAIL;
              state_cycles <= '0;
              in_window    <= 1'b0;
              lock_timeout <= 1'b1;
            end else if (!in_window) begin
              window_start <= 1'b1;
              in_window    <= 1'b1;
            end else if (window_ready) begin
              in_window <= 1'b0;
              windows   <= windows + 6'd1;
              good      <= (window_distance <= LOCK_TOL) ? good + 3'd1 : 3'd0;
              if (window_distance <= LOCK_TOL && good == 3'(LOCK_GOOD_WINDOWS - 1)) begin
                state        <= S_ALIGN;
                state_cycles <= '0;
                locked       <= 1'b1;
                align_start  <= 1'b1;
              end else if (windows == 6'(LOCK_WINDOWS - 1)) begin
                state        <= S_FAIL;
                state_cycles <= '0;
                lock_timeout <= 1'b1;
              end
            end
          end

          S_ALIGN: begin
            dly <= align_code;
            if (state_cycles >= 21'(ALIGN_TIMEOUT)) begin
              state        <= S_FAIL;
              state_cycles <= '0;
              align_failed <= 1'b1;
            end else if (align_done) begin
              state_cycles <= '0;
              if (align_fail) begin
                state        <= S_FAIL;
                align_failed <= 1'b1;
              end else begin
                state     <= S_RUN;
                run_start <= 1'b1;
                in_window <= 1'b0;
                bad       <= 1'b0;
              end
            end
          end

          // windows go on, two far ones in a row mean loss of lock
          S_RUN: begin
            if (!in_window) begin
              window_start <= 1'b1;
              in_window    <= 1'b1;
            end else if (window_ready) begin
              in_window <= 1'b0;
              bad       <= (window_distance > LOL_TOL);
              if (window_distance > LOL_TOL && bad) begin
                lol    <= 1'b1;
                locked <= 1'b0;
                if (retrain) begin
                  state         <= S_BAND;
                  state_cycles  <= '0;
                  band          <= 4'd15;
                  settle        <= '0;
                  best_band     <= '0;
                  best_distance <= '1;
                  band_decide   <= 1'b0;
                end
              end
            end
          end

          S_FAIL: begin
            locked <= 1'b0;
          end

          default: begin
            state        <= S_RESET;
            state_cycles <= '0;
          end
        endcase
      end
    end
  end

  // lane controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lf_rst    <= 1'b1;
      pd_en     <= 1'b0;
      fll_up    <= 1'b0;
      fll_dn    <= 1'b0;
      rstb      <= 1'b0;
      fail      <= 1'b0;
      slow_mode <= 1'b1;
    end else begin
      lf_rst    <= (state == S_RESET) || (state == S_BAND) || (state == S_FAIL);
      pd_en     <= (state == S_LOCK) || (state == S_ALIGN) || (state == S_RUN);
      fll_up    <= (state == S_FLL) && pumping && pump_up;
      fll_dn    <= (state == S_FLL) && pumping && !pump_up;
      rstb      <= (state != S_RESET) && (state != S_FAIL);
      fail      <= (state == S_FAIL);

      // clk_word slow until a band is found
      slow_mode <= (state == S_RESET) || (state == S_BAND) || (state == S_FAIL && no_band);
    end
  end

endmodule
