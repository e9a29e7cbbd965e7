`timescale 1ps/1fs

module tx16_dividers #(
  parameter real DELAY_PS = 25.0
) (
  input  logic rst_n,
  input  logic ck8,
  input  real  ck8_duty_pct,
  output logic ck4,
  output logic ck2,
  output logic ck1,
  output logic ck500
);

  import tx16_params::*;

  logic q4, q2, q1, q500;

  // the first div2 holds on a ck8 pulse too short for it
  always @(posedge ck8 or negedge rst_n)
    if (!rst_n)
      q4 <= 1'b0;
    else if (ck8_duty_pct >= div_min_duty_pct && ck8_duty_pct <= div_max_duty_pct)
      q4 <= !q4;

  always @(posedge ck4 or negedge rst_n)
    if (!rst_n) q2 <= 1'b0;
    else        q2 <= !q2;

  always @(posedge ck2 or negedge rst_n)
    if (!rst_n) q1 <= 1'b0;
    else        q1 <= !q1;

  always @(posedge ck1 or negedge rst_n)
    if (!rst_n) q500 <= 1'b0;
    else        q500 <= !q500;

  // clock to output
  always @(q4) ck4 <= #(DELAY_PS) q4;
  always @(q2) ck2 <= #(DELAY_PS) q2;
  always @(q1) ck1 <= #(DELAY_PS) q1;
  always @(q500) ck500 <= #(DELAY_PS) q500;

endmodule
