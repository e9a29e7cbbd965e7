`timescale 1ps/1fs

module logic_reset_tb;

  localparam int  CK2_HALF_PS  = 250;
  localparam int  DIVIDER_PS   = 10;
  localparam int  CHECK_PS     = 125;
  localparam int  RUN_CYCLES   = 5000;
  localparam int  SECOND_RESET = 3000;
  localparam int  OUTPUT_BITS  = 53;

  logic        ck2;
  logic        ck1;
  logic        ck500;
  logic        rst_n;
  logic        word_clk;
  logic [31:0] word;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [7:0]  reg_rdata;
  logic [7:0]  d8;
  logic [14:0] post_en;
  logic [5:0]  dcc_code;
  logic [4:0]  cmp_trim;
  logic        cmp_clk;
  logic        cal_short;
  logic        cmp_out;
  logic [7:0]  status;

  tx16_logic dut (.*);

  // every input starts unknown
  initial begin
    ck2       = 1'bx;
    rst_n     = 1'bx;
    word      = 'x;
    reg_we    = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    cmp_out   = 1'bx;
  end

  // divider chain, held by rst_n as the analog dividers are
  initial begin
    #2000;
    ck2 = 1'b0;
    forever #CK2_HALF_PS ck2 = ~ck2;
  end

  always @(posedge ck2 or negedge rst_n)
    if (!rst_n)
      ck1 <= 1'b0;
    else
      ck1 <= #DIVIDER_PS ~ck1;

  always @(posedge ck1 or negedge rst_n)
    if (!rst_n)
      ck500 <= 1'b0;
    else
      ck500 <= #DIVIDER_PS ~ck500;

  // Comparator: cmp_out stays unknown until the first strobe rises, because
  // the logic must not sample it before then. It then decides on a duty that
  // starts 8 % low and rises 0.4 % a code, with a 3 mV offset, as the duty
  // detector would.
  real duty_error;
  real difference;

  always @(posedge cmp_clk) begin
    duty_error = -8.0 + 0.4 * (real'(dcc_code) - 32.0);
    difference = 13.3 * duty_error * (cal_short ? 0.02 : 1.0) + 3.0
                 + (cmp_trim[4] ? -2.6 : 2.6) * real'(cmp_trim[3:0]);
    cmp_out <= #60 difference > 0.0;
  end

  // register port reads every address in turn and never writes, so
  // reg_wdata and word (PRBS mode) stay unknown
  always @(posedge ck500)
    if (rst_n === 1'b1 && reg_we === 1'b0)
      reg_addr <= reg_addr + 4'd1;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  bit                     checking;

  assign outputs = {word_clk, reg_rdata, d8, post_en, dcc_code, cmp_trim, cmp_clk, cal_short, status};

  initial unknown = '0;

  always #CHECK_PS
    if (checking)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i]) && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("unknown output bit %0d at %0t ps", i, $time);
        end

  int unknowns;

  initial begin
    checking = 0;

    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;
    reg_we   = 1'b0;
    reg_addr = 4'd0;
    checking = 1;

    repeat (SECOND_RESET) @(posedge ck500);
    if (status[0] === 1'b1)
      $display("tracking reached before the second reset");
    #333 rst_n = 1'b0;
    #5000 rst_n = 1'b1;
    repeat (RUN_CYCLES - SECOND_RESET) @(posedge ck500);

    unknowns = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknowns += unknown[i];
    if (status[0] === 1'b1)
      $display("tracking reached after the second reset");
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_bits = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
