// legpll calibration and lock logic

module legpll_logic #(
    parameter logic [7:0] TRIM_TARGET = 8'd77,
    parameter int BAND_MARGIN_PERMILLE = 35
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,

    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    input  logic [10:0] calq,
    input  logic        early,
    input  logic        late,

    output logic        hold,
    output logic        pre,
    output logic [1:0]  psel,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [1:0]  nsel,
    output logic        calen,
    output logic [1:0]  ldsel,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

  logic        band_override, trim_override;
  logic [3:0]  band_forced, trim_forced;
  logic [7:0]  trim_target;
  logic        restart, lol_clear;
  logic [2:0]  state;
  logic [10:0] last_count, diff;

  legpll_regs #(
      .TRIM_TARGET(TRIM_TARGET)
  ) regs (
      .clk          (clk),
      .rst_n        (rst_n),
      .addr         (addr),
      .wdata        (wdata),
      .we           (we),
      .rdata        (rdata),
      .nsel         (nsel),
      .band_override(band_override),
      .band_forced  (band_forced),
      .trim_override(trim_override),
      .trim_forced  (trim_forced),
      .ldsel        (ldsel),
      .trim_target  (trim_target),
      .restart      (restart),
      .lol_clear    (lol_clear),
      .lock         (lock),
      .lol          (lol),
      .cal_fail     (cal_fail),
      .state        (state),
      .band         (band),
      .trim         (trim),
      .last_count   (last_count),
      .diff         (diff)
  );

  legpll_seq #(
      .BAND_MARGIN_PERMILLE(BAND_MARGIN_PERMILLE)
  ) seq (
      .clk          (clk),
      .rst_n        (rst_n),
      .pd           (pd),
      .nsel         (nsel),
      .band_override(band_override),
      .band_forced  (band_forced),
      .trim_override(trim_override),
      .trim_forced  (trim_forced),
      .trim_target  (trim_target),
      .restart      (restart),
      .lol_clear    (lol_clear),
      .calq         (calq),
      .early        (early),
      .late         (late),
      .hold         (hold),
      .pre          (pre),
      .psel         (psel),
      .band         (band),
      .trim         (trim),
      .calen        (calen),
      .lock         (lock),
      .lol          (lol),
      .cal_fail     (cal_fail),
      .state        (state),
      .last_count   (last_count),
      .diff         (diff)
  );

endmodule
