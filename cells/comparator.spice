* comparator: current-starved StrongARM with signed current trim, NAND SR latch and
* a valid bit (2.2 V domain, sg13_hv devices only).
* Evaluates while clk is high, resets (all four internal nodes to vdd) while clk is low.
*   out = 1 when v(inp) - v(inn) + Vos + s*k*step (+ s*step/2 when calb = 1) > 0,
*   s = +1 for trs = 1, -1 for trs = 0, k = tr4..tr0 (binary, tr4 the MSB).
*   vld = xp XOR xn: 0 while both StrongARM outputs are precharged, 1 once one has fallen.
* Output latch: SR, behind one current-starved inverter on each StrongARM output.
* ib_cmp (about 10 nA at 27 C) and ib_trim (about 2 nA) are sourced INTO their pins
* by the bandgap's PTAT mirror; each pin holds a diode-connected NMOS.
* clkb is not used inside: every clocked device here needs clk's polarity only.
.subckt comparator inp inn clk clkb tr0 tr1 tr2 tr3 tr4 trs calb ib_cmp ib_trim
+ out outb vld vdd vss

*** tail bias: diode on ib_cmp, tail copies it 1:1 (weak inversion, long for output resistance)
Xdcmp  ib_cmp ib_cmp vss vss sg13_hv_nmos w=2u l=4u ng=1
* 1 pF of cap_cmim (26 x 26 um) on the bias line: the tail, the starved inverters' and the
* latch's returns hang on it, and their drains swing rail to rail at the clock edge and
* during regeneration; without it the kicks reached the bandgap's mirror through the bias
* PMOS and stopped decisions with 'timestep too small' in the core's npn13G2 (note 27).
* It charges in about 50 us from ib_cmp at start-up.
Xccmp  ib_cmp vss cap_cmim w=26u l=26u
Xtail  tb     ib_cmp vss vss sg13_hv_nmos w=2u l=4u ng=1
* clock switch above the mirror: the tail draws its 10 nA only while clk is high
Xclk   tl     clk    tb  vss sg13_hv_nmos w=1u l=0.45u ng=1

*** input pair: 6 x 2 um each, sigma(dVT) = 7 mV*um/sqrt(12 um2) = 2.0 mV a device,
*** 2.9 mV for the pair; weak inversion at 5 nA each (gm of about 0.15 uS)
Xm1 p  inp tl vss sg13_hv_nmos w=6u l=2u ng=1
Xm2 q  inn tl vss sg13_hv_nmos w=6u l=2u ng=1

*** regenerative latch: NMOS 2 x 2 um (its offset is divided by the integration gain),
*** PMOS 1 x 2 um (turns on last, least weight in the offset)
Xm3 xp xn p  vss sg13_hv_nmos w=2u l=2u ng=1
Xm4 xn xp q  vss sg13_hv_nmos w=2u l=2u ng=1
Xm5 xp xn vdd vdd sg13_hv_pmos w=1u l=2u ng=1
Xm6 xn xp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

*** reset: all four nodes to vdd while clk is low (minimum devices, only charge flows)
Xr1 p  clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
Xr2 q  clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
Xr3 xp clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
Xr4 xn clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

*** trim bias: diode on ib_trim, the sinks' gate line; the unit sink is 1/12 of it (about
*** 0.17 nA at 27 C). The step is unit / gm of an input device, so it grows as n*UT with
*** temperature (IC and the tail both scale as T/R); 1/12 gives 0.89 mV at ss, 0 C,
*** 1.00 mV at tt, 27 C and 1.38 mV at ff, 125 C (offset bench; with 1/9: 1.19 and 1.77 mV).
*** Units are separate instances (one mismatch draw each), 1 x 8 um: sigma of a unit
*** about 6% in weak inversion.
*** The sink drains sit on p and q, whose fall during integration couples through their
*** gate-drain overlap onto this line; 1 pF of cap_cmim (26 x 26 um) holds it within a few
*** mV (the same in calibration and in operation, so it acts as a small gain error of the
*** step). At start-up it charges from ib_trim alone, which is slow in the cold: the review
*** of the drawn core (finding D3, ss, 2.0 V, 0 C) found one unit at 37%, 84% and 97.7% of
*** its final 114 pA at the search's sign, bit 4 and bit 3 decisions (650, 750, 850 us),
*** against 99.98% by 650 us at typical. Open: signoff/pending, trim-settling.
Xdtrim ib_trim ib_trim vss vss sg13_hv_nmos w=1u l=8u ng=1 m=12
Xctrim ib_trim vss cap_cmim w=26u l=26u

*** Two identical sink banks: bank A's drains on p (trs = 1: acts as +k steps),
*** bank B's on q (trs = 0: -k steps). Both banks always load p and q alike; a bit is
*** switched in at the sink's source, and each bank's return goes through trs (or its
*** inverse) and clk, so no trim current flows while the nodes are precharged.
*** The bit, half-unit and trs switches are 0.3 x 2 um: at ff, 125 C a 0.5 x 0.45 um
*** switch leaks 35 pA when off, and the six off switches of the selected bank at code 0
*** moved the offset by 0.26 mV with the bank (0.51 mV from trs = 0 to trs = 1), so the
*** first decision of the search saw another offset than the trimmed bank; 0.3 x 2 um
*** leaks 3.4 pA (note 25). On-resistance is no concern at tens of nA.
* bank A on p
Xsa0_0 p ib_trim sa0 vss sg13_hv_nmos w=1u l=8u ng=1
Xwa0 sa0 tr0 fa vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsa1_0 p ib_trim sa1 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa1_1 p ib_trim sa1 vss sg13_hv_nmos w=1u l=8u ng=1
Xwa1 sa1 tr1 fa vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsa2_0 p ib_trim sa2 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa2_1 p ib_trim sa2 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa2_2 p ib_trim sa2 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa2_3 p ib_trim sa2 vss sg13_hv_nmos w=1u l=8u ng=1
Xwa2 sa2 tr2 fa vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsa3_0 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa3_1 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa3_2 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa3_3 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa3_4 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa3_5 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa3_6 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa3_7 p ib_trim sa3 vss sg13_hv_nmos w=1u l=8u ng=1
Xwa3 sa3 tr3 fa vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsa4_0 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_1 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_2 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_3 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_4 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_5 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_6 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_7 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_8 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_9 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_10 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_11 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_12 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_13 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_14 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsa4_15 p ib_trim sa4 vss sg13_hv_nmos w=1u l=8u ng=1
Xwa4 sa4 tr4 fa vss sg13_hv_nmos w=0.3u l=2u ng=1
* half unit: one device of 2.2 times the unit's length, in with calb (1 x 16 um gave
* 0.53 of a step at tt, 27 C and 0.56 at ff, 125 C: the long device's threshold is a
* little lower than the unit's)
Xsah p ib_trim sah vss sg13_hv_nmos w=1u l=17.5u ng=1
Xwah sah calb fa vss sg13_hv_nmos w=0.3u l=2u ng=1
Xga fa trs ga vss sg13_hv_nmos w=0.3u l=2u ng=1
Xca ga clk vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* bank B on q
Xsb0_0 q ib_trim sb0 vss sg13_hv_nmos w=1u l=8u ng=1
Xwb0 sb0 tr0 fb vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsb1_0 q ib_trim sb1 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb1_1 q ib_trim sb1 vss sg13_hv_nmos w=1u l=8u ng=1
Xwb1 sb1 tr1 fb vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsb2_0 q ib_trim sb2 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb2_1 q ib_trim sb2 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb2_2 q ib_trim sb2 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb2_3 q ib_trim sb2 vss sg13_hv_nmos w=1u l=8u ng=1
Xwb2 sb2 tr2 fb vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsb3_0 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb3_1 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb3_2 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb3_3 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb3_4 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb3_5 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb3_6 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb3_7 q ib_trim sb3 vss sg13_hv_nmos w=1u l=8u ng=1
Xwb3 sb3 tr3 fb vss sg13_hv_nmos w=0.3u l=2u ng=1
Xsb4_0 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_1 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_2 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_3 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_4 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_5 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_6 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_7 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_8 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_9 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_10 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_11 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_12 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_13 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_14 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xsb4_15 q ib_trim sb4 vss sg13_hv_nmos w=1u l=8u ng=1
Xwb4 sb4 tr4 fb vss sg13_hv_nmos w=0.3u l=2u ng=1
* half unit: as bank A's (1 x 17.5 um)
Xsbh q ib_trim sbh vss sg13_hv_nmos w=1u l=17.5u ng=1
Xwbh sbh calb fb vss sg13_hv_nmos w=0.3u l=2u ng=1
Xgb fb trsn gb vss sg13_hv_nmos w=0.3u l=2u ng=1
Xcb gb clk vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* trs inverter for bank B's select (long devices: trs is static)
Xitn trsn trs vss vss sg13_hv_nmos w=0.3u l=1u ng=1
Xitp trsn trs vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1

*** Output stage. xp and xn fall at tail-limited speed (about 4 us through mid-rail), and
*** plain gates on them drew up to 11 uA of shoot-through: 11 pC a decision, 110 nA at
*** 10 kHz. So each sees one current-starved inverter first: its NMOS returns through a
*** 2 x 4 um copy of the tail bias (10 nA), so the shoot-through is at most 10 nA, and its
*** output (ip = not xp, in = not xn) switches sharply once the PMOS turns on.
*** One inverter on each side: equal loads on xp and xn.
Xsip ip xp vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xsin ip xp sp  vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xsil sp ib_cmp vss vss sg13_hv_nmos w=2u l=4u ng=1
Xsnp in xn vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xsnn in xn sn  vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xsnl sn ib_cmp vss vss sg13_hv_nmos w=2u l=4u ng=1

*** The latch returns its NMOS through a 4 x 4 um copy of the tail bias (20 nA), and the
*** XOR through another: the starved inverters' outputs fall at 10 nA, and the
*** shoot-through of the gates behind them (up to 15 uA, 2.7 pC a reset) is held to 20 nA
*** a return. Falling edges of out, outb and vld take about 0.5 us into the level shifters.
*** One return for both made them fight over its node as the latch flipped and the XOR's
*** middle gates switched at once, and at slow the transient stopped there on 'timestep
*** too small' (design note 65); each now has its own.
Xgl sg ib_cmp vss vss sg13_hv_nmos w=4u l=4u ng=1
Xglx sgx ib_cmp vss vss sg13_hv_nmos w=4u l=4u ng=1

*** SR latch of two NOR gates (set by ip, reset by in; both 0 while precharged: hold).
*** xp falls first when inp > inn: ip = 1, outb = 0, out = 1. The NOR on the active-high
*** ip and in is the NAND latch on xp and xn with the inversion taken into the starved stage.
Xl1na out in sg vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xl1nb out outb sg vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xl1pa l1m in vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xl1pb out outb l1m vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xl2na outb ip sg vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xl2nb outb out sg vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xl2pa l2m ip vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xl2pb outb out l2m vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

*** vld = ip XOR in (= xp XOR xn) from four NANDs: 0 while both are precharged, 1 once one
*** side has fallen, 0 again if both ever fell (no valid decision)
Xx1na xa ip x1m vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx1nb x1m in sgx vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx1pa xa ip vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xx1pb xa in vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xx2na xb ip x2m vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx2nb x2m xa sgx vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx2pa xb ip vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xx2pb xb xa vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xx3na xc in x3m vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx3nb x3m xa sgx vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx3pa xc in vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xx3pb xc xa vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xx4na vld xb x4m vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx4nb x4m xc sgx vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xx4pa vld xb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
Xx4pb vld xc vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
* estimated wire loads
Cwp  p  vss 2f
Cwq  q  vss 2f
Cwxp xp vss 2f
Cwxn xn vss 2f
Cwip ip vss 1f
Cwin in vss 1f
Cwo  out vss 3f
Cwob outb vss 3f
Cwv  vld vss 3f
Cwsg sg vss 2f
Cwsgx sgx vss 2f
.ends comparator
