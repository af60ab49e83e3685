* bg_loop: the mirror and output stage around the Brokaw core.
* M3 (diode on c1) and M4 (on c2) force equal collector currents; M5, a PMOS
* common-source stage driven from c2, feeds VB against a PTAT NMOS sink (M9) so VB can
* fall as fast as it rises; M6 copies IC into the trip segment (tt). Two more mirror
* outputs source the comparator's PTAT bias currents ib_cmp and ib_trim.
* All PMOS: sg13_hv_pmos, body vdd, L = 40 um (weak-to-moderate inversion at tens of
* nA; W/L = 0.1 puts VSG near 0.8 V at 30 nA, inside 0.65..1.05 V over the corners).
.subckt bg_loop c1 c2 vb tt ib_cmp ib_trim vdd vss

* ---- Mirror: M3, M4 and M6 are each four equal units of 2.8u/28u, two in series in each of two
* parallel strings (one shared middle node): W/L = 5.6/56 = 0.1, as the single 4u/40u device
* each was, at twice its area (314 um^2). Their current mismatch sets a share of the untrimmed
* trip: M6 against M3 moves I6, M4 against M3 moves dVBE; one 4u/40u each gave 1.27 C sigma
* (design note 16), these units 0.23 / 0.21 C (make trip-mismatch's split by family, 85 / 105
* C settings, samples 1 to 10). Four times the area (units of 4u/40u) put 2.7 times the gate
* capacitance on c1, whose mirror pole then cost the vb loop 30 degrees (37 deg at fast,
* 125 C, against 66): twice the area kept 56 deg there on the schematic, and with RZ below
* 62.9 deg on the extracted core (design note 79). Units, so that the three are drawn
* interleaved when bg_loop is drawn.
xm3a m3 c1 vdd vdd sg13_hv_pmos w=2.8u l=28u
xm3b m3 c1 vdd vdd sg13_hv_pmos w=2.8u l=28u
xm3c c1 c1 m3  vdd sg13_hv_pmos w=2.8u l=28u
xm3d c1 c1 m3  vdd sg13_hv_pmos w=2.8u l=28u
xm4a m4 c1 vdd vdd sg13_hv_pmos w=2.8u l=28u
xm4b m4 c1 vdd vdd sg13_hv_pmos w=2.8u l=28u
xm4c c2 c1 m4  vdd sg13_hv_pmos w=2.8u l=28u
xm4d c2 c1 m4  vdd sg13_hv_pmos w=2.8u l=28u
* M6: m = 1, I6 = IC
xm6a m6 c1 vdd vdd sg13_hv_pmos w=2.8u l=28u
xm6b m6 c1 vdd vdd sg13_hv_pmos w=2.8u l=28u
xm6c tt c1 m6  vdd sg13_hv_pmos w=2.8u l=28u
xm6d tt c1 m6  vdd sg13_hv_pmos w=2.8u l=28u

* ---- Output stage: M5 is 1/6 of M4 and carries the 1/6 IC sink, so v(c2) sits on v(c1)
xm5 vb c2 vdd vdd sg13_hv_pmos w=0.67u l=40u
* PTAT sink on vb: M7 (1/6 of M3, 5 nA) into the NMOS mirror M8/M9
xm7 nb c1 vdd vdd sg13_hv_pmos w=0.67u l=40u
xm8 nb nb vss vss sg13_hv_nmos w=1u l=20u
xm9 vb nb vss vss sg13_hv_nmos w=1u l=20u

* ---- Compensation: Miller capacitor across M5 with a series rhigh that moves its
* right-half-plane zero (gm5 is only about 0.15 uS) into the left half-plane. RZ is
* 8000 um (about 26 MOhm typical): with 3000 um the vb loop kept 44.6 deg at fast 125 C
* (design note 12) and 4500 um gave 56 deg there; the mirror's larger units (above) put
* more gate capacitance on c1, and with 4500 um the extracted core kept 50.9 deg at fast
* 125 C, with 6500 um 58.5 and with 8000 um 62.9 deg, the zero's lead set against the c1
* pole (design note 79).
xcc  c2 nc cap_cmim w=CCW l=CCW
xrz  nc vb vss rhigh w=0.5u l=RZL
.param CCW=30u RZL=8000u

* ---- Comparator bias: ib_cmp = IC/3 (10 nA), ib_trim = IC/15 (2 nA), both PTAT
xmbc ib_cmp c1 vdd vdd sg13_hv_pmos w=1.33u l=40u
* ib_trim: five of ib_cmp's device in series (L = 200 um in all), a fifth of its current
xmt1 t1 c1 vdd vdd sg13_hv_pmos w=1.33u l=40u
xmt2 t2 c1 t1  vdd sg13_hv_pmos w=1.33u l=40u
xmt3 t3 c1 t2  vdd sg13_hv_pmos w=1.33u l=40u
xmt4 t4 c1 t3  vdd sg13_hv_pmos w=1.33u l=40u
xmt5 ib_trim c1 t4 vdd sg13_hv_pmos w=1.33u l=40u
.ends bg_loop
