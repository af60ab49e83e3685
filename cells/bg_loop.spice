* bg_loop: the mirror and output stage around the Brokaw core.
* M3 (diode on c1) and M4 (on c2) force equal collector currents; M5, a PMOS
* common-source stage driven from c2, feeds VB against a PTAT NMOS sink (M9) so VB can
* fall as fast as it rises; M6 copies IC into the trip segment (tt). Two more mirror
* outputs source the comparator's PTAT bias currents ib_cmp and ib_trim.
* All PMOS: sg13_hv_pmos, body vdd, L = 40 um (weak-to-moderate inversion at tens of
* nA; W/L = 0.1 puts VSG near 0.8 V at 30 nA, inside 0.65..1.05 V over the corners).
.subckt bg_loop c1 c2 vb tt ib_cmp ib_trim vdd vss

* ---- Mirror: 4u/40u (160 um^2 each) for about 1% sigma between M3, M4 and M6
xm3 c1 c1 vdd vdd sg13_hv_pmos w=4u l=40u
xm4 c2 c1 vdd vdd sg13_hv_pmos w=4u l=40u
* M6: m = 1, I6 = IC
xm6 tt c1 vdd vdd sg13_hv_pmos w=4u l=40u

* ---- Output stage: M5 is 1/6 of M4 and carries the 1/6 IC sink, so v(c2) sits on v(c1)
xm5 vb c2 vdd vdd sg13_hv_pmos w=0.67u l=40u
* PTAT sink on vb: M7 (1/6 of M3, 5 nA) into the NMOS mirror M8/M9
xm7 nb c1 vdd vdd sg13_hv_pmos w=0.67u l=40u
xm8 nb nb vss vss sg13_hv_nmos w=1u l=20u
xm9 vb nb vss vss sg13_hv_nmos w=1u l=20u

* ---- Compensation: Miller capacitor across M5 with a series rhigh that moves its
* right-half-plane zero (gm5 is only about 0.15 uS) into the left half-plane. RZ is
* 4500 um (about 13 MOhm typical, 10 MOhm at bcs and 125 C): with 3000 um the vb loop
* kept 44.6 deg at fast 125 C (stability, true DC point; design note 12), with 4500 um
* the zero sits low enough to give 56 deg there.
xcc  c2 nc cap_cmim w=CCW l=CCW
xrz  nc vb vss rhigh w=0.5u l=RZL
.param CCW=30u RZL=4500u

* ---- Comparator bias: ib_cmp = IC/3 (10 nA), ib_trim = IC/15 (2 nA), both PTAT
xmbc ib_cmp c1 vdd vdd sg13_hv_pmos w=1.33u l=40u
* ib_trim: five of ib_cmp's device in series (L = 200 um in all), a fifth of its current
xmt1 t1 c1 vdd vdd sg13_hv_pmos w=1.33u l=40u
xmt2 t2 c1 t1  vdd sg13_hv_pmos w=1.33u l=40u
xmt3 t3 c1 t2  vdd sg13_hv_pmos w=1.33u l=40u
xmt4 t4 c1 t3  vdd sg13_hv_pmos w=1.33u l=40u
xmt5 ib_trim c1 t4 vdd sg13_hv_pmos w=1.33u l=40u
.ends bg_loop
