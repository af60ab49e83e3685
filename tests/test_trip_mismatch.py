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
                   "--date", "2026-12-25", "--families", "0"]) == 0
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
    assert t.main(["--samples", "2", "--tempco", tdir, "--offset", odir, "--doc", doc,
                   "--families", "0"]) == 1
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
                   "--doc", doc, "--families", "0"]) == 0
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


# ---- the split by mismatch family -------------------------------------------------------

DECK = """* run at tt, 2.2 V, 27 C
.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/models/cornerMOShv.lib mos_tt_mismatch
.lib /pdk/models/cornerRES.lib res_typ_mismatch
.lib /pdk/models/cornerCAP.lib cap_typ_mismatch
.lib /pdk/models/cornerHBT.lib hbt_typ_mismatch
.lib /pdk/models/cornerDIO.lib dio_tt
.include cells.spice
xcore c1 c2 vb e tt t85 t105 ra rb vdd 0 bg_core
"""


def lib_sections(deck):
    return {line.split()[1].rsplit("/", 1)[1]: line.split()[2]
            for line in deck.splitlines() if line.startswith(".lib")}


def test_family_deck_keeps_one_family():
    hbt = lib_sections(t.family_deck(DECK, ("cornerHBT.lib",)))
    assert hbt == {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt", "cornerRES.lib": "res_typ",
                   "cornerCAP.lib": "cap_typ", "cornerHBT.lib": "hbt_typ_mismatch",
                   "cornerDIO.lib": "dio_tt"}
    mos = lib_sections(t.family_deck(DECK, ("cornerMOSlv.lib", "cornerMOShv.lib")))
    assert mos["cornerMOSlv.lib"] == mos["cornerMOShv.lib"] == "mos_tt_mismatch"
    assert mos["cornerHBT.lib"] == "hbt_typ" and mos["cornerCAP.lib"] == "cap_typ"
    res = t.family_deck(DECK, ("cornerRES.lib",))
    assert lib_sections(res)["cornerRES.lib"] == "res_typ_mismatch"
    # every other line as it was
    assert [l for l in res.splitlines() if not l.startswith(".lib")] == \
        [l for l in DECK.splitlines() if not l.startswith(".lib")]


def test_family_deck_garbled_fails():
    no_hbt = DECK.replace("hbt_typ_mismatch", "hbt_typ")
    with pytest.raises(t.TripError, match="no mismatch section of cornerHBT.lib"):
        t.family_deck(no_hbt, ("cornerHBT.lib",))
    only_hbt = "\n".join(l for l in DECK.splitlines() if "mismatch" not in l or "HBT" in l)
    with pytest.raises(t.TripError, match="no other library"):
        t.family_deck(only_hbt, ("cornerHBT.lib",))
    with pytest.raises(t.TripError, match="no mismatch section"):
        t.family_deck("", ("cornerRES.lib",))


def write_family_logs(root, crossings):
    """crossings: {family: [(c85, c105), ...]} as tempco logs in the family folders."""
    for family, pairs in crossings.items():
        for k, (c85, c105) in enumerate(pairs, start=1):
            d = t.family_dir(root, family, k)
            os.makedirs(d, exist_ok=True)
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write(tempco_text(c85, 3.0, c105, 2.9))


def test_collect_families_known_answer(tmp_path):
    root = str(tmp_path / "families")
    write_family_logs(root, {"hbt": [(83.0, 104.0), (87.0, 106.0)],
                             "mos": [(85.5, 105.5), (84.5, 104.5)],
                             "res": [(85.1, 105.2), (84.9, 104.8)]})
    f = t.collect_families(root, 2)
    assert f["hbt"][85] == (pytest.approx(85.0), pytest.approx(4 / math.sqrt(2)))
    assert f["hbt"][105][1] == pytest.approx(2 / math.sqrt(2))
    assert f["mos"][85][1] == pytest.approx(1 / math.sqrt(2))
    assert f["res"][105][1] == pytest.approx(0.4 / math.sqrt(2))


def test_collect_families_missing_fails(tmp_path):
    root = str(tmp_path / "families")
    write_family_logs(root, {"hbt": [(83.0, 104.0), (87.0, 106.0)], "mos": [(85.5, 105.5)],
                             "res": [(85.1, 105.2), (84.9, 104.8)]})
    with pytest.raises(t.TripError, match="cannot read"):
        t.collect_families(root, 2)


def test_run_mode_with_families(tmp_path, monkeypatch):
    # tempco through signoff sim; its decks run again in plain ngspice in OUT/families/FAMILY,
    # each with one family's mismatch; the report holds the split
    calls = []
    shifts = {"hbt": 2.0, "mos": 1.0, "res": 0.2}

    def fake_call(cmd, cwd=None, stdout=None, stderr=None):
        calls.append((cmd, cwd))
        if cmd[0] == "ngspice":
            deck = open(os.path.join(cwd, "run.sp")).read()
            assert os.path.exists(os.path.join(cwd, ".spiceinit"))
            assert os.path.exists(os.path.join(cwd, "cells.spice"))
            family = os.path.basename(os.path.dirname(cwd))
            k = int(cwd.rsplit("_", 1)[1])
            kept = [sec for sec in lib_sections(deck).values() if sec.endswith("_mismatch")]
            assert kept == {"hbt": ["hbt_typ_mismatch"], "mos": ["mos_tt_mismatch"] * 2,
                            "res": ["res_typ_mismatch"]}[family]
            assert cwd in deck and "/spec/tempco/" not in deck
            d = shifts[family] * (1 if k == 1 else -1)
            stdout.write(tempco_text(85.0 + d, 3.0, 105.0 + d, 2.9))
            return 0
        bench, out = cmd[3], cmd[cmd.index("--out") + 1]
        os.makedirs(os.path.join(out, "spice"), exist_ok=True)
        with open(os.path.join(out, "spice", ".spiceinit"), "w") as f:
            f.write("set num_threads=1\n")
        for k in (1, 2):
            d = os.path.join(out, "spec", bench, f"typ_sample_{k}")
            os.makedirs(d)
            if bench == "tempco":
                with open(os.path.join(d, "run.log"), "w") as f:
                    f.write(tempco_text(84.0 + k, 3.0, 104.0 + k, 2.5))
                with open(os.path.join(d, "run.sp"), "w") as f:
                    f.write(DECK + f"wrdata {d}/walk.txt v(vb)\n")
                with open(os.path.join(d, "cells.spice"), "w") as f:
                    f.write("* cells\n")
            else:
                with open(os.path.join(d, "command.log"), "w") as f:
                    f.write("trimmed_signed_mv = 0.3\n")
        return 0

    monkeypatch.setattr(t.subprocess, "call", fake_call)
    doc = str(tmp_path / "trip.md")
    out = str(tmp_path / "runs")
    assert t.main(["--samples", "2", "--jobs", "2", "--out", out, "--doc", doc,
                   "--families", "2"]) == 0
    assert [c[0][3] for c in calls if c[0][0] == "signoff"] == ["tempco", "offset"]
    assert len([c for c in calls if c[0][0] == "ngspice"]) == 6
    text = open(doc).read()
    # hbt: 87 and 83, sigma 4 / sqrt(2) = 2.83; mos 1.41; res 0.28
    assert "| npn13G2 only (emitter area, 10% an instance) | 85.00 / 2.83 C | 105.00 / 2.83 C |" in text
    assert "| MOS devices only | 85.00 / 1.41 C |" in text
    assert "| rhigh only | 85.00 / 0.28 C |" in text
    assert "add in power to 3.17 / 3.17 C" in text
    # a failed family run fails the report
    def failing(cmd, cwd=None, stdout=None, stderr=None):
        if cmd[0] == "ngspice":
            return 1
        return fake_call(cmd, cwd, stdout, stderr)
    monkeypatch.setattr(t.subprocess, "call", failing)
    doc2 = str(tmp_path / "trip2.md")
    assert t.main(["--samples", "2", "--jobs", "2", "--out", str(tmp_path / "runs2"), "--doc", doc2,
                   "--families", "2"]) == 1
    assert not os.path.exists(doc2)


def test_families_options_checked(tmp_path):
    tdir, odir = make_runs(str(tmp_path), [
        (tempco_text(84.0, 3.0, 104.0, 2.5), "trimmed_signed_mv = 0.6\n"),
        (tempco_text(86.0, 3.0, 106.0, 2.5), "trimmed_signed_mv = -0.3\n")])
    doc = str(tmp_path / "trip.md")
    # reading mode needs the family folders, and no more family samples than samples
    assert t.main(["--samples", "2", "--tempco", tdir, "--offset", odir, "--doc", doc]) == 1
    assert t.main(["--samples", "2", "--tempco", tdir, "--offset", odir, "--doc", doc,
                   "--families", "3", "--families-dir", str(tmp_path)]) == 1
    assert not os.path.exists(doc)


def test_report_counts_samples_outside_the_limit(tmp_path):
    # 78.5 is 6.5 C below 85 (outside), 90.9 is 5.9 above (inside); at 105 both inside
    tdir, odir = make_runs(str(tmp_path), [
        (tempco_text(78.5, 3.0, 104.0, 2.5), "trimmed_signed_mv = 0\n"),
        (tempco_text(90.9, 3.0, 106.0, 2.5), "trimmed_signed_mv = 0\n")])
    s = t.summarise(t.collect(tdir, odir, 2))
    assert s[85]["outside"] == [1]
    assert s[105]["outside"] == []
    text = t.report(t.collect(tdir, odir, 2), s, [], "2026-12-26")
    assert "| samples outside 6 C of the setting | 1 | none |" in text
    assert "| mean from the setting; 3 sigma | -0.30 C; 26.30 C | +0.00 C; 4.24 C |" in text
