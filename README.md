# witness-therm

witness-therm is a thermal trip monitor IP for IHP SG13G2, for optical transceiver chips:
it sits beside the laser driver, runs from the 2.2 V analog rail and a 1.2 V logic rail
with a 10 kHz clock, draws under 1.5 uW, and raises FLAG above 85 C or 105 C (chosen by the
pin SEL) with no per-part trim. A nanowatt Brokaw bandgap (npn13G2 pair, 1:8 emitters)
carries the leakage compensation of Mizuno et al. at its base node; a tap on its PTAT
resistor string, chosen by a transmission-gate mux, is compared with VREF by a StrongARM
comparator with a signed 6-bit current-injection trim; level shifters join it to a
SystemVerilog controller that calibrates the comparator at power-up and drives FLAG and
READY. The comparator's inputs hold on small capacitors while it evaluates (track switches
in the tap mux, timed by the clock-phase cell clkgen from the comparator's clock), so its
kickback stays on them: what reaches VREF is a ripple of 0.04 to 0.13 mV peak to peak (rows
kick_ripple and kick_shift, limit 0.5 mV).

## Block diagram

```
            VDD 2.2 V                                              VDDL 1.2 V
               |                                                        |
  +------------+-------------+       +-----------+     +---------+     +----------------+
  | bg_loop: M3/M4 mirror,   |  c1   |           | t85 |         | inp |                |
  | M5 CS stage, VB sink, M6 |<----->|  bg_core  |---->| tapmux  |---->|  comparator    |
  | ib_cmp, ib_trim  ------------+   | Q1 8x1,   |t105 | T85/T105|     |  StrongARM,    |  out, vld  +--------+
  +------------+-------------+   |   | Q2 16x4,  |---->| cal gate| inn |  trim 1..16 +  |---------->| ls_dn  |--> cmp, vld
               | vb = VREF       |   | RD RP RT, |  vb | iso R,  |---->|  half unit,    |           +--------+      |
  +------------+----+ +-------+  |   | replicas, |---->| trk/hold|     |  SR latch      |                           v
  | leakcomp (NMOS, | |startup|  |   | balance   |     +---------+     +----------------+   +--------+    +--------------+
  | ra, rb, vb)     | | on c2 |  +---------------------------------------> ib_cmp/ib_trim  |  | ls_up  |<---|  wt_ctrl     |<-- CLK, RST_N, SEL
  +-----------------+ +-------+      +-----------+                          clk, cal, taps,   | x10    |    |  (RTL / kit  |--> FLAG, READY
                                                                            tr[4:0], trs <----+--------+    |   cells)     |
                                                                                                             +--------------+
```

## Results

Every figure names the run that made it and whether it comes from the schematic, the
model or an extracted layout. "CI run" is `.ci/run` on a clean clone on 2026-12-25 (8
cores, commit 6bfbd33); its `signoff run` prints every row (tables in
build/signoff/NAME/spec/table.md). bg_core is drawn (see Layout): its own configuration
judges its DRC, LVS and a row on its extracted netlist; every other figure of the CI run is
from the schematic, which holds the layout's devices and string units (the benches on the
extracted core are open: design note 74, pending extracted-benches). No model is built yet.
Unmet and unmeasured rows stand in `signoff/pending`, which CI prints. Three figures are
typ / slow / fast.

| row (limit) | figure | run | source |
|---|---|---|---|
| bg_core DRC, LVS | zero errors in the kit's deck; LVS: 89 HBTs, M5a and the string's five resistors (104 units merged in series) and 11 ports match; the planted layout fault (a Q1 wired as a Q2) caught by LVS | bg_core.toml, CI run | extracted layout |
| core_vref_tc, own row (<= 12 mV) | 0.92 / 1.28 / 1.89 mV (VREF over 0 to 125 C; the loop, leakage compensation and start-up as schematics) | core_tempco (bg_core.toml), CI run | extracted core |
| function_typ, trip error at typical (<= 6 C) | 0.922 C (trip at 85.607 C for 85 C, 104.078 C for 105 C; 0.2 C brackets) | trip, typ, CI run | schematic, whole circuit with the controller's RTL |
| trip_85, trip_105 (<= 6 C, every corner) | trips 85.607 / 86.887 / 85.877 C and 104.078 / 105.441 / 104.419 C; two whole-circuit runs a setting and corner; the comparator's input moved by at most 0.013 mV across a run's three decisions (limit 0.3 mV) | trip, CI run | schematic, whole circuit |
| the same trips on the extracted core | 85.578 / 86.863 / 85.837 C and 104.044 / 105.414 / 104.373 C | trip, the CI run of 8593484 (stopped by hand after 66 minutes; design note 74) | extracted core, whole circuit |
| vref_tc (<= 12 mV) | 0.917 / 1.274 / 1.877 mV (0 to 125 C on a 1 C grid, from the true DC point) | tempco, CI run | schematic |
| vref_tc_typ, stretch (<= 5 mV) | 0.917 mV | tempco, typ, CI run | schematic |
| ptat_linearity (<= 15%) | 1.92 / 1.87 / 1.92 % | tempco, CI run | schematic |
| vce_max (<= 1.3 V) | 0.947 / 0.712 / 1.176 V | tempco, CI run | schematic |
| vbc_forward (<= 0.3 V) | -0.381 / -0.144 / -0.609 V (reverse biased) | tempco, CI run | schematic |
| vref_tc_nocomp, ptat_linearity_nocomp (printed) | 0.925 / 1.285 / 1.890 mV and 1.91 / 1.89 / 1.92 %: the compensation changes little in this kit (review R3) | tempco_nocomp, CI run | schematic |
| base-node leakage at 125 C, and the compensation's current (gmin 1e-15 S) | into VB 0.174 / 0.158 / 0.183 nA; taken by leakcomp, the NMOS replica mirror, 0.179 / 0.169 / 0.193 nA. The specification's PMOS replica mirror, built with an amplifier, copied within 1.1 % but its DC state in the cold did not converge over mismatch, so it is kept out (design note 68; pending: leakcomp-pmos) | tempco, CI run | schematic |
| loop_pm (>= 45 deg) | 84.1 / 81.5 / 74.6 (typ at 0 / 27 / 125 C), 90.8 / 88.2 / 82.1 (slow), 75.1 / 72.5 / 64.9 deg (fast): all nine points | stability, CI run | schematic |
| vref_settle (<= 500 us) | 297 / 405 / 174 us, against the run's final value 1.0257 / 1.0269 / 1.0292 V (drift in the last cycle -0.19 / -0.23 / +0.01 mV); overshoot at power-up 36 / 24 / 25 % (open: pending startup-overshoot) | startup, CI run | schematic, whole circuit |
| cal_done (<= 2000 us) | 1500 us at every corner | startup, CI run | schematic, whole circuit |
| sel_change_vref, own row (<= 1%) | VREF within 0.073 / 0.050 / 0.117 % of its final value after a SEL change | startup, CI run | schematic, whole circuit |
| held_start_settle, own row (<= 500 us) | 309.2 / 335.0 / 172.2 us from the core's zero-current state with the supply up (design note 69); the planted fault that disables the start-up's pull fails it (faults 1 of 1) | held_start (witness_therm_cases), CI run | schematic, core blocks |
| kick_ripple, kick_shift, own rows (<= 0.5 mV) | VREF's ripple with the comparator clocked against idle 0.044 / 0.057 / 0.127 mV; mean shift 0.0011 / 0.0067 / 0.0003 mV; inp - inn at the decisions within 0.0041 / 0.033 / 0.0047 mV of idle (was 10 mV of ripple, review L2); largest step 0.25 us (design note 75) | kick (witness_therm_cases), CI run | schematic |
| comp_offset (<= 1.5 mV, 10 samples) | 0.5625 / 0.6875 / 0.6875 mV, worst of 10 mismatch samples (bracketed to 1/8 mV); 1.0625 mV worst of 50 samples at typ on the extracted core (make trip-mismatch) | offset, CI run | schematic |
| comp_offset_raw (printed) | 0.31 to 6.94 mV over the 30 samples of the three corners | offset, CI run | schematic |
| half_unit_residue, own row (<= 1.5 mV) | 0.563 / - / 0.563 mV for a planted +4.95-step offset | half_case (witness_therm_cases), CI run | schematic |
| comp_noise (printed) | 197.1 / 187.6 / 227.4 uV rms: an estimate from .noise at the decision bias, 100 Hz to 50 kHz, the comparator's own noise and the hold capacitors' sampled noise added in power | comp_noise, CI run | schematic |
| idd_analog (<= 0.6 uA) | 0.1192 uA (typ, 27 C) | supply, typ, CI run | schematic, whole circuit with the controller's RTL |
| idd_logic (<= 50 nA) | UNMET where measured: 79.9 nA (the controller's kit cells 75.6 nA, level shifters 4.3 nA), `make supply-logic`'s bench on 2026-12-25 before the comparator's last change; not run in CI, whose bench prints the level shifters' share alone (1.29 nA) because the cells' deck still stops at some clock edges (pending, design note 44) | supply, typ | schematic |
| logic_reset (0 unknown outputs) | 0 | reset_test, CI run | RTL in Icarus |
| untrimmed trip over mismatch (plan's budget 3 C sigma) | 2.62 / 2.51 C sigma (85 / 105 C settings) over 50 samples, worst samples 6.61 and 7.82 C below the setting; the taps' crossing alone 2.60 / 2.48 C (the schematic with Q2 as 8 x Nx=8: 3.20 / 3.10 C); the 10-sample rows trip_spread_85 / _105 print the crossings' sigma, 2.21 / 2.08 C | make trip-mismatch (docs/trip-mismatch.md), 2026-12-25, extracted core; trip_spread, CI run, schematic | as named |
| model rows, logic_bench, flow rows | not built yet (pending) | - | - |

At the specification's crossings (`make crossings`, docs/crossings.md, 2026-12-25, schematic,
the circuit of the CI run of ebfa970, before the core's HBTs became units; not rerun since):
every bench met its rows at fast, 125 C and 2.0 V; at res bcs with hbt wcs the trip misses
(91.08 and 111.73 C, errors 6.08 and 6.73 C; design review R8), at res wcs with hbt bcs it
holds just within (5.35 and 5.98 C). The miss is pending.

CI's wall time in the CI run was 24.5 minutes on 8 cores, and the CPU time of all that ran
178.5 minutes (`.ci/run` prints both, and each part's time), within the specification's aim
of 30 minutes and the 180 CPU-minutes a 2-core machine allows, with little to spare (the run
of ebfa970, before the core was drawn: 18.2 and 131.5). Where the time goes: design notes
71 and 74.

## Layout

bg_core, the Brokaw core with its balance devices and leakage replicas, is drawn
(`make layout`: layout/bg_core.py places the kit's KLayout PCells and wires them; the GDS goes
to build/, the picture below is drawn by layout/bg_core_png.py). 204.4 x 155.9 um, 31,880 um^2
(signoff's bg_core.area_um2, CI run), 1,445 fF of extracted wiring. The picture is the
layout itself, drawn from the GDS.

![bg_core layout](docs/figures/bg_core_layout.png)

- Left, the HBTs in abutting rows, one orientation: Q1 (8 x Nx=1) and Q2 (16 x Nx=4) in four
  rows, each its own mirror image (Q2 Q1 Q2 Q2 Q1 Q2, Q1 Q2 Q2 Q2 Q2 Q1), so both centroids sit
  at the array's centre; dummies at the rows' ends and in a row above and below. The
  collector-substrate balance devices (13 on c1, 16 on tt) and the two replica sets (18
  each), every one a unit Nx=4 device like Q2's (design note 73), sit in rows at the array's
  ends, in the pair's orientation but not about its centroid: c1's balance about 29 um below
  it and tt's about 31 um above, replica set A about 46 um below and set B about 53 um above
  (the review of the drawn core, D5; open: pending copies-centroid); M5a at the bottom, its
  well tied every 10 um.
- Right, the resistor string as 104 equal rhigh units of 61 um in two rows: RD (10), RP (31),
  RT1 (54) and RT2 (8) in blocks placed mirror-wise about one centre column (RD in the middle),
  RT3 (1); dummies at the ends.
- Between them the spines (Metal2, one a net, the ports labelled on them); a p+ guard ring
  round the whole, on vss.
- signoff/bg_core.toml (kind analog): the kit's DRC with zero errors, LVS (89 HBTs, M5a and
  the string's five resistors after series merging; 11 ports), the extracted netlist, one row
  on the core alone (VREF over 0 to 125 C: 0.92 / 1.28 / 1.89 mV at typ / slow / fast, limit
  12; CI run), and a planted layout fault (tests/faults/q1_on_q2_nets.patch: a Q1 wired as a
  Q2) that LVS catches.
- The benches of the models configurations simulate Magic's extraction of this layout in a
  reduced form (layout/reduce_extraction.py, `make reduced`; design note 76): the 16 dummies
  dropped, the 793 couplings under 1 fF grounded on both sides, the string's units merged
  into its segments with their heads kept (rzspec summed), the schematic's selft = 0 on the
  HBTs, which stay separate instances, each its own mismatch draw (merged with m, they
  share one, and a mismatch sample of comp_offset failed): 95 devices and 137 capacitors for
  Magic's 210 devices and 1,033 capacitors, each node's capacitance kept. Magic's full
  extraction, every unit its own mismatch draw, stays in bg_core's own configuration, in the
  rows whose figure is the core's mismatch (trip_spread, make trip-mismatch) and in the
  reduction's check (signoff/witness_therm_full_core.toml).

## Set-up on a fresh machine

The project needs the machine's ngspice 45, Icarus Verilog, Yosys, KLayout (with the kit's
PCells), Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the
project's sign-off tool. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list, `signoff/pending`, which CI prints.

The main job, the whole circuit at the typical corner with its controller acting (trip
temperatures printed):

    python3 -m pip install -r requirements.txt && make trip

The tests, as CI runs them (`.ci/run` installs and then calls this: builds from source,
runs the unit tests, prints the pending list, and runs `signoff run` on every
configuration in `signoff/`):

    python3 -m pip install -r requirements.txt && make check

Outside CI: `make crossings` runs each block's shortest bench at the specification's
crossings and writes docs/crossings.md; `make supply-logic` measures the 1.2 V current with
the controller as kit cells (its deck is not yet robust enough for CI, design note 44).

## Layout of the project

| path | what |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the kit's devices |
| `layout/` | `bg_core.py`, the core's layout from the kit's KLayout PCells (`make layout`, build/gds/bg_core.gds), `bg_core_png.py`, its picture, and `reduce_extraction.py`, which writes Magic's extraction of it in the reduced form that the benches simulate (`make reduced`, build/reduced/bg_core.spice; design note 76) |
| `top/wt_analog.spice` | the blocks wired; `top/wt_ctrl_cosim.spice`: the controller's RTL in ngspice (d_cosim, Icarus) behind kit buffers |
| `rtl/wt_ctrl.sv` | the controller |
| `benches/` | ngspice decks and Icarus benches of the sign-off |
| `scripts/` | command benches (trip search, offset search), post-processing, the controller's build (synthesis, conversion to SPICE) |
| `signoff/` | the configuration (every bench on bg_core's reduced extraction), bg_core's own (kind analog: DRC, LVS, Magic's full extraction), the locked limits' copy, the project's own case rows (kickback, planted offset, SEL change, held start), the rows on the full extraction (`witness_therm_full_core.toml`: the reduction's check and the trip spread's mismatch samples), the pending list; `signoff/crossings/`, `signoff/supply_logic/` and `signoff/trip_mismatch/` hold the configurations of `make crossings`, `make supply-logic` and `make trip-mismatch`, which CI does not run |
| `tests/` | unit tests of the measurement code and the RTL |
| `docs/` | design notes, the review table, `docs/notes/` for design failures met and fixed |
| `doc/design_review.rst` | cases of the second design review |
