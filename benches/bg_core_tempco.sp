* bg_core_tempco: the tempco deck with bg_core the only listed cell (bg_core's own configuration)
* The blocks around the core (its loop, the leakage compensation, the start-up and the tapmux)
* come in as plain subcircuits from their schematics; the deck is benches/tempco.sp, whole. Its
* estimated wire loads on the core's nets stay beside the extracted ones: a DC walk, whose
* figures no capacitor changes.
.include cells/bg_loop.spice
.include cells/leakcomp.spice
.include cells/startup.spice
.include cells/tapmux.spice
.include benches/tempco.sp
.end
