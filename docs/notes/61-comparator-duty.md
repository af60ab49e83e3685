# 61: the first trip decision differed from the next ones

**Seen.** The trip bench at typical (signoff sim ... trip --corner typ, build/sim-lead-trip,
first form of the controller): the runs at 84.21 C (85 C setting) and 104.12 C (105 C
setting) gave decisions 0, 1, 1 in the three cycles after READY; the bench fails such a run
(design review R10). Runs 1 C either side agreed (0, 0, 0 and 1, 1, 1).

**Cause.** The comparator was clocked only in decision cycles (6-11 and 14 on). Its
evaluations load the core (VREF was about 4 mV lower while it decided, 1.018 to 1.029 V in
the start-up run of note 60), and in the quiet cycles 12 and 13 the core recovered, so the
first trip decision saw another VREF than the decisions after it.

**Fix.** The controller clocks the comparator in every cycle once out of reset and uses
only the decisions of the search and trip cycles (rtl/wt_ctrl.sv; the RTL bench expects a
clk_cmp pulse in every cycle after the first). The load is then the same in every cycle,
and the calibration sees the same core as the trip decisions do.

**Left open.** The coupling itself (a VREF shift of a few mV while the comparator runs) is
not yet traced to its path (bias pins, supply or inputs).

**Later.** The coupling was the comparator's kickback on its high-impedance inputs (design
note 64); the input switches now hold the inputs through each evaluation, and the kick
bench shows VREF clocked against idle within 2 uV in the mean at three corners. The
controller again clocks the comparator in the search and trip cycles only, which saves a
third of a whole-circuit run's time points (design note 71); the trip bench's check that the
three decisions after READY agree on a settled input stands guard over this note's fault.
