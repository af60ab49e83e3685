# 40: the RTL in d_cosim never left the unknown state

**Seen:** in ngspice (d_cosim, simulation="ivlng") every controller output stayed at 0 from the
start of a 1.8 ms run with the host's reset (RST_N low from 0 to 30 us, clock edges from 50 us).

**Cause:** ngspice's Icarus shim sets each input to 0 before the simulation starts, without a
value-change event. The RTL's asynchronous reset is `negedge rst_n` in Verilog (a level in the
cells), so a reset held low from power-up and released before the first falling clock edge
never reached a flip-flop: the state stayed X and the shim passed X on as 0.

**Fix:** scripts/build_ctrl.sh compiles the RTL under a generated top (wt_ctrl_cosim_top) that
gives rst_n a 1 ns high pulse 1 ns after the start, ORed into the RTL's rst_n: a reset that is
low at the start then falls at 2 ns and acts; a reset that is high sees nothing. The RTL is
unchanged; the Icarus bench (tests/rtl/tb_wt_ctrl.sv) asserts reset with an edge.

**Run:** tests/test_cosim.py::test_rtl_cosim (plain ngspice 45, tt, 27 C, vddl 1.2 V): cal is 1
at 800 us, the code after the search is 01011 with trs 0, READY and FLAG are 1 at 1750 us.
