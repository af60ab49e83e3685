# witness-therm: the review table

Each finding of the plan's design review (R1 to R13) and of its second reading (cases 1
and 2, see doc/design_review.rst), the run that shows it in this project, and its result
at the last run named. Figures are from the schematic unless a row says otherwise.

| id | finding | fix in the circuit or logic | run | result |
|---|---|---|---|---|
| R1 | VB driven by base current alone | PTAT NMOS sink on vb as M5's load (bg_loop); inn behind an rhigh isolation resistor; current-limited start-up releasing near VBE + 0.2 V | startup (vref_settle_us, vref_overshoot_pct), stability (pm_deg at 0/27/125 C) | stability: 57 to 70 deg where measured (typ 0 and 27 C, slow 27 C, fast 0 C); five points unmeasured (pending). startup at typ: VREF within 1% from about 250 us, but overshoot 34% at power-up and a 2.2% kick when the taps connect at 1.45 ms make vref_settle 1472 us: UNMET, pending (notes 08, 61) |
| R2 | collector-substrate leakage unbalances the mirror | cut-off npn13G2 balance devices on c1 and tt (bg_core) | tempco at fast, to 125 C | tempco at fast: vref_var 0.724 mV, ptat_dev 1.90%, met. The run with the balance devices removed is not made yet (pending under crossings) |
| R3 | base-node leakage small in this kit | compensation kept, its effect reported | tempco_nocomp beside tempco | tempco_nocomp at typ: 0.254 mV and 1.90% against 0.265 mV and 1.90% with it: little difference, as expected |
| R4 | the compensation's current direction | leakcomp sinks one replica set's copy out of vb, with no bias of its own | tempco prints ileak_comp_125_na with its sign (positive = sunk out of vb) | ileak_comp_125_na = 0.211 / 0.196 / 0.228 nA (typ / slow / fast), positive: sunk out of vb. leakcomp is an NMOS mirror, not the plan's PMOS devices (note 02) |
| R5 | comparator polarity through ls_dn | cmp = 1 means v(inp) > v(inn); ls_dn non-inverting | offset (known offsets of each sign), trip | offset bench: the +10 mV and -10 mV checks decide 1 and 0 at every corner run; trip: FLAG = 1 above the trip at typ |
| R6 | the trim budget | PTAT step, half-unit switched in after the search (calb), recalibration every 2^14 cycles | offset at typ, slow, fast over 10 mismatch samples; model run calibrated at 0 C and decided at 105 C | offset (CI run of 2026-12-25): worst 0.527 / 0.332 / 0.684 mV after trim over 10 samples (typ / slow / fast), met; the direct step over the samples 0.90-1.30 / 0.80-1.20 / 1.28-1.66 mV, outside the 0.9-1.35 mV window at slow and fast (note 25). The model run is not built yet (pending) |
| R7 | VCE worst at the cold end of the fast corner | M3/M4 sized for VSG 0.65-1.05 V | tempco (vce_max_v, vbc_fwd_v) at every corner | vce_max 0.950 / 0.715 / 1.179 V, vbc_fwd -0.384 / -0.146 / -0.612 V: met at every corner |
| R8 | resistor and HBT corners add at their crossing | nominal trip centred | trip at res bcs/hbt wcs and res wcs/hbt bcs | not run yet (pending: crossings) |
| R9 | no tail current, no decision | vld (XOR ahead of the latch) through ls_dn; FLAG and READY low until a calibration with every decision valid | a planted fault with the start-up disabled; trip fails a run whose READY never rises | the trip bench fails any run whose READY never rises or whose decisions after READY change back and forth (tested in tests/test_trip_search.py; a single change at the trip counts by the last decision, design note 63); the planted start-up fault is not written yet (pending: fault-circuit-2) |
| R10 | the trip bisection overruns CI | DC prediction, then full runs in parallel to a 0.2 C bracket | CI wall time printed by .ci/run | CI run of 2026-12-25: every corner's trip bracketed to 0.2 C in one round of twelve parallel runs, the first round placed from the prediction down to 1.0 C below it (design note 62); CI took 98.5 minutes (5910 s) of wall time, printed by .ci/run: over the 30-minute aim (pending: ci-time). make trip-full is not written yet (pending: trip-full) |
| R11 | taps connected during calibration | one-hot en85, en105, both off during cal | startup bench (the controller's cal state), RTL bench | RTL bench: en85 and en105 one-hot and both 0 while cal = 1, checked every cycle; met |
| R12 | plan numbers off | corrected in the plan | - | no run (numbers only) |
| R13 | leakage of the start-up and the tap gates at 105-125 C | small gates, budgeted | trip at fast | trip at fast (CI run of 2026-12-25): trips at 84.70 and 104.89 C, errors 0.30 and 0.11 C, met |
| case 1 | fixed half unit cannot halve the residue | half unit off during the search (calb) | offset bench with a planted +4.95-step offset (configuration witness_therm_cases) | 0.449 mV at typ, 0.645 mV at fast (about 0.45 step); the row half_unit_residue (at most 1.5 mV) runs in CI |
| case 2 | SEL change during recalibration brings back the old FLAG | SEL change discards FLAG; low until the first decision on the new tap | sel_case (configuration witness_therm_cases), RTL bench | stale_flags = 0, ready_again = 1; the RTL bench passes its SEL cases |
