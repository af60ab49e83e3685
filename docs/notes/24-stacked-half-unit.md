# 24: the stacked half-unit trim sink did nothing at the slow corner

**Seen.** `signoff sim signoff/witness_therm.toml offset --corner slow --samples 0`
(schematic): code 0, raw offset +0.03 mV, residual +0.02 mV with the half unit on, so
step_mv = -0.02; a bisection with code 1 at the same corner gave a step of 1.19 mV, so the
binary sinks worked and only the half unit did not.

**Cause.** The half unit was two unit devices in series (half the current in weak
inversion). Their middle node floats during reset, when the bank's return is open, and
charges up; at the clock edge the upper device has to discharge it before any current
reaches p or q, the same delay as in note 21, and at ss, 0 C it outlasts the integration.

**Fix.** One device of the unit's width and twice its length (1 x 16 um) on its own switch:
no inner node. Same corner afterwards: the half unit moves the threshold by 0.64 mV
(0.54 of the 1.19 mV unit step).
