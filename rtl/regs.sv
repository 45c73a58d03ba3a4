// Host registers on clk_word, read one cycle after the address
`timescale 1ns / 1ps

module regs
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // control
  output logic        restart,
  output logic        manual,
  output logic        retrain,
  output logic [1:0]  rd,
  output logic [1:0]  cs,
  output logic [1:0]  manual_gm,
  output logic [6:0]  manual_eyew,
  output logic [15:0] cmwait,
  output logic [15:0] bandtol,

  // status
  input  state_t      state,
  input  logic        locked,
  input  logic        no_band,
  input  logic        fll_timeout,
  input  logic        lock_timeout,
  input  logic        align_failed,
  input  logic        lol,
  input  logic [3:0]  band,
  input  logic [5:0]  dly,
  input  logic [1:0]  gm,
  input  logic [6:0]  eyew,
  input  logic [5:0]  eye_low,
  input  logic [5:0]  eye_high,
  input  logic        cut_low,
  input  logic        cut_high,
  input  logic [15:0] fcount,

  // error count
  input  logic        run_start,
  input  logic        counting,
  input  logic [4:0]  errors
);

  localparam logic [3:0] A_CTRL    = 4'd0;
  localparam logic [3:0] A_STATUS  = 4'd1;
  localparam logic [3:0] A_BAND    = 4'd2;
  localparam logic [3:0] A_DLY     = 4'd3;
  localparam logic [3:0] A_LOOP    = 4'd4;
  localparam logic [3:0] A_EYEW    = 4'd5;
  localparam logic [3:0] A_EYE     = 4'd6;
  localparam logic [3:0] A_ERRCNT  = 4'd7;
  localparam logic [3:0] A_FCOUNT  = 4'd8;
  localparam logic [3:0] A_CMWAIT  = 4'd9;
  localparam logic [3:0] A_BANDTOL = 4'd10;

  logic [15:0] errcnt;
  logic [16:0] errsum;
  logic [2:0]  state_index;

  assign errsum = {1'b0, errcnt} + {12'd0, errors};

  always_comb begin
    case (state)
      S_BAND:  state_index = 3'd1;
      S_FLL:   state_index = 3'd2;
      S_LOCK:  state_index = 3'd3;
      S_ALIGN: state_index = 3'd4;
      S_RUN:   state_index = 3'd5;
      S_FAIL:  state_index = 3'd6;
      default: state_index = 3'd0;
    endcase
  end

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart     <= 1'b0;
      manual      <= 1'b0;
      retrain     <= 1'b0;
      rd          <= RD_RESET;
      cs          <= CS_RESET;
      manual_gm   <= GM_RESET;
      manual_eyew <= EYEW_RESET;
      cmwait      <= CMWAIT_RESET;
      bandtol     <= BANDTOL_RESET;
    end else begin
      restart <= reg_we && reg_addr == A_CTRL && reg_wdata[0];
      if (reg_we) begin
        case (reg_addr)
          A_CTRL: begin
            manual  <= reg_wdata[1];
            retrain <= reg_wdata[2];
          end
          A_LOOP: begin
            rd        <= reg_wdata[1:0];
            cs        <= reg_wdata[3:2];
            manual_gm <= reg_wdata[5:4];
          end
          A_EYEW:    manual_eyew <= reg_wdata[6:0];
          A_CMWAIT:  cmwait <= reg_wdata;
          A_BANDTOL: bandtol <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // PRBS7 errors in RUN, saturating, cleared on entering RUN and by any write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errcnt <= '0;
    end else if (run_start || (reg_we && reg_addr == A_ERRCNT)) begin
      errcnt <= '0;
    end else if (counting) begin
      errcnt <= errsum[16] ? 16'hffff : errsum[15:0];
    end
  end

  // reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        A_CTRL:    reg_rdata <= {13'd0, retrain, manual, 1'b0};
        A_STATUS:  reg_rdata <= {7'd0, lol, align_failed, lock_timeout, fll_timeout, no_band,
                                 locked, state_index};
        A_BAND:    reg_rdata <= {12'd0, band};
        A_DLY:     reg_rdata <= {10'd0, dly};
        A_LOOP:    reg_rdata <= {10'd0, gm, cs, rd};
        A_EYEW:    reg_rdata <= {9'd0, eyew};
        A_EYE:     reg_rdata <= {2'd0, cut_high, cut_low, eye_high, eye_low};
        A_ERRCNT:  reg_rdata <= errcnt;
        A_FCOUNT:  reg_rdata <= fcount;
        A_CMWAIT:  reg_rdata <= cmwait;
        A_BANDTOL: reg_rdata <= bandtol;
        default:   reg_rdata <= '0;
      endcase
    end
  end

endmodule
