`timescale 1ps/1fs

module tx16_strobe (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       abort,
  input  logic       request,
  input  logic       single,
  input  logic [6:0] settle,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic       done,
  output logic       decision
);

  localparam int MAJORITY = 8;
  localparam int HIGH_CYCLES = 3;

  typedef enum logic [1:0] {IDLE, WAIT, HIGH, LOW} phase_t;

  phase_t     phase;
  logic [6:0] count;
  logic [3:0] left;
  logic [3:0] ones;
  logic [3:0] ones_next;

  assign ones_next = ones + {3'b0, cmp_out};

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
              count <= settle;
              left  <= single ? 4'd1 : 4'(MAJORITY);
              ones  <= '0;
              phase <= WAIT;
            end
          WAIT:
            if (count == 7'd0) begin
              cmp_clk <= 1'b1;
              count   <= 7'(HIGH_CYCLES - 1);
              phase   <= HIGH;
            end else begin
              count <= count - 7'd1;
            end
          HIGH:
            if (count == 7'd0) begin
              cmp_clk <= 1'b0;
              ones    <= ones_next;
              left    <= left - 4'd1;
              phase   <= LOW;
            end else begin
              count <= count - 7'd1;
            end
          LOW:
            if (left == 4'd0) begin
              done     <= 1'b1;
              decision <= single ? ones[0] : ones > 4'(MAJORITY / 2);
              phase    <= IDLE;
            end else begin
              cmp_clk <= 1'b1;
              count   <= 7'(HIGH_CYCLES - 1);
              phase   <= HIGH;
            end
        endcase
      end
    end

endmodule
