* startup: a current-limited pull on c2 while VB is low; only a gate on vb.
* With the core off (vb near 0) the stack MS1..MS3 holds x high, MS5 pulls c2 down,
* M5 turns on and VB rises. Once VB passes about VBE + 0.2 V, MS4 pulls x to vss and
* MS5 is off. In the working state the stack sees vdd - VREF across three
* subthreshold VSGs and carries well under 1 nA.
.subckt startup vb c2 vdd vss
* stack: two PMOS diodes and a PMOS with its gate on vb, W/L = 1/10
xms1 s1 s1 vdd vdd sg13_hv_pmos w=1u l=10u
xms2 s2 s2 s1  vdd sg13_hv_pmos w=1u l=10u
xms3 x  vb s2  vdd sg13_hv_pmos w=1u l=10u
* MS4: the release, weak (W/L = 1/160) so that it wins over the stack only near VBE + 0.2 V
xms4 x  vb vss vss sg13_hv_nmos w=0.15u l=24u
* MS5: the pull on c2, current-limited by its W/L of 1/67
xms5 c2 x  vss vss sg13_hv_nmos w=0.15u l=10u
.ends startup
