# witness-therm

witness-therm is a thermal trip monitor IP for IHP SG13G2, for optical transceiver chips:
it sits beside the laser driver, runs from the 2.2 V analog rail and a 1.2 V logic rail
with a 10 kHz clock, draws under 1.5 uW, and raises FLAG above 85 C or 105 C (chosen by the
pin SEL) with no per-part trim. A nanowatt Brokaw bandgap (npn13G2 pair, 1:8 emitters)
carries the leakage compensation of Mizuno et al. at its base node; a tap on its PTAT
resistor string, chosen by a transmission-gate mux, is compared with VREF by a StrongARM
comparator with a signed 6-bit current-injection trim; level shifters join it to a
SystemVerilog controller that calibrates the comparator at power-up and drives FLAG and
READY.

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
  +------------+----+ +-------+  |   | replicas, |---->| hold C  |     |  SR latch      |                           v
  | leakcomp (PMOS, | |startup|  |   | balance   |     +---------+     +----------------+   +--------+    +--------------+
  | ra, rb, vb)     | | on c2 |  +---------------------------------------> ib_cmp/ib_trim  |  | ls_up  |<---|  wt_ctrl     |<-- CLK, RST_N, SEL
  +-----------------+ +-------+      +-----------+                          clk, cal, taps,   | x10    |    |  (RTL / kit  |--> FLAG, READY
                                                                            tr[4:0], trs <----+--------+    |   cells)     |
                                                                                                             +--------------+
```

## Results

Every figure names the run that made it and whether it comes from the schematic, the
model or an extracted layout. Until the CI run's own table is copied here, the figures are
those of `signoff sim signoff/witness_therm.toml BENCH --corner C` runs of the same
circuits; `signoff run` in CI makes every row again and prints its table
(build/signoff/witness_therm/spec/table.md). No layout is drawn and no model is built yet,
so every figure is from the schematic. Unmet and unmeasured rows stand in `signoff/pending`.

| row (limit) | figure | run | source |
|---|---|---|---|
| function_typ, trip error at typical (<= 6 C) | 1.18 C (trip at 83.91 C for 85 C, 103.82 C for 105 C; 0.2 C brackets) | trip, typ | schematic, whole circuit with the controller's RTL |
| trip_85, trip_105 (<= 6 C, every corner) | typ 1.09 / 1.18 C; slow 0.34 / 0.35 C (trips at 85.34, 105.35 C); fast 0.40 / 0.21 C (84.60, 104.79 C) | trip, CI run | schematic |
| vref_tc (<= 12 mV) | 0.265 / 0.252 / 0.724 mV (typ / slow / fast) | tempco | schematic |
| vref_tc_typ, stretch (<= 5 mV) | 0.265 mV | tempco, typ | schematic |
| ptat_linearity (<= 15%) | 1.90 / 1.94 / 1.90 % | tempco | schematic |
| vce_max (<= 1.3 V) | 0.950 / 0.715 / 1.179 V | tempco | schematic |
| vbc_forward (<= 0.3 V) | -0.384 / -0.146 / -0.612 V (reverse biased) | tempco | schematic |
| vref_tc_nocomp, ptat_linearity_nocomp (printed) | 0.254 mV, 1.90 % at typ: the compensation changes little in this kit (review R3) | tempco_nocomp, typ | schematic |
| leakage taken from VB by the compensation at 125 C | 0.211 / 0.196 / 0.228 nA, sunk out of VB | tempco | schematic |
| loop_pm (>= 45 deg) | 65.9 (typ 0 C), 63.2 (typ 27 C), 69.6 (slow 27 C), 57.1 deg (fast 0 C); five points not measured (pending) | stability | schematic |
| vref_settle (<= 500 us) | UNMET: 1472 / 1542 / 1477 us (typ / slow / fast) (within 1% from about 250 us, then a 2.2% kick when the taps connect at 1.45 ms) | startup | schematic, whole circuit |
| cal_done (<= 2000 us) | 1700 us at every corner | startup | schematic, whole circuit |
| comp_offset (<= 1.5 mV, 10 samples) | 0.53 mV worst at typ; 0.45 / 0.76 mV at slow / fast without mismatch | offset | schematic |
| comp_offset_raw (printed) | -6.28 to +1.41 mV over the 10 samples at typ | offset, typ | schematic |
| comp_noise (printed) | 114.5 uV rms, 100 Hz to 50 kHz: an estimate from .noise | comp_noise, typ | schematic |
| idd_analog, idd_logic (<= 0.6 uA, <= 50 nA) | NOT MEASURED: the supply bench stops in ngspice (pending); the core and loop draw 0.106 uA at typ, 27 C | tempco (ivdd_core_ua) | schematic |
| logic_reset (0 unknown outputs) | 0 | reset_test | RTL in Icarus |
| model rows, logic_bench, flow rows | not built yet (pending) | - | - |

The project's own case rows (`signoff/witness_therm_cases.toml`): the half-unit case leaves
0.449 mV at typ and 0.645 mV at fast for a planted +4.95-step offset (offset bench with
`OFFSET_PLANTED_STEPS=4.95`), and the SEL-change case shows no stale FLAG (sel_case).

## Set-up on a fresh machine

The project needs the machine's ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off tool. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list, `signoff/pending`, which CI prints.

The main job, the whole circuit at the typical corner with its controller acting (trip
temperatures printed):

    python3 -m pip install -r requirements.txt && make trip

The tests, as CI runs them (`.ci/run` installs and then calls this: builds from source,
runs the unit tests, prints the pending list, and runs `signoff run` on every
configuration in `signoff/`):

    python3 -m pip install -r requirements.txt && make check

## Layout of the project

| path | what |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the kit's devices |
| `top/wt_analog.spice` | the blocks wired; `top/wt_ctrl_cosim.spice`: the controller's RTL in ngspice (d_cosim, Icarus) behind kit buffers |
| `rtl/wt_ctrl.sv` | the controller |
| `benches/` | ngspice decks and Icarus benches of the sign-off |
| `scripts/` | command benches (trip search, offset search), post-processing, the controller's build (synthesis, conversion to SPICE) |
| `signoff/` | the configuration, the locked limits' copy, the project's own case rows, the pending list |
| `tests/` | unit tests of the measurement code and the RTL |
| `docs/` | design notes, the review table, `docs/notes/` for design failures met and fixed |
| `doc/design_review.rst` | cases of the second design review |
