`timescale 1ps/1fs

module tx16_offset_cal (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,
  input  logic              start,
  input  logic              abort,
  output logic              decide_req,
  input  logic              decide_done,
  input  logic              decision,
  output logic signed [4:0] trim,
  output logic              done,
  output logic              range_error
);

  localparam int TRIM_MIN      = -15;
  localparam int TRIM_MAX      = 15;

  // the lowest trim at which the comparator says 1 lies in (low, high]
  logic signed [5:0] low;
  logic signed [5:0] high;
  logic signed [5:0] middle;
  logic signed [5:0] probe;
  logic              busy;
  logic              asking;

  assign middle = (low + high) >>> 1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim          <= '0;
      low           <= '0;
      high          <= '0;
      probe         <= '0;
      busy          <= 1'b0;
      asking        <= 1'b0;
      decide_req    <= 1'b0;
      done          <= 1'b0;
      range_error   <= 1'b0;
    end else begin
      decide_req  <= 1'b0;
      done        <= 1'b0;
      range_error <= 1'b0;

      if (restart) begin
        trim   <= '0;
        busy   <= 1'b0;
        asking <= 1'b0;
      end else if (abort) begin
        busy   <= 1'b0;
        asking <= 1'b0;
      end else if (start) begin
        low    <= 6'(TRIM_MIN - 1);
        high   <= 6'(TRIM_MAX);
        busy   <= 1'b1;
        asking <= 1'b0;
      end else if (busy && asking) begin
        if (decide_done) begin
          asking <= 1'b0;
          if (decision)
            high <= probe;
          else
            low <= probe;
        end
      end else if (busy) begin
        if (high - low > 6'sd1) begin
          trim       <= middle[4:0];
          probe      <= middle;
          decide_req <= 1'b1;
          asking     <= 1'b1;
        end else begin
          trim        <= high[4:0];
          busy        <= 1'b0;
          done        <= 1'b1;
          range_error <= high == 6'(TRIM_MIN) || high == 6'(TRIM_MAX);
        end
      end
    end

endmodule
