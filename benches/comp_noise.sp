* comp_noise: input-referred noise of the comparator at its decision bias (an estimate)
* ngspice has no periodic noise analysis, so the figure is built from two .noise runs, each
* at a true DC operating point of the circuit as it runs, and added in power:
*   noise_uv^2 = noise_cmp_uv^2 + noise_ktc_uv^2
* noise_cmp_uv: the comparator's own noise while it evaluates (clk high, tail on, p and q
*   still near vdd), referred to its input pins, 100 Hz to 50 kHz. The StrongARM integrates
*   for about 10 us before it regenerates (offset bench, typ), a boxcar whose noise
*   bandwidth is 1/(2 x 10 us) = 50 kHz; below 100 Hz drift is taken out by the
*   recalibration and is not noise of one decision. It counts the comparator's devices and
*   the bias it takes from the bandgap cells (ib_cmp into the tail, ib_trim into the half
*   unit on p); it leaves out the tap multiplexer's switches and resistors and the tap's
*   source resistance, whose noise cannot reach the inputs while the track switches are
*   open: the clk-high run below has the switches closed (see below), so their share
*   below 50 kHz, taken from the reset state's run, is subtracted in power.
* noise_ktc_uv: the sampled noise that the hold capacitors keep when the track switches
*   open (clkgen opens them before the comparator's clock rises): the noise of
*   v(inp) - v(inn) with the comparator in reset (clk low) and the switches closed,
*   100 Hz to 1 GHz, past every pole of the tracking network, so it is the whole sampled
*   kT/C of both sides (each about kT over its 0.25 pF with the gate and junctions),
*   made by the kit's devices (switch channels, rhigh), not by a formula.
* DC cannot hold a charge, so both operating points are taken with the track switches
*   closed: the inputs then sit at the values that the switches hold when they open
*   (VREF; the charge injection is common mode by design, tapmux). The comparator's clock
*   and the multiplexer's controls are static DC levels at the pins that clkgen and the
*   level shifters drive.
* The tap: the decision that noise can flip is the one at the trip, where the tap equals
*   VREF; at the corner's temperature the string's tap is up to 0.3 V away from it, so
*   the multiplexer's T85 input is fed from VREF through a kit rhigh equal to the tap's
*   Thevenin resistance (17.8 MOhm) with the multiplexer's own 1 pF: the tap's source
*   impedance and its thermal noise, with no ideal copy of VREF. inn sees VREF through
*   the multiplexer's isolation resistor. VREF and the bias currents come from the bandgap
*   cells. Trim at code 0 with the half unit on (calb = 1, trs = 1).
* Two noiseless 40 MOhm bench loads from vdd stand in for the discharge of p and q's
*   capacitance (each carries the half tail, 5 nA, so p and q sit about 0.2 V below vdd),
*   two noiseless 1 GOhm ones for the precharge that xp and xn hold until p and q have
*   fallen by a threshold; they are measurement, not part of the block, and make no
*   noise of their own.
* The operating points are true DC solutions (design notes 10, 13, 15): a start-up
*   transient of the bandgap from zero at 0 C (comparator in reset) seeds a node set of
*   every named node, `dc temp 0 125 1` walks to the bench's temperature, and its point
*   there seeds the node set again; Newton converges on it with clk low (the reset state).
*   Then `dc Vclk` walks the comparator's clock from 0 to vdd, each point from the last,
*   and its last point seeds the node set of the clk-high operating point. Where Newton
*   misses from a walk's point (the reset state at fast, 125 C: design note 18), the
*   walk's neighbouring points seed it in turn (1, 2, 3, 5, 8 C away; for clk high, the
*   clock walk's points 1, 2, 3, 5, 8 steps before its end; then a second path, the clock
*   walked to vdd at 0 C and the temperature walked to 125 C with clk high), and the first
*   result that passes every check below is taken; if none does, the deck stops with an
*   error. Each point is
*   checked before its noise run (VB against the walk within 10 uV, both inputs at VREF
*   within 0.1 mV, the drop across the isolation resistor under 0.1 mV, tt at least 0.1 V
*   above e; the clk-high point against the clock walk's end, node by node; the tail's
*   current against its bias, KCL at the tail node, p and q below and xp and xn at vdd);
*   the clk-high noise run's gain is checked against the point's gm, and the sampled
*   noise against kT/C of the capacitors (which also shows that the kit's rhigh makes
*   thermal noise in .noise). ngspice's transient fallback is cut to 1 us with the sources
*   ramped over that 1 us (optran), so a point that Newton, gmin and source stepping miss
*   ends with the bandgap far from settled (its start-up takes some 100 us), and fails the checks without a
*   failed transient; the next seed is then tried. A check that fails for every seed stops
*   the deck with an error and no figure.
* Sparse solver: KLU gives wrong .noise results. gmin = 1e-15 S as in tempco.
.option sparse gmin=1e-15
Vdd vdd_s 0 DC {vdd} PWL(0 0 10u {vdd})
Rvdd vdd_s vdd 10
Xcore c1 c2 vb e tt ct85 ct105 ra rb vdd 0 bg_core
Xloop c1 c2 vb tt ib_cmp ib_trim vdd 0 bg_loop
Xlc ra rb vb vdd 0 leakcomp
Xsu vb c2 vdd 0 startup
* the tap at the trip: VREF behind the string's Thevenin resistance (kit rhigh, 17.8 MOhm)
Xrth vb t85 0 rhigh w=0.5u l=200u b=29
Xmux t85 ct105 vb inph inn en85 en85b en105 en105b cal calbm trk trkb vdd 0 tapmux
* the noise input: in series between the held node and the comparator's inp pin, so the
* result is referred to the comparator's input pins
Vin inp inph dc 0 ac 1
Xcmp inp inn clk clkb tr0 tr1 tr2 tr3 tr4 trs calb ib_cmp ib_trim out outb vld vdd 0 comparator
Cout out 0 3f
Coutb outb 0 3f
Cvld vld 0 3f
* clk from the parameter clkv: low (reset) for the start-up, the walk and the sampled
* noise; walked to vdd by `dc Vclk` and then high for the comparator's noise run
.param clkv=0
Vclk clk 0 {clkv}
Vclkb clkb 0 {vdd-clkv}
* tap T85 on, calibration off, track switches closed (see above), code 0, half unit on
Ven85 en85 0 {vdd}
Ven85b en85b 0 0
Ven105 en105 0 0
Ven105b en105b 0 {vdd}
Vcal cal 0 0
Vtrk trk 0 {vdd}
Vtrkb trkb 0 0
Vcalbm calbm 0 {vdd}
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 0
Vtr4 tr4 0 0
Vtrs trs 0 {vdd}
Vcalb calb 0 {vdd}
* stand-ins for the discharge of p and q's capacitance (bench loads, noiseless)
Rlp vdd xcmp.p 40Meg noisy=0
Rlq vdd xcmp.q 40Meg noisy=0
* stand-ins for the precharge that xp and xn still hold while p and q integrate (bench
* loads, noiseless): without them DC sets xp and xn by the leakage of the reset PMOS
* against the latch NMOS, the latch's loop gain passes 1 as the clock rises, and Newton
* meets the latch's fold (slow, clk at 1.96 V); with them xp and xn stay within mV of vdd,
* as they are before p and q have fallen by a threshold
Rlxp vdd xcmp.xp 1G noisy=0
Rlxn vdd xcmp.xn 1G noisy=0
* node set: every named node of the bandgap cells, the tap, the multiplexer and the
* comparator (zero until seeded; the start-up transient uses uic)
.param ns_c1=0 ns_c2=0 ns_vb=0 ns_e=0 ns_e2=0 ns_tt=0 ns_ra=0 ns_rb=0 ns_ibc=0 ns_ibt=0
+ ns_nb=0 ns_nc=0 ns_t1=0 ns_t2=0 ns_t3=0 ns_t4=0 ns_s1=0 ns_s2=0 ns_x=0 ns_ct85=0
+ ns_ct105=0 ns_t85=0 ns_inph=0 ns_inp=0 ns_inn=0 ns_mts=0 ns_mvi=0 ns_cp=0 ns_cq=0
+ ns_cxp=0 ns_cxn=0 ns_ctl=0 ns_ctb=0 ns_cip=0 ns_cin=0 ns_csp=0 ns_csn=0 ns_csg=0
+ ns_cl1m=0 ns_cl2m=0 ns_cxa=0 ns_cxb=0 ns_cxc=0 ns_cx1m=0 ns_cx2m=0 ns_cx3m=0 ns_cx4m=0
+ ns_cfa=0 ns_cga=0 ns_cfb=0 ns_cgb=0 ns_ctrsn=0 ns_csa0=0 ns_csa1=0 ns_csa2=0 ns_csa3=0
+ ns_csa4=0 ns_csah=0 ns_csb0=0 ns_csb1=0 ns_csb2=0 ns_csb3=0 ns_csb4=0 ns_csbh=0
+ ns_out=0 ns_outb=0 ns_vld=0 ns_vdd=0
.nodeset v(c1)={ns_c1} v(c2)={ns_c2} v(vb)={ns_vb} v(e)={ns_e} v(xcore.e2)={ns_e2}
.nodeset v(tt)={ns_tt} v(ra)={ns_ra} v(rb)={ns_rb} v(ib_cmp)={ns_ibc}
.nodeset v(ib_trim)={ns_ibt} v(xloop.nb)={ns_nb} v(xloop.nc)={ns_nc} v(xloop.t1)={ns_t1}
.nodeset v(xloop.t2)={ns_t2} v(xloop.t3)={ns_t3} v(xloop.t4)={ns_t4} v(xsu.s1)={ns_s1}
.nodeset v(xsu.s2)={ns_s2} v(xsu.x)={ns_x} v(ct85)={ns_ct85} v(ct105)={ns_ct105}
.nodeset v(t85)={ns_t85} v(inph)={ns_inph} v(inp)={ns_inp} v(inn)={ns_inn}
.nodeset v(xmux.ts)={ns_mts} v(xmux.vi)={ns_mvi} v(xcmp.p)={ns_cp} v(xcmp.q)={ns_cq}
.nodeset v(xcmp.xp)={ns_cxp} v(xcmp.xn)={ns_cxn} v(xcmp.tl)={ns_ctl} v(xcmp.tb)={ns_ctb}
.nodeset v(xcmp.ip)={ns_cip} v(xcmp.in)={ns_cin} v(xcmp.sp)={ns_csp} v(xcmp.sn)={ns_csn}
.nodeset v(xcmp.sg)={ns_csg} v(xcmp.l1m)={ns_cl1m} v(xcmp.l2m)={ns_cl2m}
.nodeset v(xcmp.xa)={ns_cxa} v(xcmp.xb)={ns_cxb} v(xcmp.xc)={ns_cxc}
.nodeset v(xcmp.x1m)={ns_cx1m} v(xcmp.x2m)={ns_cx2m} v(xcmp.x3m)={ns_cx3m}
.nodeset v(xcmp.x4m)={ns_cx4m} v(xcmp.fa)={ns_cfa} v(xcmp.ga)={ns_cga}
.nodeset v(xcmp.fb)={ns_cfb} v(xcmp.gb)={ns_cgb} v(xcmp.trsn)={ns_ctrsn}
.nodeset v(xcmp.sa0)={ns_csa0} v(xcmp.sa1)={ns_csa1} v(xcmp.sa2)={ns_csa2}
.nodeset v(xcmp.sa3)={ns_csa3} v(xcmp.sa4)={ns_csa4} v(xcmp.sah)={ns_csah}
.nodeset v(xcmp.sb0)={ns_csb0} v(xcmp.sb1)={ns_csb1} v(xcmp.sb2)={ns_csb2}
.nodeset v(xcmp.sb3)={ns_csb3} v(xcmp.sb4)={ns_csb4} v(xcmp.sbh)={ns_csbh}
.nodeset v(out)={ns_out} v(outb)={ns_outb} v(vld)={ns_vld} v(vdd)={ns_vdd}
.control
set nsn = ( c1 c2 vb e xcore.e2 tt ra rb ib_cmp ib_trim xloop.nb xloop.nc xloop.t1 xloop.t2 xloop.t3 xloop.t4 xsu.s1 xsu.s2 xsu.x ct85 ct105 t85 inph inp inn xmux.ts xmux.vi xcmp.p xcmp.q xcmp.xp xcmp.xn xcmp.tl xcmp.tb xcmp.ip xcmp.in xcmp.sp xcmp.sn xcmp.sg xcmp.l1m xcmp.l2m xcmp.xa xcmp.xb xcmp.xc xcmp.x1m xcmp.x2m xcmp.x3m xcmp.x4m xcmp.fa xcmp.ga xcmp.fb xcmp.gb xcmp.trsn xcmp.sa0 xcmp.sa1 xcmp.sa2 xcmp.sa3 xcmp.sa4 xcmp.sah xcmp.sb0 xcmp.sb1 xcmp.sb2 xcmp.sb3 xcmp.sb4 xcmp.sbh out outb vld vdd )
set nsp = ( ns_c1 ns_c2 ns_vb ns_e ns_e2 ns_tt ns_ra ns_rb ns_ibc ns_ibt ns_nb ns_nc ns_t1 ns_t2 ns_t3 ns_t4 ns_s1 ns_s2 ns_x ns_ct85 ns_ct105 ns_t85 ns_inph ns_inp ns_inn ns_mts ns_mvi ns_cp ns_cq ns_cxp ns_cxn ns_ctl ns_ctb ns_cip ns_cin ns_csp ns_csn ns_csg ns_cl1m ns_cl2m ns_cxa ns_cxb ns_cxc ns_cx1m ns_cx2m ns_cx3m ns_cx4m ns_cfa ns_cga ns_cfb ns_cgb ns_ctrsn ns_csa0 ns_csa1 ns_csa2 ns_csa3 ns_csa4 ns_csah ns_csb0 ns_csb1 ns_csb2 ns_csb3 ns_csb4 ns_csbh ns_out ns_outb ns_vld ns_vdd )
* nodes 1 to 27 are the bandgap's, the tap's and the multiplexer's; 28 on the comparator's
set nmain = 27
* a point that Newton, gmin and source stepping all miss lands 1 ns after zero
optran 1 1 1 1e-9 1e-6 1e-6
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
* the supply's value, for the clock's high level below
let vddv = v(vdd_s)[n]
set vdds = "$&vddv"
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
* ---- walk 0..125 C on DC (clk low), each point from the last
reset
optran 1 1 1 1e-9 1e-6 1e-6
dc temp 0 125 1
set wplot = "$curplot"
let wvb = v(vb)[$tbs]
let wvbhi = floor(wvb*1e5)/1e5
let wvblo = wvb - wvbhi
set wvbhs = "$&wvbhi"
set wvbls = "$&wvblo"
* ---- the reset state at the bench's temperature (clk low, switches closed), its checks.
* Newton from a node set of the walk's point at the bench's temperature first; where it
* misses (fast, 125 C: design note 18), the walk's points 1, 2, 3, 5 and 8 C away seed it
* in turn. Each result must pass every check against the walk at the bench's temperature;
* the first that does is the reset state, and its node set stays for the runs below.
set found = 0
set seedk = none
foreach k 0 -1 1 -2 2 -3 3 -5 5 -8 8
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
      let dcm = abs(v(inp) - v(vb))
      let dcn = abs(v(inn) - v(vb))
      if dcn gt dcm
        let dcm = dcn
      end
      let isodrop = abs(v(vb) - v(xmux.vi))
      let ttme = v(tt) - v(e)
      let resv = v(xcmp.p)
      let dwu = dwalk * 1e6
      let dcmu = dcm * 1e6
      let isou = isodrop * 1e6
      echo "info: reset state at $tbs C (node set from the walk's point at $seedt C) against the DC walk: $&dwu uV; inputs against VREF at most $&dcmu uV; drop across the isolation resistor $&isou uV; v(tt) - v(e) $&ttme V; p $&resv V"
      let ok = 0
      let ok = (dwalk lt 1e-5) * (dcm lt 1e-4) * (isodrop lt 1e-4) * (ttme gt 0.1) * (resv gt ($vdds - 0.01))
      if ok eq 1
        set found = 1
        set seedk = $k
      end
    end
  end
end
if $found eq 0
  echo "Error: no reset state's DC operating point passed the checks (see the info lines above); no noise is estimated"
  quit 1
end
echo "info: reset state from the walk's point $seedk C away from the bench's temperature"
* sampled noise: v(inp) - v(inn) with the switches closed, past every pole; its part below
* 50 kHz (the tap's and VREF's RC: 17.8 MOhm x 1.25 pF on the tap's side, 17 MOhm x 2.25 pF
* on VREF's) also reaches the inputs
* in the clk-high run below, where it is taken out again
noise v(inp,inn) Vin dec 50 100 1g
* the run makes two plots, the spectra and then the totals (current); ngspice numbers plots
* by one count over all analyses, so their names are taken, not assumed
set nzint = "$curplot"
setplot previous
set nzspec = "$curplot"
setplot $nzint
let ktc = onoise_total
set ktcs = "$&ktc"
setplot $nzspec
let ktc = $ktcs
let fr = frequency
let s2 = onoise_spectrum * onoise_spectrum
let nf = length(fr)
let kall = 0
let kband = 0
let i = 1
while i lt nf
  let fa = fr[i-1]
  let fb = fr[i]
  let kall = kall + 0.5*(s2[i-1] + s2[i])*(fb - fa)
  if fb le 50e3
    let kband = kband + 0.5*(s2[i-1] + s2[i])*(fb - fa)
  else
    if fa lt 50e3
      let sb = s2[i-1] + (s2[i] - s2[i-1])*(50e3 - fa)/(fb - fa)
      let kband = kband + 0.5*(s2[i-1] + sb)*(50e3 - fa)
    end
  end
  let i = i + 1
end
let kall = sqrt(kall)
let kband = sqrt(kband)
set kbands = "$&kband"
* what physics gives: kT over each input's capacitance (0.2535 pF of cap_cmim and 3 fF of
* wire; the gate and junctions add a little, so the model reads somewhat less), and for the
* slow part kT over the capacitance behind each switch plus its 0.25 pF (the tap's 1 pF,
* vi's 2 pF: tapmux), which only the rhigh (tap source, isolation resistor) can make: a rhigh
* without thermal noise leaves it near 0
let kt = 1.380649e-23 * ($tbs + 273.15)
let kexp = sqrt(2 * kt / 0.2565e-12)
let kslow = sqrt(kt / 1.2565e-12 + kt / 2.2565e-12)
let krat = ktc / kexp
let kirat = kall / ktc
let ksrat = kband / kslow
let ktcu = ktc * 1e6
let kbu = kband * 1e6
let kexu = kexp * 1e6
let ksu = kslow * 1e6
echo "info: sampled noise of the hold capacitors $&ktcu uV rms (kT/C of 0.2565 pF a side: $&kexu uV; ratio $&krat); below 50 kHz $&kbu uV (kT/C of 1.2565 and 2.2565 pF: $&ksu uV; ratio $&ksrat); own integration over ngspice's $&kirat"
let ok = 0
let ok = (krat gt 0.6) * (krat lt 1.05) * (ksrat gt 0.5) * (ksrat lt 1.2) * (kirat gt 0.97) * (kirat lt 1.03)
if ok eq 0
  echo "Error: the sampled noise is not what the hold capacitors and the rhigh make (see the info line above); no noise is estimated"
  quit 1
end
* ---- walk the comparator's clock from reset to the decision bias on DC (the DC walk's
* plot is kept: its 0 C point starts the second path below)
reset
optran 1 1 1 1e-9 1e-6 1e-6
set temp = $tbs
dc Vclk 0 $vdds 0.02
let n = length(v(vb)) - 1
let cw0 = abs(v(vb)[0] - ($wvbhs + $wvbls))
let cwu = cw0 * 1e6
let cwend = v(clk)[n]
echo "info: clock walk: $&n steps to clk = $&cwend V; its first point against the DC walk $&cwu uV"
if cw0 ge 1e-5
  echo "Error: the clock walk did not start from the walk's point; no noise is estimated"
  quit 1
end
if abs(cwend - $vdds) gt 1e-6
  echo "Error: the clock walk did not reach vdd; no noise is estimated"
  quit 1
end
* the clock walk's end, to check the clk-high point against
let cwv = vector($#nsn)
let i = 1
while i le $#nsn
  set nd = $nsn[$&i]
  let cwv[i-1] = v($nd)[n]
  let i = i + 1
end
set cwplot = "$curplot"
* ---- the decision bias (clk high), its checks. Newton from a node set of the clock walk's
* end first; where it misses, the walk's points 1, 2, 3, 5 and 8 steps before the end seed
* it in turn (each at clk = vdd). Where all of those miss too (fast, 125 C: design note 18),
* a second path gives the seeds: the clock walked to vdd at 0 C, then `dc temp 0 125 1`
* with clk high, each point from the last; its points at the bench's temperature and 1, 2,
* 3, 5 and 8 C to either side seed Newton in turn. Each result is checked against the
* (first) clock walk's end at the bench's temperature, so the two paths must agree; the
* first that passes every check is the decision bias, and its node set stays for the noise
* run.
set found = 0
set seedk = none
set seedp = none
foreach pass 1 2
  if $found eq 0
    if $pass eq 2
      * the second path: clock walk at 0 C from the DC walk's 0 C point
      setplot $wplot
      let n = 0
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
      alterparam clkv = 0
      reset
      optran 1 1 1 1e-9 1e-6 1e-6
      set temp = 0
      dc Vclk 0 $vdds 0.02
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
      * then the temperature with clk high, each point from the last
      alterparam clkv = $vdds
      reset
      optran 1 1 1 1e-9 1e-6 1e-6
      dc temp 0 125 1
      set thplot = "$curplot"
      echo "info: second path: clock walked to vdd at 0 C, then dc temp 0 125 1 with clk high"
    end
    alterparam clkv = $vdds
    foreach k 0 1 -1 2 -2 3 -3 5 -5 8 -8
      if $found eq 0
        if $pass eq 1
          setplot $cwplot
          let nlast = length(v(vb)) - 1
          let n = nlast - $k
          set seedc = "the clock walk's point $k steps before its end"
        else
          setplot $thplot
          let nlast = length(v(vb)) - 1
          let n = $tbs + $k
          set seedc = "the clk-high temperature walk at $&n C"
        end
        if (n ge 0) and (n le nlast)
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
          * every node against the clock walk's end, within twice Newton's own tolerance
          * (reltol x |v| + vntol, reltol = 1e-4): the worst ratio must stay below 1; the nodes that
          * carry fA to pA alone (the leakage compensation's ra and rb, the start-up's stack), which
          * Newton's current test leaves loose, within 1 mV
          let dmain = 0
          let dcmp = 0
          let rmax = 0
          set wmain = none
          set wcmp = none
          set wrat = none
          let i = 1
          while i le $#nsn
            set nd = $nsn[$&i]
            let d = abs(v($nd) - {$cwplot}.cwv[i-1])
            let r = d / (2e-4*abs(v($nd)) + 2e-6)
            if (i eq 7) or (i eq 8) or (i eq 17) or (i eq 18) or (i eq 19)
              let r = d / 1e-3
            end
            if r gt rmax
              let rmax = r
              set wrat = $nd
            end
            if i le $nmain
              if d gt dmain
                let dmain = d
                set wmain = $nd
              end
            else
              if d gt dcmp
                let dcmp = d
                set wcmp = $nd
              end
            end
            let i = i + 1
          end
          let dwalk = abs(v(vb) - ($wvbhs + $wvbls))
          let dcm = abs(v(inp) - v(vb))
          let dcn = abs(v(inn) - v(vb))
          if dcn gt dcm
            let dcm = dcn
          end
          let isodrop = abs(v(vb) - v(xmux.vi))
          let ttme = v(tt) - v(e)
          * bias: the tail copies ib_cmp 1:1; KCL at the tail node; the bench loads carry the tail
          let ibias = @n.xcmp.xdcmp.nsg13_hv_nmos[ids]
          let itail = @n.xcmp.xtail.nsg13_hv_nmos[ids]
          let im1 = @n.xcmp.xm1.nsg13_hv_nmos[ids]
          let im2 = @n.xcmp.xm2.nsg13_hv_nmos[ids]
          let iclk = @n.xcmp.xclk.nsg13_hv_nmos[ids]
          let iload = (v(vdd) - v(xcmp.p))/40e6 + (v(vdd) - v(xcmp.q))/40e6
          let kcl = abs(im1 + im2 - iclk)
          let trat = itail / ibias
          let lrat = iload / itail
          let pdrop = v(vdd) - v(xcmp.p)
          let qdrop = v(vdd) - v(xcmp.q)
          let xpdrop = v(vdd) - v(xcmp.xp)
          let xndrop = v(vdd) - v(xcmp.xn)
          let dmu = dmain * 1e6
          let dcpu = dcmp * 1e6
          let dwu = dwalk * 1e6
          let dcmu = dcm * 1e6
          let isou = isodrop * 1e6
          let ibn = ibias * 1e9
          let itn = itail * 1e9
          let kcln = kcl * 1e9
          echo "info: decision bias at $tbs C (node set from $seedc) against the clock walk's end: $&dmu uV (bandgap, tap, multiplexer; at $wmain), $&dcpu uV (comparator; at $wcmp), worst against Newton's tolerance $&rmax (at $wrat); VB against the DC walk $&dwu uV; inputs against VREF at most $&dcmu uV; drop across the isolation resistor $&isou uV; v(tt) - v(e) $&ttme V"
          echo "info: decision bias: ib_cmp $&ibn nA, tail $&itn nA (ratio $&trat), KCL at the tail node $&kcln nA, bench loads over the tail $&lrat; p and q $&pdrop and $&qdrop V below vdd, xp and xn $&xpdrop and $&xndrop V below vdd"
          let ok = 0
          let ok = (rmax lt 1) * (dwalk lt 1e-5) * (dcm lt 1e-4) * (isodrop lt 1e-4) * (ttme gt 0.1)
          let ok = ok * (trat gt 0.8) * (trat lt 1.25) * (kcl lt 0.01*itail) * (lrat gt 0.9) * (lrat lt 1.1)
          let ok = ok * (pdrop gt 0.05) * (pdrop lt 0.6) * (qdrop gt 0.05) * (qdrop lt 0.6)
          let ok = ok * (xpdrop lt 0.05) * (xndrop lt 0.05)
          if ok eq 1
            set found = 1
            set seedk = $k
            set seedp = $pass
          end
        end
      end
    end
  end
end
if $found eq 0
  echo "Error: no decision bias's DC operating point passed the checks (see the info lines above); no noise is estimated"
  quit 1
end
echo "info: decision bias from path $seedp, seed $seedk (path 1: steps before the clock walk's end; path 2: C from the bench's temperature)"
* gain that the noise run must show, against the input device's gm into the bench load and
* its own output conductance alone (the latch's and the trim bank's devices on p and q take
* some of it: 0.42 of it at typ); a point that is not this one (a fallback from zero has the
* tail off) is far outside
let gm1 = @n.xcmp.xm1.nsg13_hv_nmos[gm]
let gds1 = @n.xcmp.xm1.nsg13_hv_nmos[gds]
let gexp = gm1 / (1/40e6 + gds1)
set gexps = "$&gexp"
* ---- the comparator's own noise at the decision bias
noise v(xcmp.p,xcmp.q) Vin dec 20 100 50k 1
set nzint = "$curplot"
setplot previous
set nzspec = "$curplot"
setplot $nzspec
let gain = sqrt(onoise_spectrum[0] / inoise_spectrum[0])
let gexp = $gexps
let grat = gain / gexp
echo "info: gain v(p,q)/v(inp) at 100 Hz $&gain in the noise run, $&gexp from the operating point's gm and load (ratio $&grat)"
if (grat lt 0.25) or (grat gt 1.1)
  echo "Error: the noise run's gain does not match the checked operating point; no noise is estimated"
  quit 1
end
setplot $nzint
let tot = inoise_total
let kband = $kbands
let ktc = $ktcs
let owns = tot^2 - kband^2
if owns le 0
  echo "Error: the tap's and VREF's share exceeds the whole input-referred noise; no noise is estimated"
  quit 1
end
let own = sqrt(owns)
let nt = tot * 1e6
let nc = own * 1e6
let np = kband * 1e6
let nk = ktc * 1e6
let nuv = sqrt(own^2 + ktc^2) * 1e6
echo "info: input-referred noise at the decision bias with the switches closed $&nt uV, of which the tap's and VREF's RC $&np uV (from the reset state's run)"
echo "comp_noise: an estimate from two .noise runs at true DC points (no periodic noise analysis)"
echo "noise_cmp_uv = $&nc"
echo "noise_ktc_uv = $&nk"
echo "noise_uv = $&nuv"
.endc
.end
