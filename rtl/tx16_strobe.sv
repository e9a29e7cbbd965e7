`timescale 1ps/1fs

module tx16_strobe (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       abort,
  input  logic       request,
  input  logic       single,
  input  logic [5:0] dcc_code,
  input  logic [4:0] cmp_trim,
  input  logic       cal_short,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic       done,
  output logic       decision
);

  localparam int MAJORITY = 8;
  localparam int HIGH_CYCLES = 3;
  localparam int DCC_SETTLE  = 64;
  localparam int TRIM_SETTLE = 8;

  typedef enum logic [1:0] {IDLE, WAIT, HIGH, LOW} phase_t;

  phase_t     phase;
  logic [1:0] count;
  logic [3:0] left;
  logic [3:0] ones;
  logic [3:0] ones_next;
  logic [5:0] dcc_code_q;
  logic [4:0] cmp_trim_q;
  logic       cal_short_q;
  logic [6:0] dcc_quiet;
  logic [3:0] trim_quiet;
  logic       settled;

  assign ones_next = ones + {3'b0, cmp_out};

  // No strobe rises within DCC_SETTLE cycles of a change of the applied code
  // or of the short, or TRIM_SETTLE cycles of a trim change, whatever made it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dcc_code_q  <= '0;
      cmp_trim_q  <= '0;
      cal_short_q <= 1'b0;
      dcc_quiet   <= '0;
      trim_quiet  <= '0;
    end else begin
      dcc_code_q  <= dcc_code;
      cmp_trim_q  <= cmp_trim;
      cal_short_q <= cal_short;
      if (dcc_code != dcc_code_q || cal_short != cal_short_q)
        dcc_quiet <= '0;
      else if (dcc_quiet != 7'(DCC_SETTLE))
        dcc_quiet <= dcc_quiet + 7'd1;
      if (cmp_trim != cmp_trim_q)
        trim_quiet <= '0;
      else if (trim_quiet != 4'(TRIM_SETTLE))
        trim_quiet <= trim_quiet + 4'd1;
    end

  assign settled = dcc_quiet == 7'(DCC_SETTLE) && trim_quiet == 4'(TRIM_SETTLE)
                   && dcc_code == dcc_code_q && cmp_trim == cmp_trim_q && cal_short == cal_short_q;

  // cmp_out is taken three cycles after the strobe rises, as the strobe falls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase    <= IDLE;
      count    <= '0;
      left     <= '0;
      ones     <= '0;
      cmp_clk  <= 1'b0;
      done     <= 1'b0;
      decision <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase   <= IDLE;
        cmp_clk <= 1'b0;
      end else begin
        case (phase)
          IDLE:
            if (request) begin
              left  <= single ? 4'd1 : 4'(MAJORITY);
              ones  <= '0;
              phase <= WAIT;
            end
          WAIT:
            if (settled) begin
              cmp_clk <= 1'b1;
              count   <= 2'(HIGH_CYCLES - 1);
              phase   <= HIGH;
            end
          HIGH:
            if (count == 2'd0) begin
              cmp_clk <= 1'b0;
              ones    <= ones_next;
              left    <= left - 4'd1;
              phase   <= LOW;
            end else begin
              count <= count - 2'd1;
            end
          LOW:
            if (left == 4'd0) begin
              done     <= 1'b1;
              decision <= single ? ones[0] : ones > 4'(MAJORITY / 2);
              phase    <= IDLE;
            end else if (settled) begin
              cmp_clk <= 1'b1;
              count   <= 2'(HIGH_CYCLES - 1);
              phase   <= HIGH;
            end
        endcase
      end
    end

endmodule
