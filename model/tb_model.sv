// The model's trip bench (run by model/extract.py in Icarus): the whole IP as its real-number
// model (model/wt_model.sv: the fitted analog equations and the controller's RTL).
//
// Parameters: wt_model_params.svh, written by model/extract.py into the run's folder from
// the block runs of one corner and sample (P_* localparams; P_LO85, P_HI85, P_LO105, P_HI105
// the sweep windows, each a few C about the fitted equations' own crossing).
//
// 1. Trip sweeps, one a setting: at each temperature of the window, 0.01 C apart upwards,
//    a power-up (reset held 2 cycles, released), the controller's calibration at that
//    temperature, READY, then two trip decisions; FLAG after the second. The trip is the
//    middle of the first 0.01 C step where FLAG goes from 0 to 1 (as the transistor trip
//    bench brackets it). A later fall of FLAG to 0 with the same trim code as at the step
//    before counts in `flips` (it must be 0 without noise: at a fixed trim the decision
//    rises with temperature once); a fall where the calibration found another code counts
//    in `code_flips`: a part whose trimmed residual sits at a half-step boundary near its
//    trip takes one code or the next as the temperature moves, and its trip moves by up to
//    a step between them (as the circuit's does when it recalibrates). FLAG must be 1 again
//    at the window's hot end, or the bench fails.
// 2. The same sweep on a second copy of the IP whose comparator has the noise estimate
//    (a seeded normal draw a decision): noise_band_c is the width of the band where its
//    FLAG is not yet steady (last temperature with FLAG = 0 less the first with FLAG = 1;
//    0 or below when it switches once).
// 3. Calibrated at 0 C and decided at the 105 C setting: a power-up at 0 C, then the
//    temperature rises 0.02 C a cycle (one decision a cycle) with no recalibration in
//    between; t105_cal0_c is where FLAG first rises. Then the temperature is held half
//    way between t105_cal0_c and t105_c, where the trim from 0 C gives the wrong answer,
//    until the periodic recalibration (2^14 cycles after the last) has searched the trim
//    again at that temperature: recal_restores = 1 when FLAG then is right.
// Prints name = number lines; a READY that never rises is a failure (model_failed, and
// $fatal).

`timescale 1ns / 1ps

module tb_model;

  `include "wt_model_params.svh"

  localparam real TCLK = 100_000.0;   // ns: 10 kHz
  localparam real DT_SWEEP = 0.01;    // C
  localparam real DT_RAMP = 0.02;     // C a cycle

  real  temp_c = 27.0;
  logic clk = 1'b0, rst_n = 1'b0, sel = 1'b0;
  wire  flag, ready, flag_n, ready_n;

  always #(TCLK / 2.0) clk = ~clk;

  wt_model #(
      .VG0(P_VG0), .VBE1_R(P_VBE1_R), .ETA(P_ETA), .NEFF(P_NEFF),
      .G85(P_G85), .GTC85(P_GTC85), .G105(P_G105), .GTC105(P_GTC105),
      .TM_C(P_TM_C), .VOS_MV(P_VOS_MV), .STEP_MV(P_STEP_MV), .STEP_TC(P_STEP_TC),
      .NOISE_UV(0.0)
  ) dut (.temp_c(temp_c), .clk(clk), .rst_n(rst_n), .sel(sel), .flag(flag), .ready(ready));

  wt_model #(
      .VG0(P_VG0), .VBE1_R(P_VBE1_R), .ETA(P_ETA), .NEFF(P_NEFF),
      .G85(P_G85), .GTC85(P_GTC85), .G105(P_G105), .GTC105(P_GTC105),
      .TM_C(P_TM_C), .VOS_MV(P_VOS_MV), .STEP_MV(P_STEP_MV), .STEP_TC(P_STEP_TC),
      .NOISE_UV(P_NOISE_UV), .SEED(P_SEED)
  ) dut_n (.temp_c(temp_c), .clk(clk), .rst_n(rst_n), .sel(sel), .flag(flag_n), .ready(ready_n));

  // A power-up at temperature t with setting s: reset held two cycles, then released;
  // returns once both copies are READY and have made two trip decisions.
  task automatic power_up(input real t, input bit s);
    int n;
    rst_n = 1'b0;
    temp_c = t;
    sel = s;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    n = 0;
    while (!(ready === 1'b1 && ready_n === 1'b1)) begin
      @(negedge clk);
      n++;
      if (n > 40) begin
        $display("model_failed: READY did not rise within 40 cycles at %.2f C, SEL %0d", t, s);
        $fatal(1);
      end
    end
    repeat (2) @(negedge clk);
    #1;
  endtask

  task automatic sweep(input bit s, input real lo, input real hi, output real trip,
                       output int flips, output int code_flips, output real band);
    real t, first1, last0;
    bit  prev, seen1;
    logic [5:0] code, prev_code;
    trip = -1.0;
    flips = 0;
    code_flips = 0;
    seen1 = 1'b0;
    prev = 1'b0;
    first1 = 1e9;
    last0 = -1e9;
    for (int k = 0; lo + k * DT_SWEEP <= hi; k++) begin
      t = lo + k * DT_SWEEP;
      power_up(t, s);
      code = {dut.trs, dut.tr};
      if (k == 0 && flag !== 1'b0) begin
        $display("model_failed: FLAG = %b at the window's cold end, %.2f C (SEL %0d)", flag, t, s);
        $fatal(1);
      end
      if (flag === 1'b1 && !seen1) begin
        trip = t - DT_SWEEP / 2.0;
        seen1 = 1'b1;
      end else if (seen1 && prev === 1'b1 && flag !== 1'b1) begin
        if (code === prev_code) flips++;
        else code_flips++;
      end
      prev = flag;
      prev_code = code;
      if (flag_n === 1'b1 && t < first1) first1 = t;
      if (flag_n === 1'b0) last0 = t;
    end
    if (!seen1) begin
      $display("model_failed: FLAG never rose in %.2f to %.2f C (SEL %0d)", lo, hi, s);
      $fatal(1);
    end
    // a fall at a changed code moves the trip by a step at most, well inside the window:
    // FLAG must be up again at its hot end
    if (prev !== 1'b1) begin
      $display("model_failed: FLAG low at the window's hot end, %.2f C (SEL %0d)", hi, s);
      $fatal(1);
    end
    band = last0 - first1;
  endtask

  real t85, t105, band85, band105, t_cal0, t_hold;
  int  flips85, flips105, cflips85, cflips105, cycles;
  bit  want;

  initial begin
    sweep(1'b0, P_LO85, P_HI85, t85, flips85, cflips85, band85);
    sweep(1'b1, P_LO105, P_HI105, t105, flips105, cflips105, band105);

    // calibrated at 0 C, decided while the temperature rises
    power_up(0.0, 1'b1);
    cycles = 0;
    t_cal0 = -1.0;
    while (temp_c < P_HI105 + 10.0 && t_cal0 < 0.0) begin
      @(negedge clk);
      #1;
      cycles++;
      if (flag === 1'b1) t_cal0 = temp_c;
      temp_c = temp_c + DT_RAMP;
    end
    if (t_cal0 < 0.0) begin
      $display("model_failed: calibrated at 0 C, FLAG never rose up to %.2f C", temp_c);
      $fatal(1);
    end
    // held where the two trims disagree, until a periodic recalibration has run
    t_hold = 0.5 * (t_cal0 + t105);
    temp_c = t_hold;
    want = (t_hold > t105);
    repeat (16384 - cycles + 20) @(negedge clk);
    #1;

    $display("t85_c = %.3f", t85);
    $display("t105_c = %.3f", t105);
    $display("flips = %0d", flips85 + flips105);
    $display("code_flips = %0d", cflips85 + cflips105);
    $display("noise_band85_c = %.3f", band85);
    $display("noise_band105_c = %.3f", band105);
    $display("t105_cal0_c = %.3f", t_cal0);
    $display("cal0_shift_c = %.3f", t_cal0 - t105);
    $display("recal_hold_c = %.3f", t_hold);
    $display("recal_restores = %0d", (ready === 1'b1 && flag === want) ? 1 : 0);
    $display("model_done = 1");
    $finish;
  end

endmodule
