# 43: one clock inverter per flip-flop

**Seen:** the first synthesis gave 39 sg13g2_inv_1 for 31 flip-flops: dfflibmap puts an
inverter in front of each falling-edge flip-flop (the kit has rising-edge ones only), and abc
did not merge them.

**Cause:** the inverters dfflibmap inserts are separate cells on the same net.

**Fix:** `opt_merge` after dfflibmap in scripts/build_ctrl.sh: one inverter (_004_ from clk)
clocks all 31 flip-flops; 158 cells in all, 10 inverters (build/ctrl/wt_ctrl_cells.stat).
