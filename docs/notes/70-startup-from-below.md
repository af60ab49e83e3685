# 70: a start-up from below; the slow last climb is the trip string's charging (open)

**Seen.** Held start at slow (held-start bench, slow 2.0 V 0 C, 2026-12-25, schematic):
VREF settles in 490.4 us; from 150 us it climbs as one exponential with a time constant
of about 130 us (0.86 V at 150 us, 1.0024 V at 400 us), though the core's current IC is
at 89% of its final value at 150 us and at 99% at 250 us. Ramp start, same blocks as the
held-start bench with the supply ramped from 0 in 10 us (a scratch copy of the bench,
slow, 2026-12-25, schematic): 321.4 us, 24.3% overshoot (the start-up bench, whole
circuit, reads 289 us at slow).

**Cause of the slow last climb.** The trip segment's current I6 (M6, equal to IC) flows
down RT into the PTAT node e only once the tap capacitors are charged: the 2 pF on t85 and
on t105 (and the 0.25 pF hold capacitor behind t85) take it first. VREF is
VBE1 + RP (2 IC + I_RT1), with I_RT1 the current out of RT into e, and the loop fixes IC
(the Brokaw condition) but not I_RT1: until the taps are charged VREF sits low by
RP (I6 - I_RT1). The split of VREF's distance from its final value (1.02495 V) in the same
slow run, with RP = 8.12 MOhm and RT1 = 14.1 MOhm read from the run's final state:

| t (us) | VREF low by (mV) | from VBE1 (mV) | from IC, 2 RP dIC (mV) | from the taps, RP (I6 - I_RT1) (mV) | I_RT1 (nA) |
|---|---|---|---|---|---|
| 150 | 167.2 | 2.5 | 33.9 | 142.6 | 1.3 |
| 200 | 114.5 | 1.3 | 18.6 | 101.2 | 6.4 |
| 300 | 52.0 | 0.4 | 5.2 | 47.8 | 13.0 |
| 400 | 22.6 | 0.1 | 1.0 | 21.7 | 16.2 |
| 500 | 9.4 | 0.0 | -0.2 | 9.4 | 17.7 |

The taps' charge (about 3.2 pC at slow: 2 pF x 0.73 V on t105, 2.25 pF x 0.77 V on t85)
comes from I6 alone, 18.9 nA at slow 0 C, so it takes at least 170 us, and the string's
time constant, (Ct105 + Ct85 + Ch) x (RT1 + RP) with the 2.3 MOhm of RT2 behind t85, is
about 100 us by the nominal values and 130 us as read. VREF is within 1% only when the taps
are within about 4% of their charge: 3.3 time constants, 400 to 450 us at slow, counted from
when IC is up. The loop cannot shorten it, and a start-up that only brings VB in from below
cannot either. The same split at typ and fast, and the ramp start, were not run.

**Other slow nodes** (same bench and corner, in scratch copies of the cells): the mirror gate
c1 with c2 (M3, M4, M6, M7 and the comparator's bias devices, about 1 pF, with the Miller
capacitor's 1.35 pF when c2 follows c1) discharges from the supply by the collectors' tens of
nA; vi, behind the 17 MOhm isolation resistor, with its 2 pF. With the tap capacitors cut to
3 x 3 um the held start at slow read 444.6 us (the fall back after the first overshoot,
design note on the held start, still in it); with vi's capacitor cut as well, 268.8 us; with
vi's alone, 591.2 us. These were diagnostics, not design changes: both capacitors are sized
for the tap's connection and for VREF's isolation (design notes on the tap's connection and
on the comparator's kickback).

**Tried** (held-start bench, scratch copies, 2026-12-25, schematic):
- Note 08's next step as a feasibility probe, with ideal currents and an ideal switch in a
  scratch copy (not a circuit): the start-up replaced by c2 tied to c1 (M5 then carries the
  mirror's sixth, the same as M9 sinks), 60 nA into VB and 60 to 200 nA out of c1, all ended
  at 30 to 80 us. In five of six the core fell back to 0.34-0.41 V after the end and stayed
  there through the 1 ms run; ended at 80 us (VB at 1.13 V, the taps at 0.52-0.59 V) it
  settled in 586.6 us. At the end c2 is released far from where the loop needs it, rises
  1.2 -> 1.6 V, and the loop's integrator brings it back down with the core's few nA into the
  Miller capacitor, as in the fall back of the held start.
- A second pull, MS6 (NMOS, gate on x), on the mirror gate c1, so that M6 charges the taps
  while the start-up is on (a fourth port, c1). MS6 0.15/10 um beside MS5 0.15/10 um: slow
  400.2 us, no overshoot; MS5 0.3/10 um and MS6 0.15/10 um: typ 425.4 us, slow 745.8 us,
  fast 206.4 us in the held start (the main state), ramp 227.0 / 334.0 / 124.4 us
  with 35 / 24 / 13 % overshoot; MS6 0.3/10 um beside MS5 0.15/10 um: the core did not
  start (M4 copies MS6's pull onto c2 and wins over MS5, so M5 stays off). The pull on c1 ends
  with the release, 5 to 12 us after the core's release, too soon to charge the taps, and a
  start-up that works only while one pull is stronger than the other is not kept.
- An ideal 100 to 200 nA into the string's top (tt) for 15 to 35 us, the present start-up
  kept (a probe, not a circuit): VB overshot 26 to 34 %; 100 nA for 35 us settled in
  661.2 us, 200 nA for 15 us had not settled at 1 ms, and 100 nA for 25 us stopped at 247 us
  (time step too small at Q1).

**Fix.** None made: the start-up's devices are unchanged; its comments now give the
reasons for its sizes (held-start bench, typ / slow / fast, 2026-12-25, schematic: the
stack carries 1.5 pA / 6 pA / 0.26 nA once the core runs; MS5 pulls 450 / 320 / 510 nA).
A start-up that brings VB in from below must also charge the trip string's taps (about
3 pC at slow, more at fast 125 C), with a current well above IC for a time that does not
depend on where the release falls, and hold c2 near its working point (c1) rather than at
the supply, so that the loop takes over without an integrator to slew. Until then the held
start at slow stays at 490 us (with c1 at its leakage point, 593 us, over the row).

**Later:** design note 72 (the tap charge at start-up): the tap capacitors are 1 pF each;
the held start reads 309.4 / 341.6 us at typ / slow (see note 72 for fast), and the start-up
bench's ramp start is slower (400.0 us at slow against 289), VREF coming in from above as
the overshoot overcharges the smaller taps.
