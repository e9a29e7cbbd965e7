`timescale 1ps/1fs

module tx16_dcc (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       search_start,
  input  logic       refine_start,
  input  logic       track,
  input  logic       abort,
  input  logic       override,
  input  logic [5:0] override_code,
  output logic       decide_req,
  output logic       decide_single,
  input  logic       decide_done,
  input  logic       decision,
  output logic [5:0] applied,
  output logic       done,
  output logic       range_error
);

  // ck8 ran with 15 % input error at ss at every mismatch seed inside this window
  localparam logic [5:0] DCC_LOW    = 6'd6;
  localparam logic [5:0] DCC_HIGH   = 6'd57;
  localparam logic [5:0] CODE_RESET = 6'd32;
  localparam int         AGREE      = 32;

  typedef enum logic [1:0] {IDLE, SEARCH, TRACK} mode_t;

  mode_t      mode;
  logic [5:0] code;
  logic [5:0] result;
  logic [5:0] trial;
  logic [5:0] next_result;
  logic [2:0] bit_index;
  logic       asking;
  logic       last;
  logic [5:0] agree;
  logic [5:0] agree_next;
  logic       at_end;

  function automatic logic [5:0] clamp(input logic [5:0] value);
    if (value < DCC_LOW)
      return DCC_LOW;
    else if (value > DCC_HIGH)
      return DCC_HIGH;
    else
      return value;
  endfunction

  // 1 asks for a lower code, 0 for a higher one
  assign at_end      = (decision && code == DCC_LOW) || (!decision && code == DCC_HIGH);
  assign next_result = decision ? result : trial;
  assign agree_next  = (agree != 6'd0 && decision == last) ? agree + 6'd1 : 6'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode          <= IDLE;
      code          <= CODE_RESET;
      result        <= '0;
      trial         <= '0;
      bit_index     <= '0;
      asking        <= 1'b0;
      last          <= 1'b0;
      agree         <= '0;
      decide_req    <= 1'b0;
      decide_single <= 1'b0;
      done          <= 1'b0;
      range_error   <= 1'b0;
    end else begin
      decide_req  <= 1'b0;
      done        <= 1'b0;
      range_error <= 1'b0;

      if (restart) begin
        mode   <= IDLE;
        code   <= CODE_RESET;
        asking <= 1'b0;
      end else if (abort) begin
        mode   <= IDLE;
        asking <= 1'b0;
      end else if (search_start || refine_start) begin
        mode      <= SEARCH;
        result    <= search_start ? 6'd0 : {code[5:3], 3'b000};
        bit_index <= search_start ? 3'd5 : 3'd2;
        asking    <= 1'b0;
      end else begin
        case (mode)

          // binary search, trial codes clamped into the window
          SEARCH:
            if (!asking) begin
              trial         <= result | (6'd1 << bit_index);
              code          <= clamp(result | (6'd1 << bit_index));
              decide_req    <= 1'b1;
              decide_single <= 1'b0;
              asking        <= 1'b1;
            end else if (decide_done) begin
              asking      <= 1'b0;
              result      <= next_result;
              range_error <= at_end;
              if (bit_index == 3'd0) begin
                code <= clamp(next_result);
                mode <= IDLE;
                done <= 1'b1;
              end else begin
                bit_index <= bit_index - 3'd1;
              end
            end

          // one LSB after AGREE equal decisions in a row, saturating at the window
          TRACK:
            if (!asking) begin
              if (track) begin
                decide_req    <= 1'b1;
                decide_single <= 1'b1;
                asking        <= 1'b1;
              end else begin
                mode <= IDLE;
              end
            end else if (decide_done) begin
              asking <= 1'b0;
              last   <= decision;
              if (!track) begin
                agree <= '0;
              end else if (agree_next == 6'(AGREE)) begin
                agree <= '0;
                if (at_end) begin
                  range_error <= 1'b1;
                end else begin
                  code <= decision ? code - 6'd1 : code + 6'd1;
                end
              end else begin
                agree <= agree_next;
              end
            end

          default:
            if (track) begin
              mode  <= TRACK;
              agree <= '0;
            end

        endcase
      end
    end

  // the DAC sees the override clamped into the window as well
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      applied <= CODE_RESET;
    else
      applied <= clamp(override ? override_code : code);

endmodule
