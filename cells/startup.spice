* startup: a current-limited pull on c2 while VB is low; only a gate on vb.
* With the core off (vb near 0) the stack MS1..MS3 holds x high, MS5 pulls c2 down,
* M5 turns on and VB rises. Once VB passes about VBE + 0.2 V, MS4 pulls x to vss and
* MS5 is off. In the working state the stack sees vdd - VREF across three
* subthreshold VSGs and carries well under 1 nA.
* Figures below: held-start bench (a copy with current probes), typ / slow / fast,
* 2026-12-25, schematic (design note on the start-up from below). The start-up brings VB
* in from above and the core can fall back before it climbs (design notes on the
* overshoot and on the held start); the slow last climb after it is the trip string's
* charging, not this cell.
.subckt startup vb c2 vdd vss
* stack: two PMOS diodes and a PMOS with its gate on vb, W/L = 1/10. Two diode drops in
* series with MS3 put vdd - VREF across three subthreshold VSGs once the core runs: the
* stack then carries 1.5 pA / 6 pA / 0.26 nA (the last the 125 C leakage), well inside
* the IP's 0.6 uA budget. With vb at 0 MS3 is on and x sits at 2.08 / 1.57 / 2.40 V.
xms1 s1 s1 vdd vdd sg13_hv_pmos w=1u l=10u
xms2 s2 s2 s1  vdd sg13_hv_pmos w=1u l=10u
xms3 x  vb s2  vdd sg13_hv_pmos w=1u l=10u
* MS4: the release, weak (W/L = 1/160) so that it wins over the stack only near VBE + 0.2 V
* (x falls with vb at 0.93 / 0.84 / 0.94 V, 8 to 12 us after the core's release)
xms4 x  vb vss vss sg13_hv_nmos w=0.15u l=24u
* MS5: the pull on c2, current-limited by its W/L of 1/67: 450 / 320 / 510 nA with x
* high, against the tens of nA M4 can source, so c2 goes to 0.04-0.1 V and M5 turns on
* whatever the mirror does. A weaker pull does not lower the overshoot (M5's gate is then
* still near 0 V, design note on the overshoot); it would only start the core later.
xms5 c2 x  vss vss sg13_hv_nmos w=0.15u l=10u
.ends startup
