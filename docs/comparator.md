# Comparator side: tap multiplexer, StrongARM comparator with signed trim, level shifters

All figures below are from the schematic (cells/*.spice with the bandgap cells as bias), with
the bench and corner that made them. The offset bench is `python3 scripts/offset_search.py`
(bench `offset`), the noise bench `benches/comp_noise.sp` (bench `comp_noise`).

## Blocks

- **tapmux** (cells/tapmux.spice; ports t85 t105 vb inp inn en85 en85b en105 en105b cal
  calb trk trkb vdd vss): minimum hv transmission gates T85 -> ts, T105 -> ts (one-hot) and
  vi -> ts (calibration); 17 MOhm rhigh from VREF to vi; track switches ts -> inp and
  vi -> inn, open while trk = 0; 1 pF cap_cmim on each tap (2 pF until the held start
  at slow sat at its row's limit while they charged from M6's current: note 72), 2 pF on vi,
  0.25 pF on inp and inn. The inputs hold on their capacitors from before the comparator evaluates until after
  it has reset, so its kickback stays there (note 64); the tap-side capacitance keeps a
  closing switch from taking charge out of the string (note 66). The isolation resistor
  equals the taps' Thevenin resistance, so the kickback is common mode in calibration and
  in operation (note 20); since the taps' capacitors were made smaller, inn's RC (38 us) is
  about twice inp's (21 us) in operation, which the kick bench's input rows measure. The plan's tapmux had no track
  switches and its hold capacitor on inp: review L1 and L2 showed both wrong, and its ports
  gained trk and trkb.
- **clkgen** (cells/clkgen.spice; ports clk ce trk trkb vdd vss), new against the plan: from
  the level-shifted clk_cmp it makes the comparator's clock ce (rises about 0.7 us after
  clk at typical, falls with it) and the track phase trk (falls with clk, rises about 0.7 us
  after it falls): two long-channel inverters (0.3 x 40 um) are the delay, with no bias
  current. The comparator's clk pin is on ce.
- **comparator** (cells/comparator.spice): StrongARM of sg13_hv devices; input pair 6 x 2 um
  (2.9 mV sigma for the pair from the kit's 7 mV um); tail 10 nA copied 1:1 from a diode on
  ib_cmp, which carries 1 pF (note 27), and switched by clk; four reset PMOS. Trim: two
  identical banks of binary-weighted sinks (1, 2, 4, 8, 16 units of 1 x 8 um, each its own
  instance) with drains on p (bank A, trs = 1) and on q (bank B, trs = 0); a bit switches at
  the sink's source (0.3 x 2 um: little leakage at 125 C, note 25), and the bank's return
  runs through trs (or its inverse) and clk, so nothing flows during reset. The half unit
  (1 x 17.5 um) is switched by calb on the same bank. The unit is 1/12 of the diode on
  ib_trim, which carries 1 pF (notes 21, 25). Output: one current-starved inverter on each
  StrongARM output, a NOR SR latch and an XOR (vld) behind them on a shared 20 nA return
  (note 23).
- **ls_up**: cross-coupled hv PMOS (0.3 x 2 um) over hv NMOS pull-downs (2 x 0.45 um) driven
  by in and by an lv inverter on vddl. **ls_dn**: an hv inverter on vddl, then an lv inverter
  (non-inverting).

## Figures

The offset bench (scripts/offset_search.py, design note 28) takes two ngspice runs a
sample: a start-up run that settles the bandgap and the hold capacitors, then one run that
holds the whole search in ngspice's control language, one transient a decision from the
start-up run's state, with the comparator behind the tap multiplexer, the string's
Thevenin resistance, the clock-phase cell and a 10 kHz clock of 2 us edges. It searches
the raw offset (code 0) in +-8 mV first, widening towards +-64 mV only when the threshold
is outside; measures the step directly, from the threshold at code 4 (trs = 0, calb = 0),
step = (offset at 0 - offset at 4) / 4; runs the controller's search with the inputs
shorted at VREF; and searches the residual (calb = 1) in +-1 mV first, whose end
decisions are the polarity check. Every bracket ends at 1/16 mV: 31 decisions. Each
decision prints a record; the script replays the search from them in Python and fails when
a record is not the decision the search asks for, when its levels are undecided, or when
its mismatch draw differs from the start-up run's (note 26).

Cells with the clock-phase cell and the track switches, no mismatch, `signoff sim
signoff/witness_therm.toml offset --corner C --samples 0` (2026-12-25, schematic,
configuration with second-order gear, abstol 1e-14, chgtol 1e-16):

| figure | slow (ss, 2.0 V, 0 C) | typ (tt, 2.2 V, 27 C) | fast (ff, 2.4 V, 125 C) |
|---|---|---|---|
| raw offset | -0.03 mV | -0.03 mV | -0.03 mV |
| trim step (code 0 / code 4 thresholds) | 0.945 mV | 1.070 mV | 1.445 mV |
| code / offset after trim | 0 / 0.47 mV | 0 / 0.53 mV | 0 / 0.72 mV |
| slowest decision (clock edge to vld) | 15.55 us | 10.51 us | 4.78 us |
| retries after a transient stopped short | 0 of 31 | 0 of 31 | 0 of 31 decisions |
| CPU time of the sample | 104 s | 100 s | 168 s |

Planted case (`signoff sim signoff/witness_therm_cases.toml half_case --corner C`,
`OFFSET_PLANTED_STEPS=4.95`; a source in series with the comparator's inp pin makes the
total input offset 4.95 measured steps; schematic, no mismatch, 2026-12-25, the same
cells): the half unit is switched in after the search, so the search truncates to code -4
and the half unit leaves about half a step (a half unit on during the search would leave
0.95 step).

| corner | step | planted | case_code | case_residual |
|---|---|---|---|---|
| typ | 1.0703 mV | 5.33 mV | -4 | 0.531 mV (0.496 step) |
| fast | 1.4453 mV | 7.19 mV | -4 | 0.594 mV (0.411 step) |

Mismatch on these cells, `--corner typ --samples 2` (first-order gear, as the configuration
then was): samples 1 and 2 gave raw +2.59 and -2.91 mV, codes -2 and +2, offsets after trim
0.156 and 0.031 mV, steps 1.023 and 1.117 mV; the search of 41 decks on the same sample 1
gave +2.59 mV, -2, 0.137 mV and 1.025 mV, the same within the brackets (note 28). At fast
(`--samples 2`, second-order gear): 0.594 and 0.719 mV after trim, raw +2.59 and -3.03 mV,
codes -1 and +1. The ten samples at each corner were not run on these cells.

Superseded (cells before the clock-phase cell, 41 decks a sample): no mismatch, raw +0.03 mV
at each corner, step 0.884 / 0.999 / 1.377 mV and offset after trim 0.45 / 0.53 / 0.76 mV
(slow / typ / fast); planted case 0.449 mV at typ and 0.645 mV at fast; ten seeds at typ,
offset after trim at most 0.53 mV, raw -6.28 to +1.41 mV.

Other figures:

| figure | value | run |
|---|---|---|
| input-referred noise of a decision, the comparator's own (100 Hz - 50 kHz) and the hold capacitors' sampled kT/C added in power (estimate from two .noise runs, note 15) | 193.7 uV rms at typ (85.5 own, 173.8 kT/C), 184.6 at slow (93.8, 159.1); fast NOT MEASURED (the DC point at 125 C does not converge, the deck stops with an error) | comp_noise, typ and slow, `signoff sim`, 2026-12-25, schematic |
| comparator supply, average at 10 kHz | 4.4 nA (+12 nA bias diodes) | plain run of one offset deck at typ, 2 cycles (cells before notes 25 to 27) |
| ls_up + ls_dn: one toggle a 100 us | 0.9 nA from vdd, 0.6 nA from vddl; static 0.05 nA (vddl) | plain run, tt 27 C; ss 0 C 2.0/1.08 V switches too |

Noise (bench comp_noise, design note 15). The figure is one decision's input-referred noise:
the comparator's own noise while it integrates (clk high, p and q 0.13 to 0.2 V below vdd,
xp and xn at vdd), 100 Hz to 50 kHz, with its bias from the bandgap cells, plus the sampled
kT/C that the two 0.25 pF hold capacitors keep when the track switches open (about kT over
0.27 pF a side, 174 uV differential at 27 C). The kT/C part dominates: a larger hold
capacitor would lower it as 1/sqrt(C), against the charge it shares with the tap
(tapmux's comments). Superseded: 114.5 / 2599 / 116.4 uV (CI run, 2026-12-25) were one
.noise with the track switches closed on ngspice's transient fallback point (note 13),
which counted the tap's RC noise below 50 kHz and not the sampled kT/C.

Superseded: the 2.66 mV step at fast was the half unit plus a bank-dependent leakage, each
divided by half a step (note 25); the unit step there was 1.77 mV with the unit of 1/9.

## Open

- comp_noise at fast (125 C): the reset state's operating point does not converge from the
  walk's node set (Newton, gmin and source stepping fail, design notes 10 and 15), so the deck
  stops with an error and no figure.
- Trim step window 0.9 to 1.35 mV over 0 to 125 C: the step is unit / gm, a PTAT ratio
  times n*UT, and spans x1.56 from slow to fast here (0.884 to 1.377 mV) against the
  window's x1.5; with the unit at 1/12 of ib_trim it misses the window by 2% at each end. A flatter
  step needs a unit current that falls relative to the tail with temperature.
- The half unit is 0.47 step at slow and 0.53 at fast (1 x 17.5 um).
- One seed at typ (first cut) stopped with 'timestep too small' at 2 us, before the clock
  edge: the core's own operating point.
