* tapmux: selects the trip tap onto the comparator's held input, isolates VREF, and
* shorts the two inputs during calibration (2.2 V domain, sg13_hv devices).
*   t85, t105 : the bandgap string's taps (high impedance, about 15-20 MOhm Thevenin)
*   vb        : VREF; reaches inn through an rhigh isolation resistor only, equal to
*               the taps' Thevenin resistance, so inp and inn see the same RC
*   inp, inn  : comparator inputs, each with a cap_cmim hold capacitor
*   en85/en85b, en105/en105b : one-hot tap enables (both off during calibration)
*   cal/calb  : calibration gate inp-inn
* Gates are minimum size: their drain junctions and off leakage sit on nodes of
* 10-20 MOhm source impedance, and at 125 C every pA is 0.02-0.05 mV of error.
.subckt tapmux t85 t105 vb inp inn en85 en85b en105 en105b cal calb vdd vss

* T85 -> inp transmission gate (hv minimum length; both polarities so the gate
* conducts at 1.0-1.1 V with VGS of about 1.1 V on either device)
Xn85  t85  en85  inp  vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xp85  t85  en85b inp  vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1

* T105 -> inp transmission gate (same as T85)
Xn105 t105 en105  inp vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xp105 t105 en105b inp vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1

* Calibration gate inp - inn: closed with both taps open, so inp and inn both
* settle to VREF through the isolation resistor (2 pF x 17 MOhm: 35 us)
Xncal inp cal  inn vss sg13_hv_nmos w=0.3u l=0.45u ng=1
Xpcal inp calb inn vdd sg13_hv_pmos w=0.3u l=0.4u  ng=1

* Isolation resistor VREF -> inn: 17 MOhm (rhigh, 0.5 um wide, 12,600 squares), the
* taps' Thevenin resistance (RP + RT to t85/t105: 16-17.5 MOhm). It keeps the kickback
* and the hold capacitance off the bandgap loop (R1), and with equal hold capacitors
* it gives inn the same kickback response as inp: with 4 MOhm and 0.15 pF on inn, the
* clock and integration kickback left about 1 mV more on inp than on inn, an offset
* the calibration (inputs shorted) cannot see.
Xriso vb inn vss rhigh w=0.5u l=200u b=28

* Hold capacitors: 1 pF on each input (26 x 26 um): the kickback of a decision
* (a few fC, mostly common mode) moves both alike by a few mV and each resistor
* restores it within 17 us
Xcinp inp vss cap_cmim w=26u l=26u
Xcinn inn vss cap_cmim w=26u l=26u

* estimated wire loads
Cwinp inp vss 3f
Cwinn inn vss 3f
.ends tapmux
