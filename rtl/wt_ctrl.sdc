# witness-therm controller (rtl/wt_ctrl.sv): timing constraints, times in ns, loads in pF.
# The host clock is 10 kHz. Every flip-flop changes on the falling edge of clk; inputs are
# sampled there and the outputs change there, half a cycle from the host's rising edge.
current_design wt_ctrl

set period 100000.0
create_clock -name clk -period $period [get_ports clk]
# The tree's jitter and the host's: 0.2 ns for setup, 0.05 ns for hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# clk_cmp = clk AND dec_en, the comparator's clock: a copy of clk while dec_en is high.
# Generated on the port itself, so its name does not depend on synthesis; dec_en's gating
# check on the AND gate is the timer's own.
create_generated_clock -name clk_cmp -source [get_ports clk] -combinational [get_ports clk_cmp]

# Host interface: the host's signals (rst_n, sel) and the comparator's (cmp, vld) settle
# within 20% of the period after the rising edge of clk and hold past it; the outputs are
# taken by the host and the comparator 20% of the period before the next rising edge.
# rst_n and sel also pass two-flop synchronisers, so these bounds are the clocked case only.
set io_delay [expr {0.2 * $period}]
set data_in [get_ports {rst_n sel cmp vld}]
set data_out [get_ports {cal en85 en105 tr[*] trs flag ready}]
set_input_delay -clock clk -max $io_delay $data_in
set_input_delay -clock clk -min 0.0 $data_in
set_output_delay -clock clk -max $io_delay $data_out
set_output_delay -clock clk -min 0.0 $data_out

# Pins of a small IP: each input driven by a kit buffer of drive 2 (clk by one of drive 4),
# each output loaded by a level shifter's input inverter and its wire, 10 fF.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_in
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# On-chip variation: 5% on every cell and net, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
