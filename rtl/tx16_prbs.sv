`timescale 1ps/1fs

module tx16_prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        prbs31,
  output logic [31:0] word
);

  localparam logic [30:0] SEED = '1;

  logic [30:0] state;
  logic [30:0] state_next;
  logic [31:0] word_next;
  logic        mode_q;

  function automatic logic [62:0] advance(input logic [30:0] seed, input logic long_mode);
    logic [30:0] lfsr;
    logic [31:0] bits;
    lfsr = seed;
    for (int i = 0; i < 32; i++) begin
      bits[i] = long_mode ? lfsr[30] ^ lfsr[27] : lfsr[6] ^ lfsr[5];
      lfsr    = {lfsr[29:0], bits[i]};
    end
    return {lfsr, bits};
  endfunction

  assign {state_next, word_next} = advance(state, prbs31);

  // reseed on a mode change so that each sequence starts from its seed
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= SEED;
      word   <= '0;
      mode_q <= 1'b0;
    end else begin
      mode_q <= prbs31;
      if (!enable || mode_q != prbs31) begin
        state <= SEED;
        word  <= '0;
      end else begin
        state <= state_next;
        word  <= word_next;
      end
    end

endmodule

/* verilator lint_off DECLFILENAME */
module tx16_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        valid,
  input  logic        bit_in,
  input  logic        prbs31,
  output logic        locked,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  logic [30:0] state;
  logic [4:0]  fill;
  logic        seeded;
  logic        expected;

  assign expected = prbs31 ? state[30] ^ state[27] : state[6] ^ state[5];
  assign seeded   = fill == (prbs31 ? 5'd31 : 5'd7);

  // An all-zero seed would predict zeros for ever, so a dead line never locks.
  assign locked = seeded && (prbs31 ? state != '0 : state[6:0] != '0);

  // the first 7 or 31 bits seed the reference, which then runs on its own
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= '0;
      fill   <= '0;
      errors <= '0;
      bits   <= '0;
    end else if (valid) begin
      if (!locked) begin
        state <= {state[29:0], bit_in};
        if (!seeded)
          fill <= fill + 5'd1;
      end else begin
        state <= {state[29:0], expected};
        if (bits != '1)
          bits <= bits + 32'd1;
        if (bit_in != expected && errors != '1)
          errors <= errors + 32'd1;
      end
    end

endmodule
/* verilator lint_on DECLFILENAME */
