# 75: with the core's HBTs as Nx=4 units, the kick bench at slow stopped again on 'timestep too small' at Q1; its largest step 0.25 us

**Seen.** The kick bench at slow (`signoff sim signoff/witness_therm_cases.toml kick --corner
slow`, 2026-12-25), the schematic of design note 73 (Q2 as 16 x Nx=4, the balance devices and
replicas as Nx=4 units): the clocked run stopped at 305.7 us, 'Timestep too small ... trouble
with xa.xcore.xq1a', 5.7 us after the comparator's first clock edge, as in design note 65
before its tolerances. With the extracted core it stopped at 505.8 us at one of Q2's
instances, with either solver (design note 74). The schematic of the CI run of ebfa970 (Q2 as
8 x Nx=8) ran this bench at slow with a largest step of 0.5 us.

**Tried** (the bench's deck at slow in plain ngspice, schematic, one run each):

| change | result |
|---|---|
| none (largest step 0.5 us, abstol 1e-14, chgtol 1e-16) | stops at 305.7 us (Q1a) |
| abstol 1e-15 | stops at 905.8 us (Q1a) |
| largest step 0.25 us | runs: ripple 0.0566 mV, shift 0.0067 mV, inputs within 0.033 mV |

The figures of the run that ends agree with the CI run of ebfa970 at slow (0.057 / 0.0065 /
0.034 mV). VBC of Q1 and Q2 at slow stays reverse biased by 0.144 V (tempco, slow, this
schematic; 0.146 V before), so the core is not driven into saturation at the edges; the stop is
the integrator's, as in design note 65.

**Fix.** benches/kick.sp: largest step 0.25 us in both runs (the measurement grid stays 0.2 us).
The other whole-circuit benches at slow (start-up, trip) run with this schematic (below).
