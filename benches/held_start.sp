* held_start: the core released from its zero-current state, the supply already up
* The core, its loop, leakcomp, the start-up and the tapmux with tempco's loads (the
* tapmux in normal running at the 85 C setting, its controls from DC sources through
* 1 kOhm at 2.2 V levels; the comparator's input gates and its bias pins as diode-connected
* NMOS), fed from {vdd} through 10 ohm, DC: the supply is at its corner value throughout.
* The core is held in its zero-current state for the operating point and released at
* t = 0: `.ic` without `uic` holds VB and e at 0 and c1 and c2 at vdd while ngspice solves
* the operating point around them, and lets go when the transient starts. Q1, Q2, the
* mirror M3/M4/M6/M7 and M5 are then off, and M5's gate (c2) is at vdd instead of at 0 V
* as in a ramp from zero, where M5 turns on by itself (design note 69): only the
* start-up's pull on c2 can start the core.
* Not the whole top: its operating point (comparator, level shifters) does not converge
* at the slow corner, and a seed from a transient would start the core.
* gmin = 1e-15 S: the zero state's leakage is the models', not ngspice's 1e-12 S across
* every junction (design note 11).
* Figures, from the schematic, over a 1 ms run (largest step 1 us):
*   vref_final_v        VREF's mean over the run's last 50 us
*   vref_drift_mv       that mean minus the mean over the 50 us before it
*   vref_settle_us      time from the release after which VREF stays within 1% of its final
*                       value, on a 0.2 us grid. A core that did not start (final VREF
*                       outside 0.5..1.6 V, as in the start-up bench) or a VREF still
*                       drifting at the end (by more than 0.1% of it) has not settled
*                       within the run: the figure is then the run's length, 1000 us, a
*                       floor of the true time.
*   vref_overshoot_pct  VREF's largest excursion above the final value, in % of it (only
*                       for a core that started)
.option gmin=1e-15

Vdd vdd_s 0 DC {vdd}
Rvdd vdd_s vdd 10

xcore c1 c2 vb e tt t85 t105 ra rb vdd 0 bg_core
xloop c1 c2 vb tt ib_cmp ib_trim vdd 0 bg_loop
xlc   ra rb vb vdd 0 leakcomp
xsu   vb c2 vdd 0 startup
xmux  t85 t105 vb inp inn en85 en85b en105 en105b cal calb trk trkb vdd 0 tapmux

* ---- tapmux control: en85 = 1, en105 = 0, cal = 0, trk = 1 (2.2 V levels, 1 kOhm each)
Ve85  se85  0 DC {vdd}
Re85  se85  en85 1k
Ve85b se85b 0 DC 0
Re85b se85b en85b 1k
Ve105  se105  0 DC 0
Re105  se105  en105 1k
Ve105b se105b 0 DC {vdd}
Re105b se105b en105b 1k
Vcal  scal  0 DC 0
Rcal  scal  cal 1k
Vcalb scalb 0 DC {vdd}
Rcalb scalb calb 1k
Vtrk  strk  0 DC {vdd}
Rtrk  strk  trk 1k
Vtrkb strkb 0 DC 0
Rtrkb strkb trkb 1k
* ---- comparator loads: input gates on inp, inn; bias pins as diode-connected NMOS
cin_p inp 0 5f
cin_n inn 0 5f
xnbc ib_cmp  ib_cmp  0 0 sg13_hv_nmos w=1u l=4u
xnbt ib_trim ib_trim 0 0 sg13_hv_nmos w=1u l=4u
* ---- estimated wire loads, as in the analog top
cw_c1 c1 0 2f
cw_c2 c2 0 2f
cw_vb vb 0 5f
cw_e  e  0 2f
cw_tt tt 0 2f
cw_t85 t85 0 3f
cw_t105 t105 0 3f
cw_inp inp 0 3f
cw_inn inn 0 3f
cw_ibc ib_cmp 0 5f
cw_ibt ib_trim 0 5f

* the zero-current state: VB and VPTAT at 0, both collectors at the supply
.ic v(vb)=0 v(e)=0 v(c1)={vdd} v(c2)={vdd}
.save v(vb) v(c1) v(c2) v(e) v(xsu.x)
.control
tran 0.2u 1m 0 1u
* operating point at t = 0: the core held off
let vb0 = v(vb)[0]
let c10 = v(c1)[0]
let c20 = v(c2)[0]
let x0 = v(xsu.x)[0]
echo "held at t = 0: vb $&vb0 V, c1 $&c10 V, c2 $&c20 V, start-up node x $&x0 V"
linearize v(vb)
let tend = time[length(time) - 1]
meas tran vf avg v(vb) from=950u to=1m
meas tran vp avg v(vb) from=900u to=950u
meas tran vmax max v(vb)
let drift = 1e3 * (vf - vp)
let lim = 0.01 * abs(vf)
* the last grid time at which VREF is outside the band, 0 if it never is
let outside = time * (abs(v(vb) - vf) gt lim)
let settle = 1e6 * vecmax(outside)
let started = (vf gt 0.5) and (vf lt 1.6)
let steady = abs(drift) le (1e3 * 1e-3 * abs(vf))
if started and steady
  echo "VREF settled: final $&vf V"
else
  echo "VREF did not settle within the run (final $&vf V, drift $&drift mV)"
  let settle = 1e6 * tend
end
echo "vref_final_v = $&vf"
echo "vref_drift_mv = $&drift"
echo "vref_settle_us = $&settle"
* the overshoot only of a core that started
if started
  let over = 100 * (vmax - vf) / vf
  if over lt 0
    let over = 0
  end
  echo "vref_overshoot_pct = $&over"
end
.endc
.end
