#!/usr/bin/env python3
"""witness-therm model bench: block runs on transistors, the model's parameters fitted from
them, and the real-number model (model/wt_model.sv with the controller's RTL) run in Icarus.

Run by signoff as the command bench `model`, once a corner and mismatch sample; every block
run includes the corner's models ($SIGNOFF_HEADER, with the sample's seed) and the cells
($SIGNOFF_NETLIST: bg_core as its reduced extraction) and works in $SIGNOFF_DIR.
`--core` (the bench model_core): the core's run alone, the comparator ideal (no offset, a
trim step of IDEAL_STEP_MV): the model's trip from the core and the controller.

Block runs:
  core        benches/tempco.sp's circuit (core, loop, leakage compensation, start-up and the
              tap multiplexer, the comparator's bias pins loaded as it loads them) and its
              DC walk over 0 to 125 C on a 1 C grid, with every check of that walk; written
              out (model_core.txt): VREF = v(vb), v(e), v(e2) (Q2's emitter), v(t85),
              v(t105), the comparator's two bias currents (ib_cmp into its tail's diode,
              ib_trim into the trim's diode) and the supply current of that circuit.
  comparator  scripts/offset_search.py's circuit (the comparator behind its tap multiplexer,
              biased by the bandgap, the tap behind the string's resistance) at TM_C: its
              start-up run, then in one ngspice run the raw threshold (code 0) to
              RAW_RES_MV and the threshold at code STEP_CODE with trs = 0 to STEP_RES_MV
              (in mismatch samples to SAMPLE_RES_MV);
              the offset is minus the raw threshold, the step the threshold's move over
              STEP_CODE. At the typical corner without mismatch also at 0 C (STEP_CHECK_C):
              the step's temperature coefficient is then the one measured between the two.
  noise       benches/comp_noise.sp at TM_C, at the corners without mismatch only (its
              decision bias is not found for every mismatch sample at 95 C): the
              comparator's input-referred noise, an estimate from .noise (ngspice has no
              periodic noise analysis). The mismatch samples' model runs without noise.
Fits (numpy, scipy), the model's equations as model/wt_model.sv writes them:
  VBE1(T) = v(vb) - v(e)  -> VG0, VBE1_R, ETA       (least squares, 126 points)
  dVBE(T) = v(e2) - v(e)  -> NEFF                   (dVBE = VT ln NEFF)
  v(tap) - v(e) = G (1 + GTC (T - TR)) VT ln NEFF   -> G, GTC a tap (linear least squares)
  step(T) = STEP_MV (1 + STEP_TC (T - TM)): STEP_TC measured between 0 C and TM where the
  comparator ran at both; elsewhere from the bias currents' law, the step being the trim
  unit's current over the input pair's transconductance in weak inversion, I_trim /
  (I_cmp / (n VT)): proportional to T I_trim / I_cmp, its slope at TM.
The model in Icarus (model/tb_model.sv): trip sweeps at 0.01 C with the controller's
calibration at each temperature; the same with the comparator's noise; calibrated at 0 C and
decided at the 105 C setting, then the periodic recalibration.

Prints t85_c, t105_c, err_c (the worse error of the two settings), the parameters, the fit's
largest error of v(tap) - VREF over 0 to 125 C, the transistors' DC crossings and the model's
own, and the demonstration's figures. Everything here is the model's, its parameters from
the transistor runs (schematic cells with bg_core's reduced extraction).
Exits non-zero when a block run fails, a figure is missing or unparsable, or the model
does not run.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import offset_search as osr  # noqa: E402  (the comparator bench's deck and replay)

K_Q = 8.617333262e-5     # V/K
T0 = 273.15
TR = T0 + 27.0           # the fit's reference temperature (K), as in wt_model.sv
TM_C = 95.0              # C: the comparator's runs, midway between the settings
STEP_CHECK_C = 0.0       # C: the step's law checked here at typical without mismatch
RAW_START_MV = 4.0       # the raw threshold searched in +-4 mV first (about one sigma of
RAW_SPAN_MV = 64.0       # the raw offset), widened up to +-64 mV...
RAW_RES_MV = 0.25        # ...and bracketed to 0.25 mV (0.08 C at the trip)
STEP_CODE = 16           # the step's threshold at code 16 (trs = 0: -16 steps), the MSB
STEP_WINDOW = (12.0, 28.0)    # its threshold first searched this far above the raw one
STEP_SPAN = (-8.0, 64.0)      # (a step of 0.75 to 1.75 mV), widened up to this...
STEP_RES_MV = 1.0        # ...and bracketed to 1 mV: the step to 0.06 mV
# In the mismatch samples both coarser, 1 and 2 mV (the step to 0.125 mV), three decisions
# fewer a sample: there the comparator's share of the model's trip is its residual after
# the trim, within half a step (0.2 C), and CI's CPU time has no room for more (design
# notes 78 and 79).
SAMPLE_RES_MV = (1.0, 2.0)
WINDOW_C = 3.0           # the model's sweep: the fitted equations' crossing +- 3 C
GRID = 126               # the core's DC walk: 0 to 125 C in 1 C steps
SETTINGS = (85.0, 105.0)


class ModelError(Exception):
    """A block run, a fit or the model's run failed: the bench fails."""


# ---- the model's equations (as model/wt_model.sv) --------------------------------------

def vt(t_c):
    return K_Q * (np.asarray(t_c, dtype=float) + T0)


def vbe1(t_c, vg0, vbe1_r, eta):
    t = np.asarray(t_c, dtype=float) + T0
    return vg0 - (vg0 - vbe1_r) * t / TR - (eta - 1.0) * vt(t_c) * np.log(t / TR)


def dvbe(t_c, neff):
    return vt(t_c) * math.log(neff)


def tap_minus_vref(t_c, p, setting):
    """v(tap) - VREF (V) of the model at t_c for the setting (85 or 105)."""
    g, gtc = p["G%d" % setting], p["GTC%d" % setting]
    t = np.asarray(t_c, dtype=float) + T0
    return g * (1.0 + gtc * (t - TR)) * dvbe(t_c, p["NEFF"]) - vbe1(t_c, p["VG0"], p["VBE1_R"],
                                                                     p["ETA"])


def rising_zero(ts, ys):
    """Temperature where ys crosses 0 upwards (linear between grid points); ModelError when
    it does not or crosses more than once."""
    ts, ys = np.asarray(ts, float), np.asarray(ys, float)
    if ts.shape != ys.shape or ts.size < 2:
        raise ModelError("a crossing needs two equal vectors of two points or more")
    idx = [k for k in range(1, ys.size) if ys[k - 1] < 0.0 <= ys[k]]
    falls = [k for k in range(1, ys.size) if ys[k - 1] >= 0.0 > ys[k]]
    if len(idx) != 1 or falls:
        raise ModelError("v(tap) - VREF crosses zero %d times upwards and %d downwards"
                         % (len(idx), len(falls)))
    k = idx[0]
    return ts[k - 1] + (0.0 - ys[k - 1]) * (ts[k] - ts[k - 1]) / (ys[k] - ys[k - 1])


# ---- fits ------------------------------------------------------------------------------

def fit_core(t_c, vb, e, e2, taps):
    """Fits the core's equations to the DC walk. taps: {85: v(t85), 105: v(t105)}.
    Returns (parameters, figures of the fit)."""
    t_c = np.asarray(t_c, float)
    vbe = np.asarray(vb, float) - np.asarray(e, float)
    dv = np.asarray(e2, float) - np.asarray(e, float)
    if t_c.size < 10 or np.any(~np.isfinite(vbe)) or np.any(~np.isfinite(dv)):
        raise ModelError("the core's DC walk is too short or holds non-numbers")
    if np.any(dv <= 0):
        raise ModelError("dVBE = v(e2) - v(e) is not positive: Q2's emitter is not above Q1's")
    res = least_squares(lambda x: vbe1(t_c, *x) - vbe, x0=(1.17, float(np.interp(27.0, t_c, vbe)), 3.0))
    if not res.success:
        raise ModelError("the fit of VBE1(T) did not converge: %s" % res.message)
    vg0, vbe1_r, eta = (float(x) for x in res.x)
    # dVBE = VT ln NEFF: least squares in ln NEFF (linear)
    x = vt(t_c)
    ln_n = float(np.dot(x, dv) / np.dot(x, x))
    p = dict(VG0=vg0, VBE1_R=vbe1_r, ETA=eta, NEFF=math.exp(ln_n))
    fig = dict(vbe1_fit_uv=1e6 * float(np.max(np.abs(vbe1(t_c, vg0, vbe1_r, eta) - vbe))),
               dvbe_fit_uv=1e6 * float(np.max(np.abs(x * ln_n - dv))))
    for s, vtap in taps.items():
        y = np.asarray(vtap, float) - np.asarray(e, float)
        base = dvbe(t_c, p["NEFF"])
        a = np.column_stack([base, base * (t_c + T0 - TR)])
        (g, gg), *_ = np.linalg.lstsq(a, y, rcond=None)
        p["G%d" % s] = float(g)
        p["GTC%d" % s] = float(gg / g)
        model = tap_minus_vref(t_c, p, s)
        meas = np.asarray(vtap, float) - np.asarray(vb, float)
        fig["tap%d_fit_uv" % s] = 1e6 * float(np.max(np.abs(model - meas)))
        fig["dc%d_c" % s] = rising_zero(t_c, meas)
        fig["fit%d_c" % s] = rising_zero(t_c, model)
    return p, fig


def step_tc(t_c, i_trim, i_cmp, tm_c=TM_C):
    """STEP_TC (1/K) of step(T) = STEP_MV (1 + STEP_TC (T - TM)): the slope at TM of
    T I_trim / I_cmp (weak inversion: the input pair's gm is I / (n VT)), over its value at
    TM, from a straight line through the points within 20 C of TM."""
    t_c, i_trim, i_cmp = (np.asarray(v, float) for v in (t_c, i_trim, i_cmp))
    if not (np.all(np.isfinite(t_c)) and np.all(i_cmp > 0) and np.all(i_trim > 0)):
        raise ModelError("a bias current is not positive: the comparator's bias is off")
    r = (t_c + T0) * i_trim / i_cmp
    near = np.abs(t_c - tm_c) <= 20.0
    if near.sum() < 3:
        raise ModelError("too few points of the bias currents near %.0f C" % tm_c)
    slope, icpt = np.polyfit(t_c[near], r[near], 1)
    return float(slope / (slope * tm_c + icpt))


def comparator_figures(raw_signed_mv, code_signed_mv, code=STEP_CODE):
    """(offset, step) in mV from the offsets at code 0 and at `code` with trs = 0."""
    step = osr.direct_step(raw_signed_mv, code_signed_mv, code)
    if not step > 0:
        raise ModelError("trim step of %.4f mV: the trim does not move the offset the "
                         "right way" % step)
    return raw_signed_mv, step


# ---- block runs ------------------------------------------------------------------------

def header_at(header_text, temp_c):
    if not re.search(r"(?m)^\.temp\s", header_text):
        raise ModelError("the header has no .temp line")
    return re.sub(r"(?m)^\.temp\s.*$", ".temp %.4f" % temp_c, header_text)


CORE_PROBES = ("v(vb)", "v(e)", "v(xcore.e2)", "v(t85)", "v(t105)", "i(vibc)", "i(vibt)",
               "i(vdd)")


def core_deck(header, netlist, tempco_text):
    """benches/tempco.sp with its title, the models and cells, ammeters in the comparator's
    two bias loads, and the walk written out."""
    lines = tempco_text.rstrip().split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise ModelError("benches/tempco.sp does not end with .end")
    body = lines[1:-1]
    loads = {"xnbc": "ib_cmp", "xnbt": "ib_trim"}
    out = []
    for line in body:
        w = line.split()
        if w and w[0].lower() in loads:
            node = loads[w[0].lower()]
            if w[1:3] != [node, node]:
                raise ModelError("tempco.sp: %s is not the diode load on %s" % (w[0], node))
            amm = "vib" + w[0][-1].lower()
            out.append("%s %s %s_d DC 0" % (amm, node, node))
            out.append(" ".join([w[0], node + "_d", node + "_d"] + w[3:]))
            del loads[w[0].lower()]
        else:
            out.append(line)
    if loads:
        raise ModelError("tempco.sp: no diode load %s" % ", ".join(sorted(loads)))
    return "\n".join(["* model: the core's DC walk (benches/tempco.sp), written out",
                      ".include %s" % header, ".include %s" % netlist] + out + [
        ".control",
        "wrdata model_core.txt %s" % " ".join(CORE_PROBES),
        ".endc",
        ".end"]) + "\n"


def read_core(path):
    """The core's walk: dict of arrays t, vb, e, e2, t85, t105, i_cmp, i_trim, i_vdd
    (currents as magnitudes; i_vdd the supply's, of the core, its loop, the compensation,
    the start-up and the tap multiplexer, the comparator idle); ModelError when the file
    is missing, garbled or short."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ModelError("the core's walk: %s" % e)
    rows = []
    for line in text.split("\n"):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(CORE_PROBES):
            raise ModelError("%s: a line of %d fields, expected %d" % (path, len(words),
                                                                       2 * len(CORE_PROBES)))
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise ModelError("%s: unreadable line %r" % (path, line.strip()))
    if len(rows) != GRID:
        raise ModelError("%s: %d points, the walk has %d" % (path, len(rows), GRID))
    a = np.array(rows)
    t = a[:, 0]
    if not np.all(np.isfinite(a)):
        raise ModelError("%s: a value that is not a number" % path)
    if not np.max(np.abs(t - np.arange(GRID))) <= 1e-6:
        raise ModelError("%s: the temperatures are not 0 to 125 C in 1 C steps" % path)
    cols = [a[:, 2 * k + 1] for k in range(len(CORE_PROBES))]
    return dict(t=t, vb=cols[0], e=cols[1], e2=cols[2], t85=cols[3], t105=cols[4],
                i_cmp=np.abs(cols[5]), i_trim=np.abs(cols[6]), i_vdd=np.abs(cols[7]))


def run_ngspice(workdir, name, deck, timeout=1800):
    rc, text = osr.run_ngspice(str(workdir), deck, name, timeout)
    if rc != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted",
                            text):
        raise ModelError("ngspice failed in %s (rc %d); see %s.log" % (name, rc, name))
    return text


def run_core(workdir, header, netlist):
    text = run_ngspice(workdir, "core", core_deck(header, netlist,
                                                  (ROOT / "benches/tempco.sp").read_text()))
    if not re.search(r"(?m)^vref_var_mv = ", text):
        raise ModelError("the core's walk failed a check of the DC operating point; see core.log")
    return read_core(Path(workdir) / "model_core.txt")


def comparator_deck(header, netlist, vdd, nodeset, attempts, res=(RAW_RES_MV, STEP_RES_MV)):
    """The offset bench's search run, reduced to two thresholds: the raw one (code 0),
    bracketed to res[0], and the one at code STEP_CODE with trs = 0, to res[1]."""
    n = len(attempts)
    g = osr.g
    fixed = ["let trs = 0", "let calb = 0", "let cal = 0", "let en85 = 1"]
    text = osr.search_run_head(header, netlist, nodeset, attempts)
    text += osr.search_loop(vdd, "raw", g(-RAW_START_MV), g(RAW_START_MV), res[0],
                            g(-RAW_SPAN_MV), g(RAW_SPAN_MV), ["let code = 0"] + fixed, n)
    text += "let thr = 0.5 * (lo_raw + hi_raw)\n"
    text += osr.search_loop(vdd, "stp", "thr + %s" % g(STEP_WINDOW[0]),
                            "thr + %s" % g(STEP_WINDOW[1]), res[1],
                            "thr + %s" % g(STEP_SPAN[0]), "thr + %s" % g(STEP_SPAN[1]),
                            ["let code = %d" % STEP_CODE] + fixed, n)
    return text + 'echo "model_comparator_done = 1"\nquit 0\n.endc\n.end\n'


def replay_comparator(rp, res=(RAW_RES_MV, STEP_RES_MV)):
    """The two thresholds in the order of comparator_deck, over a Replay; returns the
    signed offsets (mV) at code 0 and at STEP_CODE."""
    th_raw, _, _ = osr.search_threshold(lambda v: rp.decide(v), -RAW_START_MV, RAW_START_MV,
                                        res[0], -RAW_SPAN_MV, RAW_SPAN_MV)
    th_c, _, _ = osr.search_threshold(lambda v: rp.decide(v, code=STEP_CODE, trs=0),
                                      th_raw + STEP_WINDOW[0], th_raw + STEP_WINDOW[1],
                                      res[1], th_raw + STEP_SPAN[0], th_raw + STEP_SPAN[1])
    return -th_raw, -th_c


def run_comparator(workdir, header_text, netlist, vdd, temp_c, tag, res=(RAW_RES_MV, STEP_RES_MV)):
    """Offset and step (mV) of the comparator at temp_c, and the number of decisions."""
    sub = Path(workdir) / ("comparator_%s" % tag)
    sub.mkdir(exist_ok=True)
    hdr = sub / "header.spice"
    hdr.write_text(header_at(header_text, temp_c))
    try:
        nodeset, vb, mm = osr.settle(str(hdr), netlist, str(sub), False)
        rc, text = osr.run_ngspice(str(sub), comparator_deck(
            str(hdr), netlist, vdd, nodeset, osr.attempts_for(hdr.read_text()), res), "search")
        failed = re.search(r"^offset_failed: (.*)$", text, re.M)
        rp = osr.Replay(osr.parse_records(text), vdd, mm, vb)
        raw, at_code = replay_comparator(rp, res)
        rp.finish()
    except osr.BenchError as e:
        raise ModelError("comparator at %.1f C: %s" % (temp_c, e))
    if failed:
        raise ModelError("comparator at %.1f C: %s" % (temp_c, failed.group(1)))
    if rc != 0 or osr.parse_figures(text).get("model_comparator_done") != 1:
        raise ModelError("comparator at %.1f C: ngspice stopped (rc %d); see %s/search.log"
                         % (temp_c, rc, sub))
    vos, step = comparator_figures(raw, at_code)
    return vos, step, rp.count


def run_noise(workdir, header_text, netlist, temp_c):
    hdr = Path(workdir) / "header_noise.spice"
    hdr.write_text(header_at(header_text, temp_c))
    deck = (ROOT / "benches/comp_noise.sp").read_text().split("\n", 1)
    text = run_ngspice(workdir, "noise", "%s\n.include %s\n.include %s\n%s" % (
        deck[0], hdr, netlist, deck[1]))
    m = re.search(r"(?m)^noise_uv = (\S+)\s*$", text)
    try:
        return float(m.group(1))
    except (AttributeError, ValueError):
        raise ModelError("the noise run printed no noise_uv; see noise.log")


# ---- the model in Icarus ---------------------------------------------------------------

def params_svh(p):
    """wt_model_params.svh: the fitted parameters and the sweep windows as localparams."""
    out = ["// GENERATED by model/extract.py from this run's block simulations; do not edit."]
    for key in ("VG0", "VBE1_R", "ETA", "NEFF", "G85", "GTC85", "G105", "GTC105", "TM_C",
                "VOS_MV", "STEP_MV", "STEP_TC", "NOISE_UV", "LO85", "HI85", "LO105", "HI105"):
        if key not in p or not math.isfinite(p[key]):
            raise ModelError("parameter %s is missing or not a number" % key)
        out.append("localparam real P_%s = %.12g;" % (key, p[key]))
    out.append("localparam int P_SEED = %d;" % int(p.get("SEED", 1)))
    return "\n".join(out) + "\n"


MODEL_FIGURES = ("t85_c", "t105_c", "flips", "code_flips", "noise_band85_c", "noise_band105_c", "t105_cal0_c",
                 "cal0_shift_c", "recal_hold_c", "recal_restores", "model_done")


def parse_model(text):
    """The model bench's figures; ModelError when one is missing or it reported a failure."""
    m = re.search(r"^model_failed: (.*)$", text, re.M)
    if m:
        raise ModelError("the model: %s" % m.group(1))
    out = {}
    for name in MODEL_FIGURES:
        found = re.findall(r"(?m)^%s = (\S+)\s*$" % name, text)
        if len(found) != 1:
            raise ModelError("the model printed %s %d times" % (name, len(found)))
        try:
            out[name] = float(found[0])
        except ValueError:
            raise ModelError("the model printed %s = %r" % (name, found[0]))
    if out["model_done"] != 1:
        raise ModelError("the model did not finish")
    return out


def run_model(workdir, p):
    workdir = Path(workdir)
    (workdir / "wt_model_params.svh").write_text(params_svh(p))
    vvp = workdir / "tb_model.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(workdir), "-o", str(vvp), str(ROOT / "rtl/wt_ctrl.sv"),
           str(ROOT / "model/wt_model.sv"), str(ROOT / "model/tb_model.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError("iverilog failed: %s" % r.stderr.strip()[-500:])
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=1200)
    (workdir / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise ModelError("the model's run failed (rc %d): %s" % (r.returncode,
                                                                 (r.stdout + r.stderr)[-500:]))
    return parse_model(r.stdout)


def trip_error(t85, t105):
    """The worse of the two settings' trip errors (C)."""
    return max(abs(t85 - SETTINGS[0]), abs(t105 - SETTINGS[1]))


# ---- the bench -------------------------------------------------------------------------

IDEAL_STEP_MV = 0.01     # --core: an ideal comparator (no offset, a trim step of 10 uV)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--core"]):
        print("usage: model/extract.py [--core]", file=sys.stderr)
        return 2
    core_only = argv == ["--core"]
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header_path = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header_text = Path(header_path).read_text()
    except (KeyError, ValueError, OSError) as e:
        print("model: environment incomplete (%s): run this through signoff" % e, file=sys.stderr)
        return 2
    nominal = "_mismatch" not in header_text
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = re.search(r"(?m)^\.option.*\bseed=(\d+)", header_text)
    check = None
    try:
        core = run_core(workdir, header_path, netlist)
        p, fig = fit_core(core["t"], core["vb"], core["e"], core["e2"],
                          {85: core["t85"], 105: core["t105"]})
        p.update(TM_C=TM_C, SEED=int(seed.group(1)) if seed else 1, NOISE_UV=0.0)
        if core_only:
            p.update(VOS_MV=0.0, STEP_MV=IDEAL_STEP_MV, STEP_TC=0.0)
        else:
            res = (RAW_RES_MV, STEP_RES_MV) if nominal else SAMPLE_RES_MV
            vos, step, ndec = run_comparator(workdir, header_text, netlist, vdd, TM_C, "tm", res)
            p.update(VOS_MV=vos, STEP_MV=step,
                     STEP_TC=step_tc(core["t"], core["i_trim"], core["i_cmp"]))
            if nominal:
                # the noise estimate's deck finds its decision bias at the corners without
                # mismatch; the mismatch samples' model runs without noise
                p["NOISE_UV"] = run_noise(workdir, header_text, netlist, TM_C)
            if nominal and corner == "typ":
                check = run_comparator(workdir, header_text, netlist, vdd, STEP_CHECK_C, "check")
                p["STEP_TC_LAW"] = p["STEP_TC"]
                p["STEP_TC"] = (step - check[1]) / (step * (TM_C - STEP_CHECK_C))
        for s in SETTINGS:
            c = fig["fit%d_c" % s]
            p["LO%d" % s], p["HI%d" % s] = c - WINDOW_C, c + WINDOW_C
        out = run_model(workdir, p)
    except ModelError as e:
        print("model: %s" % e, file=sys.stderr)
        return 1
    if out["flips"] != 0:
        print("model: FLAG fell back to 0 above the trip %d times at one trim code without noise" % out["flips"],
              file=sys.stderr)
        return 1
    print("# the model (model/wt_model.sv in Icarus), its parameters from this run's block runs "
          "on transistors (schematic cells, bg_core's reduced extraction)")
    print("# VBE1 fit within %.1f uV, dVBE fit within %.1f uV, v(tap) - VREF within %.1f / %.1f uV "
          "(85 / 105 C taps) over 0 to 125 C" % (fig["vbe1_fit_uv"], fig["dvbe_fit_uv"],
                                                 fig["tap85_fit_uv"], fig["tap105_fit_uv"]))
    if core_only:
        print("# --core: the comparator ideal (no offset, a %.2f mV trim step): the trip is the "
              "core's and the controller's alone" % IDEAL_STEP_MV)
    else:
        print("# comparator at %.0f C: %d decisions; step TC %s" % (
            TM_C, ndec, "from its steps at %.0f and %.0f C" % (STEP_CHECK_C, TM_C)
            if check else "from the bias currents' law"))
    keys = ["VG0", "VBE1_R", "ETA", "NEFF", "G85", "GTC85", "G105", "GTC105"]
    if not core_only:
        keys += ["VOS_MV", "STEP_MV", "STEP_TC", "NOISE_UV"]
    for key in keys:
        print("p_%s = %.6g" % (key.lower(), p[key]))
    for key in ("vbe1_fit_uv", "dvbe_fit_uv", "tap85_fit_uv", "tap105_fit_uv"):
        print("%s = %.2f" % (key, fig[key]))
    for key in ("dc85_c", "dc105_c", "fit85_c", "fit105_c"):
        print("%s = %.3f" % (key, fig[key]))
    if check is not None:
        vos0, step0, _ = check
        law = p["STEP_MV"] * (1.0 + p["STEP_TC_LAW"] * (STEP_CHECK_C - TM_C))
        print("# the step at %.0f C: measured %.4f mV; the bias currents' law gives %.4f mV "
              "(TC %.5f/K against the measured %.5f/K); offset there %.4f mV"
              % (STEP_CHECK_C, step0, law, p["STEP_TC_LAW"], p["STEP_TC"], vos0))
        print("step0_mv = %.4f" % step0)
        print("step0_law_mv = %.4f" % law)
        print("vos0_mv = %.4f" % vos0)
    print("t85_c = %.3f" % out["t85_c"])
    print("t105_c = %.3f" % out["t105_c"])
    if out["code_flips"]:
        print("# FLAG fell back to 0 %d times above the trip where the calibration took another trim code: "
              "a residual at a half-step boundary near the trip (the trip is the first rise)"
              % out["code_flips"])
    print("code_flips = %d" % out["code_flips"])
    if p["NOISE_UV"] > 0:
        print("noise_band85_c = %.3f" % out["noise_band85_c"])
        print("noise_band105_c = %.3f" % out["noise_band105_c"])
    if not core_only:
        for key in ("t105_cal0_c", "cal0_shift_c", "recal_hold_c"):
            print("%s = %.3f" % (key, out[key]))
        if abs(out["cal0_shift_c"]) < 0.05:
            print("# calibrated at 0 C the 105 C trip moves by under 0.05 C: recal_restores "
                  "judges a hold within the sweep's resolution")
        print("recal_restores = %d" % out["recal_restores"])
    print("err_c = %.3f" % trip_error(out["t85_c"], out["t105_c"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
