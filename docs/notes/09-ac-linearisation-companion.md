# 09: the AC runs kept the transient's C/dt

**Seen.** stability at typical (`signoff sim ... stability --corner typ`, build/sim-bg2),
each AC run's operating point from one start-up transient (`optran 0 0 0 0.25u 3m 10u`):
the operating point was right (VB = 1.02292 V at 27 C, as in tempco) but the vb loop's
DC gain read -21 dB at 27 C and -15 dB at 0 C, so no crossover and pm_deg = 180. This is
the "2 dB" of note 05.

**Cause.** After an operating point found by a transient, the AC runs behave as if the
capacitors' companion conductance of the transient's last step, C/dt, were still in the
matrix: with a 0.25 us step that is 4 uS for every pF, against gm of about 1 uS and
output conductances of nS in the core and loop. Inferred, not traced in ngspice's source:
only the last step changed between the two readings, and the operating point did not.

**Fix.** The transient runs to 1 s with steps allowed to grow to 100 ms
(`optran 0 0 0 100m 1 10u`): C/dt falls to 10 pS a pF. A local run at typical 27 C
(build/bg2/stab_a.log) then read a vb loop gain of 65.6 dB at DC, crossover at 4.15 kHz
and 63.2 deg of phase margin, with the operating point unchanged. Note 05's inductor-break
check (negative feedback, gain 5200 at 1 Hz) agrees with the sign and size.

**Left open.** With steps allowed to grow to 100 ms, the operating point's transient stops
on 'timestep too small' (Q1) at typical 125 C, slow 0 and 125 C and fast 27 and 125 C
(stability runs in build/sim-bg2 and build/sim-bg2b); 10 ms steps and 100 us or 1 ms
supply ramps stopped at typical 125 C as well (local runs, build/bg2/stab_*.log). The
smallest step ngspice allows scales with the largest, so the long steps leave less room
for the start-up's overshoot (note 08); a start-up without overshoot is the way out.
