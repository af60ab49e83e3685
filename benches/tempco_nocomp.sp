* tempco_nocomp: tempco's bench with the leakage compensation removed
* leakcomp is left out and the replica outputs ra, rb go to vss through 0 V ammeters
* (measurement only: i(vra), i(vrb) are the replica sets' leakage); all else is tempco's,
* the temperature walk and its checks too (benches/tempco_grid.inc).
* The core, its loop, the start-up and the tapmux as in the analog top, fed
* from {vdd} through 10 ohm (DC value for the operating point, a 10 us ramp from 0 V
* for the start-up transients).
* tapmux set as in normal running at the 85 C setting: en85 on, en105 off, cal off,
* trk on (the inputs track, as between decisions), its control pins driven from DC
* sources through 1 kOhm at 2.2 V levels. The comparator's inputs (gates of its input
* pair, a few fF) load inp and inn; its bias pins are loaded as the comparator loads
* them: a diode-connected sg13_hv_nmos each.
* The operating point is a true DC solution at every temperature (design note 10): a
* start-up transient from zero at 0 C seeds a node set, Newton converges from it, and
* `dc temp 0 125 1` walks the 1 C grid, each point from the last. Each point is checked:
* the drop across the tapmux's isolation resistor (no current but leakage, so under
* 0.1 mV), tt at least 0.1 V above e (M6 only sources into tt), no step in VB between
* neighbours of more than 0.2 mV; and the DC point against a settled transient (1.5 ms start-up) at 0, 27
* and 125 C, within 0.1 mV. A point that fails stops the deck with an error, and no
* figure is printed.
* gmin = 1e-15 S: with ngspice's default 1e-12 S across every junction, the replica and
* base-node leakage at low temperature is the simulator's conductance, not the model's
* (design note 11). itl2 = 1000 Newton iterations a point of the walk (ngspice's default 50):
* with the core's counts of design note 79, Magic's full extraction stopped the walk of 2
* of 50 mismatch samples at one point (24 C), where 200 passed one of them and 1000 both;
* the checks below still judge every point.
* Figures: vref_var_mv, ptat_dev_pct, vce_max_v, vbc_fwd_v, ileak_comp_125_na,
* ileak_vb_125_na, v_tap85_zero_c, v_tap105_zero_c, ivdd_core_ua (27 C), vref_125_v.

.option gmin=1e-15 itl2=1000

Vdd vdd_s 0 DC {vdd} PWL(0 0 10u {vdd})
Rvdd vdd_s vdd 10

xcore c1 c2 vb e tt t85 t105 ra rb vdd 0 bg_core
xloop c1 c2 vb tt ib_cmp ib_trim vdd 0 bg_loop
* no leakcomp: the replica sets' outputs to vss through ammeters
Vra ra 0 DC 0
Vrb rb 0 DC 0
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

.include benches/leak_probe.inc
* ---- node set for Newton, seeded by the control block from a settled start-up (the
* parameters are zero until then; the transients use uic and ignore it)
.param ns_c1=0 ns_c2=0 ns_vb=0 ns_e=0 ns_e2=0 ns_tt=0 ns_ibc=0 ns_ibt=0 ns_nb=0 ns_nc=0
+ ns_t1=0 ns_t2=0 ns_t3=0 ns_t4=0 ns_s1=0 ns_s2=0 ns_x=0 ns_t85=0 ns_t105=0 ns_inp=0
+ ns_inn=0 ns_ts=0 ns_vi=0
.nodeset v(c1)={ns_c1} v(c2)={ns_c2} v(vb)={ns_vb} v(e)={ns_e} v(xcore.e2)={ns_e2}
.nodeset v(tt)={ns_tt} v(ib_cmp)={ns_ibc}
.nodeset v(ib_trim)={ns_ibt} v(xloop.nb)={ns_nb} v(xloop.nc)={ns_nc} v(xloop.t1)={ns_t1}
.nodeset v(xloop.t2)={ns_t2} v(xloop.t3)={ns_t3} v(xloop.t4)={ns_t4} v(xsu.s1)={ns_s1}
.nodeset v(xsu.s2)={ns_s2} v(xsu.x)={ns_x} v(t85)={ns_t85} v(t105)={ns_t105}
.nodeset v(inp)={ns_inp} v(inn)={ns_inn} v(xmux.ts)={ns_ts} v(xmux.vi)={ns_vi}
.control
set nsn = ( c1 c2 vb e xcore.e2 tt ib_cmp ib_trim xloop.nb xloop.nc xloop.t1 xloop.t2 xloop.t3 xloop.t4 xsu.s1 xsu.s2 xsu.x t85 t105 inp inn xmux.ts xmux.vi )
set nsp = ( ns_c1 ns_c2 ns_vb ns_e ns_e2 ns_tt ns_ibc ns_ibt ns_nb ns_nc ns_t1 ns_t2 ns_t3 ns_t4 ns_s1 ns_s2 ns_x ns_t85 ns_t105 ns_inp ns_inn ns_ts ns_vi )
set ilc_expr = "0 * v(vb)"
.endc
.include benches/tempco_grid.inc
.end
