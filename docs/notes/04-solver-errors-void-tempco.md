# 04: a transient operating point that stops voids the whole tempco run

**Seen.** `signoff sim signoff/witness_therm.toml tempco --corner typ` (build/sim-bg):
all eight figures were printed (vref_var_mv = 0.287, ptat_dev_pct = 1.89, ...), but one
of the 126 transient operating points (64 C) stopped on 'Error: Transient op failed,
timestep too small' before its retry succeeded, and signoff voids a run on any ngspice
error, so no row was measured.

**Cause.** The 2 ms start-up transient at some temperatures hits a step it cannot
resolve (the start-up drives M5 hard and VB overshoots to about 1.7 V); which
temperature fails depends on the step and window.

**Tried.** A 20 us supply ramp inside the transient operating point (optran's last
argument): a local typical run still stopped at one temperature. A 1 us step with a
3 ms window as the first attempt: the typical signoff run stopped again (same figures,
vref_var_mv = 0.287). With the 2 us / 2 ms first attempt the slow and fast runs complete
with no stop. Not yet fixed at typical; the way out is a circuit whose Newton converges
from zero (the fA replica nodes and the pA start-up stack are the suspects), so that no
transient operating point is needed.

**Update.** Fixed in the bench: each temperature is now an explicit start-up transient
with a 10 us supply ramp, and under the configuration's first-order gear integration all
126 run without an ngspice error at typical, slow and fast (note 06). Newton still does
not converge (note 07).
