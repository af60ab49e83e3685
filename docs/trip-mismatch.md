# Untrimmed trip spread over mismatch

Written by scripts/trip_mismatch.py (`make trip-mismatch`) on 2026-12-25; do not edit by
hand. bg_core from Magic's full extraction of its layout (layout/bg_core.py), every unit its own instance and mismatch draw, the other blocks from their schematics; typical corner (tt, 2.2 V), mismatch samples with
signoff's fixed seeds 1 to 50.

Beside it, the same 50 samples on the schematic before the core was drawn (this
report's run of 2026-12-25 at commit 4a97a18: Q2 as 8 x Nx=8, the string in five
lengths): trip sigma 3.20 / 3.10 C at the 85 / 105 C settings, worst samples 7.34 and
7.10 C from the setting, the taps' crossing alone 3.17 / 3.07 C.

Runs:

- `signoff sim signoff/trip_mismatch/witness_therm_trip_mismatch.toml tempco --corner typ --samples 50 -j 8 --out build/trip-mismatch/tempco` (exit 0)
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
| trip | 85.17 C mean, 2.62 C sigma | 103.67 C mean, 2.51 C sigma |
| worst trip (sample) | 78.39 C (-6.61 C, sample 7) | 97.18 C (-7.82 C, sample 7) |
| tap crossing alone | 85.16 C mean, 2.60 C sigma | 103.66 C mean, 2.48 C sigma |
| worst crossing (sample) | 78.37 C (sample 7) | 97.15 C (sample 7) |
| residual in degrees, Vos / slope | -0.01 C mean, 0.12 C sigma | -0.01 C mean, 0.13 C sigma |
| slope of v(tap) - VREF | 3.017 mV/C mean, 0.024 sigma | 2.874 mV/C mean, 0.035 sigma |

Residual after trim, trimmed_signed_mv: -0.025 mV mean, 0.376 mV sigma.

The plan's budget for this spread is 2 C sigma: the larger of the two
trips' sigmas, 2.62 C over 50 samples, is over it. The crossing alone
carries 2.60 / 2.48 C of it, the trimmed comparator
0.12 / 0.13 C: the core's mismatch sets the spread.
With 50 samples the sigma itself is known to about 10%
(one standard error).

What sets the crossing (design note 16). The tap crosses VREF where I6 RT = VBE1:
I6 is the core's collector current as M6 copies it, RT the trip segment. Split by the
kit's mismatch families (design note 16: tempco, typical, seeds 1 to 10 with one
family's mismatch at a time, 2026-12-25, the schematic of the time, with Q2 as 8 x
Nx=8; it is now 16 x Nx=4, design note 73), the crossing's sigma was 2.37 /
2.26 C from the HBTs alone, 1.27 / 1.12 C from the MOS devices alone and 0.30 / 0.29 C
from the resistors alone (85 / 105 C). The HBTs' share is the kit's 10% emitter-area
sigma of each instance, averaged over Q1's 8 and Q2's 8 instances only (3.5% each, 5%
on their ratio, which moves dVBE and so I6, and moves VBE1). The MOS share fits M6
against M3, one 4u/40u device each (about 1% sigma): M6 1% wider moves the crossings
by -1.34 / -1.31 C (no mismatch); M4 against M3 moves dVBE too. More instances of
Q1 and Q2, and a larger M3, M4 and M6, would lower each share as the square root of
their count or area.

| sample | 85 C crossing | slope | 105 C crossing | slope | Vos | trip 85 | trip 105 |
|---|---|---|---|---|---|---|---|
| 1 | 84.133 C | 3.0282 mV/C | 102.584 C | 2.9066 mV/C | -0.3125 mV | 84.236 C | 102.692 C |
| 2 | 84.177 C | 3.0397 mV/C | 102.550 C | 2.9095 mV/C | -0.4375 mV | 84.321 C | 102.700 C |
| 3 | 83.309 C | 3.0260 mV/C | 101.795 C | 2.8880 mV/C | -0.5625 mV | 83.495 C | 101.990 C |
| 4 | 82.640 C | 3.0428 mV/C | 101.285 C | 2.9093 mV/C | -0.1875 mV | 82.702 C | 101.349 C |
| 5 | 86.315 C | 2.9942 mV/C | 104.876 C | 2.8475 mV/C | -0.4375 mV | 86.461 C | 105.030 C |
| 6 | 79.980 C | 3.0675 mV/C | 98.839 C | 2.9207 mV/C | +0.1875 mV | 79.918 C | 98.774 C |
| 7 | 78.366 C | 3.0739 mV/C | 97.155 C | 2.9415 mV/C | -0.0625 mV | 78.387 C | 97.176 C |
| 8 | 88.965 C | 2.9839 mV/C | 107.381 C | 2.8162 mV/C | -0.1875 mV | 89.028 C | 107.448 C |
| 9 | 86.305 C | 3.0231 mV/C | 104.616 C | 2.8946 mV/C | +0.3125 mV | 86.202 C | 104.508 C |
| 10 | 86.079 C | 3.0029 mV/C | 104.467 C | 2.8693 mV/C | -1.0625 mV | 86.433 C | 104.837 C |
| 11 | 85.035 C | 3.0167 mV/C | 103.489 C | 2.8862 mV/C | +0.1875 mV | 84.973 C | 103.424 C |
| 12 | 90.382 C | 2.9642 mV/C | 108.815 C | 2.7957 mV/C | +0.0625 mV | 90.361 C | 108.793 C |
| 13 | 87.991 C | 2.9863 mV/C | 106.302 C | 2.8504 mV/C | +0.1875 mV | 87.929 C | 106.236 C |
| 14 | 88.166 C | 3.0123 mV/C | 106.414 C | 2.8673 mV/C | +0.4375 mV | 88.021 C | 106.261 C |
| 15 | 79.648 C | 3.0582 mV/C | 98.296 C | 2.9270 mV/C | +0.0625 mV | 79.628 C | 98.275 C |
| 16 | 85.238 C | 3.0266 mV/C | 103.792 C | 2.8805 mV/C | +0.3125 mV | 85.134 C | 103.684 C |
| 17 | 84.053 C | 3.0149 mV/C | 102.700 C | 2.8693 mV/C | -0.0625 mV | 84.074 C | 102.722 C |
| 18 | 84.689 C | 3.0223 mV/C | 103.157 C | 2.8872 mV/C | -0.1875 mV | 84.751 C | 103.222 C |
| 19 | 84.110 C | 3.0213 mV/C | 102.522 C | 2.9027 mV/C | -0.1875 mV | 84.172 C | 102.587 C |
| 20 | 87.076 C | 3.0012 mV/C | 105.343 C | 2.8657 mV/C | +0.4375 mV | 86.930 C | 105.190 C |
| 21 | 85.207 C | 3.0317 mV/C | 103.690 C | 2.8963 mV/C | -0.3125 mV | 85.310 C | 103.798 C |
| 22 | 83.800 C | 3.0132 mV/C | 102.557 C | 2.8792 mV/C | -0.3125 mV | 83.904 C | 102.666 C |
| 23 | 84.885 C | 3.0197 mV/C | 103.474 C | 2.8817 mV/C | +0.0625 mV | 84.865 C | 103.452 C |
| 24 | 85.254 C | 3.0003 mV/C | 103.817 C | 2.8476 mV/C | +0.0625 mV | 85.233 C | 103.795 C |
| 25 | 85.326 C | 3.0152 mV/C | 103.813 C | 2.8592 mV/C | +0.0625 mV | 85.305 C | 103.791 C |
| 26 | 86.807 C | 3.0058 mV/C | 105.143 C | 2.8700 mV/C | -0.5625 mV | 86.994 C | 105.339 C |
| 27 | 87.325 C | 3.0015 mV/C | 105.721 C | 2.8418 mV/C | -0.4375 mV | 87.470 C | 105.875 C |
| 28 | 85.535 C | 3.0205 mV/C | 103.954 C | 2.8948 mV/C | +0.1875 mV | 85.473 C | 103.889 C |
| 29 | 85.708 C | 3.0139 mV/C | 104.212 C | 2.8818 mV/C | -0.5625 mV | 85.895 C | 104.407 C |
| 30 | 88.010 C | 2.9918 mV/C | 106.378 C | 2.8388 mV/C | -0.4375 mV | 88.156 C | 106.532 C |
| 31 | 89.804 C | 2.9718 mV/C | 108.134 C | 2.8050 mV/C | +0.1875 mV | 89.741 C | 108.067 C |
| 32 | 84.457 C | 3.0385 mV/C | 102.870 C | 2.9167 mV/C | +0.4375 mV | 84.313 C | 102.720 C |
| 33 | 88.966 C | 2.9869 mV/C | 107.258 C | 2.8360 mV/C | +0.0625 mV | 88.945 C | 107.236 C |
| 34 | 89.486 C | 2.9738 mV/C | 107.937 C | 2.7824 mV/C | -0.5625 mV | 89.675 C | 108.139 C |
| 35 | 81.632 C | 3.0378 mV/C | 100.359 C | 2.9057 mV/C | +0.6875 mV | 81.406 C | 100.122 C |
| 36 | 82.125 C | 3.0478 mV/C | 100.687 C | 2.9264 mV/C | +0.3125 mV | 82.022 C | 100.580 C |
| 37 | 87.674 C | 3.0036 mV/C | 106.026 C | 2.8514 mV/C | -0.1875 mV | 87.736 C | 106.092 C |
| 38 | 85.688 C | 3.0135 mV/C | 104.102 C | 2.8644 mV/C | -0.6875 mV | 85.916 C | 104.342 C |
| 39 | 80.690 C | 3.0428 mV/C | 99.624 C | 2.8993 mV/C | +0.3125 mV | 80.587 C | 99.517 C |
| 40 | 85.136 C | 3.0266 mV/C | 103.587 C | 2.8761 mV/C | +0.4375 mV | 84.992 C | 103.435 C |
| 41 | 84.338 C | 3.0278 mV/C | 103.108 C | 2.8759 mV/C | +0.4375 mV | 84.193 C | 102.956 C |
| 42 | 83.688 C | 3.0388 mV/C | 102.213 C | 2.8948 mV/C | +0.3125 mV | 83.585 C | 102.105 C |
| 43 | 85.551 C | 3.0159 mV/C | 103.982 C | 2.8700 mV/C | +0.5625 mV | 85.365 C | 103.786 C |
| 44 | 86.366 C | 2.9970 mV/C | 104.893 C | 2.8411 mV/C | +0.1875 mV | 86.303 C | 104.827 C |
| 45 | 85.481 C | 3.0033 mV/C | 103.944 C | 2.8735 mV/C | +0.1875 mV | 85.418 C | 103.879 C |
| 46 | 86.535 C | 2.9946 mV/C | 105.062 C | 2.8565 mV/C | -0.0625 mV | 86.556 C | 105.084 C |
| 47 | 81.485 C | 3.0501 mV/C | 100.168 C | 2.9238 mV/C | -0.0625 mV | 81.505 C | 100.189 C |
| 48 | 84.100 C | 3.0296 mV/C | 102.582 C | 2.8932 mV/C | -0.1875 mV | 84.162 C | 102.647 C |
| 49 | 83.662 C | 3.0208 mV/C | 102.409 C | 2.8528 mV/C | +0.4375 mV | 83.517 C | 102.256 C |
| 50 | 86.487 C | 2.9997 mV/C | 105.005 C | 2.8270 mV/C | -0.3125 mV | 86.591 C | 105.116 C |
