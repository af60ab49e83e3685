#!/usr/bin/env python3
"""The untrimmed trip spread over mismatch: `make trip-mismatch` (outside CI).

For each mismatch sample k (signoff's fixed seed k, typical corner):
  - tempco (benches/tempco.sp) gives the DC crossings of the two taps with VREF,
    v_tap85_zero_c and v_tap105_zero_c (C), and the slope of v(tap) - VREF over the 1 C
    step that holds each crossing, v_tap85_slope_mv_c and v_tap105_slope_mv_c (mV/C);
  - the offset bench (scripts/offset_search.py) gives the comparator's signed residual
    after its power-up trim, trimmed_signed_mv.

The comparator decides on v(inp) - v(inn) + Vos, with inp on the selected tap and inn on
VREF (tapmux), and cmp = 1 (hot) when that is above zero; trimmed_signed_mv is Vos (the
signed offset, minus the threshold: offset_search.py). The tap rises through VREF as the
die warms, so cmp turns 1 where v(tap) - VREF = -Vos:

    trip = crossing - Vos / slope        (C; Vos in mV, slope in mV/C)

A positive residual makes the comparator say "hot" early (a lower trip).

The sample's seed is the same in both benches, and so is the bandgap's draw (VREF at
27 C of the offset bench's start-up and of tempco's walk differ by the same 0.48 mV in
each of samples 1 to 10, design note 16): sample k is one part, its crossing and its
comparator's residual.

Writes a markdown report (default docs/trip-mismatch.md): the date, the runs, each
sample's figures, and mean, sigma (n - 1) and worst (largest distance from the setting,
85 or 105 C) of both trips, the crossing's sigma alone, and the residual's in degrees.

    python3 scripts/trip_mismatch.py --samples 50 --jobs 4 --out build/trip-mismatch
        runs both benches with signoff sim, then reads them
    python3 scripts/trip_mismatch.py --samples 10 --tempco DIR --offset DIR
        reads runs already made (DIR/typ_sample_K/run.log and DIR/typ_sample_K/command.log)
    --families N (with the runs, default 10; 0 for none) also splits the crossings' spread by
        the kit's mismatch families, as design note 16 did: tempco's decks of samples 1..N run
        again in plain ngspice, once a family, with only that family's mismatch sections
        (npn13G2; the MOS devices; rhigh) and every other library at its typical section
        without mismatch (capacitors too); read back with --families-dir DIR

Every sample 1..N must have every figure: a missing folder or log, a figure that is
absent, printed twice or not a number, a run that printed an error, a tap that never
crossed VREF (-1) or a slope that is not positive fails the whole report. Exits non-zero.
So does a family's deck in which a family library has no mismatch section.
"""
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

SETTINGS = (85, 105)
TEMPCO_FIGS = ("v_tap85_zero_c", "v_tap105_zero_c", "v_tap85_slope_mv_c", "v_tap105_slope_mv_c")
OFFSET_FIG = "trimmed_signed_mv"
# Magic's full extraction of bg_core, every unit its own instance and its own mismatch draw
# (the models configurations simulate a reduced form whose string segments draw once each)
CONFIG = "signoff/trip_mismatch/witness_therm_trip_mismatch.toml"
CORNER = "typ"
BUDGET_SIGMA_C = 2.0     # the plan's budget for the untrimmed trip spread (1 sigma), so that 3 sigma fits in 6 C
MEAN_TOL_C = 0.5         # the plan's bound on the mean's distance from the setting
LIMIT_C = 6.0            # the specification's trip error at every corner

FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TripError(Exception):
    pass


def parse_figures(text, names, source):
    """The figures `names` from 'name = number' lines; each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        m = FIG_RE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, raw = m.group(1), m.group(2)
        if name in found:
            raise TripError(f"{source}: {name} printed twice")
        try:
            val = float(raw)
        except ValueError:
            raise TripError(f"{source}: {name} = {raw!r} is not a number")
        if not math.isfinite(val):
            raise TripError(f"{source}: {name} = {raw} is not finite")
        found[name] = val
    missing = [n for n in names if n not in found]
    if missing:
        raise TripError(f"{source}: no {', '.join(missing)}")
    return found


def read_tempco(text, source):
    """Crossings and slopes of one tempco run; fails on an error line or a missing crossing."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise TripError(f"{source}: the run printed an error: {line.strip()}")
    figs = parse_figures(text, TEMPCO_FIGS, source)
    for s in SETTINGS:
        if not 0 < figs[f"v_tap{s}_zero_c"] < 125:
            raise TripError(f"{source}: the {s} C tap has no crossing with VREF in 0..125 C")
        if not figs[f"v_tap{s}_slope_mv_c"] > 0:
            raise TripError(f"{source}: the {s} C tap's slope is not positive")
    return figs


def read_offset(text, source):
    return parse_figures(text, (OFFSET_FIG,), source)[OFFSET_FIG]


def trip_c(crossing_c, slope_mv_c, residual_mv):
    """Where cmp turns 1: v(tap) - VREF = -Vos, on the line through the crossing."""
    if not slope_mv_c > 0:
        raise TripError("slope must be positive")
    return crossing_c - residual_mv / slope_mv_c


def mean_sigma(xs):
    """Mean and sample standard deviation (n - 1); two values at least."""
    if len(xs) < 2:
        raise TripError("a spread needs two samples at least")
    m = sum(xs) / len(xs)
    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def worst(values, setting):
    """(index, value) of the value farthest from the setting; the first of equals."""
    best = None
    for i, v in enumerate(values):
        if best is None or abs(v - setting) > abs(values[best] - setting):
            best = i
    if best is None:
        raise TripError("no values")
    return best, values[best]


def read_file(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise TripError(f"cannot read {path}: {e.strerror}")


def collect(tempco_dir, offset_dir, n):
    """One row a sample 1..n: figures, residual and both trips."""
    rows = []
    for k in range(1, n + 1):
        tlog = os.path.join(tempco_dir, f"{CORNER}_sample_{k}", "run.log")
        olog = os.path.join(offset_dir, f"{CORNER}_sample_{k}", "command.log")
        row = dict(read_tempco(read_file(tlog), tlog))
        row["sample"] = k
        row["residual_mv"] = read_offset(read_file(olog), olog)
        for s in SETTINGS:
            row[f"trip{s}"] = trip_c(row[f"v_tap{s}_zero_c"], row[f"v_tap{s}_slope_mv_c"],
                                     row["residual_mv"])
        rows.append(row)
    return rows


# The kit's mismatch families (design note 16's split): the library files whose mismatch
# section a family keeps; every other library's section loses its "_mismatch".
FAMILIES = (
    ("hbt", "npn13G2 only (emitter area, 10% an instance)", ("cornerHBT.lib",)),
    ("mos", "MOS devices only", ("cornerMOSlv.lib", "cornerMOShv.lib")),
    ("res", "rhigh only", ("cornerRES.lib",)),
)
LIB_RE = re.compile(r"^(\.lib\s+)(\S+)(\s+)(\S+)\s*$", re.IGNORECASE)
MISMATCH = "_mismatch"


def family_deck(text, libs):
    """The deck with the mismatch sections of the library files `libs` kept and every other
    library's mismatch section replaced by the same section without mismatch."""
    out, kept, turned = [], set(), 0
    for line in text.splitlines(keepends=True):
        m = LIB_RE.match(line.rstrip("\r\n"))
        if m and m.group(4).lower().endswith(MISMATCH):
            base = os.path.basename(m.group(2))
            if base in libs:
                kept.add(base)
            else:
                line = f"{m.group(1)}{m.group(2)}{m.group(3)}{m.group(4)[:-len(MISMATCH)]}\n"
                turned += 1
        out.append(line)
    missing = [b for b in libs if b not in kept]
    if missing:
        raise TripError(f"the deck has no mismatch section of {', '.join(missing)}")
    if turned == 0:
        raise TripError("the deck has no other library's mismatch section to turn off")
    return "".join(out)


def family_dir(root, family, k):
    return os.path.join(root, family, f"{CORNER}_sample_{k}")


def run_families(tempco_dir, spiceinit, n, jobs, root):
    """Runs samples 1..n of tempco again, once a family (plain ngspice, one thread each)."""
    tasks = []
    for family, _, libs in FAMILIES:
        for k in range(1, n + 1):
            src = os.path.join(tempco_dir, f"{CORNER}_sample_{k}")
            dst = family_dir(root, family, k)
            if os.path.isdir(dst):
                shutil.rmtree(dst)
            os.makedirs(dst)
            deck = read_file(os.path.join(src, "run.sp")).replace(src, dst)
            with open(os.path.join(dst, "run.sp"), "w") as f:
                f.write(family_deck(deck, libs))
            shutil.copy(os.path.join(src, "cells.spice"), dst)
            shutil.copy(spiceinit, os.path.join(dst, ".spiceinit"))
            tasks.append(dst)

    def run(dst):
        with open(os.path.join(dst, "run.log"), "w") as log:
            return subprocess.call(["ngspice", "-b", "run.sp"], cwd=dst, stdout=log,
                                   stderr=subprocess.STDOUT)
    print(f"[trip_mismatch] {len(tasks)} family runs, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        codes = list(pool.map(run, tasks))
    bad = [d for d, c in zip(tasks, codes) if c != 0]
    if bad:
        raise TripError(f"ngspice failed in {', '.join(bad)}")


def collect_families(root, n):
    """{family: {setting: (mean, sigma)}} of the crossings over samples 1..n."""
    out = {}
    for family, _, _ in FAMILIES:
        figs = []
        for k in range(1, n + 1):
            log = os.path.join(family_dir(root, family, k), "run.log")
            figs.append(read_tempco(read_file(log), log))
        out[family] = {s: mean_sigma([f[f"v_tap{s}_zero_c"] for f in figs]) for s in SETTINGS}
    return out


def summarise(rows):
    out = {"n": len(rows)}
    res_m, res_s = mean_sigma([r["residual_mv"] for r in rows])
    out["residual"] = (res_m, res_s)
    for s in SETTINGS:
        trips = [r[f"trip{s}"] for r in rows]
        cross = [r[f"v_tap{s}_zero_c"] for r in rows]
        slopes = [r[f"v_tap{s}_slope_mv_c"] for r in rows]
        i, w = worst(trips, s)
        out[s] = {
            "trip": mean_sigma(trips),
            "cross": mean_sigma(cross),
            "slope": mean_sigma(slopes),
            "residual_c": mean_sigma([r["residual_mv"] / r[f"v_tap{s}_slope_mv_c"] for r in rows]),
            "worst": (rows[i]["sample"], w),
            "outside": [r["sample"] for r, t in zip(rows, trips) if abs(t - s) > LIMIT_C],
            "worst_cross": (lambda j: (rows[j]["sample"], cross[j]))(worst(cross, s)[0]),
        }
    return out


def core_source(config=CONFIG):
    """Which bg_core the configuration simulates: Magic's full extraction of its layout where
    the configuration gives bg_core a `layout` ([[cell]]) and no `extracted` netlist, the
    project's own netlist where it names one, else its schematic, as every other block."""
    with open(config, "rb") as f:
        cells = tomllib.load(f).get("cell", [])
    core = next((c for c in cells if c.get("name") == "bg_core" and c.get("layout")), None)
    if core is None:
        return "Schematic: every block, bg_core too"
    if core.get("extracted"):
        return (f"bg_core from the netlist {core['extracted']} (the project's reduced extraction, whose "
                "merged parts share one mismatch draw), the other blocks from their schematics")
    return ("bg_core from Magic's full extraction of its layout (layout/bg_core.py), every unit its "
            "own instance and mismatch draw, the other blocks from their schematics")


def report(rows, summ, runs, date, families=None, n_families=0):
    n = summ["n"]
    lines = [
        "# Untrimmed trip spread over mismatch",
        "",
        f"Written by scripts/trip_mismatch.py (`make trip-mismatch`) on {date}; do not edit by",
        f"hand. {core_source()}; typical corner (tt, 2.2 V), mismatch samples with",
        f"signoff's fixed seeds 1 to {n}. The core: Q1 16 x Nx=1 and Q2 32 x Nx=4, M3, M4",
        "and M6 four units of 2.8u/28u each, the replicas and balance devices split about the",
        "pair (design note 79).",
        "",
        "Beside it, the same 50 samples of earlier cores:",
        "",
        "- the extracted core with Q1 8 x Nx=1 and Q2 16 x Nx=4, one 4u/40u device each for",
        "  M3, M4 and M6 (this report's run of 2026-12-25, committed in 8ae83b5): trip 85.17 C",
        "  mean, 2.62 C sigma and 103.67 C mean, 2.51 C sigma; worst 78.39 and 97.18 C (sample",
        "  7); the taps' crossing alone 2.60 / 2.48 C; outside 6 C: sample 7 at the 85 C",
        "  setting, samples 6, 7 and 15 at the 105 C setting;",
        "- the schematic before the core was drawn (this report's run of 2026-12-25 at commit",
        "  4a97a18: Q1 8 x Nx=1, Q2 8 x Nx=8, the string in five lengths): trip sigma 3.20 /",
        "  3.10 C, worst samples 7.34 and 7.10 C from the setting, the crossing alone 3.17 /",
        "  3.07 C.",
        "",
        "Runs:",
        "",
    ]
    lines += [f"- {r}" for r in runs]
    lines += [
        "",
        "Each sample's trip is its DC tap crossing (tempco: the core with its loop, leakage",
        "compensation, start-up and tap mux, walked in temperature from a true DC point)",
        "moved by the comparator's signed residual after its power-up trim (offset bench),",
        "over the slope of v(tap) - VREF at the crossing: trip = crossing - Vos / slope",
        "(cmp = 1 where v(tap) - VREF + Vos > 0). Sigma is the sample standard deviation",
        "(n - 1); worst is the sample farthest from the setting. Sample k has the same seed",
        "in both benches; on the schematic both drew the same bandgap (design note 16: VREF",
        "at 27 C a constant 0.48 mV apart in each of samples 1 to 10), which was not checked",
        "again on the extracted core.",
        "",
        "| figure | 85 C setting | 105 C setting |",
        "|---|---|---|",
    ]
    a, b = summ[85], summ[105]

    def ms(x):
        return f"{x[0]:.2f} C mean, {x[1]:.2f} C sigma"

    def outside(t):
        return ", ".join(str(k) for k in t["outside"]) if t["outside"] else "none"
    lines += [
        f"| trip | {ms(a['trip'])} | {ms(b['trip'])} |",
        f"| mean from the setting; 3 sigma | {a['trip'][0] - 85:+.2f} C; {3 * a['trip'][1]:.2f} C "
        f"| {b['trip'][0] - 105:+.2f} C; {3 * b['trip'][1]:.2f} C |",
        f"| worst trip (sample) | {a['worst'][1]:.2f} C ({a['worst'][1] - 85:+.2f} C, sample {a['worst'][0]}) "
        f"| {b['worst'][1]:.2f} C ({b['worst'][1] - 105:+.2f} C, sample {b['worst'][0]}) |",
        f"| samples outside {LIMIT_C:g} C of the setting | {outside(a)} | {outside(b)} |",
        f"| tap crossing alone | {ms(a['cross'])} | {ms(b['cross'])} |",
        f"| worst crossing (sample) | {a['worst_cross'][1]:.2f} C (sample {a['worst_cross'][0]}) "
        f"| {b['worst_cross'][1]:.2f} C (sample {b['worst_cross'][0]}) |",
        f"| residual in degrees, Vos / slope | {ms(a['residual_c'])} | {ms(b['residual_c'])} |",
        f"| slope of v(tap) - VREF | {a['slope'][0]:.3f} mV/C mean, {a['slope'][1]:.3f} sigma "
        f"| {b['slope'][0]:.3f} mV/C mean, {b['slope'][1]:.3f} sigma |",
        "",
        f"Residual after trim, trimmed_signed_mv: {summ['residual'][0]:+.3f} mV mean, "
        f"{summ['residual'][1]:.3f} mV sigma.",
        "",
    ]
    worse = max(a["trip"][1], b["trip"][1])
    verdict = "within" if worse <= BUDGET_SIGMA_C else "over"
    far = max(abs(a["trip"][0] - 85), abs(b["trip"][0] - 105))
    mean_verdict = "within" if far <= MEAN_TOL_C else "beyond"
    setter = ("the core's mismatch" if a["cross"][1] >= a["residual_c"][1]
              else "the comparator's residual")
    lines += [
        f"The plan's budget for this spread is {BUDGET_SIGMA_C:g} C sigma: the larger of the two",
        f"trips' sigmas, {worse:.2f} C over {n} samples, is {verdict} it. The means are",
        f"{far:.2f} C from their settings at most, {mean_verdict} the plan's {MEAN_TOL_C:g} C. The",
        f"crossing alone carries {a['cross'][1]:.2f} / {b['cross'][1]:.2f} C of the spread, the",
        f"trimmed comparator {a['residual_c'][1]:.2f} / {b['residual_c'][1]:.2f} C: {setter} sets it.",
        f"With {n} samples the sigma itself is known to about {100 / math.sqrt(2 * (n - 1)):.0f}%",
        f"(one standard error), the mean to about {worse / math.sqrt(n):.2f} C.",
        "",
        "What sets the crossing. The tap crosses VREF where I6 RT = VBE1: I6 is the core's",
        "collector current as M6 copies it, RT the trip segment. The HBTs' share is the kit's",
        "10% emitter-area sigma of each npn13G2 instance, averaged over Q1's 16 and Q2's 32",
        "instances (2.5% and 1.8%, 3.1% on their ratio, which moves dVBE and so I6, and moves",
        "VBE1); the MOS share is M6 against M3 (I6) and M4 against M3 (dVBE); the resistors'",
        "share the string's ratios. Design note 16 split the crossing's sigma of the schematic",
        "of 2026-12-25 (Q1 8 x Nx=1, Q2 8 x Nx=8, M3, M4 and M6 one 4u/40u device each; seeds",
        "1 to 10) into 2.37 / 2.26 C from the HBTs alone, 1.27 / 1.12 C from the MOS devices",
        "alone and 0.30 / 0.29 C from the resistors alone (85 / 105 C).",
        "",
    ]
    if families:
        lines += [
            f"The same split of this core (samples 1 to {n_families}, tempco's decks of this report run",
            "again in plain ngspice with one family's mismatch sections kept and every other",
            "library at its typical section without mismatch, capacitors too):",
            "",
            "| mismatch | 85 C crossing, mean / sigma | 105 C crossing, mean / sigma |",
            "|---|---|---|",
        ]
        for family, label, _ in FAMILIES:
            f = families[family]
            lines.append(f"| {label} | {f[85][0]:.2f} / {f[85][1]:.2f} C | {f[105][0]:.2f} / {f[105][1]:.2f} C |")
        first = rows[:n_families]
        alls = {s: mean_sigma([r[f"v_tap{s}_zero_c"] for r in first]) for s in SETTINGS}
        lines.append(f"| all (this report's samples 1 to {n_families}) | {alls[85][0]:.2f} / {alls[85][1]:.2f} C "
                     f"| {alls[105][0]:.2f} / {alls[105][1]:.2f} C |")
        power = {s: math.sqrt(sum(families[fam][s][1] ** 2 for fam, _, _ in FAMILIES)) for s in SETTINGS}
        lines += [
            "",
            f"The three add in power to {power[85]:.2f} / {power[105]:.2f} C, against {alls[85][1]:.2f} / "
            f"{alls[105][1]:.2f} C drawn together; a sigma from {n_families} samples is known to about "
            f"{100 / math.sqrt(2 * (n_families - 1)):.0f}%.",
            "",
        ]
    lines += [
        "| sample | 85 C crossing | slope | 105 C crossing | slope | Vos | trip 85 | trip 105 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(
            f"| {r['sample']} | {r['v_tap85_zero_c']:.3f} C | {r['v_tap85_slope_mv_c']:.4f} mV/C "
            f"| {r['v_tap105_zero_c']:.3f} C | {r['v_tap105_slope_mv_c']:.4f} mV/C "
            f"| {r['residual_mv']:+.4f} mV | {r['trip85']:.3f} C | {r['trip105']:.3f} C |")
    lines.append("")
    return "\n".join(lines)


def run_benches(n, jobs, out, n_families):
    runs = []
    for bench in ("tempco", "offset"):
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(n),
               "-j", str(jobs), "--out", os.path.join(out, bench)]
        print("[trip_mismatch] " + " ".join(cmd), flush=True)
        rc = subprocess.call(cmd)
        # a row not met still leaves its figures; a sample that failed leaves none, and
        # collect() fails on it
        print(f"[trip_mismatch] {bench}: signoff sim exit {rc}", flush=True)
        runs.append(f"`{' '.join(cmd)}` (exit {rc})")
        if bench == "tempco" and n_families:
            run_families(os.path.join(out, "tempco", "spec", "tempco"),
                         os.path.join(out, "tempco", "spice", ".spiceinit"), n_families, jobs,
                         os.path.join(out, "families"))
            runs.append(f"tempco's decks of samples 1 to {n_families} run again in plain ngspice, once "
                        f"a mismatch family ({os.path.join(out, 'families')})")
    return (os.path.join(out, "tempco", "spec", "tempco"),
            os.path.join(out, "offset", "spec", "offset"), os.path.join(out, "families"), runs)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default="build/trip-mismatch")
    ap.add_argument("--tempco", help="tempco's run folders (spec/tempco), read, not run")
    ap.add_argument("--offset", help="the offset bench's run folders (spec/offset), read, not run")
    ap.add_argument("--families", type=int, default=10,
                    help="samples 1..N split by mismatch family (0: no split)")
    ap.add_argument("--families-dir", help="the family runs' folders, read, not run (with --tempco)")
    ap.add_argument("--doc", default="docs/trip-mismatch.md")
    ap.add_argument("--date", default=datetime.date.today().isoformat())
    args = ap.parse_args(argv)
    try:
        if args.samples < 2:
            raise TripError("--samples: two at least")
        if args.families and not 2 <= args.families <= args.samples:
            raise TripError("--families: 0, or 2 to --samples")
        if (args.tempco is None) != (args.offset is None):
            raise TripError("--tempco and --offset go together")
        if args.tempco:
            if args.families and not args.families_dir:
                raise TripError("--families with --tempco reads --families-dir (or give --families 0)")
            tdir, odir, fdir = args.tempco, args.offset, args.families_dir
            runs = [f"`signoff sim {CONFIG} {b} --corner {CORNER} --samples {args.samples}`"
                    " (its run folders read by --tempco / --offset)" for b in ("tempco", "offset")]
        else:
            tdir, odir, fdir, runs = run_benches(args.samples, args.jobs, args.out, args.families)
        rows = collect(tdir, odir, args.samples)
        summ = summarise(rows)
        families = collect_families(fdir, args.families) if args.families else None
    except TripError as e:
        print(f"trip_mismatch: {e}", file=sys.stderr)
        return 1
    text = report(rows, summ, runs, args.date, families, args.families)
    with open(args.doc, "w") as f:
        f.write(text)
    for s in SETTINGS:
        t = summ[s]
        print(f"trip{s}_mean_c = {t['trip'][0]:.4f}")
        print(f"trip{s}_sigma_c = {t['trip'][1]:.4f}")
        print(f"trip{s}_worst_c = {t['worst'][1]:.4f}")
        print(f"cross{s}_sigma_c = {t['cross'][1]:.4f}")
        if families:
            for family, _, _ in FAMILIES:
                print(f"cross{s}_{family}_sigma_c = {families[family][s][1]:.4f}")
    print(f"[trip_mismatch] wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
