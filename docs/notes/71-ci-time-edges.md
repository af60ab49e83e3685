# 71: CI took 218 CPU-minutes: where a whole-circuit run's time points go, and the cuts

**Seen.** The CI run of the landing before this change (2026-12-25, 8 cores) printed 30.1
minutes of wall time and 218.2 CPU-minutes, against the aim of 30 and 180. Each bench
run alone at each corner (`signoff sim ... --corner C -j 1` under /usr/bin/time, eight at
once on 8 cores, 2026-12-25, schematic), CPU-minutes:

| bench | typ | slow | fast | sum |
|---|---|---|---|---|
| trip (4 whole-circuit runs and 8 operating points a corner) | 21.3 | 21.5 | 21.4 | 64.2 |
| offset (10 mismatch samples, 31 decisions each) | 20.7 | 18.8 | 27.3 | 66.8 |
| startup (one 2.2 ms whole-circuit run) | 6.5 | 8.8 | 6.1 | 21.5 |
| supply (one 2.65 ms whole-circuit run) | 7.0 | | | 7.0 |
| kick, half_case, trip_spread (cases) | 3.4 | 2.4 | 4.3 | 10.1 |
| tempco, tempco_nocomp, stability, comp_noise | 0.8 | 0.5 | 1.8 | 3.1 |

Some 172 CPU-minutes in all; CI's 218 adds the unit tests and the cores' sharing (the
configurations run at once, some 40 simulations on 8 cores at its start).

**Where a whole-circuit run's time goes** (the trip bench's run at 84.408 C, typ, plain
ngspice with `rusage`, 2026-12-25): 47 589 time points (34 868 accepted), 230 s. Up to
350 us a 50 us stretch takes about 73 points; from 350 us on about 2100 a cycle, nine in ten
of the run's points, some 200 in each fast logic edge of the comparator's clock path: the
clock's level shifter (clkh, clkb), the clock-phase cell (its delay node a, d, ce, trk and
trkb) and the comparator's reset and regeneration. From 350 us the controller clocked the
comparator in every cycle (design note 61), in the four calibration cycles before the
search and the two after it too, whose decisions are not used.

**Tried.**
- reltol 1e-3 for the whole-circuit runs only: half the time points (7683 against 14 500
  to 0.75 ms at typ), VREF within 7 uV and the comparator's input within 10 uV of the
  reltol 1e-4 run; but the start-up run at slow stopped at 361.7 us, 'timestep too small'
  at Q1a; 5e-4 stopped at 400.1 us and 3e-4 at 600.1 us (slow, 0.9 ms runs), each at Q1a.
  reltol stays 1e-4.
- itl4 40 and 100 (Newton iterations a time point): the same 14 500 points; the rejected
  steps are set by the truncation error, not by Newton.

**Fix.**
- The controller clocks the comparator in the search and trip cycles only. The reason for
  clocking every cycle (the core's uneven load, note 61) is gone since the input switches
  hold the comparator's inputs through each evaluation (note 64; kick bench: VREF clocked
  against idle within 2 uV in the mean at three corners). A trip run of 1.8 ms has 9
  evaluations instead of 15. The RTL bench expects a clk_cmp pulse in each decision cycle
  and none in the others; the trip bench's check that the three decisions after READY
  agree on an input that moved under 0.3 mV guards the first decision after the quiet
  cycles. Trip bench at three corners after the change (2026-12-25, schematic): the same
  trips as before to the 0.001 C printed (typ 84.508 / 104.422, slow 85.742 / 105.751, fast
  84.802 / 104.789 C), inputs moving at most 0.013 mV across the decisions, 15.5
  CPU-minutes a corner against 21.4.
- The offset bench measures the trim step directly only in the planted case, which counts
  its offset in steps; the normal bench prints the step from the raw offset, the residual
  and the code (step_trim_mv). The raw offset and the residual are bracketed to 1/8 mV
  (they were to 1/16): 21 decisions a sample instead of 31. comp_offset at typ over the 10
  samples (`signoff sim ... offset --corner typ`, 2026-12-25): worst 0.4375 mV (0.406 in the
  CI run before; the brackets' half widths are now 0.0625 mV, were 0.031).
- The trip bench predicts from two operating points a setting (2 C either side) instead of
  four: the crossing is interpolated between the two that bracket it, so the outer two
  changed nothing unless the inner two missed it, and then the prediction widens as before.
- The supply bench averages five cycles after READY instead of ten (the running circuit
  repeats each cycle) and stops at 2.15 ms.

**Result.** `.ci/run` on a clean clone (2026-12-25, 8 cores, the commit with this change,
the tap capacitors of note 72 and the NMOS leakcomp): green, 18.2 minutes of wall time and
131.5 CPU-minutes, within the aim of 30 and the 180 a 2-core machine allows. A run of the
same day with the amplified PMOS leakcomp of note 68 (kept out since) took 22.1 minutes and
155.2 CPU-minutes. The trip figures are those before the change (README).
