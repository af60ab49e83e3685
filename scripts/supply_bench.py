#!/usr/bin/env python3
"""witness-therm supply bench: the currents from the 2.2 V and 1.2 V rails, calibrated and
running.

Run by signoff as a command bench (its rows are at the typical corner, 27 C, nominal
supplies). In CI (`python3 scripts/supply_bench.py`) run 1 alone: ivdd_ua and the level
shifters' share of the 1.2 V current. With --cells (`make supply-logic`, outside CI,
through signoff/supply_logic/witness_therm_supply_logic.toml) run 2 as well, and ivddl_na:
the cells' deck still stops on 'timestep too small' at some clock edges (design note 44),
and a stop there would void the 2.2 V figure with it. Both runs are from the schematic:

1. The whole circuit with its controller's RTL in Icarus (d_cosim) behind kit buffers, as
   the trip and start-up benches run it: both rails ramped in 10 us, power-up wait,
   calibration, then a trip decision every cycle. The controller's stand-in takes its
   1.2 V supply through a 0 V source of its own (an ammeter), so that the 1.2 V current of
   the analog top (the level shifters: the input inverters of the ten ls_up and the output
   stages of the two ls_dn) is the rail's current less the stand-in's. The stand-in's kit
   output buffers are not the controller and are not counted.
2. The controller as kit cells (build/ctrl/wt_ctrl_cells.spice), on a 1.2 V rail of its
   own, in a deck of its own (benches/ctrl_cells_supply.inc): the host's clock, reset and
   SEL as in benches/harness.inc, and the cmp and vld of run 1 replayed through 1 kOhm;
   each output loaded by the ls_up it drives in the IP (supplied apart) and its wire. The
   cells' deck sets integration options of its own (design note 44): the core's
   (reltol=1e-4, first-order gear) do not carry the kit's flip-flops through their edges.

Prints:
  ivdd_ua         mean current delivered by the 2.2 V source (run 1)
  ivddl_na        the 1.2 V current: ivddl_cells_na + ivddl_ls_na (--cells only)
  ivddl_cells_na  the controller as kit cells (run 2, --cells only)
  ivddl_ls_na     the level shifters' 1.2 V side (run 1)
  ready_us        when READY rose (run 1)
Every mean is over whole clock cycles from one cycle after READY rises, each run timed by
its own READY: five in each run; the cells' run ends 20 us after
them. The cells' run costs about 7 minutes of a core a millisecond and may still stop on
'timestep too small' (note 44); ending it soon after its window keeps it short, and the
trip cycles' load is periodic. The cells must reach READY within 5 us of the RTL's and hold the
same trim code at the window's start, or the replay does not stand for the IP and the
bench fails. A failed simulation, a READY that never rises or rises too late for the
window, a source that takes current in instead of delivering it, or options that did not
take effect also fail the bench (exit 1).
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wtsim import PERIOD, ROOT, STDCELLS, BenchError, Sim, first_rise, logic_level, mean_between, read_wrdata, value_at  # noqa: E402

SKIP = 1                 # cycles after READY before the window
CYCLES = 5               # cycles averaged: the running circuit repeats each cycle, so five
                         # give the mean that ten did (design note 71)
TSTOP = 2.15e-3          # READY at about 1.5 ms, then the window of 0.6 ms
READY_MATCH = 5e-6       # the cells' READY within this of the RTL's
CELL_CYCLES = 5          # cycles averaged in the cells' run, which ends soon after them
CELL_TAIL = 20e-6        # the cells' run goes on this long after its window (note 44)
PWL_TOL = 1e-3           # volts: the replayed cmp and vld follow the recorded ones this closely
CELLS = ROOT / "build/ctrl/wt_ctrl_cells.spice"
CELLS_INC = ROOT / "benches/ctrl_cells_supply.inc"
# The host's sources and pin loads, taken line by line from the whole circuit's harness.
HOST = ("Vclk", "Rclk", "Vrst", "Rrst", "Vsel", "Rsel", "cflag", "crdy")
# The cells' integration options (design note 44), and how ngspice's `option` reports them.
CELL_OPTIONS = ".options method=trap maxord=2 reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=1 klu"
CELL_OPTIONS_SEEN = (r"Integration Method = TRAPEZOIDAL", r"MaxOrder = 2",
                     r"reltol\s+\(current\) = 0\.001\b", r"abstol\s+\(current\) = 1e-12\b", r"chgtol\s+\(charge\)\s+= 1e-16\b",
                     r"trtol = 1\.0+\b", r"\bKLU\b")
TRIM = ("trs", "tr4", "tr3", "tr2", "tr1", "tr0")


def window(times, ready, vddl, period=PERIOD, skip=SKIP, cycles=CYCLES):
    """READY's rise and the averaging window (whole clock cycles from `skip` cycles after
    it)."""
    t_ready = first_rise(times, ready, vddl / 2)
    t0 = t_ready + skip * period
    t1 = t0 + cycles * period
    if t1 > times[-1]:
        raise BenchError(f"READY rose at {t_ready * 1e6:.0f} us: too late for {cycles} cycles before {times[-1] * 1e6:.0f} us")
    return t_ready, t0, t1


def delivered_ua(times, i_source, ready, vddl, period=PERIOD, skip=SKIP, cycles=CYCLES):
    """The mean current a supply source delivers (ngspice gives a delivering source a
    negative branch current) over `cycles` clock cycles from `skip` cycles after READY
    rises; returns it in uA and READY's time in us."""
    t_ready, t0, t1 = window(times, ready, vddl, period, skip, cycles)
    current = -mean_between(times, i_source, t0, t1)
    if current <= 0:
        raise BenchError(f"the supply source takes in {-current * 1e6:.4f} uA instead of delivering it")
    return current * 1e6, t_ready * 1e6


def rail_less_meter(i_rail, i_meter):
    """Branch current of the rail's source with the metered branch's share taken out. The
    meter (a 0 V source from the rail to the stand-in's supply pin) carries what the
    stand-in draws as a positive branch current; the rail's source delivers it as a
    negative one."""
    if len(i_rail) != len(i_meter):
        raise BenchError(f"rail and meter waveforms differ in length ({len(i_rail)}, {len(i_meter)})")
    return [r + m for r, m in zip(i_rail, i_meter)]


def thin_pwl(times, values, tol=PWL_TOL):
    """The fewest corners of a waveform that keep every sample within tol of the straight
    lines between them (greedy, from the start). Times must rise; repeated times keep the
    last value."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("a waveform to replay needs two or more samples, as many times as values")
    pts = []
    for t, v in zip(times, values):
        if pts and t < pts[-1][0]:
            raise BenchError(f"the waveform's time goes back at {t:g} s")
        if pts and t == pts[-1][0]:
            pts[-1] = (t, v)
        else:
            pts.append((t, v))
    # From each kept corner a, the line to a later sample b holds every sample between
    # within tol when its slope lies inside all of their slope bands: extend b while it does.
    keep = [pts[0]]
    a = 0
    while a < len(pts) - 1:
        t_a, v_a = pts[a]
        lo, hi = -float("inf"), float("inf")
        b = a + 1
        while b + 1 < len(pts):
            t_k, v_k = pts[b]
            lo = max(lo, (v_k - tol - v_a) / (t_k - t_a))
            hi = min(hi, (v_k + tol - v_a) / (t_k - t_a))
            slope = (pts[b + 1][1] - v_a) / (pts[b + 1][0] - t_a)
            if not lo <= slope <= hi:
                break
            b += 1
        keep.append(pts[b])
        a = b
    return keep


def pwl_source(name, node, pts):
    """An ngspice PWL voltage source through the given corners, five pairs a line."""
    words = [f"{t:.9e} {v:.6f}" for t, v in pts]
    lines = [f"{name} {node} 0 PWL(" + " ".join(words[:5])]
    lines += ["+ " + " ".join(words[k:k + 5]) for k in range(5, len(words), 5)]
    return "\n".join(lines) + ")"


def host_lines(text, names=HOST):
    """The named element lines of the harness (continuations joined), in the order asked."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("+") and current:
            found[current] += " " + line[1:].strip()
            continue
        current = None
        words = line.split()
        if words and words[0].lower() in (n.lower() for n in names):
            current = words[0].lower()
            found[current] = line.strip()
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError(f"the harness has no {', '.join(missing)}")
    return [found[n.lower()] for n in names]


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with its scale suffix (50u, 100n, 49.9u, 1k, 2meg); units after the
    suffix are ignored, as SPICE does."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", word.strip(), re.I)
    if not m:
        raise BenchError(f"not a number: {word!r}")
    return float(m[1]) * (_SI[m[2].lower()] if m[2] else 1.0)


def pulse_as_pwl(line, tstop):
    """A PULSE voltage source rewritten as the same waveform in PWL corners up to tstop.
    ngspice 45 sets a PULSE's breakpoints by the period's remainder; with the kit's cells
    two of them fell a rounding apart and the cells' run stopped there with 'timestep too
    small' (design note 44). A PWL's corners are the times written."""
    m = re.fullmatch(r"(\S+)\s+(\S+)\s+(\S+)\s+PULSE\s*\(([^)]*)\)\s*", line.strip(), re.I)
    if not m:
        raise BenchError(f"not a PULSE source: {line!r}")
    args = m[4].split()
    if len(args) != 7:
        raise BenchError(f"a PULSE with {len(args)} values, expected 7 (v1 v2 td tr tf pw per): {line!r}")
    v1, v2 = args[0], args[1]
    td, tr, tf, pw, per = (spice_number(a) for a in args[2:])
    if min(tr, tf) <= 0 or pw < 0 or per < tr + pw + tf or td < 0 or tstop <= 0:
        raise BenchError(f"a PULSE whose edges, width and period do not make a waveform: {line!r}")
    pts = [(0.0, v1)]
    k = 0
    while td + k * per < tstop:
        start = td + k * per
        for t, v in ((start, v1), (start + tr, v2), (start + tr + pw, v2), (start + tr + pw + tf, v1)):
            if t > pts[-1][0]:
                pts.append((t, v))
        k += 1
    words = [f"{t:.9e} {v}" for t, v in pts]
    text = f"{m[1]} {m[2]} {m[3]} PWL(" + " ".join(words[:4])
    text += "".join("\n+ " + " ".join(words[i:i + 4]) for i in range(4, len(words), 4))
    return text + ")"


def trim_code(times, waves, t, vddl):
    """The trim outputs (trs, tr4 .. tr0) as logic levels at time t."""
    return tuple(logic_level(value_at(times, waves[n], t), vddl) for n in TRIM)


def check_replay(t_rtl, t_cells, code_rtl, code_cells, match=READY_MATCH):
    """The cells must follow the RTL: READY at the same edge, the same trim code."""
    if abs(t_cells - t_rtl) > match:
        raise BenchError(f"the cells' READY rose at {t_cells * 1e6:.1f} us, the RTL's at {t_rtl * 1e6:.1f} us")
    if code_cells != code_rtl:
        raise BenchError(f"the cells hold trim {code_cells}, the RTL {code_rtl} (trs, tr4 .. tr0)")


def check_options(log, seen=CELL_OPTIONS_SEEN):
    for pattern in seen:
        if not re.search(pattern, log):
            raise BenchError(f"the cells' deck did not run with its options ({pattern!r} not in its log)")


WHOLE_PROBES = ["v(ready)", "i(vvdd)", "i(vvddl)", "i(vmctl)", "v(cmp)", "v(vld)"] + [f"v({n})" for n in TRIM]
CELL_PROBES = ["v(ready)", "i(vvddl)"] + [f"v({n})" for n in TRIM]


def whole_deck(sim):
    probes = " ".join(WHOLE_PROBES)
    return f"""* supply: the whole circuit with its controller's RTL at {sim.temp:.3f} C, SEL = 0
{sim.header_at(sim.temp)}
{sim.cells()}
.include {sim.dir}/wt_ctrl_cosim.spice
.param selv=0 tsel=1 sel2=0
.include {ROOT}/benches/harness.inc
* The stand-in's supply pin behind a 0 V source: its current is metered and left out.
Vmctl vddl vddl_ctl 0
xctrl clk rst_n sel cmp vld clk_cmp cal en85 en105 tr0 tr1 tr2 tr3 tr4 trs flag ready vddl_ctl 0 wt_ctrl_cosim
.save {probes}
.control
tran 1u {TSTOP}
wrdata supply.txt {probes}
.endc
.end
"""


def cells_deck(sim, cmp_pts, vld_pts, tstop):
    probes = " ".join(CELL_PROBES)
    host = host_lines((ROOT / "benches/harness.inc").read_text())
    host = "\n".join(pulse_as_pwl(line, tstop) if re.search(r"\bPULSE\s*\(", line, re.I) else line for line in host)
    return f"""* supply_cells: the controller as kit cells at {sim.temp:.3f} C, SEL = 0, cmp and vld replayed
{sim.header_at(sim.temp)}
* the cells' own integration options, after the header's (design note 44)
{CELL_OPTIONS}
.include {sim.netlist}
.include {STDCELLS}
.include {CELLS}
.param selv=0 tsel=1 sel2=0
* the host's clock, reset, SEL and pin loads, as in benches/harness.inc
{host}
* the comparator's cmp and vld as the whole circuit made them, through 1 kOhm
{pwl_source("Vcmp", "cmp_s", cmp_pts)}
Rcmp cmp_s cmp 1k
{pwl_source("Vvld", "vld_s", vld_pts)}
Rvld vld_s vld 1k
.include {CELLS_INC}
.save {probes}
.control
tran 1u {tstop:.6e}
option
wrdata supply_cells.txt {probes}
.endc
.end
"""


def main(argv):
    if argv not in ([], ["--cells"]):
        raise BenchError(f"usage: supply_bench.py [--cells], not {' '.join(argv)}")
    cells = argv == ["--cells"]
    sim = Sim(os.environ)
    if cells and not CELLS.is_file():
        raise BenchError(f"{CELLS} is missing: run scripts/build_ctrl.sh first")

    sim.ngspice("supply", whole_deck(sim))
    times, ready, ivdd, ivddl, imctl, cmp, vld, *trim = read_wrdata(sim.dir / "supply.txt", len(WHOLE_PROBES))
    ivdd_ua, ready_us = delivered_ua(times, ivdd, ready, sim.vddl)
    ls_ua, _ = delivered_ua(times, rail_less_meter(ivddl, imctl), ready, sim.vddl)
    stand_in_ua = mean_between(times, imctl, *window(times, ready, sim.vddl)[1:]) * 1e6
    t_rtl, t0_rtl, _ = window(times, ready, sim.vddl)
    code_rtl = trim_code(times, dict(zip(TRIM, trim)), t0_rtl, sim.vddl)
    print(f"ivdd_ua = {ivdd_ua:.5f}")
    print(f"ivddl_ls_na = {ls_ua * 1e3:.3f}")
    print(f"ready_us = {ready_us:.1f}")
    print(f"note: schematic. 2.2 V and the level shifters' 1.2 V side from the whole circuit with the "
          f"controller's RTL in Icarus (trim trs,tr4..tr0 = {''.join(map(str, code_rtl))}); the RTL's kit "
          f"output buffers drew {stand_in_ua * 1e3:.3f} nA, not counted")
    if not cells:
        print("note: the controller's own 1.2 V current (ivddl_na) is the --cells run's, outside CI "
              "(make supply-logic; design note 44)")
        return

    tstop = t_rtl + (SKIP + CELL_CYCLES) * PERIOD + CELL_TAIL
    log = sim.ngspice("supply_cells", cells_deck(sim, thin_pwl(times, cmp), thin_pwl(times, vld), tstop))
    check_options(log)
    c_times, c_ready, c_ivddl, *c_trim = read_wrdata(sim.dir / "supply_cells.txt", len(CELL_PROBES))
    cells_ua, _ = delivered_ua(c_times, c_ivddl, c_ready, sim.vddl, cycles=CELL_CYCLES)
    t_cells, t0_cells, _ = window(c_times, c_ready, sim.vddl, cycles=CELL_CYCLES)
    check_replay(t_rtl, t_cells, code_rtl, trim_code(c_times, dict(zip(TRIM, c_trim)), t0_cells, sim.vddl))
    print(f"ivddl_na = {(cells_ua + ls_ua) * 1e3:.3f}")
    print(f"ivddl_cells_na = {cells_ua * 1e3:.3f}")
    print(f"note: the controller's 1.2 V current from its kit cells in a deck of their own, cmp and vld "
          f"replayed (READY at {t_cells * 1e6:.1f} us there, {t_rtl * 1e6:.1f} us in the whole circuit)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
