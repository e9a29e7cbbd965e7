`timescale 1ps/1fs

module dcc_tb;

  localparam int CK1_HALF_PS   = 500;
  localparam int DIVIDER_PS    = 25;
  localparam int RESET_PS      = 5000;
  localparam int CMP_DELAY_PS  = 120;
  localparam int LOCK_CYCLES   = 20000;
  localparam int TRACK_CYCLES  = 200000;
  localparam int TRIM_LIMIT    = 15;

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

  // decisions by applied code, signed trim and short, -1 where Python has given none
  int table_entry [64][2 * TRIM_LIMIT + 1][2];

  function automatic int signed_trim(logic [4:0] trim);
    return trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
  endfunction

  task automatic read_table(string name);
    int file, code, trim, short_on, decision, fields;
    for (int c = 0; c < 64; c++)
      for (int t = 0; t < 2 * TRIM_LIMIT + 1; t++)
        for (int s = 0; s < 2; s++)
          table_entry[c][t][s] = -1;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "dcc_tb: cannot read %s", name);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d\n", code, trim, short_on, decision);
      if (fields <= 0 && $feof(file)) break;
      if (fields != 4) $fatal(1, "dcc_tb: unreadable line in %s", name);
      if (code < 0 || code > 63 || trim < -TRIM_LIMIT || trim > TRIM_LIMIT
          || short_on < 0 || short_on > 1 || decision < 0 || decision > 1)
        $fatal(1, "dcc_tb: entry %0d %0d %0d %0d out of range", code, trim, short_on, decision);
      if (table_entry[code][trim + TRIM_LIMIT][short_on] >= 0
          && table_entry[code][trim + TRIM_LIMIT][short_on] != decision)
        $fatal(1, "dcc_tb: two decisions for %0d %0d %0d", code, trim, short_on);
      table_entry[code][trim + TRIM_LIMIT][short_on] = decision;
    end
    $fclose(file);
  endtask

  // ck1 and ck500 from one loop, ck500 turning just after each ck1 rise as out of the divider chain;
  // one loop for both costs half the simulation time of a ck2 source and two divider flops
  initial begin
    ck1 = 1'b0;
    ck500 = 1'b0;
    forever begin
      #(CK1_HALF_PS) ck1 = 1'b1;
      #(DIVIDER_PS) ck500 = ~ck500;
      #(CK1_HALF_PS - DIVIDER_PS) ck1 = 1'b0;
    end
  end

  // comparator: the decision of the applied key, held until the next strobe
  always @(posedge cmp_clk) begin
    automatic int code = int'(dcc_code);
    automatic int trim = signed_trim(cmp_trim);
    automatic int short_on = int'(cal_short);
    automatic int decision = table_entry[code][trim + TRIM_LIMIT][short_on];
    if (decision < 0) begin
      $display("query %0d %0d %0d", code, trim, short_on);
      $finish(0);
    end
    cmp_out <= #(CMP_DELAY_PS) decision[0];
  end

  // codes and trims as the logic applies them
  int  cycle;
  bit  locked;
  int  first_trim;
  int  decisions;
  int  code_shown;

  always @(posedge ck500) begin
    cycle++;
    if (locked && int'(dcc_code) != code_shown) begin
      code_shown = int'(dcc_code);
      $display("code %0d %0d", cycle, code_shown);
    end
  end

  // the first strobe with the short open is the search's, at the first trim
  always @(posedge cmp_clk) begin
    if (!cal_short && first_trim > TRIM_LIMIT)
      first_trim = signed_trim(cmp_trim);
    if (locked)
      decisions++;
  end

  initial begin
    string name;
    int    limit;

    if (!$value$plusargs("table=%s", name)) $fatal(1, "dcc_tb: no +table=FILE");
    if (!$value$plusargs("decisions=%d", limit) || limit <= 0) $fatal(1, "dcc_tb: no +decisions=COUNT");
    read_table(name);

    // tracking_enable is set out of reset, so the register port stays idle
    word = '0;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    cmp_out = 1'b0;
    first_trim = TRIM_LIMIT + 1;

    // a two-state simulator needs a real falling edge for the asynchronous resets
    rst_n = 1'b1;
    #10;
    rst_n = 1'b0;
    #(RESET_PS);
    rst_n = 1'b1;
    cycle = 0;

    while (!status[0]) begin
      if (cycle >= LOCK_CYCLES) $fatal(1, "dcc_tb: no lock within %0d ck500 cycles", LOCK_CYCLES);
      @(posedge ck500);
    end
    code_shown = int'(dcc_code);
    $display("lock %0d %0d %0d %0d", cycle, code_shown, first_trim, signed_trim(cmp_trim));
    $display("code %0d %0d", cycle, code_shown);
    locked = 1'b1;

    while (decisions < limit) begin
      if (cycle >= LOCK_CYCLES + TRACK_CYCLES) $fatal(1, "dcc_tb: %0d decisions after lock", decisions);
      @(posedge ck500);
    end
    $display("flags %0d %0d %0d %0d", status[1], status[2], status[3], status[4]);
    $display("end %0d %0d", decisions, cycle);
    $finish(0);
  end

endmodule
