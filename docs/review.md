# witness-therm: the review table

Each finding of the plan's design review (R1 to R13), of its second reading (cases 1
and 2, see doc/design_review.rst), of the review of the first landing (L1 to L8) and of the
review of the drawn core (D1 to D6), the run that shows it in this project, and its result
at the last run named. Figures are from
the schematic unless a row says otherwise. "Session run" is `signoff sim
signoff/CONFIG.toml BENCH --corner C` on 2026-12-25, one bench at one corner.

| id | finding | fix in the circuit or logic | run | result |
|---|---|---|---|---|
| R1 | VB driven by base current alone | PTAT NMOS sink on vb as M5's load (bg_loop); inn behind an rhigh isolation resistor; current-limited start-up releasing near VBE + 0.2 V | startup (vref_settle_us, vref_overshoot_pct), stability (pm_deg at 0/27/125 C) | CI run of 2026-12-25 (ebfa970): stability 64.6 to 91.0 deg at all nine points, met; startup vref_settle 296 / 404 / 174 us (typ / slow / fast), met; the overshoot at power-up, 36 / 24 / 25 %, is open (notes 08, 70, 72; pending: startup-overshoot): with the tap capacitors at 1 pF (L1, note 72) VREF comes in from above at slow |
| R2 | collector-substrate leakage unbalances the mirror | cut-off npn13G2 balance devices on c1 and tt (bg_core) | tempco at fast, to 125 C | tempco at fast: vref_var 0.724 mV, ptat_dev 1.90%, met. The run with the balance devices removed is not made yet (pending under crossings) |
| R3 | base-node leakage small in this kit | compensation kept, its effect reported | tempco_nocomp beside tempco | tempco_nocomp at typ: 0.254 mV and 1.90% against 0.265 mV and 1.90% with it: little difference, as expected |
| R4 | the compensation's current direction | leakcomp sinks one replica set's copy out of vb, with no bias of its own (the NMOS mirror; the amplified PMOS mirror of note 68 was built and kept out, see L5) | tempco prints ileak_comp_125_na with its sign (positive = sunk out of vb) | ileak_comp_125_na = 0.179 / 0.169 / 0.193 nA (typ / slow / fast, gmin 1e-15 S), positive: sunk out of vb |
| R5 | comparator polarity through ls_dn | cmp = 1 means v(inp) > v(inn); ls_dn non-inverting | offset (known offsets of each sign), trip | offset bench: the residual search's two end decisions (+-1 mV, widened to +-10 mV when the residual is outside) decide 1 and 0 at every corner run; trip: FLAG = 1 above the trip at every corner |
| R6 | the trim budget | PTAT step, half-unit switched in after the search (calb), recalibration every 2^14 cycles | offset at typ, slow, fast over 10 mismatch samples; model run calibrated at 0 C and decided at 105 C | offset (CI run of 2026-12-25 (ebfa970)): worst 0.313 / 0.688 / 0.813 mV after trim over 10 samples (typ / slow / fast), met; the step from the raw offset, the residual and the code (step_trim_mv); the direct step is measured in the planted case only since note 71 (it was 0.90-1.30 / 0.80-1.20 / 1.28-1.66 mV over the samples, outside the 0.9-1.35 mV window at slow and fast: note 25). The model (model/extract.py, docs/model.md; `signoff sim ... model`, 2026-12-26, extracted core): the step at typical 0.844 mV at 0 C and 1.344 mV at 95 C (x1.59, more than the review's x1.46 over 0 to 125 C); calibrated at 0 C and decided at the 105 C setting, the trip moves by -0.91 to +0.59 C over 10 mismatch samples (0.003 C without mismatch, where the code is 0), and the periodic recalibration restores FLAG in every sample (recal_restores = 1) |
| R7 | VCE worst at the cold end of the fast corner | M3/M4 sized for VSG 0.65-1.05 V | tempco (vce_max_v, vbc_fwd_v) at every corner | vce_max 0.950 / 0.715 / 1.179 V, vbc_fwd -0.384 / -0.146 / -0.612 V: met at every corner |
| R8 | resistor and HBT corners add at their crossing | nominal trip centred | trip at res bcs/hbt wcs and res wcs/hbt bcs (`make crossings`, docs/crossings.md); tempco at each corner alone to split the shares | make crossings of 2026-12-26 on the extracted core before design note 79 (reduced form; design note 76): trips 91.987 / 111.16 C at res bcs with hbt wcs (errors +6.99 and +6.16 C: missed), 80.416 / 98.407 C at res wcs with hbt bcs (-4.58, met, and -6.59 C: missed); spans 11.57 C at the 85 C setting and 12.75 C at 105 C. Analysis (tempco's DC crossings, session runs of 2026-12-25 in a scratch copy of the crossings configuration with one corner changed at a time): the trip is where I6 RT = VBE1; I6 RT is a ratio of like resistors times VT ln 8 and moves by under 0.1 mV, but VBE1 is absolute: rhigh's sheet resistance moves IC = dVBE / RD by 1.33x (bcs) and 0.80x (wcs), so VBE1 by +9.2 / +9.7 mV at 85 / 105 C (VT ln(1360/1020) predicts 8.9 / 9.4 mV), +3.05 / +3.38 C at bcs and -2.32 / -2.57 C at wcs; the HBT corner moves IS (hbt wcs: VBE1 +9.5 / +10.1 mV), +3.51 / +3.85 C at wcs and -2.60 / -2.85 C at bcs; the two shares add within 0.07 C. Attempts, by arithmetic on those runs (one unit of RT1 moves the 105 C tap by 6.99 mV, one of RT2 the 85 C tap by 6.60 mV; slopes 2.82 to 3.06 mV/C): (1) re-centring the 105 C tap cannot hold both crossings within 6 C, since their span, 12.75 C, is wider than the 12 C window (best: +-6.38 C); (2) the 85 C tap would need 0.44 to 0.66 of a unit of RT2 (27 to 40 um more), which breaks the equal-unit string, and one whole unit moves the res wcs trip to about 78.3 C (-6.7 C); (3) the slopes differ too little between the crossings (2.82 and 2.91 mV/C at 105 C) to close the span: 0.08 C a unit of RT1, so 0.75 C would take about 9 units and move both trips by about 23 C. Open and listed with these figures (pending: crossings); the present core fails the trip at res bcs with hbt wcs too, at both settings; a reference whose comparison does not rest on VBE1's absolute value is a change of the architecture |
| R9 | no tail current, no decision | vld (XOR ahead of the latch) through ls_dn; FLAG and READY low until a calibration with every decision valid | a planted fault with the start-up disabled; trip fails a run whose READY never rises | the trip bench fails any run whose READY never rises or whose decisions after READY change back and forth (tests/test_trip_search.py; note 63). The planted start-up fault (witness_therm_cases, fault startup_pull_gate_off: MS5's gate drawn on vss) fails the row held_start_settle: the held-start bench releases the core from its zero-current state with the supply up (note 69); CI run of 2026-12-25 (ebfa970): faults 1 of 1 caught; the real circuit 311.8 / 332 / 172 us (row: at most 500), the faulted one stays off at typ and slow and starts by leakage after 1.4 ms at fast (1000 us, the run's length, at all three corners; note 69's runs); CI run of 6bfbd33: caught again, the real circuit 309.2 / 335.0 / 172.2 us |
| R10 | the trip bisection overruns CI | DC prediction, then full runs in parallel to a 0.2 C bracket | CI wall time printed by .ci/run | CI run of 2026-12-25 (ebfa970): every corner's trip bracketed to 0.2 C in one round of two whole-circuit runs a setting, placed from a two-point DC prediction (notes 62, 71); CI took 18.2 minutes of wall time and 131.5 CPU-minutes, printed by .ci/run; the CI run of 6bfbd33 the same in one round (24.5 minutes, 178.5 CPU-minutes in all). make trip-full is not written yet (pending: trip-full) |
| R11 | taps connected during calibration | one-hot en85, en105, both off during cal | startup bench (the controller's cal state), RTL bench | RTL bench: en85 and en105 one-hot and both 0 while cal = 1, checked every cycle; met |
| R12 | plan numbers off | corrected in the plan | - | no run (numbers only) |
| R13 | leakage of the start-up and the tap gates at 105-125 C | small gates, budgeted | trip at fast | trip at fast (CI run of 2026-12-25 (ebfa970)): trips at 84.80 and 104.79 C, errors 0.20 and 0.21 C, met; CI run of 6bfbd33 (the core's HBTs as Nx=4 units, the string in whole units): 85.877 and 104.419 C, errors 0.88 and 0.58 C, met; on the extracted core 85.837 and 104.373 C (note 74) |
| case 1 | fixed half unit cannot halve the residue | half unit off during the search (calb) | offset bench with a planted +4.95-step offset (configuration witness_therm_cases) | 0.449 mV at typ, 0.645 mV at fast (about 0.45 step); the row half_unit_residue (at most 1.5 mV) runs in CI |
| case 2 | SEL change during recalibration brings back the old FLAG | SEL change discards FLAG; low until the first decision on the new tap | sel_case (configuration witness_therm_cases), RTL bench | stale_flags = 0, ready_again = 1; the RTL bench passes its SEL cases |
| L1 | connecting the tap dumps the inp hold capacitor into the string | hold capacitance on the tap side (1 pF on each tap since note 72, 2 pF before; 2 pF on vi behind the isolation resistor), 0.25 pF on inp and inn (tapmux; note 66) | startup at three corners (vref_settle_us against the run's final value; sel_vref_dev_pct after a SEL change at 1.65 ms, row sel_change_vref) | CI run of 2026-12-25 (ebfa970): vref_settle 296 / 404 / 174 us (typ / slow / fast), met; after the SEL change VREF within 0.079 / 0.055 / 0.127 %. The tap capacitors went from 2 to 1 pF (note 72): with 2 pF the held start (R9) sat at 499.2 us of 500 at slow while the taps charged from M6; the ramp start was 194 / 289 / 121 us then |
| L2 | the comparator's kickback reaches the core through its inputs | track switches hold both inputs from before the comparator evaluates until after it has reset; a clock-phase cell (clkgen) makes ce and trk from clk_cmp; in calibration both inputs track VREF through the same resistor (note 64) | kick (configuration witness_therm_cases): VREF clocked against idle, rows kick_ripple, kick_shift (at most 0.5 mV), kick_input printed | CI run of 2026-12-25 (ebfa970): ripple 0.044 / 0.057 / 0.129 mV and shift 0.0010 / 0.0065 / 0.0004 mV (typ / slow / fast), met; inp - inn at the decisions within 0.0044 / 0.034 / 0.0046 mV of the idle circuit's. Was 10 mV of ripple. CI run of 6bfbd33 (the core's HBTs as Nx=4 units; largest step 0.25 us, note 75): ripple 0.044 / 0.057 / 0.127 mV, shift 0.0011 / 0.0067 / 0.0003 mV, met |
| L3 | the start-up band is centred on another state's VREF | band centred on the run's final value (mean of its last two cycles); a run whose last two cycles differ by over 0.1% fails (note 67) | startup at three corners (vref_final_v, vref_drift_mv) | CI run of 2026-12-25 (ebfa970): final 1.0230 / 1.0247 / 1.0255 V, drift -0.20 / -0.24 / +0.01 mV in the last cycle |
| L4 | the core's DC operating point fails at slow and fast | a DC walk: a start-up transient at 0 C seeds Newton, then `.dc temp 0 125 1` continues point to point, each point checked (KCL across the isolation resistor, tt above e, no jump, against settled transients) (note 10) | tempco and tempco_nocomp on the 1 C grid, stability at nine points, comp_noise | CI run of 2026-12-25 (ebfa970): tempco vref_var 0.356 / 0.197 / 0.650 mV, ptat_dev 1.89 / 1.94 / 1.93 %; stability 64.6 to 91.0 deg at all nine points (the Miller resistor 13 MOhm, note 12), and at the crossings; comp_noise at the decision bias, walked there and checked (notes 15, 18): 197.1 / 187.6 / 227.5 uV, the slow corner's old 2599 uV was ngspice's transient fallback (note 13) |
| L5 | leakcomp is not the PMOS replica mirror; its figure was gmin's | gmin 1e-15 S in the core's benches (note 11); PMOS versions without a bias of their own tried and shown not to copy (note 14); the amplified PMOS replica mirror built (an amplifier holds rb at VB on the common gate of the copies, the replica collectors on a leakage-fed PMOS diode near c1: note 68) and kept out of the IP: its DC state in the cold is set by fA and the DC walks failed for 3 to 6 of 10 mismatch samples in every seeding route tried; the NMOS mirror stands (pending: leakcomp-pmos) | tempco and tempco_nocomp at three corners (ileak_vb_125_na, ileak_comp_125_na), stability with the rb loop, trip_spread over 10 mismatch samples | the amplified PMOS mirror (signoff sim, 2026-12-25): 0.174 / 0.161 / 0.184 nA against 0.174 / 0.159 / 0.183 nA of leakage at 125 C (100.3 / 101.1 / 100.4 %), replica reverse bias 0.48 / 0.22 / 0.72 V against the real 0.44 / 0.21 / 0.65 V, rb loop 73.2 to 87.0 deg; but trip_spread printed 7 of 10 samples in the CI run of 2026-12-25 at c92181b. The NMOS mirror kept: 0.179 / 0.169 / 0.193 nA (103 to 106 %) |
| L6 | the trip bench decides while the input still drifts | v(inp) - v(inn) read before each decision; a run fails if it moves by more than 0.3 mV or its decisions disagree (note 67) | trip at three corners (move85_mv, move105_mv) | CI run of 2026-12-25 (ebfa970): trips 84.51 / 104.42 C (typ), 85.74 / 105.75 C (slow), 84.80 / 104.79 C (fast), all met; the input moved at most 0.013 mV across a run's decisions; the same trips since the controller clocks the comparator in the decision cycles only (note 71) |
| L7 | CI runs 98.5 of the 120 minutes | second-order gear with tight charge and current tolerances (note 65: a quarter of the time points); READY at 1.5 ms; two runs a setting placed by the prediction; the offset bench in two ngspice runs a sample (note 28), 21 decisions a sample (note 71); the comparator clocked in the search and trip cycles only (note 71); .ci/run prints the wall time and the CPU time of all that ran | .ci/run | CI run of 2026-12-25 (ebfa970): 18.2 min of wall time and 131.5 CPU-min, within 30 and 180 (the runs before: 23.6 / 170.2, then 30.1 / 218.2). Where the time went and the cuts (comparator clocked in the decision cycles only, 21 offset decisions a sample, two prediction points, five supply cycles): note 71. CI run of 2026-12-25 (6bfbd33, bg_core drawn and its own configuration added, the core's HBTs as Nx=4 units, the kick bench's largest step 0.25 us): 24.5 min and 178.5 CPU-min, within 30 and 180 with little to spare; with the extracted core in every bench CI would not hold it (note 74); CI run of 2026-12-26 (1c6b385), with the model's bench (11 runs), the controller's flow and bench and model_core added: 20.9 minutes and 154.8 CPU-minutes (design note 78); CI run of 2026-12-26 (a124383), the core of design note 79 (48 Q units in every bench, a larger full extraction): 24.3 minutes and 178.9 CPU-minutes, within 30 and 180 with little to spare (187.3 at 6a19476, before tempco's settling transients were cut from 3 to 1.5 ms) |
| L8 | the 1.2 V current has no figure | the controller's kit cells in their own deck (trapezoidal, its own tolerances), replaying the cmp and vld of a whole-circuit run, plus the level shifters' low side from that run (note 44) | supply at typical (ivddl_na, ivddl_cells_na, ivddl_ls_na) | session run (make supply-logic, 2026-12-25, before the comparator's last change): 79.9 nA (cells 75.6, level shifters 4.3) against 50: unmet, pending (the clock input stage and buffer of the controller); the CI run prints the level shifters' share alone, 1.29 nA |
| D1 | the untrimmed trip misses 6 C over mismatch | Q1 16 x Nx=1 and Q2 32 x Nx=4 (3.1% on the area ratio, was 4.3%), the balance devices (26 on c1, 32 on tt) and replica sets (18 x Nx=8 each) scaled with them; M3, M4 and M6 four units of 2.8u/28u each (twice the area; four times cost the vb loop 30 deg through the c1 pole), RZ 8000 um; RP 32 units, and two trim units (18.6 um in RT1, 39.8 um in RT2) that centre both trips between whole units (design note 79) | make trip-mismatch (50 samples, typical, Magic's full extraction, docs/trip-mismatch.md, with the split by mismatch family over samples 1 to 10); the 10-sample rows trip_spread_85 / _105 and their 3 sigma in CI (signoff/witness_therm_full_core.toml) | make trip-mismatch of 2026-12-26 (at d20f25d): 1.54 / 1.44 C sigma at the 85 / 105 C settings (budget 2 C; aim 1.5 C), means 85.09 / 105.08 C, worst sample 81.71 and 101.85 C (sample 10), no sample outside 6 C; by family (samples 1 to 10) the HBTs 1.62 / 1.55 C, the MOS devices 0.23 / 0.21 C, the resistors 0.48 / 0.43 C; comp_offset worst of the 50 samples 1.0625 mV. Before: 2.62 / 2.51 C, means 85.17 / 103.67 C, 3 of 50 outside 6 C |
| D2 | the crossings' figures are stale; the held start never ran there | make crossings on the extracted core (reduced form), held start added with its row held_start_settle; R8 above | make crossings of 2026-12-26 (docs/crossings.md) | every bench ran at the three crossing corners. Met: tempco (VREF flat within 1.76 / 7.57 / 4.40 mV at fast 2.0 V / res bcs with hbt wcs / res wcs with hbt bcs), stability (61.4 / 64.1 / 76.6 deg at 125 C; at res wcs with hbt bcs it first failed to find its 125 C operating point, mended by the schematic's selft = 0 in the reduction, design note 76), start-up (VREF settled in 184.8 / 237.8 / 363.0 us, calibration done at 1500.1 us), held start (178.8 / 154.0 / 426.6 us, row 500), kick (ripple 0.062 / 0.046 / 0.062 mV), offset (0.69 / 0.44 / 0.44 mV after trim), trip at fast 2.0 V (errors 0.83 / 0.62 C). Missed: the trip at the passives-against-HBTs crossings (R8) |
| D3 | the trim's bias has not settled when the search tests its top bits (slow, cold) | not built here; the claims that said it settles (cells/comparator.spice, docs/controller.md) now give the review's figures | a bias-up bench at three corners and the offset search from the power-up ramp with a planted 14.5-step offset at slow (not built) | open (pending: trim-settling): one unit at 37%, 84%, 97.7% of its final current at the sign, bit 4 and bit 3 decisions at ss, 2.0 V, 0 C (the review's run) |
| D4 | the 1.2 V current is over its limit and CI never measures it | not built here: a clock input stage that draws little crossing current on slow edges, the clock gated off the registers that hold still, a cells' deck robust enough for CI | the supply bench at typ in CI with the cells | open (pending: idd_logic): 79.9 nA where measured (make supply-logic, before the comparator's last change) |
| D5 | the copies that must track the pair sit at the array's ends | Q1 and Q2 in eight mirror-symmetric rows (A B A B B A B A) with dummies; each copy set (balance on c1 and tt, replica sets B and A) split in two equal halves below and above the array, the upper the mirror of the lower, every row centred on the array's centre line; layout/bg_core.py prints each set's centroid offset from the pair's (design note 79) | layout/bg_core.py (`make layout`), signoff/bg_core.toml (DRC, LVS) | `make layout` of 2026-12-26: Q1, Q2, balance c1, balance tt, replica A and replica B all at 0.000 um from the pair's centroid in x and y (row pitch 7.11 um); DRC zero, LVS 148 devices and 11 ports matched, the planted layout fault caught; the README's Layout section says what is drawn; M5a beside M5 waits for bg_loop's layout |
| D6 | every locked row still simulated the core's schematic | layout/reduce_extraction.py (`make reduced`): Magic's extraction with the dummies dropped, the cut-off balance and replica sets merged with m (Q1's and Q2's units stay separate instances, each its own mismatch draw), couplings under 1 fF grounded on both sides, each string segment's units merged with their heads kept (rzspec summed), the schematic's selft = 0 carried; both models configurations name it in bg_core's `extracted` key; mismatch samples of the core run on Magic's full extraction (design note 76) | the reduction's rows reduction_vref and reduction_trip (tempco's DC walk on both netlists, signoff/witness_therm_full_core.toml); every row of both models configurations at three corners | CI run of 2026-12-26 (139e82e, 17.4 minutes, 123.0 CPU-minutes): every bench of both models configurations on the reduced extraction at three corners, every row met but those pending (idd_logic unmeasured in CI; logic_bench, flow rows and the model's goals not built); reduction_vref 0.0033 / 0.0033 / 0.0035 mV, reduction_trip 0.0002 / 0.0003 / 0.0005 C (limits 0.1 mV, 0.05 C); trips 85.344 / 86.584 / 85.653 C and 103.834 / 105.162 / 104.209 C. Three forms failed first (design note 76): the string merged without its heads (crossings 0.046 C off at fast), the HBTs with the kit's selft = 1 (stability at a crossing found no operating point at 125 C), Q1 and Q2 merged with m (a mismatch sample of comp_offset settled at VREF 0.887 V) |
