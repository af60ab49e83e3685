"""Tests of the offset bench's measurement code (no simulator needed)."""
import os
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


# ---- the deck ------------------------------------------------------------------------

def test_deck_controls():
    t = o.deck_text("h.spice", "n.spice", -2.5, 5, 1, 1, 0, 1)
    assert "Vdiff tsrc tref dc -2.500000m" in t
    assert "Vtr0 tr0_s 0 dc {vdd}" in t and "Vtr1 tr1_s 0 dc 0" in t
    assert "Vtr2 tr2_s 0 dc {vdd}" in t and "Vtr4 tr4_s 0 dc 0" in t
    assert "Vtrs trs_s 0 dc {vdd}" in t and "Vcalb calb_s 0 dc {vdd}" in t
    assert "Ven85 en85_s 0 dc {vdd}" in t and "Ven85b en85b_s 0 dc 0" in t
    assert "Vcal cal_s 0 dc 0" in t and "Vcalb_m calb_m_s 0 dc {vdd}" in t
    assert ".include h.spice" in t and ".include n.spice" in t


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


def test_deck_planted_source():
    t = o.deck_text("h.spice", "n.spice", 0.0, 0, 0, 0, 1, 0, planted_mv=5.94)
    assert "Vplant inpc inp dc 5.940000m" in t
    assert "Xcmp inpc inn clk" in t
    t = o.deck_text("h.spice", "n.spice", 0.0, 0, 0, 0, 1, 0)
    assert "Vplant" not in t and "Xcmp inp inn clk" in t


def test_decks_print_mismatch_draw():
    for settle in (False, True):
        t = o.deck_text("h.spice", "n.spice", 0.0, 0, 0, 0, 1, 0, settle=settle)
        assert "@n.xcmp.xm1.nsg13_hv_nmos[delvto]" in t and 'echo "mm_pair = ' in t


def test_mismatch_draw_read_and_missing():
    figs = o.parse_figures(read_case("offset_decision_mm.log"))
    assert o.mismatch_draw(figs, "dec") == pytest.approx(8.4263e-04)
    figs = o.parse_figures(read_case("decision_ok.log"))        # no probe line
    with pytest.raises(o.BenchError):
        o.mismatch_draw(figs, "dec")


def test_deck_attempts():
    t0 = o.deck_text("h.spice", "n.spice", 0.0, 0, 0, 0, 1, 0)
    t1 = o.deck_text("h.spice", "n.spice", 0.0, 0, 0, 0, 1, 0, attempt=1)
    t2 = o.deck_text("h.spice", "n.spice", 0.0, 0, 0, 0, 1, 0, attempt=2)
    assert ".option abstol=1e-15 chgtol=1e-16" in t0 and "tran 0.1u 5.5e-05 0 50n" in t0
    assert "abstol" not in t1
    assert ".option abstol=1e-15" in t2 and "tran 0.1u 5.5e-05 0 10n" in t2
