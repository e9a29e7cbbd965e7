`timescale 1ps/1fs

module tx16_logic (
  input  logic        ck500,
  input  logic        ck1,
  input  logic        rst_n,
  output logic        word_clk,
  input  logic [31:0] word,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [7:0]  d8,
  output logic [14:0] post_en,
  output logic [5:0]  dcc_code,
  output logic [4:0]  cmp_trim,
  output logic        cmp_clk,
  output logic        cal_short,
  input  logic        cmp_out,
  output logic [7:0]  status
);

  logic [1:0]  reset500;
  logic [1:0]  reset1;
  logic        rst500_n;
  logic        rst1_n;

  logic        prbs_en;
  logic        prbs31;
  logic        dcc_override;
  logic        trim_override;
  logic        restart;
  logic        tracking_enable;
  logic [3:0]  ffe_code;
  logic [5:0]  dcc_value;
  logic [4:0]  trim_value;
  logic [4:1]  flag_set;
  logic [4:1]  flags;
  logic [2:0]  state;

  logic [31:0] prbs_word;
  logic [31:0] line_word;

  logic        cal_restart;
  logic        cal_start;
  logic        cal_abort;
  logic        cal_req;
  logic        cal_done;
  logic        cal_range_error;
  logic signed [4:0] trim;

  logic        dcc_restart;
  logic        dcc_search_start;
  logic        dcc_refine_start;
  logic        dcc_track;
  logic        dcc_abort;
  logic        dcc_req;
  logic        dcc_single;
  logic        dcc_done;
  logic        dcc_range_error;

  logic        decide_done;
  logic        decision;
  logic        locked;
  logic        tracking;
  logic        trim_timeout;
  logic        dcc_timeout;

  // Reset is asserted at once and released on each clock. The synchronisers
  // hold ones while in reset, so the internal resets fall on every assertion,
  // also in a simulator that starts its flops at zero.
  always_ff @(posedge ck500 or negedge rst_n)
    if (!rst_n)
      reset500 <= '1;
    else
      reset500 <= {reset500[0], 1'b0};

  always_ff @(posedge ck1 or negedge rst_n)
    if (!rst_n)
      reset1 <= '1;
    else
      reset1 <= {reset1[0], 1'b0};

  assign rst500_n = !reset500[1];
  assign rst1_n   = !reset1[1];

  assign word_clk = ck500;

  tx16_regs regs (
    .clk             (ck500),
    .rst_n           (rst500_n),
    .we              (reg_we),
    .addr            (reg_addr),
    .wdata           (reg_wdata),
    .rdata           (reg_rdata),
    .prbs_en         (prbs_en),
    .prbs31          (prbs31),
    .dcc_override    (dcc_override),
    .trim_override   (trim_override),
    .restart         (restart),
    .tracking_enable (tracking_enable),
    .ffe_code        (ffe_code),
    .dcc_value       (dcc_value),
    .trim_value      (trim_value),
    .flag_set        (flag_set),
    .flags           (flags),
    .dcc_code        (dcc_code),
    .cmp_trim        (cmp_trim),
    .state           (state)
  );

  // data path
  tx16_prbs prbs (
    .clk    (ck500),
    .rst_n  (rst500_n),
    .enable (prbs_en),
    .prbs31 (prbs31),
    .word   (prbs_word)
  );

  assign line_word = prbs_en ? prbs_word : word;

  tx16_serializer serializer (
    .ck500    (ck500),
    .ck1      (ck1),
    .rst500_n (rst500_n),
    .rst1_n   (rst1_n),
    .word     (line_word),
    .d8       (d8)
  );

  // calibration loops
  tx16_sequencer sequencer (
    .clk              (ck500),
    .rst_n            (rst500_n),
    .restart          (restart),
    .tracking_enable  (tracking_enable),
    .dcc_override     (dcc_override),
    .dcc_code         (dcc_code),
    .cmp_trim         (cmp_trim),
    .cmp_out          (cmp_out),
    .cmp_clk          (cmp_clk),
    .cal_short        (cal_short),
    .cal_restart      (cal_restart),
    .cal_start        (cal_start),
    .cal_abort        (cal_abort),
    .cal_req          (cal_req),
    .cal_done         (cal_done),
    .dcc_restart      (dcc_restart),
    .dcc_search_start (dcc_search_start),
    .dcc_refine_start (dcc_refine_start),
    .dcc_track        (dcc_track),
    .dcc_abort        (dcc_abort),
    .dcc_req          (dcc_req),
    .dcc_single       (dcc_single),
    .dcc_done         (dcc_done),
    .decide_done      (decide_done),
    .decision         (decision),
    .state            (state),
    .locked           (locked),
    .tracking         (tracking),
    .trim_timeout     (trim_timeout),
    .dcc_timeout      (dcc_timeout)
  );

  tx16_offset_cal offset_cal (
    .clk           (ck500),
    .rst_n         (rst500_n),
    .restart       (cal_restart),
    .start         (cal_start),
    .abort         (cal_abort),
    .decide_req    (cal_req),
    .decide_done   (decide_done),
    .decision      (decision),
    .trim          (trim),
    .done          (cal_done),
    .range_error   (cal_range_error)
  );

  tx16_dcc dcc (
    .clk           (ck500),
    .rst_n         (rst500_n),
    .restart       (dcc_restart),
    .search_start  (dcc_search_start),
    .refine_start  (dcc_refine_start),
    .track         (dcc_track),
    .abort         (dcc_abort),
    .override      (dcc_override),
    .override_code (dcc_value),
    .decide_req    (dcc_req),
    .decide_single (dcc_single),
    .decide_done   (decide_done),
    .decision      (decision),
    .applied       (dcc_code),
    .done          (dcc_done),
    .range_error   (dcc_range_error)
  );

  assign flag_set = {dcc_timeout, trim_timeout, cal_range_error, dcc_range_error};
  assign status   = {2'b00, tracking, flags, locked};

  // analog controls, registered so that no decode glitch reaches them
  always_ff @(posedge ck500 or negedge rst500_n)
    if (!rst500_n) begin
      cmp_trim <= '0;
      post_en  <= '0;
    end else begin
      if (trim_override)
        cmp_trim <= trim_value;
      else if (trim < 0)
        cmp_trim <= {1'b1, 4'(-trim)};
      else
        cmp_trim <= {1'b0, trim[3:0]};

      for (int k = 0; k < 15; k++)
        post_en[k] <= 4'(k) < ffe_code;
    end

endmodule
