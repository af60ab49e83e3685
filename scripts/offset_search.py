#!/usr/bin/env python3
"""Offset bench of the comparator with its tap multiplexer, biased by the bandgap.

Two ngspice runs a sample. The start-up run (supply ramped in 10 us, clock low, 1.5 ms)
brings the bandgap and the hold capacitors to their settled state; its last point seeds
every decision's operating point (.nodeset for all nets, .ic for the bandgap's, whose
operating point alone has more than one solution). The search run then holds the whole
search in ngspice's control language: one decision is one transient from the operating
point (`alter` of the tap's stimulus, the trim and the controls, then `tran`), with the
clock low at its start (all StrongARM nodes precharged), one rising edge of the 10 kHz
clock (2 us edges through a resistor), out, outb and vld read before the falling edge.
The transient stops at T_STOP, 25 us after the clock edge (the StrongARM decides within
about 15 us at every corner); a decision not valid there is run again to just before the
falling edge, as the controller samples it (design note 28).

1. raw offset: threshold on the tap's differential input (code 0, trs = 0, calb = 0),
   searched in +-RAW_START_MV first and widened towards +-RAW_SPAN_MV only when the
   threshold lies outside; in the planted case only (below), the step measured directly:
   threshold at code STEP_CODE (trs = 0, calb = 0), step = (raw - raw at STEP_CODE) / STEP_CODE;
2. the controller's search with cal = 1, both taps open (inputs shorted at VREF):
   d0 = cmp, trs = !d0, then bit 4 down to 0 kept while cmp still equals d0;
3. with the found code and calb = 1: the residual's threshold, searched in +-RES_START_MV
   first; its two end decisions are the polarity check (a known offset of each sign must
   give cmp = 1 and cmp = 0).

The comparator decides on v(inp) - v(inn) + Vos: out flips where the applied
difference equals -Vos, so the signed offset is minus the threshold.
Prints raw_mv (magnitude), raw_signed_mv, trimmed_mv (magnitude of the residual),
trimmed_signed_mv, step_mv (the direct step of 1., planted case only), step_trim_mv (from the raw offset,
the residual and the code with its half unit), code (signed), mm_pair_mv (the input
pair's drawn threshold mismatch, dVT(m1) - dVT(m2): 0 without mismatch).

Each decision prints one record line (its stimulus, the sampled levels, VREF, the time
vld rose, the input pair's drawn mismatch, the attempts it took). The script replays the
search in Python from those records (search_threshold, trim_search): every record must be
the decision that the search asks for next, and every decision is read again here
(read_decision). So the control-language search and the tested Python search cannot
disagree unseen, and the bench fails when two decisions of one sample (or the start-up
run) print different mismatch draws.

Planted case (OFFSET_PLANTED_STEPS = N, unset for the normal bench): after 1., a source
in series with the comparator's inp pin (between the hold capacitor and the gate: it
adds to the input offset in calibration and in operation alike) plants an input offset
so that the total is N measured steps (N * step_mv - raw). The search and the residual
then run with it; prints planted_mv, case_code (signed), case_residual_mv (magnitude of
the residual) and case_residual_steps; the step is bank B's (trs = 0), which a positive
planted offset selects.
Environment set by the sign-off tool: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR.
Exits non-zero when a simulation fails or a decision is undecided.
"""
import os
import re
import subprocess
import sys

RAW_START_MV = 8.0      # raw offset searched in +-8 mV first (3 sigma of the pair)...
RAW_SPAN_MV = 64.0      # ...widened up to +-64 mV (10 sigma of the target)
RAW_RES_MV = 0.125      # bracket width at the end of the raw bisection (the raw offset is
                        # a printed figure; 0.125 mV saves a decision a search, design note 71)
RES_START_MV = 1.0      # residual searched in +-1 mV first (half a step and some)...
RES_SPAN_MV = 10.0      # ...widened up to +-10 mV
RES_RES_MV = 0.125      # the residual to +-0.0625 mV, against the 1.5 mV row
STEP_CODE = 4           # code of the direct step measurement (trs = 0: -4 steps)
STEP_START_MV = (3.0, 7.0)   # its threshold searched this far from the raw one first
                        # (a step of 0.75 to 1.75 mV)...
STEP_SPAN_MV = (-2.0, 16.0)  # ...widened up to this (a step of 0.5 to 4 mV)
VB_MIN, VB_MAX = 0.9, 1.25   # VREF outside this: bandgap not started, run void
VB_TOL = 2e-3           # each decision's VREF before the clock edge vs the settled one
ECHO_TOL_MV = 1e-6      # a record's stimulus against the search's request
STIM_TOL_MV = 0.5       # v(inp) - v(inn) before the clock edge against the stimulus (the
                        # alter reached the circuit; leakage at 125 C is some 0.05 mV)

T_RISE = 5e-6           # clock rises at 5 us, 2 us edges, high for 48 us
T_STOP = 30e-6          # a decision's transient (25 us after the clock edge)...
T_SAMPLE = 29e-6        # ...read here, clk still high
T_STOP_LONG = 55e-6     # a decision not valid at T_SAMPLE runs again to the falling edge
T_SAMPLE_LONG = 54e-6   # and is read just before it, as the controller samples it
SETTLE_S = 1.5e-3       # start-up run: bandgap and hold capacitors settled well within


class BenchError(Exception):
    """A simulation failed or a decision could not be read."""


# ---- the deck ------------------------------------------------------------------------

def comparator_block(settle=False, planted=False):
    """The lines that instantiate the tap, the tap multiplexer, the clock phases and the
    comparator, with the clock's sources: the one place to change when their ports do.

    The tap is VREF + vdiff behind the string's Thevenin resistance; settle=True holds the
    clock low (start-up run); planted=True puts the planted-offset source (a bench
    stimulus, 0 V until the search sets it) in series with the comparator's inp pin."""
    return [
        "* the tap: VREF + vdiff behind the string's Thevenin resistance (rhigh, 17.8 MOhm)",
        "Etap tref 0 vb 0 1",
        "Vdiff tsrc tref dc 0",
        "Xrth tsrc t85 0 rhigh w=0.5u l=200u b=29",
        "Xmux t85 ct105 vb inp inn en85 en85b en105 en105b cal calb_m trk trkb vdd 0 tapmux",
        "* the comparator's clock phases: ce evaluates, trk holds the inputs around it",
        "Xcg clk ce trk trkb vdd 0 clkgen",
        "Xcmp %s inn ce clkb tr0 tr1 tr2 tr3 tr4 trs calb ib_cmp ib_trim out outb vld"
        " vdd 0 comparator" % ("inpc" if planted else "inp"),
    ] + ([
        "* planted input offset (bench stimulus): in series with the comparator's inp pin",
        "Vplant inpc inp dc 0",
    ] if planted else []) + [
        "* clock 10 kHz: 2 us edges through 100 kOhm",
        ("Vclk clks 0 dc 0" if settle else
         "Vclk clks 0 pulse(0 {vdd} %g 2u 2u 48u 100u)" % T_RISE),
        "Rclk clks clk 100k",
        ("Vclkb clkbs 0 dc {vdd}" if settle else
         "Vclkb clkbs 0 pulse({vdd} 0 %g 2u 2u 48u 100u)" % T_RISE),
        "Rclkb clkbs clkb 100k",
    ]


# the static controls, each a source through 10 kOhm (the level shifters' output
# resistance); value at the start of a run (code 0, trs = 0, calb = 0, cal = 0, T85)
CONTROLS = ("tr0", "tr1", "tr2", "tr3", "tr4", "trs", "calb", "cal", "calb_m",
            "en85", "en85b", "en105", "en105b")
CONTROLS_START = {"calb_m": 1, "en85": 1, "en105b": 1}


def circuit_lines(header, netlist, settle=False, planted=False):
    """The bench's circuit (both runs), without analysis."""
    lines = [
        "* offset bench: the comparator behind its tap multiplexer, biased by the bandgap",
        ".include %s" % header,
        ".include %s" % netlist,
        ("Vdd vdd 0 pwl(0 0 10u {vdd})" if settle else "Vdd vdd 0 {vdd}"),
        "* bias and VREF from the bandgap (its own taps unloaded: the tap is the stimulus)",
        "Xcore c1 c2 vb e tt ct85 ct105 ra rb vdd 0 bg_core",
        "Xloop c1 c2 vb tt ib_cmp ib_trim vdd 0 bg_loop",
        "Xlc ra rb vb vdd 0 leakcomp",
        "Xsu vb c2 vdd 0 startup",
    ] + comparator_block(settle, planted) + [
        "* next stage: the level shifters' inputs (estimated 3 fF each)",
        "Cout out 0 3f", "Coutb outb 0 3f", "Cvld vld 0 3f",
        "* static controls through 10 kOhm (the level shifters' output resistance)",
    ]
    for net in CONTROLS:
        val = CONTROLS_START.get(net, 0)
        if settle:
            lines.append("V%s %s_s 0 %s" % (net, net, "pwl(0 0 10u {vdd})" if val else "dc 0"))
        else:
            lines.append("V%s %s_s 0 dc %s" % (net, net, "{vdd}" if val else "0"))
        lines.append("R%s %s_s %s 10k" % (net, net, net))
    return lines


def settle_deck(header, netlist, planted=False):
    """The start-up deck: supply ramped in 10 us, clock held low, SETTLE_S of transient,
    all node voltages written (ascii raw) at the end."""
    lines = circuit_lines(header, netlist, settle=True, planted=planted) + [
        ".control",
        "save all",
        # the largest step given: with a start time alone ngspice takes a fiftieth of
        # the saved span (0.1 us) as its largest step over the whole run (design note 28)
        "tran 1u %g %g 1u" % (SETTLE_S, SETTLE_S - 5e-6),
    ] + MISMATCH_PROBE + [
        'echo "mm_pair = $&mm_dvt"',
        "set filetype=ascii",
        "linearize",
        "write settle.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Integration settings of a decision's attempts: (abstol, chgtol, largest step). First
# the configuration's own tolerances (its [spice] options, in the header; ngspice's
# defaults where it sets none), then the tight ones (the core's npn13G2 at nanoamperes),
# then the tight ones with a 10 ns largest step. An attempt is retried when its transient
# stops short of its end (design note 28).
TIGHT = (1e-15, 1e-16)
NGSPICE_DEFAULTS = {"abstol": 1e-12, "chgtol": 1e-14}
MAX_STEP = 50e-9
MAX_STEP_LAST = 10e-9


def header_tolerances(header_text):
    """abstol and chgtol as the header's .option lines set them (the last one wins),
    ngspice's defaults for those it does not set; BenchError if one is garbled."""
    out = dict(NGSPICE_DEFAULTS)
    for line in re.findall(r"^\s*\.options?\b(.*)$", header_text, re.M | re.I):
        for key, val in re.findall(r"\b(abstol|chgtol)\s*=\s*(\S+)", line, re.I):
            try:
                out[key.lower()] = float(val)
            except ValueError:
                raise BenchError("header: %s = %r is not a number" % (key, val))
    return out["abstol"], out["chgtol"]


def attempts_for(header_text):
    """The attempts of a decision, the first one with the configuration's tolerances."""
    ab, ch = header_tolerances(header_text)
    return [(ab, ch, MAX_STEP), TIGHT + (MAX_STEP,), TIGHT + (MAX_STEP_LAST,)]


ATTEMPTS = attempts_for("")

# The drawn threshold mismatch of the input pair (the kit's delvto, 0 without mismatch):
# a sample must see one draw in all its runs and decisions.
MISMATCH_PROBE = [
    "let mm_dvt = @n.xcmp.xm1.nsg13_hv_nmos[delvto] - @n.xcmp.xm2.nsg13_hv_nmos[delvto]",
]

# A record's fields. echo prints six digits, so the stimuli (mV) go as whole microvolts
# (vd_uv, exact below 1 V) plus the fraction of a microvolt (vd_fr), and so the planted
# source (pl_uv, pl_fr); parse_records joins them into vd and plant (mV).
RECORD_FIELDS = ("vd_uv", "vd_fr", "code", "trs", "calb", "cal", "en85", "pl_uv", "pl_fr",
                 "out", "outb", "vld", "vb", "vb0", "vinp", "vinn", "t", "mm", "fails",
                 "ext", "d")


def g(x):
    """A number as the control language reads it."""
    return "%.12g" % x


def decision_block(vdd, n_attempts=len(ATTEMPTS)):
    """Control-language text of one decision from the vectors vd (mV), code, trs, calb,
    cal, en85 and plant (mV); sets d (1, 0, or -1 when undecided: the run then ends)
    and prints one record line. The attempts (n_attempts of them) in turn; a transient valid at
    T_SAMPLE is read there, else it runs again to T_STOP_LONG."""
    hi, lo = 0.8 * vdd, 0.2 * vdd
    bits = []
    for i in range(5):
        bits.append("let cv = %s * (floor(code / %d) - 2 * floor(code / %d))"
                    % (g(vdd), 1 << i, 2 << i))
        bits.append("alter vtr%d dc = cv" % i)
    ctl = []
    for net, expr in (("trs", "trs"), ("calb", "calb"), ("cal", "cal"), ("calb_m", "1 - cal"),
                      ("en85", "en85"), ("en85b", "1 - en85")):
        ctl += ["let cv = %s * (%s)" % (g(vdd), expr), "alter v%s dc = cv" % net]
    rec = " ".join("%s=$&r_%s" % (f, f) for f in RECORD_FIELDS)
    return "\n".join([
        "* ---- one decision",
        "let ndec = ndec + 1",
        "let cv = vd * 1e-3",
        "alter vdiff dc = cv",
    ] + bits + ctl + [
        "if planted > 0",
        "  let cv = plant * 1e-3",
        "  alter vplant dc = cv",
        "end",
        "let att = 0",
        "let fails = 0",
        "let ext = 0",
        "let ok = 0",
        "let ts = %s" % g(T_STOP),
        "let tsp = %s" % g(T_SAMPLE),
        "while att < %d" % n_attempts,
        "  let ab = abstols[att]",
        "  let ch = chgtols[att]",
        "  let tm = tmaxs[att]",
        "  option abstol=$&ab chgtol=$&ch",
        "  destroy all",
        "  let tend = 0",
        "  tran 0.1u $&ts 0 $&tm",
        "  let tend = time[length(time) - 1]",
        "  if tend < ts * 0.9999",
        "    let att = att + 1",
        "    let fails = fails + 1",
        "    let retries = retries + 1",
        "  else",
        "    let d_vld = -1",
        "    meas tran d_vld find v(vld) at=$&tsp",
        "    if d_vld < %s and ts < %s" % (g(hi), g(T_STOP_LONG)),
        "      let ts = %s" % g(T_STOP_LONG),
        "      let tsp = %s" % g(T_SAMPLE_LONG),
        "      let ext = 1",
        "    else",
        "      let ok = 1",
        "      break",
        "    end",
        "  end",
        "end",
        "if ok < 1",
        '  echo "offset_failed: decision $&ndec: no attempt reached the end of its transient"',
        "  quit 1",
        "end",
        "let d_t = -1",
        "let d_out = -1",
        "let d_outb = -1",
        "let d_vld = -1",
        "let d_vb = -1",
        "let d_vb0 = -1",
        "let d_vinp = -1",
        "let d_vinn = -1",
        "meas tran d_t when v(vld)=%s rise=1 td=%s" % (g(0.5 * vdd), g(T_RISE)),
        "meas tran d_out find v(out) at=$&tsp",
        "meas tran d_outb find v(outb) at=$&tsp",
        "meas tran d_vld find v(vld) at=$&tsp",
        "meas tran d_vb find v(vb) at=$&tsp",
        "meas tran d_vb0 find v(vb) at=%s" % g(T_RISE - 0.1e-6),
        "meas tran d_vinp find v(inp) at=%s" % g(T_RISE - 0.1e-6),
        "meas tran d_vinn find v(inn) at=%s" % g(T_RISE - 0.1e-6),
    ] + MISMATCH_PROBE + [
        "let d = -1",
        "if d_vld > %s" % g(hi),
        "  if d_out > %s and d_outb < %s" % (g(hi), g(lo)),
        "    let d = 1",
        "  end",
        "  if d_out < %s and d_outb > %s" % (g(lo), g(hi)),
        "    let d = 0",
        "  end",
        "end",
    ] + ["let r_%s = %s" % (f, v) for f, v in (
        ("vd_uv", "floor(vd * 1000)"), ("vd_fr", "vd * 1000 - r_vd_uv"), ("code", "code"),
        ("trs", "trs"), ("calb", "calb"), ("cal", "cal"), ("en85", "en85"),
        ("pl_uv", "floor(plant * 1000)"), ("pl_fr", "plant * 1000 - r_pl_uv"),
        ("out", "d_out"), ("outb", "d_outb"),
        ("vld", "d_vld"), ("vb", "d_vb"), ("vb0", "d_vb0"), ("vinp", "d_vinp"),
        ("vinn", "d_vinn"), ("t", "d_t"), ("mm", "mm_dvt"), ("fails", "fails"),
        ("ext", "ext"), ("d", "d"))] + [
        'echo "offset_dec $&ndec %s"' % rec,
        "if d < 0",
        '  echo "offset_failed: decision $&ndec undecided"',
        "  quit 1",
        "end",
    ]) + "\n"


def search_loop(vdd, name, lo, hi, res, floor, ceil, setup, n_attempts=len(ATTEMPTS)):
    """Control-language text of search_threshold: the threshold of a decision on vd,
    starting from [lo, hi] (expressions), widened towards [floor, ceil], bisected to res;
    leaves the bracket in lo_<name>, hi_<name>. setup: lines that set the other inputs
    of the decision."""
    blk = decision_block(vdd, n_attempts)
    return "\n".join([
        "* ==== search: %s" % name,
        "let lo = %s" % lo,
        "let hi = %s" % hi,
        "let fl = %s" % floor,
        "let ce = %s" % ceil,
        "let st = 0",
        "let hiknown = 0",
    ] + setup + [
        "while 1",
        "  if st > 1",
        "    if hi - lo <= %s" % g(res),
        "      break",
        "    end",
        "    let vd = 0.5 * (lo + hi)",
        "  end",
        "  if st < 1",
        "    let vd = lo",
        "  end",
        "  if st > 0 and st < 2",
        "    let vd = hi",
        "  end",
        blk,
        "  if st > 1",
        "    if d > 0",
        "      let hi = vd",
        "    else",
        "      let lo = vd",
        "    end",
        "  end",
        "  if st > 0 and st < 2",
        "    if d > 0",
        "      let st = 2",
        "    else",
        "      if hi >= ce",
        '        echo "offset_failed: %s: decision is 0 at the end of the span"' % name,
        "        quit 1",
        "      end",
        "      let w = hi - lo",
        "      let lo = hi",
        "      let hi = hi + 2 * w",
        "      if hi > ce",
        "        let hi = ce",
        "      end",
        "    end",
        "  end",
        "  if st < 1",
        "    if d > 0",
        "      if lo <= fl",
        '        echo "offset_failed: %s: decision is 1 at the start of the span"' % name,
        "        quit 1",
        "      end",
        "      let w = hi - lo",
        "      let hi = lo",
        "      let lo = lo - 2 * w",
        "      if lo < fl",
        "        let lo = fl",
        "      end",
        "      let hiknown = 1",
        "    else",
        "      let st = 1",
        "      if hiknown > 0",
        "        let st = 2",
        "      end",
        "    end",
        "  end",
        "end",
        "let lo_%s = lo" % name,
        "let hi_%s = hi" % name,
    ]) + "\n"


def trim_loop(vdd, n_attempts=len(ATTEMPTS)):
    """Control-language text of trim_search (cal = 1, both taps open); leaves the code in
    code and trs."""
    blk = decision_block(vdd, n_attempts)
    return "\n".join([
        "* ==== the controller's search: d0 at code 0, then bit 4 down to bit 0",
        "let vd = 0", "let code = 0", "let trs = 0", "let calb = 0", "let cal = 1",
        "let en85 = 0",
        blk,
        "let d0 = d",
        "let trs = 1 - d0",
        "let found = 0",
        "let k = 16",
        "while k > 0.75",
        "  let code = found + k",
        blk,
        "  if d eq d0",
        "    let found = found + k",
        "  end",
        "  let k = k / 2",
        "end",
        "let code = found",
    ]) + "\n"


STATE = ("ndec", "vd", "code", "trs", "calb", "cal", "en85", "plant", "planted", "d", "d0",
         "lo", "hi", "fl", "ce", "st", "hiknown", "w", "found", "k", "cv", "att", "fails",
         "ext", "ok", "ts", "tsp", "ab", "ch", "tm", "tend", "retries", "mm_dvt", "thr",
         "thc", "stepv", "steps_n",
         "d_t", "d_out", "d_outb", "d_vld", "d_vb", "d_vb0", "d_vinp", "d_vinn") + tuple(
    "r_" + f for f in RECORD_FIELDS) + tuple(
    "%s_%s" % (p, n) for p in ("lo", "hi") for n in ("raw", "stp", "res"))


def search_run_head(header, netlist, nodeset, attempts, planted=False):
    """The head of a run of decisions: the circuit with the start-up run's operating
    point, and the control block's state and integration settings (attempts), up to the
    first decision. Shared by search_deck and the model's comparator run."""
    lines = circuit_lines(header, netlist, settle=False, planted=planted)
    lines += ["* operating point of the settled bench (from its start-up run)", nodeset,
              bandgap_ic(nodeset),
              "* the output latch starts in a valid state (the operating point finds its",
              "* metastable middle otherwise, and its shoot-through then loads the supply)",
              ".nodeset v(out)=0 v(outb)={vdd}",
              ".control",
              "save v(out) v(outb) v(vld) v(vb) v(inp) v(inn)"]
    lines += ["let %s = 0" % v for v in STATE]
    lines += [
        "let planted = %d" % (1 if planted else 0),
        "compose abstols values %s" % " ".join(g(a[0]) for a in attempts),
        "compose chgtols values %s" % " ".join(g(a[1]) for a in attempts),
        "compose tmaxs values %s" % " ".join(g(a[2]) for a in attempts),
    ]
    return "\n".join(lines) + "\n"


def search_deck(header, netlist, vdd, nodeset, planted_steps=None, attempts=ATTEMPTS):
    """The search run: the circuit with the start-up run's operating point, and the
    whole search in the control language (one record line a decision). attempts: the
    integration settings (attempts_for the header)."""
    planted = planted_steps is not None
    n = len(attempts)
    zero = ["let code = 0", "let trs = 0", "let calb = 0", "let cal = 0", "let en85 = 1"]
    text = search_run_head(header, netlist, nodeset, attempts, planted)
    text += search_loop(vdd, "raw", g(-RAW_START_MV), g(RAW_START_MV), RAW_RES_MV,
                        g(-RAW_SPAN_MV), g(RAW_SPAN_MV), zero, n)
    text += "let thr = 0.5 * (lo_raw + hi_raw)\n"
    if planted:
        # the direct step, which the planted offset is counted in
        text += search_loop(vdd, "stp", "thr + %s" % g(STEP_START_MV[0]),
                            "thr + %s" % g(STEP_START_MV[1]), RAW_RES_MV,
                            "thr + %s" % g(STEP_SPAN_MV[0]), "thr + %s" % g(STEP_SPAN_MV[1]),
                            ["let code = %d" % STEP_CODE, "let trs = 0", "let calb = 0",
                             "let cal = 0", "let en85 = 1"], n)
        text += "let thc = 0.5 * (lo_stp + hi_stp)\n"
        # planted_offset(): steps * step - raw, with raw = -thr, step = (thc - thr) / code
        text += "\n".join([
            "let stepv = (thc - thr) / %d" % STEP_CODE,
            "if stepv <= 0",
            '  echo "offset_failed: step of $&stepv mV: no offset can be planted in steps"',
            "  quit 1",
            "end",
            "let plant = %s * stepv + thr" % g(planted_steps),
        ]) + "\n"
    text += trim_loop(vdd, n)
    text += search_loop(vdd, "res", g(-RES_START_MV), g(RES_START_MV), RES_RES_MV,
                        g(-RES_SPAN_MV), g(RES_SPAN_MV),
                        ["let calb = 1", "let cal = 0", "let en85 = 1"], n)
    text += "\n".join([
        'echo "offset_search_done = 1"',
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"
    return text


# ---- reading the runs ----------------------------------------------------------------

def last_point_nodeset(raw_text):
    """.nodeset lines from the last point of an ngspice ascii raw file (voltages only)."""
    lines = raw_text.splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError("start-up run: raw file unreadable")
    vars_ = []
    for l in lines[iv + 1:iv + 1 + nvar]:
        f = l.split()
        if len(f) < 3:
            raise BenchError("start-up run: raw file variable list garbled")
        vars_.append((f[1], f[2]))
    nums = " ".join(lines[ival + 1:]).split()
    per = nvar + 1                       # point index, then one value a variable
    if npts < 1 or len(nums) < npts * per:
        raise BenchError("start-up run: raw file holds %d of %d values"
                         % (len(nums), npts * per))
    last = nums[(npts - 1) * per:npts * per]
    out = []
    for (name, kind), val in zip(vars_, last[1:]):
        if kind != "voltage" or "#" in name:
            continue
        m = re.fullmatch(r"v\((.*)\)", name)
        node = m.group(1) if m else name
        out.append(".nodeset v(%s)=%.6g" % (node, float(val)))
    if not out:
        raise BenchError("start-up run: no node voltages")
    return "\n".join(out)


BANDGAP_NETS = ("vb", "c1", "c2", "e", "tt", "ct85", "ct105", "ra", "rb")
BANDGAP_PREFIXES = ("xcore.", "xloop.", "xlc.", "xsu.")
# the output logic's shared NMOS return: the operating point alone can leave it high (a
# shoot-through state of the gates that any decision clears, seen at fast, 125 C)
HELD_NETS = ("xcmp.sg",)


def bandgap_ic(nodeset):
    """.ic lines for the bandgap's nets (and HELD_NETS) out of the nodeset lines. Held
    during the operating point only, they keep it on the state that the start-up run
    reached (the core's operating point alone has more than one solution)."""
    out = []
    for m in re.finditer(r"^\.nodeset v\((\S+)\)=(\S+)$", nodeset, re.M):
        node = m.group(1)
        if node in BANDGAP_NETS or node in HELD_NETS or node.startswith(BANDGAP_PREFIXES):
            out.append(".ic v(%s)=%s" % (node, m.group(2)))
    return "\n".join(out)


def parse_figures(text):
    """name = number lines from ngspice output -> dict (last value of a name wins)."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


def parse_records(text):
    """The decision records of a search run, in order: a list of dicts of RECORD_FIELDS,
    with vd and plant (mV) in place of their two parts. BenchError when a record is
    garbled, out of sequence or lacks a field."""
    recs = []
    for m in re.finditer(r"^offset_dec\b(.*)$", text, re.M):
        words = m.group(1).split()
        if not words or not words[0].isdigit():
            raise BenchError("decision record without its number: %r" % m.group(0))
        n = int(words[0])
        if n != len(recs) + 1:
            raise BenchError("decision record %d where %d was due" % (n, len(recs) + 1))
        rec = {}
        for w in words[1:]:
            key, sep, val = w.partition("=")
            if not sep or key not in RECORD_FIELDS or key in rec:
                raise BenchError("decision %d: garbled field %r" % (n, w))
            try:
                rec[key] = float(val)
            except ValueError:
                raise BenchError("decision %d: %s = %r is not a number" % (n, key, val))
        missing = [f for f in RECORD_FIELDS if f not in rec]
        if missing:
            raise BenchError("decision %d: no %s in its record" % (n, ", ".join(missing)))
        for key in ("vd", "pl"):
            if rec[key + "_uv"] != int(rec[key + "_uv"]) or not 0 <= rec[key + "_fr"] < 1:
                raise BenchError("decision %d: %s_uv = %g, %s_fr = %g: not a whole microvolt "
                                 "and its fraction" % (n, key, rec[key + "_uv"], key,
                                                       rec[key + "_fr"]))
        rec["vd"] = (rec.pop("vd_uv") + rec.pop("vd_fr")) / 1000.0
        rec["plant"] = (rec.pop("pl_uv") + rec.pop("pl_fr")) / 1000.0
        recs.append(rec)
    return recs


def record_figures(rec):
    """A record's levels under the names read_decision reads."""
    return {"dec_out": rec["out"], "dec_outb": rec["outb"], "dec_vld": rec["vld"],
            "dec_vb": rec["vb"], "dec_vb0": rec["vb0"], "dec_t": rec["t"]}


def read_decision(figs, vdd):
    """Decision from the sampled levels: 1, 0; BenchError when undecided or missing."""
    for key in ("dec_out", "dec_outb", "dec_vld", "dec_vb"):
        if key not in figs:
            raise BenchError("missing %s in the simulation output" % key)
    if not VB_MIN <= figs["dec_vb"] <= VB_MAX:
        raise BenchError("VREF at %.4f V: the bandgap did not start" % figs["dec_vb"])
    hi, lo = 0.8 * vdd, 0.2 * vdd
    if figs["dec_vld"] < hi:
        raise BenchError("vld low at the sampling edge: no decision")
    if figs["dec_out"] > hi and figs["dec_outb"] < lo:
        return 1
    if figs["dec_out"] < lo and figs["dec_outb"] > hi:
        return 0
    raise BenchError("out %.3f V, outb %.3f V: undecided" % (figs["dec_out"], figs["dec_outb"]))


# ---- the search (the control language's, replayed here) -------------------------------

def search_threshold(decide, lo_mv, hi_mv, res_mv, floor_mv, ceil_mv):
    """Threshold of a monotonic decision (0 below, 1 above), searched in [lo, hi] first.

    decide(v) -> 0/1. lo is decided first; if 1, the threshold is below the span, which
    moves down (twice its width, not below floor) until lo decides 0; otherwise hi is
    decided, and if 0 the span moves up (not above ceil) until hi decides 1. A decision
    of 1 at floor or 0 at ceil is a BenchError. Then bisection to res_mv. Returns
    (threshold, lo, hi): the bracket's middle and the stimuli of the two decisions that
    closed it from outside (lo decided 0, hi decided 1)."""
    lo, hi = lo_mv, hi_mv
    if decide(lo):
        while True:
            if lo <= floor_mv:
                raise BenchError("decision is 1 at %.3f mV: threshold below the span" % lo)
            w = hi - lo
            hi, lo = lo, max(lo - 2 * w, floor_mv)
            if not decide(lo):
                break
    elif not decide(hi):
        while True:
            if hi >= ceil_mv:
                raise BenchError("decision is 0 at %.3f mV: threshold above the span" % hi)
            w = hi - lo
            lo, hi = hi, min(hi + 2 * w, ceil_mv)
            if decide(hi):
                break
    p_lo, p_hi = lo, hi
    for _ in range(40):
        if hi - lo <= res_mv:
            break
        mid = 0.5 * (lo + hi)
        if decide(mid):
            hi = mid
        else:
            lo = mid
    else:
        raise BenchError("bisection did not reach %.4f mV" % res_mv)
    return 0.5 * (lo + hi), p_lo, p_hi


def bisect_threshold(decide, lo_mv, hi_mv, res_mv):
    """Threshold within [lo, hi] with no widening: decide(lo) must be 0 and decide(hi) 1,
    else BenchError. Returns the bracket's middle."""
    return search_threshold(decide, lo_mv, hi_mv, res_mv, lo_mv, hi_mv)[0]


def trim_search(decide_code):
    """The controller's search. decide_code(code, trs) -> cmp. Returns (code, trs)."""
    d0 = decide_code(0, 0)
    trs = 1 - d0
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if decide_code(trial, trs) == d0:
            code = trial
    return code, trs


class Replay:
    """The search run's decisions, handed out in the order the Python search asks for
    them. Each must carry the stimulus asked for; each is read (read_decision) and checked
    against the start-up run (mismatch draw, VREF), and against the script's own d."""

    def __init__(self, records, vdd, mm_pair, vb_settled):
        self.records, self.vdd = records, vdd
        self.mm_pair, self.vb_settled = mm_pair, vb_settled
        self.count = 0
        self.t_decide = []
        self.retries = 0
        self.extended = 0
        self.planted_mv = 0.0

    def decide(self, vdiff_mv, code=0, trs=0, calb=0, cal=0, en85=1):
        if self.count >= len(self.records):
            raise BenchError("the search run stopped after %d decisions; the search needs "
                             "more" % self.count)
        rec = self.records[self.count]
        self.count += 1
        name = "decision %d" % self.count
        asked = dict(code=code, trs=trs, calb=calb, cal=cal, en85=en85)
        for key, val in asked.items():
            if rec[key] != val:
                raise BenchError("%s: %s = %g in the run, the search asks for %g"
                                 % (name, key, rec[key], val))
        for key, val in (("vd", vdiff_mv), ("plant", self.planted_mv)):
            if abs(rec[key] - val) > ECHO_TOL_MV:
                raise BenchError("%s: %s = %.9g mV in the run, the search asks for %.9g mV"
                                 % (name, key, rec[key], val))
        applied = 0.0 if cal else vdiff_mv
        seen = 1e3 * (rec["vinp"] - rec["vinn"])
        if abs(seen - applied) > STIM_TOL_MV:
            raise BenchError("%s: v(inp) - v(inn) = %+.3f mV before the clock edge, the "
                             "stimulus %+.3f mV" % (name, seen, applied))
        if rec["mm"] != self.mm_pair:
            raise BenchError("%s: mismatch draw %s V, the start-up run's %s V: the runs of "
                             "one sample do not share one draw" % (name, rec["mm"],
                                                                   self.mm_pair))
        figs = record_figures(rec)
        try:
            d = read_decision(figs, self.vdd)
        except BenchError as e:
            raise BenchError("%s (vdiff %+.4f mV, code %d, trs %d, calb %d, cal %d): %s"
                             % (name, vdiff_mv, code, trs, calb, cal, e))
        if rec["d"] != d:
            raise BenchError("%s: the run read %g, the levels give %d" % (name, rec["d"], d))
        if abs(figs["dec_vb0"] - self.vb_settled) > VB_TOL:
            raise BenchError("%s: operating point away from the settled one (VREF %s V)"
                             % (name, figs["dec_vb0"]))
        if figs["dec_t"] < T_RISE:
            raise BenchError("%s: vld never rose" % name)
        self.t_decide.append(figs["dec_t"])
        self.retries += int(rec["fails"])
        self.extended += int(rec["ext"])
        print("# decision %03d: vdiff %+.4f mV code %d trs %d calb %d cal %d -> cmp %d"
              % (self.count, vdiff_mv, code, trs, calb, cal, d), flush=True)
        return d

    def finish(self):
        if self.count != len(self.records):
            raise BenchError("the search run made %d decisions, the search %d"
                             % (len(self.records), self.count))


def mismatch_draw(figs, name):
    """The input pair's drawn mismatch (V) as one run printed it; BenchError if absent."""
    if "mm_pair" not in figs:
        raise BenchError("%s: the mismatch probe printed nothing" % name)
    return figs["mm_pair"]


def direct_step(raw_signed_mv, raw_code_signed_mv, code=STEP_CODE):
    """Step from two offsets measured with trs = 0 (s = -1), calb = 0: at code 0 and at
    code: the trim moved the offset by -code steps."""
    if code <= 0:
        raise ValueError("direct step needs a code above 0")
    return (raw_signed_mv - raw_code_signed_mv) / code


def planted_offset(steps, step_mv, raw_signed_mv):
    """Source value that makes the total input offset steps * step_mv."""
    if not step_mv > 0:
        raise BenchError("step of %s mV: no offset can be planted in steps" % step_mv)
    return steps * step_mv - raw_signed_mv


def planted_steps_from_env(env):
    """OFFSET_PLANTED_STEPS as a float, None when unset or empty; BenchError if garbled."""
    v = env.get("OFFSET_PLANTED_STEPS", "").strip()
    if not v:
        return None
    try:
        f = float(v)
    except ValueError:
        raise BenchError("OFFSET_PLANTED_STEPS = %r is not a number" % v)
    if f != f or abs(f) > 31:
        raise BenchError("OFFSET_PLANTED_STEPS = %r is outside the trim range" % v)
    return f


def worst_decision_us(times_s, t_rise=T_RISE):
    """Slowest decision in us, from the times at which vld rose."""
    if not times_s:
        raise BenchError("no decision times")
    return max(t - t_rise for t in times_s) * 1e6


def signed_code(code, trs):
    return code if trs else -code


def step_from(raw_signed_mv, trimmed_signed_mv, code, trs):
    """Step from the offset moved by the trim: code steps plus the half unit."""
    s = 1 if trs else -1
    return (trimmed_signed_mv - raw_signed_mv) / (s * (code + 0.5))


def replay_search(rp, planted_steps=None):
    """The bench's search over a Replay (or any object with decide()): the same order of
    decisions as search_deck's control language. Returns a dict of the figures."""
    th_raw, _, _ = search_threshold(lambda v: rp.decide(v), -RAW_START_MV, RAW_START_MV,
                                    RAW_RES_MV, -RAW_SPAN_MV, RAW_SPAN_MV)
    raw = -th_raw
    out = dict(raw=raw, step=None, planted_mv=None)
    if planted_steps is not None:
        # the direct step, only for the planted case, which counts its offset in steps
        th_c, _, _ = search_threshold(lambda v: rp.decide(v, code=STEP_CODE, trs=0),
                                      th_raw + STEP_START_MV[0], th_raw + STEP_START_MV[1],
                                      RAW_RES_MV, th_raw + STEP_SPAN_MV[0],
                                      th_raw + STEP_SPAN_MV[1])
        out["step"] = step = direct_step(raw, -th_c)
        out["planted_mv"] = rp.planted_mv = planted_offset(planted_steps, step, raw)
    code, trs = trim_search(lambda c, s: rp.decide(0.0, code=c, trs=s, cal=1, en85=0))
    th_res, pol_lo, pol_hi = search_threshold(
        lambda v: rp.decide(v, code=code, trs=trs, calb=1), -RES_START_MV, RES_START_MV,
        RES_RES_MV, -RES_SPAN_MV, RES_SPAN_MV)
    out.update(code=code, trs=trs, res=-th_res, pol_lo=pol_lo, pol_hi=pol_hi)
    return out


# ---- running -------------------------------------------------------------------------

def run_ngspice(workdir, deck, name, timeout=1800):
    """Writes and runs one deck in workdir; returns (return code, output)."""
    sp = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(sp, "w") as f:
        f.write(deck)
    with open(log, "w") as out:
        try:
            rc = subprocess.run(["ngspice", "-b", sp], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise BenchError("%s: ngspice timed out" % name)
    with open(log, errors="replace") as f:
        return rc, f.read()


def settle(header, netlist, workdir, planted):
    """Start-up run: returns (nodeset lines, settled VREF, mismatch draw)."""
    rc, text = run_ngspice(workdir, settle_deck(header, netlist, planted), "settle")
    if rc != 0 or "simulation(s) aborted" in text:
        why = " (timestep too small)" if "Timestep too small" in text else ""
        raise BenchError("settle: ngspice failed (rc %d)%s" % (rc, why))
    mm = mismatch_draw(parse_figures(text), "settle")
    with open(os.path.join(workdir, "settle.raw")) as f:
        nodeset = last_point_nodeset(f.read())
    m = re.search(r"^\.nodeset v\(vb\)=(\S+)$", nodeset, re.M)
    if not m or not VB_MIN <= float(m.group(1)) <= VB_MAX:
        raise BenchError("start-up run: VREF did not settle in range")
    return nodeset, float(m.group(1)), mm


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ.get("SIGNOFF_DIR", ".")
        vdd = float(os.environ.get("SIGNOFF_VDD", "2.2"))
        planted = planted_steps_from_env(os.environ)
    except (KeyError, ValueError, BenchError) as e:
        print("offset_search: environment incomplete: %s" % e, file=sys.stderr)
        return 2
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    os.makedirs(workdir, exist_ok=True)
    try:
        nodeset, vb_settled, mm_pair = settle(header, netlist, workdir, planted is not None)
        with open(header) as f:
            attempts = attempts_for(f.read())
        rc, text = run_ngspice(workdir, search_deck(header, netlist, vdd, nodeset, planted,
                                                    attempts), "search")
        failed = re.search(r"^offset_failed: (.*)$", text, re.M)
        try:
            rp = Replay(parse_records(text), vdd, mm_pair, vb_settled)
            fig = replay_search(rp, planted)
            rp.finish()
        except BenchError as e:
            raise BenchError("%s%s" % (e, "; the run: " + failed.group(1) if failed else ""))
        if failed:
            raise BenchError("search run: %s" % failed.group(1))
        if rc != 0 or parse_figures(text).get("offset_search_done") != 1:
            raise BenchError("search run: ngspice stopped (rc %d) before the end of the "
                             "search; see search.log" % rc)
    except BenchError as e:
        print("offset_search: %s" % e, file=sys.stderr)
        return 1
    raw, step, res, code, trs = fig["raw"], fig["step"], fig["res"], fig["code"], fig["trs"]
    print("# polarity checked: %+.4f mV gave cmp = 1, %+.4f mV gave cmp = 0 (trimmed)"
          % (fig["pol_hi"], fig["pol_lo"]))
    print("# every decision of this run printed the start-up run's mismatch draw")
    print("# %d decisions read just before the falling edge (not valid 25 us after the "
          "clock edge)" % rp.extended)
    print("raw_mv = %.4f" % abs(raw))
    print("raw_signed_mv = %.4f" % raw)
    if step is not None:
        print("step_mv = %.4f" % step)
    print("mm_pair_mv = %.4f" % (1e3 * mm_pair))
    if planted is None:
        print("code = %d" % signed_code(code, trs))
        print("trimmed_mv = %.4f" % abs(res))
        print("trimmed_signed_mv = %.4f" % res)
        print("step_trim_mv = %.4f" % step_from(raw, res, code, trs))
    else:
        print("# planted case: total input offset %+.3f steps of %.4f mV" % (planted, step))
        print("planted_mv = %.4f" % fig["planted_mv"])
        print("case_code = %d" % signed_code(code, trs))
        print("case_residual_mv = %.4f" % abs(res))
        print("case_residual_signed_mv = %.4f" % res)
        print("case_residual_steps = %.4f" % (res / step))
    print("decisions = %d" % rp.count)
    print("retries = %d" % rp.retries)
    print("decide_us = %.2f" % worst_decision_us(rp.t_decide))
    return 0


if __name__ == "__main__":
    sys.exit(main())
