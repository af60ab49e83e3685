# 25: the trim step at ff, 125 C: a bank-dependent leakage, and a unit a third too large

**Seen.** `signoff sim signoff/witness_therm.toml offset --corner fast --samples 0`
(schematic): raw offset -0.22 mV, code 0, residual +1.11 mV, so the step derived from the
half unit was 2.66 mV (target 0.9 to 1.35 mV over 0 to 125 C). Direct bisections of the
same bench's decks at fast (calb = 0 unless said):

| code, trs, calb | offset |
|---|---|
| 0, 0, 0 | -0.21 mV |
| 0, 1, 0 | +0.30 mV |
| 4, 1, 0 | +7.38 mV |
| 0, 1, 1 | +1.15 mV |

So the unit step was 1.77 mV ((7.38 - 0.30) / 4), the half unit 0.84 mV (0.48 step), and
switching trs alone at code 0 moved the offset by 0.51 mV. The 2.66 mV was the half unit
plus that trs shift, both divided by half a step.

**Cause.** Two separate things.
1. Leakage: the selected bank's return is on, and each OFF bit (and the half unit) leaks
   through its 0.5 x 0.45 um source switch: 35 pA at ff, 125 C with Vgs = 0 (plain op of
   the device), six of them about 0.2 nA against a unit of about 1 nA. The other bank's
   leakage is blocked by its off trs switch. The offset therefore depended on which bank
   is selected, and the search's first decision (code 0, trs = 0) saw a different offset
   than the bank it then selected: with a true offset near 0 the search kept code 0 on the
   wrong side, and the half unit added to the error (residual 1.11 mV).
2. Scale: the step is unit / gm of an input device, and both the unit and the tail come
   from the PTAT bias, so the step goes as n*UT: x1.49 from ss, 0 C (1.19 mV, note 24's
   bisections) to ff, 125 C (1.77 mV). The 0.9 to 1.35 mV window allows x1.5, but the
   unit of 1/9 of the ib_trim diode put the whole range a third too high.

**Fix.** The bit, half-unit and trs switches are 0.3 x 2 um (3.4 pA off at ff, 125 C,
ten times less); the ib_trim diode is 12 units (unit = 1/12 of ib_trim, was 1/9); the half
unit is 1 x 17.5 um (1 x 16 um gave 0.53 step at typ and 0.56 at fast).
Same bench afterwards (1 x 16 um half unit still), no mismatch, step measured directly
(code 0 and code 4, trs = 0): typ step 1.007 mV, raw +0.03 mV, residual 0.57 mV; fast
step 1.377 mV, raw +0.03 mV (the trs shift is gone), residual 0.80 mV (was 1.11 mV).
With the final cells (this fix, the 1 x 17.5 um half unit and note 27's capacitor), same
bench, `--samples 0`: step 0.884 / 0.999 / 1.377 mV and residual 0.45 / 0.53 / 0.76 mV at
slow / typ / fast, code 0 at each. The step spans x1.56 from slow to fast, so no single
unit ratio puts it inside 0.9 to 1.35 mV at both ends (2% outside at each end with 1/12).
