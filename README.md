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
kickback never reaches the bandgap.

## Block diagram

```
            VDD 2.2 V                                              VDDL 1.2 V
               |                                                        |
  +------------+-------------+       +-----------+     +---------+     +----------------+
  | bg_loop: M3/M4 mirror,   |  c1   |           | t85 |         | inp |                |
  | M5 CS stage, VB sink, M6 |<----->|  bg_core  |---->| tapmux  |---->|  comparator    |
  | ib_cmp, ib_trim  ------------+   | Q1 8x1,   |t105 | T85/T105|     |  StrongARM,    |  out, vld  +--------+
  +------------+-------------+   |   | Q2 8x8,   |---->| cal gate| inn |  trim 1..16 +  |---------->| ls_dn  |--> cmp, vld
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
cores, commit ebfa970); its `signoff run` prints every row (table in
build/signoff/witness_therm/spec/table.md). No layout is drawn and no model is built yet,
so every figure is from the schematic. Unmet and unmeasured rows stand in
`signoff/pending`, which CI prints. Three figures are typ / slow / fast.

| row (limit) | figure | run | source |
|---|---|---|---|
| function_typ, trip error at typical (<= 6 C) | 0.578 C (trip at 84.51 C for 85 C, 104.42 C for 105 C; 0.2 C brackets) | trip, typ, CI run | schematic, whole circuit with the controller's RTL |
| trip_85, trip_105 (<= 6 C, every corner) | 0.492 / 0.742 / 0.198 C and 0.578 / 0.751 / 0.211 C; two whole-circuit runs a setting and corner; the comparator's input moved by at most 0.013 mV across a run's three decisions (limit 0.3 mV) | trip, CI run | schematic, whole circuit |
| vref_tc (<= 12 mV) | 0.356 / 0.197 / 0.650 mV (0 to 125 C on a 1 C grid, from the true DC point) | tempco, CI run | schematic |
| vref_tc_typ, stretch (<= 5 mV) | 0.356 mV | tempco, typ, CI run | schematic |
| ptat_linearity (<= 15%) | 1.89 / 1.94 / 1.93 % | tempco, CI run | schematic |
| vce_max (<= 1.3 V) | 0.950 / 0.715 / 1.178 V | tempco, CI run | schematic |
| vbc_forward (<= 0.3 V) | -0.384 / -0.146 / -0.612 V (reverse biased) | tempco, CI run | schematic |
| vref_tc_nocomp, ptat_linearity_nocomp (printed) | 0.346 / 0.204 / 0.659 mV and 1.92 / 1.96 / 1.90 %: the compensation changes little in this kit (review R3) | tempco_nocomp, CI run | schematic |
| base-node leakage at 125 C, and the compensation's current (gmin 1e-15 S) | into VB 0.174 / 0.159 / 0.183 nA; taken by leakcomp, the NMOS replica mirror, 0.179 / 0.169 / 0.193 nA. The specification's PMOS replica mirror, built with an amplifier, copied within 1.1 % but its DC state in the cold did not converge over mismatch, so it is kept out (design note 68; pending: leakcomp-pmos) | tempco, CI run | schematic |
| loop_pm (>= 45 deg) | 84.3 / 81.6 / 74.3 (typ at 0 / 27 / 125 C), 91.0 / 88.4 / 81.8 (slow), 75.2 / 72.5 / 64.6 deg (fast): all nine points | stability, CI run | schematic |
| vref_settle (<= 500 us) | 296 / 404 / 174 us, against the run's final value 1.0230 / 1.0247 / 1.0255 V (drift in the last cycle -0.20 / -0.24 / +0.01 mV); overshoot at power-up 36 / 24 / 25 % (open: pending startup-overshoot) | startup, CI run | schematic, whole circuit |
| cal_done (<= 2000 us) | 1500 us at every corner | startup, CI run | schematic, whole circuit |
| sel_change_vref, own row (<= 1%) | VREF within 0.079 / 0.055 / 0.127 % of its final value after a SEL change | startup, CI run | schematic, whole circuit |
| held_start_settle, own row (<= 500 us) | 311.8 / 332 / 172 us from the core's zero-current state with the supply up (design note 69); the planted fault that disables the start-up's pull fails it at all three corners | held_start (witness_therm_cases), CI run | schematic, core blocks |
| kick_ripple, kick_shift, own rows (<= 0.5 mV) | VREF's ripple with the comparator clocked against idle 0.044 / 0.057 / 0.129 mV; mean shift 0.0010 / 0.0065 / 0.0004 mV; inp - inn at the decisions within 0.0044 / 0.034 / 0.0046 mV of idle (was 10 mV of ripple, review L2) | kick (witness_therm_cases), CI run | schematic |
| comp_offset (<= 1.5 mV, 10 samples) | 0.313 / 0.688 / 0.813 mV, worst of 10 mismatch samples (bracketed to 1/8 mV) | offset, CI run | schematic |
| comp_offset_raw (printed) | 1.06 to 5.56 mV over the 30 samples of the three corners | offset, CI run | schematic |
| half_unit_residue, own row (<= 1.5 mV) | 0.563 / - / 0.563 mV for a planted +4.95-step offset | half_case (witness_therm_cases), CI run | schematic |
| comp_noise (printed) | 197.1 / 187.6 / 227.5 uV rms: an estimate from .noise at the decision bias, 100 Hz to 50 kHz, the comparator's own noise (85.8 / 94.1 / 76.6 uV) and the hold capacitors' sampled noise (177.4 / 162.3 / 214.2 uV) added in power | comp_noise, CI run | schematic |
| idd_analog (<= 0.6 uA) | 0.1190 uA (typ, 27 C) | supply, typ, CI run | schematic, whole circuit with the controller's RTL |
| idd_logic (<= 50 nA) | UNMET where measured: 79.9 nA (the controller's kit cells 75.6 nA, level shifters 4.3 nA), `make supply-logic`'s bench on 2026-12-25 before the comparator's last change; not run in CI, whose bench prints the level shifters' share alone (1.29 nA) because the cells' deck still stops at some clock edges (pending, design note 44) | supply, typ | schematic |
| logic_reset (0 unknown outputs) | 0 | reset_test, CI run | RTL in Icarus |
| untrimmed trip over mismatch (plan's budget 3 C sigma) | 3.20 / 3.10 C sigma (85 / 105 C settings), worst samples 7.34 and 7.10 C from the setting, over 50 samples (pending: trip-spread); the taps' crossing alone 3.17 / 3.07 C; the 10-sample rows trip_spread_85 / _105 of the CI run print the crossings' sigma, 2.37 / 2.30 C | make trip-mismatch (docs/trip-mismatch.md), 2026-12-25; trip_spread, CI run | schematic |
| model rows, logic_bench, flow rows | not built yet (pending) | - | - |

At the specification's crossings (`make crossings`, docs/crossings.md, 2026-12-25, schematic,
the CI run's circuit): every bench met its rows at fast, 125 C and 2.0 V; at res bcs with hbt
wcs the trip misses (91.08 and 111.73 C, errors 6.08 and 6.73 C; design review R8), at res
wcs with hbt bcs it holds just within (5.35 and 5.98 C). The miss is pending.

CI's wall time in that run was 18.2 minutes on 8 cores, and the CPU time of all that ran
131.5 minutes (`.ci/run` prints both, and each part's time), within the specification's aim
of 30 minutes and the 180 CPU-minutes a 2-core machine allows. Where the time goes and what
was cut: design note 71.

## Layout

bg_core, the Brokaw core with its balance devices and leakage replicas, is drawn
(`make layout`: layout/bg_core.py places the kit's KLayout PCells and wires them; the GDS goes
to build/, the picture below is drawn by layout/bg_core_png.py). 204.4 x 155.9 um, 31,880 um^2
(signoff's bg_core.area_um2), 1,445 fF of extracted wiring.

![bg_core layout](docs/figures/bg_core_layout.png)

- Left, the HBTs in abutting rows, one orientation: Q1 (8 x Nx=1) and Q2 (16 x Nx=4) in four
  rows, each its own mirror image (Q2 Q1 Q2 Q2 Q1 Q2, Q1 Q2 Q2 Q2 Q2 Q1), so both centroids sit
  at the array's centre; dummies at the rows' ends and in a row above and below; beside them
  the collector-substrate balance devices (13 on c1 below, 16 on tt above) and the two replica
  sets (18 each), every one a unit Nx=4 device like Q2's (design note 73); M5a at the bottom,
  its well tied every 10 um.
- Right, the resistor string as 104 equal rhigh units of 61 um in two rows: RD (10), RP (31),
  RT1 (54) and RT2 (8) in blocks placed mirror-wise about one centre column (RD in the middle),
  RT3 (1); dummies at the ends.
- Between them the spines (Metal2, one a net, the ports labelled on them); a p+ guard ring
  round the whole, on vss.
- signoff/bg_core.toml (kind analog): the kit's DRC with zero errors, LVS (89 HBTs, M5a and the
  string's five resistors after series merging; 11 ports), the extracted netlist, one row on
  the core alone (VREF over 0 to 125 C: 0.92 / 1.28 / 1.89 mV at typ / slow / fast, limit
  12; `signoff run signoff/bg_core.toml`, 2026-12-25), and a planted layout fault (tests/faults/q1_on_q2_nets.patch: a Q1 wired as a Q2) that
  LVS catches. Every bench of signoff/witness_therm.toml simulates this extracted netlist.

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
| `layout/` | `bg_core.py`, the core's layout from the kit's KLayout PCells (`make layout`, build/gds/bg_core.gds), and `bg_core_png.py`, its picture |
| `top/wt_analog.spice` | the blocks wired; `top/wt_ctrl_cosim.spice`: the controller's RTL in ngspice (d_cosim, Icarus) behind kit buffers |
| `rtl/wt_ctrl.sv` | the controller |
| `benches/` | ngspice decks and Icarus benches of the sign-off |
| `scripts/` | command benches (trip search, offset search), post-processing, the controller's build (synthesis, conversion to SPICE) |
| `signoff/` | the configuration, bg_core's own (kind analog: DRC, LVS, its extracted netlist), the locked limits' copy, the project's own case rows (kickback, planted offset, SEL change), the pending list; `signoff/crossings/` and `signoff/supply_logic/` hold the configurations of `make crossings` and `make supply-logic`, which CI does not run |
| `tests/` | unit tests of the measurement code and the RTL |
| `docs/` | design notes, the review table, `docs/notes/` for design failures met and fixed |
| `doc/design_review.rst` | cases of the second design review |
