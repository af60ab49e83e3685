// witness-therm controller: the SEL-change case (second design review, case 2).
// The die sits at 95 C: the 85 C tap reads hot (cmp = 1), the 105 C tap cool (cmp = 0).
// The comparator is behavioural, with an offset of +7.3 trim steps, so the calibration
// has a real search to do. After the first calibration FLAG = 1 (85 C setting). The run
// goes on to the periodic recalibration (2^14 cycles), and in its second cycle the host
// sets SEL = 1 (105 C). SEL is asynchronous and passes a two-flop synchroniser before
// the FLAG register, so FLAG answers it at the third falling edge after the change
// (at most 250 us);
// from there on FLAG must never be 1 (no decision on the new tap says hot), and READY
// must rise again with FLAG = 0 once the new tap is measured.
// Prints stale_flags (samples with FLAG = 1 from the third falling edge after the
// change on), early_flags (samples with FLAG = 1 within the synchroniser's latency),
// ready_again (0 or 1), flag_before (FLAG just before the change, expected 1).
`timescale 1ns / 1ps
module sel_change_case;
  logic clk = 1'b0, rst_n = 1'bx, sel = 1'b0;
  logic clk_cmp, cal, en85, en105, trs, flag, ready;
  logic [4:0] tr;
  logic cmp = 1'b0, vld = 1'b0;
  integer stale = 0, early = 0, ready_again = 0, flag_before = -1, cycle;
  real offset_steps = 7.3, input_steps;

  wt_ctrl dut (.clk, .rst_n, .sel, .cmp, .vld, .clk_cmp, .cal, .en85, .en105, .tr, .trs, .flag, .ready);

  always #50000 clk = ~clk;  // 10 kHz

  // Behavioural comparator: decides on the rising edge of clk_cmp, valid until it falls.
  always @(posedge clk_cmp) begin
    if (cal) input_steps = 0.0;
    else if (en85) input_steps = 30.0;     // 95 C against the 85 C tap: hot
    else if (en105) input_steps = -30.0;   // 95 C against the 105 C tap: cool
    else input_steps = -100.0;             // no input connected: a cool reading
    cmp <= (input_steps + offset_steps + (trs ? 1.0 : -1.0) * tr > 0.0);
    vld <= 1'b1;
  end
  always @(negedge clk_cmp) #1000 vld <= 1'b0;

  initial begin
    #10 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    // to the second cycle of the periodic recalibration
    wait (dut.cyc == 14'd16383);
    wait (dut.cyc == 14'd1);
    @(posedge clk); #1 flag_before = flag;
    sel = 1'b1;
    repeat (3) begin
      #1 if (flag === 1'b1) early = early + 1;
      @(negedge clk);
    end
    #1;
    for (cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk); #1 if (flag === 1'b1) stale = stale + 1;
      if (ready === 1'b1 && flag === 1'b0) ready_again = 1;
      @(negedge clk); #1 if (flag === 1'b1) stale = stale + 1;
    end
    $display("stale_flags = %0d", stale);
    $display("early_flags = %0d", early);
    $display("ready_again = %0d", ready_again);
    $display("flag_before = %0d", flag_before);
    $finish;
  end
endmodule
