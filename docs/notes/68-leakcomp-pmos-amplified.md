# 68: leakcomp as the amplified PMOS replica mirror

**Target.** The specification's leakage compensation ("The product"): cut-off replicas of
Q1, Q2 and M5 feed a PMOS replica mirror that draws the base-node leakage out of VB, the
PMOS version of the precise circuit of Mizuno et al., with the replica junctions near the
real ones' reverse bias (design review, L5). Design note 14 showed that PMOS devices
without a bias of their own do not copy; this note builds the amplified version.

**Built** (cells/leakcomp.spice, bg_core's MRC, bg_loop's ML):
- MPb (source on rb) and MPv (source on vb) share the gate g, drains on vss; MPa on ra the
  same. sg13_hv_pmos 0.5/40 um, each in its own well on its source, so that what the wells
  and drains leak is the same at rb and at vb and cancels.
- An amplifier drives g so that rb sits at VB: PMOS pair 2/10 um (wells on the tail), NMOS
  mirror load 1/20 um, output g. Its tail, ib_lc, is a new output of bg_loop: one
  sg13_hv_pmos 0.15/40 um on c1, about 2.5 nA PTAT (the core's supply current at 27 C rises
  from 0.1059 to 0.1086 uA at typical, tempco ivdd_core_ua).
- CC, cap_cmim 20 x 20 um (about 0.6 pF) from g to rb.
- rb has a sense pin of its own on leakcomp (rbs), wired to rb in the analog top, so that
  the stability bench breaks the new loop there.
- bg_core: the replica collectors moved from vdd to rc, a PMOS diode MRC (0.67/40 um, M7's
  size) that carries the replicas' leakage only, no bias of its own.

**Runs and what they showed** (all 2026-12-25, schematic, `signoff sim
signoff/witness_therm.toml BENCH --corner C`, gmin 1e-15 S):

1. First cut (pair 4/20 um, CC 40 x 40 um, tail two 0.67/40 um devices in series, replica
   collectors at vdd). tempco typ: the compensation takes 0.1750 nA of the 0.1739 nA that
   leaks into VB at 125 C (100.6 %), vref_var_mv 0.35568. tempco slow and fast: no figure;
   the DC walk started from VB = 0 V. **Cause:** at 0 C MPb carries fA, so the common gate
   moves only as fast as fA charge CC (time constant CC nVT / I_leak: minutes in the cold,
   about a millisecond at 125 C); the 3 ms start-up transient that seeds the node set leaves
   g at 0.943 V where DC has it at 0.656 V (slow, 0 C), and Newton from there, through gmin
   and source stepping, failed; the transient fallback ended at 0 V. Seeding g from 0.95 to
   1.3 V failed alike; seeded at 0.656 V it converged. **Fix** (tempco, stability): ra and
   rb are seeded at VB's value, where the amplifier holds them, and g is left out of the
   node set, so the held first step puts g at the amplifier's balance, near DC. Then slow
   gave 0.1659 against 0.1588 nA (104.5 %), vref_var_mv 0.19722; fast 0.1846 against
   0.1830 nA (100.9 %), 0.65038.
2. stability with the rb loop added (loop 3): fast failed at all three temperatures (no
   operating point passed the checks): the walk's first point, at 0 C, ran out of Newton's
   100 iterations (from the seed Newton walks g in steps of about nVT). With itl1 = 200 it
   converged; tempco and stability now set itl1 = 500. Margins then: rb loop 75.2 to 79.2 deg at the
   nine points; the vb loop lost 2.5 deg against the NMOS mirror (fast 125 C: 53.5 against
   56.1 deg).
3. The vb loop's loss (fast 125 C, local runs of that deck): the tail stack's 54 um^2 of
   gate on c1 took 1.6 deg (an ideal tail gave 55.1 deg); one 0.15/40 um device (6 um^2)
   gives 55.2 deg. The pair's size and MPv changed it by under 0.6 deg.
4. CC (fast 125 C and slow 0 C): without CC the rb loop kept 43.8 deg at fast 125 C (rb's
   own conductance, MPb's gm, against its capacitance is a pole that moves by four decades
   over temperature); with CC 10 x 10 um 71.2 deg, 20 x 20 um 74.1 deg, 40 x 40 um
   75.2 deg; at slow 0 C 76 to 78 deg for any of them. 20 x 20 um keeps the common gate's
   settling (CC nVT / I_leak) a quarter of 40 x 40 um's.
5. Replica reverse bias. With the collectors at vdd and rb at VB the replica junctions saw
   1.2 / 1.0 / 1.4 V against the real 0.44 / 0.21 / 0.65 V (typ / slow / fast, 125 C).
   Collectors on a diode MRC of 0.15/40 um: 0.29 / 0.04 / 0.53 V, and at slow the
   compensation fell to 0.0751 nA (47 %): the replicas' collector-substrate leakage
   (3.2 nA a set at 125 C, typical, about 20 times their collector-base leakage) also
   flows through MRC, and the narrow diode's VSG was 0.15 to 0.18 V above M3's. MRC
   0.67/40 um (M7's size): 0.476 / 0.223 / 0.725 V against the real 0.441 / 0.214 /
   0.652 V. MRC loads no core node: c1's collector-substrate balance is untouched.
6. Start-up. The startup bench with the pair at 4/20 um: vref_settle 260.8 us at typ
   (the CI run gave 194 us with the NMOS mirror) and 323.1 us at slow (289 us), cal_done
   1500 us, both within the rows. The bandgap alone (tempco's circuit, 3 ms ramp from
   zero, 27 C, typ): VB within 1 % from 293 us against 223 us, its undershoot after the
   power-up peak down to 0.743 V against 0.792 V. Without leakcomp 227 us; an ideal tail
   263 us; MPx at 0.3/10 or 0.15/10 um 282 us; pair 1/5 um 231 us. **Cause:** MA1's gate
   (80 um^2) on vb, which the loop must swing through the 0.6 V undershoot. Pair 2/10 um:
   245 us at 27 C and 276 us at 0 C (239 us with the NMOS mirror); 1/10 um gave 236 and
   261 us but doubles the pair's area-driven offset, so 2/10 um is kept. At power-up the
   compensation never sinks more than 8 nA (the NMOS mirror: 28 nA) and after the peak
   rises monotonically to the leakage: rb starts at 0 V, below VB, so the amplifier first
   drives g up and MPv is off while the core starts.

**Result** (final circuit; tempco, stability, startup, 2026-12-25, schematic; in brackets
the NMOS mirror's figures from the same benches):

| figure | typ | slow | fast |
|---|---|---|---|
| leakage into VB at 125 C (nA) | 0.1739 | 0.1588 | 0.1830 |
| compensation at 125 C (nA) | 0.1744 (100.3 %) | 0.1606 (101.1 %) | 0.1836 (100.4 %) |
| replica / real collector-base reverse bias at 125 C (V) | 0.476 / 0.441 | 0.223 / 0.214 | 0.725 / 0.652 |
| vref_var_mv | 0.35568 (NMOS mirror 0.35598) | 0.19721 (0.19724) | 0.65049 (0.65006) |
| pm_vb_deg at 0 / 27 / 125 C | 74.8 / 72.5 / 65.1 | 82.1 / 79.8 / 73.1 | 65.2 / 62.9 / 55.2 |
| pm_rb_deg at 0 / 27 / 125 C | 74.2 / 74.8 / 86.6 | 75.1 / 75.7 / 87.0 | 73.2 / 73.9 / 86.6 |
| rb loop crossover at 0 / 27 / 125 C (kHz) | 40.8 / 36.1 / 19.3 | 33.8 / 29.7 / 15.1 | 50.4 / 45.3 / 25.9 |
| ivdd_core_ua (27 C) | 0.1086 (0.1059) | 0.0869 (0.0847) | 0.1444 (0.1411) |
| startup: vref_settle_us, overshoot, cal_done_us | 211.9 us (CI run 194), 37.0 %, 1500.1 | 297.4 us (CI run 289), 25.0 %, 1500.1 | not run |

At fast vref_var_mv is 0.43 uV above the NMOS mirror's: VB's largest value there is at
125 C, and the NMOS mirror's 5 % over-compensation pulled it down by that much; the PMOS
mirror takes the leakage within 1.1 % at every corner. The compensation moves VREF by
tens of uV at 125 C in this kit (review R3), so it does not buy VREF accuracy here; it is
built because the specification names it.

**Left open.** The pair's offset over mismatch (2/10 um; about 1 mV at 1 sigma would be
2 % of the copy at 125 C) is not simulated: tempco runs without mismatch. In the cold the
common gate settles in minutes after power-up (fA of leakage on CC); the sink is then
below the leakage, never above it, and the leakage there is fA.

**Later: kept out of the IP; the NMOS mirror stands.** With the amplified PMOS mirror in the
IP, the DC operating points over mismatch failed (trip_spread, the tempco deck over 10
mismatch samples at typ, `signoff sim` and the CI run of 2026-12-25, schematic):
- Newton from the 0 C start-up state, the common gate left free and ra, rb seeded at VB:
  samples 4 and 10 of 10 landed on a non-solution with VB near 0 V (the walk's KCL checks
  caught it: DC against the settled transient -1.03 V at 0 C);
- the common gate seeded at its nominal DC value (VB - 0.32 V at 0 C) as well: 4 and 10
  passed, sample 8 failed;
- ra and rb seeded 20 mV below VB: 4 and 10 passed, but the nominal circuit failed at typ
  and slow; both seeds in turn (the second where the first fails a check): 7 of 10 passed
  in the CI run, samples 1 and 2 on the zero-VB non-solution again and sample 6 jumping to
  another solution between 0 and 27 C (+0.82 V at 27 C);
- a 12 ms start-up at 125 C, where the leakage is nA and the gate settles, Newton there
  and a walk down to 0 C seeding the walk up: samples 1, 2 and 6 passed in a scratch copy,
  but in the bench the nominal circuit failed at typ (Newton at 125 C, then the transient
  fallback stopped) and at fast, and samples 3, 7 and 8 of 10 failed.
The stability and comp_noise decks needed their own seeds and iteration limits, and the
comparator's clock walk at slow stopped until itl2 was raised. The cause is the circuit's:
in the cold the common gate is set by fA of leakage against the gate of the replica PMOS at
fA, so its DC value is poorly defined (a transient settles it in minutes), and each
mismatch sample's amplifier offset moves where Newton falls. A design that defines that
state (a bias of its own for the copies, for example a pedestal current into both rb and
vb, or a clamp on the common gate) is the next step; until then the IP keeps the NMOS
mirror of design note 14 (103 to 106 % of the leakage at 125 C), whose DC walks converge
at every corner, crossing and mismatch sample run, and the specification's PMOS replica
mirror stays pending (leakcomp-pmos). The amplified circuit above is in the project's
history as the commit that brought this note.
