* witness-therm controller as RTL in Icarus (XSPICE d_cosim, simulation="ivlng"), behind
* the kit's standard cells as transistors. Used by the transistor benches, the supply bench
* too. The synthesised netlist of kit cells (wt_ctrl_cells, built beside the RTL) is the
* form that would give the 1.2 V current; it stops ngspice so far (design note 41).
*
* Needs: build/ctrl/wt_ctrl.vvp (scripts/build_ctrl.sh; $ROOT is the project root) and
* .param vddl (the corner's 1.2 V rail: 1.2 typ, 1.08 slow, 1.32 fast); the kit's
* sg13g2_stdcell subcircuits are supplied by the run.
*
* Inputs: adc bridges with their threshold at vddl/2, measured against vss, behind a pin
* load of 2 fF (one standard-cell input and its wire). Outputs: dac bridges with 20 ns
* edges between 0 and vddl, each driving a kit buffer (transistors, supplied from vddl and
* vss) whose output is the pin: the pin's drive, edges, leakage and load response are the
* kit cell's. The dac bridges are referenced to node 0: vss must be the bench's ground.
* Port order of d_cosim for Icarus: the module's inputs in declaration order, then its
* outputs, a vector MSB first (tr[4] .. tr[0]).
.subckt wt_ctrl_cosim clk rst_n sel cmp vld clk_cmp cal en85 en105 tr0 tr1 tr2 tr3 tr4 trs
+ flag ready vddl vss

* ---- inputs: pin loads and threshold detection at vddl/2 ----
cp_clk clk   vss 2f
cp_rst rst_n vss 2f
cp_sel sel   vss 2f
cp_cmp cmp   vss 2f
cp_vld vld   vss 2f
ain [%vd(clk vss) %vd(rst_n vss) %vd(sel vss) %vd(cmp vss) %vd(vld vss)]
+   [d_clk d_rst_n d_sel d_cmp d_vld] wt_ctrl_in
.model wt_ctrl_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* ---- the RTL ----
artl [d_clk d_rst_n d_sel d_cmp d_vld]
+    [d_clk_cmp d_cal d_en85 d_en105 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_trs d_flag d_ready] wt_ctrl_rtl
.model wt_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/wt_ctrl.vvp"]

* ---- outputs: 20 ns edges into kit buffers ----
aout [d_clk_cmp d_cal d_en85 d_en105 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_trs d_flag d_ready]
+    [a_clk_cmp a_cal a_en85 a_en105 a_tr4 a_tr3 a_tr2 a_tr1 a_tr0 a_trs a_flag a_ready] wt_ctrl_out
.model wt_ctrl_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=20n t_fall=20n

* clk_cmp fans out to the comparator's level shifter and its wire: the stronger buffer.
xb_clk   clk_cmp a_clk_cmp vddl vss sg13g2_buf_2
xb_cal   cal     a_cal     vddl vss sg13g2_buf_1
xb_en85  en85    a_en85    vddl vss sg13g2_buf_1
xb_en105 en105   a_en105   vddl vss sg13g2_buf_1
xb_tr4   tr4     a_tr4     vddl vss sg13g2_buf_1
xb_tr3   tr3     a_tr3     vddl vss sg13g2_buf_1
xb_tr2   tr2     a_tr2     vddl vss sg13g2_buf_1
xb_tr1   tr1     a_tr1     vddl vss sg13g2_buf_1
xb_tr0   tr0     a_tr0     vddl vss sg13g2_buf_1
xb_trs   trs     a_trs     vddl vss sg13g2_buf_1
xb_flag  flag    a_flag    vddl vss sg13g2_buf_1
xb_ready ready   a_ready   vddl vss sg13g2_buf_1
.ends wt_ctrl_cosim
