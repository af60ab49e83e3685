witness-therm supply current: the whole IP calibrated and running, controller as kit cells
* The controller is its synthesised netlist of the kit's standard cells, as
* transistors (build/ctrl/wt_ctrl_cells.spice, made by scripts/build_ctrl.sh), so
* the 1.2 V current is the cells' own. Mean currents over the ten clock cycles
* that start one cycle after READY rises; magnitudes printed (the sources deliver).
.include ../top/wt_analog.spice
.include ../build/ctrl/wt_ctrl_cells.spice
.param selv=0
.include harness.inc
xctrl clk rst_n sel cmp vld clk_cmp cal en85 en105 tr0 tr1 tr2 tr3 tr4 trs flag ready vddl 0 wt_ctrl_cells
.save v(ready) i(vvdd) i(vvddl)
.control
tran 1u 2.9m
meas tran t_ready when v(ready)=0.5 rise=1
let t_from = t_ready + 100u
let t_to = t_ready + 1.1m
meas tran ivdd_avg avg i(vvdd) from=$&t_from to=$&t_to
meas tran ivddl_avg avg i(vvddl) from=$&t_from to=$&t_to
let ready_us = t_ready * 1e6
let ivdd_ua = abs(ivdd_avg) * 1e6
let ivddl_na = abs(ivddl_avg) * 1e9
print ready_us ivdd_ua ivddl_na
.endc
.end
