* leakcomp: the PMOS replica mirror of the leakage compensation (the PMOS version of the
* precise circuit of Mizuno et al.), applied at VB.
* bg_core's cut-off replica set B (Q1b, Q2b, M5a's drain) puts into rb the collector-base
* and drain-well leakage that Q1, Q2 and M5 put into vb, at the same reverse bias (its
* collectors sit on bg_core's rc, near c1). MPb, source on rb, takes that current to vss;
* MPv, source on vb, shares MPb's gate g. The amplifier (MA1, MA2, MN1, MN2) drives g so
* that rb sits at vb: both then run at the same VSG and VDS (drains on vss), and MPv sinks
* out of vb what MPb takes out of rb. Set A (ra, M5a's source) goes out through MPa on the
* same gate, so that M5a sees no channel voltage.
* Every junction of the three copy devices is its own: each sits in its own well on its
* source, so what the well and drain junctions leak is the same at rb and at vb and cancels.
* Ports: ra, rb (replica sets A and B), rbs (the amplifier's sense of rb, a pin of its own
* so that the bench can break the loop there; wired to rb in the top), vb, ib (the tail
* current, PTAT, from bg_loop), vss.
* Start-up: rb starts at 0 V, below vb, so the amplifier drives g up and MPv stays off
* while the core starts (a few nA move through the gate capacitances during VB's power-up
* swing); the common gate then comes down as fast as the leakage charges CC (at 125 C:
* 0.17 nA into 0.6 pF), so the settled sink approaches the leakage from below (note 68).
.subckt leakcomp ra rb rbs vb ib vss

* ---- amplifier: PMOS pair on the tail ib (about 2.5 nA from bg_loop), wells on the tail
* 2/10 um, weak inversion at about 1 nA a side. MA1's gate loads vb: with 4/20 um (80 um^2)
* the core's power-up recovered from its undershoot some 70 us later (VB within 1% at 293
* against 223 us, 27 C, bandgap alone); 2/10 um costs 22 us there
xma1 m  vb  ib ib sg13_hv_pmos w=2u l=10u
xma2 g  rbs ib ib sg13_hv_pmos w=2u l=10u
* NMOS mirror load, M8's size (1/20 um); g at balance sits one VGS (about 0.45 V) up, near
* where the copies need it at 125 C (0.56 to 0.64 V), so the systematic offset is small
xmn1 m  m   vss vss sg13_hv_nmos w=1u l=20u
xmn2 g  m   vss vss sg13_hv_nmos w=1u l=20u

* ---- replica mirror: common gate g, drains on vss, each well on its own source
* 0.5/40 um: at 0.17 nA, 125 C, VSG is about 0.45 V. At power-up MPv sank at most 8 nA
* (against the NMOS mirror's 28 nA; 3 ms start-up from zero, tempco's circuit, 27 C)
xmpa vss g ra ra sg13_hv_pmos w=0.5u l=40u
xmpb vss g rb rb sg13_hv_pmos w=0.5u l=40u
xmpv vss g vb vb sg13_hv_pmos w=0.5u l=40u
* CC: rb's own conductance is MPb's gm at fA to nA, so rb is a pole that moves by four
* decades over 0..125 C; CC ties rb to g above that pole, so rb follows g at every
* frequency and the amplifier's output is the loop's only pole. cap_cmim 20 x 20 um
* (about 0.6 pF, several times rb's own capacitance); without it the loop kept 43.8 deg at
* fast 125 C (stability), with it 73 deg or more at every corner and temperature.
xcc  g rb cap_cmim w=20u l=20u
.ends leakcomp
