# witness-therm bandgap: design note

All figures here are from the schematic (cells/bg_core, bg_loop, leakcomp, startup), run
with the kit's ngspice models; each says which bench and corner made it.

## Topology

- **bg_core.** Brokaw pair: Q1 = 8 separate npn13G2 of Nx = 1, Q2 = 8 separate npn13G2 of
  Nx = 8 (1:8 emitter area; separate instances so the kit's per-instance 10% area draw
  averages). RD (rhigh 0.5 x 610 um, about 1.83 MOhm) in Q2's emitter sets IC = dVBE/RD,
  30 nA a branch at 27 C. RP (0.5 x 1880 um, about 5.6 MOhm) from e to vss carries
  2 IC + I6. RT on top of e: e -> t105 (0.5 x 3284 um) -> t85 (0.5 x 527 um) -> tt
  (0.5 x 60 um). Collector-substrate balance: 5 x Nx = 8 + 1 x Nx = 10 cut-off devices on
  c1 (c1 and c2 then leak the same 13.0 units of (Nx/4)^0.7), 8 x Nx = 8 on tt (m = 1 times
  c1's total). Replica sets A (ra) and B (rb): Q1 copy 1 x Nx = 8, Q2 copy 6 x Nx = 10 +
  1 x Nx = 4 (collector-base leakage scales with Nx: 8 and 64), and M5a (M5's size, gate at
  vdd) with its source on ra and drain on rb. selft = 0 everywhere: the self-heating node
  stalls at zero current and in the cold, and tens of nW heat a device by well under 1 mK.
- **bg_loop.** M3/M4/M6 sg13_hv_pmos 4/40 um (W/L = 0.1: VSG 0.74 to 0.79 V at typical over
  0..125 C); M5 0.67/40 um with the PTAT sink M7 (0.67/40, 5 nA) -> M8/M9 (NMOS 1/20 um) on
  vb, so v(c2) sits within 8 mV of v(c1); Miller capacitor about 1.35 pF (cap_cmim
  30 x 30 um) with a series rhigh of about 8.9 MOhm from c2 to vb; ib_cmp = IC/3 from a
  1.33/40 um copy, ib_trim = IC/15 from five such devices in series.
- **leakcomp.** NMOS diode ML2 on rb, its copy ML3 sinking from vb, ML1 on ra (1/10 um
  each). It differs from the plan's PMOS devices: see the design-failure note "leakcomp's
  copy is an NMOS mirror, not PMOS source devices".
- **startup.** Two PMOS diodes and a PMOS with its gate on vb (1/10 um each) hold node x
  high while vb is low; MS5 (NMOS 0.15/10 um) then pulls c2 down; MS4 (0.15/24 um, gate on
  vb) pulls x low once vb nears VBE + 0.2 V. Only gates on vb.

## Figures

All runs below use the configuration's simulator options (`reltol=1e-4 method=gear
maxord=1`). The benches take no operating point from Newton: on this circuit Newton
from zero, gmin and source stepping stop on iterates that break KCL (design note
"Newton from zero accepts a state that breaks KCL"). tempco runs each temperature as a
start-up (all nodes from zero, a 10 us supply ramp, 3 ms); stability takes the operating
point of each AC run from one start-up transient run to 1 s.

Loads in tempco and stability: the real tapmux (t85 selected: en85 = vdd, en85b = 0,
en105 = 0, en105b = vdd, cal = 0, calb = vdd, each from a DC source through 1 kOhm),
5 fF of comparator input gate on inp and inn, the comparator's bias pins as
diode-connected sg13_hv_nmos, and the analog top's wire loads.

### tempco (0..125 C in 1 C steps, the first cut's grid), schematic

The table is from the 1 C grid. The benches now sweep in 5 C steps (design note 62); at
typical the 5 C grid gave vref_var_mv 0.265, ptat_dev_pct 1.84, vce_max_v 0.950, taps at
84.71 / 104.62 C (`signoff sim signoff/witness_therm.toml tempco --corner typ`, build/sim-tempco).

`signoff sim signoff/witness_therm.toml tempco --corner C -j 2`; typical and slow in
build/sim-bg2, fast in build/sim-bg2b. Every row measured, no ngspice error line.

| figure | typ (tt, 2.2 V) | slow (ss, wcs, 2.0 V) | fast (ff, bcs, 2.4 V) |
|---|---|---|---|
| vref_var_mv | 0.265 | 0.252 | 0.724 |
| VREF at 0 / 27 / 125 C (V) | 1.02305 / 1.02292 / 1.02278 | 1.02446 / 1.02442 / 1.02459 | 1.02476 / 1.02485 / 1.02546 |
| ptat_dev_pct | 1.90 | 1.94 | 1.90 |
| vce_max_v | 0.950 | 0.715 | 1.179 |
| vbc_fwd_v | -0.384 (no forward bias) | -0.146 | -0.612 |
| ileak_comp_125_na | 0.211 (sunk out of vb) | 0.196 | 0.228 |
| v_tap85_zero_c | 84.71 | 85.94 | 85.00 |
| v_tap105_zero_c | 104.62 | 105.95 | 104.99 |
| ivdd_core_ua (27 C) | 0.106 | 0.085 | 0.141 |
| v(c2) - v(c1) (mV) | -7.3 to -3.1 | -10.2 to -4.2 | -5.1 to -2.2 |
| v(inp) - v(inn), t85 selected, 85 C (mV) | 0.88 | -2.83 | -0.007 |

tempco_nocomp, typical (build/sim-bg2b): vref_var_mv = 0.254, ptat_dev_pct = 1.90,
taps at 84.71 / 104.62 C, ivdd_core_ua = 0.106: the same as with the compensation to
0.01 C. In this kit the leakage into VB (about 0.2 nA at 125 C) is far below what moves
the core, as the design review expected (R3).

R7 (first cut, local ngspice operating points at 0 C, build/bg): VSG of M3 = 0.825 V at
slow 2.0 V (at most 1.05) and 0.761 V at fast 2.4 V (at least 0.65); VCE of Q1 =
1.179 V at fast 2.4 V, the worst point of the sweep (tempco fast agrees: 1.179 V).

### stability, schematic

`signoff sim signoff/witness_therm.toml stability --corner C` (typical and slow in
build/sim-bg2, fast in build/sim-bg2b). pm_deg is the smaller margin of the vb loop and
the tt loop; "stops" = the start-up transient of the operating point stopped on
'timestep too small' (Q1), so signoff voided that run.

| corner | 0 C | 27 C | 125 C |
|---|---|---|---|
| typ | 65.9 deg (fc 3.97 kHz, DC gain 62.7 dB) | 63.2 deg (fc 4.15 kHz, 65.6 dB) | stops |
| slow | stops | 69.6 deg (fc 3.13 kHz) | stops |
| fast | 57.1 deg (fc 5.55 kHz, 59.9 dB; tt loop 123 deg) | stops | stops |

Every measured margin meets the row's 45 deg and the plan's 55 deg; the tt loop is
never the smaller one. The operating point of the four AC runs is one start-up
transient's (VB = 1.02292 V at typical 27 C, as in tempco). The first cut's readings
(35 deg at 125 C, 34-38 deg at fast) were taken with a 0.25 us last step, whose C/dt
swamped the loop (design note "the AC runs kept the transient's C/dt"), and are
withdrawn. The hot points, where the first cut read the least margin, are not yet
measured.

### Start-up, schematic (local ngspice, build/bg2, runsu.sh, files fin_*.txt)

Core, loop, leakcomp, start-up and tapmux with tempco's loads, the supply ramped from 0 V
in 10 us, 1.2 ms, each corner at its own temperature:

| corner | final VB (V) | peak (V) | overshoot | within 1% from | start-up node x at the end |
|---|---|---|---|---|---|
| slow 2.0 V 0 C | 1.0245 | 1.267 | 24% | 257 us | 0.4 uV |
| typ 2.2 V 27 C | 1.0229 | 1.393 | 36% | 174 us | 2.8 uV |
| fast 2.4 V 125 C | 1.0255 | 1.334 | 30% | 85 us | 0.53 mV |

All three settle within the 500 us of vref_settle and the plan's 300 us; the overshoot
is far above the plan's 2% (design note "VREF overshoots by a quarter to a third at
power-up"). The whole-circuit startup bench (comparator, controller) was not run here.

## Open

- Start-up overshoot, 24 to 36% (plan: under 2%); Q1 saturates at the peak.
- stability: the operating point's start-up transient stops at 5 of the 9 corner and
  temperature points (all three at 125 C), so loop_pm is not yet measured there.
- The resistor string is drawn as five lengths; the plan's unit-resistor string with
  interleaving is for layout.
