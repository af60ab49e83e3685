* comp_noise: input-referred noise of the comparator at its decision bias (an estimate)
* ngspice has no periodic noise analysis, so this is a .noise at one operating point:
* the state at the start of evaluation, with the tail on (clk high) and the integrating
* nodes p and q still near vdd. Two noiseless 40 MOhm bench loads from vdd stand in for
* the discharge of p and q's capacitance (each carries the half tail, 5 nA, so p and q
* sit about 0.2 V below vdd); they are measurement, not part of the block, and make no
* noise of their own. The inputs come through the tap multiplexer as in operation: inp
* from the tap's Thevenin resistance (rhigh, 17.8 MOhm), inn from VREF through the
* isolation resistor, both with their hold capacitors; VREF and the bias currents from
* the bandgap cells. Noise is referred to the comparator's input pins. Trim at code 0 with the half unit on (calb = 1, trs = 1).
* Band: 100 Hz to 50 kHz. The StrongARM integrates for about 10 us before it regenerates
* (offset bench, typ), a boxcar whose noise bandwidth is 1/(2 x 10 us) = 50 kHz; below
* 100 Hz drift is taken out by the recalibration and is not noise of one decision.
* Sparse solver: KLU gives wrong .noise results.
.option sparse
Vdd vdd 0 {vdd}
Xcore c1 c2 vb e tt ct85 ct105 ra rb vdd 0 bg_core
Xloop c1 c2 vb tt ib_cmp ib_trim vdd 0 bg_loop
Xlc ra rb vb vdd 0 leakcomp
Xsu vb c2 vdd 0 startup
* the tap: VREF behind the string's Thevenin resistance
Etap tsrc 0 vb 0 1
Xrth tsrc t85 0 rhigh w=0.5u l=200u b=29
Xmux t85 ct105 vb inph inn en85 en85b en105 en105b cal calbm vdd 0 tapmux
* the noise input: in series between the held node and the comparator's inp pin, so the
* result is referred to the comparator's input and still holds the sampled (kT/C) noise
* of both hold capacitors with their resistors
Vin inp inph dc 0 ac 1
Xcmp inp inn clk clkb tr0 tr1 tr2 tr3 tr4 trs calb ib_cmp ib_trim out outb vld vdd 0 comparator
Cout out 0 3f
Coutb outb 0 3f
Cvld vld 0 3f
* decision bias: clk high; tap T85 on, calibration off, code 0, half unit on
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Ven85 en85 0 {vdd}
Ven85b en85b 0 0
Ven105 en105 0 0
Ven105b en105b 0 {vdd}
Vcal cal 0 0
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
* hints for the operating point (typical values of the settled bench; the bandgap's own
* operating point has more than one solution near the normal one)
.nodeset v(vb)=1.023 v(c1)=1.42 v(c2)=1.42 v(e)=0.51 v(tt)=0.86 v(xloop.nb)=0.56
.nodeset v(ib_cmp)=0.5 v(ib_trim)=0.45 v(inp)=1.023 v(inph)=1.023 v(inn)=1.023 v(tsrc)=1.023 v(t85)=1.023
.nodeset v(xcmp.p)=2.0 v(xcmp.q)=2.0 v(xcmp.xp)=2.2 v(xcmp.xn)=2.2 v(xcmp.tl)=0.5
.nodeset v(out)=0 v(outb)={vdd} v(vld)=0
.control
op
print v(vb) v(inp) v(inn) v(xcmp.p) v(xcmp.q) v(xcmp.xp) v(xcmp.xn) v(xcmp.tl)
noise v(xcmp.p,xcmp.q) Vin dec 20 100 50k
setplot noise2
let nuv = inoise_total*1e6
echo "comp_noise: an estimate from .noise at the decision bias (no periodic noise analysis)"
echo "noise_uv = $&nuv"
.endc
.end
