# Comparator side: tap multiplexer, StrongARM comparator with signed trim, level shifters

All figures below are from the schematic (cells/*.spice with the bandgap cells as bias), with
the bench and corner that made them. The offset bench is `python3 scripts/offset_search.py`
(bench `offset`), the noise bench `benches/comp_noise.sp` (bench `comp_noise`).

## Blocks

- **tapmux** (cells/tapmux.spice): minimum hv transmission gates T85 -> inp, T105 -> inp
  (one-hot) and inp -> inn (calibration); 17 MOhm rhigh from VREF to inn; 1 pF cap_cmim on
  each input. The isolation resistor equals the taps' Thevenin resistance and the two hold
  capacitors are equal, so the kickback of a decision is common mode both in calibration
  and in operation (note 20). This differs from the plan's 0.1-0.2 pF on inn: the small
  capacitor gave an offset the calibration could not see.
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

The offset bench measures the step directly: bisections of the offset at code 0 and at
code 4 (trs = 0, calb = 0), step = (offset at 0 - offset at 4) / 4. Every deck of a run
prints the input pair's mismatch draw, and the bench fails if two decks of one sample
disagree (note 26).

Final cells (notes 25 to 27), no mismatch, `signoff sim signoff/witness_therm.toml offset
--corner C --samples 0` (schematic):

| figure | slow (ss, 2.0 V, 0 C) | typ (tt, 2.2 V, 27 C) | fast (ff, 2.4 V, 125 C) |
|---|---|---|---|
| raw offset | +0.03 mV | +0.03 mV | +0.03 mV |
| trim step (code 0 / code 4 bisections) | 0.884 mV | 0.999 mV | 1.377 mV |
| code / offset after trim | 0 / 0.45 mV | 0 / 0.53 mV | 0 / 0.76 mV |
| slowest decision (clock edge to vld) | 14.8 us | 9.93 us | 4.64 us |
| retries after 'timestep too small' | 0 of 41 | 0 of 41 | 0 of 41 decisions |

Planted case (`OFFSET_PLANTED_STEPS=4.95`, the same command; a source in series with the
comparator's inp pin makes the total input offset 4.95 measured steps; schematic, no
mismatch): the half unit is switched in after the search, so the search truncates to
code -4 and the half unit leaves about 0.45 step (a half unit on during the search would
leave 0.95 step).

| corner | step | planted | case_code | case_residual |
|---|---|---|---|---|
| typ | 0.9985 mV | 4.91 mV | -4 | 0.449 mV (0.450 step) |
| fast | 1.3765 mV | 6.78 mV | -4 | 0.645 mV (0.468 step; cells before the 1 pF on ib_cmp) |

Mismatch, `signoff sim signoff/witness_therm.toml offset --corner typ` (10 seeds, final
cells, schematic): offset after trim at most 0.53 mV (seed 10; 0.02 to 0.53 mV), raw
offsets -6.28 to +1.41 mV (sigma 2.5 mV), codes -1 to +6, step 0.90 to 1.30 mV (bank B),
decisions within 11.5 us, no retries in 410 decisions. Each seed printed its own draw of
the input pair (mm_pair_mv from -1.36 to +6.19 mV), the same in all its decks. Slow and
fast were run without mismatch only.

Other figures:

| figure | value | run |
|---|---|---|
| input-referred noise, 100 Hz - 50 kHz (estimate from .noise) | 114.5 uV rms | comp_noise, typ (final cells) |
| comparator supply, average at 10 kHz | 4.4 nA (+12 nA bias diodes) | plain run of one offset deck at typ, 2 cycles (cells before notes 25 to 27) |
| ls_up + ls_dn: one toggle a 100 us | 0.9 nA from vdd, 0.6 nA from vddl; static 0.05 nA (vddl) | plain run, tt 27 C; ss 0 C 2.0/1.08 V switches too |

Superseded: the 2.66 mV step at fast was the half unit plus a bank-dependent leakage, each
divided by half a step (note 25); the unit step there was 1.77 mV with the unit of 1/9.

## Open

- Trim step window 0.9 to 1.35 mV over 0 to 125 C: the step is unit / gm, a PTAT ratio
  times n*UT, and spans x1.56 from slow to fast here (0.884 to 1.377 mV) against the
  window's x1.5; with the unit at 1/12 of ib_trim it misses the window by 2% at each end. A flatter
  step needs a unit current that falls relative to the tail with temperature.
- The half unit is 0.47 step at slow and 0.53 at fast (1 x 17.5 um).
- One seed at typ (first cut) stopped with 'timestep too small' at 2 us, before the clock
  edge: the core's own operating point.
