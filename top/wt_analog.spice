* witness-therm analog top: the leaf blocks wired as the plan's block table says.
* Not a listed cell: the decks include it. The 1.2 V control inputs come from the
* controller; cmp and vld go back to it through ls_dn.
*
* Ports: supplies vdd (2.2 V), vddl (1.2 V), vss; 1.2 V logic in: clk_cmp cal en85
* en105 tr0..tr4 trs; 1.2 V logic out: cmp vld.
* Inner nets probed by the benches: vb (VREF), e (VPTAT), t85, t105, inp, inn.
.subckt wt_analog vdd vddl vss clk_cmp cal en85 en105 tr0 tr1 tr2 tr3 tr4 trs cmp vld

* ---- Brokaw core, its loop, the leakage compensation and the start-up ----
xcore c1 c2 vb e tt t85 t105 ra rb vdd vss bg_core
xloop c1 c2 vb tt ib_cmp ib_trim vdd vss bg_loop
xlc   ra rb vb vdd vss leakcomp
xsu   vb c2 vdd vss startup

* ---- Tap selection and hold capacitors ----
xmux t85 t105 vb inp inn en85h en85b en105h en105b calh calb trk trkb vdd vss tapmux

* ---- The comparator's clock phases: ce evaluates, trk holds the inputs around it ----
xcg clkh ce trk trkb vdd vss clkgen

* ---- Comparator with its signed trim and valid bit ----
xcmp inp inn ce clkb tr0h tr1h tr2h tr3h tr4h trsh calb ib_cmp ib_trim out outb vldh vdd vss comparator

* ---- Level shifters: ten up (controller -> 2.2 V), two down (comparator -> controller) ----
xlu_clk  clk_cmp clkh  clkb  vddl vdd vss ls_up
xlu_cal  cal     calh  calb  vddl vdd vss ls_up
xlu_e85  en85    en85h en85b vddl vdd vss ls_up
xlu_e105 en105   en105h en105b vddl vdd vss ls_up
xlu_t0   tr0     tr0h  tr0b  vddl vdd vss ls_up
xlu_t1   tr1     tr1h  tr1b  vddl vdd vss ls_up
xlu_t2   tr2     tr2h  tr2b  vddl vdd vss ls_up
xlu_t3   tr3     tr3h  tr3b  vddl vdd vss ls_up
xlu_t4   tr4     tr4h  tr4b  vddl vdd vss ls_up
xlu_ts   trs     trsh  trsb  vddl vdd vss ls_up
xld_cmp  out  cmp vdd vddl vss ls_dn
xld_vld  vldh vld vdd vddl vss ls_dn

* ---- Estimated wire loads (schematic only; dropped once the blocks are drawn) ----
* Core nets are short and local: 2 fF. The comparator's control and clock nets run
* from the level-shifter row to the comparator: about 100 um of Metal2 at ~0.1 fF/um, 10 fF.
cw_c1   c1   vss 2f
cw_c2   c2   vss 2f
cw_vb   vb   vss 5f
cw_e    e    vss 2f
cw_tt   tt   vss 2f
cw_t85  t85  vss 3f
cw_t105 t105 vss 3f
cw_inp  inp  vss 3f
cw_inn  inn  vss 3f
cw_ibc  ib_cmp  vss 5f
cw_ibt  ib_trim vss 5f
cw_clk  clkh vss 10f
cw_clkb clkb vss 10f
cw_cal  calh vss 10f
cw_calb calb vss 10f
cw_e85  en85h vss 10f
cw_e85b en85b vss 10f
cw_e105 en105h vss 10f
cw_e105b en105b vss 10f
cw_t0   tr0h vss 10f
cw_t1   tr1h vss 10f
cw_t2   tr2h vss 10f
cw_t3   tr3h vss 10f
cw_t4   tr4h vss 10f
cw_ts   trsh vss 10f
cw_out  out  vss 5f
cw_vld  vldh vss 5f
.ends wt_analog
