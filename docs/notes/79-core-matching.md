# 79: a core that matches: instance counts, mirror units, the string re-centred

**Seen.** The design review of the drawn core (finding D1): over 50 mismatch samples of
Magic's full extraction at typical (docs/trip-mismatch.md of 2026-12-25) the untrimmed trip
spread 2.62 / 2.51 C sigma at the 85 / 105 C settings, the 105 C mean sat at 103.67 C, and
sample 7 tripped at 78.39 and 97.18 C: 3 of 50 samples outside 6 C at the 105 C setting.
The plan's budget is now 2 C sigma (3 sigma within 6 C), aim 1.5 C. Design note 16 split it:
about 2.2 C from the HBTs (the kit's 10% emitter-area sigma an npn13G2 instance, averaged
over Q1's 8 and Q2's 16 instances: 4.3% on their ratio), 1.27 C from the MOS devices (M6
against M3 moves I6, M4 against M3 moves dVBE; one 4u/40u device each), 0.3 C from the
resistors. Finding D5: the replica and balance sets sat at the array's ends, 29 to 53 um
from the pair's centroid.

**Counts (cells/bg_core.spice).** Q1 16 x Nx=1, Q2 32 x Nx=4: 10% x sqrt(1/16 + 1/32) =
3.1% on the ratio, for about 1.5 C of HBT share. The leakage at 125 C (typical, plain
ngspice, one device of each size, collector at 1 V): collector-substrate 87.1 pA for Nx=1,
237.1 for Nx=4, 318.5 for Nx=6, 393.0 for Nx=8; collector-base 2.40 pA an emitter at Nx = 1,
4 and 8 alike. So Q2 leaks 7.59 nA out of c2 and Q1 1.39 nA out of c1; 26 Nx=4 balance
devices on c1 bring it to 7.56 nA, 32 on tt copy Q2's 7.59 nA (Nx=4, Q2's own unit, so the
balance follows Q2 over the corners). The replica sets copy 144 emitters each (Q1's 16, Q2's
128): 18 x Nx=8, since only the emitter count sets the collector-base leakage and a wider
unit keeps the instances, and the full extraction's cost, down. leak_probe.inc (the bench's
measurement of the leakage into VB) follows: 0.346 nA at 125 C (was 0.174), leakcomp takes
0.355 nA (103%).

**What each step did (tempco and stability, typical unless said, 2026-12-26).**
1. The new counts with the old string, schematic: VBE1 falls by VT ln 2 and the crossings
   moved to 78.61 / 96.32 C; VREF over 0 to 125 C 7.65 mV (RP 31 units). RP 32 units: 0.40 mV;
   33 units: 6.85 mV.
2. The trips: RT1 from 54 to 50 units moved the crossings to 87.24 / 105.88 C; one whole
   unit of RT1 moves the 105 C crossing by 2.39 C and the 85 C one by 2.16 C, one of RT2 the
   85 C crossing by 2.20 C, so whole units cannot centre both within 0.5 C. Two short trim
   units of the same rhigh (w 0.5 um) do: 18.6 um in RT1 and 39.8 um in RT2 (RT2 8 units and
   the trim unit; 9 whole units put the 85 C crossing at 85.05 C with RT1's trim unit
   absent). Schematic 85.13 / 105.13 C; the reduced extraction 85.10 / 105.10 C at typical,
   86.31 / 106.41 C at slow, 85.42 / 105.48 C at fast; the trip bench at typical on the
   schematic (the comparator's decisions) 85.176 / 105.147 C.
3. M3, M4 and M6 as four units of 4u/40u each (two in series in each of two parallel
   strings: W/L 0.1 at four times the area, about half the MOS share): the vb loop's phase
   margin fell to 36.6 deg at fast, 125 C (45.1 at 0 C), against 66.5 deg for the old loop
   around the new core (schematic). The c1 node carries the gates of M3, M4, M6, M7 and the
   comparator's bias copies, 2.7 times as much gate area, and the mirror pole came down to
   the crossover. Units of 3.2u/32u (2.6 times the area): 50.4 deg; 2.8u/28u (twice the
   area): 56.2 deg on the schematic and 50.9 deg on the extracted core.
4. The compensation's series resistor RZ (from c2 through the Miller capacitor to vb) moves
   the left-half-plane zero; on the extracted core at fast, 125 C: 4500 um 50.9 deg, 5500 um
   54.8, 6500 um 58.5, 8000 um 62.9 deg. With 8000 um (about 26 MOhm typical) the least
   margin is 74.5 deg at typical and 81.5 at slow; VREF settles after the ramp in 221 / 350 /
   191 us at typ / slow / fast (the start-up bench; with 4500 um and the new core 420 us at
   slow on the schematic, against 405 before), its overshoot 37.4 / 27.3 / 22.7% (pending
   startup-overshoot, as before).

**The layout (layout/bg_core.py, finding D5).** Q1 and Q2 in eight rows (A B A B B A B A of
the two mirror-symmetric row patterns) with dummies; each copy set split in two equal halves
below and above the array, the upper half the mirror of the lower, every row centred on the
array's centre line. The script prints every set's centroid offset from the pair's: 0.000 um
in x and y for all six (row pitch 7.11 um). The string keeps its two rows and mirror-wise
blocks; the trim units stand beside RD, RT2's centroid 0.23 slot off the centre, the others
within 0.002 slot.

**Cost.** Area 31,858 to 43,254 um^2 (215.5 x 200.8 um; the HBT block is now 26 rows, 185 um
tall); extracted wiring 1,445 to 1,939 fF; Magic's netlist 257 devices and 2,533 capacitors
(the reduced one 58 and 136). Collector-substrate leakage at 125 C doubles (7.6 nA a
collector, balanced); the core's supply current is unchanged (0.1052 against 0.1058 uA at
typical, tempco); VREF over 0 to 125 C 0.40 mV at typical, 0.40 at slow and 0.83 at fast
(reduced extraction; 0.92 / 1.28 / 1.89 before). A full-extraction tempco run of one sample
takes about 80 s of one core at typical.

**The spread.** Ten samples before the layout (schematic, each string segment one
resistor): 1.48 / 1.41 C sigma over seeds 1 to 10, where the old core gave 3.16 / 3.01 C on
the full extraction. On the full extraction of the new layout, seeds 1 to 10: 1.89 / 1.76 C,
means 85.87 / 105.77 C against the nominal 85.10 / 105.10 C (a mean of 10 samples is known
to about 0.6 C).

**The walk stopped.** The first `make trip-mismatch` on the new core (2026-12-26) lost 2 of
50 tempco samples (18 and 28): the DC walk stopped at 24 C ("timestep too small" at a Q1
unit after ngspice's gmin and source stepping failed), and the deck printed no figure. The
point exists: with more Newton iterations a point (`.option itl2`, default 50) sample 28
passed with 200 and both with 1000, their walks agreeing with the settled transients within
1.6 uV. benches/tempco.sp and tempco_nocomp.sp now take itl2 = 1000; the walk's checks are
unchanged and still judge every point.

**The model's flip count.** In the CI run of 6a19476 the model's mismatch sample 5 (typ)
stopped with "FLAG returned to 0 above the trip 2 times without noise", so the stretch row
model_trip_mismatch printed nothing. Its fitted comparator (raw offset -1.375 mV, step
1.344 mV at 95 C with +0.27 %/K) sits one step from zero where the step has grown to
1.375 mV, about 103.5 C: at its 105 C trip. The sweep calibrates at each temperature, so
below that temperature the search keeps one code and above it the next; FLAG rose at
103.467 C, fell when the code changed and rose again. That is the part's own behaviour at
a recalibration, not a fault of the model, and the count took it for one: tb_model.sv now
counts a fall at the same code as the step before in `flips` (still a failure) and a fall
where the code changed in `code_flips` (printed). The sample: flips 0, code_flips 1
(tests/test_model_extract.py keeps its parameters as a case).
Later, to save CI's CPU time, the mismatch samples' comparator went back to the coarser
brackets of design note 78 (1 and 2 mV, three decisions fewer a sample): model_trip_mismatch
3.127 C (sample 6), no sample with a code flip (`signoff sim ... model --corner typ`,
2026-12-26).

**The 50 samples** (`make trip-mismatch` at d20f25d, 2026-12-26, docs/trip-mismatch.md):
trip sigma 1.54 / 1.44 C at the 85 / 105 C settings (budget 2 C; the aim of 1.5 C met at the
105 C setting and missed by 0.04 C at 85 C, within the sigma's 10% standard error), means
85.09 / 105.08 C, worst sample 81.71 and 101.85 C (sample 10), none outside 6 C. Split by
family over samples 1 to 10: the HBTs 1.62 / 1.55 C, the MOS devices 0.23 / 0.21 C, the
resistors 0.48 / 0.43 C. The HBTs still set it: a further halving of their share needs about
four times the instances (Q1 64, Q2 128), with the balance and replica sets and the area
following; not taken.

**CI.** The first CI run of the new core (6a19476, 2026-12-26) was green but took 187.3
CPU-minutes (25.4 minutes of wall time): the 48 Q units in every bench's reduced core and
the larger full extraction made every bench dearer, the full extraction's DC benches most.
tempco's three settling transients (two thirds of a full-extraction run) now run 1.5 ms
instead of 3 (benches/tempco_grid.inc; the DC walk met them within 5.3 uV, the check's
limit is 0.1 mV): the CI run of a124383 took 178.9 CPU-minutes and 24.3 minutes, within 180
and 30 with little to spare; the run of 90ec2af (the same circuits and benches) took 181.8, over
it, and the model's mismatch samples went back to the coarser comparator brackets of design
note 78 (1 and 2 mV: 30 decisions fewer, some 4 CPU-minutes). The figures of a124383's run (README, datasheet): trips 84.688 / 85.953 /
84.994 C and 104.710 / 106.067 / 105.093 C at typ / slow / fast; VREF over 0 to 125 C 0.398 /
0.400 / 0.833 mV; loop phase margin 62.9 deg or more; VREF settled in 221 / 350 / 191 us;
idd_analog 0.1185 uA; comp_offset at most 0.6875 mV; trip_spread 1.89 / 1.76 C over seeds 1
to 10 (their mean lies 0.8 C above the 50 samples'); model_trip_mismatch 2.997 C (3.127 C with the coarser brackets).

**CI's CPU time, left over budget.** The CI runs of cdd753c (the model's samples with three
decisions fewer) took 189.4 CPU-minutes and 25.6 minutes, where 90ec2af had taken 181.8 and
a124383 178.9 on the same circuits: the figure moves by several per cent from run to run on
this machine, and the larger core sits at the budget's edge. Listed as pending (ci-time).
Not tried yet: a shorter settling run in the offset bench (1.5 ms; VREF's slow tail at slow
makes it a risk), fewer concurrent jobs a configuration (CI starts four configurations of 8
jobs each on 8 cores), the kick bench's idle run on a coarser step.

