`timescale 1ps/1fs

module tx16_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       tracking_enable,
  input  logic       dcc_override,

  input  logic [5:0] dcc_code,
  input  logic [4:0] cmp_trim,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic       cal_short,

  output logic       cal_restart,
  output logic       cal_start,
  output logic       cal_abort,
  input  logic       cal_req,
  input  logic       cal_done,

  output logic       dcc_restart,
  output logic       dcc_search_start,
  output logic       dcc_refine_start,
  output logic       dcc_track,
  output logic       dcc_abort,
  input  logic       dcc_req,
  input  logic       dcc_single,
  input  logic       dcc_done,

  output logic       decide_done,
  output logic       decision,

  output logic [2:0] state,
  output logic       locked,
  output logic       tracking,
  output logic       trim_timeout,
  output logic       dcc_timeout
);

  localparam logic [2:0] START  = 3'd0;
  localparam logic [2:0] TRIM1  = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] TRIM2  = 3'd3;
  localparam logic [2:0] REFINE = 3'd4;
  localparam logic [2:0] TRACK  = 3'd5;
  localparam logic [2:0] HOLD   = 3'd6;

  // stage time-outs in ck500 cycles, three to four times a stage's own length
  localparam logic [11:0] TRIM_TIMEOUT   = 12'd1024;
  localparam logic [11:0] SEARCH_TIMEOUT = 12'd2048;
  localparam logic [11:0] REFINE_TIMEOUT = 12'd1024;

  logic [11:0] timer;
  logic [11:0] limit;
  logic        trimming;
  logic        expired;
  logic        strobe_abort;

  assign trimming = state == TRIM1 || state == TRIM2;

  always_comb
    case (state)
      TRIM1, TRIM2: limit = TRIM_TIMEOUT;
      SEARCH:       limit = SEARCH_TIMEOUT;
      REFINE:       limit = REFINE_TIMEOUT;
      default:      limit = '1;
    endcase

  assign expired = (state == TRIM1 || state == SEARCH || state == TRIM2 || state == REFINE)
                   && timer == limit;

  tx16_strobe strobe (
    .clk       (clk),
    .rst_n     (rst_n),
    .abort     (strobe_abort),
    .request   (cal_req | dcc_req),
    .single    (!trimming && dcc_single),
    .dcc_code  (dcc_code),
    .cmp_trim  (cmp_trim),
    .cal_short (cal_short),
    .cmp_out   (cmp_out),
    .cmp_clk   (cmp_clk),
    .done      (decide_done),
    .decision  (decision)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= START;
      timer            <= '0;
      cal_short        <= 1'b0;
      cal_restart      <= 1'b0;
      cal_start        <= 1'b0;
      cal_abort        <= 1'b0;
      dcc_restart      <= 1'b0;
      dcc_search_start <= 1'b0;
      dcc_refine_start <= 1'b0;
      dcc_abort        <= 1'b0;
      strobe_abort     <= 1'b0;
      trim_timeout     <= 1'b0;
      dcc_timeout      <= 1'b0;
    end else begin
      cal_restart      <= 1'b0;
      cal_start        <= 1'b0;
      cal_abort        <= 1'b0;
      dcc_restart      <= 1'b0;
      dcc_search_start <= 1'b0;
      dcc_refine_start <= 1'b0;
      dcc_abort        <= 1'b0;
      strobe_abort     <= 1'b0;
      trim_timeout     <= 1'b0;
      dcc_timeout      <= 1'b0;
      timer            <= timer + 12'd1;

      if (restart) begin
        state        <= START;
        timer        <= '0;
        cal_restart  <= 1'b1;
        dcc_restart  <= 1'b1;
        strobe_abort <= 1'b1;
      end else begin
        case (state)
          START: begin
            state     <= TRIM1;
            timer     <= '0;
            cal_start <= 1'b1;
          end
          TRIM1:
            if (cal_done || expired) begin
              state            <= SEARCH;
              timer            <= '0;
              dcc_search_start <= 1'b1;
              cal_abort        <= expired;
              strobe_abort     <= expired;
              trim_timeout     <= expired;
            end
          SEARCH:
            if (dcc_done || expired) begin
              state        <= TRIM2;
              timer        <= '0;
              cal_start    <= 1'b1;
              dcc_abort    <= expired;
              strobe_abort <= expired;
              dcc_timeout  <= expired;
            end
          TRIM2:
            if (cal_done || expired) begin
              state            <= REFINE;
              timer            <= '0;
              dcc_refine_start <= 1'b1;
              cal_abort        <= expired;
              strobe_abort     <= expired;
              trim_timeout     <= expired;
            end
          REFINE:
            if (dcc_done || expired) begin
              state        <= tracking_enable ? TRACK : HOLD;
              timer        <= '0;
              dcc_abort    <= expired;
              strobe_abort <= expired;
              dcc_timeout  <= expired;
            end
          TRACK:
            if (!tracking_enable)
              state <= HOLD;
          HOLD:
            if (tracking_enable)
              state <= TRACK;
          default:
            state <= START;
        endcase
      end

      cal_short <= trimming && !restart;
    end

  assign locked    = state == TRACK || state == HOLD;
  assign dcc_track = state == TRACK && !dcc_override;
  assign tracking  = dcc_track;

endmodule
