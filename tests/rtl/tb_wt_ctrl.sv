// Self-checking bench of the witness-therm controller (wt_ctrl).
//
// Around the controller: a behavioural comparator with a known offset and the signed trim
// of the interface convention (it decides on v = vin + Vos + s*k*step, plus s*0.5*step once
// cal = 0; s = +1 when trs = 1), evaluating 2 us after clk_cmp rises and resetting 1 us
// after it falls, when its output becomes random. All voltages here are in trim steps.
//
// Three layers of checks:
//  1. A reference of the cycle table, updated at each falling edge of clk: expected cal,
//     en85, en105, flag, ready and the number of clk_cmp pulses in the half-cycle; the
//     trim is checked against the code found by a linear scan of the offset (not by a
//     binary search): during the search the bits above the one under test are the final
//     code's, the bit under test is set and those below are clear.
//  2. Properties at every change: no unknown output once reset has been asserted, en85 and
//     en105 never both on, taps open while cal = 1, FLAG low while READY is low, clk_cmp
//     high only while clk is high and rising only with clk, outputs changing only just
//     after a falling edge of clk (or on reset).
//  3. Scenarios with directed expectations: both offset signs and saturation, SEL changes
//     while running, during a calibration and during the settle cycles, a missing vld in
//     the search, in the trip decisions and in a periodic recalibration, a comparator that
//     never decides, reset asserted in the middle of a decision, the periodic
//     recalibration after 2^14 cycles with READY and FLAG held across it.
// Prints "failures = N" and "unknown_outputs = N", then PASS when both are 0.

`timescale 1ns / 1ps

module tb_wt_ctrl;

  localparam real TCLK = 100_000.0;     // 100 us in ns
  localparam int  NREC = 16384;         // cycles between calibrations
  localparam real T_EVAL = 2_000.0;     // comparator decision after clk_cmp rises
  localparam real T_RST = 1_000.0;      // comparator reset after clk_cmp falls
  localparam real T_CHK = 5_000.0;      // outputs checked this long after a falling edge

  logic clk = 1'b0, rst_n = 1'b1, sel = 1'b0, cmp = 1'b1, vld = 1'b0;
  wire  clk_cmp, cal, en85, en105, trs, flag, ready;
  wire  [4:0] tr;

  wt_ctrl dut (.clk(clk), .rst_n(rst_n), .sel(sel), .cmp(cmp), .vld(vld),
               .clk_cmp(clk_cmp), .cal(cal), .en85(en85), .en105(en105), .tr(tr),
               .trs(trs), .flag(flag), .ready(ready));

  always #(TCLK / 2.0) clk = ~clk;      // first rising edge at 50 us

  int failures = 0;
  int unknown_outputs = 0;
  bit armed = 1'b0;                     // set once reset has been asserted

  // Any output unknown (X or Z): the reduction of the outputs is then unknown.
  function automatic bit outs_unknown();
    return (^{clk_cmp, cal, en85, en105, tr, trs, flag, ready}) === 1'bx;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("ERROR at %0.1f us: %s", $realtime / 1000.0, what);
  endtask

  // ------------------------------------------------------------------------------------
  // Behavioural comparator
  // ------------------------------------------------------------------------------------
  real vos   = 0.0;      // offset, steps
  real vin85 = 0.0;      // v(t85) - VREF, steps
  real vin105 = 0.0;     // v(t105) - VREF, steps
  int  drop_vld = 0;     // the next drop_vld decisions come without vld
  bit  dead = 1'b0;      // never decides
  int  seed = 7;

  int  n_pulse = 0;      // clk_cmp pulses since the last falling edge of clk
  bit  g_vld = 1'b0;     // vld given in the last decision
  bit  g_cmp = 1'b0;     // cmp given in the last decision
  int  g_tap = 0;        // tap measured by the last decision: 0 cal, 85, 105, -1 floating
  realtime t_rise = 0;   // last rising edge of clk
  realtime t_fall = 0;   // last falling edge of clk

  // Which input the comparator sees: 0 shorted (cal), 85 or 105 a tap, -1 floating.
  function automatic int comp_tap();
    if (cal) return 0;
    else if (en85 && !en105) return 85;
    else if (en105 && !en85) return 105;
    else return -1;
  endfunction

  function automatic real comp_in();
    real v, s;
    s = trs ? 1.0 : -1.0;
    case (comp_tap())
      85:      v = vin85;
      105:     v = vin105;
      default: v = 0.0;
    endcase
    return v + vos + s * real'(tr) + (cal ? 0.0 : 0.5 * s);
  endfunction

  always @(posedge clk) t_rise = $realtime;

  always @(posedge clk_cmp) begin
    real v;
    if (armed) begin
      n_pulse++;
      if (clk !== 1'b1) fail("clk_cmp rose while clk is low");
    end
    #(1.0);
    if (armed && $realtime - t_rise > 3.0) fail("clk_cmp rose away from a rising edge of clk");
    #(T_EVAL - 1.0);
    if (clk_cmp === 1'b1) begin
      v = comp_in();
      g_tap = comp_tap();
      if (g_tap < 0) fail("comparator input floating: cal = 0 and no single tap on");
      g_cmp = (v > 0.0);
      if (dead || drop_vld > 0) begin
        if (drop_vld > 0) drop_vld--;
        g_vld = 1'b0;
      end else begin
        g_vld = 1'b1;
        cmp = g_cmp;
        vld = 1'b1;
      end
    end
  end

  always @(negedge clk_cmp) begin
    #(T_RST);
    vld = 1'b0;
    cmp = $urandom(seed) & 1;   // the controller must have sampled at the falling edge
  end

  // ------------------------------------------------------------------------------------
  // Reference of the cycle table, at each falling edge of clk
  // ------------------------------------------------------------------------------------
  bit [1:0] r_rs = 2'b00;   // reset release
  bit [1:0] r_ss = 2'b00;   // SEL synchroniser
  bit       r_tap = 1'b0;   // setting measured
  int       r_cyc = 0;
  bit       r_flag = 1'b0, r_ready = 1'b0;
  bit       r_d0 = 1'b0;    // sign decision of the present calibration
  int       r_code = 0;     // its expected final code (linear scan)
  bit       rst_hit = 1'b0; // reset asserted during this half-cycle
  int       n_ready_rise = 0;
  bit       r_warm = 1'b0;  // the comparator clocks in the decision cycles after the first out of reset

  // The controller's cycle table: sign decision, last search bit, tap on, settle, trip.
  localparam int R_FIRST = 4, R_LAST = 9, R_TAP = 10, R_SETTLE = 11, R_TRIP = 12;

  function automatic bit r_dec(input int c);
    return (c >= R_FIRST && c <= R_LAST) || c >= R_TRIP;
  endfunction

  // Largest code whose decision still equals d0 (what the search must find).
  function automatic int scan_code(input real vo, input bit d0);
    int k;
    real s;
    s = d0 ? -1.0 : 1.0;
    scan_code = 0;
    for (k = 0; k < 32; k++)
      if (((vo + s * real'(k)) > 0.0) == d0) scan_code = k;
      else break;
  endfunction

  always @(negedge rst_n) begin
    r_rs = 2'b00;
    rst_hit = 1'b1;
    r_cyc = 0; r_tap = 1'b0; r_ss = 2'b00; r_flag = 1'b0; r_ready = 1'b0; r_warm = 1'b0;
    #(100.0);
    if (!rst_n) check_outputs("reset asserted");
  end

  always @(negedge clk) begin
    bit dec, miss, chg;
    int inc, nxt;
    t_fall = $realtime;
    if (armed) begin
      if (r_rs[1] == 1'b0) begin
        // The controller is held in reset through this edge.
        if (n_pulse != 0 && !rst_hit) fail("clk_cmp pulsed in reset");
        r_cyc = 0; r_tap = 1'b0; r_ss = 2'b00; r_flag = 1'b0; r_ready = 1'b0; r_warm = 1'b0;
      end else begin
        dec = r_dec(r_cyc);
        if (!rst_hit && n_pulse != ((r_warm && dec) ? 1 : 0))
          fail($sformatf("cycle %0d: %0d clk_cmp pulses, expected %0d", r_cyc, n_pulse,
                         (r_warm && dec) ? 1 : 0));
        r_warm = 1'b1;
        miss = dec && !g_vld;
        chg = (r_ss[1] != r_tap);
        inc = (r_cyc + 1) % NREC;
        nxt = miss ? 0 : (chg && inc >= R_TAP) ? R_SETTLE : inc;
        if (dec && !miss && r_cyc == R_FIRST) begin
          r_d0 = (vos > 0.0);
          if (g_cmp != r_d0) fail("sign decision differs from the offset's sign");
          r_code = scan_code(vos, r_d0);
        end
        if (miss || chg) begin
          r_flag = 1'b0; r_ready = 1'b0;
        end else if (dec && r_cyc >= R_TRIP) begin
          if (g_tap != (r_tap ? 105 : 85)) fail("trip decision taken on the wrong tap");
          r_flag = g_cmp;
          if (!r_ready) n_ready_rise++;
          r_ready = 1'b1;
        end
        r_tap = r_ss[1];
        r_ss = {r_ss[0], sel};
        r_cyc = nxt;
      end
      r_rs = {r_rs[0], rst_n};
    end
    n_pulse = 0;
    g_vld = 1'b0;
    rst_hit = 1'b0;
    #(T_CHK);
    if (armed && rst_n) check_outputs($sformatf("cycle %0d", r_cyc));
  end

  task automatic check_outputs(input string where);
    bit [4:0] e_tr;
    bit e_trs;
    int b;
    if (outs_unknown()) return;  // counted apart
    if (cal !== (r_cyc < R_TAP)) fail($sformatf("%s: cal = %b", where, cal));
    if (en85 !== (r_cyc >= R_TAP && !r_tap)) fail($sformatf("%s: en85 = %b", where, en85));
    if (en105 !== (r_cyc >= R_TAP && r_tap)) fail($sformatf("%s: en105 = %b", where, en105));
    if (ready !== r_ready) fail($sformatf("%s: ready = %b, expected %b", where, ready, r_ready));
    if (flag !== r_flag) fail($sformatf("%s: flag = %b, expected %b", where, flag, r_flag));
    if (r_cyc <= R_FIRST) begin
      e_tr = 5'd0; e_trs = 1'b0;
    end else if (r_cyc <= R_LAST) begin
      b = R_LAST - r_cyc;
      e_tr = (5'(r_code) >> (b + 1)) << (b + 1);
      e_tr[b] = 1'b1;
      e_trs = ~r_d0;
    end else begin
      e_tr = 5'(r_code); e_trs = ~r_d0;
    end
    if (tr !== e_tr || trs !== e_trs)
      fail($sformatf("%s: tr = %0d trs = %b, expected %0d %b", where, tr, trs, e_tr, e_trs));
  endtask

  // ------------------------------------------------------------------------------------
  // Properties at every change of an output
  // ------------------------------------------------------------------------------------
  // Each is judged 1 ns after a change: a gate netlist without delays passes through
  // orders of zero-time events (a delta cycle) that are no state of the circuit.
  always @(clk_cmp, cal, en85, en105, tr, trs, flag, ready) begin
    if (armed) begin
      #(1.0);
      if (outs_unknown()) begin
        unknown_outputs++;
        fail($sformatf("unknown output: clk_cmp %b cal %b en85 %b en105 %b tr %b trs %b flag %b ready %b",
                       clk_cmp, cal, en85, en105, tr, trs, flag, ready));
      end
      if (en85 === 1'b1 && en105 === 1'b1) fail("both taps on");
      if (cal === 1'b1 && (en85 === 1'b1 || en105 === 1'b1)) fail("a tap on during cal");
      if (ready === 1'b0 && flag === 1'b1) fail("flag high while ready is low");
      if (clk_cmp === 1'b1 && clk !== 1'b1) fail("clk_cmp high while clk is low");
    end
  end

  always @(cal, en85, en105, tr, trs, flag, ready) begin
    if (armed && rst_n && r_rs[1] && ($realtime - t_fall > 2_000.0 || clk !== 1'b0))
      fail("an output changed away from a falling edge of clk");
  end

  // ------------------------------------------------------------------------------------
  // Scenario helpers
  // ------------------------------------------------------------------------------------
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Change SEL at an arbitrary point in the high phase (away from the sampling edge).
  task automatic set_sel(input bit v);
    @(posedge clk);
    #(20_000.0);
    sel = v;
  endtask

  task automatic wait_ready(input int max_cycles, input string what);
    int n;
    n = 0;
    while (ready !== 1'b1 && n < max_cycles) begin
      @(posedge clk);
      n++;
    end
    if (ready !== 1'b1) fail($sformatf("%s: READY not high after %0d cycles", what, max_cycles));
  endtask

  task automatic expect_state(input bit e_ready, input bit e_flag, input string what);
    if (ready !== e_ready || flag !== e_flag)
      fail($sformatf("%s: ready %b flag %b, expected %b %b", what, ready, flag, e_ready, e_flag));
  endtask

  task automatic expect_trim(input int code, input bit sign, input string what);
    if (tr !== 5'(code) || trs !== sign)
      fail($sformatf("%s: tr = %0d trs = %b, expected %0d %b", what, tr, trs, code, sign));
  endtask

  // Residual offset after calibration, with the half unit on: within half a step.
  task automatic expect_residual(input string what);
    real s, r;
    s = trs ? 1.0 : -1.0;
    r = vos + s * real'(tr) + 0.5 * s;
    if (tr != 5'd31 && (r >= 0.5 || r < -0.5))
      fail($sformatf("%s: residual %0.3f step outside [-0.5, 0.5)", what, r));
  endtask

  // ------------------------------------------------------------------------------------
  // Scenarios
  // ------------------------------------------------------------------------------------
  initial begin
    int n, t0;
    bit seen_low;
    $display("tb_wt_ctrl: controller bench");

    // ---- 1. Power-up: reset asserted, outputs defined and safe ----
    sel = 1'b0; vos = 7.3; vin85 = 3.0; vin105 = -3.0;
    #1;
    rst_n = 1'b0;
    armed = 1'b1;
    #(100.0);
    expect_state(1'b0, 1'b0, "in reset");
    if (cal !== 1'b1 || en85 !== 1'b0 || en105 !== 1'b0 || clk_cmp !== 1'b0)
      fail("reset: cal/taps/clk_cmp not in the safe state");
    expect_trim(0, 1'b0, "in reset");
    #(330_000.0);
    rst_n = 1'b1;

    // ---- 2. Positive offset: code 7, trs 0; the 85 C tap hot ----
    wait_ready(30, "first calibration");
    expect_trim(7, 1'b0, "offset +7.3");
    expect_residual("offset +7.3");
    if (en85 !== 1'b1) fail("85 C tap not on after calibration");
    expect_state(1'b1, 1'b1, "85 C tap hot");
    cycles(5);
    vin85 = -3.0;
    cycles(2);
    expect_state(1'b1, 1'b0, "85 C tap cool");

    // ---- 3. SEL change while running: old FLAG discarded, new tap measured ----
    vin105 = 3.0;
    set_sel(1'b1);
    seen_low = 1'b0;
    n = 0;
    while (n < 10 && !(seen_low && ready === 1'b1)) begin
      @(negedge clk); #(T_CHK);
      if (ready === 1'b0) seen_low = 1'b1;
      n++;
    end
    if (!seen_low) fail("SEL change: READY never dropped");
    if (ready !== 1'b1) fail("SEL change: READY did not return");
    if (n > 5) fail($sformatf("SEL change: %0d cycles to the new flag, at most 5 expected", n));
    if (en105 !== 1'b1 || en85 !== 1'b0) fail("SEL change: 105 C tap not selected");
    expect_state(1'b1, 1'b1, "105 C tap hot after SEL change");

    // ---- 4. Missing vld in a trip decision: calibration restarts, READY low ----
    drop_vld = 1;
    cycles(2);
    #(T_CHK);
    expect_state(1'b0, 1'b0, "missing vld in a trip decision");
    if (cal !== 1'b1) fail("missing vld in a trip decision: no recalibration");
    wait_ready(20, "recalibration after a missing vld");
    expect_trim(7, 1'b0, "offset +7.3 again");

    // ---- 5. Reset in the middle of a decision; negative offset ----
    vos = -12.6;
    rst_n = 1'b0;
    #(1.0);
    rst_n = 1'b1;
    cycles(9);                     // into the search
    @(posedge clk); #(10_000.0);   // clk_cmp is high now
    if (clk_cmp !== 1'b1) fail("reset test: no decision in progress");
    rst_n = 1'b0;
    #(50.0);
    if (clk_cmp !== 1'b0) fail("reset in a decision: clk_cmp not low at once");
    if (cal !== 1'b1 || en85 !== 1'b0 || en105 !== 1'b0 || ready !== 1'b0 || flag !== 1'b0 ||
        tr !== 5'd0 || trs !== 1'b0)
      fail("reset in a decision: outputs not in the safe state at once");
    #(150_000.0);
    rst_n = 1'b1;
    wait_ready(30, "calibration with a negative offset");
    expect_trim(12, 1'b1, "offset -12.6");
    expect_residual("offset -12.6");
    expect_state(1'b1, 1'b1, "105 C tap hot");

    // ---- 6. Missing vld in the search: restart from cycle 0 ----
    vos = 4.9;
    rst_n = 1'b0; #(1_000.0); rst_n = 1'b1;
    cycles(10);                    // in the search
    drop_vld = 1;
    cycles(3);
    if (cal !== 1'b1 || tr !== 5'd0) fail("missing vld in the search: no restart");
    wait_ready(30, "calibration after a missing vld in the search");
    expect_trim(4, 1'b0, "offset +4.9");
    expect_residual("offset +4.9");

    // ---- 7. SEL change during a calibration, then during the settle cycles ----
    vin85 = 2.0; vin105 = -2.0;
    rst_n = 1'b0; #(1_000.0); rst_n = 1'b1;
    cycles(8);
    set_sel(1'b0);                 // in the search: the new tap goes on at cycle 10
    wait_ready(30, "SEL change during a calibration");
    if (en85 !== 1'b1) fail("SEL change during a calibration: 85 C tap not on");
    expect_state(1'b1, 1'b1, "85 C tap hot after a SEL change in calibration");
    rst_n = 1'b0; #(1_000.0); rst_n = 1'b1;
    // cycle 9 is the only one with cal = 1 and tr[0] set (bit 0 under test);
    // the change reaches the controller through the synchroniser in cycle 11
    @(posedge clk);
    while (!(cal === 1'b1 && tr[0] === 1'b1)) @(posedge clk);
    #(20_000.0);
    sel = 1'b1;
    wait_ready(10, "SEL change during the settle cycles");
    if (en105 !== 1'b1) fail("SEL change during the settle cycles: 105 C tap not on");
    expect_state(1'b1, 1'b0, "105 C tap cool after a SEL change while settling");

    // ---- 8. A SEL pulse undone before the tap was measured ----
    set_sel(1'b0);
    cycles(1);
    sel = 1'b1;
    cycles(8);
    expect_state(1'b1, 1'b0, "SEL back to 105 C");
    if (en105 !== 1'b1) fail("SEL pulse: 105 C tap not on at the end");

    // ---- 9. Periodic recalibration: READY and FLAG held, offset drifted ----
    vin105 = 2.0;
    cycles(2);
    expect_state(1'b1, 1'b1, "before recalibration");
    n = 0;
    while (cal !== 1'b1 && n < NREC + 10) begin
      @(posedge clk);
      n++;
    end
    if (cal !== 1'b1) fail("no periodic recalibration");
    $display("periodic recalibration after %0d cycles", n);
    vos = -20.2;                   // drift in the settling cycles: the held trim is 33 steps off
    repeat (14) begin
      @(posedge clk);
      expect_state(1'b1, 1'b1, "during the periodic recalibration");
    end
    cycles(2);
    expect_trim(20, 1'b1, "offset -20.2 after recalibration");
    expect_residual("offset -20.2");
    expect_state(1'b1, 1'b1, "after the periodic recalibration");

    // ---- 10. SEL change and a missing vld inside a periodic recalibration ----
    vin85 = -2.0;
    while (cal !== 1'b1) @(posedge clk);
    cycles(3);
    set_sel(1'b0);
    cycles(3);
    expect_state(1'b0, 1'b0, "SEL change in a periodic recalibration");
    wait_ready(20, "SEL change in a periodic recalibration");
    expect_state(1'b1, 1'b0, "85 C tap cool after the recalibration");
    vos = 1.2;
    while (cal !== 1'b1) @(posedge clk);
    cycles(8);
    drop_vld = 1;
    cycles(3);
    expect_state(1'b0, 1'b0, "missing vld in a periodic recalibration");
    wait_ready(30, "after a missing vld in a periodic recalibration");
    expect_trim(1, 1'b0, "offset +1.2");

    // ---- 11. Saturation ----
    vos = 40.0;
    rst_n = 1'b0; #(1_000.0); rst_n = 1'b1;
    wait_ready(30, "saturated offset");
    expect_trim(31, 1'b0, "offset +40");

    // ---- 12. A comparator that never decides: safe state kept ----
    dead = 1'b1;
    rst_n = 1'b0; #(1_000.0); rst_n = 1'b1;
    repeat (100) begin
      @(posedge clk);
      if (ready !== 1'b0 || flag !== 1'b0) fail("dead comparator: ready or flag high");
      if (en85 === 1'b1 || en105 === 1'b1) fail("dead comparator: a tap on");
    end
    dead = 1'b0;
    wait_ready(30, "comparator recovered");

    cycles(3);
    $display("ready rose %0d times", n_ready_rise);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures == 0 && unknown_outputs == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  // A bound on the whole run (about 3.3 s of simulated time).
  initial begin
    #(70_000.0 * TCLK);
    fail("time-out");
    $display("failures = %0d", failures);
    $display("FAIL");
    $finish;
  end

endmodule
