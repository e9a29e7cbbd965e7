`timescale 1ps/1fs

module tx16_tree #(
  parameter real MUX_DELAY_PS = 30.0
) (
  input  logic [7:0] d8,
  input  logic       ck2,
  input  logic       ck4,
  input  logic       ck8,
  output logic [7:0] captured,
  output logic       launch,
  output logic       line_bit,
  output real        launch_ps,
  output real        nominal_ps
);

  import tx16_params::*;

  logic [3:0] pairs, pairs_next;
  logic [3:0] quad;
  logic       odd, even, odd_next, even_next;
  logic       odd_main, even_main;
  real        last_rise_ps;

  initial launch = 1'b0;

  // 8:4 latch muxes, s_i = (a d8[i], b d8[i+4]), a sent while ck2 is high
  always @(posedge ck2) captured <= d8;
  always @* pairs_next = ck2 ? captured[3:0] : captured[7:4];
  always @(pairs_next) pairs <= #(MUX_DELAY_PS) pairs_next;

  // 4:2 latch muxes, odd = (a s0, b s2), even = (a s1, b s3)
  always @(posedge ck4) quad <= pairs;
  always @* begin
    odd_next = ck4 ? quad[0] : quad[2];
    even_next = ck4 ? quad[1] : quad[3];
  end
  always @(odd_next, even_next) {odd, even} <= #(MUX_DELAY_PS) {odd_next, even_next};

  // final stage: both streams taken on ck8 rising, odd sent while ck8 is low,
  // even one latch later while ck8 is high
  always @(posedge ck8) begin
    line_bit = even_main;
    launch_ps = $realtime;
    nominal_ps = $realtime;
    launch = !launch;
    odd_main = odd;
    even_main = even;
    last_rise_ps = $realtime;
  end

  always @(negedge ck8) begin
    line_bit = odd_main;
    launch_ps = $realtime + odd_skew_ps;
    nominal_ps = last_rise_ps + period_ps / 2.0;
    launch = !launch;
  end

endmodule
