// witness-therm controller: calibration of the comparator's offset and the trip readout.
//
// One cycle of clk is 100 us (10 kHz). A cycle starts on the rising edge of clk; the
// comparator evaluates while clk_cmp is high (the first half) and resets while it is low.
// Every register changes on the FALLING edge of clk, where cmp and vld are sampled: the
// settings for cycle n+1 (trim, cal, taps, decision enable) are therefore in place half a
// cycle before cycle n+1 evaluates, and clk_cmp = clk & dec_en never glitches (dec_en only
// changes while clk is low).
//
// Cycle numbers are counted by cyc from the start of a calibration:
//   0..3    cal = 1 (inputs shorted at VREF, both taps open), VREF settles, no decision
//   4       first decision at code 0: d0 = cmp, trs = !d0, bit 4 set for cycle 5
//   5..9    bit 4 down to bit 0: kept if cmp still equals d0 (= !trs), else cleared
//   10      cal = 0, the selected tap on (one-hot en85/en105)
//   11      inp settles on the tap, no decision
//   12..    one trip decision a cycle; READY = 1, FLAG = cmp of the last valid decision
//   2^14    cyc wraps to 0: periodic recalibration, READY and FLAG held
// With the reset released two cycles after the host's power-good, READY rises about
// 1.5 ms after the supply ramp.
// Safe states: FLAG and READY are low until a calibration has finished with vld seen on
// every decision. A decision without vld restarts the calibration at cycle 0 with FLAG and
// READY low. A change of SEL discards FLAG and holds FLAG and READY low until the first
// decision on the new tap after one settle cycle (and after any calibration in progress).
// sel = 0 selects the 85 C tap, sel = 1 the 105 C tap.
//
// Registers: 2 reset synchroniser, 2 SEL synchroniser, 1 selected tap, 14 cycle counter,
// 5 + 1 trim, 1 cal, 2 tap enables, 1 decision enable, 1 FLAG, 1 READY = 31 flip-flops.

`timescale 1ns / 1ps

module wt_ctrl (
    input  logic       clk,      // 10 kHz system clock
    input  logic       rst_n,    // host power-good: asynchronous assert, synchronous release
    input  logic       sel,      // trip setting: 0 = 85 C, 1 = 105 C (asynchronous)
    input  logic       cmp,      // comparator decision: 1 = v(inp) > v(inn) (hot)
    input  logic       vld,      // comparator valid bit: 1 once a decision is made
    output logic       clk_cmp,  // comparator clock: evaluates while high
    output logic       cal,      // 1: inputs shorted at VREF, taps open
    output logic       en85,     // 85 C tap on
    output logic       en105,    // 105 C tap on
    output logic [4:0] tr,       // trim magnitude, binary, tr[4] the MSB
    output logic       trs,      // trim sign: 1 adds +k*step, 0 adds -k*step
    output logic       flag,     // over-temperature at the selected setting
    output logic       ready     // FLAG is a measured, calibrated result
);

  localparam int unsigned CW = 14;  // recalibration every 2^14 cycles

  localparam logic [CW-1:0] C_FIRST  = CW'(4);  // first (sign) decision
  localparam logic [CW-1:0] C_LAST   = CW'(9);  // last search decision (bit 0)
  localparam logic [CW-1:0] C_TAP    = CW'(10); // cal off, the selected tap on
  localparam logic [CW-1:0] C_SETTLE = CW'(11); // inp settles on the tap
  localparam logic [CW-1:0] C_TRIP   = CW'(12); // first trip decision

  // ---- Reset: asynchronous assert, release through two flops ----
  logic [1:0] rst_sync;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire arst_n = rst_sync[1];

  // ---- SEL: two-flop synchroniser ----
  logic [1:0] sel_sync;
  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) sel_sync <= 2'b00;
    else         sel_sync <= {sel_sync[0], sel};
  wire sel_s = sel_sync[1];

  // ---- State ----
  logic [CW-1:0] cyc;      // number of the present cycle
  logic          sel_tap;  // setting of the tap the controller measures
  logic          dec_en;   // the comparator evaluates in the present cycle

  // A cycle whose decision is used: the search (C_FIRST..C_LAST) and the trip (C_TRIP on).
  function automatic logic decides(input logic [CW-1:0] c);
    return ((c >= C_FIRST) & (c <= C_LAST)) | (c >= C_TRIP);
  endfunction

  // The decision sampled at this falling edge, and its kind.
  wire in_srch  = (cyc >= C_FIRST) & (cyc <= C_LAST);
  wire in_trip  = (cyc >= C_TRIP);
  // Decisions are used in the search and the trip cycles, the only cycles it evaluates in.
  wire dec      = dec_en & decides(cyc);
  wire miss     = dec & ~vld;                     // no decision made: restart
  wire sel_chg  = (sel_s != sel_tap);

  // The next cycle's number before SEL handling (wraps to 0: periodic recalibration).
  wire [CW-1:0] cyc_inc = cyc + CW'(1);
  // A SEL change while a tap is on (next cycle C_TAP or later) restarts the settle cycle.
  wire          tap_next = (cyc_inc >= C_TAP);
  wire [CW-1:0] cyc_nxt  = miss ? CW'(0) : (sel_chg & tap_next) ? C_SETTLE : cyc_inc;

  // Search bit under test in cycles 5..9: bit (9 - cyc).
  wire [2:0] bit_idx = 3'(C_LAST - cyc);

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      cyc     <= '0;
      sel_tap <= 1'b0;
      dec_en  <= 1'b0;
      cal     <= 1'b1;
      en85    <= 1'b0;
      en105   <= 1'b0;
      tr      <= '0;
      trs     <= 1'b0;
      flag    <= 1'b0;
      ready   <= 1'b0;
    end else begin
      cyc     <= cyc_nxt;
      sel_tap <= sel_s;

      // The comparator evaluates in the cycles whose decisions are used (search, trip).
      // Since its inputs are held through each evaluation, its kickback no longer reaches
      // the core: VREF clocked and idle differ by under 2 uV in the mean (kick bench), so
      // the quiet cycles do not move the first decision after them, which the duty of an
      // earlier form had to prevent (design notes on the comparator's duty and on CI time).
      dec_en  <= decides(cyc_nxt);

      // Comparator inputs: shorted at VREF in cycles 0..9, one tap from cycle 10 on.
      cal     <= (cyc_nxt < C_TAP);
      en85    <= (cyc_nxt >= C_TAP) & ~sel_s;
      en105   <= (cyc_nxt >= C_TAP) &  sel_s;

      // Trim search.
      if (miss || cyc_nxt == '0) begin
        tr  <= '0;
        trs <= 1'b0;
      end else if (dec && in_srch) begin
        if (cyc == C_FIRST) begin
          trs   <= ~cmp;               // d0 = cmp; the trim opposes it
          tr[4] <= 1'b1;
        end else begin
          if (cmp == trs) tr[bit_idx] <= 1'b0;   // sign flipped: the bit overshoots
          if (bit_idx != 3'd0) tr[bit_idx - 3'd1] <= 1'b1;
        end
      end

      // Readout.
      if (miss || sel_chg) begin
        flag  <= 1'b0;
        ready <= 1'b0;
      end else if (dec && in_trip) begin
        flag  <= cmp;
        ready <= 1'b1;
      end
    end
  end

  // Comparator clock: high in the first half of each search and trip cycle.
  assign clk_cmp = clk & dec_en;

endmodule
