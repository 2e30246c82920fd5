// Host registers: the per-code pump table, the overrides and the status.
`timescale 1ns / 1ps

module registers (
  input  logic        ctrl_clk,
  input  logic        rst_n,

  // HOST PORT
  input  logic [5:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  // PUMP TABLE
  input  logic [5:0]  bank,
  output logic [3:0]  table_icp,
  input  logic        cal_write,
  input  logic [3:0]  cal_icp,

  // OVERRIDES
  output logic        code_override,
  output logic [5:0]  override_code,
  output logic        current_override,
  output logic [3:0]  override_icp,
  output logic        trim_override,
  output logic [6:0]  override_trim,
  output logic        restart,

  // STATUS
  input  logic        lock,
  input  logic        cal_fail,
  input  logic [1:0]  fail_cause,
  input  logic [3:0]  state_code,
  input  logic [5:0]  code,
  input  logic [3:0]  icp,
  input  logic [6:0]  trim,
  input  logic [7:0]  relocks,
  input  logic [3:0]  gain_code,
  input  logic [3:0]  level,
  input  logic [17:0] search_error,
  input  logic [17:0] residual,
  input  logic [17:0] gain_count
);

  localparam logic [5:0] ADDR_TABLE_INDEX = 6'h00;
  localparam logic [5:0] ADDR_TABLE_ENTRY = 6'h01;
  localparam logic [5:0] ADDR_CODE_OVR    = 6'h02;
  localparam logic [5:0] ADDR_CURRENT_OVR = 6'h03;
  localparam logic [5:0] ADDR_TRIM_OVR    = 6'h04;
  localparam logic [5:0] ADDR_CONTROL     = 6'h05;
  localparam logic [5:0] ADDR_STATUS      = 6'h08;
  localparam logic [5:0] ADDR_CODE        = 6'h09;
  localparam logic [5:0] ADDR_TRIM        = 6'h0a;
  localparam logic [5:0] ADDR_RELOCKS     = 6'h0b;
  localparam logic [5:0] ADDR_PUMP        = 6'h0c;
  localparam logic [5:0] ADDR_LEVEL       = 6'h0d;
  localparam logic [5:0] ADDR_RESIDUAL    = 6'h0e;
  localparam logic [5:0] ADDR_GAIN_COUNT  = 6'h0f;
  localparam logic [5:0] ADDR_SEARCH      = 6'h10;

  localparam logic [3:0] ICP_NOMINAL = 4'd7;   // 500 uA

  // PUMP TABLE
  logic [3:0] pump [64];
  logic [63:0] overridden;
  logic [5:0]  index;

  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      for (int entry = 0; entry < 64; entry++) pump[entry] <= ICP_NOMINAL;
      overridden <= '0;
    end else begin
      if (cal_write)
        for (int entry = 0; entry < 64; entry++)
          if (!overridden[entry]) pump[entry] <= cal_icp;
      // A host write in the same cycle as the calibration wins.
      if (reg_we && reg_addr == ADDR_TABLE_ENTRY) begin
        if (reg_wdata[7]) begin
          overridden[index] <= 1'b0;
        end else begin
          pump[index]       <= reg_wdata[3:0];
          overridden[index] <= 1'b1;
        end
      end
    end

  assign table_icp = pump[bank];

  // CONTROL REGISTERS
  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      index            <= 6'd0;
      code_override    <= 1'b0;
      override_code    <= 6'd32;
      current_override <= 1'b0;
      override_icp     <= ICP_NOMINAL;
      trim_override    <= 1'b0;
      override_trim    <= 7'd64;
      restart          <= 1'b0;
    end else begin
      restart <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[0];
      if (reg_we)
        case (reg_addr)
          ADDR_TABLE_INDEX: index <= reg_wdata[5:0];
          ADDR_CODE_OVR:    {code_override, override_code} <= {reg_wdata[7], reg_wdata[5:0]};
          ADDR_CURRENT_OVR: {current_override, override_icp} <= {reg_wdata[7], reg_wdata[3:0]};
          ADDR_TRIM_OVR:    {trim_override, override_trim} <= {reg_wdata[7], reg_wdata[6:0]};
          default: ;
        endcase
    end

  // READ BACK
  function automatic logic [7:0] saturate(input logic [17:0] value);
    if ($signed(value) > 18'sd127)       return 8'h7f;
    else if ($signed(value) < -18'sd128) return 8'h80;
    else                                 return value[7:0];
  endfunction

  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata <= 8'h00;
    end else begin
      case (reg_addr)
        ADDR_TABLE_INDEX: reg_rdata <= {2'b00, index};
        ADDR_TABLE_ENTRY: reg_rdata <= {overridden[index], 3'b000, pump[index]};
        ADDR_CODE_OVR:    reg_rdata <= {code_override, 1'b0, override_code};
        ADDR_CURRENT_OVR: reg_rdata <= {current_override, 3'b000, override_icp};
        ADDR_TRIM_OVR:    reg_rdata <= {trim_override, override_trim};
        ADDR_STATUS:      reg_rdata <= {state_code, fail_cause, cal_fail, lock};
        ADDR_CODE:        reg_rdata <= {2'b00, code};
        ADDR_TRIM:        reg_rdata <= {1'b0, trim};
        ADDR_RELOCKS:     reg_rdata <= relocks;
        ADDR_PUMP:        reg_rdata <= {gain_code, icp};
        ADDR_LEVEL:       reg_rdata <= {4'd0, level};
        ADDR_RESIDUAL:    reg_rdata <= saturate(residual);
        ADDR_GAIN_COUNT:  reg_rdata <= $signed(gain_count) < 18'sd0 ? 8'h00 :
                                       gain_count > 18'd255 ? 8'hff : gain_count[7:0];
        ADDR_SEARCH:      reg_rdata <= saturate(search_error);
        default:          reg_rdata <= 8'h00;
      endcase
    end

endmodule
