* stability: loop gain of the Brokaw core's feedback loops, Tian's probe
* Each loop is broken with a Middlebrook/Tian probe (a 0 V series source and a 0 A
* shunt source: measurement only, both zero in DC, so the operating point is the
* circuit's own). Two AC runs a probe (voltage, then current injection) give
*   Tv = -v(a)/v(b), Ti = i_a/i_b, T = (Tv Ti - 1)/(Tv + Ti + 2),
* a = the side that drives the node, b = the side that it feeds.
* Loop 1, at vb: M5, the sink, the Miller network (bg_loop) and leakcomp drive;
*   Q1/Q2's bases, the start-up's gate and the tapmux are fed.
* Loop 2, at tt: M6 (bg_loop) drives the trip segment and RP (bg_core): the local loop
*   Q1 -> M3 -> M6 -> RT/RP -> e -> Q1 inside the core.
* leakcomp holds no loop (a diode and its copy). The temperature is signoff's.
* The operating point is a true DC solution (design note 10): a start-up transient from
* zero at 0 C seeds a node set, `dc temp 0 125 1` walks to the bench's temperature, the
* walk's point there seeds the node set again and Newton converges on it; where Newton
* misses from it, the walk's points 1, 2, 3, 5 and 8 C to either side seed it in turn
* (design note 18). Each point is checked (VB against the walk at the bench's temperature
* within 10 uV, the drop across the tapmux's isolation resistor under 0.1 mV, tt at least
* 0.1 V above e) before any AC run, the first that passes is taken, and if none passes the
* deck stops with an error. ngspice's transient fallback is cut to 1 us with the sources
* ramped over that 1 us (optran), so a point that Newton, gmin and source stepping miss
* ends with the bandgap far from settled and fails the checks, without a failed transient. The four AC runs each take their operating point from the same
* node set and converge on the same point; gmin = 1e-15 S as in tempco.
* The loads are tempco's: the tapmux (t85 selected, its control pins from DC sources
* through 1 kOhm), the comparator's input gates, its bias pins as diode-connected
* sg13_hv_nmos. The tapmux's isolation resistor and hold capacitor on vb are fed (b side).
* Figure: pm_deg, the smaller phase margin of the two loops (also pm_vb_deg, pm_tt_deg,
* and the crossover frequencies).

.option gmin=1e-15

Vdd vdd_s 0 DC {vdd} PWL(0 0 10u {vdd})
Rvdd vdd_s vdd 10

xcore c1 c2 vb e tt t85 t105 ra rb vdd 0 bg_core
xloop c1 c2 vba tta ib_cmp ib_trim vdd 0 bg_loop
xlc   ra rb vba vdd 0 leakcomp
xsu   vb c2 vdd 0 startup
xmux  t85 t105 vb inp inn en85 en85b en105 en105b cal calb trk trkb vdd 0 tapmux

* ---- probes: v(b) - v(a) = Vz; Iz into a
Vzv vb vba DC 0 AC 0
Izv 0 vba DC 0 AC 0
Vzt tt tta DC 0 AC 0
Izt 0 tta DC 0 AC 0

* ---- tapmux control (en85 = 1, en105 = 0, cal = 0, trk = 1) and comparator loads, as in tempco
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

* ---- node set for Newton, seeded by the control block (zero until then; the start-up
* transient uses uic and ignores it)
.param ns_c1=0 ns_c2=0 ns_vb=0 ns_e=0 ns_e2=0 ns_tt=0 ns_ra=0 ns_rb=0 ns_ibc=0 ns_ibt=0
+ ns_nb=0 ns_nc=0 ns_t1=0 ns_t2=0 ns_t3=0 ns_t4=0 ns_s1=0 ns_s2=0 ns_x=0 ns_t85=0
+ ns_t105=0 ns_inp=0 ns_inn=0 ns_ts=0 ns_vi=0 ns_vba=0 ns_tta=0 ns_vdd=0
.nodeset v(c1)={ns_c1} v(c2)={ns_c2} v(vb)={ns_vb} v(e)={ns_e} v(xcore.e2)={ns_e2}
.nodeset v(tt)={ns_tt} v(ra)={ns_ra} v(rb)={ns_rb} v(ib_cmp)={ns_ibc}
.nodeset v(ib_trim)={ns_ibt} v(xloop.nb)={ns_nb} v(xloop.nc)={ns_nc} v(xloop.t1)={ns_t1}
.nodeset v(xloop.t2)={ns_t2} v(xloop.t3)={ns_t3} v(xloop.t4)={ns_t4} v(xsu.s1)={ns_s1}
.nodeset v(xsu.s2)={ns_s2} v(xsu.x)={ns_x} v(t85)={ns_t85} v(t105)={ns_t105}
.nodeset v(inp)={ns_inp} v(inn)={ns_inn} v(xmux.ts)={ns_ts} v(xmux.vi)={ns_vi}
.nodeset v(vba)={ns_vba} v(tta)={ns_tta} v(vdd)={ns_vdd}

.control
set nsn = ( c1 c2 vb e xcore.e2 tt ra rb ib_cmp ib_trim xloop.nb xloop.nc xloop.t1 xloop.t2 xloop.t3 xloop.t4 xsu.s1 xsu.s2 xsu.x t85 t105 inp inn xmux.ts xmux.vi vba tta vdd )
set nsp = ( ns_c1 ns_c2 ns_vb ns_e ns_e2 ns_tt ns_ra ns_rb ns_ibc ns_ibt ns_nb ns_nc ns_t1 ns_t2 ns_t3 ns_t4 ns_s1 ns_s2 ns_x ns_t85 ns_t105 ns_inp ns_inn ns_ts ns_vi ns_vba ns_tta ns_vdd )
* the bench's temperature (signoff's .temp), read from a device after a 2 ns run
tran 1n 2n uic
let tb = @rvdd[temp]
set tbs = "$&tb"
destroy all
* ---- start-up from zero at 0 C (10 us supply ramp, 3 ms) seeds the node set
reset
optran 1 1 1 1e-9 1e-6 1e-6
set temp = 0
tran 1u 3m uic
let n = length(v(vb)) - 1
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
destroy all
* ---- walk 0..125 C on DC, each point from the last
reset
optran 1 1 1 1e-9 1e-6 1e-6
dc temp 0 125 1
set wplot = "$curplot"
let wvb = v(vb)[$tbs]
let wvbhi = floor(wvb*1e5)/1e5
let wvblo = wvb - wvbhi
set wvbhs = "$&wvbhi"
set wvbls = "$&wvblo"
* ---- Newton at the bench's temperature from a node set of the walk's points, and its
* checks. The walk's point at the bench's temperature is tried first; where Newton (and
* its gmin and source stepping) misses from it (fast at 2.0 V, res wcs with hbt bcs, at
* 27 C: design note 18), the walk's points 1, 2, 3, 5 and 8 C to either side seed it in
* turn. Each result must pass every check against the walk at the bench's temperature;
* the first that does is the operating point, and its node set stays for the AC runs.
* ngspice's transient fallback (1 us, sources ramped over it) ends far from the settled
* point, so a point that Newton misses fails the checks.
set found = 0
set seedk = none
foreach k 0 1 -1 2 -2 3 -3 5 -5 8 -8
  if $found eq 0
    setplot $wplot
    let n = $tbs + $k
    set seedt = "$&n"
    if (n ge 0) and (n le 125)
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
      reset
      optran 1 1 1 1e-9 1e-6 1e-6
      set temp = $tbs
      * an empty plot first: an op that fails makes none, and the checks below then find
      * no vectors (not the walk's) and fail
      setplot new
      let ok = 0
      op
      let dwalk = abs(v(vb) - ($wvbhs + $wvbls))
      let isodrop = abs(v(vb) - v(xmux.vi))
      let ttme = v(tt) - v(e)
      let dwu = dwalk * 1e6
      let isou = isodrop * 1e6
      echo "info: op at $tbs C from the walk's point at $seedt C: vb = $&v(vb)  e = $&v(e)  c1 = $&v(c1)  c2 = $&v(c2)  tt = $&v(tt)"
      echo "info: op against the DC walk: $&dwu uV; drop across the isolation resistor $&isou uV; v(tt) - v(e) $&ttme V"
      * ok stays 0 if any of the three could not be computed
      let ok = 0
      let ok = (dwalk lt 1e-5) * (isodrop lt 1e-4) * (ttme gt 0.1)
      if ok eq 1
        set found = 1
        set seedk = $k
      end
    end
  end
end
if $found eq 0
  echo "Error: no DC operating point passed the checks (see the info lines above); no margin is measured"
  quit 1
end
echo "info: operating point from the walk's point $seedk C away from the bench's temperature"
* ---- loop 1: vb
alter @Vzv[acmag] = 1
ac dec 20 0.01 100meg
let tv = -v(vba)/v(vb)
set acvb = "$curplot"
alter @Vzv[acmag] = 0
alter @Izv[acmag] = 1
ac dec 20 0.01 100meg
let ti = (1 + i(Vzv))/(-i(Vzv))
let tv1 = {$acvb}.tv
let t = (tv1*ti - 1)/(tv1 + ti + 2)
let magt = mag(t)
let phd = cph(t)*180/pi
let n = length(magt)
let k = 1
* no unity-gain crossing (a loop without gain, or an operating point that failed):
* no margin can be claimed, so the figure fails the row
let pm_vb_deg = -1
let fc_vb_hz = 0
let dc_gain_vb_db = db(magt[0])
while k lt n
  if magt[k] lt 1
    if magt[k-1] ge 1
      let fr = (magt[k-1] - 1)/(magt[k-1] - magt[k])
      let pm_vb_deg = 180 + phd[k-1] + fr*(phd[k] - phd[k-1])
      let fc_vb_hz = real(frequency[k-1]) + fr*(real(frequency[k]) - real(frequency[k-1]))
      let k = n
    end
  end
  let k = k + 1
end
set pmvb = "$&pm_vb_deg"
set fcvb = "$&fc_vb_hz"
set gvb = "$&dc_gain_vb_db"
alter @Izv[acmag] = 0
* ---- loop 2: tt
alter @Vzt[acmag] = 1
ac dec 20 0.01 100meg
let tv = -v(tta)/v(tt)
set actt = "$curplot"
alter @Vzt[acmag] = 0
alter @Izt[acmag] = 1
ac dec 20 0.01 100meg
let ti = (1 + i(Vzt))/(-i(Vzt))
let tv3 = {$actt}.tv
let t = (tv3*ti - 1)/(tv3 + ti + 2)
let magt = mag(t)
let phd = cph(t)*180/pi
let n = length(magt)
let k = 1
let pm_tt_deg = -1
let fc_tt_hz = 0
let dc_gain_tt_db = db(magt[0])
while k lt n
  if magt[k] lt 1
    if magt[k-1] ge 1
      let fr = (magt[k-1] - 1)/(magt[k-1] - magt[k])
      let pm_tt_deg = 180 + phd[k-1] + fr*(phd[k] - phd[k-1])
      let fc_tt_hz = real(frequency[k-1]) + fr*(real(frequency[k]) - real(frequency[k-1]))
      let k = n
    end
  end
  let k = k + 1
end
* the tt loop's largest gain over the band: a loop whose gain stays below unity at every
* frequency cannot oscillate and asks for no margin (its phase is then not a margin)
let pk_tt_db = db(vecmax(magt))
let pm_vb_deg = $pmvb
let pm_deg = pm_vb_deg
if pm_tt_deg ge 0
  if pm_tt_deg lt pm_vb_deg
    let pm_deg = pm_tt_deg
  end
else
  if pk_tt_db ge 0
    * gain above unity somewhere but no downward crossing found: no margin is claimed
    let pm_deg = -1
  end
end
echo "info: dc loop gain vb $gvb dB, tt $&dc_gain_tt_db dB; largest tt loop gain $&pk_tt_db dB"
echo "fc_vb_hz = $fcvb"
echo "pm_vb_deg = $&pm_vb_deg"
if pm_tt_deg ge 0
  echo "fc_tt_hz = $&fc_tt_hz"
  echo "pm_tt_deg = $&pm_tt_deg"
else
  echo "info: the tt loop has no unity-gain crossing (largest gain $&pk_tt_db dB)"
end
echo "pm_deg = $&pm_deg"
.endc
.end
