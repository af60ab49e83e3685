Design review: cases found in a second reading of the plan
==========================================================

Two cases were raised by reading the plan and the specification, without simulation.
Each is entered here in the project's words, with what was done and the run that shows it.

1. The fixed half-unit trim sink cannot halve the search's residue
-------------------------------------------------------------------

*Held for the plan.* A half-unit sink that is on both during the trim search and in
operation only shifts the offset that the search sees: a sign-first, MSB-first search
truncates, so it still leaves up to a whole step of the original sign. With a total
offset of +4.95 steps the search keeps code 4 and leaves 0.95 step, 1.28 mV at 125 C,
and up to about 1.75 mV once the step's own error is added: over the 1.5 mV limit of the
comparator offset after trim.

*Fix, built in the first circuit.* The comparator has an input ``calb``: the half-unit
sink is off while the controller calibrates (``cal = 1``) and on afterwards, on the node
that the trim sign selects. The residue of ``[0, 1)`` step left by the search becomes
``[-0.5, 0.5)`` step.

*Run.* The offset bench with a planted input offset of +4.95 measured steps
(``OFFSET_PLANTED_STEPS=4.95``; bench ``half_case`` of the project's own configuration
``signoff/witness_therm_cases.toml``, row ``half_unit_residue``, at most 1.5 mV), from the
schematic: the search ends at code 4 with the half unit switched in after it, and leaves
0.449 mV (0.45 step) at typical and 0.645 mV (0.47 step) at fast, 125 C (signoff sim runs
of the offset bench with that setting). CI runs the row at both corners.

2. A SEL change during recalibration brings back the old setting's FLAG
-----------------------------------------------------------------------

*Held for the plan.* With FLAG held through a periodic recalibration and SEL changed in
its second cycle, a two-cycle blanking ends long before any decision on the new tap
exists, so FLAG returns to the held value of the old setting: a false 105 C alarm at
95 C, for about 1 ms.

*Fix, in the controller.* Any SEL change discards the held FLAG: FLAG and READY stay low
until the first settled decision on the new tap, which comes after any calibration in
progress and one settle cycle on the new tap.

*Run.* ``benches/sel_change_case.sv`` in Icarus (bench ``sel_case`` of
``signoff/witness_therm_cases.toml``): the die at 95 C, FLAG = 1 at the 85 C setting, SEL
set to 105 C in the second cycle of the periodic recalibration. FLAG answers at the third
falling edge after the change (two synchroniser flops and the FLAG register, at most
250 us); from there on it is never 1 (``stale_flags = 0``, row ``sel_change_stale_flag``),
and READY rises again with FLAG = 0 once the new tap is measured (``ready_again = 1``). The
controller's own bench (tests/rtl/tb_wt_ctrl.sv) checks a SEL change in a calibration, in
the settle cycles, as a short pulse and in a periodic recalibration, against a
cycle-by-cycle reference.
