* clkgen: the comparator's two clock phases from its level-shifted clock (2.2 V domain).
*   clk : the controller's clk_cmp after its level shifter (sharp, 0 / vdd)
*   ce  : the comparator's clock: rises a delay Td AFTER clk rises, falls WITH clk
*   trk : the input switches' gate (1 = track): falls WITH clk, rises Td after clk falls
*   trkb: its inverse
* So the tap multiplexer's track switches are open before the comparator starts to
* evaluate and close only after it has reset: each cycle's kickback charge (down while it
* evaluates, back up as it resets) stays on the hold capacitors; what reaches VREF through
* the switches' own charge is a ripple of 0.04 to 0.13 mV peak to peak at the three corners
* (rows kick_ripple and kick_shift, limit 0.5 mV; design note on the comparator's kickback).
*   d   = clk delayed by Td (two long-channel inverters: the first one's weak drive into
*         the second one's large gate is the delay; no bias current, no capacitor)
*   ce  = clk AND d,  trk = NOR(clk, d)
* Td is about 1 to 2 us at the corners: the switches open within tens of ns, the
* comparator's reset devices restore its nodes within about 0.1 us; the StrongARM decides
* some 4 us after ce rises and the controller samples it 50 us after clk rose.
* The slow node (a) drives only the second inverter, whose own drive is weak (W/L = 0.3/40),
* so its shoot-through while a passes mid-rail is a fraction of a uA for a fraction of a us.
.subckt clkgen clk ce trk trkb vdd vss
* ---- delay: I1 weak (0.3/40) into I2's 0.3/40 gates (about 0.2 pF in all)
xd1n a   clk vss vss sg13_hv_nmos w=0.3u l=40u ng=1
xd1p a   clk vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1
xd2n d   a   vss vss sg13_hv_nmos w=0.3u l=40u ng=1
xd2p d   a   vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1
* ---- ce = clk AND d: NAND then an inverter that drives the comparator's clock pin
*      (reset PMOS gates, tail switch and trim returns: some 10 fF with the wire)
xn1a ceb clk n1m vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xn1b n1m d   vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xp1a ceb clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xp1b ceb d   vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xi1n ce  ceb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xi1p ce  ceb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
* ---- trk = NOR(clk, d), trkb its inverse: the four track switches' gates
xn2a trk clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xn2b trk d   vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xp2a n2m clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xp2b trk d   n2m vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xi2n trkb trk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xi2p trkb trk vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
* estimated wire loads
Cwa   a    vss 1f
Cwd   d    vss 2f
Cwce  ce   vss 5f
Cwtk  trk  vss 5f
Cwtkb trkb vss 5f
.ends clkgen
