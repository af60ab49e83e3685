# witness-therm real-number model (model/wt_model.sv)

The model is the IP in real-number SystemVerilog: the analog blocks as their equations
(`wt_analog_model`) and the controller as its RTL (`wt_model` wires the two as the analog top
and the pins do). Icarus runs it. Its parameters come from block runs on transistors at one
corner and mismatch sample (`model/extract.py`, the command bench `model`); nothing in it is
typed in from a datasheet or a hand calculation.

## Equations
Temperatures in C, T in kelvin, TR = 300.15 K (27 C); the comparator's input in mV.

| quantity | equation | parameters |
|---|---|---|
| thermal voltage | VT(T) = k T / q | |
| Q1's base-emitter voltage | VBE1(T) = VG0 - (VG0 - VBE1_R) T / TR - (ETA - 1) VT ln(T / TR) | VG0, VBE1_R, ETA |
| the pair's difference | dVBE(T) = VT ln(NEFF) | NEFF |
| tap against VREF | v(tap) - VREF = G_tap (1 + GTC_tap (T - TR)) dVBE(T) - VBE1(T) | G85, GTC85, G105, GTC105 |
| trim step | step(T) = STEP_MV (1 + STEP_TC (T - TM)) | STEP_MV, STEP_TC, TM = 95 C |
| comparator | v = vin + VOS_MV + s tr step(T) + (cal ? 0 : s step(T) / 2) + noise; cmp = v > 0, s = +1 when trs = 1 | VOS_MV, NOISE_UV |

vin is 0 while cal = 1 (inputs shorted at VREF, both taps open), the selected tap's
v(tap) - VREF otherwise, and held when no input is connected. The decision comes 10 us after
clk_cmp rises, with vld; vld falls 1 us after clk_cmp falls and cmp is held (the SR latch).
The noise is a seeded normal draw a decision, NOISE_UV rms.

Why these forms. v(e) = VREF - VBE1, and M6 copies IC = dVBE / RD into the trip string, so
v(tap) - v(e) = I6 R_tap = G_tap dVBE with G_tap = m R_tap / RD: rhigh's temperature
coefficient cancels in the ratio. VG0 and ETA are effective: VBE1's law holds the collector
current's own temperature law (IC = dVBE / RD with rhigh's -2300 ppm/K), so VG0 fits near
1.0 V, not silicon's band gap. dVBE / VT is not quite constant: it rises from 2.118 at 0 C
to 2.162 at 125 C at typical (the collector-current ratio drifts by 2%), so NEFF is the fit's
mean and the dVBE fit misses by up to 0.66 mV at the ends; GTC carries the drift into the
taps, whose fit is what the trip uses (below). The half unit (on while cal = 0) centres the
residual that the search leaves within half a step.

## Parameters from block runs (model/extract.py)
Each run includes the corner's models with the sample's seed ($SIGNOFF_HEADER) and the cells
($SIGNOFF_NETLIST: bg_core as its reduced extraction, the other blocks as schematics).

- core: benches/tempco.sp's circuit (core, loop, leakage compensation, start-up and the tap
  multiplexer, the comparator's bias pins loaded as it loads them) and its DC walk from 0 to
  125 C on a 1 C grid from a true DC point, every check of that walk kept; ammeters in the
  comparator's two bias loads. Least squares (scipy) give VG0, VBE1_R, ETA from v(vb) - v(e),
  NEFF from v(e2) - v(e), and G, GTC of each tap from v(tap) - v(e) (linear).
- comparator: scripts/offset_search.py's circuit (the comparator behind its tap multiplexer,
  biased by the bandgap, the tap behind the string's 17.8 MOhm) at 95 C, midway between the
  settings: the raw threshold at code 0 and the threshold at code 16 with trs = 0 (bank B),
  each a bisection of single decisions from the settled operating point (offset_search's own
  decision deck and replay). VOS_MV is minus the raw threshold; STEP_MV the threshold's move
  over 16 codes. Brackets 0.25 and 1 mV (the step to 0.06 mV), about 15 decisions; in the
  mismatch samples 1 and 2 mV (the step to 0.125 mV), 10 to 12 decisions (design note 79).
- STEP_TC: at typical without mismatch, measured: the comparator runs again at 0 C and
  STEP_TC is the line through the two steps. Elsewhere it follows the bias currents: the step
  is the trim unit's current over the input pair's transconductance, and in weak inversion
  gm = I / (n VT), so step is proportional to T I_trim / I_cmp; STEP_TC is that product's
  slope at 95 C over its value there. The law falls short: at typical it gives 0.99 mV at 0 C
  where the comparator gives 0.84 mV (design note 78).
- noise: benches/comp_noise.sp at 95 C, an estimate from .noise (ngspice has no periodic
  noise analysis), at the corners without mismatch; in mismatch samples its deck finds no
  decision bias that passes its checks at 95 C, and the model there runs without noise.

## What the model runs (model/tb_model.sv, Icarus)
1. Trip sweeps: for each setting, 601 temperatures 0.01 C apart across +-3 C about the fitted
   equations' own crossing; at each one a power-up, the controller's calibration at that
   temperature (as the transistor trip bench does), READY, two trip decisions, FLAG. The trip
   is the middle of the first step where FLAG goes from 0 to 1; FLAG falling again above it
   at the trim code of the step before (`flips`: at a fixed trim the decision rises once)
   fails the bench, as does FLAG low at the window's hot end. A fall where the calibration
   took another code (`code_flips`, printed) is the part's own: a trimmed residual at a half-step boundary near the trip takes one
   code below a temperature and the next above it, because the step changes with
   temperature, and the trip moves by up to a step between them. Mismatch sample 5 at typ
   (CI run of 6a19476) does this at its 105 C trip (103.467 C, one code flip); the first
   form of the count took it for a failure (design note 79).
2. The same on a copy with the comparator's noise: noise_band_c is the width of the band where
   FLAG is not yet steady.
3. Calibrated at 0 C, decided at the 105 C setting: the temperature rises 0.02 C a cycle with
   no recalibration; t105_cal0_c is where FLAG rises, cal0_shift_c its distance from the trip
   calibrated in place. The temperature is then held half way between the two until the
   periodic recalibration (2^14 cycles) has searched the trim again: recal_restores = 1 when
   FLAG is then right.

The bench model_core (`model/extract.py --core`, signoff/witness_therm_cases.toml) runs the
core's block run and the model with an ideal comparator (no offset, a 10 uV step): the trip of
the core and the controller alone, at every corner, against the main function's 6 C (own row
model_core_trip), and the planted circuit fault loop_m6_short (M6's units drawn with L = 25.2 um) must
fail it.

## Results
Source: the model, its parameters fitted to block runs on the extracted core (reduced) with
the other blocks' schematics; the core as design note 79 left it. Runs: the CI run of
2026-12-26 (commit a124383) for typ and model_core; `signoff sim signoff/witness_therm.toml
model --corner typ` (2026-12-26, after the mismatch samples' comparator brackets went back to
1 and 2 mV) for the mismatch samples; `signoff sim signoff/witness_therm.toml model --corner
C --samples 0` (2026-12-26, a124383's circuits) for slow and fast, where CI runs no model
row.

| figure | typ | slow | fast |
|---|---|---|---|
| trip, 85 C / 105 C setting (model) | 84.941 / 104.909 C | 86.145 / 106.211 C | 85.258 / 105.305 C |
| trip, transistors (trip bench, CI run) | 84.688 / 104.710 C | 85.953 / 106.067 C | 84.994 / 105.093 C |
| model against transistors (goals model_agreement_85_c, _105_c at typ: within 1 C) | 0.253 / 0.199 C | 0.192 / 0.144 C | 0.264 / 0.212 C |
| the taps' DC crossings (core run) | 85.101 / 105.097 C | 86.309 / 106.407 C | 85.415 / 105.484 C |
| model_core: trips with an ideal comparator; error (own row, 6 C) | 85.111 / 105.109 C; 0.111 C | 86.325 / 106.421 C; 1.421 C | 85.428 / 105.495 C; 0.495 C |
| v(tap) - VREF fit, largest error over 0 to 125 C (85 / 105 C taps) | 261.0 / 218.8 uV | 318.0 / 267.1 uV | 269.9 / 226.2 uV |
| VOS_MV, STEP_MV at 95 C | -0.125, 1.344 mV | -0.125, 1.406 mV | -0.125, 1.344 mV |
| step at 0 C (measured; the bias currents' law) | 0.844 mV (0.994) | | |
| noise (estimate), band of an unsteady FLAG (85 / 105 C) | 216 uV rms; 0.58 / 0.67 C | 214 uV rms; 0.58 / 0.67 C | 219 uV rms; 0.58 / 0.67 C |
| worse trip error over 10 mismatch samples (stretch row model_trip_mismatch, 8 C) | 3.127 C (sample 6; 0.314 C the best), the samples' comparator bracketed to 1 and 2 mV (`signoff sim ... model --corner typ`, 2026-12-26); with the nominal run's 0.25 and 1 mV brackets (CI run of a124383) 2.997 C, and sample 5 changed its trim code at its 105 C trip (code_flips 1) | | |
| calibrated at 0 C, the 105 C trip moves by (10 samples) | -0.560 to +0.490 C; recal_restores = 1 in every sample but 6, whose shift, 0.004 C, lies within the sweep's resolution | +0.009 C (nominal) | +0.015 C (nominal) |

The model's trips lie 0.17 to 0.21 C below the ideal comparator's: the residual after the
trim with its half unit (VOS -0.125 mV at a 1.29 mV step at 85 C leaves code 0, trs = 1, and
the half unit adds +0.65 mV: +0.52 mV at the input, 0.17 C at 3.0 mV/C). At typical the step grows from 0.84 mV at 0 C to 1.34 mV at
95 C (x1.59), more than the plan's x1.46 over 0 to 125 C (design review R6): a part
calibrated cold with a code of 8 is off by about 4 mV (1.3 C) at 105 C until the periodic
recalibration, which is what that recalibration is for. At slow, nominal, calibrated at 0 C
the 105 C trip moves by only 0.009 C, so the hold between the two trips lies within the
sweep's 0.01 C and recal_restores reads 0 there (the bench prints that it judges a hold
within its resolution). The fit of v(tap) - VREF is within about 0.3 mV (0.1 C) over 0 to
125 C where it was within 0.1 mV before design note 79 (why was not analysed; dVBE's own fit
is within 0.65 mV, as before); the fitted crossings sit within 0.02 C of the core's.

What the model leaves out: the comparator's offset is held over temperature (measured at 95
C; at typical 0 C gave the same -0.125 mV), bank A's step is taken equal to bank B's, the
settling of VREF, the taps and the trim's bias (design review D3) and the comparator's
kickback are not in it, and the transistors' trip bench has no noise.
