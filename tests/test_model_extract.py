"""Tests of the model bench's measurement code (model/extract.py): the fits, the readers and
writers, and one known answer of the model itself in Icarus (no ngspice needed)."""

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import extract as ex  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# Known parameters: a core near the drawn one (VBE1 0.655 V at 27 C, Q2 8x Q1), tap gains
# that cross near 85 and 105 C, and tap TCs of opposite signs (a swapped sign moves the
# crossing by about 0.5 C and the recovered GTC by 2e-4).
KNOWN = dict(VG0=1.165, VBE1_R=0.655, ETA=3.7, NEFF=7.6, G85=8.61, GTC85=1.2e-4, G105=7.66,
             GTC105=-0.8e-4)
T_GRID = np.arange(126.0)


def walk(p=KNOWN, t_c=T_GRID):
    """The core's DC walk from the model's own equations: VREF with a little curvature,
    v(e) = VREF - VBE1, v(e2) = v(e) + dVBE, v(tap) = v(e) + G (1 + GTC (T - TR)) dVBE."""
    t_c = np.asarray(t_c, float)
    vb = 1.0268 + 2e-7 * (t_c - 60.0) ** 2
    e = vb - ex.vbe1(t_c, p["VG0"], p["VBE1_R"], p["ETA"])
    d = ex.dvbe(t_c, p["NEFF"])
    taps = {s: e + p["G%d" % s] * (1.0 + p["GTC%d" % s] * (t_c + ex.T0 - ex.TR)) * d
            for s in (85, 105)}
    return t_c, vb, e, e + d, taps


def crossing(p, s, shift_mv=0.0):
    """Where v(tap) - VREF + shift_mv crosses zero, from the equations (brentq)."""
    return brentq(lambda t: 1e3 * ex.tap_minus_vref(t, p, s) + shift_mv, -200.0, 125.0,
                  xtol=1e-9)


# ---- fit_core --------------------------------------------------------------------------

def test_fit_core_recovers_known_parameters():
    p, fig = ex.fit_core(*walk())
    assert p["VG0"] == pytest.approx(KNOWN["VG0"], abs=1e-6)
    assert p["VBE1_R"] == pytest.approx(KNOWN["VBE1_R"], abs=1e-8)
    assert p["ETA"] == pytest.approx(KNOWN["ETA"], abs=1e-4)
    assert p["NEFF"] == pytest.approx(KNOWN["NEFF"], rel=1e-9)
    for s in (85, 105):
        assert p["G%d" % s] == pytest.approx(KNOWN["G%d" % s], rel=1e-9)
        assert p["GTC%d" % s] == pytest.approx(KNOWN["GTC%d" % s], abs=1e-10)
        # the transistors' crossing (the walk) and the fitted equations' both at the truth
        assert fig["dc%d_c" % s] == pytest.approx(crossing(KNOWN, s), abs=1e-3)
        assert fig["fit%d_c" % s] == pytest.approx(crossing(KNOWN, s), abs=1e-3)
        assert fig["tap%d_fit_uv" % s] < 0.1
    assert fig["vbe1_fit_uv"] < 0.1 and fig["dvbe_fit_uv"] < 0.1
    assert 84.0 < fig["fit85_c"] < 86.0 and 104.0 < fig["fit105_c"] < 106.0


@pytest.mark.parametrize("key,factor", [("G85", 1.02), ("G105", 0.98), ("GTC85", -1.0),
                                        ("GTC105", -1.0), ("NEFF", 2.0)])
def test_fit_core_sees_a_factor_or_a_sign(key, factor):
    wrong = dict(KNOWN)
    wrong[key] = KNOWN[key] * factor
    t_c, vb, e, e2, taps = walk(wrong)
    if key == "NEFF":
        # the taps kept at the true dVBE: only e2 carries the wrong NEFF
        taps = walk()[4]
    p, _ = ex.fit_core(t_c, vb, e, e2, taps)
    assert p[key] == pytest.approx(wrong[key], rel=1e-6)
    assert p[key] != pytest.approx(KNOWN[key], rel=1e-3)


@pytest.mark.parametrize("key,factor", [("G85", 2.0), ("G105", 0.5)])
def test_fit_core_tap_gain_by_two_leaves_no_crossing(key, factor):
    wrong = dict(KNOWN)
    wrong[key] = KNOWN[key] * factor
    with pytest.raises(ex.ModelError, match="crosses zero 0 times"):
        ex.fit_core(*walk(wrong))


def test_fit_core_swapped_emitters_fail():
    t_c, vb, e, e2, taps = walk()
    with pytest.raises(ex.ModelError, match="not positive"):
        ex.fit_core(t_c, vb, e2, e, taps)


@pytest.mark.parametrize("which", ["e", "e2", "vb"])
def test_fit_core_non_number_fails(which):
    t_c, vb, e, e2, taps = walk()
    arrays = dict(vb=vb.copy(), e=e.copy(), e2=e2.copy())
    arrays[which][57] = np.nan
    with pytest.raises(ex.ModelError):
        ex.fit_core(t_c, arrays["vb"], arrays["e"], arrays["e2"], taps)


def test_fit_core_non_number_in_a_tap_fails():
    t_c, vb, e, e2, taps = walk()
    taps[105] = taps[105].copy()
    taps[105][100] = np.nan
    with pytest.raises(ex.ModelError):
        ex.fit_core(t_c, vb, e, e2, taps)


def test_fit_core_short_walk_fails():
    t_c, vb, e, e2, taps = walk(t_c=np.arange(0.0, 125.0, 15.0))   # 9 points
    with pytest.raises(ex.ModelError, match="too short"):
        ex.fit_core(t_c, vb, e, e2, taps)


# ---- rising_zero -----------------------------------------------------------------------

def test_rising_zero_known_line():
    ts = np.arange(0.0, 126.0)
    # 3.4 mV/C through 85.37 C: a factor of 2 in the slope leaves the crossing, an offset or
    # a swapped sign does not
    assert ex.rising_zero(ts, 3.4e-3 * (ts - 85.37)) == pytest.approx(85.37, abs=1e-9)
    assert ex.rising_zero(ts, 3.4e-3 * (ts - 85.37) + 1e-3) == pytest.approx(85.37 - 1 / 3.4,
                                                                           abs=1e-9)


def test_rising_zero_on_a_grid_point():
    assert ex.rising_zero([0.0, 1.0, 2.0, 3.0], [-2.0, -1.0, 0.0, 1.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("ys", [
    [-1.0, 1.0, -1.0, 1.0],        # up, down, up
    [1.0, -1.0, 1.0, 2.0],         # down, then up
    [-1.0, 1.0, 2.0, -0.5],        # up, then down
    [-3.0, -2.0, -1.0, -0.5],      # never
    [0.5, 1.0, 2.0, 3.0],          # never (above throughout)
    [3.0, 2.0, 1.0, -1.0],         # falling
])
def test_rising_zero_not_one_rising_crossing_fails(ys):
    with pytest.raises(ex.ModelError):
        ex.rising_zero([0.0, 1.0, 2.0, 3.0], ys)


@pytest.mark.parametrize("ts,ys", [([0.0, 1.0, 2.0], [-1.0, 1.0]), ([0.0], [-1.0]),
                                   ([], [])])
def test_rising_zero_unequal_or_short_vectors_fail(ts, ys):
    with pytest.raises(ex.ModelError):
        ex.rising_zero(ts, ys)


# ---- trip_error ------------------------------------------------------------------------

@pytest.mark.parametrize("t85,t105,worse", [
    (86.5, 104.0, 1.5),      # 85 worse, positive
    (85.3, 107.0, 2.0),      # 105 worse, positive
    (82.0, 104.5, 3.0),      # 85 worse, negative
    (85.5, 101.0, 4.0),      # 105 worse, negative
    (83.8, 106.1, 1.2),      # 85 worse, negative, 105 positive
    (85.9, 103.6, 1.4),      # 105 worse, negative, 85 positive
])
def test_trip_error_the_worse_setting(t85, t105, worse):
    assert ex.trip_error(t85, t105) == pytest.approx(worse, abs=1e-12)


# ---- step_tc ---------------------------------------------------------------------------

@pytest.mark.parametrize("tc", [2.5e-3, -1.5e-3])
def test_step_tc_known_line(tc):
    t_c = np.arange(0.0, 126.0)
    # I_cmp PTAT-like and I_trim made so that T I_trim / I_cmp = 4e-6 (1 + tc (T - TM)) exactly:
    # dropping T or I_cmp, or the value at TM, gives another answer
    i_cmp = 10e-9 * (t_c + ex.T0) / 300.0
    i_trim = 4e-6 * (1.0 + tc * (t_c - ex.TM_C)) * i_cmp / (t_c + ex.T0)
    assert ex.step_tc(t_c, i_trim, i_cmp) == pytest.approx(tc, rel=1e-9)


def test_step_tc_flat_ratio_is_zero():
    t_c = np.arange(0.0, 126.0)
    i_cmp = 10e-9 * np.ones_like(t_c)
    assert ex.step_tc(t_c, 1e-6 / (t_c + ex.T0), i_cmp) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("which,value", [("cmp", 0.0), ("cmp", -1e-9), ("trim", 0.0),
                                         ("trim", -2e-9)])
def test_step_tc_current_not_positive_fails(which, value):
    t_c = np.arange(0.0, 126.0)
    i_cmp = 10e-9 * np.ones_like(t_c)
    i_trim = 1e-9 * np.ones_like(t_c)
    (i_cmp if which == "cmp" else i_trim)[40] = value
    with pytest.raises(ex.ModelError, match="not positive"):
        ex.step_tc(t_c, i_trim, i_cmp)


def test_step_tc_no_points_near_tm_fails():
    t_c = np.arange(0.0, 60.0)
    ones = np.ones_like(t_c)
    with pytest.raises(ex.ModelError, match="too few"):
        ex.step_tc(t_c, 1e-9 * ones, 1e-8 * ones)


def test_step_tc_non_number_current_fails():
    t_c = np.arange(0.0, 126.0)
    i_cmp = 10e-9 * np.ones_like(t_c)
    i_trim = 1e-9 * np.ones_like(t_c)
    i_trim[90] = np.nan
    with pytest.raises(ex.ModelError):
        ex.step_tc(t_c, i_trim, i_cmp)


# ---- comparator_figures ----------------------------------------------------------------

def test_comparator_figures_known_step():
    # offset +2.3 mV at code 0; 16 steps of 1.2 mV with trs = 0 take it to 2.3 - 19.2 mV
    vos, step = ex.comparator_figures(2.3, 2.3 - 16 * 1.2)
    assert vos == pytest.approx(2.3, abs=1e-12)
    assert step == pytest.approx(1.2, abs=1e-12)
    vos, step = ex.comparator_figures(-0.7, -0.7 - 16 * 0.9)
    assert (vos, step) == (pytest.approx(-0.7, abs=1e-12), pytest.approx(0.9, abs=1e-12))


@pytest.mark.parametrize("raw,at_code", [(2.3, 2.3 + 16 * 1.2), (2.3, 2.3), (2.3, math.nan)])
def test_comparator_figures_step_not_positive_fails(raw, at_code):
    with pytest.raises(ex.ModelError, match="trim step"):
        ex.comparator_figures(raw, at_code)


# ---- read_core -------------------------------------------------------------------------

def core_values(t):
    """Eight distinct known columns (one a probe), so a swapped or shifted column shows."""
    return [1.0268 + 1e-6 * t, 0.40 + 1e-3 * t, 0.45 + 1.1e-3 * t, 1.0 + 2e-3 * t,
            0.98 + 2.1e-3 * t, -(10e-9 + 1e-11 * t), -(5e-9 + 2e-11 * t), -(1.2e-7 + 1e-10 * t)]


def write_core(path, rows=126, temps=None):
    """A file in ngspice's wrdata layout: for each probe a "temperature value" pair."""
    temps = list(range(rows)) if temps is None else temps
    lines = []
    for t in temps:
        lines.append(" ".join(" %.8e %.8e" % (t, v) for v in core_values(t)))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_core_round_trip(tmp_path):
    core = ex.read_core(write_core(tmp_path / "model_core.txt"))
    t = np.arange(126.0)
    v = [np.array(c) for c in zip(*[core_values(x) for x in t])]
    assert np.allclose(core["t"], t, atol=0, rtol=0)
    for k, name in enumerate(("vb", "e", "e2", "t85", "t105")):
        assert np.allclose(core[name], v[k], rtol=1e-7, atol=0), name
    # the ammeters' currents as magnitudes
    for k, name in ((5, "i_cmp"), (6, "i_trim"), (7, "i_vdd")):
        assert np.allclose(core[name], -v[k], rtol=1e-7, atol=0), name
        assert np.all(core[name] > 0)


def test_read_core_missing_file_fails(tmp_path):
    with pytest.raises(ex.ModelError):
        ex.read_core(tmp_path / "absent.txt")


def test_read_core_short_file_fails(tmp_path):
    with pytest.raises(ex.ModelError, match="125 points"):
        ex.read_core(write_core(tmp_path / "short.txt", rows=125))


def test_read_core_garbled_number_fails(tmp_path):
    path = write_core(tmp_path / "garbled.txt")
    lines = path.read_text().split("\n")
    lines[60] = lines[60].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ex.ModelError, match="unreadable"):
        ex.read_core(path)


@pytest.mark.parametrize("drop", [1, -1])
def test_read_core_wrong_column_count_fails(tmp_path, drop):
    path = write_core(tmp_path / "columns.txt")
    lines = path.read_text().split("\n")
    words = lines[30].split()
    lines[30] = " ".join(words[:-1] if drop == 1 else words + ["1.0"])
    path.write_text("\n".join(lines))
    with pytest.raises(ex.ModelError, match="fields"):
        ex.read_core(path)


@pytest.mark.parametrize("temps", [
    [0.5 + k for k in range(126)],          # off the grid by half a degree
    [k + 1 for k in range(126)],            # 1 to 126 C
    [2 * k for k in range(126)],            # 2 C steps
    [125 - k for k in range(126)],          # walked downwards
])
def test_read_core_temperatures_off_the_grid_fail(tmp_path, temps):
    with pytest.raises(ex.ModelError, match="temperatures"):
        ex.read_core(write_core(tmp_path / "grid.txt", temps=temps))


def test_read_core_non_number_temperature_fails(tmp_path):
    path = write_core(tmp_path / "nan.txt")
    lines = path.read_text().split("\n")
    words = lines[70].split()
    words[0] = "nan"
    lines[70] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(ex.ModelError):
        ex.read_core(path)


# ---- core_deck -------------------------------------------------------------------------

def tempco_small():
    return (CASES / "model_tempco_small.sp").read_text()


def test_core_deck_inserts_ammeters_and_includes():
    deck = ex.core_deck("/run/header.spice", "/run/cells.spice", tempco_small())
    lines = deck.rstrip("\n").split("\n")
    assert lines[0].startswith("*") and "tempco (small)" not in lines[0]
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert lines[-1] == ".end" and deck.count("\n.end\n") == 1
    # each load behind a 0 V ammeter named as CORE_PROBES reads it
    i = lines.index("vibc ib_cmp ib_cmp_d DC 0")
    assert lines[i + 1] == "xnbc ib_cmp_d ib_cmp_d 0 0 sg13_hv_nmos w=1u l=4u"
    i = lines.index("vibt ib_trim ib_trim_d DC 0")
    assert lines[i + 1] == "xnbt ib_trim_d ib_trim_d 0 0 sg13_hv_nmos w=1u l=4u"
    for probe in ("i(vibc)", "i(vibt)"):
        assert probe in ex.CORE_PROBES
    # the rest of the bench unchanged, the walk written out in the probes' order
    for line in ("vdd vdd 0 DC 2.2", "rbc vdd ib_cmp 20meg", "cw_ibc ib_cmp 0 5f",
                 "print v(ib_cmp) v(ib_trim)"):
        assert line in lines
    assert "wrdata model_core.txt %s" % " ".join(ex.CORE_PROBES) in lines
    assert lines.index(".endc") < lines.index("wrdata model_core.txt %s"
                                              % " ".join(ex.CORE_PROBES))


def test_core_deck_on_the_real_bench():
    deck = ex.core_deck("h.spice", "n.spice", (ROOT / "benches/tempco.sp").read_text())
    assert re.search(r"(?m)^vibc ib_cmp ib_cmp_d DC 0$", deck)
    assert re.search(r"(?m)^vibt ib_trim ib_trim_d DC 0$", deck)
    assert re.search(r"(?m)^xnbc ib_cmp_d ib_cmp_d ", deck)
    assert re.search(r"(?m)^xnbt ib_trim_d ib_trim_d ", deck)


@pytest.mark.parametrize("edit", [
    lambda s: s.replace(".end\n", ""),                               # no .end
    lambda s: s.replace(".end\n", ".ends\n"),                        # not .end
    lambda s: re.sub(r"(?m)^xnbt .*\n", "", s),                      # no trim load
    lambda s: re.sub(r"(?m)^xnbc .*\n", "", s),                      # no tail load
    lambda s: s.replace("xnbc ib_cmp  ib_cmp  0", "xnbc ib_cmp  0  0"),     # not a diode
    lambda s: s.replace("xnbt ib_trim ib_trim", "xnbt ib_trim ib_cmp"),     # another node
])
def test_core_deck_bad_bench_fails(edit):
    text = edit(tempco_small())
    assert text != tempco_small()
    with pytest.raises(ex.ModelError):
        ex.core_deck("h.spice", "n.spice", text)


# ---- params_svh ------------------------------------------------------------------------

PARAM_KEYS = ("VG0", "VBE1_R", "ETA", "NEFF", "G85", "GTC85", "G105", "GTC105", "TM_C",
              "VOS_MV", "STEP_MV", "STEP_TC", "NOISE_UV", "LO85", "HI85", "LO105", "HI105")


def full_params(**over):
    p = dict(KNOWN, TM_C=95.0, VOS_MV=-0.8125, STEP_MV=1.1875, STEP_TC=2.1e-3,
             NOISE_UV=197.1, LO85=82.37, HI85=88.37, LO105=101.62, HI105=107.62, SEED=7)
    p.update(over)
    return p


def test_params_svh_writes_every_key():
    p = full_params()
    text = ex.params_svh(p)
    got = dict(re.findall(r"(?m)^localparam real P_(\w+) = (\S+);$", text))
    assert set(got) == set(PARAM_KEYS)
    for key in PARAM_KEYS:
        assert float(got[key]) == pytest.approx(p[key], rel=1e-11, abs=0), key
    assert re.search(r"(?m)^localparam int P_SEED = 7;$", text)
    assert re.search(r"(?m)^localparam int P_SEED = 1;$",
                     ex.params_svh({k: v for k, v in p.items() if k != "SEED"}))


@pytest.mark.parametrize("key", ["G105", "HI105", "NOISE_UV"])
def test_params_svh_missing_parameter_fails(key):
    p = full_params()
    del p[key]
    with pytest.raises(ex.ModelError, match=key):
        ex.params_svh(p)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_params_svh_non_number_fails(value):
    with pytest.raises(ex.ModelError, match="STEP_TC"):
        ex.params_svh(full_params(STEP_TC=value))


# ---- parse_model -----------------------------------------------------------------------

def model_log():
    return (CASES / "model_tb_ok.log").read_text()


def test_parse_model_complete_output():
    out = ex.parse_model(model_log())
    assert out["t85_c"] == pytest.approx(85.345)
    assert out["t105_c"] == pytest.approx(104.615)
    assert out["flips"] == 0
    assert out["code_flips"] == 0
    assert out["noise_band85_c"] == pytest.approx(0.12)
    assert out["noise_band105_c"] == pytest.approx(0.09)
    assert out["t105_cal0_c"] == pytest.approx(104.88)
    assert out["cal0_shift_c"] == pytest.approx(0.265)
    assert out["recal_hold_c"] == pytest.approx(104.748)
    assert out["recal_restores"] == 1
    assert out["model_done"] == 1
    assert set(out) == set(ex.MODEL_FIGURES)


@pytest.mark.parametrize("edit,match", [
    (lambda s: "model_failed: READY did not rise within 40 cycles at 86.00 C, SEL 0\n" + s,
     "READY did not rise"),
    (lambda s: s.replace("t105_c = 104.615\n", ""), "t105_c 0 times"),
    (lambda s: s.replace("\nflips = 0\n", "\nflips = 0\nflips = 0\n"), "printed flips 2 times"),
    (lambda s: s.replace("code_flips = 0\n", ""), "code_flips 0 times"),
    (lambda s: s.replace("t85_c = 85.345", "t85_c = 85.3x5"), "t85_c"),
    (lambda s: s.replace("t85_c = 85.345", "t85_c = 85.345 C"), "t85_c 0 times"),
    (lambda s: s.replace("model_done = 1", "model_done = 0"), "did not finish"),
    (lambda s: s.replace("model_done = 1\n", ""), "model_done 0 times"),
])
def test_parse_model_bad_output_fails(edit, match):
    text = edit(model_log())
    assert text != model_log()
    with pytest.raises(ex.ModelError, match=match):
        ex.parse_model(text)


# ---- header_at -------------------------------------------------------------------------

HEADER = """* corner typ, mismatch sample 3
.lib /pdk/sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.option seed=3
"""


def test_header_at_replaces_the_temperature():
    text = ex.header_at(HEADER, 95.0)
    assert re.findall(r"(?m)^\.temp .*$", text) == [".temp 95.0000"]
    assert text.replace(".temp 95.0000", ".temp 27") == HEADER
    assert ".temp -12.5000" in ex.header_at(HEADER, -12.5)


def test_header_at_without_temp_fails():
    with pytest.raises(ex.ModelError, match=".temp"):
        ex.header_at(HEADER.replace(".temp 27\n", ""), 95.0)
    with pytest.raises(ex.ModelError):
        ex.header_at(HEADER.replace(".temp 27", "* .temp 27"), 95.0)


# ---- the model in Icarus ---------------------------------------------------------------

needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                  reason="iverilog and vvp must be on PATH")


def model_params(p=KNOWN, **over):
    """The model's parameters with an ideal comparator (no offset, a 10 uV step, no noise)
    and windows +-3 C about the equations' crossings."""
    q = dict(p, TM_C=95.0, VOS_MV=0.0, STEP_MV=0.01, STEP_TC=0.0, NOISE_UV=0.0)
    q.update(over)
    for s in (85, 105):
        c = crossing(q, s)
        q["LO%d" % s], q["HI%d" % s] = c - ex.WINDOW_C, c + ex.WINDOW_C
    return q


def slope_mv_per_c(p, s, t):
    return 1e3 * (ex.tap_minus_vref(t + 0.05, p, s) - ex.tap_minus_vref(t - 0.05, p, s)) / 0.1


# The sweep reads the trip to the middle of a 0.01 C step (0.005 C); the ideal comparator's
# half unit (5 uV) moves it by under 0.002 C more.
SWEEP_TOL_C = 0.01


@needs_icarus
def test_model_trip_is_the_equations_crossing(tmp_path):
    out = ex.run_model(tmp_path, model_params())
    assert out["flips"] == 0 and out["model_done"] == 1
    assert out["t85_c"] == pytest.approx(crossing(KNOWN, 85), abs=SWEEP_TOL_C)
    assert out["t105_c"] == pytest.approx(crossing(KNOWN, 105), abs=SWEEP_TOL_C)
    assert (tmp_path / "wt_model_params.svh").is_file() and (tmp_path / "model.log").is_file()


# VOS +3.0 mV, a 1 mV step: the search (rtl/wt_ctrl.sv) takes d0 = 1, trs = 0; codes 16,
# 8 and 4 overshoot and are cleared, 2 is kept, 3 leaves exactly 0, which reads cold
# (cmp = v > 0) and is cleared: code 2, +1 mV left, the half unit's -0.5 mV -> +0.5 mV.
# VOS +3.3 mV: code 3, +0.3 mV left -> -0.2 mV. VOS -3.0 mV: trs = 1, code 3, 0 left -> +0.5.
# A residual r reads hot early: the trip is where v(tap) - VREF = -r.
@needs_icarus
@pytest.mark.parametrize("vos_mv,residual_mv", [(3.0, 0.5), (3.3, -0.2), (-3.0, 0.5)])
def test_model_trimmed_offset_moves_the_trip_within_half_a_step(tmp_path, vos_mv, residual_mv):
    step = 1.0
    out = ex.run_model(tmp_path, model_params(VOS_MV=vos_mv, STEP_MV=step))
    assert out["flips"] == 0
    for s in (85, 105):
        ideal = crossing(KNOWN, s)
        bound = 0.5 * step / slope_mv_per_c(KNOWN, s, ideal)
        untrimmed = vos_mv / slope_mv_per_c(KNOWN, s, ideal)
        assert 0.1 < bound < 0.2 and abs(untrimmed) > 0.8
        shift = out["t%d_c" % s] - ideal
        assert abs(shift) <= bound + SWEEP_TOL_C, (s, shift, bound)
        # the known residual's trip: the right way and the right amount
        assert out["t%d_c" % s] == pytest.approx(crossing(KNOWN, s, residual_mv),
                                                 abs=SWEEP_TOL_C)


@needs_icarus
def test_model_doubled_tap_gain_trips_far_from_the_setting(tmp_path):
    doubled = dict(KNOWN, G85=2 * KNOWN["G85"], G105=2 * KNOWN["G105"])
    # swept about the true crossings, the doubled taps are already above VREF
    p = model_params(doubled)
    for s in (85, 105):
        p["LO%d" % s] = crossing(KNOWN, s) - ex.WINDOW_C
        p["HI%d" % s] = crossing(KNOWN, s) + ex.WINDOW_C
    about = tmp_path / "about_setting"
    about.mkdir()
    with pytest.raises(ex.ModelError, match="cold end"):
        ex.run_model(about, p)
    # swept about their own crossing, they trip there, tens of degrees below the setting
    out = ex.run_model(tmp_path, model_params(doubled))
    for s in (85, 105):
        assert out["t%d_c" % s] == pytest.approx(crossing(doubled, s), abs=SWEEP_TOL_C)
        assert out["t%d_c" % s] < s - 50.0


# A part whose trimmed residual sits at a half-step boundary near its trip: the parameters
# that model/extract.py fitted for mismatch sample 5 at typ (the CI run of 6a19476,
# 2026-12-26). Its raw offset, -1.375 mV, is one step of 1.343 mV at 95 C scaled by the
# step's TC to about 103.5 C, where its 105 C tap trips: the calibration below that
# temperature takes one code and above it the next, so FLAG, first up at 103.467 C, falls
# back once when the code changes and rises again. That fall is a code flip, not a flip.
SAMPLE5 = dict(VG0=1.02162347469, VBE1_R=0.497743948174, ETA=2.15513984704, NEFF=8.79664908552,
               G85=5.8254032148, GTC85=0.000171621352268, G105=4.96680287602,
               GTC105=0.000171635569232, TM_C=95.0, VOS_MV=-1.375, STEP_MV=1.34375,
               STEP_TC=0.00271490185636, NOISE_UV=0.0, LO85=80.4802006881, HI85=86.4802006881,
               LO105=100.702002538, HI105=106.702002538, SEED=5)


@needs_icarus
def test_model_code_change_at_the_trip_is_a_code_flip(tmp_path):
    out = ex.run_model(tmp_path, SAMPLE5)
    assert out["flips"] == 0
    assert out["code_flips"] == 1
    assert out["t105_c"] == pytest.approx(103.467, abs=0.001)
    assert out["t85_c"] == pytest.approx(83.285, abs=0.001)
    # without the step's TC the code holds over the window: no flip of either kind
    out = ex.run_model(tmp_path, dict(SAMPLE5, STEP_TC=0.0))
    assert out["flips"] == 0 and out["code_flips"] == 0


class FakeReplay:
    """A comparator with offset vos and trim step (mV): cmp = 1 where v + vos - code step > 0
    (trs = 0); counts the decisions asked for."""
    def __init__(self, vos, step):
        self.vos, self.step, self.count = vos, step, 0

    def decide(self, v, code=0, trs=0):
        self.count += 1
        return v + self.vos - code * self.step > 0


@pytest.mark.parametrize("vos", [3.3, -2.1])
def test_replay_comparator_brackets_and_decisions(vos):
    step = 1.3
    fine, coarse = FakeReplay(vos, step), FakeReplay(vos, step)
    raw_f, at_f = ex.replay_comparator(fine)
    raw_c, at_c = ex.replay_comparator(coarse, ex.SAMPLE_RES_MV)
    # the signed offset at code 0 and at STEP_CODE, each within half its bracket
    assert raw_f == pytest.approx(vos, abs=ex.RAW_RES_MV / 2)
    assert at_f == pytest.approx(vos - ex.STEP_CODE * step, abs=ex.STEP_RES_MV / 2)
    assert raw_c == pytest.approx(vos, abs=ex.SAMPLE_RES_MV[0] / 2)
    assert at_c == pytest.approx(vos - ex.STEP_CODE * step, abs=ex.SAMPLE_RES_MV[1] / 2)
    # the mismatch samples' brackets take three decisions fewer
    assert fine.count - coarse.count == 3
