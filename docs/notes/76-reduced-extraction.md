# 76: every bench on the extracted core: Magic's extraction reduced; the heads, the self-heating and the mismatch it first lost

**Seen.** Magic's flat extraction of bg_core (`signoff extract signoff/bg_core.toml bg_core`,
build/extracted/bg_core.spice) holds 101 HBTs, 108 rhigh units, 1,033 capacitors and 108
floating nets (the units' bodies, each held by an Rfloat). On it the whole-circuit benches cost
three to ten times the schematic's time (design note 74), so the models configurations kept
the schematic (the review of the drawn core, finding D6).

**Fix.** layout/reduce_extraction.py writes build/reduced/bg_core.spice (`make reduced`, part
of `make build`), which both models configurations name in bg_core's `extracted` key:
(d) the 16 dummies (every terminal on vss) dropped; (a) parallel units on the same nets with
the same parameters merged into one instance with m (the balance sets 13 and 16, the replica
sets 18 and 18), but for the pair's units, Q1 and Q2, which stay separate instances (below:
'mismatch'); (b) the 793 couplings under 1 fF (105.7 fF) grounded on both sides; (c) the
string's 103 series units merged into the four segments RD, RP, RT1 and RT2 (RT3 is one unit),
the 99 inner nodes' capacitance (73.7 fF) split in halves to the segments' ends; (e) the
schematic's selft = 0 on every HBT (below: 'self-heating'). Each node keeps its capacitance
(1,744.3 fF summed over nodes, a coupling at both ends; of it 11.7 fF lands on the string's end
at vss). 34 devices (28 HBTs, M5a, five resistors) and 137 capacitors remain of Magic's 210
devices and 1,033 capacitors; signoff's match passes (netgen: circuits match uniquely).

**Seen, the heads.** The first reduction merged each segment into one rhigh of the summed
length, as the review proposed. Its own row (reduction bench: tempco's DC walk on the full and
the reduced netlist, signoff/witness_therm_full_core.toml) read 0.0224 / 0.0179 / 0.0308 mV of
VREF and 0.035 / 0.027 / 0.046 C of crossing at typ / slow / fast (limit 0.05 C; `signoff sim
... reduction --corner C`, 2026-12-25): met, with 0.004 C to spare at fast.

**Cause.** The kit's rhigh gives each unit a head resistance rzspec / w at each end (320 Ohm
a unit at 27 C; in length, 0.099 um of body at typ, 0.132 at bcs, 0.079 at wcs, at any
temperature: a DC point of one unit against ten, 2026-12-25). A segment of N units holds 2N
heads and one merged resistor two: RD (10 units) loses 0.14% and RT1 (54) 0.16%, and the
tap's ratio RT/RD moves by about 0.012%, most where rhigh's sheet resistance is lowest (bcs,
the fast corner).

**Fix.** The merged resistor gets rzspec = the sum of its units' (the kit's default, 80e-6,
read from resistors_mod.lib): the heads share the body's tc1 and tc2 and rzspec has no corner,
so ten units in series and one of 610 um with rzspec 800e-6 draw the same current within 1e-10
at typ, bcs and wcs, 0 and 125 C (0.5 V across, ngspice DC). The reduction's rows then read
0.0016 / 0.0021 / 0.0016 mV of VREF and 0.0001 / 0 / 0 C of crossing (typ / slow / fast, the
same runs after the change; crossings printed to 0.001 C).

**Seen, mismatch.** The first CI run with the reduced core in every bench (2026-12-25, commit
8ae83b5; Q1, Q2, the balance and the replica sets each one instance with m) failed the locked
row comp_offset: at fast, mismatch sample 8, the offset bench's start-up run ended with VREF
at 0.887 V, outside its 0.9 to 1.25 V window. **Cause.** Copies made with m share one mismatch
draw, and the kit draws each npn13G2 instance's emitter area with 10% sigma whatever its Nx:
Q2 as m = 16 draws one area error for all sixteen units, four times the averaged sigma of the
drawn layout, and comp_offset draws its 10 samples of the whole circuit, core included, at
three corners. The same sample's start-up on the same deck (plain ngspice): VREF 0.887 V with
the HBTs merged, 1.018 V with them as separate instances, 1.006 V on Magic's full extraction
(the last two differ by the resistors' draws: one merged segment draws otherwise than its
units). **Fix.** The pair's units, whose bases are VB, stay separate instances (`--separate-on vb`),
each its own draw of emitter area. A first form kept every HBT separate: comp_offset at fast
then read 0.0625 to 0.6875 mV over its 10 samples (`signoff sim ... offset --corner fast`,
2026-12-25), but its CI run (commit 33d38cf) took 24.5 minutes and 178.1 of its 180 CPU-minutes:
the offset bench at typ took about 210 s a mismatch sample with every HBT separate (its first
7 samples), 80 with only Q1 and Q2 separate and 73 with all merged (`signoff sim ... offset
--corner typ -j 1`, the three side by side, 2026-12-25; the start-up at typ 238, 217 and 206 s). The
cut-off copies (the balance and replica sets) merge with m: their draw moves only their
leakage, by 10% of a set where the drawn units average it to about 2.5%, which the comparator's
residual does not see; the rows whose figure is the core's own mismatch run on Magic's full
extraction.

**What stays inexact.** The rows whose figure is the core's own mismatch run on Magic's full
extraction, every unit its own draw: the trip_spread rows (signoff/witness_therm_full_core.toml,
10 samples at typ, 234 CPU-seconds) and `make trip-mismatch`
(signoff/trip_mismatch/witness_therm_trip_mismatch.toml); each merged string segment draws its
resistor mismatch once. With ngspice's default gmin (1e-12 S, the whole-circuit benches) a
merged set carries one device's gmin across its junctions where its separate units carry one
each (a collector-substrate device at 125 C and 1 V: 3.796 nA as m = 16, 3.841 nA as 16
instances): the simulator's conductance, not the kit's model, which the DC walks keep out with
gmin 1e-15 S (design note 11). The whole-circuit benches keep ngspice's default, and it shows
in the trip: the trip bench's DC prediction at typ (its two operating points at 83 and 87 C,
the CI run of 139e82e) crosses at 85.544 C, and at 85.645 C with the same decks at gmin
1e-15 S (plain ngspice, 2026-12-25), where tempco's walk puts the tap's crossing (85.645 C on
Magic's full extraction); with every HBT merged (and selft = 1) the prediction read 85.686 C. So the trips of
the whole-circuit benches carry about 0.1 C of the simulator's gmin, which depends on how many
separate junctions the netlist holds (Magic's full extraction holds more than the reduced
one); the reduction's rows, on the DC walk, do not see it.

**Seen, self-heating.** `make crossings` on the reduced core (2026-12-25) failed one bench:
stability at res wcs with hbt bcs, 125 C. Its 0 to 125 C walk converged, but the operating
point at 125 C failed from all eleven seeds ('temperature limiting function received NaN' in
the HBT model, then gmin and source stepping failed, and ngspice's fallback landed in the
zero-current state, which the bench's checks refuse). **Cause.** Magic extracts geometry, so
every HBT of the extraction carries the kit's default selft = 1, where cells/bg_core.spice
sets selft = 0 on every npn13G2 (the self-heating network stalls at zero current and in the
cold; at tens of nA the devices heat by well under 1 mK). **Fix.** Step (e) of the reduction
carries the schematic's selft to the extraction's npn13G2 (`--schematic cells/bg_core.spice
--carry selft`; instances that disagree stop it). The same stability run then gave 85.1 /
82.6 / 76.6 deg at 0 / 27 / 125 C; the reduction's rows, which compare against Magic's full
extraction with selft = 1, read 0.0027 mV and 0.0002 C at fast (self-heating moves the
crossings by under 0.001 C). The full extraction in signoff/bg_core.toml, the trip_spread
rows and `make trip-mismatch` keeps the kit's default: their DC walks converge.

**Cost of the first form** (HBTs merged with m; one bench at one corner, one core, `signoff
sim`, 2026-12-25): trip at typ 533 CPU-seconds (the schematic: about 15 CPU-minutes a corner,
design note 74), kick at slow 126 s (ripple 0.0594 mV), start-up at fast 172 s (VREF settled in
177.4 us), supply at typ 190 s (0.11888 uA); tempco at typ 8 s against 26 s on the full
extraction. The CI run of 8ae83b5 with that form took 16.0 minutes and 113.6 CPU-minutes.
