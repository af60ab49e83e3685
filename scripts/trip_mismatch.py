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

Every sample 1..N must have every figure: a missing folder or log, a figure that is
absent, printed twice or not a number, a run that printed an error, a tap that never
crossed VREF (-1) or a slope that is not positive fails the whole report. Exits non-zero.
"""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

SETTINGS = (85, 105)
TEMPCO_FIGS = ("v_tap85_zero_c", "v_tap105_zero_c", "v_tap85_slope_mv_c", "v_tap105_slope_mv_c")
OFFSET_FIG = "trimmed_signed_mv"
# Magic's full extraction of bg_core, every unit its own instance and its own mismatch draw
# (the models configurations simulate a reduced form whose string segments draw once each)
CONFIG = "signoff/trip_mismatch/witness_therm_trip_mismatch.toml"
CORNER = "typ"
BUDGET_SIGMA_C = 2.0     # the plan's budget for the untrimmed trip spread (1 sigma), so that 3 sigma fits in 6 C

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


def report(rows, summ, runs, date):
    n = summ["n"]
    lines = [
        "# Untrimmed trip spread over mismatch",
        "",
        f"Written by scripts/trip_mismatch.py (`make trip-mismatch`) on {date}; do not edit by",
        f"hand. {core_source()}; typical corner (tt, 2.2 V), mismatch samples with",
        f"signoff's fixed seeds 1 to {n}.",
        "",
        "Beside it, the same 50 samples on the schematic before the core was drawn (this",
        "report's run of 2026-12-25 at commit 4a97a18: Q2 as 8 x Nx=8, the string in five",
        "lengths): trip sigma 3.20 / 3.10 C at the 85 / 105 C settings, worst samples 7.34 and",
        "7.10 C from the setting, the taps' crossing alone 3.17 / 3.07 C.",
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
    lines += [
        f"| trip | {ms(a['trip'])} | {ms(b['trip'])} |",
        f"| worst trip (sample) | {a['worst'][1]:.2f} C ({a['worst'][1] - 85:+.2f} C, sample {a['worst'][0]}) "
        f"| {b['worst'][1]:.2f} C ({b['worst'][1] - 105:+.2f} C, sample {b['worst'][0]}) |",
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
    setter = ("the core's mismatch" if a["cross"][1] >= a["residual_c"][1]
              else "the comparator's residual")
    lines += [
        f"The plan's budget for this spread is {BUDGET_SIGMA_C:g} C sigma: the larger of the two",
        f"trips' sigmas, {worse:.2f} C over {n} samples, is {verdict} it. The crossing alone",
        f"carries {a['cross'][1]:.2f} / {b['cross'][1]:.2f} C of it, the trimmed comparator",
        f"{a['residual_c'][1]:.2f} / {b['residual_c'][1]:.2f} C: {setter} sets the spread.",
        f"With {n} samples the sigma itself is known to about {100 / math.sqrt(2 * (n - 1)):.0f}%",
        "(one standard error).",
        "",
        "What sets the crossing (design note 16). The tap crosses VREF where I6 RT = VBE1:",
        "I6 is the core's collector current as M6 copies it, RT the trip segment. Split by the",
        "kit's mismatch families (design note 16: tempco, typical, seeds 1 to 10 with one",
        "family's mismatch at a time, 2026-12-25, the schematic of the time, with Q2 as 8 x",
        "Nx=8; it is now 16 x Nx=4, design note 73), the crossing's sigma was 2.37 /",
        "2.26 C from the HBTs alone, 1.27 / 1.12 C from the MOS devices alone and 0.30 / 0.29 C",
        "from the resistors alone (85 / 105 C). The HBTs' share is the kit's 10% emitter-area",
        "sigma of each instance, averaged over Q1's 8 and Q2's 8 instances only (3.5% each, 5%",
        "on their ratio, which moves dVBE and so I6, and moves VBE1). The MOS share fits M6",
        "against M3, one 4u/40u device each (about 1% sigma): M6 1% wider moves the crossings",
        "by -1.34 / -1.31 C (no mismatch); M4 against M3 moves dVBE too. More instances of",
        "Q1 and Q2, and a larger M3, M4 and M6, would lower each share as the square root of",
        "their count or area.",
        "",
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


def run_benches(n, jobs, out):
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
    return (os.path.join(out, "tempco", "spec", "tempco"),
            os.path.join(out, "offset", "spec", "offset"), runs)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default="build/trip-mismatch")
    ap.add_argument("--tempco", help="tempco's run folders (spec/tempco), read, not run")
    ap.add_argument("--offset", help="the offset bench's run folders (spec/offset), read, not run")
    ap.add_argument("--doc", default="docs/trip-mismatch.md")
    ap.add_argument("--date", default=datetime.date.today().isoformat())
    args = ap.parse_args(argv)
    try:
        if args.samples < 2:
            raise TripError("--samples: two at least")
        if (args.tempco is None) != (args.offset is None):
            raise TripError("--tempco and --offset go together")
        if args.tempco:
            tdir, odir = args.tempco, args.offset
            runs = [f"`signoff sim {CONFIG} {b} --corner {CORNER} --samples {args.samples}`"
                    " (its run folders read by --tempco / --offset)" for b in ("tempco", "offset")]
        else:
            tdir, odir, runs = run_benches(args.samples, args.jobs, args.out)
        rows = collect(tdir, odir, args.samples)
        summ = summarise(rows)
    except TripError as e:
        print(f"trip_mismatch: {e}", file=sys.stderr)
        return 1
    text = report(rows, summ, runs, args.date)
    with open(args.doc, "w") as f:
        f.write(text)
    for s in SETTINGS:
        t = summ[s]
        print(f"trip{s}_mean_c = {t['trip'][0]:.4f}")
        print(f"trip{s}_sigma_c = {t['trip'][1]:.4f}")
        print(f"trip{s}_worst_c = {t['worst'][1]:.4f}")
        print(f"cross{s}_sigma_c = {t['cross'][1]:.4f}")
    print(f"[trip_mismatch] wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
