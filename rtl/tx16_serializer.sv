`timescale 1ps/1fs

module tx16_serializer (
  input  logic        ck500,
  input  logic        ck1,
  input  logic        rst500_n,
  input  logic        rst1_n,
  input  logic [31:0] word,
  output logic [7:0]  d8
);

  logic [31:0] word_q;
  logic        word_toggle;
  logic        toggle_seen;
  logic        first_half;
  logic [15:0] half;
  logic [15:0] upper;
  logic [7:0]  late;
  logic [7:0]  half_upper;

  // 32:16 on ck500
  always_ff @(posedge ck500 or negedge rst500_n)
    if (!rst500_n) begin
      word_q      <= '0;
      word_toggle <= 1'b0;
    end else begin
      word_q      <= word;
      word_toggle <= ~word_toggle;
    end

  // ck1 edge that coincides with a ck500 rising edge
  always_ff @(posedge ck1 or negedge rst1_n)
    if (!rst1_n)
      toggle_seen <= 1'b0;
    else
      toggle_seen <= word_toggle;

  assign first_half = (word_toggle == toggle_seen);

  // word_q still holds the previous word on that edge, so its upper half is
  // kept for the next ck1 period
  always_ff @(posedge ck1 or negedge rst1_n)
    if (!rst1_n) begin
      half  <= '0;
      upper <= '0;
    end else if (first_half) begin
      half  <= word_q[15:0];
      upper <= word_q[31:16];
    end else begin
      half  <= upper;
    end

  // 16:8 latch muxes
  // half[7:0] is sent while ck1 is low and is stable then. half[15:8] is
  // caught while ck1 is low and held through the high phase, so neither input
  // moves while it is selected.
  assign half_upper = half[15:8];

  always_latch
    if (!rst1_n)
      late = '0;
    else if (!ck1)
      late = half_upper;

  assign d8 = ck1 ? late : half[7:0];

endmodule
