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
* The loads are tempco's: the tapmux (t85 selected, its control pins from DC sources
* through 1 kOhm), the comparator's input gates, its bias pins as diode-connected
* sg13_hv_nmos. The tapmux's isolation resistor and hold capacitor on vb are fed (b side).
* Figure: pm_deg, the smaller phase margin of the two loops (also pm_vb_deg, pm_tt_deg,
* and the crossover frequencies).

Vdd vdd_s 0 DC {vdd}
Rvdd vdd_s vdd 10

xcore c1 c2 vb e tt t85 t105 ra rb vdd 0 bg_core
xloop c1 c2 vba tta ib_cmp ib_trim vdd 0 bg_loop
xlc   ra rb vba vdd 0 leakcomp
xsu   vb c2 vdd 0 startup
xmux  t85 t105 vb inp inn en85 en85b en105 en105b cal calb vdd 0 tapmux

* ---- probes: v(b) - v(a) = Vz; Iz into a
Vzv vb vba DC 0 AC 0
Izv 0 vba DC 0 AC 0
Vzt tt tta DC 0 AC 0
Izt 0 tta DC 0 AC 0

* ---- tapmux control (en85 = 1, en105 = 0, cal = 0) and comparator loads, as in tempco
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

.control
* The operating point: Newton from zero, gmin and source stepping land on non-solutions
* on this circuit (see tempco), so every AC run takes it from the same transient: all
* nodes from zero, the supply ramped up in 10 us (optran's ramp), run to 1 s with steps
* growing to 100 ms. The four AC runs therefore linearise about one and the same state
* (the info line prints it). The long last step matters: the AC linearisation keeps the
* capacitors' companion conductance C/dt of the transient's last step, which with a
* 0.25 us step (4 uS a pF) swamped the nA core and read a loop gain of -21 dB at 27 C;
* with 100 ms it is 10 pS a pF, far below every conductance of the loop.
optran 0 0 0 100m 1 10u
op
echo "info: op vb = $&v(vb)  e = $&v(e)  c1 = $&v(c1)  c2 = $&v(c2)"
* ---- loop 1: vb
alter @Vzv[acmag] = 1
ac dec 20 0.01 100meg
let tv = -v(vba)/v(vb)
alter @Vzv[acmag] = 0
alter @Izv[acmag] = 1
ac dec 20 0.01 100meg
let ti = (1 + i(Vzv))/(-i(Vzv))
let tv1 = ac1.tv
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
alter @Vzt[acmag] = 0
alter @Izt[acmag] = 1
ac dec 20 0.01 100meg
let ti = (1 + i(Vzt))/(-i(Vzt))
let tv3 = ac3.tv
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
let pm_vb_deg = $pmvb
let pm_deg = pm_vb_deg
if pm_tt_deg lt pm_vb_deg
  let pm_deg = pm_tt_deg
end
echo "info: dc loop gain vb $gvb dB, tt $&dc_gain_tt_db dB"
echo "fc_vb_hz = $fcvb"
echo "fc_tt_hz = $&fc_tt_hz"
echo "pm_vb_deg = $&pm_vb_deg"
echo "pm_tt_deg = $&pm_tt_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
