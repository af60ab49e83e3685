# 05: the stability figure is not yet trustworthy

**Seen.** stability (local ngspice run of benches/stability.sp, typical, 27 C) gave a vb
loop DC gain of 2 dB when each AC run took its operating point from a transient
(`optran 0 0 0`), and 70 dB with phase 180 deg at DC when the AC runs tried Newton
first (`optran 1 1 1`). An inductor-break run with the same operating point gave the
expected negative-feedback sign (-v(vba)/v(vb) = 5200 at -90 deg at 1 Hz, past the
dominant pole). A single-transistor check (npn at 33 nA) linearised correctly after a
transient operating point, so the fault is in which state the AC runs of this circuit
start from, not in the probe: the Tian formula was checked on a behavioural loop of
known gain (T = 50, PM 91 deg, both as expected).

**Cause.** The same as 01: Newton from zero fails, and each AC run rebuilds its
operating point by a fallback whose end state differs from run to run, so the four AC
runs of the two probes are not linearised about one state.

**Fix needed.** One operating point shared by all four AC runs (or a circuit whose
Newton converges from zero: the fA replica nodes and the pA start-up stack are the
suspects). Until then pm_deg is not claimed.

**Update.** The run-to-run difference was not the cause: the AC runs kept the companion
conductance C/dt of the transient's last step (note 09). With the operating point's
transient run to 1 s and steps of up to 100 ms, the vb loop reads 63.2 deg at typical
27 C; the figures before that fix are withdrawn.
