# 23: shoot-through of the output gates on the slow StrongARM outputs

**Seen.** One offset-bench decision deck at typ, 27 C (plain ngspice, comparator on its own
supply, two clock cycles): 110 nA average from the comparator's supply at 10 kHz, 11 pC a
cycle, peaks of 11 uA between 12 and 30 us (target: under 20 nA with the bias diodes).

**Cause.** xp and xn fall at tail-limited speed (10 nA into about 20 fF: 4 us through
mid-rail); the NAND latch and the XOR on them, plain hv gates, conducted from vdd to vss all
that time. After a first fix (one current-starved inverter on each side) 3.4 pC remained:
the starved inverters' outputs fall at 10 nA, and the latch and XOR behind them shot through
at each reset (2.7 pC at the clock's falling edge).

**Fix.** A current-starved inverter (NMOS return through a 10 nA copy of the tail bias) on
each StrongARM output, and one shared 20 nA return for the NMOS of the latch (NOR, on the
inverted outputs) and the XOR. Same deck afterwards: 4.4 nA average from the comparator's
supply (0.44 pC a cycle), 16.4 nA with the 12 nA of the two bias diodes.
