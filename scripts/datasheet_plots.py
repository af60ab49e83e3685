#!/usr/bin/env python3
"""The datasheet's plots, drawn from the run folders that `signoff run` (or `signoff sim`)
leaves, and from the trip-mismatch report.

    python3 scripts/datasheet_plots.py --run "CI run of 2026-12-26, commit abc1234"
        [--signoff build/signoff] [--trip-mismatch docs/trip-mismatch.md] [--out docs/figures]

Writes five PNGs of 640 x 400 pixels, each titled with its source (extracted core,
schematic or model) and footed with the run that made it:
  ds_vref_tap.png     VREF and v(tap) - VREF of both taps over 0 to 125 C at typ, slow and
                      fast, the crossings marked: the core's DC walk of the bench model_core
                      (witness_therm_cases/spec/model_core/CORNER/model_core.txt)
  ds_startup.png      VREF and READY against time after both rails ramp in 10 us, the SEL
                      change marked; inset, VREF about its final value (the bench's own
                      final_value) with the bench's +-1% band
                      (witness_therm/spec/startup/CORNER/startup.txt)
  ds_offset.png       the comparator's signed offset before and after the power-up trim,
                      each mismatch sample at each corner, the 1.5 mV limit drawn
                      (witness_therm/spec/offset/CORNER_sample_K/command.log)
  ds_trip_spread.png  the untrimmed trip of each mismatch sample at both settings, the
                      settings and +-6 C drawn, from the trip-mismatch report's per-sample
                      table; with the model's trips where the bench model ran over mismatch
                      (witness_therm/spec/model/typ_sample_K/command.log). Its footnote names
                      the report's own run (make trip-mismatch and its date), and --run for
                      the model's series
  ds_current.png      the DC supply current of the core, its loop, the leakage
                      compensation, the start-up and the tap multiplexer, the comparator
                      idle (model_core.txt's i(vdd)): not the IP's total
The core's walk is read by model/extract.py's read_core and the start-up waveform by
scripts/wtsim.py's read_wrdata, so each file has one reader. Every input is read before any
plot is drawn; a missing file, a garbled line, a figure printed twice or a gap in the
samples stops the script with a message naming it (exit 1), and no PNG is written.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402  (model/extract.py: read_core, CORE_PROBES, rising_zero)
import startup_bench  # noqa: E402  (SEL_CHANGE, SETTLE_BAND, final_value)
from wtsim import BenchError, read_wrdata  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "#1f4e9c", "slow": "#c0392b", "fast": "#2e8b57"}
SETTINGS = (85, 105)
OFFSET_LIMIT_MV = 1.5      # comp_offset's limit, drawn
TRIP_BAND_C = 6.0          # the trip's limit about each setting, drawn
# scripts/startup_bench.py's main() writes these two probes, in this order
STARTUP_PROBES = ("v(xtop.vb)", "v(ready)")
SIZE_IN, DPI = (6.4, 4.0), 100      # 640 x 400 pixels

CORE_FILE = "witness_therm_cases/spec/model_core/{corner}/model_core.txt"
STARTUP_FILE = "witness_therm/spec/startup/{corner}/startup.txt"
OFFSET_DIR = "witness_therm/spec/offset"
MODEL_DIR = "witness_therm/spec/model"


class PlotError(Exception):
    """An input is missing or garbled: no plot is drawn."""


# ---- readers ---------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise PlotError("cannot read %s: %s" % (path, e.strerror or e)) from None


def read_figures(path, names):
    """The figures `names` of a command bench's log (lines `name = value`), each printed
    exactly once and a finite number; PlotError naming the file and line otherwise."""
    found = {}
    for n, line in enumerate(read_text(path).split("\n"), start=1):
        head = line.split("=", 1)[0].strip()
        if head not in names:
            continue
        m = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        try:
            value = float(m.group(2)) if m else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError("%s:%d: garbled line %r" % (path, n, line.strip()))
        if head in found:
            raise PlotError("%s:%d: %s printed twice" % (path, n, head))
        found[head] = value
    missing = [x for x in names if x not in found]
    if missing:
        raise PlotError("%s: no %s" % (path, " or ".join(missing)))
    return found


def sample_dirs(parent, prefix):
    """Folders parent/PREFIX_sample_K, ordered by K, which must run 1..N with N >= 1."""
    parent = Path(parent)
    if not parent.is_dir():
        raise PlotError("no folder %s" % parent)
    ks = {}
    for d in parent.iterdir():
        m = re.fullmatch(r"%s_sample_(\d+)" % re.escape(prefix), d.name)
        if m and d.is_dir():
            ks[int(m.group(1))] = d
    if not ks:
        raise PlotError("no %s_sample_K folders in %s" % (prefix, parent))
    if sorted(ks) != list(range(1, len(ks) + 1)):
        gaps = sorted(set(range(1, max(ks) + 1)) - set(ks))
        raise PlotError("%s: %s samples not 1..%d (missing %s)" % (parent, prefix, max(ks),
                                                                  ", ".join(map(str, gaps))))
    return [ks[k] for k in sorted(ks)]


def read_offsets(signoff):
    """{corner: (raw_signed_mv array, trimmed_signed_mv array)}, sample k at index k - 1;
    every corner the same count of samples."""
    out = {}
    for corner in CORNERS:
        raw, trimmed = [], []
        for d in sample_dirs(Path(signoff) / OFFSET_DIR, corner):
            f = read_figures(d / "command.log", ("raw_signed_mv", "trimmed_signed_mv"))
            raw.append(f["raw_signed_mv"])
            trimmed.append(f["trimmed_signed_mv"])
        out[corner] = (np.array(raw), np.array(trimmed))
    counts = {c: len(v[0]) for c, v in out.items()}
    if len(set(counts.values())) != 1:
        raise PlotError("%s: unequal sample counts %s" % (Path(signoff) / OFFSET_DIR, counts))
    return out


def read_model_trips(signoff):
    """The model's trips over mismatch at typ, (t85 array, t105 array), or None where the
    bench model left no typ_sample_K folders (it did not run over mismatch)."""
    parent = Path(signoff) / MODEL_DIR
    if not parent.is_dir() or not any(re.fullmatch(r"typ_sample_\d+", d.name)
                                      for d in parent.iterdir()):
        return None
    t85, t105 = [], []
    for d in sample_dirs(parent, "typ"):
        f = read_figures(d / "command.log", ("t85_c", "t105_c"))
        t85.append(f["t85_c"])
        t105.append(f["t105_c"])
    return np.array(t85), np.array(t105)


SOURCES = (   # scripts/trip_mismatch.py's core_source() sentences, and what they mean here
    ("bg_core from Magic's full extraction", "extracted core (Magic's full extraction)"),
    ("the project's reduced extraction", "extracted core (reduced extraction)"),
    ("Schematic: every block", "schematic"),
)
_TRIP_CELL = re.compile(r"([-+]?\d+(?:\.\d+)?) C")


def read_trip_report(path):
    """docs/trip-mismatch.md: its date, its source and the per-sample table's untrimmed
    trips. Returns dict(date, source, sample, trip85, trip105) (arrays ordered by sample,
    which must run 1..N). PlotError on a missing file, a missing table or a garbled row."""
    text = read_text(path)
    lines = text.split("\n")
    m = re.search(r"\(`make trip-mismatch`\) on (\d{4}-\d{2}-\d{2});", text)
    if not m:
        raise PlotError("%s: no 'Written by ... on DATE' line" % path)
    date = m.group(1)
    source = [name for key, name in SOURCES if key in text]
    if len(source) != 1:
        raise PlotError("%s: the core's source is not stated (or stated %d times)"
                        % (path, len(source)))
    heads = [i for i, ln in enumerate(lines) if re.match(r"\|\s*sample\s*\|", ln)]
    if len(heads) != 1:
        raise PlotError("%s: %d per-sample tables ('| sample | ...'), expected 1" % (path, len(heads)))
    h = heads[0]
    cols = [c.strip() for c in lines[h].strip().strip("|").split("|")]
    for need in ("trip 85", "trip 105"):
        if need not in cols:
            raise PlotError("%s:%d: the per-sample table has no column %r" % (path, h + 1, need))
    if h + 1 >= len(lines) or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[h + 1].strip()):
        raise PlotError("%s:%d: the per-sample table has no separator line" % (path, h + 2))
    samples, t85, t105 = [], [], []
    for i in range(h + 2, len(lines)):
        line = lines[i].strip()
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        row = dict(zip(cols, cells))
        got = [_TRIP_CELL.fullmatch(row.get(k, "")) for k in ("trip 85", "trip 105")]
        if len(cells) != len(cols) or not row["sample"].isdigit() or not all(got):
            raise PlotError("%s:%d: garbled row %r" % (path, i + 1, line))
        samples.append(int(row["sample"]))
        t85.append(float(got[0].group(1)))
        t105.append(float(got[1].group(1)))
    if not samples:
        raise PlotError("%s:%d: the per-sample table has no rows" % (path, h + 1))
    if samples != list(range(1, len(samples) + 1)):
        raise PlotError("%s: the table's samples are not 1..%d in order" % (path, len(samples)))
    return dict(date=date, source=source[0], sample=np.array(samples), trip85=np.array(t85),
                trip105=np.array(t105))


def read_cores(signoff):
    """{corner: read_core's dict} from the bench model_core's folders."""
    out = {}
    for corner in CORNERS:
        path = Path(signoff) / CORE_FILE.format(corner=corner)
        try:
            out[corner] = extract.read_core(path)
        except extract.ModelError as e:
            raise PlotError(str(e)) from None
    return out


def read_startups(signoff):
    """{corner: (t, vref, ready)} from the bench startup's folders."""
    out = {}
    for corner in CORNERS:
        path = Path(signoff) / STARTUP_FILE.format(corner=corner)
        try:
            t, vb, ready = read_wrdata(path, len(STARTUP_PROBES))
        except BenchError as e:
            raise PlotError(str(e)) from None
        except OSError as e:
            raise PlotError("cannot read %s: %s" % (path, e.strerror or e)) from None
        out[corner] = (np.array(t), np.array(vb), np.array(ready))
    return out


def crossings(core):
    """The taps' DC crossings of VREF (C), model/extract.py's rising_zero."""
    out = {}
    for s in SETTINGS:
        try:
            out[s] = extract.rising_zero(core["t"], core["t%d" % s] - core["vb"])
        except extract.ModelError as e:
            raise PlotError("the %d C tap: %s" % (s, e)) from None
    return out


# ---- plots -----------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.labelsize": 8,
                         "legend.fontsize": 7, "xtick.labelsize": 7, "ytick.labelsize": 7,
                         "axes.grid": True, "grid.color": "#dddddd", "grid.linewidth": 0.6,
                         "lines.linewidth": 1.2})
    return plt


def _figure(plt, title, run, files, bottom, **kw):
    """A 640 x 400 figure: the title (with the source) on top, two footnote lines below:
    the run, and the files read. `bottom` is the axes' lower edge above the footnote."""
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI, **kw)
    fig.suptitle(title, fontsize=9, y=0.985)
    fig.text(0.01, 0.008, "%s\n%s" % (run, files), fontsize=6.5, color="#444444",
             ha="left", va="bottom", linespacing=1.25)
    fig.subplots_adjust(bottom=bottom)
    return fig, axes


def _save(plt, fig, out, name):
    path = Path(out) / name
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def _corners(pattern):
    return pattern.format(corner="{typ,slow,fast}")


def plot_vref_tap(plt, cores, run, out):
    fig, (a1, a2) = _figure(plt, "VREF and v(tap) - VREF over temperature, DC: extracted core",
                            run, "%s: bg_core's reduced extraction, the other blocks' schematics"
                            % _corners(CORE_FILE), 0.15, nrows=2, sharex=True,
                            gridspec_kw=dict(height_ratios=(1, 1.35)))
    fig.subplots_adjust(left=0.1, right=0.97, top=0.925, hspace=0.1)
    for c in CORNERS:
        d = cores[c]
        mean = float(np.mean(d["vb"]))
        a1.plot(d["t"], 1e3 * (d["vb"] - mean), color=COLOURS[c],
                label="%s: mean %.4f V, %.2f mV p-p" % (c, mean, 1e3 * float(np.ptp(d["vb"]))))
    a1.set_ylabel("VREF - mean (mV)")
    lo, hi = a1.get_ylim()
    a1.set_ylim(lo - 0.25 * (hi - lo), hi)
    a1.legend(loc="lower right", frameon=False, handlelength=1.5, borderaxespad=0.2)
    a2.axhline(0.0, color="black", linewidth=0.8)
    for c in CORNERS:
        d = cores[c]
        x = crossings(d)
        for s, style in zip(SETTINGS, ("-", "--")):
            a2.plot(d["t"], 1e3 * (d["t%d" % s] - d["vb"]), color=COLOURS[c], linestyle=style)
            a2.plot([x[s]], [0.0], "o", color=COLOURS[c], markersize=4, zorder=3)
        a2.plot([], [], color=COLOURS[c], label="%s: crossings %.2f / %.2f C" % (c, x[85], x[105]))
    a2.plot([], [], color="grey", linestyle="-", label="v(t85) - VREF")
    a2.plot([], [], color="grey", linestyle="--", label="v(t105) - VREF")
    a2.set_ylabel("v(tap) - VREF (mV)")
    a2.set_xlabel("temperature (C)")
    a2.set_xlim(0, 125)
    a2.legend(loc="upper left", ncol=2, frameon=False, handlelength=2.2)
    return _save(plt, fig, out, "ds_vref_tap.png")


def plot_startup(plt, startups, run, out):
    fig, (a1, a2) = _figure(plt, "Start-up from 10 us rail ramps: extracted core, whole circuit "
                            "with the controller's RTL",
                            run, _corners(STARTUP_FILE), 0.15, nrows=2, sharex=True,
                            gridspec_kw=dict(height_ratios=(3, 1)))
    fig.subplots_adjust(left=0.1, right=0.9, top=0.925, hspace=0.08)
    tsel = 1e3 * startup_bench.SEL_CHANGE
    t_zoom = 0.2      # ms: the inset from here on, on the same time axis
    t_end = 1e3 * max(float(v[0][-1]) for v in startups.values())
    inset = a1.inset_axes([t_zoom / t_end, 0.08, 1 - t_zoom / t_end, 0.5])
    for c in CORNERS:
        t, vb, ready = startups[c]
        try:
            final, _ = startup_bench.final_value(list(t), list(vb))
        except BenchError as e:
            raise PlotError("%s: %s" % (STARTUP_FILE.format(corner=c), e)) from None
        a1.plot(1e3 * t, vb, color=COLOURS[c], linewidth=0.9,
                label="%s, final %.4f V" % (c, final))
        a2.plot(1e3 * t, ready, color=COLOURS[c], linewidth=0.9)
        m = t >= t_zoom * 1e-3
        inset.plot(1e3 * t[m], 1e3 * (vb[m] - final), color=COLOURS[c], linewidth=0.8)
        band = 1e3 * startup_bench.SETTLE_BAND * final
    for a in (a1, a2, inset):
        a.axvline(tsel, color="grey", linestyle=":", linewidth=0.9)
    for y in (-band, band):
        inset.axhline(y, color="#888888", linestyle="--", linewidth=0.8)
    inset.set_xlim(t_zoom, t_end)
    inset.set_ylim(-1.6 * band, 1.6 * band)
    inset.tick_params(labelsize=6, labelbottom=False, left=False, labelleft=False, right=True,
                      labelright=True)
    inset.yaxis.set_label_position("right")
    inset.set_ylabel("VREF - final (mV)", fontsize=6.5)
    inset.text(0.99, 0.97, "+-1% of the final value dashed", fontsize=6, color="#555555",
               transform=inset.transAxes, ha="right", va="top")
    a1.set_ylabel("VREF (V)")
    a1.legend(loc="upper center", ncol=3, frameon=False, borderaxespad=0.2,
              bbox_to_anchor=(0.42, 1.0), columnspacing=1.2)
    a1.set_ylim(-0.07, 1.6)
    inset.text(tsel, 0.03, " SEL to 105 C", fontsize=6, color="#444444",
               transform=inset.get_xaxis_transform(), ha="left", va="bottom")
    a2.set_ylabel("READY (V)")
    a2.set_xlabel("time (ms)")
    a2.set_xlim(0, t_end)
    return _save(plt, fig, out, "ds_startup.png")


def plot_offset(plt, offsets, run, out):
    n = len(offsets[CORNERS[0]][0])
    fig, (a1, a2) = _figure(plt, "Comparator input offset over mismatch, before and after the "
                            "trim: extracted core, transistors",
                            run, "%s/{typ,slow,fast}_sample_{1..%d}/command.log: raw_signed_mv, "
                            "trimmed_signed_mv" % (OFFSET_DIR, n), 0.17, ncols=2, sharex=True)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.83, wspace=0.25)
    k = np.arange(1, n + 1)
    for i, c in enumerate(CORNERS):
        raw, trimmed = offsets[c]
        dx = 0.22 * (i - 1)
        a1.plot(k + dx, raw, "o", color=COLOURS[c], markersize=3.5, label=c)
        a2.plot(k + dx, trimmed, "o", color=COLOURS[c], markersize=3.5)
    for a, name in ((a1, "before the trim"), (a2, "after the power-up trim")):
        a.axhline(0.0, color="black", linewidth=0.6)
        a.set_title(name, fontsize=8, pad=3)
        a.set_xlabel("mismatch sample")
        a.set_ylabel("signed offset (mV)")
        a.set_xticks(k)
    for y in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        a2.axhline(y, color="#888888", linestyle="--", linewidth=0.9)
    a2.text(n + 0.5, OFFSET_LIMIT_MV, "+-%.1f mV limit" % OFFSET_LIMIT_MV, fontsize=6.5,
            color="#555555", ha="right", va="bottom")
    lim = max(2.0, 1.15 * float(max(np.max(np.abs(v[1])) for v in offsets.values())))
    a2.set_ylim(-lim, lim)
    fig.legend(*a1.get_legend_handles_labels(), loc="upper center", ncol=3, frameon=False,
               bbox_to_anchor=(0.5, 0.955))
    return _save(plt, fig, out, "ds_offset.png")


def _rel(path):
    p = Path(path).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(path)


def _samples(ks):
    ks = [str(int(k)) for k in ks]
    return "none" if not ks else ("sample " if len(ks) == 1 else "samples ") + ", ".join(ks)


def plot_trip_spread(plt, report, model, run, report_path, out):
    from matplotlib.ticker import MultipleLocator
    n = len(report["sample"])
    title = "Untrimmed trip over mismatch, typ: %s" % report["source"]
    first = "Transistors: make trip-mismatch of %s, %d samples" % (report["date"], n)
    files = _rel(report_path)
    if model is not None:
        title += "; model"
        first += "; model: %s, %d samples" % (run, len(model[0]))
        files += "; %s/typ_sample_{1..%d}/command.log" % (MODEL_DIR, len(model[0]))
    fig, axes = _figure(plt, title, first, files, 0.17, ncols=2, sharey=True)
    fig.subplots_adjust(left=0.08, right=0.98, top=0.925, wspace=0.08)
    series = {85: report["trip85"], 105: report["trip105"]}
    for a, s in zip(axes, SETTINGS):
        a.axvspan(s - TRIP_BAND_C, s + TRIP_BAND_C, color="#eaf2ea", zorder=0)
        a.axvline(s, color="black", linewidth=0.9)
        for x in (s - TRIP_BAND_C, s + TRIP_BAND_C):
            a.axvline(x, color="#888888", linestyle="--", linewidth=0.9)
        t = series[s]
        out_band = np.abs(t - s) > TRIP_BAND_C
        a.plot(t[~out_band], report["sample"][~out_band], "o", color=COLOURS["typ"],
               markersize=3.2, label="transistors: mean %.2f C, sigma %.2f C" % (float(np.mean(t)),
                                                                    float(np.std(t, ddof=1))))
        a.plot(t[out_band], report["sample"][out_band], "o", color=COLOURS["slow"],
               markersize=3.2, label="outside +-%.0f C: %s" % (TRIP_BAND_C, _samples(report["sample"][out_band])))
        if model is not None:
            m = model[SETTINGS.index(s)]
            a.plot(m, np.arange(1, len(m) + 1), "x", color="#e67e22", markersize=4,
                   label="model: mean %.2f C%s" % (float(np.mean(m)), ", sigma %.2f C" % float(
                       np.std(m, ddof=1)) if len(m) > 1 else ""))
        a.set_xlim(s - 10, s + 10)
        a.xaxis.set_major_locator(MultipleLocator(5))
        a.set_xlabel("trip temperature (C), %d C setting" % s)
        a.legend(loc="upper left", frameon=True, framealpha=0.9, edgecolor="none",
                 handlelength=1.0, borderaxespad=0.3)
    axes[0].set_ylabel("mismatch sample")
    axes[0].set_ylim(n + 1, -0.3 * n)
    axes[0].set_yticks([1] + list(range(10, n + 1, 10)))
    return _save(plt, fig, out, "ds_trip_spread.png")


def plot_current(plt, cores, run, out):
    fig, a = _figure(plt, "Supply current over temperature, DC, the comparator idle: "
                     "extracted core", run, "%s: i(vdd)" % _corners(CORE_FILE), 0.25)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.925)
    for c in CORNERS:
        d = cores[c]
        a.plot(d["t"], 1e9 * d["i_vdd"], color=COLOURS[c],
               label="%s: %.1f nA at 27 C" % (c, 1e9 * float(np.interp(27.0, d["t"], d["i_vdd"]))))
    a.set_xlim(0, 125)
    a.set_xlabel("temperature (C)")
    a.set_ylabel("I(VDD) (nA)")
    a.legend(loc="upper left", frameon=False)
    fig.text(0.1, 0.075, "The DC current of the core, its loop, the leakage compensation, the "
             "start-up and the tap multiplexer,\nwith the comparator idle: not the IP's total.",
             fontsize=7, ha="left", va="bottom")
    return _save(plt, fig, out, "ds_current.png")


# ---- main ------------------------------------------------------------------------------

def make_all(signoff, trip_report, run, out):
    """Reads every input, then draws the five plots; returns their paths."""
    cores = read_cores(signoff)
    startups = read_startups(signoff)
    offsets = read_offsets(signoff)
    report = read_trip_report(trip_report)
    model = read_model_trips(signoff)
    plt = _pyplot()
    Path(out).mkdir(parents=True, exist_ok=True)
    return [plot_vref_tap(plt, cores, run, out),
            plot_startup(plt, startups, run, out),
            plot_offset(plt, offsets, run, out),
            plot_trip_spread(plt, report, model, run, trip_report, out),
            plot_current(plt, cores, run, out)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--signoff", default=str(ROOT / "build/signoff"),
                    help="signoff run's folder (default build/signoff)")
    ap.add_argument("--trip-mismatch", default=str(ROOT / "docs/trip-mismatch.md"),
                    help="the trip-mismatch report (default docs/trip-mismatch.md)")
    ap.add_argument("--run", required=True,
                    help='the run that made the folders, e.g. "CI run of 2026-12-26, commit abc1234"')
    ap.add_argument("--out", default=str(ROOT / "docs/figures"), help="default docs/figures")
    args = ap.parse_args(argv)
    if not args.run.strip():
        ap.error("--run is empty")
    try:
        paths = make_all(args.signoff, args.trip_mismatch, args.run.strip(), args.out)
    except PlotError as e:
        print("datasheet_plots: %s" % e, file=sys.stderr)
        return 1
    for p in paths:
        print("wrote %s" % p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
