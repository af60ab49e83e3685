# witness-therm datasheet

Thermal trip monitor IP, IHP SG13G2, 2.2 V analog and 1.2 V logic rails, 10 kHz clock.

witness-therm raises FLAG when the die is hotter than 85 C or 105 C (chosen by SEL), with
no per-part trim. A nanowatt Brokaw bandgap (npn13G2 pair with a 1:8 emitter ratio) with
leakage compensation at its base node gives VREF and a PTAT voltage; a tap on its PTAT
resistor string, chosen by SEL through a transmission-gate multiplexer, is compared with VREF
by a StrongARM comparator with a signed 6-bit current-injection trim. A small controller
calibrates the comparator at power-up (inputs shorted at VREF, binary search of the trim),
then makes one decision a clock cycle, drives FLAG and READY, and recalibrates every 2^14
cycles. Made for optical transceiver chips, beside the laser driver.

Every figure below names the run that made it and its source: "schematic" (every block as
its hand-written SPICE), "extracted core" (bg_core as its layout's extraction in the reduced
form of design note 76, the other blocks, not drawn yet, as schematics) or "model" (the
real-number SystemVerilog model, its parameters fitted to block runs on the extracted core).
Unmet rows are marked UNMET; signoff/pending lists each with its reason.

## Pins

| pin | type | direction | Vmin | Vmax | timing and notes |
|---|---|---|---|---|---|
| VDD | supply | in | 2.0 V | 2.4 V | 2.2 V nominal; ramps tested in 10 us; 0.1185 uA at 2.2 V, 27 C, typical (extracted core) |
| VDDL | supply | in | 1.08 V | 1.32 V | 1.2 V nominal, the controller and the level shifters' low side; 80 nA at 1.2 V, 27 C, typical, UNMET against 50 nA (schematic, `make supply-logic`; design review D4) |
| VSS | ground | - | 0 V | 0 V | |
| CLK | digital, VDDL levels | in | 0 | VDDL | 10 kHz (one decision a 100 us cycle), benches drive it with 100 ns edges through 1 kOhm; slow edges draw crossing current in the controller's clock input (design review D4) |
| RST_N | digital, VDDL levels | in | 0 | VDDL | the host's power-good: asserts asynchronously (FLAG, READY low at once), released through two flip-flops; benches release it 20 us after the rails are up |
| SEL | digital, VDDL levels | in | 0 | VDDL | 0: 85 C setting, 1: 105 C; asynchronous, passes a two-flop synchroniser; a change clears FLAG and READY until the first decision on the new tap (one settle cycle, 3 to 4 cycles in all) |
| FLAG | digital, VDDL levels | out | 0 | VDDL | 1: hotter than the selected setting; valid while READY = 1; changes just after a falling edge of CLK; kit buffer, benches load it with 10 fF |
| READY | digital, VDDL levels | out | 0 | VDDL | 1: FLAG is a calibrated, measured result; rises 1.5 ms after the rails' ramp starts (15th falling edge of CLK after RST_N); READY and FLAG hold their values through each periodic recalibration (every 2^14 cycles, 1.64 s; 12 cycles long); a decision without vld (no comparator decision) drops both until a new calibration has completed |

## Conditions

| condition | typical (default) | slow | fast |
|---|---|---|---|
| process (MOS / resistors, capacitors, HBT) | tt / typ | ss / wcs | ff / bcs |
| VDD, VDDL | 2.2 V, 1.2 V | 2.0 V, 1.08 V | 2.4 V, 1.32 V |
| temperature of the corner's own rows | 27 C | 0 C | 125 C |

Operating range: VDD 2.0 to 2.4 V, 0 to 125 C. The trip benches set the temperature near
each setting at every corner's process and supply; the DC walks cover 0 to 125 C at every
corner. Mismatch: signoff's fixed seeds, 10 samples a corner in CI, 50 at typical in `make
trip-mismatch`. The specification's crossings (slow and cold; fast and hot at 2.0 V; the
passives' corners against the HBT's) are run by `make crossings` (docs/crossings.md).

## Results: extracted core

CI run: `.ci/run` on a clean clone, 2026-12-26, commit a124383 (figures at typ / min / max
over the three corners; a row at one corner has one figure). The core as design note 79
left it: Q1 16 x Nx=1, Q2 32 x Nx=4, the string re-centred with two trim units.

| row | typ | min | max | limit | status | bench |
|---|---|---|---|---|---|---|
| trip, 85 C setting | 84.688 C | 84.688 C | 85.953 C | within 6 C | met | trip |
| trip, 105 C setting | 104.710 C | 104.710 C | 106.067 C | within 6 C | met | trip |
| trip error, worse setting (function_typ at typ) | 0.312 C | 0.093 C | 1.067 C | 6 C | met | trip |
| VREF variation 0 to 125 C (vref_tc) | 0.398 mV | 0.398 mV | 0.833 mV | 12 mV (stretch 5 mV at typ: met) | met | tempco |
| dVPTAT/dT deviation from its mean (ptat_linearity) | 1.88 % | 1.81 % | 1.88 % | 15 % | met | tempco |
| largest VCE of Q1, Q2 (vce_max) | 0.934 V | 0.699 V | 1.163 V | 1.3 V | met | tempco |
| largest forward VBC of Q1, Q2 (vbc_forward) | -0.385 V | -0.613 V | -0.147 V | 0.3 V | met (reverse biased) | tempco |
| VREF variation without the compensation (printed) | 0.381 mV | 0.366 mV | 0.844 mV | - | printed | tempco_nocomp |
| phase margin, smallest of 0 / 27 / 125 C (loop_pm) | 74.5 deg | 62.9 deg | 81.5 deg | 45 deg | met | stability |
| VREF within 1 % after a 10 us ramp (vref_settle) | 221 us | 191 us | 350 us | 500 us | met; overshoot 23 to 37 % at power-up (pending startup-overshoot) | startup |
| calibration done, READY (cal_done) | 1500 us | 1500 us | 1500 us | 2000 us | met | startup |
| comparator offset after trim, worst of 10 samples (comp_offset) | 0.4375 mV | 0.4375 mV | 0.6875 mV | 1.5 mV | met | offset |
| comparator offset before trim (printed) | 0.06 to 4.81 mV over the 30 samples | | | - | printed | offset |
| comparator noise, an estimate from .noise (printed) | 197.4 uV | 188.3 uV | 226.5 uV | - | printed | comp_noise |
| VDD current, 27 C (idd_analog) | 0.1185 uA | | | 0.6 uA | met | supply |
| VDDL current, 27 C (idd_logic) | 79.9 nA (schematic, make supply-logic, 2026-12-25) | | | 50 nA | UNMET, not measured in CI | supply |
| VREF after a SEL change, from its final value (own row) | 0.082 % | 0.062 % | 0.119 % | 1 % | met | startup |
| VREF settling from the core's zero-current state, supply up (own row) | 385.6 us | 154.4 us | 385.6 us | 500 us | met | held_start |
| VREF's ripple with the comparator clocked (own row) | 0.061 mV | 0.036 mV | 0.132 mV | 0.5 mV | met | kick |
| untrimmed trip sigma over 50 samples (plan's budget 2 C) | 1.54 / 1.44 C (85 / 105 C); means 85.09 / 105.08 C; worst 81.71 / 101.85 C (sample 10); none outside 6 C | | | plan: 2 C | met | make trip-mismatch, 2026-12-26, Magic's full extraction |

At the crossings of the passives against the HBTs the trip missed 6 C at three of four
points on the core before design note 79 (91.987 / 111.16 C at res bcs with hbt wcs,
98.407 C at res wcs with hbt bcs at the 105 C setting; `make crossings`, 2026-12-26,
docs/crossings.md): VBE1 is absolute, and rhigh's and the HBT's corners each move it
by about 3 C (design review R8; pending crossings). The present core fails the trip at res
bcs with hbt wcs too, at both settings.

## Results: schematic

Not run in CI for the present core: every bench of the models configurations simulates the
extracted core. The schematic of the present core at typical (`signoff sim` on a copy of the
main configuration without bg_core's extraction, 2026-12-26, with RZ still 4500 um, which
moves no DC figure): tempco's crossings 85.13 / 105.13 C, VREF 0.40 mV over 0 to 125 C; the
trip bench 85.176 / 105.147 C (design note 79). The last CI run on the schematic, of the
core before design note 79, is 6bfbd33 (2026-12-25; the README of that commit).

## Results: model

The real-number model (model/wt_model.sv, docs/model.md), its parameters fitted to block
runs on the extracted core at each corner and sample. Typ: CI run of a124383 (2026-12-26);
slow and fast (outside CI, whose model rows are at typ): `signoff sim signoff/witness_therm.toml
model --corner C --samples 0`, 2026-12-26, the same commit's tree. Trip errors are against
the setting; agreement against the transistors' trip bench at the same corner.

| row | typ | min | max | limit | status | bench |
|---|---|---|---|---|---|---|
| trip, 85 C setting (model_trip85_typ at typ) | 84.941 C | 84.941 C | 86.145 C | - | printed | model |
| trip, 105 C setting (model_trip105_typ at typ) | 104.909 C | 104.909 C | 106.211 C | - | printed | model |
| model against transistors (goals model_agreement_85_c, _105_c at typ) | 0.253 / 0.199 C | 0.144 C | 0.264 C | 1 C | met | model, trip |
| worse trip error over 10 mismatch samples (model_trip_mismatch) | 3.127 C (the samples' comparator bracketed to 1 and 2 mV; `signoff sim`, 2026-12-26) | | | 8 C (stretch) | met | model |
| trip error with an ideal comparator (model_core_trip, own row) | 0.111 C | 0.111 C | 1.421 C | 6 C | met | model_core |

## Controller

| row | figure | limit | status | run |
|---|---|---|---|---|
| the self-checking bench around the model (logic_bench) | 0 failures of 1,040,711 checks | 0 | met | ctrl_bench, CI run |
| unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | met | reset_test, CI run |
| routing violations after the stock OpenROAD flow (flow_route) | 0 | 0 | met | flow, CI run |
| worst setup slack, slow Liberty, 5 % derate (flow_setup) | 29998.38 ns | >= 0 | met | flow, CI run |
| worst hold slack, fast Liberty, 5 % derate (flow_hold) | 0.0618 ns | >= 0 | met | flow, CI run |

## Plots

Made by `scripts/datasheet_plots.py` (`make datasheet-plots`) from the run folders of the
CI run named in each plot's footnote.

![VREF and v(tap) - VREF over temperature](figures/ds_vref_tap.png)

VREF and each tap against VREF over 0 to 125 C at the three corners (DC, extracted core); the
taps cross zero at the trip.

![Start-up](figures/ds_startup.png)

VREF and READY from a 10 us ramp of both rails, the whole circuit with the controller
(extracted core); SEL changes at 1.65 ms.

![Offset before and after trim](figures/ds_offset.png)

The comparator's offset over the 10 mismatch samples of each corner, before the trim and
after the power-up search (extracted core).

![Trip spread](figures/ds_trip_spread.png)

The untrimmed trip over 50 mismatch samples at typical (Magic's full extraction of the core,
`make trip-mismatch`), with the model's trips over CI's 10 samples.

![Current over temperature](figures/ds_current.png)

The DC supply current of the core, its loop, the leakage compensation, the start-up and the
tap multiplexer, the comparator idle, over 0 to 125 C (extracted core); the comparator and
the level shifters add a few nA in operation (0.1185 uA in all at 27 C, typical).

![bg_core layout](figures/bg_core_layout.png)

bg_core as drawn (layout/bg_core.py from the kit's KLayout PCells): 215.5 x 200.8 um, 43,254 um^2.

## Limits of this release

UNMET or open (signoff/pending): the 1.2 V current (80 nA against 50); the trip at the
passives-against-HBTs crossings (the present core fails it at res bcs with hbt wcs too, at
both settings; the figures under Results are those of the core before design note 79);
VREF's overshoot at power-up; the trim's bias settling in the cold before the search's top
bits; the leakage compensation is an NMOS replica mirror, not the specification's PMOS one.
