`timescale 1ps/1fs

module model_tb;

  localparam int CTRL = 0;
  localparam int FFE = 1;
  localparam int PRBS_EN = 'h01;
  localparam int PRBS31 = 'h02;
  localparam int TRACKING_ENABLE = 'h20;

  localparam real RESET_PS = 5000.0;
  localparam int  LOCK_TIMEOUT_CYCLES = 50000;
  localparam int  TRAINING_BITS = 2048;
  localparam int  SETTLE_BITS = 64;
  localparam real TRACE_TRACKING_PS = 3e6;

  // random and deterministic jitter assumed for the PLL and supply, which no transistor bench has
  localparam real ASSUMED_RJ_PS = 0.3;
  localparam real ASSUMED_DJ_PS = 2.0;
  localparam real Q_1E12 = 7.03;

  logic        rst_n;
  logic        word_clk;
  logic [31:0] word;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [7:0]  reg_rdata;
  logic [7:0]  status;
  logic        eye_clear;
  logic        eye_enable;
  int          sample_phase;
  int          eye_bits;
  real         eye_height_mv;
  real         eye_width_ui;
  int          eye_phase;
  logic        rx_bit;
  logic        rx_strobe;

  tx16_model model (
    .rst_n         (rst_n),
    .word_clk      (word_clk),
    .word          (word),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .status        (status),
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

  // PRBS checker on the receiver's decisions
  logic        check_clk;
  logic        check_rst_n;
  logic        check_bit;
  logic        check_prbs31;
  logic        check_locked;
  logic [31:0] check_errors;
  logic [31:0] check_bits;

  tx16_prbs_check prbs_checker (
    .clk    (check_clk),
    .rst_n  (check_rst_n),
    .valid  (1'b1),
    .bit_in (check_bit),
    .prbs31 (check_prbs31),
    .locked (check_locked),
    .errors (check_errors),
    .bits   (check_bits)
  );

  initial check_clk = 1'b0;
  always @(rx_strobe) begin
    check_bit = rx_bit;
    #1 check_clk = 1'b1;
    #1 check_clk = 1'b0;
  end

  // ck8 duty while tracking
  bit  tracking_window;
  real duty_sum;
  int  duty_cycles;
  real duty_worst;

  always @(posedge model.ck8)
    if (tracking_window) begin
      automatic real error = model.ck8_duty_pct - 50.0;
      duty_sum += model.ck8_duty_pct;
      duty_cycles++;
      if (error > duty_worst) duty_worst = error;
      if (-error > duty_worst) duty_worst = -error;
    end

  // every wait on word_clk would hang once the dividers stop, so ck8 counts the time
  int ck8_since_word_clk;
  always @(posedge model.ck8) begin
    ck8_since_word_clk = rst_n ? ck8_since_word_clk + 1 : 0;
    if (ck8_since_word_clk > 64)
      $fatal(1, "model_tb: ck500 stopped, ck8 duty %.2f %%", model.ck8_duty_pct);
  end
  always @(posedge word_clk) ck8_since_word_clk = 0;

  // d8 as the 8:4 stage takes it
  int record_file;
  bit recording;

  always @(posedge model.ck2)
    if (recording) begin
      #1 $fdisplay(record_file, "%02x", model.d8_captured);
    end

  // training trace, from reset release to a few microseconds into tracking
  int  trace_file;
  bit  tracing;
  real trace_start_ps;

  function automatic void trace_line();
    automatic int trim = model.cmp_trim[4] ? -int'(model.cmp_trim[3:0]) : int'(model.cmp_trim[3:0]);
    if (!tracing) return;
    $fdisplay(trace_file, "%.5f %0d %0d %0d %0d %0d %.3f", ($realtime - trace_start_ps) / 1e6,
              model.core.state, model.dcc_code, trim, model.cal_short, model.cmp_out, model.ck8_duty_pct);
  endfunction

  always @(model.dcc_code, model.cmp_trim, model.cal_short, model.core.state) trace_line();

  // a decision is logged once cmp_out holds it, even when the value does not change
  always @(posedge model.cmp_clk) begin
    #(tx16_params::cmp_delay_ps + 1.0);
    trace_line();
  end

  initial begin
    string trace_name;
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) $fatal(1, "model_tb: cannot write %s", trace_name);
      $fdisplay(trace_file, "# time_us state dcc_code trim cal_short cmp_out ck8_duty_pct");
      @(negedge rst_n);
      @(posedge rst_n);
      trace_start_ps = $realtime;
      tracing = 1'b1;
      trace_line();
      wait (status[0]);
      #(TRACE_TRACKING_PS);
      tracing = 1'b0;
      $fclose(trace_file);
    end
  end

  task automatic write_register(int address, int value);
    @(posedge word_clk);
    #100;
    reg_we = 1'b1;
    reg_addr = 4'(address);
    reg_wdata = 8'(value);
    @(posedge word_clk);
    #100;
    reg_we = 1'b0;
  endtask

  function automatic int ones_in(logic [14:0] value);
    int count = 0;
    for (int index = 0; index < 15; index++) count += int'(value[index]);
    return count;
  endfunction

  task automatic apply_ffe(int code);
    write_register(FFE, code);
    for (int cycle = 0; ones_in(model.post_en) != code; cycle++) begin
      if (cycle == 16) $fatal(1, "model_tb: FFE code %0d never reached post_en", code);
      @(posedge word_clk);
    end
  endtask

  task automatic measure_eye(int bits);
    repeat (SETTLE_BITS) @(rx_strobe);
    eye_clear = 1'b1;
    #1 eye_clear = 1'b0;
    eye_enable = 1'b1;
    while (eye_bits < bits) @(rx_strobe);
    eye_enable = 1'b0;
  endtask

  initial begin
    string pattern, record_name;
    int    bits, ffe_code, dcc_code, trim_code, ffe_bits, best_phase;
    bit    train_only;
    real   release_ps, lock_us, best_height, best_width, ui_ps, width_1e12;

    if (!$value$plusargs("bits=%d", bits)) bits = 100000;
    if (!$value$plusargs("pattern=%s", pattern)) pattern = "prbs31";
    if (pattern != "prbs31" && pattern != "prbs7") $fatal(1, "model_tb: unknown pattern %s", pattern);
    train_only = $test$plusargs("train_only");
    if ($value$plusargs("record=%s", record_name)) begin
      record_file = $fopen(record_name, "w");
      if (record_file == 0) $fatal(1, "model_tb: cannot write %s", record_name);
    end

    // a two-state simulator needs a real falling edge for the asynchronous resets
    rst_n = 1'b1;
    check_rst_n = 1'b1;
    check_prbs31 = 1'b1;
    word = '0;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    eye_clear = 1'b0;
    eye_enable = 1'b0;
    sample_phase = 128;
    #10;
    rst_n = 1'b0;
    check_rst_n = 1'b0;
    #(RESET_PS);
    rst_n = 1'b1;
    release_ps = $realtime;

    // calibration and search
    for (int cycle = 0; !status[0]; cycle++) begin
      if (cycle == LOCK_TIMEOUT_CYCLES)
        $fatal(1, "model_tb: no lock within %0d ck500 cycles, status %02x", LOCK_TIMEOUT_CYCLES, status);
      @(posedge word_clk);
    end
    lock_us = ($realtime - release_ps) / 1e6;
    tracking_window = 1'b1;

    // FFE code with the largest eye height on PRBS31, then width
    write_register(CTRL, PRBS_EN | PRBS31 | TRACKING_ENABLE);
    best_height = -1e30;
    best_width = 0.0;
    ffe_code = 0;
    best_phase = 128;
    for (int code = 0; code < 16; code++) begin
      apply_ffe(code);
      measure_eye(TRAINING_BITS);
      $display("ffe_sweep code %0d height_mv %.2f width_ui %.4f", code, eye_height_mv, eye_width_ui);
      if (eye_height_mv > best_height + 1e-9
          || (eye_height_mv > best_height - 1e-9 && eye_width_ui > best_width + 1e-9)) begin
        best_height = eye_height_mv;
        best_width = eye_width_ui;
        best_phase = eye_phase;
        ffe_code = code;
      end
    end
    apply_ffe(ffe_code);
    dcc_code = int'(model.dcc_code);
    trim_code = model.cmp_trim[4] ? -int'(model.cmp_trim[3:0]) : int'(model.cmp_trim[3:0]);

    // final pattern, decided at the phase of the largest opening
    check_prbs31 = pattern == "prbs31";
    write_register(CTRL, PRBS_EN | (check_prbs31 ? PRBS31 : 0) | TRACKING_ENABLE);
    sample_phase = best_phase;
    repeat (8) @(posedge word_clk);
    check_rst_n = 1'b1;
    recording = record_file != 0;
    ffe_bits = train_only ? TRAINING_BITS : bits;
    measure_eye(ffe_bits);
    while (check_bits < 32'(ffe_bits)) @(rx_strobe);
    recording = 1'b0;
    tracking_window = 1'b0;
    if (record_file != 0) $fclose(record_file);

    ui_ps = tx16_params::period_ps / 2.0;
    width_1e12 = eye_width_ui - (ASSUMED_DJ_PS + 2.0 * Q_1E12 * ASSUMED_RJ_PS) / ui_ps;

    $display("dcc_code = %0d", dcc_code);
    $display("trim_code = %0d", trim_code);
    $display("ffe_code = %0d", ffe_code);
    $display("ck8_duty_pct = %.3f", duty_sum / duty_cycles);
    $display("dcc_residual_pct = %.3f", duty_worst);
    $display("dcc_lock_us = %.3f", lock_us);
    $display("eye_height_mv = %.2f", eye_height_mv);
    $display("eye_width_ui = %.4f", eye_width_ui);
    $display("eye_width_1e12_ui = %.4f", width_1e12);
    $display("assumed_rj_ps = %.2f", ASSUMED_RJ_PS);
    $display("assumed_dj_ps = %.2f", ASSUMED_DJ_PS);
    $display("errors = %0d", check_errors);
    $display("bits = %0d", check_bits);
    $display("flags = %0d", status);
    if (trace_file != 0) wait (!tracing);
    $finish(0);
  end

endmodule
