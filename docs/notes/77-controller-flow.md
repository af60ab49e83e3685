# 77: the controller through the kit's stock OpenROAD flow (bench 'flow')

**What runs.** `bash scripts/flow.sh` (`make flow`; signoff's command bench 'flow' in
signoff/witness_therm.toml) takes rtl/wt_ctrl.sv (top wt_ctrl) through OpenROAD-flow-scripts
at $FLOW_HOME, platform ihp-sg13g2, from synthesis to 6_final.odb, 6_final.spef and
6_final.gds, with the settings of flow/config.mk and the constraints of rtl/wt_ctrl.sdc. ORFS
runs with its make file named from the work tree (`make --file=$FLOW_HOME/Makefile`,
WORK_HOME under build/flow/orfs or $SIGNOFF_DIR/orfs, emptied first), so nothing is written
under $FLOW_HOME; two threads (NUM_CORES=2); TMPDIR=/tmp. Then flow/report_slack.tcl runs twice
in OpenROAD on 6_final.odb: the slow Liberty alone (sg13g2_stdcell_slow_1p08V_125C.lib) for
setup, the fast alone (sg13g2_stdcell_fast_1p32V_m40C.lib) for hold, each with the SDC, the
flow's extraction (6_final.spef, OpenRCX on the platform's rules), propagated clocks and
`set_timing_derate -early 0.95` / `-late 1.05` on cells and nets. scripts/flow_figures.py reads
the figures; tests/test_flow.py tests it on report texts in tests/cases/flow_*.

- route_violations: entries of the router's DRC report after its last iteration
  (5_route_drc.rpt), which must equal the route step's metric detailedroute__route__drc_errors.
- setup_slack_ns, hold_slack_ns: the least of the slacks of the paths listed
  (`report_checks -group_path_count 5`, every path group, asynchronous checks included), which
  must agree with `report_worst_slack` within 0.01 ns. The log must name the corner's Liberty,
  the derate and the check.

A failed step, a missing report or an unreadable number ends the script non-zero with no
figure.

**Settings (flow/config.mk) and why.**
- SYNTH_HDL_FRONTEND = slang: the RTL is SystemVerilog; this ORFS passes it to Yosys's read_slang.
- ABC_CLOCK_PERIOD_IN_PS = 100000000: the platform reads ABC's period from a literal
  `-period N` in the SDC; this SDC's period is a variable, which would give ABC a period of 0.
- CORNERS = slow fast (the platform's SLOW_LIB_FILES and FAST_LIB_FILES), HOLD_SLACK_MARGIN =
  0.05 ns: repair sees both corners the figures judge. In this run repair_timing found no setup
  and no hold violation after the tree or after global routing, so no buffer came from it.
- CORE_UTILIZATION 40%, PLACE_DENSITY 0.60: 163 cells (2,930 um^2) after synthesis; die 120.6 x
  120.6 um with the platform's 17.5 um ring margin; 223 instances and 47% utilisation at the end.
- CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um: the kit's Liberty limits fanout to 8, the
  clock tree's too. The tree has 11 buffers on two clock nets (clk, and clk_cmp after the AND
  gate); skew 0.23 ns setup, 0.15 ns hold (ORFS's final report).
- MAKE_TRACKS (flow/make_tracks.tcl): 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the
  cells' grid; FASTROUTE_TCL (flow/fastroute.tcl): 30% of each layer's capacity held back.
- FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2: no decap cells in the fill.
These four follow signoff's notes on this kit (`signoff help closing`); the platform's own
tracks, adjustment and fill were not run here for a comparison.
- Not set: SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL that sources the SDC again. They are for
  port budgets counted from the tree's mean arrival; this SDC counts them from clk's edge, which
  for a 20 us budget differs by the tree's 0.4 ns.

**Constraints (rtl/wt_ctrl.sdc).** clk 100,000 ns (10 kHz); uncertainty 0.2 ns setup, 0.05 ns
hold. clk_cmp = clk AND dec_en is a combinational generated clock on its own port (a name that
no synthesis changes); it has no output delay, so the timer lists it as the one unconstrained
endpoint. rst_n, sel, cmp and vld: input delay 20% of the period (20 us) max, 0 min, from the
rising edge of clk; the other outputs: output delay 20% max, 0 min. Inputs driven by
sg13g2_buf_2 (clk by sg13g2_buf_4), 10 fF on every output (a level shifter's input and its
wire). The 5% derate is also in the SDC, so the flow repairs with it.

**Figures** (`signoff sim signoff/witness_therm.toml flow --corner typ --out /tmp/flowsim`,
2026-12-26, working tree on commit cb82644; OpenROAD 26Q2, Yosys 0.69; the same numbers in an
earlier run of `scripts/flow.sh` and in the CI run of 1c6b385):

| figure | value | worst path |
|---|---|---|
| route_violations | 0 | 32, 4 and 5 violations after iterations 0 to 2, 0 after 3 |
| setup_slack_ns | 29998.375 (slow Liberty alone) | vld (input, 20 us) to cyc[6] at the falling edge: 1.66 ns of logic |
| hold_slack_ns | 0.0618 (fast Liberty alone) | sel_sync[0] to sel_sync[1], clock to Q straight to D |

Rows flow_route (max 0), flow_setup and flow_hold (min 0 ns): met. Time of the whole bench
(`/usr/bin/time` around signoff sim): 60 s wall, 66.7 s CPU (58.8 user, 7.9 system); detailed
routing is 18 s of it.

**Traps met.**
- The router writes its DRC report empty when no violation is left: the first form of the
  script took an empty report for a missing one and failed a clean run. The script now asks
  only that the file exists, and the count must match the metric.
- OpenSTA keeps times in single precision: at 50,000 ns its resolution is about 4 ps, and the
  worst path listed (29998.3750) and `report_worst_slack` (29998.3809) differ by 6 ps. The
  figure is the least listed slack; the two must agree within 0.01 ns.
- ORFS's `make lvs` is left out. As installed for ihp-sg13g2 it checks nothing: the platform
  sets no KLAYOUT_LVS_FILE, and the target writes the CDL, then 'LVS not supported on this
  platform' into 6_lvs.lvsdb and ends with status 0 (run once in build/, 2026-12-26). A bench
  that ran it would report a pass that no comparison made.
- OpenSTA infers no clock-gating check on the AND gate that makes clk_cmp: that dec_en changes
  only while clk is low (so clk_cmp cannot glitch) rests on the RTL's falling-edge registers
  (docs/controller.md), and no timing check here holds it.
- $FLOW_HOME is writable on this machine, and ORFS's final report removes a wt_ctrl.totCap
  from the tools' working folder (scripts/final_report.tcl): make runs in the work tree, so
  nothing of a run can land in $FLOW_HOME (none was left in the work tree's top either).
