`timescale 1ps/1fs

module tx16_model (
  input  logic        rst_n,
  output logic        word_clk,
  input  logic [31:0] word,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [7:0]  status,
  input  logic        eye_clear,
  input  logic        eye_enable,
  input  int          sample_phase,
  output int          eye_bits,
  output real         eye_height_mv,
  output real         eye_width_ui,
  output int          eye_phase,
  output logic        rx_bit,
  output logic        rx_strobe
);

  import tx16_params::*;

  // nominal clock to output of div2 and latch_mux2 (timing only, the line is retimed on ck8)
  localparam real DIVIDER_DELAY_PS = 25.0;
  localparam real MUX_DELAY_PS = 30.0;

  // d8 reaches the 8:4 stage 250 ps after ck2 rising, mid-window
  localparam real D8_DELAY_PS = 225.0;

  localparam int DCC_LOW = 6;
  localparam int DCC_HIGH = 57;

  real input_duty_pct;

  logic        ck8, ck4, ck2, ck1, ck500;
  logic [7:0]  d8, d8_tree;
  logic [14:0] post_en;
  logic [5:0]  dcc_code;
  logic [4:0]  cmp_trim;
  logic        cmp_clk, cal_short, cmp_out;
  real         ck8_duty_pct;
  real         detector_mv;

  logic [7:0]  d8_captured;
  logic        launch, line_bit;
  real         launch_ps, nominal_ps;

  initial begin
    string name;
    if (!$value$plusargs("params=%s", name)) $fatal(1, "model: no +params=FILE");
    if (!$value$plusargs("input_duty_pct=%f", input_duty_pct)) input_duty_pct = 0.0;
    load(name);
  end

  task automatic set_input_duty(real pct);
    input_duty_pct = pct;
  endtask

  tx16_logic core (
    .ck500     (ck500),
    .ck1       (ck1),
    .rst_n     (rst_n),
    .word_clk  (word_clk),
    .word      (word),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .d8        (d8),
    .post_en   (post_en),
    .dcc_code  (dcc_code),
    .cmp_trim  (cmp_trim),
    .cmp_clk   (cmp_clk),
    .cal_short (cal_short),
    .cmp_out   (cmp_out),
    .status    (status)
  );

  tx16_clock clock (
    .dcc_code       (dcc_code),
    .input_duty_pct (input_duty_pct),
    .ck8            (ck8),
    .duty_pct       (ck8_duty_pct),
    .detector_mv    (detector_mv)
  );

  tx16_dividers #(.DELAY_PS(DIVIDER_DELAY_PS)) dividers (
    .rst_n        (rst_n),
    .ck8          (ck8),
    .ck8_duty_pct (ck8_duty_pct),
    .ck4          (ck4),
    .ck2          (ck2),
    .ck1          (ck1),
    .ck500        (ck500)
  );

  tx16_detector detector (
    .ck8         (ck8),
    .detector_mv (detector_mv),
    .cal_short   (cal_short),
    .cmp_clk     (cmp_clk),
    .cmp_trim    (cmp_trim),
    .cmp_out     (cmp_out)
  );

  always @(d8) d8_tree <= #(D8_DELAY_PS) d8;

  tx16_tree #(.MUX_DELAY_PS(MUX_DELAY_PS)) tree (
    .d8         (d8_tree),
    .ck2        (ck2),
    .ck4        (ck4),
    .ck8        (ck8),
    .captured   (d8_captured),
    .launch     (launch),
    .line_bit   (line_bit),
    .launch_ps  (launch_ps),
    .nominal_ps (nominal_ps)
  );

  tx16_line line (
    .post_en       (post_en),
    .launch        (launch),
    .line_bit      (line_bit),
    .launch_ps     (launch_ps),
    .nominal_ps    (nominal_ps),
    .eye_clear     (eye_clear),
    .eye_enable    (eye_enable),
    .sample_phase  (sample_phase),
    .eye_bits      (eye_bits),
    .eye_height_mv (eye_height_mv),
    .eye_width_ui  (eye_width_ui),
    .eye_phase     (eye_phase),
    .rx_bit        (rx_bit),
    .rx_strobe     (rx_strobe)
  );

  // checks start once a reset has been applied and released
  bit reset_applied, reset_seen;
  always @(negedge rst_n) reset_applied = 1'b1;
  always @(posedge rst_n) reset_seen = reset_applied;

  // each divided clock moves only one divider delay after its parent rises
  real rise_ps[4];
  always @(posedge ck8) rise_ps[0] = $realtime;
  always @(posedge ck4) rise_ps[1] = $realtime;
  always @(posedge ck2) rise_ps[2] = $realtime;
  always @(posedge ck1) rise_ps[3] = $realtime;

  function automatic void check_edge(string name, real parent_ps);
    real since = $realtime - parent_ps;
    if (reset_seen && rst_n && (since < DIVIDER_DELAY_PS - 0.001 || since > DIVIDER_DELAY_PS + 0.001))
      $fatal(1, "model: %s edge %.3f ps after its parent rose", name, since);
  endfunction

  always @(ck4) check_edge("ck4", rise_ps[0]);
  always @(ck2) check_edge("ck2", rise_ps[1]);
  always @(ck1) check_edge("ck1", rise_ps[2]);
  always @(ck500) check_edge("ck500", rise_ps[3]);

  // codes and controls into the analog models
  always @(d8, post_en, dcc_code, cmp_trim, cmp_clk, cal_short, reset_seen)
    if (reset_seen && $isunknown({d8, post_en, dcc_code, cmp_trim, cmp_clk, cal_short}))
      $fatal(1, "model: unknown value on a control into the analog models");

  always @(dcc_code, reset_seen)
    if (reset_seen && (int'(dcc_code) < DCC_LOW || int'(dcc_code) > DCC_HIGH))
      $fatal(1, "model: dcc_code %0d outside %0d to %0d", dcc_code, DCC_LOW, DCC_HIGH);

  always @(post_en)
    if (reset_seen && (post_en & (post_en + 15'd1)) != 15'd0)
      $fatal(1, "model: post_en %b is not a thermometer code", post_en);

endmodule
