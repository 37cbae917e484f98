// Register port

module legpll_regs #(
    parameter logic [7:0] TRIM_TARGET = 8'd77
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    output logic [1:0]  nsel,
    output logic        band_override,
    output logic [3:0]  band_forced,
    output logic        trim_override,
    output logic [3:0]  trim_forced,
    output logic [1:0]  ldsel,
    output logic [7:0]  trim_target,
    output logic        restart,
    output logic        lol_clear,

    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    input  logic [3:0]  trim,
    input  logic [10:0] last_count,
    input  logic [10:0] diff
);

  localparam logic [3:0] ADDR_NSEL      = 4'h0;
  localparam logic [3:0] ADDR_CTRL      = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVR  = 4'h2;
  localparam logic [3:0] ADDR_TRIM_OVR  = 4'h3;
  localparam logic [3:0] ADDR_LDSEL     = 4'h4;
  localparam logic [3:0] ADDR_TARGET    = 4'h5;
  localparam logic [3:0] ADDR_STATUS    = 4'h6;
  localparam logic [3:0] ADDR_CODES     = 4'h7;
  localparam logic [3:0] ADDR_COUNT_LO  = 4'h8;
  localparam logic [3:0] ADDR_COUNT_HI  = 4'h9;
  localparam logic [3:0] ADDR_DIFF_LO   = 4'hA;
  localparam logic [3:0] ADDR_DIFF_HI   = 4'hB;

  // Restart and flag clear strobes
  assign restart   = we && (addr == ADDR_NSEL || (addr == ADDR_CTRL && wdata[0]));
  assign lol_clear = we && addr == ADDR_STATUS && wdata[1];

  // Writable registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nsel          <= 2'd0;
      band_override <= 1'b0;
      band_forced   <= 4'd0;
      trim_override <= 1'b0;
      trim_forced   <= 4'd0;
      ldsel         <= 2'd1;
      trim_target   <= TRIM_TARGET;
    end else if (we) begin
      case (addr)
        // s = 3 would ask for N = 11, which the divider can't count, so it is stored as 2
        ADDR_NSEL:     nsel <= (wdata[1:0] == 2'd3) ? 2'd2 : wdata[1:0];
        ADDR_BAND_OVR: {band_override, band_forced} <= {wdata[7], wdata[3:0]};
        ADDR_TRIM_OVR: {trim_override, trim_forced} <= {wdata[7], wdata[3:0]};
        ADDR_LDSEL:    ldsel <= wdata[1:0];
        ADDR_TARGET:   trim_target <= wdata;
        default: ;
      endcase
    end
  end

  // Read back one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rdata <= 8'd0;
    else begin
      case (addr)
        ADDR_NSEL:     rdata <= {6'd0, nsel};
        ADDR_BAND_OVR: rdata <= {band_override, 3'd0, band_forced};
        ADDR_TRIM_OVR: rdata <= {trim_override, 3'd0, trim_forced};
        ADDR_LDSEL:    rdata <= {6'd0, ldsel};
        ADDR_TARGET:   rdata <= trim_target;
        ADDR_STATUS:   rdata <= {1'b0, state, 1'b0, cal_fail, lol, lock};
        ADDR_CODES:    rdata <= {trim, band};
        ADDR_COUNT_LO: rdata <= last_count[7:0];
        ADDR_COUNT_HI: rdata <= {5'd0, last_count[10:8]};
        ADDR_DIFF_LO:  rdata <= diff[7:0];
        ADDR_DIFF_HI:  rdata <= {5'd0, diff[10:8]};
        default:       rdata <= 8'd0;
      endcase
    end
  end

endmodule
