// witness-therm controller: the sign-off bench around the real-number model (row logic_bench).
//
// The controller's RTL (rtl/wt_ctrl.sv) drives the comparator's clock, cal, the taps and the
// trim of NM instances of the model's analog part (model/wt_model.sv, wt_analog_model), each
// with its own parameter set (offset, trim step and its TC, taps, noise); all see the same
// temperature, and the bench routes the cmp and vld of one of them (sc) to the controller,
// through an interposer that can drop vld for chosen decisions. sc changes only while reset
// is held. Voltages in mV, temperatures in C, as in the model.
//
// Three layers of checks, counted in 'checks' and 'failures':
//  1. The cycle table of docs/controller.md, kept by the bench at every falling edge of clk
//     from rst_n, sel and the cmp and vld it gave: cal, en85, en105, READY and FLAG after
//     each edge, one clk_cmp pulse in each search and trip cycle and none in the others,
//     the trim cleared in cycles 0 to 4 and equal to the reference code from cycle 10 on.
//  2. The model's equations, recomputed here: each calibration's code and sign against a
//     linear scan for the code that leaves the smallest residual (half unit included) at
//     the temperature of the search; the residual within half a step (plus 0.01 mV) where
//     the offset is in the trim's range, code 31 with the right sign beyond it; at every
//     trip decision the comparator's input is the selected tap's v(tap) - VREF, and every
//     noiseless decision equals the sign of the bench's own sum; the trip's crossing solved
//     from the same equations (bisection), FLAG checked 0.5 C either side and on a ramp of
//     0.1 C a decision across it, up and down.
//  3. Directed scenarios: power-up (READY at the 15th falling edge after rst_n rises, no
//     unknown output from the first reset on, FLAG low until READY), offsets of both signs,
//     in range at the trim's ends and beyond them, a missing vld in the sign decision, in a
//     search bit, in a trip decision and in a periodic recalibration, a comparator that
//     never decides, reset asserted while the comparator evaluates in the search, SEL
//     changes while running, in a calibration, in the settle cycles and in a periodic
//     recalibration, three periodic recalibrations (2^14 cycles) with READY and FLAG held,
//     one after a temperature change that moves the code (STEP_TC nonzero), the trip at
//     both settings with tap gains placed near 85 and 105 C and with the model's default
//     taps, and one instance with the comparator's noise (200 uV rms).
// Prints 'checks = N', 'calibrations = N', 'unknown_outputs = N', 'ready_us = N' and
// 'failures = N', then PASS when failures is 0 (FAIL otherwise).

`timescale 1ns / 1ps

module ctrl_bench;

  localparam real TCLK   = 100_000.0;  // 10 kHz
  localparam int  NREC   = 16384;      // cycles between calibrations
  localparam real T_DEC  = 10_000.0;   // model: decision 10 us after clk_cmp rises
  localparam real T_RST  = 1_000.0;    // model: vld falls 1 us after clk_cmp falls
  localparam real T_CHK  = 5_000.0;    // outputs checked 5 us after a falling edge
  localparam int  NM     = 10;         // model instances

  // Core parameters, the model's defaults, passed to every instance and used by the
  // bench's own equations below.
  localparam real VG0 = 1.17, VBE1_R = 0.62, ETA = 3.5, NEFF = 8.0, TM_C = 95.0;

  // Tap gains placed near the specification's trips (85 and 105 C with the core above);
  // the exact crossings are solved below from the same equations.
  localparam real GA85 = 7.79, GA105 = 6.76;

  // ---- Parameter sets of the instances ----
  //   0  +7.3 mV,  step 1.12 mV      power-up, trips at both settings, SEL changes, lost vld
  //   1  -11.6 mV, step 1.27 mV      negative offset, reset in the search, lost vld in search
  //   2  +45.0 mV, step 1.20 mV      beyond the trim's end: code 31, trs 0
  //   3  -38.5 mV, step 1.05 mV      beyond the trim's end: code 31, trs 1
  //   4  +31.3 mV, step 1.00 mV      in range at the end: code 31, trs 0
  //   5  -30.9 mV, step 1.00 mV      in range near the end: code 30, trs 1
  //   6  +20.3 mV, step 1.15 mV at 95 C, STEP_TC 0.002/K: 1.02 mV at 40 C, 1.21 at 120 C;
  //      periodic recalibrations, the code moves with temperature
  //   7  +0.4 mV,  step 1.00 mV      code 0, trs 0
  //   8  -3.6 mV,  step 1.10 mV      the model's default taps (G85 9.0, G105 8.5), GTC85 2e-4
  //   9  +9.0 mV,  step 1.20 mV      noise 200 uV rms (comp_noise's estimate), seed 5
  function automatic real p_vos(input int i);
    case (i)
      0: return 7.3;    1: return -11.6;  2: return 45.0;  3: return -38.5;  4: return 31.3;
      5: return -30.9;  6: return 20.3;   7: return 0.4;   8: return -3.6;   default: return 9.0;
    endcase
  endfunction
  function automatic real p_step(input int i);
    case (i)
      0: return 1.12;  1: return 1.27;  2: return 1.20;  3: return 1.05;  6: return 1.15;
      8: return 1.10;  9: return 1.20;  default: return 1.00;
    endcase
  endfunction
  function automatic real p_steptc(input int i);
    return (i == 6) ? 0.002 : 0.0;
  endfunction
  function automatic real p_g85(input int i);
    return (i == 8) ? 9.0 : GA85;
  endfunction
  function automatic real p_g105(input int i);
    return (i == 8) ? 8.5 : GA105;
  endfunction
  function automatic real p_gtc85(input int i);
    return (i == 8) ? 2e-4 : 0.0;
  endfunction
  function automatic real p_noise(input int i);
    return (i == 9) ? 200.0 : 0.0;
  endfunction

  // ---- The bench's copy of the model's equations ----
  localparam real K_Q = 8.617333262e-5, T0 = 273.15, TR = T0 + 27.0;

  function automatic real b_vbe1(input real t_c);
    real t;
    t = t_c + T0;
    return VG0 - (VG0 - VBE1_R) * t / TR - (ETA - 1.0) * K_Q * t * $ln(t / TR);
  endfunction

  // v(tap) - VREF, mV
  function automatic real b_tap(input int i, input real t_c, input bit sel105);
    real g;
    g = sel105 ? p_g105(i) : p_g85(i) * (1.0 + p_gtc85(i) * (t_c + T0 - TR));
    return 1e3 * (g * K_Q * (t_c + T0) * $ln(NEFF) - b_vbe1(t_c));
  endfunction

  function automatic real b_step(input int i, input real t_c);
    return p_step(i) * (1.0 + p_steptc(i) * (t_c - TM_C));
  endfunction

  // The comparator's decision variable on a tap with the trim k, sign trs, half unit on.
  function automatic real b_trip_v(input int i, input real t_c, input bit sel105,
                                   input int k, input bit s_trs);
    real s;
    s = s_trs ? 1.0 : -1.0;
    return b_tap(i, t_c, sel105) + p_vos(i) + s * (real'(k) + 0.5) * b_step(i, t_c);
  endfunction

  // The temperature where that variable crosses 0 (it rises with temperature).
  function automatic real b_crossing(input int i, input bit sel105, input int k,
                                     input bit s_trs);
    real lo, hi, m;
    lo = -40.0; hi = 200.0;
    repeat (60) begin
      m = 0.5 * (lo + hi);
      if (b_trip_v(i, m, sel105, k, s_trs) > 0.0) hi = m;
      else lo = m;
    end
    return 0.5 * (lo + hi);
  endfunction

  // Reference code: linear scan over both signs and codes 0..31 for the smallest residual
  // offset vos + s (k + 1/2) step, the half unit included.
  task automatic b_scan(input int i, input real t_c, output int k_best, output bit trs_best,
                        output real r_best);
    real st, r;
    st = b_step(i, t_c);
    r_best = 1e9; k_best = 0; trs_best = 1'b0;
    for (int sg = 0; sg < 2; sg++)
      for (int k = 0; k < 32; k++) begin
        r = p_vos(i) + (sg ? 1.0 : -1.0) * (real'(k) + 0.5) * st;
        if ((r < 0.0 ? -r : r) < (r_best < 0.0 ? -r_best : r_best)) begin
          r_best = r; k_best = k; trs_best = sg[0];
        end
      end
  endtask

  // ------------------------------------------------------------------------------------
  // The controller and the models
  // ------------------------------------------------------------------------------------
  logic clk = 1'b0, rst_n = 1'bx, sel = 1'b0;
  real  temp_c = 60.0;
  wire  clk_cmp, cal, en85, en105, trs, flag, ready;
  wire  [4:0] tr;
  wire  [NM-1:0] cmp_m, vld_m;
  int   sc = 0;            // the instance whose decisions reach the controller
  int   drop_n = 0;        // the next drop_n decisions reach the controller without vld
  logic vmask = 1'b0;      // vld held low for the decision in progress
  wire  cmp_c = cmp_m[sc];
  wire  vld_c = vld_m[sc] & ~vmask;

  wt_ctrl dut (.clk(clk), .rst_n(rst_n), .sel(sel), .cmp(cmp_c), .vld(vld_c),
               .clk_cmp(clk_cmp), .cal(cal), .en85(en85), .en105(en105), .tr(tr), .trs(trs),
               .flag(flag), .ready(ready));

  // What the selected instance saw at its last decision.
  real g_vin = 0.0, g_temp = 0.0;
  bit  g_cal = 1'b0, g_en85 = 1'b0, g_en105 = 1'b0, g_trs = 1'b0, g_cmp = 1'b0;
  int  g_tr = 0;

  for (genvar i = 0; i < NM; i++) begin : m
    real vin;
    wt_analog_model #(
        .VG0(VG0), .VBE1_R(VBE1_R), .ETA(ETA), .NEFF(NEFF),
        .G85(p_g85(i)), .GTC85(p_gtc85(i)), .G105(p_g105(i)), .GTC105(0.0),
        .TM_C(TM_C), .VOS_MV(p_vos(i)), .STEP_MV(p_step(i)), .STEP_TC(p_steptc(i)),
        .NOISE_UV(p_noise(i)), .SEED(5), .T_DEC(T_DEC), .T_RST(T_RST)
    ) ana (
        .temp_c(temp_c), .clk_cmp(clk_cmp), .cal(cal), .en85(en85), .en105(en105),
        .tr(tr), .trs(trs), .cmp(cmp_m[i]), .vld(vld_m[i]), .vin_mv(vin));

    always @(posedge clk_cmp) begin
      #(T_DEC + 100.0);
      if (sc == i && clk_cmp === 1'b1) begin
        g_vin = vin; g_temp = temp_c; g_cal = cal; g_en85 = en85; g_en105 = en105;
        g_tr = tr; g_trs = trs; g_cmp = cmp_m[i];
      end
    end
  end

  // The interposer: drops vld for the decisions it is told to.
  always @(posedge clk_cmp) if (drop_n > 0) begin
    drop_n--;
    vmask = 1'b1;
  end
  always @(negedge clk_cmp) if (vmask) begin
    #(T_RST + 2_000.0);
    vmask = 1'b0;
  end

  always #(TCLK / 2.0) clk = ~clk;   // rising edges at 50, 150, ... us; falling at 100, 200, ...

  // ------------------------------------------------------------------------------------
  // Counting
  // ------------------------------------------------------------------------------------
  int  failures = 0, checks = 0, unknown = 0, n_cal = 0, ready_us = -1;
  bit  armed = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("ERROR at %0.1f us: %s", $realtime / 1000.0, what);
      if (failures == 40) $display("(further errors not printed)");
    end
  endtask

  function automatic bit outs_unknown();
    return (^{clk_cmp, cal, en85, en105, tr, trs, flag, ready}) === 1'bx;
  endfunction

  // Properties at every change of an output, judged 1 ns after it.
  always @(clk_cmp, cal, en85, en105, tr, trs, flag, ready) if (armed) begin
    #(1.0);
    if (outs_unknown()) unknown++;
    check(!outs_unknown(), $sformatf("unknown output: clk_cmp %b cal %b en %b%b tr %b trs %b flag %b ready %b",
                                     clk_cmp, cal, en85, en105, tr, trs, flag, ready));
    check(!(en85 === 1'b1 && en105 === 1'b1), "both taps on");
    check(!(cal === 1'b1 && (en85 === 1'b1 || en105 === 1'b1)), "a tap on while cal = 1");
    check(!(ready === 1'b0 && flag === 1'b1), "FLAG high while READY is low");
    check(!(clk_cmp === 1'b1 && clk !== 1'b1), "clk_cmp high while clk is low");
  end

  // ------------------------------------------------------------------------------------
  // Layer 1: the cycle table, kept at every falling edge of clk
  // ------------------------------------------------------------------------------------
  localparam int R_FIRST = 4, R_LAST = 9, R_TAP = 10, R_SETTLE = 11, R_TRIP = 12;
  bit [1:0] r_rs = 2'b00, r_ss = 2'b00;
  bit       r_tap = 1'b0, r_flag = 1'b0, r_ready = 1'b0;
  int       r_cyc = 0;
  int       r_k = 0;          // reference code of the last calibration ...
  bit       r_trs = 1'b0;     // ... and its sign
  bit       r_have = 1'b0;    // a calibration has been checked since the last restart
  real      r_tcal = 0.0;     // temperature of the present search
  bit       rst_hit = 1'b0;   // reset asserted during the present half-cycle
  int       n_pulse = 0;      // clk_cmp pulses since the last falling edge
  int       n_edge = 0;       // falling edges since the bench's start
  bit       cal_due = 1'b0;   // the search has just ended: check the code
  int       tol_code = 0;     // accepted distance from the reference code (noise: 1)

  always @(posedge clk_cmp) n_pulse++;

  function automatic bit r_dec(input int c);
    return (c >= R_FIRST && c <= R_LAST) || c >= R_TRIP;
  endfunction

  always @(negedge rst_n) begin
    rst_hit = 1'b1;
    r_rs = 2'b00; r_ss = 2'b00; r_tap = 1'b0; r_cyc = 0; r_flag = 1'b0; r_ready = 1'b0;
    r_have = 1'b0;
    #(50.0);
    if (armed && !rst_n)
      check(clk_cmp === 1'b0 && cal === 1'b1 && en85 === 1'b0 && en105 === 1'b0 &&
            tr === 5'd0 && trs === 1'b0 && flag === 1'b0 && ready === 1'b0,
            $sformatf("reset: not safe 50 ns after rst_n fell (clk_cmp %b cal %b en %b%b tr %0d trs %b flag %b ready %b)",
                      clk_cmp, cal, en85, en105, tr, trs, flag, ready));
  end

  always @(negedge clk) begin
    bit dec, miss, chg;
    int inc, nxt;
    real v, s, st;
    n_edge++;
    if (armed) begin
      if (!r_rs[1]) begin
        check(n_pulse == 0 || rst_hit, "clk_cmp pulsed while the controller is in reset");
      end else begin
        dec = r_dec(r_cyc);
        if (!rst_hit)
          check(n_pulse == (dec ? 1 : 0), $sformatf("cycle %0d: %0d clk_cmp pulses, expected %0d",
                                                    r_cyc, n_pulse, dec ? 1 : 0));
        miss = dec && !vld_c;
        chg  = (r_ss[1] != r_tap);
        if (dec && !miss && !rst_hit) begin
          // Layer 2 at each decision: what the comparator saw, recomputed.
          if (r_cyc <= R_LAST) begin
            check(g_cal && g_vin == 0.0, $sformatf("cycle %0d: search decision with cal %b, input %0.4f mV",
                                                   r_cyc, g_cal, g_vin));
            if (r_cyc == R_FIRST) r_tcal = g_temp;
            check(g_temp == r_tcal, "temperature moved during a search (bench error)");
          end else begin
            check(!g_cal && g_en105 == r_tap && g_en85 == !r_tap,
                  $sformatf("cycle %0d: trip decision on cal %b en85 %b en105 %b, selected %0d C",
                            r_cyc, g_cal, g_en85, g_en105, r_tap ? 105 : 85));
            v = b_tap(sc, g_temp, r_tap);
            check((g_vin - v) < 1e-6 && (v - g_vin) < 1e-6,
                  $sformatf("trip decision: input %0.6f mV, the %0d C tap is %0.6f mV at %0.3f C",
                            g_vin, r_tap ? 105 : 85, v, g_temp));
          end
          if (p_noise(sc) == 0.0) begin
            s  = g_trs ? 1.0 : -1.0;
            st = b_step(sc, g_temp);
            v  = g_vin + p_vos(sc) + s * real'(g_tr) * st + (g_cal ? 0.0 : 0.5 * s * st);
            check(g_cmp == (v > 0.0), $sformatf("model decided %b, the bench's sum is %0.6f mV", g_cmp, v));
          end
        end
        inc = (r_cyc + 1) % NREC;
        nxt = miss ? 0 : (chg && inc >= R_TAP) ? R_SETTLE : inc;
        if (miss || chg) begin
          r_flag = 1'b0; r_ready = 1'b0;
        end else if (dec && r_cyc >= R_TRIP) begin
          r_flag = cmp_c; r_ready = 1'b1;
        end
        if (miss || nxt == 0) r_have = 1'b0;
        cal_due = (r_cyc == R_LAST) && !miss;
        r_tap = r_ss[1];
        r_ss  = {r_ss[0], sel};
        r_cyc = nxt;
      end
      r_rs = {r_rs[0], rst_n};
    end
    n_pulse = 0;
    rst_hit = 1'b0;
    #(T_CHK);
    if (armed && rst_n) begin
      if (cal_due) check_cal();
      cal_due = 1'b0;
      check_outputs();
    end
  end

  task automatic check_outputs();
    string at;
    at = $sformatf("cycle %0d", r_cyc);
    check(!outs_unknown(), {at, ": unknown output"});
    check(cal === (r_cyc < R_TAP), $sformatf("%s: cal = %b", at, cal));
    check(en85 === (r_cyc >= R_TAP && !r_tap), $sformatf("%s: en85 = %b", at, en85));
    check(en105 === (r_cyc >= R_TAP && r_tap), $sformatf("%s: en105 = %b", at, en105));
    check(ready === r_ready, $sformatf("%s: READY = %b, expected %b", at, ready, r_ready));
    check(flag === r_flag, $sformatf("%s: FLAG = %b, expected %b", at, flag, r_flag));
    if (r_cyc <= R_FIRST)
      check(tr === 5'd0 && trs === 1'b0, $sformatf("%s: trim %0d sign %b, expected cleared", at, tr, trs));
    else if (r_cyc >= R_TAP && r_have)
      check(tr === 5'(r_k) && trs === r_trs,
            $sformatf("%s: trim %0d sign %b, the calibration's %0d %b", at, tr, trs, r_k, r_trs));
  endtask

  // Layer 2 at the end of each search: the code against the linear scan, and the residual.
  task automatic check_cal();
    int k;
    bit s_trs, in_range;
    real r, st, rd;
    n_cal++;
    b_scan(sc, r_tcal, k, s_trs, r);
    st = b_step(sc, r_tcal);
    in_range = (r < 0.0 ? -r : r) <= 0.5 * st;
    rd = p_vos(sc) + (trs ? 1.0 : -1.0) * (real'(tr) + 0.5) * st;
    $display("calibration %0d (instance %0d, offset %+0.2f mV, step %0.4f mV at %0.2f C): tr %0d trs %b, reference %0d %b, residual %+0.4f mV",
             n_cal, sc, p_vos(sc), st, r_tcal, tr, trs, k, s_trs, rd);
    if (!in_range) $display("  (the offset is beyond the trim's range)");
    if (tol_code == 0) begin
      check(tr === 5'(k) && trs === s_trs,
            $sformatf("calibration: code %0d sign %b, reference %0d %b", tr, trs, k, s_trs));
    end else begin
      check(trs === s_trs && (int'(tr) - k) <= tol_code && (k - int'(tr)) <= tol_code,
            $sformatf("calibration with noise: code %0d sign %b, reference %0d %b (+-%0d)",
                      tr, trs, k, s_trs, tol_code));
      k = tr;  // the code it found holds until the next calibration
    end
    if (in_range)
      check((rd < 0.0 ? -rd : rd) <= 0.5 * st * (1 + 2 * tol_code) + 0.01,
            $sformatf("calibration: residual %0.4f mV beyond half a step (%0.4f mV)", rd, 0.5 * st));
    else
      check(tr === 5'd31, $sformatf("calibration beyond the range: code %0d, not 31", tr));
    r_k = k; r_trs = s_trs; r_have = 1'b1;
  endtask

  // ------------------------------------------------------------------------------------
  // Scenario helpers (each returns 1 us after the check point of a falling edge, in the
  // low phase of clk, where temp_c and drop_n may change before the next evaluation)
  // ------------------------------------------------------------------------------------
  task automatic edges(input int n);
    repeat (n) @(negedge clk);
    #(T_CHK + 1_000.0);
  endtask

  task automatic wait_cyc(input int c, input int max_edges, input string what);
    int n;
    n = 0;
    do begin
      edges(1);
      n++;
    end while (r_cyc != c && n < max_edges);
    check(r_cyc == c, $sformatf("%s: cycle %0d not reached in %0d cycles", what, c, max_edges));
  endtask

  // Reset for two cycles with instance i, then release in the high phase of clk. Returns
  // after the release.
  task automatic restart(input int i, input real t_c, input string what);
    @(posedge clk);
    #(20_000.0);
    rst_n = 1'b0;
    sc = i;
    temp_c = t_c;
    tol_code = (p_noise(i) > 0.0) ? 1 : 0;
    drop_n = 0;
    #(2.0 * TCLK);
    rst_n = 1'b1;
  endtask

  // READY and FLAG low for n-1 falling edges, READY high at the n-th.
  task automatic expect_ready_at(input int n, input string what);
    for (int e = 1; e <= n; e++) begin
      edges(1);
      if (e < n)
        check(ready === 1'b0 && flag === 1'b0,
              $sformatf("%s: READY %b FLAG %b at falling edge %0d, expected low until %0d",
                        what, ready, flag, e, n));
      else
        check(ready === 1'b1, $sformatf("%s: READY not high at falling edge %0d", what, n));
    end
  endtask

  // A calibration from reset: READY at the 15th falling edge after the release.
  task automatic calibrate(input int i, input real t_c, input string what);
    restart(i, t_c, what);
    expect_ready_at(15, what);
  endtask

  // The trip at the selected setting: the crossing from the equations, FLAG 0.5 C either
  // side, then a ramp of 0.1 C a decision across it (up and down), FLAG following within
  // the decision at each point. With noise the ramp is left out and the points are 1 C off.
  task automatic trip_check(input string what);
    real tx, d;
    int  k;
    bit  s_trs, s105;
    k = tr; s_trs = trs; s105 = (en105 === 1'b1);
    tx = b_crossing(sc, s105, k, s_trs);
    d = (p_noise(sc) > 0.0) ? 1.0 : 0.5;
    $display("trip (instance %0d, %0d C setting, tr %0d trs %b): crossing at %0.4f C", sc,
             s105 ? 105 : 85, k, s_trs, tx);
    temp_c = tx + d;
    edges(1);
    check(ready === 1'b1 && flag === 1'b1, $sformatf("%s: FLAG %b READY %b at %0.2f C, %0.1f C above the crossing",
                                                    what, flag, ready, temp_c, d));
    temp_c = tx - d;
    edges(1);
    check(ready === 1'b1 && flag === 1'b0, $sformatf("%s: FLAG %b READY %b at %0.2f C, %0.1f C below the crossing",
                                                    what, flag, ready, temp_c, d));
    if (p_noise(sc) == 0.0) begin
      for (int j = -6; j <= 5; j++) begin
        temp_c = tx + 0.05 + 0.1 * j;
        edges(1);
        check(flag === (temp_c > tx), $sformatf("%s: ramp up at %0.3f C: FLAG %b", what, temp_c, flag));
      end
      for (int j = 5; j >= -6; j--) begin
        temp_c = tx + 0.05 + 0.1 * j;
        edges(1);
        check(flag === (temp_c > tx), $sformatf("%s: ramp down at %0.3f C: FLAG %b", what, temp_c, flag));
      end
    end
  endtask

  // SEL changed in the high phase of clk, away from the sampling edge.
  task automatic set_sel(input bit v);
    @(posedge clk);
    #(20_000.0);
    sel = v;
  endtask

  // ------------------------------------------------------------------------------------
  // Scenarios
  // ------------------------------------------------------------------------------------
  real t_rel;
  int  k_before;

  initial begin
    $display("ctrl_bench: wt_ctrl around wt_analog_model");

    // ---- Power-up: reset from the first instant, outputs safe, READY at the 15th edge ----
    sc = 0; temp_c = 60.0; sel = 1'b0;
    #(1.0);
    rst_n = 1'b0;
    armed = 1'b1;
    #(330_000.0);
    rst_n = 1'b1;
    t_rel = $realtime;
    expect_ready_at(15, "power-up");
    ready_us = int'(($realtime - t_rel - T_CHK - 1_000.0) / 1000.0);
    $display("power-up: READY %0d us after rst_n rose", ready_us);
    check(ready_us > 1400 && ready_us <= 1500, "power-up: READY not 1.4 to 1.5 ms after the release");
    check(flag === 1'b0 && en85 === 1'b1, "power-up: 60 C on the 85 C setting, FLAG not 0 or tap not on");

    // ---- Trip at the 85 C setting ----
    trip_check("85 C setting");

    // ---- SEL change while running, at 95 C: FLAG 1 on 85 C, 0 on 105 C ----
    temp_c = 95.0;
    edges(2);
    check(flag === 1'b1, "95 C on the 85 C setting: FLAG not 1");
    set_sel(1'b1);
    for (int e = 1; e <= 5; e++) begin
      edges(1);
      if (e >= 3) check(flag === 1'b0, $sformatf("SEL change while running: FLAG %b at edge %0d", flag, e));
      if (e == 3 || e == 4) check(ready === 1'b0, $sformatf("SEL change while running: READY %b at edge %0d", ready, e));
    end
    check(ready === 1'b1 && en105 === 1'b1 && en85 === 1'b0,
          "SEL change while running: the 105 C tap not measured by the 5th edge");

    // ---- Trip at the 105 C setting ----
    trip_check("105 C setting");

    // ---- A missing vld in a trip decision (FLAG 1): restart, READY back 13 edges on ----
    temp_c = 110.0;
    edges(2);
    check(flag === 1'b1, "110 C on the 105 C setting: FLAG not 1");
    k_before = tr;
    drop_n = 1;
    edges(1);
    check(ready === 1'b0 && flag === 1'b0 && cal === 1'b1 && tr === 5'd0,
          "missing vld in a trip decision: no restart with READY and FLAG low");
    expect_ready_at(13, "recalibration after a missing vld in a trip decision");
    check(flag === 1'b1 && tr === 5'(k_before), "after the missing vld: FLAG or code differs");

    // ---- Reset while the comparator evaluates in the search; negative offset ----
    restart(1, 30.0, "negative offset");
    wait_cyc(7, 20, "reset in the search");
    @(posedge clk);
    #(5_000.0);
    check(clk_cmp === 1'b1, "reset in the search: clk_cmp not high");
    rst_n = 1'b0;                      // the negedge block checks the safe state at 50 ns
    #(150_000.0);
    rst_n = 1'b1;
    expect_ready_at(15, "calibration after a reset in the search");
    trip_check("105 C setting, offset -11.6 mV");

    // ---- A missing vld in the sign decision and in a search bit ----
    restart(1, 30.0, "missing vld in the sign decision");
    wait_cyc(R_FIRST, 20, "missing vld in the sign decision");
    drop_n = 1;
    edges(1);
    check(cal === 1'b1 && tr === 5'd0 && trs === 1'b0 && ready === 1'b0 && r_cyc == 0,
          "missing vld in the sign decision: no restart");
    expect_ready_at(13, "calibration after a missing vld in the sign decision");
    restart(1, 30.0, "missing vld in a search bit");
    wait_cyc(7, 20, "missing vld in a search bit");
    drop_n = 1;
    edges(1);
    check(cal === 1'b1 && tr === 5'd0 && trs === 1'b0 && ready === 1'b0 && r_cyc == 0,
          "missing vld in a search bit: no restart");
    expect_ready_at(13, "calibration after a missing vld in a search bit");

    // ---- SEL change in the search (cycle 6): the new tap from cycle 10, at 95 C ----
    restart(0, 95.0, "SEL change in the search");
    wait_cyc(6, 20, "SEL change in the search");
    sel = 1'b0;                        // was 1: the 85 C tap is hot at 95 C
    wait_cyc(R_TAP, 20, "SEL change in the search");
    check(en85 === 1'b1 && en105 === 1'b0, "SEL change in the search: 85 C tap not on at cycle 10");
    edges(3);
    check(ready === 1'b1 && flag === 1'b1, "SEL change in the search: READY and FLAG not 1 at the first decision");

    // ---- SEL change in the last search cycle: reaches the controller in the settle cycle ----
    restart(0, 95.0, "SEL change late in the calibration");
    wait_cyc(R_LAST, 20, "SEL change late in the calibration");
    set_sel(1'b1);                     // in cycle 9's high phase; synchronised by cycle 11
    edges(6);
    check(ready === 1'b1 && flag === 1'b0 && en105 === 1'b1,
          "SEL change late in the calibration: 105 C tap not measured cool at 95 C");

    // ---- Offsets at and beyond the trim's ends, and a small one ----
    sel = 1'b0;
    calibrate(2, 70.0, "offset +45 mV");
    calibrate(3, 70.0, "offset -38.5 mV");
    calibrate(4, 70.0, "offset +31.3 mV");
    calibrate(5, 70.0, "offset -30.9 mV");
    calibrate(7, 70.0, "offset +0.4 mV");
    trip_check("85 C setting, offset +0.4 mV");

    // ---- The model's default taps, both settings ----
    calibrate(8, 50.0, "default taps, 85 C setting");
    trip_check("default taps, 85 C setting");
    sel = 1'b1;
    calibrate(8, 50.0, "default taps, 105 C setting");
    trip_check("default taps, 105 C setting");

    // ---- Noise (200 uV rms) ----
    sel = 1'b0;
    calibrate(9, 70.0, "noise");
    trip_check("85 C setting with noise");

    // ---- A comparator that never decides: READY and FLAG low, taps off, then recovery ----
    restart(0, 95.0, "no decisions");
    drop_n = 1000;
    repeat (60) begin
      edges(1);
      check(ready === 1'b0 && flag === 1'b0 && en85 === 1'b0 && en105 === 1'b0,
            "comparator without vld: READY, FLAG or a tap on");
    end
    drop_n = 0;
    wait_cyc(R_TRIP + 1, 20, "recovery after the comparator without vld");
    check(ready === 1'b1 && flag === 1'b1, "recovery: READY and FLAG not 1 at 95 C");

    // ---- Periodic recalibration 1: at 40 C code 19, then 120 C: the recalibration re-searches ----
    calibrate(6, 40.0, "STEP_TC, 40 C");
    k_before = tr;
    temp_c = 120.0;
    edges(2);
    check(ready === 1'b1 && flag === 1'b1, "120 C: FLAG not 1");
    wait_cyc(0, NREC + 20, "periodic recalibration 1");
    $display("periodic recalibration at edge %0d", n_edge);
    for (int e = 0; e < R_TRIP; e++) begin
      check(ready === 1'b1 && flag === 1'b1, $sformatf("periodic recalibration: READY %b FLAG %b in cycle %0d", ready, flag, r_cyc));
      edges(1);
    end
    check(int'(tr) != k_before, $sformatf("periodic recalibration: code %0d unchanged from 40 C", tr));
    trip_check("85 C setting after a recalibration at 120 C");

    // ---- Periodic recalibration 2: a missing vld in its search ----
    temp_c = 120.0;
    wait_cyc(6, NREC + 20, "periodic recalibration 2");
    check(ready === 1'b1 && flag === 1'b1 && cal === 1'b1, "periodic recalibration 2: READY and FLAG not held");
    drop_n = 1;
    edges(1);
    check(ready === 1'b0 && flag === 1'b0 && r_cyc == 0, "missing vld in a recalibration: no restart");
    expect_ready_at(13, "calibration after a missing vld in a recalibration");

    // ---- Periodic recalibration 3: SEL changed in it (cycle 3) ----
    temp_c = 95.0;
    wait_cyc(3, NREC + 20, "periodic recalibration 3");
    check(ready === 1'b1 && flag === 1'b1, "periodic recalibration 3: READY and FLAG not held");
    set_sel(1'b1);
    edges(3);
    check(ready === 1'b0 && flag === 1'b0, "SEL change in a recalibration: READY and FLAG not cleared");
    wait_cyc(R_TRIP + 1, 20, "SEL change in a recalibration");
    check(ready === 1'b1 && flag === 1'b0 && en105 === 1'b1, "SEL change in a recalibration: 105 C tap not measured cool");

    edges(3);
    $display("checks = %0d", checks);
    $display("calibrations = %0d", n_cal);
    $display("unknown_outputs = %0d", unknown);
    $display("ready_us = %0d", ready_us);
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  // A bound on the run: a scenario that hangs prints no PASS.
  initial begin
    #(60_000.0 * TCLK);
    check(1'b0, "time-out");
    $display("failures = %0d", failures);
    $display("FAIL");
    $finish;
  end

endmodule
