# 74: the extracted core tripled the whole circuit's cost a time point (the KLU solver now), and coupled c1 to c2 (the tracks moved apart)

**Seen.** The trip bench at typ with bg_core's extracted netlist (`signoff sim ... trip --corner
typ -j 4`, 2026-12-25, the core of design note 73 with RT2 at 10 units) took 2396 CPU-seconds
and 12.3 minutes of wall time, against about 15 CPU-minutes a corner on the schematic (design
note 71): at three corners, with the start-up and supply benches alike, CI would pass its 180
CPU-minutes. The extracted netlist holds the 104 string units and 5 dummies, 89 HBTs and 12
lumped dummies, and some 1,100 capacitors, most of them couplings of a few aF to a few fF.

Its largest couplings: c1 to c2 68.7 fF and e to e2 59.5 fF. c1 and c2 are the collectors that
the mirror (bg_loop's M3, M4) compares, in the core's loop; their tracks ran 0.25 um apart
over the four Q rows (about 300 um) and their spines were neighbours.

**Cause, cost.** One whole-circuit trip run, its first 0.6 ms in plain ngspice at typ (the run
deck of that bench, `rusage all`): schematic core 10.9 s; extracted core with its capacitors
removed 15.5 s; extracted core 34.2 s. The time points were the same (2251 to 2307): each point
cost more, in ngspice's default Sparse solver, which the coupling capacitors fill. With
`.options klu`: extracted core 11.9 s, schematic 9.1 s, and inp, inn and VREF equal to the
Sparse run's within 0.1 uV at 0.6 ms.

**Fix.** The command benches' decks solve with KLU: the whole circuit (scripts/wtsim.py, which
the trip, start-up and supply benches use) and the offset bench (scripts/offset_search.py).
The deck benches keep Sparse: comp_noise needs it (KLU gives wrong .noise results, as its deck
says), and tempco, tempco_nocomp, stability and the held start are DC, AC or
short. The trip at typ then took 881 CPU-seconds and 3.9 minutes of wall time on 4 jobs (the
same bench, extracted core, RT2 at 8 units): trips 85.578 and 104.04 C.

**Fix, coupling.** In the Q rows vss's track runs between c1's and c2's, and the emitters'
tracks lie 0.8 um apart over the emitter strips (were 0.4 um); the spines stand 2 um apart (were
1 um), in the order vdd, ra, rb, c1, vss, c2, tt, e, vb, e2, and the channels' tracks 0.7 um
(were 0.55 um). Extracted: c1 to c2 under 3 fF, e to e2 30.6 fF (across RD's 2 MOhm: a pole
near 2.6 MHz, far above the loop's crossover of about 4 kHz), the rest to vss. The loop at typ
(stability bench, extracted core): 80.4 / 77.8 / 71.1 deg of phase margin at 0 / 27 / 125 C
(schematic, CI run of ebfa970: 84.3 / 81.6 / 74.3), crossover 3.98 to 4.71 kHz. The start-up
at typ: VREF settled in 303.4 us (schematic 296 us) in 257 CPU-seconds; its waveform (VB over
the run, plotted and read) settles to 1.0257 V by 0.4 ms; it steps by about 1.3 mV at the SEL
change and recovers (sel_change_vref 0.071 %, row 1 %).
