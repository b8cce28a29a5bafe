// noniq control reset test

`timescale 1ns/1ps

module tb_reset;

  localparam real TCLK = 10000.0;

  // Start with the clock high, so that its first value is no falling edge
  logic       clk = 1'b1;
  logic       rst_n_a, pd_a;
  logic       rst_n_b, pd_b;
  logic       rst_n_c = 1'b0;
  logic       pd_c = 1'b1;
  logic       range_i, mode_i, cmp;
  logic [1:0] nper_i;
  logic [8:0] trim_i;
  bit         clock_on = 1'b0;

  logic [27:0] out_a, out_b, out_c;

  // Assert reset on one instance, power-down on another, and both from time zero on the third
  noniq_ctrl dut_reset (
    .clk(clk), .rst_n(rst_n_a), .pd(pd_a), .range_i(range_i), .mode_i(mode_i), .nper_i(nper_i),
    .trim_i(trim_i), .cmp(cmp), .count(out_a[15:0]), .valid(out_a[16]), .ready(out_a[17]), .ovr(out_a[18]),
    .sync(out_a[19]), .pda(out_a[20]), .az(out_a[21]), .flip(out_a[22]), .up(out_a[23]),
    .dn(out_a[24]), .rng(out_a[25]), .bz(out_a[26]), .ba(out_a[27])
  );

  noniq_ctrl dut_powerdown (
    .clk(clk), .rst_n(rst_n_b), .pd(pd_b), .range_i(range_i), .mode_i(mode_i), .nper_i(nper_i),
    .trim_i(trim_i), .cmp(cmp), .count(out_b[15:0]), .valid(out_b[16]), .ready(out_b[17]), .ovr(out_b[18]),
    .sync(out_b[19]), .pda(out_b[20]), .az(out_b[21]), .flip(out_b[22]), .up(out_b[23]),
    .dn(out_b[24]), .rng(out_b[25]), .bz(out_b[26]), .ba(out_b[27])
  );

  noniq_ctrl dut_time_zero (
    .clk(clk), .rst_n(rst_n_c), .pd(pd_c), .range_i(range_i), .mode_i(mode_i), .nper_i(nper_i),
    .trim_i(trim_i), .cmp(cmp), .count(out_c[15:0]), .valid(out_c[16]), .ready(out_c[17]), .ovr(out_c[18]),
    .sync(out_c[19]), .pda(out_c[20]), .az(out_c[21]), .flip(out_c[22]), .up(out_c[23]),
    .dn(out_c[24]), .rng(out_c[25]), .bz(out_c[26]), .ba(out_c[27])
  );

  always #(TCLK / 2.0) if (clock_on) clk = ~clk;

  // Count the outputs that hold an x or z bit
  int unknown_outputs = 0;

  function automatic int unknowns_in(input logic [27:0] value);
    int n;
    n = 0;
    if ($isunknown(value[15:0])) n++;
    for (int i = 16; i < 28; i++)
      if ($isunknown(value[i])) n++;
    return n;
  endfunction

  task automatic check_outputs(input string step);
    int a, b, c;
    a = unknowns_in(out_a);
    b = unknowns_in(out_b);
    c = unknowns_in(out_c);
    unknown_outputs += a + b + c;
    $display("%s: unknown outputs %0d with rst_n low, %0d with pd high, %0d with both from time zero",
             step, a, b, c);
    if (a + b + c != 0)
      $display("  outputs %b, %b and %b", out_a, out_b, out_c);
  endtask

  initial begin
    $display("noniq_ctrl reset test started");

    // Assert reset and power-down after time zero, with every register and every other input unknown
    #1;
    rst_n_a = 1'b0;
    pd_a = 1'b0;
    rst_n_b = 1'b1;
    pd_b = 1'b1;
    #1;
    check_outputs("asserted, no clock edge");

    // Run a few clocks with the inputs still unknown
    clock_on = 1'b1;
    repeat (5) @(posedge clk);
    check_outputs("after 5 clocks");

    // Release every instance with known inputs and watch every clock through two windows
    range_i = 1'b0;
    mode_i = 1'b0;
    nper_i = 2'd0;
    trim_i = -9'sd77;
    cmp = 1'b0;
    #(TCLK / 10.0);
    rst_n_a = 1'b1;
    pd_b = 1'b0;
    rst_n_c = 1'b1;
    pd_c = 1'b0;
    for (int k = 0; k < 560; k++) begin
      @(posedge clk);
      cmp = k[2] ^ k[5];
      if (unknowns_in(out_a) + unknowns_in(out_b) + unknowns_in(out_c) != 0)
        check_outputs($sformatf("released, clock %0d", k));
    end
    check_outputs("after 560 clocks released");

    // Assert again in the middle of a clock
    #(TCLK / 5.0);
    rst_n_a = 1'b0;
    pd_b = 1'b1;
    rst_n_c = 1'b0;
    #1;
    check_outputs("asserted again");

    $display("noniq_ctrl reset test finished");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
