* kick: the comparator's kickback on the core, clocked against idle
* One analog top fed from the supply (2.2 V and 1.2 V, 10 ohm each) and from static
* controls (the 85 C setting in operation: en85 = 1, cal = 0, trim code 0) through 1 kOhm at
* 1.2 V levels, as the controller's buffers drive them. Two runs of the same start-up from
* zero: first with the comparator's clock held low (it idles, precharged, its inputs
* tracking), then clocked through its level shifter (10 kHz, 100 ns edges through 1 kOhm)
* from 300 us on. Both start alike, so clocked minus idle, on a common 0.2 us grid, is what
* the clocking does, whatever the start-up's own drift.
* In the window (the last four cycles, 700 us to 1.1 ms):
*   vref_ripple_mv  peak to peak of VREF clocked minus VREF idle
*   vref_shift_mv   magnitude of its mean (vref_shift_signed_mv with its sign)
*   dvin1_mv..dvin4_mv  v(inp) - v(inn) clocked against idle (the DC value) 1 us before
*                   each clock rise, as the input switches then hold it for the decision;
*                   dvin_max_mv the largest magnitude
* Everything from the schematic.
.include $ROOT/top/wt_analog.spice
.param ckhi=0
* ckhi: 0 holds the clock low (idle), 1 clocks it
Vvdd  vdd_s  0 PWL(0 0 10u {vdd})
Rvdd  vdd_s  vdd 10
Vvddl vddl_s 0 PWL(0 0 10u {vddl})
Rvddl vddl_s vddl 10
Vhi hi 0 PWL(0 0 10u {vddl})
Vlo lo 0 0
Vck ck_s 0 PULSE(0 {ckhi*vddl} 300u 100n 100n 49.9u 100u)
Rck ck_s ck 1k
Rcal lo cal 1k
Re85 hi en85 1k
Re105 lo en105 1k
Rt0 lo tr0 1k
Rt1 lo tr1 1k
Rt2 lo tr2 1k
Rt3 lo tr3 1k
Rt4 lo tr4 1k
Rts lo trs 1k
* the controller's input pins on cmp and vld: a few fF each
Ccmp cmp 0 2f
Cvld vld 0 2f
xa vdd vddl 0 ck cal en85 en105 tr0 tr1 tr2 tr3 tr4 trs cmp vld wt_analog
.save v(xa.vb) v(xa.inp) v(xa.inn)
.control
* the idle run, then the clocked one, each put on the same 0.1 us grid over the window
* (largest step 0.25 us: with 1 us the slow corner stopped on a regeneration of the comparator,
* design note 65, and with 0.5 us it did again once the core's HBTs became Nx=4 units, design
* note 75; the grid is tstep, 0.2 us)
alterparam ckhi=0
reset
tran 0.2u 1.1m 0 0.25u
linearize v(xa.vb) v(xa.inp) v(xa.inn)
set idleplot = $curplot
let idle_vb = v(xa.vb)
let idle_dv = v(xa.inp) - v(xa.inn)
alterparam ckhi=1
reset
tran 0.2u 1.1m 0 0.25u
linearize v(xa.vb) v(xa.inp) v(xa.inn)
let idle_vb = {$idleplot}.idle_vb
let idle_dv = {$idleplot}.idle_dv
let dvb = v(xa.vb) - idle_vb
let dvin = (v(xa.inp) - v(xa.inn)) - idle_dv
meas tran rip_hi max dvb from=700u to=1.1m
meas tran rip_lo min dvb from=700u to=1.1m
meas tran shift avg dvb from=700u to=1.1m
meas tran d1 find dvin at=699u
meas tran d2 find dvin at=799u
meas tran d3 find dvin at=899u
meas tran d4 find dvin at=999u
let ripple = 1e3 * (rip_hi - rip_lo)
let shift_s = 1e3 * shift
let shift_m = abs(shift_s)
let dv1 = 1e3 * d1
let dv2 = 1e3 * d2
let dv3 = 1e3 * d3
let dv4 = 1e3 * d4
let dvmax = max(abs(dv1), max(abs(dv2), max(abs(dv3), abs(dv4))))
echo "vref_ripple_mv = $&ripple"
echo "vref_shift_mv = $&shift_m"
echo "vref_shift_signed_mv = $&shift_s"
echo "dvin1_mv = $&dv1"
echo "dvin2_mv = $&dv2"
echo "dvin3_mv = $&dv3"
echo "dvin4_mv = $&dv4"
echo "dvin_max_mv = $&dvmax"
.endc
.end
