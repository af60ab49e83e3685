# Untrimmed trip spread over mismatch

Written by scripts/trip_mismatch.py (`make trip-mismatch`) on 2026-12-25; do not edit by
hand. bg_core from Magic's full extraction of its layout (layout/bg_core.py), every unit its own instance and mismatch draw, the other blocks from their schematics; typical corner (tt, 2.2 V), mismatch samples with
signoff's fixed seeds 1 to 3.


Runs: cut to three samples for the tests of scripts/datasheet_plots.py.

| sample | 85 C crossing | slope | 105 C crossing | slope | Vos | trip 85 | trip 105 |
|---|---|---|---|---|---|---|---|
| 1 | 84.133 C | 3.0282 mV/C | 102.584 C | 2.9066 mV/C | -0.3125 mV | 84.236 C | 102.692 C |
| 2 | 84.177 C | 3.0397 mV/C | 102.550 C | 2.9095 mV/C | -0.4375 mV | 84.321 C | 102.7x00 C |
| 3 | 83.309 C | 3.0260 mV/C | 101.795 C | 2.8880 mV/C | -0.5625 mV | 83.495 C | 101.990 C |
