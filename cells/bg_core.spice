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
* Substrate (bn) of every HBT is vss. Q2 and the balance devices are units of Nx=4, the
* replicas of Nx=8, Q1 of Nx=1: unit devices,
* and the layout's extracted netlist keeps each as drawn (design note 73).
*
* rhigh, w = 0.5 um: 3.24 kOhm per um of length at 27 C typical (the kit's model, a DC
* operating point of 10, 20 and 100 um pieces) and 0.3 kOhm of heads. RD, RP and RT are one
* material, so rhigh's -2300 ppm/K cancels in the ratios that set VREF and the trips.
* The layout draws the string as 101 equal units of 61 um (layout/bg_core.py): RD 10, RP 32,
* RT1 50, RT2 8, RT3 1, and two short trim units, 18.6 um in RT1 and 39.8 um in RT2, that
* centre the trips between whole units; interleaved about one centre. The lengths below are
* those sums, and LVS merges the units in series.
.subckt bg_core c1 c2 vb e tt t85 t105 ra rb vdd vss

* ---- Q1: 16 instances of Nx=1, emitters straight on e (IC/16, about 1.7 nA each at 27 C).
* Sixteen, not eight: the kit draws each instance's emitter area with 10% sigma whatever its
* Nx, so the Q2/Q1 area ratio errs by 10% x sqrt(1/16 + 1/32) = 3.1% (dVBE by 0.8 mV at
* 27 C); with 8 and 16 it was 4.3%, and the trip's HBT share fell from about 2.2 to 1.5 C
* sigma (design note 79).
xq1_1 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_2 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_3 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_4 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_5 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_6 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_7 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_8 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_9 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_10 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_11 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_12 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_13 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_14 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_15 c1 vb e vss npn13G2 Nx=1 selft=0
xq1_16 c1 vb e vss npn13G2 Nx=1 selft=0

* ---- Q2: 32 instances of Nx=4 (8x Q1's emitter area in all), emitters on e2 above RD.
* Units of Nx=4 rather than 16 of Nx=8: twice the instances at the same emitter area
* (sqrt(1/16 + 1/32) on the ratio against sqrt(1/16 + 1/16)).
xq2_1 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_2 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_3 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_4 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_5 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_6 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_7 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_8 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_9 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_10 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_11 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_12 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_13 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_14 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_15 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_16 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_17 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_18 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_19 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_20 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_21 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_22 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_23 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_24 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_25 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_26 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_27 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_28 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_29 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_30 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_31 c2 vb e2 vss npn13G2 Nx=4 selft=0
xq2_32 c2 vb e2 vss npn13G2 Nx=4 selft=0

* ---- Resistor string, rhigh w=0.5u
* RD (10 units, 1.98 MOhm at 27 C typical): IC = dVBE/RD, dVBE = VT ln8 = 54 mV at 27 C
xrd  e2   e    vss rhigh w=0.5u l=610u
* RP (32 units): VPTAT = RP (2 IC + I6) = 0.53 V at 27 C, the PTAT half of a flat VREF.
* 31 units with Q1's 8 instances; Q1's 16 put VBE1 VT ln 2 lower and its slope steeper,
* and 32 keep VREF within 0.4 mV over 0 to 125 C at typ (it was 7.7 mV with 31)
xrp  e    vss  vss rhigh w=0.5u l=RPL
* RT1 (50 units and the 18.6 um trim unit), e -> t105: I6 R = VBE1 at 105 C
xrt1 e    t105 vss rhigh w=0.5u l=RT1L
* RT2 (8 units and the 39.8 um trim unit), t105 -> t85: I6 R = VBE1 at 85 C
xrt2 t105 t85  vss rhigh w=0.5u l=RT2L
* RT3 (1 unit), t85 -> tt: a short head so that M6's drain is not a tap
xrt3 t85  tt   vss rhigh w=0.5u l=61u
* lengths: RP 32 x 61 = 1952 um; RT1 50 x 61 + 18.6 = 3068.6 um, which puts the 105 C tap's
* DC crossing at 105.13 C (typical, schematic); RT2 8 x 61 + 39.8 = 527.8 um, the 85 C tap's
* at 85.13 C. One whole unit moves the 105 C crossing by 2.4 C and the 85 C one by 2.2 C;
* the trim units centre both (design note 79).
.param RPL=1952u RT1L=3068.6u RT2L=527.8u

* ---- Collector-substrate balance (cut-off: base and emitter on vss). At 125 C the kit's
* collector-substrate leakage is 237.1 pA for an Nx=4 device and 87.1 pA for Nx=1 (typical,
* collector at 1 V): Q2 leaks 32 x 237.1 = 7.59 nA out of c2, Q1 16 x 87.1 = 1.39 nA out of
* c1, so c1 gets 26 Nx=4 devices (6.16 nA) and both collectors leak 7.56 to 7.59 nA: the
* mirror stays balanced at 125 C. Nx=4, Q2's own unit, so that the balance tracks Q2's
* collectors over the corners.
xbc1_1 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_2 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_3 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_4 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_5 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_6 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_7 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_8 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_9 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_10 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_11 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_12 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_13 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_14 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_15 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_16 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_17 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_18 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_19 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_20 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_21 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_22 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_23 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_24 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_25 c1 vss vss vss npn13G2 Nx=4 selft=0
xbc1_26 c1 vss vss vss npn13G2 Nx=4 selft=0
* M6 copies m x (IC + the 7.56 nA that leak out of c1), m = 1: tt sinks the same
* 7.59 nA (32 x Nx=4, Q2's collectors' copy) so that only m x IC flows down RT.
xbtt_1 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_2 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_3 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_4 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_5 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_6 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_7 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_8 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_9 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_10 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_11 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_12 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_13 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_14 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_15 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_16 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_17 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_18 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_19 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_20 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_21 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_22 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_23 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_24 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_25 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_26 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_27 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_28 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_29 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_30 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_31 tt vss vss vss npn13G2 Nx=4 selft=0
xbtt_32 tt vss vss vss npn13G2 Nx=4 selft=0

* ---- Leakage replicas, cut off: collector at vdd, base tied to emitter. The
* collector-base leakage is 2.40 pA an emitter at 125 C, whatever the device's Nx: Q1 holds
* 16 emitters and Q2 128, so each set holds 144: 18 x Nx=8 (the leakage follows the
* emitter count, and a wider unit keeps the instances few).
* Set A on ra: the copies of Q1 and Q2, and M5a's source.
xra_1 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_2 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_3 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_4 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_5 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_6 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_7 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_8 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_9 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_10 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_11 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_12 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_13 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_14 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_15 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_16 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_17 vdd ra ra vss npn13G2 Nx=8 selft=0
xra_18 vdd ra ra vss npn13G2 Nx=8 selft=0
* Set B on rb: the same, and M5a's drain.
xrb_1 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_2 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_3 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_4 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_5 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_6 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_7 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_8 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_9 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_10 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_11 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_12 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_13 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_14 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_15 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_16 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_17 vdd rb rb vss npn13G2 Nx=8 selft=0
xrb_18 vdd rb rb vss npn13G2 Nx=8 selft=0
* M5a: M5's size, gate at vdd (off); its drain-well junction copies M5's on vb.
xm5a rb vdd ra vdd sg13_hv_pmos w=0.67u l=40u
.ends bg_core
