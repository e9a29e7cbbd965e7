`timescale 1ps/1fs

module tx16_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic       prbs_en,
  output logic       prbs31,
  output logic       dcc_override,
  output logic       trim_override,
  output logic       restart,
  output logic       tracking_enable,
  output logic [3:0] ffe_code,
  output logic [5:0] dcc_value,
  output logic [4:0] trim_value,

  input  logic [4:1] flag_set,
  output logic [4:1] flags,

  input  logic [5:0] dcc_code,
  input  logic [4:0] cmp_trim,
  input  logic [2:0] state
);

  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_FFE       = 4'd1;
  localparam logic [3:0] ADDR_DCC_VALUE = 4'd2;
  localparam logic [3:0] ADDR_TRIM      = 4'd3;
  localparam logic [3:0] ADDR_FLAGS     = 4'd4;
  localparam logic [3:0] ADDR_DCC_CODE  = 4'd5;
  localparam logic [3:0] ADDR_CMP_TRIM  = 4'd6;
  localparam logic [3:0] ADDR_STATE     = 4'd7;

  logic [1:0] unused_wdata;
  logic write_ctrl;
  logic write_flags;

  assign unused_wdata = wdata[7:6];
  assign write_ctrl  = we && addr == ADDR_CTRL;
  assign write_flags = we && addr == ADDR_FLAGS;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs_en         <= 1'b1;
      prbs31          <= 1'b0;
      dcc_override    <= 1'b0;
      trim_override   <= 1'b0;
      tracking_enable <= 1'b1;
      ffe_code        <= '0;
      dcc_value       <= 6'd32;
      trim_value      <= '0;
    end else if (we) begin
      case (addr)
        ADDR_CTRL: begin
          prbs_en         <= wdata[0];
          prbs31          <= wdata[1];
          dcc_override    <= wdata[2];
          trim_override   <= wdata[3];
          tracking_enable <= wdata[5];
        end
        ADDR_FFE:       ffe_code   <= wdata[3:0];
        ADDR_DCC_VALUE: dcc_value  <= wdata[5:0];
        ADDR_TRIM:      trim_value <= wdata[4:0];
        default: ;
      endcase
    end

  // restart reads back as 0
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      restart <= 1'b0;
    else
      restart <= write_ctrl && wdata[4];

  // sticky flags, write 1 to clear, and a flag raised in the same cycle stays set
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      flags <= '0;
    else
      flags <= (flags & ~(write_flags ? wdata[4:1] : 4'b0)) | flag_set;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        ADDR_CTRL:      rdata <= {2'b0, tracking_enable, 1'b0, trim_override, dcc_override, prbs31, prbs_en};
        ADDR_FFE:       rdata <= {4'b0, ffe_code};
        ADDR_DCC_VALUE: rdata <= {2'b0, dcc_value};
        ADDR_TRIM:      rdata <= {3'b0, trim_value};
        ADDR_FLAGS:     rdata <= {3'b0, flags, 1'b0};
        ADDR_DCC_CODE:  rdata <= {2'b0, dcc_code};
        ADDR_CMP_TRIM:  rdata <= {3'b0, cmp_trim};
        ADDR_STATE:     rdata <= {5'b0, state};
        default:        rdata <= '0;
      endcase

endmodule
