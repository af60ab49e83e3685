# Untrimmed trip spread over mismatch

Written by scripts/trip_mismatch.py (`make trip-mismatch`) on 2026-12-26; do not edit by
hand. bg_core from Magic's full extraction of its layout (layout/bg_core.py), every unit its own instance and mismatch draw, the other blocks from their schematics; typical corner (tt, 2.2 V), mismatch samples with
signoff's fixed seeds 1 to 50. The core: Q1 16 x Nx=1 and Q2 32 x Nx=4, M3, M4
and M6 four units of 2.8u/28u each, the replicas and balance devices split about the
pair (design note 79).

Beside it, the same 50 samples of earlier cores:

- the extracted core with Q1 8 x Nx=1 and Q2 16 x Nx=4, one 4u/40u device each for
  M3, M4 and M6 (this report's run of 2026-12-25, committed in 8ae83b5): trip 85.17 C
  mean, 2.62 C sigma and 103.67 C mean, 2.51 C sigma; worst 78.39 and 97.18 C (sample
  7); the taps' crossing alone 2.60 / 2.48 C; outside 6 C: sample 7 at the 85 C
  setting, samples 6, 7 and 15 at the 105 C setting;
- the schematic before the core was drawn (this report's run of 2026-12-25 at commit
  4a97a18: Q1 8 x Nx=1, Q2 8 x Nx=8, the string in five lengths): trip sigma 3.20 /
  3.10 C, worst samples 7.34 and 7.10 C from the setting, the crossing alone 3.17 /
  3.07 C.

Runs:

- `signoff sim signoff/trip_mismatch/witness_therm_trip_mismatch.toml tempco --corner typ --samples 50 -j 8 --out build/trip-mismatch/tempco` (exit 0)
- tempco's decks of samples 1 to 10 run again in plain ngspice, once a mismatch family (build/trip-mismatch/families)
- `signoff sim signoff/trip_mismatch/witness_therm_trip_mismatch.toml offset --corner typ --samples 50 -j 8 --out build/trip-mismatch/offset` (exit 0)

Each sample's trip is its DC tap crossing (tempco: the core with its loop, leakage
compensation, start-up and tap mux, walked in temperature from a true DC point)
moved by the comparator's signed residual after its power-up trim (offset bench),
over the slope of v(tap) - VREF at the crossing: trip = crossing - Vos / slope
(cmp = 1 where v(tap) - VREF + Vos > 0). Sigma is the sample standard deviation
(n - 1); worst is the sample farthest from the setting. Sample k has the same seed
in both benches; on the schematic both drew the same bandgap (design note 16: VREF
at 27 C a constant 0.48 mV apart in each of samples 1 to 10), which was not checked
again on the extracted core.

| figure | 85 C setting | 105 C setting |
|---|---|---|
| trip | 85.09 C mean, 1.54 C sigma | 105.08 C mean, 1.44 C sigma |
| mean from the setting; 3 sigma | +0.09 C; 4.61 C | +0.08 C; 4.33 C |
| worst trip (sample) | 81.71 C (-3.29 C, sample 10) | 101.85 C (-3.15 C, sample 10) |
| samples outside 6 C of the setting | none | none |
| tap crossing alone | 85.09 C mean, 1.54 C sigma | 105.07 C mean, 1.45 C sigma |
| worst crossing (sample) | 81.82 C (sample 10) | 101.95 C (sample 10) |
| residual in degrees, Vos / slope | -0.00 C mean, 0.13 C sigma | -0.01 C mean, 0.14 C sigma |
| slope of v(tap) - VREF | 3.019 mV/C mean, 0.014 sigma | 2.857 mV/C mean, 0.030 sigma |

Residual after trim, trimmed_signed_mv: -0.015 mV mean, 0.404 mV sigma.

The plan's budget for this spread is 2 C sigma: the larger of the two
trips' sigmas, 1.54 C over 50 samples, is within it. The means are
0.09 C from their settings at most, within the plan's 0.5 C. The
crossing alone carries 1.54 / 1.45 C of the spread, the
trimmed comparator 0.13 / 0.14 C: the core's mismatch sets it.
With 50 samples the sigma itself is known to about 10%
(one standard error), the mean to about 0.22 C.

What sets the crossing. The tap crosses VREF where I6 RT = VBE1: I6 is the core's
collector current as M6 copies it, RT the trip segment. The HBTs' share is the kit's
10% emitter-area sigma of each npn13G2 instance, averaged over Q1's 16 and Q2's 32
instances (2.5% and 1.8%, 3.1% on their ratio, which moves dVBE and so I6, and moves
VBE1); the MOS share is M6 against M3 (I6) and M4 against M3 (dVBE); the resistors'
share the string's ratios. Design note 16 split the crossing's sigma of the schematic
of 2026-12-25 (Q1 8 x Nx=1, Q2 8 x Nx=8, M3, M4 and M6 one 4u/40u device each; seeds
1 to 10) into 2.37 / 2.26 C from the HBTs alone, 1.27 / 1.12 C from the MOS devices
alone and 0.30 / 0.29 C from the resistors alone (85 / 105 C).

The same split of this core (samples 1 to 10, tempco's decks of this report run
again in plain ngspice with one family's mismatch sections kept and every other
library at its typical section without mismatch, capacitors too):

| mismatch | 85 C crossing, mean / sigma | 105 C crossing, mean / sigma |
|---|---|---|
| npn13G2 only (emitter area, 10% an instance) | 84.92 / 1.62 C | 104.92 / 1.55 C |
| MOS devices only | 85.25 / 0.23 C | 105.23 / 0.21 C |
| rhigh only | 84.86 / 0.48 C | 104.83 / 0.43 C |
| all (this report's samples 1 to 10) | 85.87 / 1.89 C | 105.77 / 1.76 C |

The three add in power to 1.71 / 1.62 C, against 1.89 / 1.76 C drawn together; a sigma from 10 samples is known to about 24%.

| sample | 85 C crossing | slope | 105 C crossing | slope | Vos | trip 85 | trip 105 |
|---|---|---|---|---|---|---|---|
| 1 | 85.961 C | 3.0207 mV/C | 105.720 C | 2.8972 mV/C | +0.1875 mV | 85.899 C | 105.655 C |
| 2 | 86.791 C | 3.0045 mV/C | 106.635 C | 2.8323 mV/C | +0.1875 mV | 86.729 C | 106.569 C |
| 3 | 86.652 C | 3.0060 mV/C | 106.559 C | 2.8470 mV/C | -0.0625 mV | 86.673 C | 106.581 C |
| 4 | 87.486 C | 3.0040 mV/C | 107.285 C | 2.8294 mV/C | -0.0625 mV | 87.506 C | 107.307 C |
| 5 | 83.878 C | 3.0272 mV/C | 103.902 C | 2.8692 mV/C | +1.0625 mV | 83.527 C | 103.532 C |
| 6 | 87.630 C | 2.9927 mV/C | 107.515 C | 2.8081 mV/C | -0.1875 mV | 87.693 C | 107.582 C |
| 7 | 87.816 C | 3.0040 mV/C | 107.456 C | 2.8542 mV/C | +0.4375 mV | 87.671 C | 107.303 C |
| 8 | 85.398 C | 3.0169 mV/C | 105.416 C | 2.8431 mV/C | +0.4375 mV | 85.253 C | 105.262 C |
| 9 | 85.229 C | 3.0051 mV/C | 105.269 C | 2.8211 mV/C | +0.4375 mV | 85.083 C | 105.114 C |
| 10 | 81.817 C | 3.0389 mV/C | 101.953 C | 2.9002 mV/C | +0.3125 mV | 81.714 C | 101.845 C |
| 11 | 85.145 C | 3.0290 mV/C | 105.088 C | 2.8692 mV/C | -0.4375 mV | 85.290 C | 105.240 C |
| 12 | 82.910 C | 3.0425 mV/C | 103.092 C | 2.8970 mV/C | -0.5625 mV | 83.095 C | 103.286 C |
| 13 | 85.245 C | 3.0351 mV/C | 105.174 C | 2.8732 mV/C | -0.4375 mV | 85.389 C | 105.326 C |
| 14 | 84.698 C | 3.0231 mV/C | 104.735 C | 2.8550 mV/C | -0.5625 mV | 84.884 C | 104.932 C |
| 15 | 86.167 C | 3.0072 mV/C | 106.002 C | 2.8452 mV/C | -0.1875 mV | 86.229 C | 106.068 C |
| 16 | 85.282 C | 3.0098 mV/C | 105.426 C | 2.8170 mV/C | -0.1875 mV | 85.344 C | 105.493 C |
| 17 | 83.161 C | 3.0373 mV/C | 103.128 C | 2.9047 mV/C | -0.5625 mV | 83.346 C | 103.322 C |
| 18 | 86.372 C | 3.0115 mV/C | 106.293 C | 2.8422 mV/C | +0.5625 mV | 86.185 C | 106.095 C |
| 19 | 84.265 C | 3.0218 mV/C | 104.296 C | 2.8890 mV/C | -0.0625 mV | 84.286 C | 104.318 C |
| 20 | 86.990 C | 3.0074 mV/C | 106.837 C | 2.8569 mV/C | +0.1875 mV | 86.927 C | 106.771 C |
| 21 | 86.532 C | 2.9928 mV/C | 106.537 C | 2.8117 mV/C | -0.3125 mV | 86.637 C | 106.648 C |
| 22 | 84.730 C | 3.0183 mV/C | 104.926 C | 2.8461 mV/C | +0.3125 mV | 84.626 C | 104.816 C |
| 23 | 85.409 C | 3.0020 mV/C | 105.590 C | 2.7945 mV/C | -0.6875 mV | 85.638 C | 105.836 C |
| 24 | 84.730 C | 3.0297 mV/C | 104.774 C | 2.8756 mV/C | +0.4375 mV | 84.585 C | 104.622 C |
| 25 | 87.438 C | 3.0052 mV/C | 107.388 C | 2.8068 mV/C | -0.3125 mV | 87.542 C | 107.499 C |
| 26 | 84.382 C | 3.0232 mV/C | 104.249 C | 2.8917 mV/C | +0.3125 mV | 84.279 C | 104.141 C |
| 27 | 84.057 C | 3.0267 mV/C | 104.163 C | 2.8740 mV/C | +0.3125 mV | 83.954 C | 104.054 C |
| 28 | 85.186 C | 3.0379 mV/C | 104.863 C | 2.9102 mV/C | +0.3125 mV | 85.083 C | 104.756 C |
| 29 | 86.654 C | 3.0130 mV/C | 106.603 C | 2.8491 mV/C | +0.0625 mV | 86.633 C | 106.581 C |
| 30 | 84.441 C | 3.0222 mV/C | 104.541 C | 2.8347 mV/C | -0.1875 mV | 84.503 C | 104.607 C |
| 31 | 81.875 C | 3.0389 mV/C | 102.042 C | 2.8870 mV/C | -0.0625 mV | 81.895 C | 102.064 C |
| 32 | 87.254 C | 3.0020 mV/C | 107.029 C | 2.8396 mV/C | -0.0625 mV | 87.275 C | 107.051 C |
| 33 | 82.226 C | 3.0345 mV/C | 102.318 C | 2.9031 mV/C | -0.4375 mV | 82.370 C | 102.469 C |
| 34 | 82.517 C | 3.0371 mV/C | 102.754 C | 2.8716 mV/C | -0.4375 mV | 82.661 C | 102.906 C |
| 35 | 85.271 C | 3.0166 mV/C | 105.181 C | 2.8758 mV/C | -0.1875 mV | 85.333 C | 105.246 C |
| 36 | 87.084 C | 3.0075 mV/C | 106.774 C | 2.8478 mV/C | -0.6875 mV | 87.312 C | 107.015 C |
| 37 | 84.159 C | 3.0345 mV/C | 104.130 C | 2.8888 mV/C | +0.4375 mV | 84.015 C | 103.979 C |
| 38 | 84.502 C | 3.0196 mV/C | 104.594 C | 2.8556 mV/C | -0.4375 mV | 84.647 C | 104.747 C |
| 39 | 85.426 C | 3.0168 mV/C | 105.374 C | 2.8676 mV/C | +0.3125 mV | 85.322 C | 105.265 C |
| 40 | 85.535 C | 3.0088 mV/C | 105.493 C | 2.8239 mV/C | -0.4375 mV | 85.681 C | 105.648 C |
| 41 | 84.142 C | 3.0220 mV/C | 104.245 C | 2.8474 mV/C | +0.4375 mV | 83.998 C | 104.091 C |
| 42 | 83.900 C | 3.0282 mV/C | 103.978 C | 2.8686 mV/C | -0.1875 mV | 83.962 C | 104.043 C |
| 43 | 85.850 C | 2.9961 mV/C | 106.002 C | 2.8167 mV/C | -0.1875 mV | 85.913 C | 106.069 C |
| 44 | 83.027 C | 3.0462 mV/C | 103.132 C | 2.9123 mV/C | -0.5625 mV | 83.211 C | 103.325 C |
| 45 | 84.038 C | 3.0247 mV/C | 104.075 C | 2.8717 mV/C | +0.3125 mV | 83.934 C | 103.966 C |
| 46 | 85.103 C | 3.0145 mV/C | 105.067 C | 2.8443 mV/C | +0.4375 mV | 84.958 C | 104.913 C |
| 47 | 85.316 C | 3.0154 mV/C | 105.143 C | 2.8731 mV/C | +0.4375 mV | 85.170 C | 104.991 C |
| 48 | 86.496 C | 3.0063 mV/C | 106.384 C | 2.8354 mV/C | -0.1875 mV | 86.558 C | 106.450 C |
| 49 | 85.268 C | 3.0170 mV/C | 105.312 C | 2.8281 mV/C | +0.4375 mV | 85.123 C | 105.157 C |
| 50 | 82.956 C | 3.0281 mV/C | 103.095 C | 2.8546 mV/C | -0.4375 mV | 83.100 C | 103.248 C |
