# 01: the temperature sweep landed on a non-solution

**Seen.** tempco's first form, `.dc temp 0 125 1`, printed vref_var_mv = 519 and
ptat_dev_pct = -38610 (local ngspice run of benches/tempco.sp, typical models, 2.2 V).
Its 0 C point read vb = 1.64 V, v(c1) = 1.24 V, v(tt) = 0.36 V below v(e) = 1.03 V: no
KCL-consistent state (M5 off, every other current out of vb). The same cells at a single
27 C `.op` gave vb = 1.080 V, v(c1) = 1.423 V, v(c2) = 1.420 V.

**Cause.** Newton from all-zero nodes, gmin stepping and source stepping all fail on this
circuit (nodes that carry nA, and replica and start-up nodes that carry fA to pA); ngspice
then falls back to a 10 us transient operating point, far too short for a nanoampere core,
and reports its unsettled state. `.dc temp` restarts its first point that way, and its
continuation from 1 C to the next also wanders off. Removing leakcomp, or any extra device
on vb, changed which temperatures converged: the failure is numerical, not a second
equilibrium (a 600 us transient from zero at 0 C settles at vb = 1.073 V).

**Fix.** Each of the 126 temperatures is the end of a 2 ms transient from all-zero nodes
(`optran 0 0 0 ...`): the start-up brings the core up every time, which is the check the
operating point is meant to make. The result agrees to 1 uV with 10 ms and 50 ms windows
(0 C, typical). Where ngspice stops a window on 'timestep too small' the bench retries
with another step; ngspice still prints that stop as an error, which voids the run for
signoff (see 04).
