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

  logic [3:0] state;

  // the first div2 holds on a ck8 pulse too short for it
  always @(posedge ck8 or negedge rst_n)
    if (!rst_n)
      state[0] <= 1'b0;
    else if (ck8_duty_pct >= div_min_duty_pct && ck8_duty_pct <= div_max_duty_pct)
      state[0] <= !state[0];

  always @(posedge ck4 or negedge rst_n)
    if (!rst_n) state[1] <= 1'b0;
    else        state[1] <= !state[1];

  always @(posedge ck2 or negedge rst_n)
    if (!rst_n) state[2] <= 1'b0;
    else        state[2] <= !state[2];

  always @(posedge ck1 or negedge rst_n)
    if (!rst_n) state[3] <= 1'b0;
    else        state[3] <= !state[3];

  // clock to output
  always @(state) {ck500, ck1, ck2, ck4} <= #(DELAY_PS) state;

endmodule
