# 78: the model's parameters from block runs: what failed first, and what it costs

**What runs.** `model/extract.py` (command bench `model`, and `model_core` with `--core`)
runs the core's DC walk (benches/tempco.sp's circuit), the comparator's offset and step at
95 C (scripts/offset_search.py's circuit and decision deck), at typical without mismatch also
the step at 0 C and the .noise estimate (benches/comp_noise.sp), fits the model's parameters
and runs model/wt_model.sv in Icarus (docs/model.md).

**Seen, and mended.**
- The noise estimate's deck failed in 6 of 10 mismatch samples at typ (`signoff sim ...
  model --corner typ`, 2026-12-26): "no decision bias's DC operating point passed the
  checks", at 95 C. Its deck seeds the decision bias from a temperature walk made for the
  corners' own temperatures; at 95 C with mismatch its inputs sat 1.9 mV from VREF and its
  checks refused the point, as they should. The model takes the noise at the corners without
  mismatch only, and its mismatch samples run without noise (the noise moves no trip: the
  transistor benches have none either). The comp_noise bench itself is unchanged.
- The step's temperature law from the bias currents (step proportional to T I_trim / I_cmp,
  the input pair in weak inversion) gives 0.994 mV at 0 C at typical where the comparator
  gives 0.844 mV: the law's TC 0.00274/K against the measured 0.00392/K between 0 and 95 C.
  The pair at 95 C is nearer moderate inversion and the regeneration time enters the step
  too. At typical without mismatch, where the model's demonstration of the recalibration is
  read, STEP_TC is now the measured one; the law stands only in the other runs, where it
  moves nothing but the cold-calibration figures.
- Two inputs that are not numbers passed the checks of the first form (found by the unit
  tests): a NaN current in step_tc (`np.any(i <= 0)` is false for NaN) and a NaN temperature
  in the core's walk (`nan > 1e-6` is false). Both now fail.

**Cost.** The comparator's decisions are nearly all of it: some 7 s of one core each
under CI's load. In the CI run of 8f4a964 (2026-12-26) the run at typ without mismatch took
169 s (core walk 9 s, start-up run 4 s, 13 decisions 87 s, then the step at 0 C and the
noise), a mismatch sample 83 to 85 s with the brackets that run used in the samples (1 and
2 mV, 10 decisions). signoff runs a row's mismatch samples at the typical corner unless
the row names its corners (model_trip_mismatch names none), so the bench runs 11 times in CI, and the whole CI run took 141.9 CPU-minutes. With
that headroom the samples now take the same brackets as the run without mismatch (0.25 and
1 mV, about 15 decisions): `signoff sim ... model --corner typ` (nominal and 10 samples,
-j 5) took 5.2 minutes of wall time and 20.5 CPU-minutes so. model_core: about 20 s a
corner. Design note 79's larger core left CI no such headroom, and the samples went back to
1 and 2 mV (10 to 12 decisions).

**Left.** The comparator's offset is held over temperature in the model (measured at 95 C;
at typical 0 C gave the same -0.125 mV), and bank A's step is taken equal to bank B's.
