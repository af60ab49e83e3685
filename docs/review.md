# witness-therm: the review table

Each finding of the plan's design review (R1 to R13), of its second reading (cases 1
and 2, see doc/design_review.rst) and of the review of the first landing (L1 to L8), the
run that shows it in this project, and its result at the last run named. Figures are from
the schematic unless a row says otherwise. "Session run" is `signoff sim
signoff/CONFIG.toml BENCH --corner C` on 2026-12-25, one bench at one corner.

| id | finding | fix in the circuit or logic | run | result |
|---|---|---|---|---|
| R1 | VB driven by base current alone | PTAT NMOS sink on vb as M5's load (bg_loop); inn behind an rhigh isolation resistor; current-limited start-up releasing near VBE + 0.2 V | startup (vref_settle_us, vref_overshoot_pct), stability (pm_deg at 0/27/125 C) | stability (session runs): 56.1 to 82.4 deg at all nine points, met. startup (session runs): vref_settle 194 / 289 / 121 us (typ / slow / fast), met since the tap's connection no longer kicks VREF (L1); the overshoot at power-up, 36 / 24 / 25%, is still open (note 08) |
| R2 | collector-substrate leakage unbalances the mirror | cut-off npn13G2 balance devices on c1 and tt (bg_core) | tempco at fast, to 125 C | tempco at fast: vref_var 0.724 mV, ptat_dev 1.90%, met. The run with the balance devices removed is not made yet (pending under crossings) |
| R3 | base-node leakage small in this kit | compensation kept, its effect reported | tempco_nocomp beside tempco | tempco_nocomp at typ: 0.254 mV and 1.90% against 0.265 mV and 1.90% with it: little difference, as expected |
| R4 | the compensation's current direction | leakcomp sinks one replica set's copy out of vb, with no bias of its own (the NMOS mirror; the amplified PMOS mirror of note 68 was built and kept out, see L5) | tempco prints ileak_comp_125_na with its sign (positive = sunk out of vb) | ileak_comp_125_na = 0.179 / 0.169 / 0.193 nA (typ / slow / fast, gmin 1e-15 S), positive: sunk out of vb |
| R5 | comparator polarity through ls_dn | cmp = 1 means v(inp) > v(inn); ls_dn non-inverting | offset (known offsets of each sign), trip | offset bench: the residual search's two end decisions (+-1 mV, widened to +-10 mV when the residual is outside) decide 1 and 0 at every corner run; trip: FLAG = 1 above the trip at every corner |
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
| L1 | connecting the tap dumps the inp hold capacitor into the string | hold capacitance on the tap side (2 pF on each tap, 2 pF on vi behind the isolation resistor), 0.25 pF on inp and inn (tapmux; note 66) | startup at three corners (vref_settle_us against the run's final value; sel_vref_dev_pct after a SEL change at 1.65 ms, row sel_change_vref) | session runs: vref_settle 194 / 289 / 121 us (typ / slow / fast), met; the tap's connection moves VREF by 0.26% at typ; after the SEL change VREF within 0.055 / 0.035 / 0.098% |
| L2 | the comparator's kickback reaches the core through its inputs | track switches hold both inputs from before the comparator evaluates until after it has reset; a clock-phase cell (clkgen) makes ce and trk from clk_cmp; in calibration both inputs track VREF through the same resistor (note 64) | kick (configuration witness_therm_cases): VREF clocked against idle, rows kick_ripple, kick_shift (at most 0.5 mV), kick_input printed | session runs: ripple 0.047 / 0.027 / 0.144 mV and shift 0.0002 / 0.0015 / 0.0004 mV (typ / slow / fast), met; inp - inn at the decisions within 0.005 / 0.013 / 0.0013 mV of the idle circuit's. Was 10 mV of ripple |
| L3 | the start-up band is centred on another state's VREF | band centred on the run's final value (mean of its last two cycles); a run whose last two cycles differ by over 0.1% fails (note 67) | startup at three corners (vref_final_v, vref_drift_mv) | session runs: final 1.0231 / 1.0247 / 1.0255 V, drift -0.16 / -0.18 / -0.08 mV in the last cycle |
| L4 | the core's DC operating point fails at slow and fast | a DC walk: a start-up transient at 0 C seeds Newton, then `.dc temp 0 125 1` continues point to point, each point checked (KCL across the isolation resistor, tt above e, no jump, against settled transients) (note 10) | tempco and tempco_nocomp on the 1 C grid, stability at nine points, comp_noise | tempco: vref_var 0.356 / 0.197 / 0.650 mV, ptat_dev 1.89 / 1.94 / 1.93 %; stability: 56.1 to 82.4 deg at all nine points (the Miller resistor 13 MOhm, note 12), and at the crossings; comp_noise at the decision bias, walked there and checked (notes 15, 18): 193.7 / 184.6 / 223.0 uV, the slow corner's old 2599 uV was ngspice's transient fallback (note 13) |
| L5 | leakcomp is not the PMOS replica mirror; its figure was gmin's | gmin 1e-15 S in the core's benches (note 11); PMOS versions without a bias of their own tried and shown not to copy (note 14); the amplified PMOS replica mirror built (an amplifier holds rb at VB on the common gate of the copies, the replica collectors on a leakage-fed PMOS diode near c1: note 68) and kept out of the IP: its DC state in the cold is set by fA and the DC walks failed for 3 to 6 of 10 mismatch samples in every seeding route tried; the NMOS mirror stands (pending: leakcomp-pmos) | tempco and tempco_nocomp at three corners (ileak_vb_125_na, ileak_comp_125_na), stability with the rb loop, trip_spread over 10 mismatch samples | the amplified PMOS mirror (signoff sim, 2026-12-25): 0.174 / 0.161 / 0.184 nA against 0.174 / 0.159 / 0.183 nA of leakage at 125 C (100.3 / 101.1 / 100.4 %), replica reverse bias 0.48 / 0.22 / 0.72 V against the real 0.44 / 0.21 / 0.65 V, rb loop 73.2 to 87.0 deg; but trip_spread printed 7 of 10 samples in the CI run of 2026-12-25 at c92181b. The NMOS mirror kept: 0.179 / 0.169 / 0.193 nA (103 to 106 %) |
| L6 | the trip bench decides while the input still drifts | v(inp) - v(inn) read before each decision; a run fails if it moves by more than 0.3 mV or its decisions disagree (note 67) | trip at three corners (move85_mv, move105_mv) | session runs: trips 84.51 / 104.42 C (typ), 85.74 / 105.75 C (slow), 84.80 / 104.79 C (fast), all met; the input moved at most 0.0097 mV across a run's decisions |
| L7 | CI runs 98.5 of the 120 minutes | second-order gear with tight charge and current tolerances (note 65: a quarter of the time points); READY at 1.5 ms; two runs a setting placed by the prediction; the offset bench in two ngspice runs a sample (note 28); .ci/run prints the wall time and the CPU time of all that ran | .ci/run | CI runs of 2026-12-25: 23.6 min and 170.2 CPU-min, then 30.1 min and 218.2 CPU-min after the noise, seeding and trip-spread additions (pending: ci-time); trip 2 whole-circuit runs a setting and corner |
| L8 | the 1.2 V current has no figure | the controller's kit cells in their own deck (trapezoidal, its own tolerances), replaying the cmp and vld of a whole-circuit run, plus the level shifters' low side from that run (note 44) | supply at typical (ivddl_na, ivddl_cells_na, ivddl_ls_na) | session run: 79.9 nA (cells 75.6, level shifters 4.3) against 50: unmet, pending (the clock input stage and buffer of the controller) |
