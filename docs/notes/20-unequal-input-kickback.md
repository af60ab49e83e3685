# 20: unequal source impedances turned kickback into an offset that calibration cannot see

**Seen.** Offset decisions at typ, 27 C, no mismatch, plain ngspice runs of the offset bench's
decks with a temporary bias stand-in (VREF behind 1 MOhm, 10 nA and 2 nA sourced into the bias
pins). With inn fed from VREF through 4 MOhm and 0.15 pF, and inp from the tap (17.8 MOhm,
1 pF), the threshold with the tap selected was -0.59 mV (offset +0.59 mV), while with the
inputs shorted (calibration) the first decision gave cmp = 0, an offset below 0. The trim
search then corrects an offset of the wrong sign, leaving about 1 mV after trim.

**Cause.** At the clock edge the tail node falls and pulls both inputs down through the input
pair's gate-source capacitance; during integration p and q fall and pull them down through
the gate-drain overlap. The charge is nearly equal on both sides, but 1 pF on inp against
0.15 pF on inn, and 17.8 MOhm against 4 MOhm to restore them, gave a differential kick of
about 0.7 mV within the integration window (inn -1.8 mV, inp -2.5 mV at 12 us). In
calibration the two inputs are one node and the kick is common mode.

**Fix.** tapmux: the isolation resistor is 17 MOhm (rhigh, 12,600 squares), equal to the taps'
Thevenin resistance (RP + RT: 16 to 17.5 MOhm), and inn's hold capacitor is 1 pF like inp's.
The kick is then common mode in operation too: the raw offset with the tap selected and the
first calibration decision agree in sign (threshold +0.31 mV, calibration cmp = 0), and the
residual after the half unit was 0.14 mV in the same stand-in run. VB still sees the kick
only through 17 MOhm.
