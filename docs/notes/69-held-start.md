# 69: a start from the core's zero-current state; with the start-up disabled the core stays off; slow settles at 490 of 500 us

**Seen.** Design review, finding R9: a planted fault that disables the start-up must fail a
row. With MS5's gate on vss (a copy of the cells) the core still started from the 10 us
supply ramp (operating-point run of the trip bench, typical: VREF 1.0228 V at 1.5 ms), and
from 1 ms and 5 ms ramps in earlier runs: c2, M5's gate, starts at 0 V during a ramp
(nothing lifts it, note 08), so M5 charges VB by itself. No ramp from zero can show a core
that stays off.

**Bench** (benches/held_start.sp, configuration witness_therm_cases, row
held_start_settle, at most 500 us at typ, slow and fast). The core, its loop, leakcomp,
the start-up and the tapmux with tempco's loads, the supply at its corner value from the
start (DC through 10 ohm). `.ic` without `uic` holds VB and e at 0 and c1 and c2 at vdd for
the operating point and releases them at t = 0: Q1, Q2, the mirror and M5 are off, and only
the start-up's pull on c2 can turn M5 on. The figure is the time from the release after
which VREF stays within 1% of its final value (its mean over the last 50 us of a 1 ms run);
a core that did not start (final VREF outside 0.5..1.6 V, the start-up bench's test) or a
VREF still drifting at the end (by over 0.1% between the last two 50 us means) reads the
run's length, 1000 us, a floor of the true time. About 7 s of one core a corner.

**Tried while building it.**
- The whole analog top, as in the kick bench: its operating point (comparator, level
  shifters) did not converge at slow, with or without the `.ic`, and in the top with c1 held
  it failed at typ too (gmin and source stepping). The core's blocks alone converge at
  every corner.
- c1 left free (only VB, e and c2 held): the operating point puts c1 where M3 carries only
  the collectors' leakage, 0.28 / 0.34 / 0.44 V below vdd at typ / slow / fast. Same bench
  and date: 398.4 / 593.4 / 159.0 us (final VREF 1.0234 / 1.0247 / 1.0258 V). At slow also
  with a 0.2 us largest step: 594.8 us; with ngspice's default gmin (1e-12 S): 708.6 us and
  still drifting (0.61 mV in the last 50 us). The bench holds c1 at vdd, as the zero state
  with the mirror off, and keeps gmin at 1e-15 S (note 11).

**Result** (held_start, `signoff sim`, 2026-12-25, schematic):

| corner | final VREF (V) | vref_settle_us | overshoot | drift (mV) |
|---|---|---|---|---|
| typ, 2.2 V, 27 C | 1.0234 | 426.8 | 19.6 % (1.224 V at 14 us) | 0.000 |
| slow, 2.0 V, 0 C | 1.0250 | 490.4 | 9.0 % (1.117 V at 15 us) | +0.066 |
| fast, 2.4 V, 125 C | 1.0258 | 157.4 | 4.0 % | 0.000 |

With MS5's gate on vss (a scratch copy, the same bench and date), VREF at the end of the
1 ms run: -5.1 uV (typ), -4.4 uV (slow), 86 mV (fast, rising 5.1 mV in the last 50 us); the
row reads 1000 us at all three corners. Run on to 100 ms (largest step 20 us): typ 75 uV,
slow 0.26 mV, both still creeping up; at fast 125 C the leakage starts the core, VB crossing
0.5 V at 1.41 ms and at 1.0258 V by 10 ms. The row catches the fault at all three corners;
at fast by the leakage's start coming after 1.4 ms, well past 500 us, not by the core
staying off.

**Slow is within 2% of the row, and depends on the held state** (waveforms of the typical
and slow runs). The start-up pulls c2 to about 0.1 V, M5 charges VB with microamps and VB
overshoots, as in the ramp (note 08). The loop then turns M5 off (c2 to 1.1-1.7 V) and VB
falls, slewing on M9's sink, while the core's currents fall with it: at slow VB is down to
0.43 V at 50 us and the start-up's node x rises again only slowly (0.81 V at 60 us; the
stack's subthreshold current charges it), at typ VB sits near 0.50 V from 50 to 120 us with
x at 0.2-0.36 V. A second pull (65 us at slow, about 130 us at typ) lifts VB to 0.73-0.81 V
with x back at 0, and from there the core climbs on its own currents: at slow 0.86 V at
150 us, 1.0024 V at 400 us, 1.0156 V at 500 us (within 1% from 490 us), VPTAT (e) rising
with it from 0.30 to 0.45 V. With c1 at its leakage point instead, the second pull at slow
left VB near 0.6 V and the band was reached at 593 us. The ramp start at slow settles in
289 us (start-up bench, CI run of 2026-12-25, schematic, whole circuit). What sets the rate
of the last climb was not traced here.

**Fix.** None made. The fall back after the first overshoot is note 08's overshoot, whose
next step (c2 held at vdd while the start-up is active, a limited current into VB, the loop
taking over from below with M5 off) would also remove it; then this bench and the start-up
bench at slow 0 C again.

**Planted fault** (configuration witness_therm_cases, fault startup_pull_gate_off): MS5's
gate drawn on vss in the start-up cell, aimed at held_start_settle. `signoff run
signoff/witness_therm_cases.toml --only faults` (2026-12-25, schematic): faults passed, 1
of 1; the clean copy met all six rows it simulates (held_start_settle 426.8 / 490.4 /
157.4 us), the planted copy failed held_start_settle at all three corners (1000 us each).

**Later:** design note 70 (a start-up from below) traces the rate of the last climb to the
trip string's tap capacitors, charged by I6 alone (RP (I6 - I_RT1) is 142.6 of the 167.2
mV VREF lacks at 150 us at slow); the start-up is unchanged.
