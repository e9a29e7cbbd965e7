`timescale 1ps/1fs

module tx16_clock (
  input  logic [5:0] dcc_code,
  input  real        input_duty_pct,
  output logic       ck8,
  output real        duty_pct,
  output real        detector_mv
);

  import tx16_params::*;

  real target_duty;
  real target_detector;
  real missing_pct;
  real settle;

  initial begin
    ck8 = 1'b0;
    wait (loaded);
    settle = 1.0 - $exp(-period_ps / (1000.0 * dcc_tau_ns));
    #(period_ps);

    for (int cycle = 0; ; cycle++) begin
      if (!dcc_lookup(int'(dcc_code), input_duty_pct, target_duty, target_detector, missing_pct))
        missing(int'(dcc_code), missing_pct);

      // filtered DAC control lines, one first-order step a ck8 cycle
      if (cycle == 0) begin
        duty_pct = target_duty;
        detector_mv = target_detector;
      end else begin
        duty_pct += settle * (target_duty - duty_pct);
        detector_mv += settle * (target_detector - detector_mv);
      end

      ck8 = 1'b1;
      #(period_ps * duty_pct / 100.0);
      ck8 = 1'b0;
      #(period_ps * (100.0 - duty_pct) / 100.0);
    end
  end

endmodule
