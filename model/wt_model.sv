// witness-therm real-number model: the analog blocks as their equations, the controller as
// its RTL (rtl/wt_ctrl.sv). Icarus runs it (iverilog -g2012). Its parameters come from
// block runs on transistors at one corner and mismatch sample (model/extract.py); the
// defaults below are round design values that only make the modules elaborate.
//
// Temperatures in C, T in kelvin; voltages of the comparator's input in mV.
//
// Core (bg_core with bg_loop; the Brokaw loop holds equal collector currents):
//   VT(T)        = k T / q
//   VBE1(T)      = VG0 - (VG0 - VBE1_R) T / TR - (ETA - 1) VT ln(T / TR)
//   dVBE(T)      = VT ln(NEFF)                          (Q2 8x Q1's emitters; NEFF fitted)
//   v(tap) - VREF = G_tap (1 + GTC_tap (T - TR)) dVBE(T) - VBE1(T)
// v(e) = VREF - VBE1, and M6 copies IC = dVBE / RD into the trip string, so v(tap) - v(e)
// = I6 R_tap = G_tap dVBE with G_tap = m R_tap / RD: rhigh's TC cancels in the ratio, and
// GTC_tap holds what remains (the mirror's output conductance, leakage into the string).
//
// Comparator (StrongARM with the signed trim; cmp = 1 when hot):
//   vin          = v(inp) - v(inn): 0 while cal = 1 (inputs shorted at VREF), the selected
//                  tap's v(tap) - VREF otherwise; held when no input is connected
//   s            = +1 when trs = 1, else -1
//   step(T)      = STEP_MV (1 + STEP_TC (T - TM))
//   v            = vin + VOS_MV + s tr step(T) + (cal ? 0 : s step(T) / 2) + noise
//   cmp          = v > 0, decided T_DEC after clk_cmp rises, vld = 1 with it;
//                  vld falls T_RST after clk_cmp falls (the reset), cmp is held (SR latch)
// The half unit (on while cal = 0) centres the residual that the search leaves within
// half a step. noise: a normal draw a decision, NOISE_UV rms (the .noise estimate), from
// a seeded generator; 0 turns it off.

`timescale 1ns / 1ps

module wt_analog_model #(
    // core
    parameter real VG0      = 1.17,      // V: VBE1 extrapolated to 0 K
    parameter real VBE1_R   = 0.62,      // V: VBE1 at TR
    parameter real ETA      = 3.5,       // VBE1's curvature
    parameter real NEFF     = 8.0,       // dVBE = VT ln(NEFF)
    parameter real G85      = 9.0,       // tap gains at TR ...
    parameter real GTC85    = 0.0,       // ... and their temperature coefficients (1/K)
    parameter real G105     = 8.5,
    parameter real GTC105   = 0.0,
    // comparator
    parameter real TM_C     = 95.0,      // C: where offset and step were measured
    parameter real VOS_MV   = 0.0,       // mV: input offset (held over temperature)
    parameter real STEP_MV  = 1.0,       // mV: trim step at TM
    parameter real STEP_TC  = 0.0,       // 1/K
    parameter real NOISE_UV = 0.0,       // uV rms a decision; 0: off
    parameter int  SEED     = 1,
    parameter real T_DEC    = 10_000.0,  // ns: decision after clk_cmp rises
    parameter real T_RST    = 1_000.0    // ns: vld falls after clk_cmp falls
) (
    input  real        temp_c,           // die temperature, C
    input  logic       clk_cmp,          // evaluates while high
    input  logic       cal,              // inputs shorted at VREF, taps open
    input  logic       en85,             // 85 C tap on
    input  logic       en105,            // 105 C tap on
    input  logic [4:0] tr,               // trim magnitude
    input  logic       trs,              // trim sign
    output logic       cmp,              // 1: v(inp) > v(inn) (hot)
    output logic       vld,              // 1: a decision has been made
    output real        vin_mv            // v(inp) - v(inn) as held for the decision, mV
);

  localparam real K_Q = 8.617333262e-5;  // Boltzmann's constant over q, V/K
  localparam real T0  = 273.15;          // K at 0 C
  localparam real TR  = T0 + 27.0;       // K: reference temperature of the fit

  function automatic real vt(input real t_c);
    return K_Q * (t_c + T0);
  endfunction

  function automatic real vbe1(input real t_c);
    real t;
    t = t_c + T0;
    return VG0 - (VG0 - VBE1_R) * t / TR - (ETA - 1.0) * vt(t_c) * $ln(t / TR);
  endfunction

  function automatic real dvbe(input real t_c);
    return vt(t_c) * $ln(NEFF);
  endfunction

  // v(tap) - VREF in mV, for the 85 C tap (sel85 = 1) or the 105 C tap
  function automatic real tap_mv(input real t_c, input bit sel85);
    real g;
    g = sel85 ? G85 * (1.0 + GTC85 * (t_c + T0 - TR)) : G105 * (1.0 + GTC105 * (t_c + T0 - TR));
    return 1e3 * (g * dvbe(t_c) - vbe1(t_c));
  endfunction

  function automatic real step_mv(input real t_c);
    return STEP_MV * (1.0 + STEP_TC * (t_c - TM_C));
  endfunction

  // the comparator's input: shorted in calibration, a tap, or held
  initial vin_mv = 0.0;
  always @* begin
    if (cal) vin_mv = 0.0;
    else if (en85 && !en105) vin_mv = tap_mv(temp_c, 1'b1);
    else if (en105 && !en85) vin_mv = tap_mv(temp_c, 1'b0);
  end

  int seed = SEED;
  initial begin
    cmp = 1'b0;
    vld = 1'b0;
  end

  always @(posedge clk_cmp) begin : decide
    real v, s, st, n;
    #(T_DEC);
    if (clk_cmp === 1'b1) begin
      s  = trs ? 1.0 : -1.0;
      st = step_mv(temp_c);
      n  = (NOISE_UV > 0.0) ? 1e-3 * real'($dist_normal(seed, 0, $rtoi(NOISE_UV))) : 0.0;
      v  = vin_mv + VOS_MV + s * real'(tr) * st + (cal ? 0.0 : 0.5 * s * st) + n;
      cmp = (v > 0.0);
      vld = 1'b1;
    end
  end

  always @(negedge clk_cmp) begin
    #(T_RST);
    vld = 1'b0;
  end

endmodule


// The IP: the analog model and the controller's RTL, wired as top/wt_analog.spice and the
// pins wire them (the level shifters are wires here).
module wt_model #(
    parameter real VG0      = 1.17,
    parameter real VBE1_R   = 0.62,
    parameter real ETA      = 3.5,
    parameter real NEFF     = 8.0,
    parameter real G85      = 9.0,
    parameter real GTC85    = 0.0,
    parameter real G105     = 8.5,
    parameter real GTC105   = 0.0,
    parameter real TM_C     = 95.0,
    parameter real VOS_MV   = 0.0,
    parameter real STEP_MV  = 1.0,
    parameter real STEP_TC  = 0.0,
    parameter real NOISE_UV = 0.0,
    parameter int  SEED     = 1
) (
    input  real  temp_c,    // die temperature, C
    input  logic clk,       // CLK, 10 kHz
    input  logic rst_n,     // RST_N
    input  logic sel,       // SEL: 0 = 85 C, 1 = 105 C
    output logic flag,      // FLAG
    output logic ready      // READY
);

  logic       clk_cmp, cal, en85, en105, trs, cmp, vld;
  logic [4:0] tr;
  real        vin_mv;

  wt_ctrl ctrl (
      .clk(clk), .rst_n(rst_n), .sel(sel), .cmp(cmp), .vld(vld),
      .clk_cmp(clk_cmp), .cal(cal), .en85(en85), .en105(en105), .tr(tr), .trs(trs),
      .flag(flag), .ready(ready));

  wt_analog_model #(
      .VG0(VG0), .VBE1_R(VBE1_R), .ETA(ETA), .NEFF(NEFF),
      .G85(G85), .GTC85(GTC85), .G105(G105), .GTC105(GTC105),
      .TM_C(TM_C), .VOS_MV(VOS_MV), .STEP_MV(STEP_MV), .STEP_TC(STEP_TC),
      .NOISE_UV(NOISE_UV), .SEED(SEED)
  ) ana (
      .temp_c(temp_c), .clk_cmp(clk_cmp), .cal(cal), .en85(en85), .en105(en105),
      .tr(tr), .trs(trs), .cmp(cmp), .vld(vld), .vin_mv(vin_mv));

endmodule
