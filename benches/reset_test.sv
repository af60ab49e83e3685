// witness-therm controller: reset test in Icarus.
// Counts unknown (X or Z) outputs of wt_ctrl, sampled at every clock edge:
//   1. reset asserted at power-up and held low for three cycles, with cmp and vld unknown (the comparator is
//      not powered yet) and sel known: every output must be known from the first edge;
//   2. reset released with known inputs (cmp alternating, vld = 1) for 40 cycles,
//      through the calibration into the trip decisions: every output stays known;
//   3. reset asserted again in the middle of a calibration: every output known.
// Prints "unknown_outputs = N" and "samples = N".
`timescale 1ns / 1ps
module reset_test;
  logic clk = 1'b0, rst_n = 1'bx, sel = 1'b0, cmp = 1'bx, vld = 1'bx;
  logic clk_cmp, cal, en85, en105, trs, flag, ready;
  logic [4:0] tr;
  integer unknown = 0, samples = 0, cycle;

  wt_ctrl dut (.clk, .rst_n, .sel, .cmp, .vld, .clk_cmp, .cal, .en85, .en105, .tr, .trs, .flag, .ready);

  always #50000 clk = ~clk;  // 10 kHz

  task automatic check;
    logic [11:0] outs;
    outs = {clk_cmp, cal, en85, en105, tr, trs, flag, ready};
    samples = samples + 1;
    for (int i = 0; i < 12; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown = unknown + 1;
  endtask

  initial begin
    #10 rst_n = 1'b0;   // power-good low as the rails come up (x to 0 is the asserting edge)
    #10 check();
    for (cycle = 0; cycle < 3; cycle++) begin
      @(posedge clk); #1 check();
      @(negedge clk); #1 check();
    end
    cmp = 1'b0; vld = 1'b1;
    @(posedge clk); rst_n = 1'b1;
    for (cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk); #1 check();
      @(negedge clk); #1 check();
      cmp = ~cmp;
    end
    rst_n = 1'b0; #1 check();
    @(posedge clk); #1 check();
    rst_n = 1'b1;
    for (cycle = 0; cycle < 5; cycle++) begin
      @(negedge clk); #1 check();
    end
    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $finish;
  end
endmodule
