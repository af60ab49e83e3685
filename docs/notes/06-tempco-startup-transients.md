# 06: tempco's transient operating points stopped under trapezoidal integration

**Seen.** With the simulator options at `reltol=1e-4` and trapezoidal integration,
`signoff sim ... tempco --corner typ` (build/sim-bg2) stopped at 5 of the first 8
temperatures on 'Transient op failed, timestep too small' (`optran 0 0 0 2u 2m 0`, the
supply switched on in one step). A local sweep with a 10 us supply ramp inside the
transient operating point (`optran 0 0 0 1u 2m 10u`) stopped at 64 of 126 points at
typical and 60 at slow (build/bg2/sw_r10typ.log, sw_r10slow.log). With the tapmux in
place of its stand-in and each point an explicit start-up (`tran 1u 3m uic`, 10 us supply
ramp), signoff's typical run still stopped at 19 points and the fast run at 21, all
between 13 and 19 us (build/sim-bg2, build/sim-bg2b, trapezoidal).

**Cause.** Every stop names Q1 (xcore.xq1a) and falls in the start-up's overshoot: VB
reaches 1.3 to 1.4 V about 10 us after the ramp, above c1, so Q1 saturates for a few us
(see 08). Trapezoidal integration rings on that turn-on; which temperature stops depends
on the step path.

**Fix.** The bench runs each of the 126 temperatures as a start-up: all nodes from zero,
the supply ramped from 0 V in 10 us through its 10 ohm, a 3 ms transient, and the
figures from the last time point (VB moves by under 1 uV over the last 20 us). Under the
configuration's first-order gear integration (`reltol=1e-4 method=gear maxord=1`) every
start-up runs without an ngspice error at all three corners (see the datasheet for the
runs). The circuit-side fix, a start-up without overshoot, is open (08).
