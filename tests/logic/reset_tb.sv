// Reset test for legpll_logic

`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        pd = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'd0;
  logic        we = 1'b0;
  logic [10:0] calq = 11'd0;
  logic        early = 1'b0;
  logic        late = 1'b0;

  wire [7:0] rdata;
  wire       hold, pre, calen, lock, lol, cal_fail;
  wire [1:0] psel, nsel, ldsel;
  wire [3:0] band, trim;

  legpll_logic dut (
      .clk(clk), .rst_n(rst_n), .pd(pd),
      .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .calq(calq), .early(early), .late(late),
      .hold(hold), .pre(pre), .psel(psel), .band(band), .trim(trim), .nsel(nsel),
      .calen(calen), .ldsel(ldsel), .lock(lock), .lol(lol), .cal_fail(cal_fail)
  );

  wire [36:0] outputs = {rdata, hold, pre, psel, band, trim, nsel, calen, ldsel, lock, lol, cal_fail};

  integer unknowns = 0;
  integer checks = 0;

  // Count the output bits that are X or Z
  task automatic check(input string moment);
    integer bad;
    bad = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        bad = bad + 1;
    $display("reset_tb: %s: %0d unknown output bits (%b)", moment, bad, outputs);
    unknowns = unknowns + bad;
    checks = checks + 1;
  endtask

  task automatic tick;
    #1.25 clk = 1'b1;
    #1.25 clk = 1'b0;
  endtask

  initial begin
    // Assert reset from power-up, with no clock edge yet
    #0.5 rst_n = 1'b0;
    #0.5 check("reset asserted, no clock");

    repeat (3) tick();
    check("reset asserted, 3 clocks");

    // Release and run into the sequence
    #0.3 rst_n = 1'b1;
    repeat (2) tick();
    check("reset released, 2 clocks");

    repeat (200) tick();
    check("reset released, 202 clocks");

    // Reset again from the middle of the sequence
    #0.3 rst_n = 1'b0;
    #0.5 check("reset asserted again, no clock");

    $display("reset_tb: checks = %0d", checks);
    $display("unknown_bits = %0d", unknowns);
    $finish;
  end

endmodule
