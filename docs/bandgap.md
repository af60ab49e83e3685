# witness-therm bandgap: design note

The figures here are from the schematic (cells/bg_core, bg_loop, leakcomp, startup), run
with the kit's ngspice models, unless they say that they come from the extracted core (bg_core
drawn, design notes 73 and 74); each says which bench and corner made it.

## Topology

- **bg_core.** Brokaw pair: Q1 = 16 separate npn13G2 of Nx = 1, Q2 = 32 separate npn13G2 of
  Nx = 4 (1:8 emitter area; separate instances so the kit's per-instance 10% area draw
  averages, 3.1% on the ratio; design note 79 for the counts, note 73 for the units). RD
  (rhigh 0.5 x 610 um, 10 units of 61 um, 1.98 MOhm at 27 C typical) in Q2's emitter sets
  IC = dVBE/RD. RP (32 units, 1952 um) from e to vss carries 2 IC + I6. RT on top of e:
  e -> t105 (50 units and an 18.6 um trim unit, 3068.6 um) -> t85 (8 units and a 39.8 um trim
  unit, 527.8 um) -> tt (1 unit); the trim units centre the trips between whole units.
  Collector-substrate balance: 26 x Nx = 4 cut-off devices on c1 (Q2 leaks 32 x 237 pA at
  125 C, Q1 16 x 87 pA: c1 and c2 then leak 7.56 and 7.59 nA), 32 x Nx = 4 on tt (m = 1 times
  c1's leakage). Replica sets A (ra) and B (rb): 18 x Nx = 8 each (collector-base leakage is
  2.4 pA an emitter whatever the Nx: Q1's 16 and Q2's 128), and M5a (M5's size, gate at vdd)
  with its source on ra and drain on rb. selft = 0 everywhere: the self-heating node stalls
  at zero current and in the cold, and tens of nW heat a device by well under 1 mK. Drawn
  (layout/bg_core.py): see the README's layout section; the balance and replica sets split
  about the pair's centroid.
- **bg_loop.** M3/M4/M6 sg13_hv_pmos, each four units of 2.8/28 um, two in series in each of
  two parallel strings (W/L = 0.1, as one 4/40 um device, at twice its area: design note 79);
  M5 0.67/40 um with the PTAT sink M7 (0.67/40, 5 nA) -> M8/M9 (NMOS 1/20 um) on vb, so
  v(c2) sits within 8 mV of v(c1); Miller capacitor about 1.35 pF (cap_cmim 30 x 30 um) with
  a series rhigh of 8000 um (about 26 MOhm typical) from c2 to vb (design notes 12 and 79);
  ib_cmp = IC/3 from a 1.33/40 um copy, ib_trim = IC/15 from five such devices in series.
- **leakcomp.** NMOS diode ML2 on rb, its copy ML3 sinking from vb, ML1 on ra (1/10 um
  each). It differs from the specification's PMOS replica mirror: PMOS devices with no bias
  of their own do not copy (design notes 02 and 14, with runs), and the amplified PMOS
  mirror (design note 68) copied within 1.1 % but its DC state in the cold did not
  converge over mismatch; the specification's wording stays the target.
- **startup.** Two PMOS diodes and a PMOS with its gate on vb (1/10 um each) hold node x
  high while vb is low; MS5 (NMOS 0.15/10 um) then pulls c2 down; MS4 (0.15/24 um, gate on
  vb) pulls x low once vb nears VBE + 0.2 V. Only gates on vb.

## Figures

All runs below are from the schematic, with the configuration's simulator options
(`reltol=1e-4 method=gear maxord=1`) and the benches' `gmin=1e-15` (design note 11), on
2026-12-25, `signoff sim signoff/witness_therm.toml BENCH --corner C` unless said otherwise.
Every operating point is a true DC solution (design note 10): a start-up transient at 0 C
seeds a node set, Newton converges from it and `dc temp 0 125 1` walks the 1 C grid; each
point is checked (drop across the isolation resistor, tt above e, no step between
neighbours, the DC point against settled 3 ms start-ups at 0, 27 and 125 C).

Loads in tempco and stability: the real tapmux (t85 selected: en85 = vdd, en85b = 0,
en105 = 0, en105b = vdd, cal = 0, calb = vdd, trk = vdd, trkb = 0, each from a DC source
through 1 kOhm), 5 fF of comparator input gate on inp and inn, the comparator's bias pins
as diode-connected sg13_hv_nmos, and the analog top's wire loads.

### tempco and tempco_nocomp (0..125 C, 1 C grid, from DC), schematic

| figure | typ (tt, 2.2 V) | slow (ss, wcs, 2.0 V) | fast (ff, bcs, 2.4 V) |
|---|---|---|---|
| vref_var_mv | 0.356 | 0.197 | 0.650 |
| VREF at 0 / 27 / 125 C (V) | 1.02355 / 1.02341 / 1.02320 | 1.02504 / 1.02499 / 1.02507 | 1.02517 / 1.02524 / 1.02579 |
| ptat_dev_pct | 1.89 | 1.94 | 1.93 |
| vce_max_v | 0.950 | 0.715 | 1.178 |
| vbc_fwd_v | -0.384 (reverse) | -0.146 | -0.612 |
| v_tap85_zero_c / v_tap105_zero_c | 84.63 / 104.55 | 85.83 / 105.85 | 84.96 / 104.95 |
| ivdd_core_ua (27 C) | 0.106 | 0.085 | 0.141 |
| v(c2) - v(c1) (mV) | -6.9 to -2.5 | -9.6 to -3.5 | -4.8 to -1.8 |
| DC against settled start-up, 0 / 27 / 125 C (uV) | -0.53 / -0.69 / -0.14 | -0.79 / -0.95 / -0.11 | -0.30 / -0.55 / -0.22 |
| largest drop across the isolation resistor (uV) | 43.4 | 44.0 | 39.8 |
| ileak_vb_125_na: leakage into VB at 125 C (Q1 + Q2 collector-base, M5 drain-well) | 0.174 (0.172 + 0.0021) | 0.159 (0.157 + 0.0017) | 0.183 (0.180 + 0.0026) |
| ileak_comp_125_na: taken by leakcomp at 125 C | 0.179 | 0.169 | 0.193 |
| real collector-base reverse bias at 125 C (V) | 0.44 | 0.21 | 0.65 |
| replica nodes ra, rb at 125 C (V) | 0.23 | 0.27 | 0.19 |
| tempco_nocomp: vref_var_mv | 0.346 | 0.204 | 0.659 |
| tempco_nocomp: ptat_dev_pct | 1.92 | 1.94 | 1.90 |
| VREF at 125 C, compensated - uncompensated (uV) | -10 | -20 | -10 |

tempco at typical and tempco_nocomp at all three corners are local ngspice runs of the same
decks with the same models (2026-12-25); tempco at slow and fast through signoff gave the
same figures. The compensation changes VREF by 10 to 20 uV at 125 C: in this kit the
base-node leakage (0.16 to 0.18 nA) stays far below what moves the core (review R3). At
low temperature the NMOS copy, at VDS = VREF against its diode's 0.2 V, moves v(c2) by up
to 2 mV (-6.9 mV against -5.0 mV uncompensated at typical).

R7 (first cut, local ngspice operating points at 0 C, build/bg): VSG of M3 = 0.825 V at
slow 2.0 V (at most 1.05) and 0.761 V at fast 2.4 V (at least 0.65); VCE of Q1 =
1.179 V at fast 2.4 V, the worst point of the sweep (tempco fast agrees: 1.179 V).

### stability, schematic, from the DC point

`signoff sim signoff/witness_therm.toml stability --corner C -j 2`. pm_deg is the vb loop's
margin; the tt loop's gain stays below unity at every frequency at every point (largest
-6.2 to -11 dB), so it asks for no margin. The operating point of the AC runs agrees with
the DC walk within 0.45 uV at every point.

| corner | 0 C | 27 C | 125 C |
|---|---|---|---|
| typ | 75.0 deg (fc 5.50 kHz) | 72.8 deg (5.61 kHz) | 66.1 deg (6.37 kHz) |
| slow | 82.4 deg (4.32 kHz) | 80.1 deg (4.40 kHz) | 74.1 deg (5.02 kHz) |
| fast | 65.5 deg (7.32 kHz) | 63.2 deg (7.50 kHz) | 56.1 deg (8.47 kHz) |

All nine meet the row's 45 deg and the plan's 55 deg. With the first Miller network (RZ
3000 um) fast 125 C read 44.6 deg (design note 12). The figures of the earlier table,
taken on a transient operating point, are withdrawn.

### comp_noise, schematic (an estimate from .noise)

Not measured: a local run at typical gave 102.0 uV rms, 100 Hz to 50 kHz (benches/
comp_noise.sp, 2026-12-25, inputs at VREF within 0.012 uV), but through signoff at typical,
and locally at slow and fast, the operating point with the clock high did not converge from
the node set and the deck stops with an error (design note 13). The CI run's 2599 uV at
slow was the comparator with its inputs at 0.24 V, on ngspice's transient fallback (note 13).

### Start-up, schematic (local ngspice, build/bg2, runsu.sh, files fin_*.txt; the first cut's
tapmux and Miller network, not rerun since)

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

- leakcomp: the specification's PMOS replica mirror was built with an amplifier that holds
  the replica node at VB (design note 68) and kept out: its common gate's DC state in the
  cold is set by fA and did not converge over mismatch; the NMOS mirror stands.
- Start-up overshoot, 24 to 36% (plan: under 2%); Q1 saturates at the peak (note 08); the
  held start and the tap capacitors' charging (notes 69, 70, 72).
- The figures of this note before design note 79 are from the schematics of their time (Q1
  8 x Nx = 1; Q2 as 8 x Nx = 8 before design note 73, then 16 x Nx = 4; M3, M4 and M6 one
  4/40 um device each; the string in five lengths, then whole units); the README's results
  table carries the present extracted core's.
