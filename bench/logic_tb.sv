`timescale 1ps/1fs

module logic_tb;

  localparam int CTRL       = 0;
  localparam int FFE        = 1;
  localparam int DCC_VALUE  = 2;
  localparam int TRIM_VALUE = 3;
  localparam int FLAGS      = 4;
  localparam int DCC_CODE   = 5;
  localparam int CMP_TRIM   = 6;
  localparam int STATE      = 7;

  localparam int PRBS_EN         = 'h01;
  localparam int DCC_OVERRIDE    = 'h04;
  localparam int TRIM_OVERRIDE   = 'h08;
  localparam int RESTART         = 'h10;
  localparam int TRACKING_ENABLE = 'h20;

  localparam int LOCKED          = 0;
  localparam int DCC_RANGE_ERROR = 1;
  localparam int CAL_RANGE_ERROR = 2;
  localparam int TRIM_TIMEOUT    = 3;
  localparam int DCC_TIMEOUT     = 4;
  localparam int TRACKING        = 5;

  localparam int STATE_SEARCH = 2;
  localparam int STATE_REFINE = 4;
  localparam int STATE_TRACK  = 5;

  localparam int DCC_LOW  = 6;
  localparam int DCC_HIGH = 57;

  // limits by count: 40 us to lock, 6 us of tracking for the duty figures
  localparam int LOCK_CYCLES   = 20000;
  localparam int TRACK_CYCLES  = 3000;
  localparam int SETTLE_CYCLES = 2000;
  localparam int HOST_BITS     = 4096;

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

  // PRBS31 checker on the far-end receiver's decisions
  logic        check_clk;
  logic        check_rst_n;
  logic        check_bit;
  logic        check_locked;
  logic [31:0] check_errors;
  logic [31:0] check_bits;

  tx16_prbs_check prbs_checker (
    .clk    (check_clk),
    .rst_n  (check_rst_n),
    .valid  (1'b1),
    .bit_in (check_bit),
    .prbs31 (1'b1),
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

  // host: PRBS31 words launched on word_clk, first generated bit in word[0]
  bit          host_enable;
  logic [30:0] host_state;

  function automatic logic [31:0] host_word(inout logic [30:0] state);
    logic [31:0] bits;
    for (int i = 0; i < 32; i++) begin
      bits[i] = state[30] ^ state[27];
      state   = {state[29:0], bits[i]};
    end
    return bits;
  endfunction

  always @(posedge word_clk)
    if (host_enable)
      word <= #100 host_word(host_state);

  // ck8 duty over a window
  bit  duty_window;
  real duty_sum;
  int  duty_cycles;
  real duty_worst;

  always @(posedge model.ck8)
    if (duty_window) begin
      automatic real error = model.ck8_duty_pct - 50.0;
      duty_sum += model.ck8_duty_pct;
      duty_cycles++;
      if (error > duty_worst) duty_worst = error;
      if (-error > duty_worst) duty_worst = -error;
    end

  // tracking moves one LSB at a time and stays in the window
  int  code_previous;
  int  code_jumps;
  int  code_outside;

  always @(model.dcc_code) begin
    automatic int code = int'(model.dcc_code);
    if (rst_n === 1'b1 && status[TRACKING] === 1'b1 && code != code_previous
        && (code > code_previous + 1 || code < code_previous - 1))
      code_jumps++;
    if (rst_n === 1'b1 && (code < DCC_LOW || code > DCC_HIGH))
      code_outside++;
    code_previous = code;
  end

  // state when dcc_range_error first rises
  int range_error_state;

  always @(posedge status[DCC_RANGE_ERROR])
    if (range_error_state < 0)
      range_error_state = int'(model.core.state);

  int ck500_edges;
  int strobes;

  always @(posedge model.ck500)
    ck500_edges++;

  always @(posedge model.cmp_clk)
    strobes++;

  // register port

  task automatic write_register(int address, int value);
    @(posedge word_clk);
    #100;
    reg_we    = 1'b1;
    reg_addr  = 4'(address);
    reg_wdata = 8'(value);
    @(posedge word_clk);
    #100;
    reg_we = 1'b0;
  endtask

  task automatic read_register(int address, output int value);
    @(posedge word_clk);
    #100;
    reg_addr = 4'(address);
    @(posedge word_clk);
    @(posedge word_clk);
    #100;
    value = int'(reg_rdata);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge word_clk);
  endtask

  task automatic wait_locked(output bit locked);
    int count;
    for (count = 0; count < LOCK_CYCLES && status[LOCKED] !== 1'b1; count++)
      @(posedge word_clk);
    locked = status[LOCKED] === 1'b1;
  endtask

  task automatic start_duty;
    duty_sum    = 0.0;
    duty_cycles = 0;
    duty_worst  = 0.0;
    duty_window = 1'b1;
  endtask

  // input duty moved in equal steps, each held for a number of ck500 cycles
  task automatic ramp_input(real from_pct, real to_pct, int steps, int hold);
    for (int step = 1; step <= steps; step++) begin
      model.set_input_duty(from_pct + (to_pct - from_pct) * step / steps);
      cycles(hold);
    end
  endtask

  function automatic int trim_steps(logic [4:0] trim);
    return trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
  endfunction

  function automatic int ones_in(logic [14:0] value);
    int count = 0;
    for (int i = 0; i < 15; i++)
      count += int'(value[i]);
    return count;
  endfunction

  // verdict

  string failures[$];
  string case_name;
  real   duty_limit_pct;

  function automatic void expect_that(bit condition, string what);
    if (!condition)
      failures.push_back(what);
  endfunction

  function automatic void finish_case;
    string reasons;
    if (failures.size() == 0) begin
      $display("case %s pass", case_name);
    end else begin
      reasons = failures[0];
      for (int i = 1; i < failures.size(); i++)
        reasons = {reasons, "; ", failures[i]};
      $display("case %s fail: %s", case_name, reasons);
    end
  endfunction

  // cases

  task automatic case_train;
    bit locked;
    wait_locked(locked);
    expect_that(locked, "no lock");
    cycles(64);
    start_duty();
    cycles(TRACK_CYCLES);
    duty_window = 1'b0;
    $display("measure dcc_code %0d", model.dcc_code);
    $display("measure ck8_duty_pct %.3f", duty_sum / duty_cycles);
    $display("measure dcc_residual_pct %.3f", duty_worst);
    expect_that(status[4:1] == 4'b0, $sformatf("flags %b", status[4:1]));
    expect_that(status[TRACKING] === 1'b1, "not tracking");
    expect_that(duty_worst <= duty_limit_pct,
                $sformatf("ck8 duty %.3f %% from 50 %%, limit %.3f", duty_worst, duty_limit_pct));
    expect_that(code_jumps == 0, "tracking step larger than one LSB");
  endtask

  // The three-bit refine cannot leave the block of eight codes that the search
  // reached, so tracking is given time to finish before the duty is measured.
  task automatic case_short_leak;
    bit locked;
    int first_trim;
    int code_locked;
    for (int count = 0; count < LOCK_CYCLES && model.core.state != STATE_SEARCH; count++)
      @(posedge word_clk);
    expect_that(model.core.state == STATE_SEARCH, "no DCC search");
    cycles(2);
    first_trim = trim_steps(model.cmp_trim);
    wait_locked(locked);
    expect_that(locked, "no lock");
    code_locked = int'(model.dcc_code);
    cycles(SETTLE_CYCLES);
    start_duty();
    cycles(TRACK_CYCLES);
    duty_window = 1'b0;
    $display("measure cmp_trim %0d after the first trim, %0d after the second", first_trim,
             trim_steps(model.cmp_trim));
    $display("measure dcc_code %0d at lock, %0d tracked", code_locked, model.dcc_code);
    $display("measure ck8_duty_pct %.3f", duty_sum / duty_cycles);
    $display("measure dcc_residual_pct %.3f", duty_worst);
    expect_that(status[4:1] == 4'b0, $sformatf("flags %b", status[4:1]));
    expect_that(status[TRACKING] === 1'b1, "not tracking");
    expect_that(duty_worst <= duty_limit_pct,
                $sformatf("ck8 duty %.3f %% from 50 %%, limit %.3f", duty_worst, duty_limit_pct));
    expect_that(code_jumps == 0, "tracking step larger than one LSB");
  endtask

  task automatic case_offset;
    bit locked;
    wait_locked(locked);
    cycles(TRACK_CYCLES);
    $display("measure cmp_trim %b", model.cmp_trim);
    expect_that(locked, "sequence hung before tracking");
    expect_that(status[CAL_RANGE_ERROR] === 1'b1, "cal_range_error not set");
    expect_that(status[TRACKING] === 1'b1, "not tracking");
    expect_that(ck500_edges > 0, "ck500 stopped");
  endtask

  task automatic case_stuck(bit level);
    bit locked;
    force model.cmp_out = level;
    wait_locked(locked);
    cycles(TRACK_CYCLES);
    $display("measure dcc_code %0d", model.dcc_code);
    $display("measure cmp_trim %b", model.cmp_trim);
    expect_that(locked, "sequence hung before tracking");
    expect_that(status[CAL_RANGE_ERROR] === 1'b1, "cal_range_error not set");
    expect_that(status[DCC_RANGE_ERROR] === 1'b1, "dcc_range_error not set");
    expect_that(int'(model.dcc_code) == (level ? DCC_LOW : DCC_HIGH),
                $sformatf("code %0d not at the window's end", model.dcc_code));
    expect_that(code_outside == 0, "code left the window");
    release model.cmp_out;
  endtask

  task automatic case_drift(real start_pct, real stop_pct);
    bit locked;
    int code_start;
    wait_locked(locked);
    expect_that(locked, "no lock");
    cycles(256);
    code_start = int'(model.dcc_code);
    expect_that(status[4:1] == 4'b0, $sformatf("flags %b before the drift", status[4:1]));
    start_duty();
    ramp_input(start_pct, stop_pct, 100, 50);
    cycles(1000);
    duty_window = 1'b0;
    $display("measure dcc_code %0d to %0d", code_start, model.dcc_code);
    $display("measure dcc_residual_pct %.3f", duty_worst);
    expect_that(int'(model.dcc_code) >= code_start + 3,
                $sformatf("code moved from %0d to %0d only", code_start, model.dcc_code));
    expect_that(status[4:1] == 4'b0, $sformatf("flags %b", status[4:1]));
    expect_that(duty_worst <= duty_limit_pct,
                $sformatf("ck8 duty %.3f %% from 50 %%, limit %.3f", duty_worst, duty_limit_pct));
    expect_that(code_jumps == 0, "tracking step larger than one LSB");
  endtask

  task automatic case_drift_past(real start_pct, real stop_pct);
    bit locked;
    int edges;
    wait_locked(locked);
    expect_that(locked, "no lock");
    cycles(256);
    write_register(FLAGS, 'h1e);
    ramp_input(start_pct, stop_pct, 100, 50);
    cycles(2000);
    edges = ck500_edges;
    cycles(500);
    $display("measure dcc_code %0d", model.dcc_code);
    expect_that(int'(model.dcc_code) == DCC_HIGH, $sformatf("code %0d, not saturated", model.dcc_code));
    expect_that(code_jumps == 0, "code jumped while tracking");
    expect_that(code_outside == 0, "code left the window");
    expect_that(status[DCC_RANGE_ERROR] === 1'b1, "dcc_range_error not set");
    expect_that(ck500_edges - edges >= 490, "ck500 stopped");
  endtask

  task automatic case_range(bit high);
    bit locked;
    int edges;
    wait_locked(locked);
    edges = ck500_edges;
    cycles(500);
    $display("measure dcc_code %0d", model.dcc_code);
    expect_that(locked, "sequence hung before tracking");
    expect_that(status[DCC_RANGE_ERROR] === 1'b1, "dcc_range_error not set");
    expect_that(range_error_state == STATE_SEARCH || range_error_state == STATE_REFINE,
                $sformatf("dcc_range_error first set in state %0d", range_error_state));
    expect_that(status[DCC_TIMEOUT] === 1'b0, "dcc search timed out");
    expect_that(int'(model.dcc_code) == (high ? DCC_LOW : DCC_HIGH),
                $sformatf("code %0d not at the window's end", model.dcc_code));
    expect_that(ck500_edges - edges >= 490, "ck500 stopped");
  endtask

  task automatic case_host_words;
    bit locked;
    wait_locked(locked);
    expect_that(locked, "no lock");
    host_state  = '1;
    host_enable = 1'b1;
    write_register(CTRL, TRACKING_ENABLE);
    cycles(64);
    check_rst_n = 1'b1;
    for (int count = 0; count < 4 * HOST_BITS && check_bits < 32'(HOST_BITS); count++)
      @(rx_strobe);
    $display("measure bits %0d errors %0d", check_bits, check_errors);
    expect_that(check_locked === 1'b1, "checker did not lock");
    expect_that(check_bits >= 32'(HOST_BITS), $sformatf("%0d bits checked", check_bits));
    expect_that(check_errors == 0, $sformatf("%0d errors", check_errors));
  endtask

  task automatic case_registers;
    bit locked;
    int value;
    int tracked;

    wait_locked(locked);
    expect_that(locked, "no lock");
    cycles(64);
    tracked = int'(model.dcc_code);

    // FFE code
    write_register(FFE, 5);
    cycles(4);
    expect_that(model.post_en == 15'h001f, $sformatf("post_en %b at FFE 5", model.post_en));
    read_register(FFE, value);
    expect_that(value == 5, $sformatf("FFE reads %0d", value));
    write_register(FFE, 12);
    cycles(4);
    expect_that(ones_in(model.post_en) == 12, $sformatf("post_en %b at FFE 12", model.post_en));

    // DCC override, clamped into the window
    write_register(DCC_VALUE, 40);
    write_register(CTRL, PRBS_EN | DCC_OVERRIDE | TRACKING_ENABLE);
    cycles(4);
    expect_that(int'(model.dcc_code) == 40, $sformatf("override 40 applies %0d", model.dcc_code));
    read_register(DCC_CODE, value);
    expect_that(value == 40, $sformatf("dcc_code reads %0d", value));
    write_register(DCC_VALUE, 60);
    cycles(4);
    expect_that(int'(model.dcc_code) == DCC_HIGH, $sformatf("override 60 applies %0d", model.dcc_code));
    write_register(DCC_VALUE, 3);
    cycles(4);
    expect_that(int'(model.dcc_code) == DCC_LOW, $sformatf("override 3 applies %0d", model.dcc_code));

    // trim override, sign-magnitude
    write_register(TRIM_VALUE, 'h13);
    write_register(CTRL, PRBS_EN | DCC_OVERRIDE | TRIM_OVERRIDE | TRACKING_ENABLE);
    cycles(4);
    expect_that(model.cmp_trim == 5'h13, $sformatf("trim override applies %b", model.cmp_trim));
    read_register(CMP_TRIM, value);
    expect_that(value == 'h13, $sformatf("cmp_trim reads %h", value));

    // back to the loop's own code
    write_register(CTRL, PRBS_EN | TRACKING_ENABLE);
    cycles(4);
    expect_that(int'(model.dcc_code) >= tracked - 1 && int'(model.dcc_code) <= tracked + 1,
                $sformatf("code %0d after the override, %0d before", model.dcc_code, tracked));
    read_register(STATE, value);
    expect_that(value == STATE_TRACK, $sformatf("state reads %0d", value));

    // restart with a dead comparator raises both range flags
    force model.cmp_out = 1'b0;
    write_register(CTRL, PRBS_EN | RESTART | TRACKING_ENABLE);
    read_register(CTRL, value);
    expect_that(value == (PRBS_EN | TRACKING_ENABLE), $sformatf("ctrl reads %h after restart", value));
    expect_that(status[LOCKED] === 1'b0, "still locked after restart");
    wait_locked(locked);
    expect_that(locked, "no lock after restart");
    release model.cmp_out;
    cycles(16);
    read_register(FLAGS, value);
    expect_that(value == 'h06, $sformatf("flags read %h after the dead restart", value));

    // write 1 to clear, one flag at a time
    write_register(FLAGS, 'h04);
    read_register(FLAGS, value);
    expect_that(value == 'h02, $sformatf("flags read %h after clearing cal_range_error", value));
    write_register(FLAGS, 'h00);
    read_register(FLAGS, value);
    expect_that(value == 'h02, $sformatf("flags read %h after writing 0", value));
    write_register(FLAGS, 'h02);
    read_register(FLAGS, value);
    expect_that(value == 'h00, $sformatf("flags read %h after clearing dcc_range_error", value));
    expect_that(status[4:1] == 4'b0, $sformatf("status flags %b", status[4:1]));
  endtask

  // an override code that never rests holds back every strobe, so each stage times out
  task automatic case_timeouts;
    bit locked;
    int count;
    cycles(16);
    write_register(CTRL, PRBS_EN | DCC_OVERRIDE | TRACKING_ENABLE);
    for (count = 0; count < LOCK_CYCLES && status[LOCKED] !== 1'b1; count += 32) begin
      write_register(DCC_VALUE, count % 64 == 0 ? 30 : 34);
      cycles(30);
    end
    locked = status[LOCKED] === 1'b1;
    $display("measure strobes %0d", strobes);
    expect_that(locked, "sequence hung before tracking");
    expect_that(status[TRIM_TIMEOUT] === 1'b1, "trim time-out not set");
    expect_that(status[DCC_TIMEOUT] === 1'b1, "dcc time-out not set");
    expect_that(strobes == 0, $sformatf("%0d strobes while the code moved", strobes));
    write_register(CTRL, PRBS_EN | TRACKING_ENABLE);
    cycles(200);
    expect_that(strobes > 0, "no strobe once the code rests");
  endtask

  initial begin
    real input_pct;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_tb: no +case=NAME");
    if (!$value$plusargs("duty_limit_pct=%f", duty_limit_pct))
      duty_limit_pct = 1.5;
    if (!$value$plusargs("input_duty_pct=%f", input_pct))
      input_pct = 0.0;

    word              = '0;
    reg_we            = 1'b0;
    reg_addr          = '0;
    reg_wdata         = '0;
    eye_clear         = 1'b0;
    eye_enable        = 1'b0;
    sample_phase      = 128;
    check_rst_n       = 1'b0;
    host_enable       = 1'b0;
    duty_window       = 1'b0;
    code_previous     = 32;
    code_jumps        = 0;
    code_outside      = 0;
    range_error_state = -1;
    ck500_edges       = 0;
    strobes           = 0;

    // rst_n starts at zero in a two-state simulator, so it is pulsed high once
    // to give the asynchronous resets a falling edge.
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #5000 rst_n = 1'b1;

    case (case_name)
      "train_minus8", "train_zero", "train_plus8": case_train();
      "offset_50mv":                              case_offset();
      "comparator_stuck_low":                     case_stuck(1'b0);
      "comparator_stuck_high":                    case_stuck(1'b1);
      "drift_in_range":                           case_drift(input_pct, input_pct - 2.0);
      "drift_past_range":                         case_drift_past(input_pct, input_pct - 4.0);
      "range_minus15":                            case_range(1'b0);
      "range_plus15":                             case_range(1'b1);
      "host_words":                               case_host_words();
      "registers":                                case_registers();
      "timeouts":                                 case_timeouts();
      "short_leak_minus8":                        case_short_leak();
      default: $fatal(1, "logic_tb: unknown case %s", case_name);
    endcase

    finish_case();
    $finish(0);
  end

endmodule
