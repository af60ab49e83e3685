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
  | ib_cmp, ib_trim  ------------+   | Q1 16x1,  |t105 | T85/T105|     |  StrongARM,    |  out, vld  +--------+
  +------------+-------------+   |   | Q2 32x4,  |---->| cal gate| inn |  trim 1..16 +  |---------->| ls_dn  |--> cmp, vld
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
model or an extracted layout. "CI run" is `.ci/run` on a clean clone on 2026-12-26 (8
cores, commit a124383: 24.3 minutes, 178.9 CPU-minutes); its `signoff run` prints every row (tables in
build/signoff/NAME/spec/table.md). bg_core is drawn (see Layout), and every bench of the
models configurations simulates its extraction in a reduced form (layout/reduce_extraction.py,
design note 76), with the other blocks, which are not drawn yet, as schematics: "extracted
core" below. signoff's tables mark those rows "on the schematic", and its notes list the
other blocks as "simulated from the SPICE netlist, with no layout extracted". Magic's full extraction is simulated in bg_core's own configuration, in the
reduction's check and in the rows whose figure is the core's own mismatch. "Model" is the
real-number SystemVerilog model (model/wt_model.sv, docs/model.md) with its parameters fitted
to block runs on that same netlist at the same corner and sample. Unmet and unmeasured rows
stand in `signoff/pending`, which CI prints. Three figures are typ / slow / fast. The
datasheet, [docs/datasheet.md](docs/datasheet.md), gives the IP's pins, conditions, a results
table for each netlist source and the curves.

| row (limit) | figure | run | source |
|---|---|---|---|
| bg_core DRC, LVS | zero errors in the kit's deck; LVS: 142 HBTs, M5a and the string's five resistors (101 units and two trim units merged in series) and 11 ports match; the planted layout fault (a Q1 wired as a Q2) caught by LVS | bg_core.toml, CI run | extracted layout |
| core_vref_tc, own row (<= 12 mV) | 0.40 / 0.40 / 0.84 mV (VREF over 0 to 125 C; the loop, leakage compensation and start-up as schematics) | core_tempco (bg_core.toml), CI run | Magic's full extraction of the core |
| reduction_vref, reduction_trip, own rows (<= 0.1 mV, <= 0.05 C) | the reduced against Magic's full extraction in tempco's DC walk: VREF within 0.0056 / 0.0056 / 0.0053 mV over 0 to 125 C, the taps' crossings within 0.0001 / 0.0003 / 0.0010 C | reduction (witness_therm_full_core), CI run | both extractions of the core |
| function_typ, trip error at typical (<= 6 C) | 0.312 C (trip at 84.688 C for 85 C, 104.710 C for 105 C; 0.2 C brackets) | trip, typ, CI run | extracted core, whole circuit with the controller's RTL |
| trip_85, trip_105 (<= 6 C, every corner) | trips 84.688 / 85.953 / 84.994 C and 104.710 / 106.067 / 105.093 C (the string re-centred with two trim units, design note 79); two whole-circuit runs a setting and corner; the comparator's input moved by at most 0.028 mV across a run's decisions (limit 0.3 mV). The trip lies 0.4 C below tempco's DC crossing at typ (85.10 / 105.10 C): ngspice's default gmin in the whole-circuit benches (about 0.1 C, design note 76) and the comparator's decisions | trip, CI run | extracted core, whole circuit |
| vref_tc (<= 12 mV) | 0.398 / 0.400 / 0.833 mV (0 to 125 C on a 1 C grid, from the true DC point) | tempco, CI run | extracted core |
| vref_tc_typ, stretch (<= 5 mV) | 0.398 mV | tempco, typ, CI run | extracted core |
| ptat_linearity (<= 15%) | 1.88 / 1.81 / 1.82 % | tempco, CI run | extracted core |
| vce_max (<= 1.3 V) | 0.934 / 0.699 / 1.163 V | tempco, CI run | extracted core |
| vbc_forward (<= 0.3 V) | -0.385 / -0.147 / -0.613 V (reverse biased) | tempco, CI run | extracted core |
| vref_tc_nocomp, ptat_linearity_nocomp (printed) | 0.381 / 0.366 / 0.844 mV and 1.88 / 1.83 / 1.83 %: the compensation changes little in this kit (review R3) | tempco_nocomp, CI run | extracted core |
| base-node leakage at 125 C, and the compensation's current (gmin 1e-15 S) | into VB 0.346 / 0.313 / 0.363 nA (twice the old core's: Q1 and Q2 hold twice the emitters); taken by leakcomp, the NMOS replica mirror, 0.355 / 0.334 / 0.379 nA. The specification's PMOS replica mirror, built with an amplifier, copied within 1.1 % but its DC state in the cold did not converge over mismatch, so it is kept out (design note 68; pending: leakcomp-pmos) | tempco, CI run | extracted core |
| loop_pm (>= 45 deg) | 77.8 / 77.2 / 74.5 (typ at 0 / 27 / 125 C), 81.5 / 82.7 / 82.4 (slow), 69.6 / 67.8 / 62.9 deg (fast): all nine points (RZ 8000 um for the mirror's larger units, design note 79) | stability, CI run | extracted core |
| vref_settle (<= 500 us) | 221 / 350 / 191 us, against the run's final value 1.0251 / 1.0264 / 1.0273 V (drift in the last cycle -0.21 / -0.22 / -0.00 mV); overshoot at power-up 37 / 27 / 23 % (open: pending startup-overshoot) | startup, CI run | extracted core, whole circuit |
| cal_done (<= 2000 us) | 1500 us at every corner | startup, CI run | extracted core, whole circuit |
| sel_change_vref, own row (<= 1%) | VREF within 0.082 / 0.062 / 0.119 % of its final value after a SEL change | startup, CI run | extracted core, whole circuit |
| held_start_settle, own row (<= 500 us) | 385.6 / 341.8 / 154.4 us from the core's zero-current state with the supply up (design note 69); the planted fault that disables the start-up's pull fails it (faults 1 of 1) | held_start (witness_therm_cases), CI run | extracted core, core blocks |
| kick_ripple, kick_shift, own rows (<= 0.5 mV) | VREF's ripple with the comparator clocked against idle 0.061 / 0.036 / 0.132 mV; mean shift 0.0007 / 0.0060 / 0.0003 mV; inp - inn at the decisions within 0.0039 / 0.046 / 0.018 mV of idle (was 10 mV of ripple, review L2); largest step 0.25 us (design note 75) | kick (witness_therm_cases), CI run | extracted core |
| comp_offset (<= 1.5 mV, 10 samples) | 0.4375 / 0.5625 / 0.6875 mV, worst of 10 mismatch samples (bracketed to 1/8 mV); 1.0625 mV worst of 50 samples at typ on Magic's full extraction (make trip-mismatch) | offset, CI run | extracted core (Q1's and Q2's units each their own draw; design note 76) |
| comp_offset_raw (printed) | 0.06 to 4.81 mV over the 30 samples of the three corners | offset, CI run | extracted core |
| half_unit_residue, own row (<= 1.5 mV) | 0.563 / - / 0.563 mV for a planted +4.95-step offset | half_case (witness_therm_cases), CI run | extracted core |
| comp_noise (printed) | 197.4 / 188.3 / 226.5 uV rms: an estimate from .noise at the decision bias, 100 Hz to 50 kHz, the comparator's own noise and the hold capacitors' sampled noise added in power | comp_noise, CI run | extracted core |
| idd_analog (<= 0.6 uA) | 0.1185 uA (typ, 27 C; the plan's 250 nA) | supply, typ, CI run | extracted core, whole circuit with the controller's RTL |
| idd_logic (<= 50 nA) | UNMET where measured: 79.9 nA (the controller's kit cells 75.6 nA, level shifters 4.3 nA), `make supply-logic`'s bench on 2026-12-25 before the comparator's last change, on the core's schematic; not run in CI, whose bench prints the level shifters' share alone (1.28 nA) because the cells' deck still stops at some clock edges (pending, design note 44; design review D4) | supply, typ | schematic |
| logic_reset (0 unknown outputs) | 0 | reset_test, CI run | RTL in Icarus |
| untrimmed trip over mismatch (plan's budget 2 C sigma, aim 1.5 C, mean within 0.5 C; design review D1) | 1.54 / 1.44 C sigma (85 / 105 C settings) over 50 samples, within the budget; means 85.09 / 105.08 C; worst sample 81.71 and 101.85 C (sample 10, -3.29 and -3.15 C); no sample outside 6 C (before design note 79: 2.62 / 2.51 C, 3 of 50 outside at 105 C); the taps' crossing alone 1.54 / 1.45 C, the trimmed comparator 0.13 / 0.14 C; by mismatch family over samples 1 to 10: the HBTs 1.62 / 1.55 C, the MOS devices 0.23 / 0.21 C, the resistors 0.48 / 0.43 C; in CI the 10-sample rows trip_spread_85 / _105 print the crossings' sigma over seeds 1 to 10, 1.89 / 1.76 C, and their 3-sigma rows the band mean +- 3 sigma, 80.21 to 91.52 C and 100.48 to 111.06 C (seeds 1 to 10 lie wide: their mean is 85.87 / 105.77 C) | make trip-mismatch (docs/trip-mismatch.md), 2026-12-26, at d20f25d; trip_spread (witness_therm_full_core), CI run | Magic's full extraction of the core |
| model_trip85_typ, model_trip105_typ (printed); goals model_agreement_85_c, model_agreement_105_c (<= 1 C) | the model's trips 84.941 and 104.909 C at typ, against the transistors' 84.688 and 104.710 C: 0.253 and 0.199 C apart, met | model and trip, typ, CI run (slow and fast: docs/datasheet.md) | model; extracted core |
| model_trip_mismatch, stretch (<= 8 C, 10 samples at typ) | 3.127 C, worst of 10 samples (sample 6; 0.314 C the best; 4.885 C with the core before design note 79), the samples' comparator bracketed to 1 and 2 mV (design note 79); with the 0.25 and 1 mV brackets of the run without mismatch (CI run of a124383) 2.997 C, and sample 5's calibration changed its trim code at its 105 C trip, so FLAG fell back once there (code_flips 1) | model, `signoff sim ... model --corner typ` of 2026-12-26 at the final commit's tree (CI runs the same) | model |
| model_core_trip, own row (<= 6 C) | 0.111 / 1.421 / 0.495 C: the model with an ideal comparator; the planted circuit fault loop_m6_short (M6's units drawn with L = 25.2 um) moves the tap gains by 11% (G85 5.84 to 6.48 at typ) and the trips to about 71 and 91 C: 14.1 / 13.0 / 13.7 C, caught | model_core (witness_therm_cases), CI run (the fault's figures from the same run's fault folder) | model |
| logic_bench (0 failures) | 0 failures of 1,040,711 checks (20 calibrations around the model's comparator); the planted logic fault ctrl_keep_wrong_decision (a search bit kept on the wrong decision) gives 49,399, caught | ctrl_bench, CI run (the fault's figure from its own run, 2026-12-26) | RTL with the model in Icarus |
| flow_route, flow_setup, flow_hold (0 violations; >= 0 ns) | 0 routing violations; worst setup slack 29998.38 ns (slow Liberty alone), worst hold slack 0.0618 ns (fast Liberty alone), 5% derate, the flow's own extraction; ORFS's `make lvs` not run: as installed for ihp-sg13g2 it checks nothing (design note 77) | flow, CI run | the controller routed by the kit's stock OpenROAD flow |

At the specification's crossings (`make crossings`, docs/crossings.md, 2026-12-26, the
extracted core before design note 79 doubled its instance counts, held start included) every
bench ran and met its rows at fast, 125 C and 2.0 V (trips 85.829 and 104.39 C), and at both
passives-against-HBTs crossings but for the trip: at res bcs with hbt wcs it misses at both
settings (91.987 and 111.16 C, errors 6.99 and 6.16 C), at res wcs with hbt bcs at the 105 C
setting (98.407 C, error 6.59 C; 80.416 C at 85 C). VBE1 is absolute, so rhigh's corner
(through IC = dVBE / RD) and the HBT's IS corner each move the trip by about 3 C and add; at
the 105 C setting the two crossings lie 12.75 C apart, so no centring holds both within 6 C
(design review R8 in docs/review.md: the analysis and the attempts). The miss is pending.
The held start settled within 427 us at every crossing (row 500 us). The present core fails
the trip at res bcs with hbt wcs too, at both settings.

CI's wall time in the CI run was 24.3 minutes on 8 cores, and the CPU time of all that ran
178.9 minutes (`.ci/run` prints both, and each part's time), within the specification's aim
of 30 minutes and the 180 CPU-minutes a 2-core machine allows, with little to spare: the
core's doubled instance counts (design note 79) made every bench that holds it dearer, and
the CI run of 6a19476 took 25.4 and 187.3 before tempco's settling transients were cut from
3 to 1.5 ms (the run of 1c6b385, the core before: 20.9 and 154.8). The runs after it on the
same circuits took 181.8 (90ec2af) and 189.4 CPU-minutes (cdd753c, the model's mismatch
samples with three decisions fewer), 24.6 and 25.6 minutes: over the 180 budget, unmet and
pending (ci-time). Where the time goes:
design notes 71, 74, 76, 78 and 79.

## Layout

bg_core, the Brokaw core with its balance devices and leakage replicas, is drawn
(`make layout`: layout/bg_core.py places the kit's KLayout PCells and wires them; the GDS goes
to build/, the picture below is drawn by layout/bg_core_png.py). 215.5 x 200.8 um, 43,254 um^2
(the script's figure; it was 204.4 x 155.9 um before the core's counts doubled, design note
79), 1,939 fF of extracted wiring (signoff run of bg_core.toml, 2026-12-26). The picture is
the layout itself, drawn from the GDS.

![bg_core layout](docs/figures/bg_core_layout.png)

- Left, the HBTs in abutting rows, one orientation, every row centred on one vertical line:
  Q1 (16 x Nx=1) and Q2 (32 x Nx=4) in eight rows, each its own mirror image (Q2 Q1 Q2 Q2 Q1
  Q2, Q1 Q2 Q2 Q2 Q2 Q1) and ordered A B A B B A B A, so both centroids sit at the array's
  centre; dummies at the rows' ends and in a row above and below. The sets that must track
  the pair, the collector-substrate balance devices (26 on c1, 32 on tt, Nx=4 like Q2's) and
  the two replica sets (18 x Nx=8 each), are each split in two equal halves, one below and
  one above the array, the upper half the mirror image of the lower (outward: c1's balance,
  tt's balance, replica set B, replica set A): every set's centroid meets the pair's.
  `make layout` prints each set's centroid offset from the pair's: 0.000 um in x and y for
  all six sets (the row pitch is 7.11 um). M5a at the bottom, its well tied every 10 um.
- Right, the resistor string as 101 equal rhigh units of 61 um and two short trim units in
  two rows: RD (10), RP (32), RT1 (50 and an 18.6 um trim unit) and RT2 (8 and a 39.8 um trim
  unit) in blocks placed mirror-wise about one centre column (RD in the middle, the trim units
  beside it), RT3 (1) at one end; dummies at the ends. The script prints each segment's
  centroid offset from the centre column: RD, RP and RT1 within 0.002 slot, RT2 0.23 slot
  (its trim unit stands three slots from the centre).
- Between them the spines (Metal2, one a net, the ports labelled on them); a p+ guard ring
  round the whole, on vss.
- signoff/bg_core.toml (kind analog): the kit's DRC with zero errors, LVS (142 HBTs, M5a and
  the string's five resistors after series merging; 11 ports), the extracted netlist, one row
  on the core alone (VREF over 0 to 125 C, limit 12 mV), and a planted layout fault
  (tests/faults/q1_on_q2_nets.patch: the outer Q1 of the B rows wired as a Q2) that LVS
  catches. LVS compares sizes within 1%: it does not tell the trim units' lengths apart from
  a unit's tenth; the reduction's merged lengths (below) show them.
- The benches of the models configurations simulate Magic's extraction of this layout in a
  reduced form (layout/reduce_extraction.py, `make reduced`; design note 76): the 11 devices
  with every terminal on vss dropped, the 837 couplings under 1 fF grounded on both sides,
  the string's units merged into its segments with their heads kept (rzspec summed; RT1
  3068.6 um, RT2 527.8 um), the cut-off balance and replica sets each merged into one
  instance with m, the schematic's selft = 0 on the HBTs; Q1's and Q2's units stay separate
  instances, each its own mismatch draw (merged with m they share one, and a mismatch sample
  of comp_offset failed): 58 devices and 136 capacitors for Magic's 257 devices and 2,533
  capacitors, each node's capacitance kept. Magic's full extraction, every unit its own
  mismatch draw, stays in bg_core's own configuration, in the rows whose figure is the core's
  mismatch (trip_spread, make trip-mismatch) and in the reduction's check
  (signoff/witness_therm_full_core.toml).

## Set-up on a fresh machine

The project needs the machine's ngspice 45, Icarus Verilog, Yosys, KLayout (with the kit's
PCells), Magic and Netgen, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, the ihp-sg13g2
platform), the IHP SG13G2 kit under `$PDK_ROOT`, Python with the packages of
requirements.txt (pytest, numpy, scipy, matplotlib), and **`signoff`**, the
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
the controller as kit cells (its deck is not yet robust enough for CI, design note 44);
`make trip-mismatch` runs the untrimmed trip over 50 mismatch samples on Magic's full
extraction of the core and writes docs/trip-mismatch.md (77 minutes on 8 cores on 2026-12-25);
`make flow` runs the controller's flow alone (build/flow); `make datasheet-plots RUN="..."`
draws the datasheet's plots from the run folders that `make check` left in build/signoff.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the kit's devices |
| `layout/` | `bg_core.py`, the core's layout from the kit's KLayout PCells (`make layout`, build/gds/bg_core.gds), `bg_core_png.py`, its picture, and `reduce_extraction.py`, which writes Magic's extraction of it in the reduced form that the benches simulate (`make reduced`, build/reduced/bg_core.spice; design note 76) |
| `top/wt_analog.spice` | the blocks wired; `top/wt_ctrl_cosim.spice`: the controller's RTL in ngspice (d_cosim, Icarus) behind kit buffers |
| `rtl/wt_ctrl.sv` | the controller; `rtl/wt_ctrl.sdc` its constraints for the flow |
| `model/` | `wt_model.sv`, the real-number model (the analog blocks' equations and the controller's RTL); `extract.py`, the bench that fits its parameters to block runs and runs it in Icarus (`tb_model.sv`) |
| `flow/` | the controller's settings for the kit's stock OpenROAD flow (`scripts/flow.sh`, `make flow`) and its slack report |
| `benches/` | ngspice decks and Icarus benches of the sign-off |
| `scripts/` | command benches (trip search, offset search), post-processing, the controller's build (synthesis, conversion to SPICE) |
| `signoff/` | the configuration (every bench on bg_core's reduced extraction), bg_core's own (kind analog: DRC, LVS, Magic's full extraction), the locked limits' copy, the project's own case rows (kickback, planted offset, SEL change, held start), the rows on the full extraction (`witness_therm_full_core.toml`: the reduction's check and the trip spread's mismatch samples), the pending list; `signoff/crossings/`, `signoff/supply_logic/` and `signoff/trip_mismatch/` hold the configurations of `make crossings`, `make supply-logic` and `make trip-mismatch`, which CI does not run |
| `tests/` | unit tests of the measurement code, the model and the RTL; `tests/faults/` the planted faults |
| `docs/` | the datasheet (`datasheet.md`, its plots in `figures/` from `scripts/datasheet_plots.py`), the model (`model.md`), design notes, the review table, `docs/notes/` for design failures met and fixed |
| `doc/design_review.rst` | cases of the second design review |
