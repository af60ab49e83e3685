# 73: bg_core drawn; its extracted netlist lumped the parallel HBTs, so every HBT but Q1 became one unit, Nx=4

**Seen.** The first drawing of bg_core (layout/bg_core.py, with the schematic of the time:
Q2 as 8 x Nx=8, c1's collector-substrate balance as 5 x Nx=8 + 1 x Nx=10, tt's as 8 x Nx=8,
each replica set as Nx=8 + 6 x Nx=10 + Nx=4) passed the kit's DRC and LVS (52 devices and
11 ports match, `signoff run signoff/bg_core.toml --only drc,lvs`, 2026-12-25). The netlist
that the benches then simulate (`signoff sim ... tempco --corner typ`, its
netlists/bg_core.spice) held other devices than those drawn: Q1 as one Nx=8 device, c1's
balance as 5 x Nx=10, each replica set as 9 x Nx=8. The tempco bench at typ on it: VREF
varied by 6.39 mV, dVPTAT/dT by 21.25 % (row ptat_linearity, 15 %: missed), the taps crossed
VREF at 83.45 and 104.06 C.

**Cause.** The extraction writes a parallel group of npn13G2 emitters on one set of
terminals as devices of a width that the schematic uses (here 1, 4, 8, 10), unless the
group's count of emitters is none of those widths and every drawn device in it has as many
emitters. Q1's group holds 8 emitters, a width in use, so it became one Nx=8 device. The kit's
collector-substrate leakage is not proportional to Nx (at 125 C, typical, a DC point of one
device at 1 V: 87.1, 237.1, 393.0, 462.8 pA for Nx = 1, 4, 8, 10; the collector-base leakage
is 2.40 pA an emitter at any Nx): one Nx=8 Q1 leaks 393 pA where eight Nx=1 leak 697 pA, and
c1's balance 5 x 463 pA where it was drawn for 5 x 393 + 463. The mirror's two collectors
then leak unequally at 125 C, and dVPTAT/dT bends at the hot end. Mismatch would be wrong too:
one Q1 instance draws its emitter area with the kit's 10 % sigma, where eight average it.

**Fix.** Unit devices: every HBT of the core but Q1 is one Nx=4 device. Q2 is 16 x Nx=4 (the
same 64 emitters, in 16 instances: its emitter-area mismatch averages over twice as many
draws); c1's balance is 13 x Nx=4 (Q2 leaks 16 x 237 = 3.79 nA at 125 C, Q1 8 x 87 = 0.70 nA,
the balance 3.08 nA); tt's is 16 x Nx=4 (the 3.79 nA that M6 copies with IC); each replica set
is 18 x Nx=4 (72 emitters, Q1's 8 and Q2's 64). No group's count is then a width in use, and
the simulated netlist holds the devices as drawn: 8 x nx=1 on (c1, vb, e), 16 x nx=4 on
(c2, vb, e2), 13 and 16 balance devices, 18 and 18 replicas (the dummies, every terminal on
vss, lumped, which changes nothing). The Q rows are Q2 Q1 Q2 Q2 Q1 Q2 and Q1 Q2 Q2 Q2 Q2 Q1,
each its own mirror image, so Q1's and Q2's centroids coincide. tempco at typ, extracted core:
VREF within 0.92 mV, dVPTAT/dT within 1.93 %.

**The string in units, and the trips.** The layout draws RD, RP and RT as equal rhigh units of
61 um (the model: 3.24 kOhm an um at 27 C and 0.3 kOhm of heads, so units in series keep their
ratio). The lengths became whole units: RD 10 (610 um, as before), RP 31 (1891 um, was 1880),
RT1 54 (3294 um, was 3284), RT3 1. More resistance on a tap lowers its crossing (the tap's PTAT
voltage meets VBE1 at a lower temperature). With RT2 at 9 units the 85 C tap crossed at
83.46 C, at 10 units at 81.31 C; at 8 units (488 um) it crosses at 85.645 C and the 105 C tap
at 104.12 C (tempco, typ, extracted core, 2026-12-25). A unit of RT2 moves the 85 C crossing by
about 2.2 C; one of RT1 would move the 105 C crossing by about 2.3 C (1/54 of the tap's 0.36 V
over its slope of 2.87 mV/C): the trips are set to within half a unit,
well inside the 6 C rows.
