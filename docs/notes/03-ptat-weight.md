# 03: VREF rose 25 mV over temperature with the first RP

**Seen.** With RP = rhigh 0.5 um x 2090 um (about 6.2 MOhm), operating points at 0, 27 and
125 C (typical, 2.2 V) gave VREF = 1.0744, 1.0796 and 1.0991 V: the PTAT term too large.

**Cause.** At 3.75 nA an emitter (Q1: 8 instances of Nx = 1 at IC = 30 nA) VBE is only
0.515 V at 27 C, and the kit's ea = 1.056 V with xis = 2.3 gives a VBE slope of about
-1.8 mV/K, less steep than the hand estimate that set RP.

**Fix.** RP = 1880 um (about 5.6 MOhm): VREF = 1.02305 / 1.02292 / 1.02276 V at 0 / 27 /
125 C, vref_var_mv = 0.287 (tempco, typical, schematic).
