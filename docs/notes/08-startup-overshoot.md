# 08: VREF overshoots by a quarter to a third at power-up (open)

**Seen.** Core, loop, leakcomp, start-up and tapmux with tempco's loads, the supply
ramped from 0 to its corner value in 10 us (local ngspice runs, build/bg2/fin_*.txt,
first-order gear; trapezoidal runs read the same to 1 us): VB peaks at 1.393 V about
10 us after the ramp at typical 27 C (36% over its final 1.0229 V) and is within 1% of
it from 174 us; slow 2.0 V 0 C: 1.267 V (24%), 257 us; fast 2.4 V 125 C: 1.334 V (30%),
85 us. Q1 saturates at the peak (VB above c1), which is
where the transient stops under trapezoidal integration (06).

**Cause.** c2, M5's gate, starts at 0 V and nothing lifts it during the ramp: M4 mirrors
Q1's current, which is still zero, and the Miller capacitor ties c2 to VB, which is also
at 0 V. M5 therefore sees nearly the whole supply as VSG and charges VB with microamps,
far faster than the core's currents (tens of nA into the Miller capacitor) can lift c2
back to where M5 carries its 5 nA. The start-up's pull on c2 is not the cause: with MS5
ten times weaker, or with the start-up injecting into VB instead of pulling c2, the peak
stayed at 1.34 to 1.39 V. The fall after the peak is slew-limited: M9 sinks about 5 nA
from the Miller capacitor and the inn hold capacitor.

**Tried, none enough.** A capacitor from c2 to vdd (1, 2 and 5 pF) so that c2 follows the
ramp: it couples the ramp into VB through the Miller capacitor and, with a weaker
start-up, left VB near 0.5 to 0.67 V for 100 to 300 us (settling 470 to 780 us). A
20 MOhm rhigh in M5's source to cap its current: at fast 125 C VB stayed at 0.47 V, and
at typical and slow it settled about 10% low (M5 cannot deliver its working current).

**Next.** Hold c2 at vdd while the start-up is active (a PMOS from vdd to c2 gated by the
inverse of the start-up's node x) and let the start-up inject a limited current into VB,
so that the loop takes over from below with M5 off; then re-check the release at slow
0 C, where the start-up's node x is lowest.

**Later:** design note 70 (a start-up from below): the slow last climb after a start is
the trip string's tap capacitors charging from I6 alone (a time constant of about 130 us
at slow); a start-up from below must also charge them. Not yet built.
