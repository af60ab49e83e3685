"""Tests of the untrimmed trip spread's measurement code (no simulator needed)."""
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import trip_mismatch as t  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def tempco_text(c85, s85, c105, s105):
    return ("info: dc points 126\n"
            f"v_tap85_zero_c = {c85}\nv_tap105_zero_c = {c105}\n"
            f"v_tap85_slope_mv_c = {s85}\nv_tap105_slope_mv_c = {s105}\n")


def make_runs(root, samples):
    """samples: list of (tempco text, offset text); folders as signoff sim leaves them."""
    tdir = os.path.join(root, "tempco")
    odir = os.path.join(root, "offset")
    for k, (ttext, otext) in enumerate(samples, start=1):
        for d, name, text in ((tdir, "run.log", ttext), (odir, "command.log", otext)):
            if text is None:
                continue
            os.makedirs(os.path.join(d, f"typ_sample_{k}"), exist_ok=True)
            with open(os.path.join(d, f"typ_sample_{k}", name), "w") as f:
                f.write(text)
    return tdir, odir


# ---- the trip from crossing, slope and residual ----------------------------------------

def test_trip_known_answer_and_sign():
    # cmp = 1 where v(tap) - VREF + Vos > 0: a +0.6 mV offset says hot 0.2 C early at 3 mV/C
    assert t.trip_c(84.0, 3.0, 0.6) == pytest.approx(83.8, abs=1e-12)
    assert t.trip_c(84.0, 3.0, -0.6) == pytest.approx(84.2, abs=1e-12)
    # a factor of 2 in the slope or the residual would give 83.6 or 83.9
    assert abs(t.trip_c(84.0, 3.0, 0.6) - 83.6) > 0.1
    assert abs(t.trip_c(84.0, 3.0, 0.6) - 83.9) > 0.05


def test_trip_slope_not_positive_fails():
    with pytest.raises(t.TripError):
        t.trip_c(84.0, 0.0, 0.1)
    with pytest.raises(t.TripError):
        t.trip_c(84.0, -3.0, 0.1)


def test_mean_sigma_known_answer():
    m, s = t.mean_sigma([1.0, 2.0, 3.0])
    assert m == pytest.approx(2.0)
    assert s == pytest.approx(1.0)        # n - 1: the population form would give 0.816
    m, s = t.mean_sigma([84.0, 86.0])
    assert s == pytest.approx(math.sqrt(2.0))
    with pytest.raises(t.TripError):
        t.mean_sigma([84.0])


def test_worst_both_orders():
    # farthest from the setting, below or above, whichever order the samples come in
    assert t.worst([86.0, 83.5], 85) == (1, 83.5)
    assert t.worst([83.5, 86.0], 85) == (0, 83.5)
    assert t.worst([84.0, 86.5], 85) == (1, 86.5)
    assert t.worst([86.5, 84.0], 85) == (0, 86.5)
    assert t.worst([104.0, 107.0], 105) == (1, 107.0)
    assert t.worst([107.0, 104.0], 105) == (0, 107.0)


# ---- reading the runs ----------------------------------------------------------------------

def test_read_tempco_case():
    figs = t.read_tempco(read_case("trip_mm_tempco.log"), "case")
    assert figs["v_tap85_zero_c"] == pytest.approx(82.305)
    assert figs["v_tap105_zero_c"] == pytest.approx(102.285)
    assert figs["v_tap85_slope_mv_c"] == pytest.approx(3.05042)
    assert figs["v_tap105_slope_mv_c"] == pytest.approx(2.91465)


def test_read_offset_case():
    assert t.read_offset(read_case("trip_mm_offset.log"), "case") == pytest.approx(0.1562)


def test_failed_tempco_run_fails():
    with pytest.raises(t.TripError, match="error"):
        t.read_tempco(read_case("trip_mm_tempco_failed.log"), "case")


@pytest.mark.parametrize("text, what", [
    (tempco_text(82.3, 3.05, 102.3, 2.91).replace("v_tap105_slope_mv_c = 2.91\n", ""), "no v_tap105"),
    (tempco_text(82.3, 3.05, 102.3, "2.9x1"), "not a number"),
    (tempco_text(82.3, 3.05, 102.3, "nan"), "not finite"),
    (tempco_text(82.3, 3.05, 102.3, 2.91) + "v_tap85_zero_c = 82.3\n", "twice"),
    (tempco_text(-1, 0, 102.3, 2.91), "no crossing"),
    (tempco_text(82.3, 0, 102.3, 2.91), "not positive"),
    ("", "no v_tap85"),
])
def test_garbled_tempco_fails(text, what):
    with pytest.raises(t.TripError, match=what):
        t.read_tempco(text, "case")


def test_garbled_offset_fails():
    with pytest.raises(t.TripError, match="not a number"):
        t.read_offset("trimmed_signed_mv = 0.1.5\n", "case")
    with pytest.raises(t.TripError, match="no trimmed_signed_mv"):
        t.read_offset("trimmed_mv = 0.15\n", "case")


# ---- the whole report, from run folders --------------------------------------------------

def test_collect_and_report_known_answer(tmp_path):
    runs = [
        (tempco_text(84.0, 3.0, 104.0, 2.5), "trimmed_signed_mv = 0.6\n"),    # 83.8, 103.76
        (tempco_text(86.0, 3.0, 106.0, 2.5), "trimmed_signed_mv = -0.3\n"),   # 86.1, 106.12
    ]
    tdir, odir = make_runs(str(tmp_path), runs)
    doc = str(tmp_path / "trip.md")
    assert t.main(["--samples", "2", "--tempco", tdir, "--offset", odir, "--doc", doc,
                   "--date", "2026-12-25"]) == 0
    rows = t.collect(tdir, odir, 2)
    assert rows[0]["trip85"] == pytest.approx(83.8)
    assert rows[0]["trip105"] == pytest.approx(103.76)
    assert rows[1]["trip85"] == pytest.approx(86.1)
    assert rows[1]["trip105"] == pytest.approx(106.12)
    s = t.summarise(rows)
    assert s[85]["trip"][0] == pytest.approx(84.95)
    assert s[85]["trip"][1] == pytest.approx(2.3 / math.sqrt(2))
    assert s[85]["cross"][1] == pytest.approx(2.0 / math.sqrt(2))
    assert s[85]["worst"] == (1, pytest.approx(83.8))       # 1.2 C below beats 1.1 C above
    assert s[105]["worst"] == (1, pytest.approx(103.76))    # 1.24 C below beats 1.12 C above
    text = open(doc).read()
    assert "2026-12-25" in text
    assert "schematic" in text


def test_worst_sample_in_report(tmp_path):
    # 83.8 is 1.2 C from 85, 86.1 is 1.1 C: the worst is sample 1, in either order
    a = (tempco_text(84.0, 3.0, 104.0, 2.5), "trimmed_signed_mv = 0.6\n")
    b = (tempco_text(86.0, 3.0, 106.0, 2.5), "trimmed_signed_mv = -0.3\n")
    for order, expect in (((a, b), 1), ((b, a), 2)):
        root = tmp_path / f"o{expect}"
        tdir, odir = make_runs(str(root), list(order))
        s = t.summarise(t.collect(tdir, odir, 2))
        assert s[85]["worst"][0] == expect
        assert s[85]["worst"][1] == pytest.approx(83.8)
        # at 105: 103.76 is 1.24 below, 106.12 is 1.12 above
        assert s[105]["worst"][1] == pytest.approx(103.76)


def test_missing_sample_fails(tmp_path):
    good = (tempco_text(84.0, 3.0, 104.0, 2.5), "trimmed_signed_mv = 0.6\n")
    tdir, odir = make_runs(str(tmp_path), [good, (good[0], None)])
    with pytest.raises(t.TripError, match="cannot read"):
        t.collect(tdir, odir, 2)
    with pytest.raises(t.TripError, match="cannot read"):
        t.collect(tdir, odir, 3)
    doc = str(tmp_path / "trip.md")
    assert t.main(["--samples", "2", "--tempco", tdir, "--offset", odir, "--doc", doc]) == 1
    assert not os.path.exists(doc)


def test_failed_sample_fails(tmp_path):
    good = (tempco_text(84.0, 3.0, 104.0, 2.5), "trimmed_signed_mv = 0.6\n")
    bad = (read_case("trip_mm_tempco_failed.log"), "trimmed_signed_mv = 0.1\n")
    tdir, odir = make_runs(str(tmp_path), [good, bad])
    with pytest.raises(t.TripError, match="error"):
        t.collect(tdir, odir, 2)


def test_run_mode_commands_and_folders(tmp_path, monkeypatch):
    # run mode: both benches through signoff sim into OUT/BENCH, read from
    # OUT/BENCH/spec/BENCH/typ_sample_K as signoff sim leaves them
    calls = []

    def fake_call(cmd):
        calls.append(cmd)
        bench, out = cmd[3], cmd[cmd.index("--out") + 1]
        for k in (1, 2):
            d = os.path.join(out, "spec", bench, f"typ_sample_{k}")
            os.makedirs(d)
            if bench == "tempco":
                text = tempco_text(84.0 + k, 3.0, 104.0 + k, 2.5)
                name = "run.log"
            else:
                text = "trimmed_signed_mv = 0.3\n"
                name = "command.log"
            with open(os.path.join(d, name), "w") as f:
                f.write(text)
        return 0

    monkeypatch.setattr(t.subprocess, "call", fake_call)
    doc = str(tmp_path / "trip.md")
    assert t.main(["--samples", "2", "--jobs", "3", "--out", str(tmp_path / "runs"),
                   "--doc", doc]) == 0
    assert [c[3] for c in calls] == ["tempco", "offset"]
    for c in calls:
        assert c[:3] == ["signoff", "sim", "signoff/trip_mismatch/witness_therm_trip_mismatch.toml"]
        assert c[c.index("--samples") + 1] == "2" and c[c.index("-j") + 1] == "3"
        assert c[c.index("--corner") + 1] == "typ"
    text = open(doc).read()
    assert "| 84.900 C | 104.880 C |" in text      # sample 1: 85.0 - 0.3 / 3.0, 105.0 - 0.3 / 2.5


def test_core_source_follows_the_configuration(tmp_path):
    # the report names the extracted core only where the configuration gives bg_core a layout,
    # and says which extraction
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[library]\ncells = ["bg_core"]\n\n[[cell]]\nname = "bg_core"\nlayout = "build/gds/bg_core.gds"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text('[library]\ncells = ["bg_core"]\nschematic = "cells/{cell}.spice"\n')
    reduced = tmp_path / "reduced.toml"
    reduced.write_text('[library]\ncells = ["bg_core"]\n\n[[cell]]\nname = "bg_core"\n'
                       'layout = "build/gds/bg_core.gds"\nextracted = "build/reduced/bg_core.spice"\n')
    assert "Magic's full extraction" in t.core_source(str(drawn))
    assert "build/reduced/bg_core.spice" in t.core_source(str(reduced))
    assert "share one mismatch draw" in t.core_source(str(reduced))
    assert t.core_source(str(plain)).startswith("Schematic")
    with pytest.raises(FileNotFoundError):
        t.core_source(str(tmp_path / "missing.toml"))
