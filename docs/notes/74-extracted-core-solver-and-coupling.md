# 74: the benches on the extracted core: three times the cost a time point, a stall under KLU at fast, and 'timestep too small' at slow (open: the models configuration keeps bg_core's schematic)

**Seen, cost.** The trip bench at typ with bg_core's extracted netlist (`signoff sim ... trip
--corner typ -j 4`, 2026-12-25, the core of design note 73 with RT2 at 10 units) took 2396
CPU-seconds and 12.3 minutes of wall time, against about 15 CPU-minutes a corner on the
schematic (design note 71). The extracted netlist holds the 104 string units and 5 dummies,
89 HBTs and 12 lumped dummies, and some 1,100 capacitors, most of them couplings of a few aF
to a few fF. One whole-circuit trip run, its first 0.6 ms in plain ngspice at typ (the run
deck of that bench, `rusage all`): schematic core 10.9 s; extracted core with its capacitors
removed 15.5 s; extracted core 34.2 s, with the same number of time points (2251 to 2307):
each point cost more, in ngspice's default Sparse solver, which the coupling capacitors fill.
With `.options klu` the extracted core took 11.9 s and the schematic 9.1 s, with inp, inn and
VREF equal to the Sparse run's within 0.1 uV. With KLU in the whole-circuit, offset, kick and
stability decks, the trip at typ took 881 CPU-seconds (trips 85.578 and 104.04 C), the
start-up at typ 257 (VREF settled in 303.4 us), the kick at typ 76 (ripple 0.045 mV), the
stability bench at typ 29 against 193 with Sparse, with the same phase margins (80.4 / 77.8 /
71.1 deg at 0 / 27 / 125 C; the schematic's CI run of ebfa970: 84.3 / 81.6 / 74.3).

**Seen, the offset bench under KLU.** Its first 50-sample run with KLU (`make trip-mismatch`)
failed in every sample at the first decision: "KLU mode cannot create a new element ... for
.nodeset". Halving the bench's node set until one pair was left found tref and tsrc, the
tap's nodes behind the ideal sources Etap and Vdiff, which have no element of their own on
the matrix's diagonal. Left out of the node set, the 50 samples ran (below).

**Seen, the CI run of 8593484 (clean clone, 2026-12-25), every bench on the extracted core,
stopped by hand after 66 minutes.** bg_core's own configuration passed (DRC, LVS, PEX, its row,
its planted fault). The trip bench met its rows at all three corners (typ 85.578 / 104.044 C,
slow 86.863 / 105.414 C, fast 85.837 / 104.373 C). But:
- the kick bench at slow stopped its clocked run at 505.8 us on 'timestep too small', "trouble
  with" one of Q2's instances in the extracted core (and printed figures of the truncated run,
  a VREF ripple of 1030 mV); the same deck with the Sparse solver stopped at the same place
  (505.78 us, the same device). The schematic passed this bench at slow (0.057 mV in the CI run
  of ebfa970);
- the start-up bench at fast ran for over 54 CPU-minutes without ending. Its deck in plain
  ngspice: to 0.6 ms, 2326 time points in 20 s, normal; to 0.8 ms (the comparator's first
  search cycles after 0.6 ms) Sparse took 7359 points in 122 s, while KLU had not reached
  0.8 ms after 16 CPU-minutes.

So KLU, which made the extracted core affordable at typ, stalls once the comparator clocks at
fast; and the extracted core stops the kick bench at slow whatever the solver. Neither was
traced to its cause in this session. Candidates: the new couplings onto e2 (e to e2 30.6 fF,
c1 and c2 to e2 11 to 15 fF, none in the schematic) where the comparator's edges reach the
core, and the aF couplings between the string's inner nodes and the tracks, which make the
matrix stiff.

**What stands.** The layout, its DRC, LVS and extracted netlist, and a row on it
(signoff/bg_core.toml: VREF over 0 to 125 C on the extracted core, its loop, leakage
compensation and start-up as schematics) land; the models configuration (every locked row,
the whole circuit) keeps simulating bg_core's schematic, which carries the same unit devices
and the string in the same whole units (design note 73), with the estimated wire loads and the
Sparse solver as before. Pending: extracted-benches. The figures above on the extracted core
are records of those runs, not of CI.

**Coupling, mended in the layout.** The first extraction coupled c1 to c2 by 68.7 fF and e to
e2 by 59.5 fF: their tracks ran 0.25 um apart over the four Q rows (about 300 um) and their
spines were neighbours. In the Q rows vss's track now runs between c1's and c2's, the emitters'
tracks lie 0.8 um apart over the emitter strips (were 0.4 um); the spines stand 2 um apart (were
1 um), in the order vdd, ra, rb, c1, vss, c2, tt, e, vb, e2, and the channels' tracks 0.7 um
(were 0.55 um). Extracted: c1 to c2 under 3 fF, e to e2 30.6 fF, the rest to vss.

**Mismatch on the extracted core.** `make trip-mismatch` (50 samples, typ, docs/trip-mismatch.md,
2026-12-25; tempco with Sparse, the offset bench with KLU and the node set above): the
untrimmed trips spread with 2.62 / 2.51 C sigma at the 85 / 105 C settings (the schematic
before the core was drawn: 3.20 / 3.10 C), within the plan's budget of the time, 3 C (it is 2 C
sigma since the review of the drawn core, finding D1, and this spread misses it); Q2 now averages 16
instances' emitter-area draws, not 8. Worst samples 6.61 and 7.82 C below the setting (sample
7). Trimmed comparator offset over the same 50 samples: at most 1.0625 mV (row comp_offset,
1.5 mV). Over those samples VREF varied from 0 to 125 C by up to 20.4 mV (sample 7) and
dVPTAT/dT by up to 20.7 %: the HBTs' mismatch leaves leakage uncancelled near 125 C, as design
note 16 found on the schematic; the specification's rows on these two figures are not
mismatch rows.

**Retried after design note 75.** The kick bench at slow on the extracted core with its
largest step at 0.25 us (a scratch copy of 6bfbd33 whose witness_therm_cases.toml gives bg_core
its layout; `signoff sim ... kick --corner slow`, Sparse, 2026-12-25) ran to its end: ripple
0.0586 mV, shift 0.0077 mV, met; it took about 20 CPU-minutes (the schematic's, 2 to 3). What
still keeps the extracted core out of the models configuration is the cost: Sparse is too slow
for CI's 180 CPU-minutes, and KLU stalls at fast once the comparator clocks.
