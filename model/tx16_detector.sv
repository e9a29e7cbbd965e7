`timescale 1ps/1fs

module tx16_detector (
  input  logic       ck8,
  input  real        detector_mv,
  input  logic       cal_short,
  input  logic       cmp_clk,
  input  logic [4:0] cmp_trim,
  output logic       cmp_out
);

  import tx16_params::*;

  real filtered_mv;
  real settle;
  real target_mv;
  bit  started;

  initial cmp_out = 1'b0;

  // duty filter, one first-order step a ck8 cycle; the short leaves short_ratio of the difference
  always @(posedge ck8) begin
    target_mv = cal_short ? short_ratio * detector_mv : detector_mv;
    if (!started) begin
      settle = 1.0 - $exp(-period_ps / (1000.0 * detector_tau_ns));
      filtered_mv = target_mv;
      started = 1'b1;
    end
    filtered_mv += settle * (target_mv - filtered_mv);
  end

  function automatic int trim_steps(logic [4:0] trim);
    return trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
  endfunction

  // StrongARM with its offset and trim, SR latch holding to the next strobe
  always @(posedge cmp_clk) begin
    automatic bit decision = filtered_mv + cmp_offset_mv + trim_steps(cmp_trim) * cmp_trim_step_mv > 0.0;
    cmp_out <= #(cmp_delay_ps) decision;
  end

endmodule
