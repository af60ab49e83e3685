"""Tests of the datasheet plots' readers (scripts/datasheet_plots.py), and one run of the
whole script on small made-up folders (no simulator needed)."""
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_plots as dp  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


# ---- the offset bench's logs -------------------------------------------------------------

def test_offset_log_read_back_with_its_sign():
    f = dp.read_figures(case("ds_offset_sample.log"), ("raw_signed_mv", "trimmed_signed_mv"))
    assert f == {"raw_signed_mv": -8.1875, "trimmed_signed_mv": -0.4375}


def test_offset_log_positive_value(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("raw_mv = 2.8125\nraw_signed_mv = +2.8125\ntrimmed_signed_mv = 0.0625\n")
    f = dp.read_figures(p, ("raw_signed_mv", "trimmed_signed_mv"))
    assert f == {"raw_signed_mv": 2.8125, "trimmed_signed_mv": 0.0625}


def test_offset_log_garbled_line_fails():
    with pytest.raises(dp.PlotError, match=r"ds_offset_garbled.log:32: garbled line"):
        dp.read_figures(case("ds_offset_garbled.log"), ("raw_signed_mv", "trimmed_signed_mv"))


def test_offset_log_without_a_figure_fails():
    with pytest.raises(dp.PlotError, match="no trimmed_signed_mv"):
        dp.read_figures(case("ds_offset_no_trimmed.log"), ("raw_signed_mv", "trimmed_signed_mv"))


def test_offset_log_figure_twice_fails(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("raw_signed_mv = 1.0\nraw_signed_mv = 1.0\ntrimmed_signed_mv = 0.1\n")
    with pytest.raises(dp.PlotError, match="printed twice"):
        dp.read_figures(p, ("raw_signed_mv", "trimmed_signed_mv"))


def test_offset_log_missing_file_fails(tmp_path):
    with pytest.raises(dp.PlotError, match="command.log"):
        dp.read_figures(tmp_path / "command.log", ("raw_signed_mv",))


def offset_tree(root, samples=2):
    for corner in dp.CORNERS:
        for k in range(1, samples + 1):
            d = os.path.join(str(root), dp.OFFSET_DIR, "%s_sample_%d" % (corner, k))
            os.makedirs(d)
            shutil.copy(case("ds_offset_sample.log"), os.path.join(d, "command.log"))


def test_offset_folders_read_in_sample_order(tmp_path):
    offset_tree(tmp_path)
    write(str(tmp_path / dp.OFFSET_DIR / "slow_sample_2" / "command.log"),
          "raw_signed_mv = 3.5\ntrimmed_signed_mv = -0.125\n")
    out = dp.read_offsets(tmp_path)
    assert list(out["typ"][0]) == [-8.1875, -8.1875]
    assert list(out["slow"][0]) == [-8.1875, 3.5]
    assert list(out["slow"][1]) == [-0.4375, -0.125]


def test_offset_folder_without_its_log_fails(tmp_path):
    offset_tree(tmp_path)
    os.remove(str(tmp_path / dp.OFFSET_DIR / "fast_sample_2" / "command.log"))
    with pytest.raises(dp.PlotError, match="fast_sample_2/command.log"):
        dp.read_offsets(tmp_path)


def test_offset_folders_with_a_gap_fail(tmp_path):
    offset_tree(tmp_path, samples=3)
    shutil.rmtree(str(tmp_path / dp.OFFSET_DIR / "typ_sample_2"))
    with pytest.raises(dp.PlotError, match="missing 2"):
        dp.read_offsets(tmp_path)


def test_offset_corner_missing_fails(tmp_path):
    offset_tree(tmp_path)
    for k in (1, 2):
        shutil.rmtree(str(tmp_path / dp.OFFSET_DIR / ("slow_sample_%d" % k)))
    with pytest.raises(dp.PlotError, match="no slow_sample_K folders"):
        dp.read_offsets(tmp_path)


# ---- the trip-mismatch report ------------------------------------------------------------

def test_trip_report_read_back():
    r = dp.read_trip_report(case("ds_trip_report.md"))
    assert r["date"] == "2026-12-25"
    assert r["source"] == "extracted core (Magic's full extraction)"
    assert list(r["sample"]) == [1, 2, 3]
    assert list(r["trip85"]) == [84.236, 84.321, 83.495]
    assert list(r["trip105"]) == [102.692, 102.700, 101.990]


def test_trip_report_garbled_row_fails():
    with pytest.raises(dp.PlotError, match=r"ds_trip_report_garbled.md:13: garbled row"):
        dp.read_trip_report(case("ds_trip_report_garbled.md"))


def test_trip_report_without_its_table_fails():
    with pytest.raises(dp.PlotError, match="0 per-sample tables"):
        dp.read_trip_report(case("ds_trip_report_no_table.md"))


def test_trip_report_missing_file_fails(tmp_path):
    with pytest.raises(dp.PlotError, match="trip-mismatch.md"):
        dp.read_trip_report(tmp_path / "trip-mismatch.md")


def test_trip_report_samples_out_of_order_fail(tmp_path):
    with open(case("ds_trip_report.md")) as f:
        text = f.read()
    p = tmp_path / "r.md"
    p.write_text(text.replace("| 3 | 83.309", "| 4 | 83.309"))
    with pytest.raises(dp.PlotError, match="not 1..3 in order"):
        dp.read_trip_report(p)


def test_trip_report_without_a_source_fails(tmp_path):
    with open(case("ds_trip_report.md")) as f:
        text = f.read()
    p = tmp_path / "r.md"
    p.write_text(text.replace("bg_core from Magic's full extraction", "bg_core from somewhere"))
    with pytest.raises(dp.PlotError, match="source is not stated"):
        dp.read_trip_report(p)


# ---- the model's runs over mismatch (optional) -------------------------------------------

def test_model_trips_absent_is_none(tmp_path):
    assert dp.read_model_trips(tmp_path) is None
    os.makedirs(str(tmp_path / dp.MODEL_DIR / "typ"))       # the corner runs alone
    assert dp.read_model_trips(tmp_path) is None


def test_model_trips_read_back(tmp_path):
    for k in (1, 2):
        d = tmp_path / dp.MODEL_DIR / ("typ_sample_%d" % k)
        os.makedirs(str(d))
        shutil.copy(case("ds_model_sample.log"), str(d / "command.log"))
    t85, t105 = dp.read_model_trips(tmp_path)
    assert list(t85) == [85.643, 85.643] and list(t105) == [104.127, 104.127]


def test_model_trips_garbled_fails(tmp_path):
    d = tmp_path / dp.MODEL_DIR / "typ_sample_1"
    os.makedirs(str(d))
    (d / "command.log").write_text("t85_c = 85.6\nt105_c = nan\n")
    with pytest.raises(dp.PlotError, match="garbled line"):
        dp.read_model_trips(tmp_path)


# ---- the whole script on made-up folders -------------------------------------------------

def core_text(shift):
    t = np.arange(126.0)
    vb = 1.026 + 1e-6 * (t - 60.0) ** 2 * (1 + shift)
    cols = [vb, vb - 0.56 + 0.002 * t, vb - 0.51 + 0.002 * t,
            vb + 3.0e-3 * (t - 85.0 - shift), vb + 2.9e-3 * (t - 105.0 - shift),
            8e-9 + 0 * t, 1.7e-9 + 0 * t, -(9e-8 + 5e-10 * t)]
    assert len(cols) == len(dp.extract.CORE_PROBES)
    return "".join(" ".join("%.10e %.10e" % (ti, c[i]) for c in cols) + "\n"
                   for i, ti in enumerate(t))


def startup_text():
    rows = []
    for i in range(2201):
        t = i * 1e-6
        vb = 1.03 * min(1.0, t / 50e-6)
        ready = 1.2 if t >= 1.5e-3 else 0.0
        rows.append("%.6e %.8e %.6e %.8e\n" % (t, vb, t, ready))
    return "".join(rows)


def whole_tree(root):
    for i, corner in enumerate(dp.CORNERS):
        write(os.path.join(root, dp.CORE_FILE.format(corner=corner)), core_text(0.5 * i))
        write(os.path.join(root, dp.STARTUP_FILE.format(corner=corner)), startup_text())
    offset_tree(root)


def test_all_five_plots_written(tmp_path):
    import matplotlib.image
    whole_tree(str(tmp_path / "signoff"))
    paths = dp.make_all(str(tmp_path / "signoff"), case("ds_trip_report.md"), "test run",
                        str(tmp_path / "fig"))
    names = sorted(os.path.basename(str(p)) for p in paths)
    assert names == ["ds_current.png", "ds_offset.png", "ds_startup.png", "ds_trip_spread.png",
                     "ds_vref_tap.png"]
    for p in paths:
        assert matplotlib.image.imread(str(p)).shape[:2] == (400, 640)


def test_a_missing_core_walk_fails_and_writes_nothing(tmp_path, capsys):
    whole_tree(str(tmp_path / "signoff"))
    os.remove(str(tmp_path / "signoff" / dp.CORE_FILE.format(corner="fast")))
    rc = dp.main(["--signoff", str(tmp_path / "signoff"), "--trip-mismatch",
                  case("ds_trip_report.md"), "--run", "test run", "--out", str(tmp_path / "fig")])
    assert rc == 1
    assert "model_core/fast/model_core.txt" in capsys.readouterr().err
    assert not (tmp_path / "fig").exists()


def test_a_garbled_startup_waveform_fails(tmp_path):
    whole_tree(str(tmp_path / "signoff"))
    path = os.path.join(str(tmp_path / "signoff"), dp.STARTUP_FILE.format(corner="slow"))
    with open(path, "a") as f:
        f.write("1.0e-3 1.03 1.0e-3\n")
    with pytest.raises(dp.PlotError, match="startup/slow/startup.txt"):
        dp.read_startups(str(tmp_path / "signoff"))
