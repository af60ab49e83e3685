* tempco: Brokaw core, loop, leakage compensation, start-up and tapmux over 0..125 C
* The core, its loop, leakcomp, the start-up and the tapmux as in the analog top, fed
* from {vdd} through 10 ohm. The supply is a 10 us ramp from 0 V: every temperature is
* the end of a start-up transient (see the title of the control block).
* tapmux set as in normal running at the 85 C setting: en85 on, en105 off, cal off, its
* control pins driven from DC sources through 1 kOhm at 2.2 V levels. The comparator's
* inputs (gates of its input pair, a few fF) load inp and inn; its bias pins are loaded
* as the comparator loads them: a diode-connected sg13_hv_nmos each.
* Figures: vref_var_mv, ptat_dev_pct, vce_max_v, vbc_fwd_v, ileak_comp_125_na,
* v_tap85_zero_c, v_tap105_zero_c, ivdd_core_ua (27 C, interpolated between 25 and 30 C).

Vdd vdd_s 0 PWL(0 0 10u {vdd})
Rvdd vdd_s vdd 10

xcore c1 c2 vb e tt t85 t105 ra rb vdd 0 bg_core
xloop c1 c2 vb tt ib_cmp ib_trim vdd 0 bg_loop
* ammeter (measurement only): the current leakcomp takes out of vb
Vlc vb vb_lc DC 0
xlc   ra rb vb_lc vdd 0 leakcomp
xsu   vb c2 vdd 0 startup
xmux  t85 t105 vb inp inn en85 en85b en105 en105b cal calb vdd 0 tapmux

* ---- tapmux control: en85 = 1, en105 = 0, cal = 0 (2.2 V levels, 1 kOhm each)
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

.save v(vb) v(e) v(c1) v(c2) v(xcore.e2) v(t85) v(t105) v(inp) v(inn) i(vlc) i(vdd)

.control
* 0..125 C in 5 C steps (the sweep of .dc temp 0 125 5), done as 26 start-ups (the
* specification's fine sweeps are the model's; design note 62). Newton
* from zero, gmin and source stepping land on non-solutions on this circuit (nodes of nA
* and fA: a saturated state with VB near 1.6 V that violates KCL through the Miller
* network's resistor), and a transient operating point with the supply switched on in
* one step stops on 'timestep too small' under trapezoidal integration. Each point is
* therefore a 3 ms transient from all-zero nodes with the supply ramped up in 10 us:
* the start-up brings the core up every time, and the figures are the last time point
* (VB moves by under 1 uV over its last 20 us). Under trapezoidal integration 7 to 21
* of 126 start-ups (a 1 C grid) stopped on 'timestep too small' between 13 and 19 us, where VB
* overshoots and Q1 briefly saturates; the configuration's first-order gear runs all.
let vref = vector(26)
let vpt = vector(26)
let vce1 = vector(26)
let vce2 = vector(26)
let vbc1 = vector(26)
let vbc2 = vector(26)
let d85 = vector(26)
let d105 = vector(26)
let ilc = vector(26)
let idd = vector(26)
let dc21 = vector(26)
let dpn = vector(26)
let k = 0
while k le 25
  reset
  let tk = k * 5
  set temp = $&tk
  tran 1u 3m uic
  let n = length(v(vb)) - 1
  let t1 = v(vb)[n]
  let const.vref[k] = t1
  let t1 = v(e)[n]
  let const.vpt[k] = t1
  let t1 = v(c1)[n] - v(e)[n]
  let const.vce1[k] = t1
  let t1 = v(c2)[n] - v(xcore.e2)[n]
  let const.vce2[k] = t1
  let t1 = v(vb)[n] - v(c1)[n]
  let const.vbc1[k] = t1
  let t1 = v(vb)[n] - v(c2)[n]
  let const.vbc2[k] = t1
  let t1 = v(t85)[n] - v(vb)[n]
  let const.d85[k] = t1
  let t1 = v(t105)[n] - v(vb)[n]
  let const.d105[k] = t1
  let t1 = i(vlc)[n]
  let const.ilc[k] = t1
  let t1 = i(vdd)[n]
  let const.idd[k] = t1
  let t1 = v(c2)[n] - v(c1)[n]
  let const.dc21[k] = t1
  let t1 = v(inp)[n] - v(inn)[n]
  let const.dpn[k] = t1
  destroy $curplot
  let k = k + 1
end
setplot const
let vref_var_mv = (vecmax(vref) - vecmin(vref)) * 1000
let slope = vector(25)
let k = 0
while k lt 25
  let slope[k] = vpt[k+1] - vpt[k]
  let k = k + 1
end
let smean = mean(slope)
let ptat_dev_pct = vecmax(abs(slope - smean)) / smean * 100
let m1 = vecmax(vce1)
let m2 = vecmax(vce2)
let vce_max_v = (m1 + m2 + abs(m1 - m2)) / 2
let m1 = vecmax(vbc1)
let m2 = vecmax(vbc2)
let vbc_fwd_v = (m1 + m2 + abs(m1 - m2)) / 2
let ileak_comp_125_na = ilc[25] * 1e9
let ivdd_core_ua = abs(0.6 * idd[5] + 0.4 * idd[6]) * 1e6
* zero crossings of v(tap) - VREF (rising with temperature), interpolated
let v_tap85_zero_c = -1
let v_tap105_zero_c = -1
let k = 1
while k le 25
  if d85[k] ge 0
    if d85[k-1] lt 0
      let v_tap85_zero_c = 5 * (k - 1 + (0 - d85[k-1]) / (d85[k] - d85[k-1]))
    end
  end
  if d105[k] ge 0
    if d105[k-1] lt 0
      let v_tap105_zero_c = 5 * (k - 1 + (0 - d105[k-1]) / (d105[k] - d105[k-1]))
    end
  end
  let k = k + 1
end
let dmin = vecmin(dc21)
let dmax = vecmax(dc21)
let v0 = vref[0]
let v27 = 0.6 * vref[5] + 0.4 * vref[6]
let v125 = vref[25]
let pn85 = dpn[17] * 1000
let pn125 = dpn[25] * 1000
echo "info: vref at 0/27/125 C: $&v0 $&v27 $&v125 V; v(c2)-v(c1) from $&dmin to $&dmax V"
echo "info: v(inp)-v(inn) (t85 selected) at 85 C $&pn85 mV, at 125 C $&pn125 mV"
echo "vref_var_mv = $&vref_var_mv"
echo "ptat_dev_pct = $&ptat_dev_pct"
echo "vce_max_v = $&vce_max_v"
echo "vbc_fwd_v = $&vbc_fwd_v"
echo "ileak_comp_125_na = $&ileak_comp_125_na"
echo "v_tap85_zero_c = $&v_tap85_zero_c"
echo "v_tap105_zero_c = $&v_tap105_zero_c"
echo "ivdd_core_ua = $&ivdd_core_ua"
.endc
.end
