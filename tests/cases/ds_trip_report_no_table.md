# Untrimmed trip spread over mismatch

Written by scripts/trip_mismatch.py (`make trip-mismatch`) on 2026-12-25; do not edit by
hand. bg_core from Magic's full extraction of its layout (layout/bg_core.py), every unit its own instance and mismatch draw, the other blocks from their schematics; typical corner (tt, 2.2 V), mismatch samples with
signoff's fixed seeds 1 to 3.


| figure | 85 C setting | 105 C setting |
|---|---|---|
| trip | 85.17 C mean, 2.62 C sigma | 103.67 C mean, 2.51 C sigma |
