#!/usr/bin/env python3
"""Offset bench of the comparator with its tap multiplexer, biased by the bandgap.

A start-up run (supply ramped in 10 us, clock low, 1.5 ms) brings the bandgap and the
hold capacitors to their settled state; its last point seeds every decision's
operating point (.nodeset for all nets, .ic for the bandgap's, whose operating point
alone has more than one solution). One decision is then one short transient from that
operating point with the clock low (all StrongARM nodes precharged), one clock cycle of
10 kHz (2 us edges through a resistor); out, outb and vld are read just before the
falling edge, as the controller samples them.

1. raw offset: bisection on the tap's differential input (code 0, trs = 0, calb = 0);
   then the step measured directly: bisection at code STEP_CODE (trs = 0, calb = 0),
   step = (raw - raw at STEP_CODE) / STEP_CODE;
2. the controller's search with cal = 1, both taps open (inputs shorted at VREF):
   d0 = cmp, trs = !d0, then bit 4 down to 0 kept while cmp still equals d0;
3. with the found code and calb = 1: a known offset of each sign (+-POL_MV) must
   give cmp = 1 and cmp = 0 (polarity), then bisection of the residual.

The comparator decides on v(inp) - v(inn) + Vos: out flips where the applied
difference equals -Vos, so the signed offset is minus the threshold.
Prints raw_mv (magnitude), raw_signed_mv, trimmed_mv (magnitude of the residual),
trimmed_signed_mv, step_mv (the direct step of 1.), step_trim_mv (from the raw offset,
the residual and the code with its half unit), code (signed), mm_pair_mv (the input
pair's drawn threshold mismatch, dVT(m1) - dVT(m2): 0 without mismatch).

Every deck of a run prints the mismatch drawn for the input pair; the bench fails when
two decks of one run (one sample) disagree, so a sample cannot lose its draw between
the start-up run and the decisions.

Planted case (OFFSET_PLANTED_STEPS = N, unset for the normal bench): after 1., a source
in series with the comparator's inp pin (between the hold capacitor and the gate: it
adds to the input offset in calibration and in operation alike) plants an input offset
so that the total is N measured steps (N * step_mv - raw). The search and the residual
bisection then run with it; prints planted_mv, case_code (signed), case_residual_mv
(magnitude of the residual) and case_residual_steps; the step is bank B's (trs = 0),
which a positive planted offset selects.
Environment set by the sign-off tool: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR.
Exits non-zero when a simulation fails or a decision is undecided.
"""
import os
import re
import subprocess
import sys

RAW_SPAN_MV = 64.0      # raw offset searched in +-64 mV (10 sigma of the target)
RAW_RES_MV = 0.0625     # bracket width at the end of the raw bisection
RES_SPAN_MV = 10.0      # residual searched in +-10 mV (also the polarity check)
RES_RES_MV = 0.0625
POL_MV = 10.0           # known offset of each sign for the polarity check
STEP_CODE = 4           # code of the direct step measurement (trs = 0: -4 steps)
STEP_SPAN_MV = (-2.0, 16.0)  # its threshold searched this far from the raw one
                        # (a step of 0.5 to 4 mV)
VB_MIN, VB_MAX = 0.9, 1.25   # VREF outside this: bandgap not started, run void
VB_TOL = 2e-3           # each decision's VREF before the clock edge vs the settled one

T_RISE = 5e-6           # clock rises at 5 us, 2 us edges, high for 48 us
T_SAMPLE = 54e-6        # sampled just before the falling edge (clk still high)
T_STOP = 55e-6
SETTLE_S = 1.5e-3       # start-up run: bandgap and hold capacitors settled well within


class BenchError(Exception):
    """A simulation failed or a decision could not be read."""


def deck_text(header, netlist, vdiff_mv, code, trs, calb, cal, en85, vdd=2.2, nodeset="",
              settle=False, attempt=0, planted_mv=None):
    """One decision's deck. vdiff_mv is the tap's open-circuit voltage minus VREF.

    settle=True gives the start-up deck instead: supply ramped in 10 us, clock held
    low, SETTLE_S of transient, all node voltages written (ascii raw) at the end.
    planted_mv: a source of that value between the mux's inp and the comparator's
    inp pin (None: no source, the pin on inp)."""
    bits = [(code >> i) & 1 for i in range(5)]
    ctl = {"tr%d" % i: b for i, b in enumerate(bits)}
    ctl.update(trs=trs, calb=calb, cal=cal, en85=en85, en105=0)
    ctl.update(en85b=1 - en85, en105b=1, calbar=1 - cal)
    lines = [
        "* offset bench: one decision of the comparator behind its tap multiplexer",
        ".include %s" % header,
        ".include %s" % netlist,
        ("Vdd vdd 0 pwl(0 0 10u {vdd})" if settle else "Vdd vdd 0 {vdd}"),
        "* bias and VREF from the bandgap (its own taps unloaded: the tap is the stimulus)",
        "Xcore c1 c2 vb e tt ct85 ct105 ra rb vdd 0 bg_core",
        "Xloop c1 c2 vb tt ib_cmp ib_trim vdd 0 bg_loop",
        "Xlc ra rb vb vdd 0 leakcomp",
        "Xsu vb c2 vdd 0 startup",
        "* the tap: VREF + vdiff behind the string's Thevenin resistance (rhigh, 17.8 MOhm)",
        "Etap tref 0 vb 0 1",
        "Vdiff tsrc tref dc %.6fm" % vdiff_mv,
        "Xrth tsrc t85 0 rhigh w=0.5u l=200u b=29",
        "Xmux t85 ct105 vb inp inn en85 en85b en105 en105b cal calb_m vdd 0 tapmux",
        "Xcmp %s inn clk clkb tr0 tr1 tr2 tr3 tr4 trs calb ib_cmp ib_trim out outb vld"
        " vdd 0 comparator" % ("inp" if planted_mv is None else "inpc"),
    ] + ([] if planted_mv is None else [
        "* planted input offset (bench stimulus): in series with the comparator's inp pin",
        "Vplant inpc inp dc %.6fm" % planted_mv,
    ]) + [
        "* next stage: the level shifters' inputs (estimated 3 fF each)",
        "Cout out 0 3f", "Coutb outb 0 3f", "Cvld vld 0 3f",
        "* clock 10 kHz: 2 us edges through 100 kOhm",
        ("Vclk clks 0 dc 0" if settle else
         "Vclk clks 0 pulse(0 {vdd} %g 2u 2u 48u 100u)" % T_RISE),
        "Rclk clks clk 100k",
        ("Vclkb clkbs 0 dc {vdd}" if settle else
         "Vclkb clkbs 0 pulse({vdd} 0 %g 2u 2u 48u 100u)" % T_RISE),
        "Rclkb clkbs clkb 100k",
        "* static controls through 10 kOhm (the level shifters' output resistance)",
    ]
    nets = dict(ctl)
    nets["calb_m"] = nets.pop("calbar")
    for net, val in sorted(nets.items()):
        if settle:
            lines.append("V%s %s_s 0 %s" % (net, net, "pwl(0 0 10u {vdd})" if val else "dc 0"))
        else:
            lines.append("V%s %s_s 0 dc %s" % (net, net, "{vdd}" if val else "0"))
        lines.append("R%s %s_s %s 10k" % (net, net, net))
    if settle:
        lines += [
            ".control",
            "save all",
            "tran 1u %g %g" % (SETTLE_S, SETTLE_S - 5e-6),
        ] + MISMATCH_PROBE + [
            "set filetype=ascii",
            "linearize",
            "write settle.raw",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"
    lines += ATTEMPTS[attempt]
    if nodeset:
        lines += ["* operating point of the settled bench (from its start-up run)", nodeset,
                  bandgap_ic(nodeset)]
    lines += [
        "* the output latch starts in a valid state (the operating point finds its",
        "* metastable middle otherwise, and its shoot-through then loads the supply)",
        ".nodeset v(out)=0 v(outb)={vdd}",
        ".control",
        "save v(out) v(outb) v(vld) v(vb) v(inp) v(inn)",
        "tran 0.1u %g 0 %s" % (T_STOP, MAX_STEP[attempt]),
        "meas tran d_t when v(vld)=%g rise=1 td=%g" % (0.5 * vdd, T_RISE),
        "meas tran d_out find v(out) at=%g" % T_SAMPLE,
        "meas tran d_outb find v(outb) at=%g" % T_SAMPLE,
        "meas tran d_vld find v(vld) at=%g" % T_SAMPLE,
        "meas tran d_vb find v(vb) at=%g" % T_SAMPLE,
        "meas tran d_vb0 find v(vb) at=%g" % (T_RISE - 0.1e-6),
        "meas tran d_vinp find v(inp) at=%g" % (T_RISE - 0.1e-6),
        "meas tran d_vinn find v(inn) at=%g" % (T_RISE - 0.1e-6),
        'echo "dec_out = $&d_out"',
        'echo "dec_outb = $&d_outb"',
        'echo "dec_vld = $&d_vld"',
        'echo "dec_vb = $&d_vb"',
        'echo "dec_t = $&d_t"',
        'echo "dec_vb0 = $&d_vb0"',
        'echo "dec_vinp = $&d_vinp"',
        'echo "dec_vinn = $&d_vinn"',
    ] + MISMATCH_PROBE + [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Integration settings of a decision's attempts. Under the default charge tolerances the
# core's npn13G2 stopped a third to a half of the decisions with 'timestep too small'
# during the regeneration (6e-20 s steps); with abstol 1e-15 and chgtol 1e-16 all but one
# of them passed (design note on the decision decks' time step; the comparator's bias line
# now has its own capacitor too). So those come first; then the defaults; then the tight
# ones with a 10 ns largest step. A deck is retried only after 'timestep too small'.
ATTEMPTS = [
    ["* tight charge tolerances (the core's npn13G2 at nanoamperes)",
     ".option abstol=1e-15 chgtol=1e-16"],
    ["* second attempt: the default tolerances"],
    ["* third attempt: tight tolerances and a 10 ns largest step",
     ".option abstol=1e-15 chgtol=1e-16"],
]
MAX_STEP = ["50n", "50n", "10n"]
ATTEMPT_SUFFIX = ["", "r", "s"]

# The drawn threshold mismatch of the input pair (the kit's delvto, 0 without mismatch),
# printed by every deck: a sample must see one draw in all its decks.
MISMATCH_PROBE = [
    "let mm_dvt = @n.xcmp.xm1.nsg13_hv_nmos[delvto] - @n.xcmp.xm2.nsg13_hv_nmos[delvto]",
    'echo "mm_pair = $&mm_dvt"',
]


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


def bisect_threshold(decide, lo_mv, hi_mv, res_mv, max_steps=20):
    """Threshold of a monotonic decision (0 below, 1 above) within [lo, hi].

    decide(v) -> 0/1. The ends are checked first (decide(lo) must be 0 and
    decide(hi) 1, else BenchError). Returns the bracket's middle."""
    if decide(lo_mv) != 0:
        raise BenchError("decision is 1 at %.3f mV: threshold below the span" % lo_mv)
    if decide(hi_mv) != 1:
        raise BenchError("decision is 0 at %.3f mV: threshold above the span" % hi_mv)
    lo, hi = lo_mv, hi_mv
    for _ in range(max_steps):
        if hi - lo <= res_mv:
            break
        mid = 0.5 * (lo + hi)
        if decide(mid):
            hi = mid
        else:
            lo = mid
    else:
        raise BenchError("bisection did not reach %.4f mV" % res_mv)
    return 0.5 * (lo + hi)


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


def mismatch_draw(figs, name):
    """The input pair's drawn mismatch (V) as one deck printed it; BenchError if absent."""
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


class Bench:
    def __init__(self, header, netlist, workdir, vdd):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, workdir, vdd
        self.count = 0
        self.t_decide = []
        self.nodeset = ""
        self.retries = 0
        self.planted_mv = None
        self.mm_pair = None     # the input pair's mismatch draw, as the start-up run printed it

    def settle(self):
        """Start-up run once: its last point seeds every decision's operating point."""
        sp = os.path.join(self.workdir, "settle.sp")
        with open(sp, "w") as f:
            f.write(deck_text(self.header, self.netlist, 0.0, 0, 0, 0, 0, 1, self.vdd,
                              settle=True))
        text = self._run(sp, "settle")
        self.mm_pair = mismatch_draw(parse_figures(text), "settle")
        with open(os.path.join(self.workdir, "settle.raw")) as f:
            self.nodeset = last_point_nodeset(f.read())
        m = re.search(r"^\.nodeset v\(vb\)=(\S+)$", self.nodeset, re.M)
        if not m or not VB_MIN <= float(m.group(1)) <= VB_MAX:
            raise BenchError("start-up run: VREF did not settle in range")
        self.vb_settled = float(m.group(1))

    def _run(self, sp, name):
        try:
            res = subprocess.run(["ngspice", "-b", sp], cwd=self.workdir, capture_output=True,
                                 text=True, timeout=900)
        except subprocess.TimeoutExpired:
            raise BenchError("%s: ngspice timed out" % name)
        text = res.stdout + res.stderr
        with open(os.path.join(self.workdir, name + ".log"), "w") as f:
            f.write(text)
        if res.returncode != 0 or "simulation(s) aborted" in text:
            why = " (timestep too small)" if "Timestep too small" in text else ""
            raise BenchError("%s: ngspice failed (rc %d)%s" % (name, res.returncode, why))
        return text

    def decide(self, vdiff_mv, code=0, trs=0, calb=0, cal=0, en85=1):
        self.count += 1
        name = "dec%03d" % self.count
        for attempt, suffix in enumerate(ATTEMPT_SUFFIX):
            sp = os.path.join(self.workdir, name + suffix + ".sp")
            with open(sp, "w") as f:
                f.write(deck_text(self.header, self.netlist, vdiff_mv, code, trs, calb, cal,
                                  en85, self.vdd, nodeset=self.nodeset, attempt=attempt,
                                  planted_mv=self.planted_mv))
            try:
                text = self._run(sp, name + suffix)
                break
            except BenchError as e:
                if attempt == len(ATTEMPTS) - 1 or "timestep too small" not in str(e):
                    raise
                self.retries += 1
        figs = parse_figures(text)
        if mismatch_draw(figs, name) != self.mm_pair:
            raise BenchError("%s: mismatch draw %s V, the start-up run's %s V: the decks of "
                             "one sample do not share one draw" % (name, figs.get("mm_pair"),
                                                                   self.mm_pair))
        d = read_decision(figs, self.vdd)
        if abs(figs.get("dec_vb0", -1.0) - self.vb_settled) > VB_TOL:
            raise BenchError("%s: operating point away from the settled one (VREF %s V)"
                             % (name, figs.get("dec_vb0")))
        if "dec_t" not in figs:
            raise BenchError("%s: vld never rose" % name)
        self.t_decide.append(figs["dec_t"])
        print("# %s: vdiff %+.4f mV code %d trs %d calb %d cal %d -> cmp %d"
              % (name, vdiff_mv, code, trs, calb, cal, d), flush=True)
        return d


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
    b = Bench(header, netlist, workdir, vdd)
    try:
        b.settle()
        th_raw = bisect_threshold(lambda v: b.decide(v), -RAW_SPAN_MV, RAW_SPAN_MV, RAW_RES_MV)
        raw = -th_raw
        th_c = bisect_threshold(lambda v: b.decide(v, code=STEP_CODE, trs=0),
                                th_raw + STEP_SPAN_MV[0], th_raw + STEP_SPAN_MV[1],
                                RAW_RES_MV)
        step = direct_step(raw, -th_c)
        if planted is not None:
            b.planted_mv = planted_offset(planted, step, raw)
        code, trs = trim_search(lambda c, s: b.decide(0.0, code=c, trs=s, cal=1, en85=0))
        th_res = bisect_threshold(lambda v: b.decide(v, code=code, trs=trs, calb=1),
                                  -RES_SPAN_MV, RES_SPAN_MV, RES_RES_MV)
        res = -th_res
    except BenchError as e:
        print("offset_search: %s" % e, file=sys.stderr)
        return 1
    print("# polarity checked: +%g mV gave cmp = 1, -%g mV gave cmp = 0" % (POL_MV, POL_MV))
    print("# every deck of this run printed the same mismatch draw of the input pair")
    print("raw_mv = %.4f" % abs(raw))
    print("raw_signed_mv = %.4f" % raw)
    print("step_mv = %.4f" % step)
    print("mm_pair_mv = %.4f" % (1e3 * b.mm_pair))
    if planted is None:
        print("code = %d" % signed_code(code, trs))
        print("trimmed_mv = %.4f" % abs(res))
        print("trimmed_signed_mv = %.4f" % res)
        print("step_trim_mv = %.4f" % step_from(raw, res, code, trs))
    else:
        print("# planted case: total input offset %+.3f steps of %.4f mV" % (planted, step))
        print("planted_mv = %.4f" % b.planted_mv)
        print("case_code = %d" % signed_code(code, trs))
        print("case_residual_mv = %.4f" % abs(res))
        print("case_residual_signed_mv = %.4f" % res)
        print("case_residual_steps = %.4f" % (res / step))
    print("decisions = %d" % b.count)
    print("retries = %d" % b.retries)
    print("decide_us = %.2f" % worst_decision_us(b.t_decide))
    return 0


if __name__ == "__main__":
    sys.exit(main())
