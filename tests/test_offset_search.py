"""Tests of the offset bench's measurement code (no simulator needed)."""
import math
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import offset_search as o  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- parsing -------------------------------------------------------------------------

def test_parse_figures_known_answer():
    figs = o.parse_figures(read_case("decision_ok.log"))
    assert figs["dec_out"] == pytest.approx(2.2)
    assert figs["dec_outb"] == pytest.approx(-6.60178e-10)
    assert figs["dec_vb0"] == pytest.approx(1.02292)
    assert figs["dec_t"] == pytest.approx(1.8836e-05)


def test_read_decision_high_and_low():
    figs = o.parse_figures(read_case("decision_ok.log"))
    assert o.read_decision(figs, 2.2) == 1
    swapped = dict(figs, dec_out=figs["dec_outb"], dec_outb=figs["dec_out"])
    assert o.read_decision(swapped, 2.2) == 0


def test_read_decision_undecided_fails():
    figs = o.parse_figures(read_case("decision_undecided.log"))
    with pytest.raises(o.BenchError):
        o.read_decision(figs, 2.2)


def test_read_decision_garbled_fails():
    figs = o.parse_figures(read_case("decision_garbled.log"))
    assert "dec_outb" not in figs
    with pytest.raises(o.BenchError):
        o.read_decision(figs, 2.2)


def test_read_decision_bandgap_off_fails():
    figs = o.parse_figures(read_case("decision_ok.log"))
    figs["dec_vb"] = 0.41
    with pytest.raises(o.BenchError):
        o.read_decision(figs, 2.2)


def test_nodeset_from_last_point():
    ns = o.last_point_nodeset(read_case("settle_small_ascii_raw.txt"))
    lines = ns.splitlines()
    assert ".nodeset v(vb)=1.02292" in lines          # last point, not the first
    assert ".nodeset v(xcmp.p)=2.2" in lines
    assert not any("#" in l for l in lines)           # no device-internal nodes, no currents
    assert len(lines) == 2


def test_nodeset_truncated_raw_fails():
    with pytest.raises(o.BenchError):
        o.last_point_nodeset(read_case("settle_truncated_ascii_raw.txt"))


def test_bandgap_ic_keeps_only_bandgap_nets():
    ns = "\n".join([".nodeset v(vb)=1.02", ".nodeset v(xloop.nb)=0.5",
                    ".nodeset v(xcmp.p)=2.2", ".nodeset v(inp)=1.02"])
    ic = o.bandgap_ic(ns).splitlines()
    assert ic == [".ic v(vb)=1.02", ".ic v(xloop.nb)=0.5"]


# ---- threshold and search logic ------------------------------------------------------

def comparator_model(vos_mv, step_mv=1.0, half=True):
    """Ideal decision of the interfaces' convention: out = 1 when
    vdiff + Vos + s*(k + calb/2)*step > 0."""
    def decide(vdiff_mv, code=0, trs=0, calb=0):
        s = 1 if trs else -1
        return int(vdiff_mv + vos_mv + s * (code + (0.5 if (calb and half) else 0.0)) * step_mv > 0)
    return decide


def test_bisection_known_answer_both_signs():
    for vos in (3.21, -7.77):
        d = comparator_model(vos)
        th = o.bisect_threshold(lambda v: d(v), -64.0, 64.0, 0.0625)
        assert th == pytest.approx(-vos, abs=0.0625)


def test_bisection_out_of_span_fails():
    d = comparator_model(80.0)                          # threshold at -80 mV
    with pytest.raises(o.BenchError):
        o.bisect_threshold(lambda v: d(v), -64.0, 64.0, 0.0625)
    d = comparator_model(-80.0)
    with pytest.raises(o.BenchError):
        o.bisect_threshold(lambda v: d(v), -64.0, 64.0, 0.0625)


def test_bisection_inverted_polarity_fails():
    d = comparator_model(0.5)
    with pytest.raises(o.BenchError):                   # a comparator that decides backwards
        o.bisect_threshold(lambda v: 1 - d(v), -10.0, 10.0, 0.0625)


def test_trim_search_positive_offset():
    d = comparator_model(5.3)
    code, trs = o.trim_search(lambda c, s: d(0.0, code=c, trs=s))
    assert (code, trs) == (5, 0)
    assert o.signed_code(code, trs) == -5


def test_trim_search_negative_offset():
    d = comparator_model(-7.6)
    code, trs = o.trim_search(lambda c, s: d(0.0, code=c, trs=s))
    assert (code, trs) == (7, 1)
    assert o.signed_code(code, trs) == 7


def test_residual_within_half_step_and_step_known_answer():
    step = 1.1
    for vos in (5.3, -7.6, 0.2, -30.0):
        d = comparator_model(vos, step)
        code, trs = o.trim_search(lambda c, s: d(0.0, code=c, trs=s))
        th_raw = o.bisect_threshold(lambda v: d(v), -64, 64, 0.01)
        th_res = o.bisect_threshold(lambda v: d(v, code=code, trs=trs, calb=1), -10, 10, 0.01)
        raw, res = -th_raw, -th_res
        assert abs(res) <= 0.5 * step + 0.02
        assert o.step_from(raw, res, code, trs) == pytest.approx(step, rel=0.05)


def test_step_from_known_answer():
    assert o.step_from(-3.0, 0.2, 3, 1) == pytest.approx(3.2 / 3.5)
    assert o.step_from(3.0, -0.2, 3, 0) == pytest.approx(3.2 / 3.5)


def test_worst_decision_both_orders():
    a, b = 5e-6 + 10.6e-6, 5e-6 + 14.8e-6
    assert o.worst_decision_us([a, b]) == pytest.approx(14.8)
    assert o.worst_decision_us([b, a]) == pytest.approx(14.8)
    with pytest.raises(o.BenchError):
        o.worst_decision_us([])


# ---- direct step, planted case, mismatch draw -------------------------------------------

def test_direct_step_known_answer():
    # trs = 0: code 4 moves the offset by -4 steps
    assert o.direct_step(-0.21, -0.21 - 4 * 1.3) == pytest.approx(1.3)
    assert o.direct_step(0.5, 0.5 - 8 * 1.1, code=8) == pytest.approx(1.1)
    # a trim that moved the wrong way gives a negative step, never a positive one
    assert o.direct_step(-0.2, 5.0) < 0
    with pytest.raises(ValueError):
        o.direct_step(0.0, -1.0, code=0)


def test_planted_offset_known_answer():
    assert o.planted_offset(4.95, 1.2, -0.3) == pytest.approx(4.95 * 1.2 + 0.3)
    assert o.planted_offset(-4.95, 1.2, 0.3) == pytest.approx(-4.95 * 1.2 - 0.3)
    with pytest.raises(o.BenchError):
        o.planted_offset(4.95, -1.2, 0.0)


def test_planted_steps_from_env():
    assert o.planted_steps_from_env({}) is None
    assert o.planted_steps_from_env({"OFFSET_PLANTED_STEPS": ""}) is None
    assert o.planted_steps_from_env({"OFFSET_PLANTED_STEPS": "4.95"}) == pytest.approx(4.95)
    for bad in ("4,95", "x", "nan", "40"):
        with pytest.raises(o.BenchError):
            o.planted_steps_from_env({"OFFSET_PLANTED_STEPS": bad})


def test_planted_case_residual_half_unit_after_search():
    """+4.95 steps with the half unit switched in after the search: code -4 and a
    residual of 0.45 step; with the half unit on during the search as well, 0.95 step
    would be left (the design review's case)."""
    step = 1.2
    d = comparator_model(4.95 * step, step)
    code, trs = o.trim_search(lambda c, s: d(0.0, code=c, trs=s))
    assert o.signed_code(code, trs) == -4
    res = -o.bisect_threshold(lambda v: d(v, code=code, trs=trs, calb=1), -10, 10, 0.01)
    assert res / step == pytest.approx(0.45, abs=0.02)


def test_mismatch_draw_read_and_missing():
    figs = o.parse_figures(read_case("offset_decision_mm.log"))
    assert o.mismatch_draw(figs, "dec") == pytest.approx(8.4263e-04)
    figs = o.parse_figures(read_case("decision_ok.log"))        # no probe line
    with pytest.raises(o.BenchError):
        o.mismatch_draw(figs, "dec")


# ---- widening search -------------------------------------------------------------------

def counting(decide):
    calls = []

    def d(v):
        calls.append(v)
        return decide(v)
    return d, calls


def test_search_inside_start_span_known_answer():
    for vos in (3.21, -7.77):                  # threshold -3.21 and +7.77 mV
        d, calls = counting(comparator_model(vos))
        th, lo, hi = o.search_threshold(d, -8.0, 8.0, 0.0625, -64.0, 64.0)
        assert th == pytest.approx(-vos, abs=0.0313)
        assert (lo, hi) == (-8.0, 8.0)          # the polarity ends
        assert calls[:2] == [-8.0, 8.0]
        assert len(calls) == 2 + 8              # 16 mV to 1/16 mV: eight halvings


def test_search_widens_below_and_above():
    d, calls = counting(comparator_model(20.0))     # threshold at -20 mV
    th, lo, hi = o.search_threshold(d, -8.0, 8.0, 0.0625, -64.0, 64.0)
    assert th == pytest.approx(-20.0, abs=0.0313)
    assert calls[:2] == [-8.0, -40.0]               # 1 at -8: the span moves down
    assert (lo, hi) == (-40.0, -8.0)
    d, calls = counting(comparator_model(-50.0))    # threshold at +50 mV
    th, lo, hi = o.search_threshold(d, -8.0, 8.0, 0.0625, -64.0, 64.0)
    assert th == pytest.approx(50.0, abs=0.0313)
    assert calls[:4] == [-8.0, 8.0, 40.0, 64.0]     # widened up, clamped at the ceiling
    assert (lo, hi) == (40.0, 64.0)


def test_search_outside_whole_span_fails():
    for vos in (70.0, -70.0):
        with pytest.raises(o.BenchError):
            o.search_threshold(comparator_model(vos), -8.0, 8.0, 0.0625, -64.0, 64.0)
    inverted = comparator_model(0.3)
    with pytest.raises(o.BenchError):               # decides backwards: 1 everywhere below
        o.search_threshold(lambda v: 1 - inverted(v), -1.0, 1.0, 0.0625, -10.0, 10.0)


# ---- the search run's records and their replay -------------------------------------------

def record_line(n, vd, code, trs, calb, cal, en85, plant, d, mm=0.0, vb=1.0229, t=13.2e-6,
                vdd=2.2, fails=0, ext=0):
    """A record as the search run's echo prints it (six digits, stimuli in two parts)."""
    uv = int(math.floor(vd * 1000))
    pu = int(math.floor(plant * 1000))
    out, outb = (vdd, 5e-7) if d else (1e-6, vdd)
    vinp = vb + (0.0 if cal else vd * 1e-3)
    f = {"vd_uv": uv, "vd_fr": "%.6g" % (vd * 1000 - uv), "code": code, "trs": trs,
         "calb": calb, "cal": cal, "en85": en85, "pl_uv": pu,
         "pl_fr": "%.6g" % (plant * 1000 - pu), "out": "%.6g" % out, "outb": "%.6g" % outb,
         "vld": vdd, "vb": vb, "vb0": vb, "vinp": "%.6g" % vinp, "vinn": vb,
         "t": "%.6g" % t, "mm": "%.6g" % mm, "fails": fails, "ext": ext, "d": d}
    return "offset_dec %d " % n + " ".join("%s=%s" % kv for kv in f.items())


class Recorder:
    """Stands in for Replay: decides with a model and writes the records."""

    def __init__(self, model, mm=0.0):
        self.model, self.mm = model, mm
        self.lines = []
        self.planted_mv = 0.0

    def decide(self, vdiff_mv, code=0, trs=0, calb=0, cal=0, en85=1):
        # in calibration both inputs sit at VREF: the tap's stimulus does not reach them
        d = self.model(0.0 if cal else vdiff_mv, code=code, trs=trs, calb=calb)
        self.lines.append(record_line(len(self.lines) + 1, vdiff_mv, code, trs, calb, cal,
                                      en85, self.planted_mv, d, mm=self.mm))
        return d


def planted_model(vos_mv, step_mv, rec):
    """comparator_model with the recorder's planted source added to the offset."""
    base = comparator_model(vos_mv, step_mv)
    return lambda v, **k: base(v + rec.planted_mv, **k)


def test_parse_records_known_answer():
    recs = o.parse_records(read_case("offset_search_records.log"))
    assert len(recs) == 3
    assert recs[0]["vd"] == pytest.approx(-8.0) and recs[1]["vd"] == pytest.approx(8.0)
    assert recs[2]["vd"] == pytest.approx(0.0)
    assert [r["d"] for r in recs] == [0, 1, 1]
    assert recs[0]["t"] == pytest.approx(1.30696e-05)
    assert recs[0]["mm"] == pytest.approx(-0.00237227)
    assert recs[0]["plant"] == 0.0 and recs[0]["en85"] == 1
    assert o.read_decision(o.record_figures(recs[0]), 2.2) == 0
    assert o.read_decision(o.record_figures(recs[1]), 2.2) == 1


def test_parse_records_stimulus_in_two_parts():
    rec = o.parse_records(record_line(1, -0.0625, 0, 0, 0, 0, 1, 0.0, 0))[0]
    assert rec["vd"] == pytest.approx(-0.0625, abs=1e-9)     # -63 uV + 0.5 uV
    rec = o.parse_records(record_line(1, 4.3046875, 4, 0, 0, 0, 1, 5.94321987, 1))[0]
    assert rec["vd"] == pytest.approx(4.3046875, abs=1e-8)
    assert rec["plant"] == pytest.approx(5.94321987, abs=1e-8)


def test_parse_records_garbled_fails():
    good = record_line(1, 1.0, 0, 0, 0, 0, 1, 0.0, 1)
    bad = [good.replace(" t=1.32e-05", " t="),            # a measure that failed
           good.replace(" mm=0", ""),                    # a field missing
           good.replace(" d=1", " d=1 d=1"),             # twice
           good.replace(" ext=0", " ext=0 x=3"),         # unknown
           good.replace("vd_fr=0", "vd_fr=1.5"),         # not a fraction
           good.replace("offset_dec 1", "offset_dec 2"),  # out of sequence
           good.replace("offset_dec 1", "offset_dec")]
    for text in bad:
        with pytest.raises(o.BenchError):
            o.parse_records(text)
    assert o.parse_records("no records here\n") == []


def replay_of(lines, mm=0.0, vdd=2.2):
    return o.Replay(o.parse_records("\n".join(lines) + "\n"), vdd, mm, 1.0229)


def test_replay_round_trip_known_answer():
    for vos, step in ((3.3, 1.07), (-5.6, 0.93), (21.0, 1.2)):
        rec = Recorder(comparator_model(vos, step), mm=1.5e-3)
        fig = o.replay_search(rec)
        rp = replay_of(rec.lines, mm=1.5e-3)
        again = o.replay_search(rp)
        rp.finish()
        assert again == fig
        assert fig["raw"] == pytest.approx(vos, abs=0.0626)
        assert fig["step"] is None          # the direct step is the planted case's only
        assert abs(fig["res"]) <= 0.5 * step + 0.07
        assert fig["pol_lo"] < fig["pol_hi"]
        assert rp.count == len(rec.lines)
    # +-8 mV and +-1 mV of residual at 1/8 mV, and the 6 of the search
    rec = Recorder(comparator_model(3.3, 1.07))
    o.replay_search(rec)
    assert len(rec.lines) == 9 + 6 + 6
    # the planted case adds the direct step: 4 mV of span at 1/8 mV
    rec = Recorder(None)
    rec.model = planted_model(-0.4, 1.1, rec)
    fig = o.replay_search(rec, planted_steps=4.95)
    assert fig["step"] == pytest.approx(1.1, abs=0.032)
    assert len(rec.lines) == 9 + 7 + 6 + 6


def test_replay_planted_case():
    step = 1.1
    rec = Recorder(None)
    rec.model = planted_model(-0.4, step, rec)
    fig = o.replay_search(rec, planted_steps=4.95)
    assert fig["planted_mv"] == pytest.approx(4.95 * step + 0.4, abs=0.1)
    assert o.signed_code(fig["code"], fig["trs"]) == -4
    assert fig["res"] / step == pytest.approx(0.45, abs=0.06)
    rp = replay_of(rec.lines)
    assert o.replay_search(rp, planted_steps=4.95) == fig
    rp.finish()
    rp = replay_of(rec.lines)                  # another planted value than the run's
    with pytest.raises(o.BenchError):
        o.replay_search(rp, planted_steps=4.0)


def test_replay_rejects_what_the_search_did_not_ask_for():
    rec = Recorder(comparator_model(3.3, 1.07), mm=1.5e-3)
    o.replay_search(rec)
    lines = rec.lines
    with pytest.raises(o.BenchError):          # another mismatch draw than the start-up's
        o.replay_search(replay_of(lines, mm=1.4e-3))
    wrong = list(lines)
    wrong[3] = wrong[3].replace("vd_uv=", "vd_uv=1")     # another stimulus
    with pytest.raises(o.BenchError):
        o.replay_search(replay_of(wrong, mm=1.5e-3))
    with pytest.raises(o.BenchError):          # the run stopped early
        o.replay_search(replay_of(lines[:-1], mm=1.5e-3))
    rp = replay_of(lines + [record_line(len(lines) + 1, 0.0, 0, 0, 0, 0, 1, 0.0, 1,
                                        mm=1.5e-3)], mm=1.5e-3)
    o.replay_search(rp)
    with pytest.raises(o.BenchError):          # more decisions than the search made
        rp.finish()


def test_replay_rejects_inconsistent_decision():
    line = record_line(1, -8.0, 0, 0, 0, 0, 1, 0.0, 0)
    with pytest.raises(o.BenchError):          # the run's d against its own levels
        replay_of([line.replace(" d=0", " d=1")]).decide(-8.0)
    with pytest.raises(o.BenchError):          # the stimulus never reached the inputs
        replay_of([line.replace("vinp=1.0149", "vinp=1.0229")]).decide(-8.0)
    with pytest.raises(o.BenchError):          # undecided
        replay_of([line.replace("out=1e-06", "out=1.1")]).decide(-8.0)
    with pytest.raises(o.BenchError):          # vld never rose
        replay_of([line.replace("t=1.32e-05", "t=-1")]).decide(-8.0)
    with pytest.raises(o.BenchError):          # VREF away from the settled one
        replay_of([line.replace("vb0=1.0229", "vb0=1.0300")]).decide(-8.0)
    assert replay_of([line]).decide(-8.0) == 0


# ---- the decks -----------------------------------------------------------------------------

def test_comparator_block_in_one_place():
    t = "\n".join(o.comparator_block())
    assert "Xmux t85 ct105 vb inp inn en85 en85b en105 en105b cal calb_m trk trkb vdd 0 tapmux" in t
    assert "Xcg clk ce trk trkb vdd 0 clkgen" in t
    assert "Xcmp inp inn ce clkb" in t and "Vplant" not in t
    assert "pulse(0 {vdd} 5e-06 2u 2u 48u 100u)" in t
    t = "\n".join(o.comparator_block(planted=True))
    assert "Xcmp inpc inn ce clkb" in t and "Vplant inpc inp dc 0" in t
    assert "Vclk clks 0 dc 0" in "\n".join(o.comparator_block(settle=True))


def test_settle_deck():
    t = o.settle_deck("h.spice", "n.spice")
    assert ".include h.spice" in t and ".include n.spice" in t
    assert "tran 1u 0.0015 0.001495 1u" in t           # the largest step given
    assert "@n.xcmp.xm1.nsg13_hv_nmos[delvto]" in t and 'echo "mm_pair = ' in t
    assert "Vcalb_m calb_m_s 0 pwl(0 0 10u {vdd})" in t and "Vtr0 tr0_s 0 dc 0" in t


def test_search_deck():
    t = o.search_deck("h.spice", "n.spice", 2.2, ".nodeset v(vb)=1.02", None)
    assert ".ic v(vb)=1.02" in t and ".nodeset v(out)=0" in t
    assert "compose abstols values 1e-12 1e-15 1e-15" in t      # the defaults first
    assert "compose tmaxs values 5e-08 5e-08 1e-08" in t
    assert t.count('echo "offset_dec') == 4    # raw, d0, search bits, residual
    assert "alter vdiff dc = cv" in t and "alter vtr4 dc = cv" in t
    assert "let cv = 2.2 * (floor(code / 16) - 2 * floor(code / 32))" in t
    assert "Vplant" not in t and "stepv + thr" not in t
    assert t.count(".control") == 1 and t.rstrip().endswith(".end")
    # every while and if is closed
    opened = len(re.findall(r"^\s*(while|if)\b", t, re.M))
    assert opened == len(re.findall(r"^\s*end\s*$", t, re.M))
    tp = o.search_deck("h.spice", "n.spice", 2.2, ".nodeset v(vb)=1.02", 4.95)
    assert "Vplant inpc inp dc 0" in tp and "let plant = 4.95 * stepv + thr" in tp
    assert tp.count('echo "offset_dec') == 5   # raw, the direct step, d0, search bits, residual
