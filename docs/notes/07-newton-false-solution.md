# 07: Newton from zero accepts a state that breaks KCL

**Seen.** Plain `op` over 0..125 C in 5 C steps (typical, 2.2 V, build/bg2/opv_*.log)
returned VB = 1.60 to 1.64 V with c1 = 1.22 V and c2 = 1.60 V at 0, 5, 15 and 20 C, and
failed outright at others; `.nodeset` of VB, c1, c2 and e, `gmin=1e-15`, or both, did
not help; a nodeset of all 13 circuit nodes at their 27 C values (build/bg2/opN.log)
still returned VB = 1.51 V at 27 C. In each such state the node between the Miller
capacitor and its series rhigh sits 70 to 330 mV away from VB, although in DC that
resistor carries nothing else: the state is not a solution, only an iterate that
stopped moving.

**Cause.** Not found. The stalled iterates all lie in the saturated region (VB above c1,
Q1 and Q2 forward-biased base-collector), where the rhigh models also warn that their
voltages exceed vmax. The convergence test looks at the change between iterates, which
a stalled, limited Newton step passes.

**Consequence.** No bench of this core takes an operating point from Newton: tempco runs
a start-up at each temperature (06) and stability takes each AC run's operating point
from the same start-up transient (`optran 0 0 0 ...`, Newton, gmin and source stepping
all skipped).
