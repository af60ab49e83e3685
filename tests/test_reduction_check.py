"""Tests of the reduction bench's measurement code (scripts/reduction_check.py; no simulator needed)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import reduction_check as rc  # noqa: E402

FULL_CORE = (".subckt bg_core vb e vss\nX0 vb n1 vss rhigh l=61u w=0.5u b=0\n"
             "X1 n1 e vss rhigh l=61u w=0.5u b=0\nX2 vss vss vss rhigh l=61u w=0.5u b=0\n"
             "C0 n1 vss 2f\n.ends bg_core\n")
REDUCED_CORE = (".subckt bg_core vb e vss\nX0 vb e vss rhigh l=122u w=0.5u b=0 rzspec=0.00016\n"
                "C0 vb vss 1f\nC1 e vss 1f\n.ends bg_core\n")
OTHER = ".subckt bg_trim t85 t105 sel tap vss\nX0 t85 sel tap vss sg13_lv_nmos w=1u l=1u\n.ends bg_trim\n"


def cells(*cores):
    return "* cells\n" + "".join(cores) + OTHER


def write_walk(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def walk_lines(skip=None):
    return [f"{t:.8e} {1.2 + 1e-5 * t:.8e}" for t in range(126) if t != skip]


def figures_text(c85="82.305", c105="102.285"):
    return (f"info: dc points 126\nvref_var_mv = 7.41\nv_tap85_zero_c = {c85}\n"
            f"v_tap105_zero_c = {c105}\nv_tap85_slope_mv_c = 3.05\nv_tap105_slope_mv_c = 2.87\n")


# ---- swap_core -----------------------------------------------------------------------

def test_swap_core_replaces_the_one_bg_core():
    out = rc.swap_core(cells(FULL_CORE), "* reduced\n" + REDUCED_CORE)
    assert out == cells(REDUCED_CORE)


@pytest.mark.parametrize("full, reduced", [
    (cells(), REDUCED_CORE),                          # no bg_core in the cells
    (cells(FULL_CORE, FULL_CORE), REDUCED_CORE),      # two
    (cells(FULL_CORE), OTHER),                        # none in the reduced netlist
    (cells(FULL_CORE), REDUCED_CORE + REDUCED_CORE),  # two in the reduced netlist
    (cells(REDUCED_CORE), REDUCED_CORE),              # the same device count: not the full one
])
def test_swap_core_fails(full, reduced):
    with pytest.raises(rc.CheckError):
        rc.swap_core(full, reduced)


# ---- read_walk -----------------------------------------------------------------------

def test_read_walk_known_answer(tmp_path):
    vref = rc.read_walk(write_walk(tmp_path / "full.txt", walk_lines()))
    assert len(vref) == 126
    assert vref[0] == pytest.approx(1.2) and vref[125] == pytest.approx(1.20125)


@pytest.mark.parametrize("lines", [
    walk_lines(skip=40),                                   # a missing row
    walk_lines()[:60] + ["6.0e+01"] + walk_lines()[61:],   # one field
    walk_lines()[:60] + ["6.0e+01 1.2v"] + walk_lines()[61:],  # not a number
    walk_lines() + ["1.26e+02 1.2"],                       # past 125 C
])
def test_read_walk_fails(tmp_path, lines):
    with pytest.raises(rc.CheckError):
        rc.read_walk(write_walk(tmp_path / "walk.txt", lines))


def test_read_walk_missing_file_fails(tmp_path):
    with pytest.raises(rc.CheckError):
        rc.read_walk(tmp_path / "no_such_walk.txt")


# ---- read_figures --------------------------------------------------------------------

def test_read_figures_known_answer():
    assert rc.read_figures(figures_text(), "full") == {
        "v_tap85_zero_c": pytest.approx(82.305), "v_tap105_zero_c": pytest.approx(102.285)}


@pytest.mark.parametrize("log", [
    "Error: the DC operating point failed a check\n" + figures_text(),
    figures_text().replace("v_tap105_zero_c", "v_tap105_other"),  # a crossing missing
    figures_text() + "v_tap85_zero_c = 82.305\n",                  # printed twice
    figures_text(c85="-1"),                                        # no crossing in the walk
    figures_text(c105="125.5"),
    figures_text(c85="nan_c"),
])
def test_read_figures_fails(log):
    with pytest.raises(rc.CheckError):
        rc.read_figures(log, "reduced")


# ---- compare -------------------------------------------------------------------------

CROSS_FULL = {"v_tap85_zero_c": 82.30, "v_tap105_zero_c": 102.28}
CROSS_RED = {"v_tap85_zero_c": 82.33, "v_tap105_zero_c": 102.24}


def test_compare_known_answer():
    full = [1.2 + 1e-5 * t for t in range(126)]
    red = list(full)
    red[40] -= 0.7e-3
    red[90] += 0.2e-3
    got = rc.compare(full, red, CROSS_FULL, CROSS_RED)
    assert got["reduction_vref_mv"] == pytest.approx(0.7, abs=1e-9)
    assert got["reduction_vref_signed_mv"] == pytest.approx(-0.7, abs=1e-9)
    assert got["reduction_cross85_c"] == pytest.approx(0.03, abs=1e-9)
    assert got["reduction_cross105_c"] == pytest.approx(-0.04, abs=1e-9)
    assert got["reduction_trip_c"] == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("where", [0, 125])
def test_compare_worst_whatever_the_order(where):
    full = [1.2] * 126
    red = [1.2 + 1.5e-3] * 126        # +1.5 mV everywhere but one end
    red[where] = 1.2 - 2e-3           # -2 mV there
    got = rc.compare(full, red, CROSS_FULL, CROSS_RED)
    assert got["reduction_vref_signed_mv"] == pytest.approx(-2.0, abs=1e-9)
    assert got["reduction_vref_mv"] == pytest.approx(2.0, abs=1e-9)


def test_compare_walks_of_different_length_fail():
    with pytest.raises(rc.CheckError):
        rc.compare([1.2] * 126, [1.2] * 125, CROSS_FULL, CROSS_RED)


# ---- main ----------------------------------------------------------------------------

def test_main_without_signoff_environment_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    reduced = tmp_path / "bg_core.spice"
    reduced.write_text(REDUCED_CORE)
    assert rc.main([str(reduced)]) != 0
    assert capsys.readouterr().out.startswith("Error:")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bg_core.spice"]
