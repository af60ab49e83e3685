* tempco_grid: the temperature sweep of tempco and tempco_nocomp, from DC (design note 10).
* The including deck defines, before this block:
*   .param ns_* and .nodeset v(NODE)={ns_*} for every named node of the core, the loop,
*   the start-up, the compensation and the tapmux, and the lists nsn (nodes) and nsp
*   (their parameters), in the same order;
*   the shell variable ilc_expr: the current that leakcomp takes out of vb.
* Steps: start-up transients from zero (10 us ramp, 1.5 ms) at 125, 27 and 0 C give the
* settled state; the 0 C one seeds the node set; Newton converges from it at 0 C and
* `dc temp 0 125 1` walks up, each point from the last. The checks below must all pass,
* or the deck prints an error and no figure. The transients run 1.5 ms (3 ms before design
* note 79): VB settles within about 0.4 ms at every corner, and at 1.5 ms the DC walk met the
* settled transients within 5.3 uV at slow and fast (reduced extraction) and 3.6 uV in mismatch
* sample 1 of the full extraction at typ (within 1.2 uV at 3 ms), the limit being 0.1 mV; the
* transients were two thirds of a full-extraction run's time.
.control
let trt = vector(3)
let trt[0] = 125
let trt[1] = 27
let trt[2] = 0
let trvb = vector(3)
let tre = vector(3)
let trx = vector(3)
let j = 0
while j lt 3
  reset
  let tk = trt[j]
  set temp = $&tk
  tran 1u 1.5m uic
  let n = length(v(vb)) - 1
  let t1 = v(vb)[n]
  let const.trvb[j] = t1
  let t1 = v(e)[n]
  let const.tre[j] = t1
  let t1 = abs(v(vb)[n] - v(vb)[n-20])
  let const.trx[j] = t1
  if j eq 2
    * seed the node set from the settled 0 C state (6 + 6 digits: ngspice's substitution
    * prints 6)
    let i = 1
    while i le $#nsn
      set nd = $nsn[$&i]
      set pn = $nsp[$&i]
      let nsv = v($nd)[n]
      let nshi = floor(nsv*1e5)/1e5
      let nslo = nsv - nshi
      alterparam $pn = {$&nshi+$&nslo}
      let i = i + 1
    end
  end
  destroy $curplot
  let j = j + 1
end
reset
dc temp 0 125 1
let nt = length(v(vb))
let vref = v(vb)
let vpt = v(e)
* ---- checks on every point of the walk
let isodrop = vecmax(abs(v(vb) - v(xmux.vi)))
let ttmin = vecmin(v(tt) - v(e))
* A jump to another solution is a step of VB that stands out from its neighbours; a
* steep but smooth VB (a mismatch sample's real curve: up to 0.46 mV a step near 125 C,
* design note 16) is not. Each 1 C step is checked against the mean of its two neighbours
* (the ends against the line through the next two); the largest step is printed too.
let dvb = vector(nt - 1)
let k = 0
while k lt nt - 1
  let dvb[k] = vref[k+1] - vref[k]
  let k = k + 1
end
let stepmax = vecmax(abs(dvb))
let jumpmax = abs(dvb[0] - 2 * dvb[1] + dvb[2])
let dj = abs(dvb[nt-2] - 2 * dvb[nt-3] + dvb[nt-4])
if dj gt jumpmax
  let jumpmax = dj
end
let k = 1
while k lt nt - 2
  let dj = abs(dvb[k] - (dvb[k-1] + dvb[k+1]) / 2)
  if dj gt jumpmax
    let jumpmax = dj
  end
  let k = k + 1
end
* DC against the settled transients (at 125, 27, 0 C)
let dtr0 = vref[125] - const.trvb[0]
let dtr1 = vref[27] - const.trvb[1]
let dtr2 = vref[0] - const.trvb[2]
let dtrmax = abs(dtr0)
if abs(dtr1) gt dtrmax
  let dtrmax = abs(dtr1)
end
if abs(dtr2) gt dtrmax
  let dtrmax = abs(dtr2)
end
let dtr0u = dtr0 * 1e6
let dtr1u = dtr1 * 1e6
let dtr2u = dtr2 * 1e6
let isou = isodrop * 1e6
let stepu = stepmax * 1e6
let jumpu = jumpmax * 1e6
let trxu = vecmax(const.trx) * 1e6
echo "info: dc points $&nt; DC - settled transient at 0 / 27 / 125 C: $&dtr2u / $&dtr1u / $&dtr0u uV (VB's last-20-step drift in the transients at most $&trxu uV)"
echo "info: KCL checks: largest drop across the isolation resistor $&isou uV, smallest v(tt) - v(e) $&ttmin V, largest 1 C step of VB $&stepu uV, largest departure of a step from its neighbours $&jumpu uV"
* ok stays 0 if any check could not be computed
let ok = 0
let ok = (nt eq 126) * (isodrop lt 1e-4) * (ttmin gt 0.1) * (jumpmax lt 2e-5) * (dtrmax lt 1e-4)
if ok eq 0
  echo "Error: the DC operating point failed a check (see the info lines above); no figure is printed"
else
  let vref_var_mv = (vecmax(vref) - vecmin(vref)) * 1000
  let slope = vector(125)
  let k = 0
  while k lt 125
    let slope[k] = vpt[k+1] - vpt[k]
    let k = k + 1
  end
  let smean = mean(slope)
  let ptat_dev_pct = vecmax(abs(slope - smean)) / smean * 100
  let vce1 = v(c1) - v(e)
  let vce2 = v(c2) - v(xcore.e2)
  let m1 = vecmax(vce1)
  let m2 = vecmax(vce2)
  let vce_max_v = (m1 + m2 + abs(m1 - m2)) / 2
  let vbc1 = v(vb) - v(c1)
  let vbc2 = v(vb) - v(c2)
  let m1 = vecmax(vbc1)
  let m2 = vecmax(vbc2)
  let vbc_fwd_v = (m1 + m2 + abs(m1 - m2)) / 2
  let ilc = $ilc_expr
  let ileak_comp_125_na = ilc[125] * 1e9
  let ilq = i(vprq)
  let ilm = i(vprm)
  let ileak_vb_125_na = (ilq[125] + ilm[125] / 2) * 1e9
  let ilq125 = ilq[125] * 1e9
  let ilm125 = ilm[125] / 2 * 1e9
  let idd = i(vdd)
  let ivdd_core_ua = abs(idd[27]) * 1e6
  let vref_125_v = vref[125]
  let d85 = v(t85) - v(vb)
  let d105 = v(t105) - v(vb)
  let v_tap85_zero_c = -1
  let v_tap105_zero_c = -1
  let v_tap85_slope_mv_c = 0
  let v_tap105_slope_mv_c = 0
  let k = 1
  while k le 125
    if d85[k] ge 0
      if d85[k-1] lt 0
        let v_tap85_zero_c = k - 1 + (0 - d85[k-1]) / (d85[k] - d85[k-1])
        let v_tap85_slope_mv_c = (d85[k] - d85[k-1]) * 1000
      end
    end
    if d105[k] ge 0
      if d105[k-1] lt 0
        let v_tap105_zero_c = k - 1 + (0 - d105[k-1]) / (d105[k] - d105[k-1])
        let v_tap105_slope_mv_c = (d105[k] - d105[k-1]) * 1000
      end
    end
    let k = k + 1
  end
  let dc21 = v(c2) - v(c1)
  let dmin = vecmin(dc21)
  let dmax = vecmax(dc21)
  let v0 = vref[0]
  let v27 = vref[27]
  let v125 = vref[125]
  let dpn = v(inp) - v(inn)
  let pn85 = dpn[85] * 1000
  let pn125 = dpn[125] * 1000
  let ravec = v(ra)
  let rbvec = v(rb)
  let ra125 = ravec[125]
  let rb125 = rbvec[125]
  let rbc1 = v(c1)[125] - v(vb)[125]
  let rbc2 = v(c2)[125] - v(vb)[125]
  echo "info: vref at 0/27/125 C: $&v0 $&v27 $&v125 V; v(c2)-v(c1) from $&dmin to $&dmax V"
  echo "info: v(inp)-v(inn) (t85 selected) at 85 C $&pn85 mV, at 125 C $&pn125 mV"
  echo "info: 125 C: leakage into VB $&ileak_vb_125_na nA (Q1 + Q2 collector-base $&ilq125 nA, M5 drain-well $&ilm125 nA); compensation takes $&ileak_comp_125_na nA"
  echo "info: 125 C: real collector-base reverse bias Q1 $&rbc1 V, Q2 $&rbc2 V; replica nodes ra $&ra125 V, rb $&rb125 V"
  echo "vref_var_mv = $&vref_var_mv"
  echo "ptat_dev_pct = $&ptat_dev_pct"
  echo "vce_max_v = $&vce_max_v"
  echo "vbc_fwd_v = $&vbc_fwd_v"
  echo "ileak_comp_125_na = $&ileak_comp_125_na"
  echo "ileak_vb_125_na = $&ileak_vb_125_na"
  echo "v_tap85_zero_c = $&v_tap85_zero_c"
  echo "v_tap105_zero_c = $&v_tap105_zero_c"
  echo "v_tap85_slope_mv_c = $&v_tap85_slope_mv_c"
  echo "v_tap105_slope_mv_c = $&v_tap105_slope_mv_c"
  echo "ivdd_core_ua = $&ivdd_core_ua"
  echo "vref_125_v = $&vref_125_v"
end
.endc
