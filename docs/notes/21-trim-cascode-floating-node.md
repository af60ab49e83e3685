# 21: a cascode on the trim banks made the trim step five times too small

**Seen.** `signoff sim signoff/witness_therm.toml offset --corner typ --samples 0` (schematic,
real bandgap cells): code = 4 for a raw offset of -0.84 mV, step_mv = 0.18 (target 0.9 to
1.35 mV over 0 to 125 C). Before the cascode, the sink gate line (ib_trim) fell from 0.406 V to
0.366 V during a decision (a plain ngspice run of one offset deck, typ), cutting the trim
current by up to a half within 10 us.

**Cause.** The cascode was added to stop the fall of p and q coupling through the 33 sink
drains onto the gate line. But with the banks gated at the bottom by clk, the cascode's
source node (the sinks' common drain, about 50 fF) floated up to 0.73 V during reset. At the
clock edge the sinks first had to discharge it to their working 0.40 V: 16 fC at 6.4 nA for
code 16 takes 2.6 us, and at one unit (0.4 nA) 40 us, longer than the integration (about 5 us).
Small codes did almost nothing, and the step measured from the code was a fraction of the
design value.

**Fix.** No cascode: the sink drains sit on p and q again (both banks alike, so the load is
symmetric), and the gate line gets 1 pF of cap_cmim, which holds its dip to a few mV (the
same in calibration and operation, a small gain error of the step). The diode is 9 units
(unit 0.22 nA at 27 C). Same bench afterwards: step_mv = 1.07 at typ, 27 C.
