# 02: leakcomp's copy is an NMOS mirror, not PMOS source devices

**Seen.** The plan asks for PMOS devices with their sources on ra, rb and vb and their
drains on vss, with no bias of their own, the device on vb sinking one replica set's copy.

**Cause.** A copy needs the device on vb to run at the VSG of the device that carries the
reference. With drains on vss and no bias, a PMOS on rb can only take its gate from vss,
vb, ra or vdd, and then rb floats to gate + VSG(I_leak); the device on vb, with the same
gate, sees vb - gate instead. The two agree only if rb = vb, which needs an amplifier
(a bias current of its own). Every passive assignment of the three gates was worked
through; each either cuts the vb device off or runs it at an unrelated, much larger
current. This is an argument, not a simulation of each variant.

**Fix.** The replica leakage flowing into rb goes into a diode-connected sg13_hv_nmos
(ML2), and its copy ML3 (drain on vb) sinks the same current out of vb; set A on ra is
taken by ML1 alike, so both sets sit at the same bias. The direction is R4's (a sink on
vb, no source), and there is still no bias current. tempco at typical prints
ileak_comp_125_na = 0.211 (sunk out of vb, 125 C).

**Left open.** At 27 C the replica nodes sit at 0.34 V (they carry about 30 pA, most of it
ngspice's 1e-12 S gmin across each junction at 1.9 V of reverse bias), so the sink's
figure at low temperature is a simulator artefact rather than leakage.
