* tapmux: selects the trip tap, isolates VREF, holds both comparator inputs while the
* comparator evaluates, and shorts the two inputs at VREF during calibration (2.2 V
* domain, sg13_hv devices).
*   t85, t105 : the bandgap string's taps (high impedance, about 15-20 MOhm Thevenin)
*   vb        : VREF; reaches vi through an rhigh isolation resistor only, equal to the
*               taps' Thevenin resistance (inn's capacitance is larger than inp's: see
*               the capacitors below)
*   inp, inn  : comparator inputs, each with a small cap_cmim hold capacitor
*   en85/en85b, en105/en105b : one-hot tap enables onto ts (both off during calibration)
*   cal/calb  : calibration: vi onto ts, so both inputs track VREF through riso
*   trk/trkb  : track (1) or hold (0); from clkgen: the inputs hold from before the
*               comparator evaluates until after it has reset
*
*   t85 --Ct--+--T85--+               +-- Ch -- vss
*   t105 -Ct--+--T105-+-- ts --TRKP-- inp
*   vb --riso-- vi ----+--CAL-+
*               |  Cvi  +------TRKN-- inn -- Ch -- vss
*
* Why it holds (design note on the comparator's kickback): the StrongARM pulls its gates
* down as it evaluates and up as it resets, some 10 fC each way. With the inputs tied to
* the string and to VREF through 17 MOhm, that charge flowed into the string and into VB
* every cycle (a 10 mV ripple on VREF). With the track switches open while the comparator
* works, it stays on Ch and returns as the comparator resets.
* Why Ct and Cvi are large and Ch small (design note on the tap's connection): a switch
* that closes shares Ch's charge with the node behind it. At the end of calibration Ch of
* inp is at VREF and the tap is up to 0.32 V away; the charge it takes from the string
* (Ch x 0.32 V) pulls on RP and so on VREF. With Ch = 0.25 pF against Ct = 1 pF the
* tap moves by a fifth of that and recovers in 17 MOhm x 1.25 pF = 21 us. Ct sits on the
* string always, so the tap's own voltage never changes with the switches.
* Why Ct is no larger (design note on the tap charge at start-up): at start-up the string
* charges both Ct and inp's Ch from M6's I6 alone (19 nA at slow 0 C), and VREF lacks
* RP x the current that still goes into them. With 2 pF each the charge was 3.2 pC at slow
* and the held start settled in 499 us of its 500 us row; with 1 pF, 332 us. Smaller still
* trades the ramp start for it: after the power-up overshoot (design note 08) VREF comes in
* from above, and at slow vref_settle read 289 / 404 / 412.5 us with 2 / 1 / 0.75 pF, and
* with 0.75 pF the kick bench at slow stopped on 'timestep too small' (design note 72).
* Gates are small: their drain junctions and off leakage sit on nodes of 10-20 MOhm
* source impedance, and at 125 C every pA is 0.02-0.05 mV of error.
.subckt tapmux t85 t105 vb inp inn en85 en85b en105 en105b cal calb trk trkb vdd vss

* T85 -> ts and T105 -> ts transmission gates (hv minimum length; both polarities so the
* gate conducts at 0.8-1.2 V with a VGS of about 1.1 V on either device)
Xn85  t85  en85  ts vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xp85  t85  en85b ts vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1
Xn105 t105 en105  ts vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xp105 t105 en105b ts vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1

* Calibration gate vi -> ts: closed with both taps open, so inp tracks VREF through riso
* and the same track switch as in operation
Xncal vi cal  ts vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xpcal vi calb ts vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1

* Track switches, one each side, equal so that their charge injection is common mode
Xntp ts trk  inp vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xptp ts trkb inp vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1
Xntn vi trk  inn vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xptn vi trkb inn vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1

* Isolation resistor VREF -> vi: 17 MOhm (rhigh, 0.5 um wide, 12,600 squares), the taps'
* Thevenin resistance (RP + RT to t85/t105: 16-17.5 MOhm)
Xriso vb vi vss rhigh w=0.5u l=200u b=28

* Tap-side capacitors 1 pF each (25.8 x 25.8 um), always on the string: four times Ch, so
* a tap's connection moves it by a fifth of its distance from VREF, and small enough for the
* string to charge them at start-up (the held start at slow in 332 us against 499 us with
* 2 pF; above). vi's capacitor 2 pF (36.5 x 36.5 um):
* a smaller one started the core later in the held start at slow (458.6 us with 1 pF on vi
* and on the taps, against 341.6 us with 1 pF on the taps alone); inn's RC is then about
* twice inp's. inp and inn's hold capacitors 0.25 pF each (13 x 13 um)
Xct85  t85  vss cap_cmim w=25.8u l=25.8u
Xct105 t105 vss cap_cmim w=25.8u l=25.8u
Xcvi   vi   vss cap_cmim w=36.5u l=36.5u
Xcinp  inp  vss cap_cmim w=13u l=13u
Xcinn  inn  vss cap_cmim w=13u l=13u

* estimated wire loads
Cwts ts  vss 2f
Cwvi vi  vss 2f
Cwinp inp vss 3f
Cwinn inn vss 3f
.ends tapmux
