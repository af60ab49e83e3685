# 42: the bench counted every output as unknown

**Seen:** the first run of tests/rtl/tb_wt_ctrl.sv reported 98465 unknown outputs while every
printed value was 0 or 1 (Icarus 13, -g2012).

**Cause:** `$isunknown({clk_cmp, cal, ..., ready})` on a concatenation of ports returned true
for known values in this Icarus.

**Fix:** the bench tests the XOR reduction of the outputs against 1'bx (outs_unknown()); a
planted slip (FLAG without its reset value) is caught as unknown from 0 us, and the clean RTL
and gate netlist report unknown_outputs = 0.
