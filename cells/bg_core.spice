* bg_core: the Brokaw core of witness-therm.
* Q1 and Q2 (npn13G2, 1:8 emitter area) share the base VB = VREF; RD in Q2's emitter
* sets IC = dVBE/RD; RP carries 2 IC + I6 and makes VPTAT = v(e); the trip segment RT
* on top of RP carries I6 (from bg_loop's M6) and holds the taps t105 (lower) and t85
* (upper). Collector-substrate balance devices on c1 and tt, and the two cut-off replica
* sets A (ra) and B (rb) for the leakage compensation, are here so that they are drawn
* beside the devices they copy.
*
* Every npn13G2 has selft=0: the kit's self-heating network stalls at zero current and
* in the cold, and at tens of nA x 1 V (tens of nW) the device heats by well under 1 mK.
* Matched devices are separate instances, never m=: the kit draws each instance's
* emitter area with 10% sigma, and only separate instances average it.
* Substrate (bn) of every HBT is vss.
*
* rhigh, w = 0.5 um: about 2.96 kOhm per um of length at 27 C typical (1360 ohm/sq on
* the 0.46 um effective width) plus about 28 kOhm of heads. RD, RP and RT are one
* material, so rhigh's -2300 ppm/K cancels in the ratios that set VREF and the trips.
.subckt bg_core c1 c2 vb e tt t85 t105 ra rb vdd vss

* ---- Q1: 8 instances of Nx=1, emitters straight on e (IC/8 = about 3.8 nA each at 27 C)
xq1a c1 vb e vss npn13G2 Nx=1 selft=0
xq1b c1 vb e vss npn13G2 Nx=1 selft=0
xq1c c1 vb e vss npn13G2 Nx=1 selft=0
xq1d c1 vb e vss npn13G2 Nx=1 selft=0
xq1e c1 vb e vss npn13G2 Nx=1 selft=0
xq1f c1 vb e vss npn13G2 Nx=1 selft=0
xq1g c1 vb e vss npn13G2 Nx=1 selft=0
xq1h c1 vb e vss npn13G2 Nx=1 selft=0

* ---- Q2: 8 instances of Nx=8 (8x Q1's emitter area in all), emitters on e2 above RD
xq2a c2 vb e2 vss npn13G2 Nx=8 selft=0
xq2b c2 vb e2 vss npn13G2 Nx=8 selft=0
xq2c c2 vb e2 vss npn13G2 Nx=8 selft=0
xq2d c2 vb e2 vss npn13G2 Nx=8 selft=0
xq2e c2 vb e2 vss npn13G2 Nx=8 selft=0
xq2f c2 vb e2 vss npn13G2 Nx=8 selft=0
xq2g c2 vb e2 vss npn13G2 Nx=8 selft=0
xq2h c2 vb e2 vss npn13G2 Nx=8 selft=0

* ---- Resistor string, rhigh w=0.5u
* RD: dVBE = VT ln8 = 55 mV at 27 C over 1.83 MOhm -> IC = 30 nA
xrd  e2   e    vss rhigh w=0.5u l=610u
* RP: VPTAT = RP (2 IC + I6) = 0.51 V at 27 C, the PTAT half of a flat VREF (1.023 V)
xrp  e    vss  vss rhigh w=0.5u l=RPL
* RT, e -> t105: I6 R = VBE1 at 105 C
xrt1 e    t105 vss rhigh w=0.5u l=RT1L
* RT, t105 -> t85: I6 R = VBE1 at 85 C
xrt2 t105 t85  vss rhigh w=0.5u l=RT2L
* RT, t85 -> tt: a short head so that M6's drain is not a tap
xrt3 t85  tt   vss rhigh w=0.5u l=60u
* lengths: RP 1880 um (VREF flat within 0.3 mV at typical), RT1 3284 um and RT2 527 um
* (taps cross VREF at 84.7 and 104.6 C at typical)
.param RPL=1880u RT1L=3284u RT2L=527u

* ---- Collector-substrate balance (cut-off: base and emitter on vss). The kit's
* collector-substrate leakage scales as (Nx/4)^0.7 a device: Q2 holds 8 x 1.625 = 13.0
* units, Q1 8 x 0.379 = 3.03; c1 gets 5 x Nx=8 + 1 x Nx=10 = 10.02 units, so both
* collectors leak 13.0 units and the mirror stays balanced at 125 C.
xbc1a c1 vss vss vss npn13G2 Nx=8 selft=0
xbc1b c1 vss vss vss npn13G2 Nx=8 selft=0
xbc1c c1 vss vss vss npn13G2 Nx=8 selft=0
xbc1d c1 vss vss vss npn13G2 Nx=8 selft=0
xbc1e c1 vss vss vss npn13G2 Nx=8 selft=0
xbc1f c1 vss vss vss npn13G2 Nx=10 selft=0
* M6 copies m x (IC + the 13.0 units that leak out of c1), m = 1: tt sinks the same
* 13.0 units (8 x Nx=8) so that only m x IC flows down RT.
xbtta tt vss vss vss npn13G2 Nx=8 selft=0
xbttb tt vss vss vss npn13G2 Nx=8 selft=0
xbttc tt vss vss vss npn13G2 Nx=8 selft=0
xbttd tt vss vss vss npn13G2 Nx=8 selft=0
xbtte tt vss vss vss npn13G2 Nx=8 selft=0
xbttf tt vss vss vss npn13G2 Nx=8 selft=0
xbttg tt vss vss vss npn13G2 Nx=8 selft=0
xbtth tt vss vss vss npn13G2 Nx=8 selft=0

* ---- Leakage replicas, cut off: collector at vdd, base tied to emitter. The
* collector-base leakage scales with Nx: Q1 = 8 x Nx=1 (8), Q2 = 8 x Nx=8 (64).
* Set A on ra: Q1a (1 x Nx=8), Q2a (6 x Nx=10 + 1 x Nx=4), M5a's source.
xr1a  vdd ra ra vss npn13G2 Nx=8 selft=0
xr2a1 vdd ra ra vss npn13G2 Nx=10 selft=0
xr2a2 vdd ra ra vss npn13G2 Nx=10 selft=0
xr2a3 vdd ra ra vss npn13G2 Nx=10 selft=0
xr2a4 vdd ra ra vss npn13G2 Nx=10 selft=0
xr2a5 vdd ra ra vss npn13G2 Nx=10 selft=0
xr2a6 vdd ra ra vss npn13G2 Nx=10 selft=0
xr2a7 vdd ra ra vss npn13G2 Nx=4 selft=0
* Set B on rb: Q1b, Q2b the same, M5a's drain.
xr1b  vdd rb rb vss npn13G2 Nx=8 selft=0
xr2b1 vdd rb rb vss npn13G2 Nx=10 selft=0
xr2b2 vdd rb rb vss npn13G2 Nx=10 selft=0
xr2b3 vdd rb rb vss npn13G2 Nx=10 selft=0
xr2b4 vdd rb rb vss npn13G2 Nx=10 selft=0
xr2b5 vdd rb rb vss npn13G2 Nx=10 selft=0
xr2b6 vdd rb rb vss npn13G2 Nx=10 selft=0
xr2b7 vdd rb rb vss npn13G2 Nx=4 selft=0
* M5a: M5's size, gate at vdd (off); its drain-well junction copies M5's on vb.
xm5a rb vdd ra vdd sg13_hv_pmos w=0.67u l=40u
.ends bg_core
