# witness-therm controller (rtl/wt_ctrl.sv)

Ports: clk rst_n sel cmp vld -> clk_cmp cal en85 en105 tr[4:0] trs flag ready, 1.2 V logic.
sel = 0 selects the 85 C tap, sel = 1 the 105 C tap. Clock 10 kHz: one cycle is 100 us.

## Timing
A cycle starts at a rising edge of clk. clk_cmp = clk AND dec_en: high in the first half of each
search and trip cycle, while the comparator evaluates, and low in the others. An earlier
form clocked the comparator in the decision cycles only, and its uneven load on the core
made the first trip decision after the quiet cycles (then 12 and 13) differ from the next
ones near the trip (design note 61); the next form clocked it in every cycle. Since the
input switches hold the comparator's inputs through each evaluation (design note 64), its
kickback no longer reaches the core (kick bench: VREF clocked against idle differs by under
2 uV in the mean), and clocking only the decision cycles saves six of the first fifteen
cycles' evaluations, which are most of a whole-circuit run's time points (design note 71). Every flip-flop changes on the falling
edge of clk, where cmp and vld are sampled; the settings of cycle n+1 (trim, cal, taps,
dec_en) are in place half a cycle (50 us) before cycle n+1 evaluates, and dec_en never
changes while clk is high, so clk_cmp cannot glitch.

Reset: rst_n asserts asynchronously (all outputs safe at once, clk_cmp low) and is released
through two flip-flops on the falling edge. SEL passes a two-flop synchroniser.

## Cycle table (cyc counts from the start of a calibration)

| cycle | cal | taps | clk_cmp | action at the falling edge |
|---|---|---|---|---|
| 0-3 | 1 | off | low | VREF settles |
| 4 | 1 | off | pulse | d0 = cmp at code 0; trs = !d0; bit 4 set |
| 5-9 | 1 | off | pulse | bit 9-cyc kept if cmp = d0, else cleared; next bit set |
| 10 | 0 | selected on | low | inp moves to the tap (half-unit trim on through calb) |
| 11 | 0 | on | low | inp settles |
| 12 ... 2^14-1 | 0 | on | pulse | FLAG = cmp, READY = 1 (valid decisions only) |
| 2^14 = 0 | 1 | off | low | periodic recalibration: READY and FLAG held |

The plan's schedule (search from cycle 6, tap at 12, first trip decision at 14, READY at
1.7 ms) is two cycles shorter here: the core is within 1% of VREF by 178 to 414 us at the
three corners (start-up bench, CI run of 2026-12-26, extracted core) and the inputs track VREF with a
time constant of 38 us, so four settling cycles leave margin for VREF and the inputs, and
READY rises at 1.5 ms (start-up bench, every corner), which also shortens every
whole-circuit run. That argument does not cover the trim's bias: ib_trim's gate line (1 pF)
charges from ib_trim alone, and the review of the drawn core (finding D3, ss, 2.0 V, 0 C)
found one trim unit at 37%, 84% and 97.7% of its final current at the sign, bit 4 and bit 3
decisions (650, 750 and 850 us). A part whose raw offset lies between about 13.4 and 16
steps would keep bit 4 wrongly and stay over-trimmed until the recalibration; no bench here
seeds the search from the power-up ramp with such an offset, so none sees it. Open
(signoff/pending: trim-settling).

## Safe states
- FLAG and READY are 0 from reset until a calibration has finished with vld on every decision.
- A decision without vld (search, trip or recalibration) restarts at cycle 0 with FLAG and
  READY 0 and the trim cleared.
- A SEL change (after the synchroniser, within two cycles) clears FLAG and READY. During cycles
  0-9 the new setting is kept for cycle 10; from cycle 10 on the tap switches at once and
  the count goes back to cycle 11 (one settle cycle); the first valid decision on the new tap
  sets FLAG and READY. The decision in flight when the change arrives is discarded.
- en85 and en105 are one-hot and both 0 while cal = 1. Each comes from its own flip-flop, as
  cal does; at cycle 10 and at a recalibration they change on the same edge, so they may
  overlap by one gate delay (tens of ps), far below the level shifters' own skew.

Registers: 31 flip-flops (reset 2, SEL 2, selected tap 1, cycle counter 14, trim 6, cal 1,
taps 2, dec_en 1, FLAG 1, READY 1).

## Builds (scripts/build_ctrl.sh)
- build/ctrl/wt_ctrl.vvp: the RTL for d_cosim (under a generated top, note 40).
- build/ctrl/wt_ctrl_cells.v and .spice: yosys (read_slang), synth, dfflibmap and abc on
  sg13g2_stdcell_typ_1p20V_25C.lib, then scripts/verilog_to_spice.py. Synthesis result
  (build/ctrl/wt_ctrl_cells.stat): 158 cells, 31 sg13g2_dfrbpq_1, area 2740 um^2.
- top/wt_ctrl_cosim.spice: d_cosim with adc bridges (threshold vddl/2) on the inputs and dac
  bridges with 20 ns edges into sg13g2_buf_1 (clk_cmp: sg13g2_buf_2) on vddl.

## Runs and results
| run | what | result |
|---|---|---|
| tests/test_rtl.py::test_rtl_bench | tests/rtl/tb_wt_ctrl.sv on the RTL, Icarus 13 | failures = 0, unknown_outputs = 0, PASS |
| tests/test_rtl.py::test_gate_level_bench | same bench on build/ctrl/wt_ctrl_cells.v with the kit's Verilog models, zero delay (-gno-specify) | failures = 0, unknown_outputs = 0, PASS |
| tests/test_rtl.py::test_planted_slip_fails | trs not inverted | bench fails |
| 15 hand mutants of the RTL (build/ctrl/mut.py, not kept) | inverted keep, sign, no restart, SEL keeps READY, extra decision, ungated clock, no settle, FLAG not held, no reset value, tap in cal, one sync flop, trim kept over recal, 2^13 period, rising-edge sampling | 14 caught; the 15th (READY without dec) is equivalent |
| tests/test_cosim.py::test_rtl_cosim | tests/cases/ctrl_cosim_smoke.sp, plain ngspice 45, tt, 27 C, vddl 1.2 V, RTL behind kit buffers | code 01011, trs 0, cal off and en85 on in cycle 12, READY and FLAG 1 at 1750 us |
| tests/test_cosim.py::test_cells | same deck with wt_ctrl_cells as transistors | NOT MET: timestep too small (note 41), strict xfail |

The bench's scenarios: power-up reset; offsets +7.3, -12.6, +4.9, +1.2, -20.2 and +40
steps (saturates at 31); SEL changes while running, in a calibration, in the settle cycles,
a SEL pulse, and in a periodic recalibration; a missing vld in a trip decision, in the
search and in a periodic recalibration; reset asserted while clk_cmp is high; the periodic
recalibration seen after 16364 cycles from the bench's start of waiting, READY and FLAG held
through it; a comparator that never decides (READY stays 0 for 100 cycles).
No figure here comes from a transistor run of the cells. Timing: the stock OpenROAD flow
(scripts/flow.sh, bench flow, design note 77) routes the controller and times it at the
kit's slow and fast Liberty with a 5% derate.

## Sign-off bench around the model (benches/ctrl_bench.sv, row logic_bench)
ctrl_bench runs the controller's RTL with the model's analog part (model/wt_model.sv,
wt_analog_model) in Icarus, in mV and C. Ten instances of the model run side by side, each
with its own offset, trim step, step TC, taps and noise, all at the bench's temperature; the
cmp and vld of one of them reach the controller through an interposer that can drop vld
for chosen decisions, and the instance is switched only while reset is held. The bench
runs as `bash scripts/icarus_bench.sh ctrl_bench failures` (bench ctrl_bench; the row
logic_bench: failures at most 0).

Checks, in three layers:
1. The cycle table above, kept by the bench at every falling edge from RST_N, SEL and the
   cmp and vld it gave: cal, en85, en105, READY and FLAG after each edge; one clk_cmp
   pulse in each search and trip cycle and none in the others; the trim cleared in cycles
   0 to 4 and equal to the reference code from cycle 10 on. At every output change: no
   unknown output, never both taps on, no tap while cal = 1, no FLAG without READY,
   clk_cmp only while clk is high.
2. The model's equations, recomputed in the bench: each calibration's code and sign equal
   a linear scan for the code that leaves the smallest residual (half unit included) at the
   search's temperature; the residual within half a step plus 0.01 mV where the offset is in
   range, code 31 with the right sign beyond it; at every trip decision the comparator's
   input is the selected tap's v(tap) - VREF; every noiseless decision equals the sign of
   the bench's own sum; the trip's crossing solved by bisection, FLAG checked 0.5 C either
   side of it and on a ramp of 0.1 C a decision across it, up and down.
3. Directed scenarios: power-up (READY at the 15th falling edge after RST_N rises, FLAG
   low until then); offsets and steps +7.3 mV at 1.12 mV, -11.6 at 1.27, +45.0 at 1.20 and
   -38.5 at 1.05 (beyond the ends: code 31), +31.3 at 1.00 (code 31 in range), -30.9 at 1.00
   (code 30), +0.4 at 1.00 (code 0); a missing vld in the sign decision, in a search bit, in
   a trip decision and in a periodic recalibration (the calibration restarts, READY and FLAG
   low for 12 edges, READY back at the 13th); a comparator that never decides for 60
   cycles; reset asserted while the comparator evaluates in the search (everything safe
   within 50 ns, then a clean calibration); SEL changed while running, in the search, in the
   last search cycle and in a periodic recalibration; trips at both settings with taps
   placed near 85 and 105 C (crossings 85.036 and 105.049 C, code -6) and with the model's
   default taps (62.884 and 72.332 C, code +3); three periodic recalibrations with READY and
   FLAG held, one after a move from 40 to 120 C with STEP_TC 0.002/K, which moves the code
   from 19 to 16; 200 uV rms of noise (code within one of the reference, FLAG checked 1 C
   either side of the crossing).

Run (Icarus 13, `signoff sim signoff/witness_therm.toml ctrl_bench`, 2026-12-26): checks =
1,040,711 (most of them the five properties at every output change), calibrations = 20,
unknown_outputs = 0, READY 1470 us after RST_N rose, failures = 0; 7 s.

Planted fault (tests/faults/ctrl_keep_wrong_decision.patch, the [[fault]]
ctrl_keep_wrong_decision, fails spec:logic_bench): the search bit's test written
`cmp != trs`, so the search keeps the bits that overshoot; an offset of +7.3 mV at a 1.12 mV
step then gives code 31 where 6 belongs. ctrl_bench catches it (failures = 49,399 in its
run of 2026-12-26), and so does tests/rtl/tb_wt_ctrl.sv (49,257); tests/test_ctrl_bench.py
runs the clean bench and the patched copy. The bench runs no transistor level and no
timing.

## 1.2 V current (supply bench, scripts/supply_bench.py)
The controller's current on the 1.2 V rail comes from its kit cells as transistors, in a
deck of their own (benches/ctrl_cells_supply.inc): build/ctrl/wt_ctrl_cells.spice on a rail
of its own (10 Ohm, up from its operating point; RST_N holds every flip-flop until 30 us),
the host's CLK, RST_N and SEL and pin loads taken from benches/harness.inc (the PULSE clock
written as the same PWL corners, design note 44), and cmp and vld replayed through 1 kOhm
from the whole circuit's run with the RTL (the same bench, same corner). Each output drives
the ls_up it drives in the IP (its input inverter and hv pull-down gate; the ls_up on rails
of their own, with the top's 10 fF on their outputs) and 5 fF of wire. The deck's options
are its own, set after the header's and checked in its log: trapezoidal, reltol 1e-3,
abstol 1e-12, chgtol 1e-16, trtol 1, KLU (note 44). The bench fails if the cells' READY
is more than 5 us from the RTL's, or if their trim code differs at the window's start.

The level shifters' 1.2 V side (ls_up input inverters, ls_dn output stages) is taken from
the whole circuit: the RTL's kit output buffers there take their supply through a 0 V
source of their own, and their current is left out.

Result (supply bench, typ, 27 C, 2026-12-25, schematic): 79.9 nA from the 1.2 V rail,
UNMET against 50 nA: the cells 75.6 nA over five trip cycles (about 24 nA of it leakage,
the rest about 5.4 pC a cycle at the two clock edges), the level shifters 4.3 nA. The cells
reached READY at the RTL's edge (1500.1 us) with its trim code. The cells' run can still
stop on 'timestep too small' (note 44); it ends 20 us after its window.
