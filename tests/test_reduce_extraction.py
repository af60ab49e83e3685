"""Tests of the extraction's reduction (layout/reduce_extraction.py; no simulator needed)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import reduce_extraction as r  # noqa: E402

CASES = os.path.join(HERE, "cases")
HEADS = ("rzspec", 80e-6)
UNIT = "vss rhigh l=61u w=0.5u b=0"


def netlist(body, ports="a b vss"):
    return r.parse(f".subckt bg_core {ports}\n{body}\n.ends bg_core\n")


def reduced(body, ports="a b vss", heads=HEADS):
    net = netlist(body, ports)
    r.reduce(net, heads=heads)
    return net


def caps(net):
    """{(node, node) sorted: farads} after the reduction (parallel capacitors are summed)."""
    return {tuple(sorted((a, b))): c for _, a, b, c in net.caps}


def resistors(net):
    """{(end, end) sorted: params} of the rhigh devices."""
    return {tuple(sorted(d.nodes[:2])): d.params for d in net.devices if d.model == "rhigh"}


def node_total(cap_list, ground="vss"):
    """Each node's capacitance summed over nodes, a coupling counted at both its ends."""
    return sum(c * sum(n not in (ground, "0") for n in (a, b)) for _, a, b, c in cap_list)


# ---- (a) parallel devices ------------------------------------------------------------

NMOS = "sg13_lv_nmos w=1u l=1u"


def test_equal_devices_merged_with_m():
    two = reduced(f"X1 d g s vss {NMOS}\nX2 d g s vss {NMOS}")
    assert len(two.devices) == 1 and two.devices[0].m == 2
    three = reduced(f"X1 d g s vss {NMOS}\nX2 d g s vss {NMOS}\nX3 d g s vss {NMOS}")
    assert len(three.devices) == 1 and three.devices[0].m == 3


def test_devices_differing_in_a_terminal_not_merged():
    net = reduced(f"X1 d g s vss {NMOS}\nX2 d g s2 vss {NMOS}")
    assert len(net.devices) == 2 and all(d.m == 1 for d in net.devices)


def test_devices_differing_in_a_parameter_not_merged():
    net = reduced(f"X1 d g s vss {NMOS}\nX2 d g s vss sg13_lv_nmos w=1u l=2u")
    assert len(net.devices) == 2 and all(d.m == 1 for d in net.devices)


# ---- (d) dummies ---------------------------------------------------------------------

def test_devices_all_on_vss_dropped_others_kept():
    net = reduced(f"X1 vss vss {UNIT}\nX2 a vss {UNIT}\nX3 vss vss vss vss {NMOS}")
    assert [d.name for d in net.devices] == ["X2"]


# ---- (b) small couplings -------------------------------------------------------------

def test_coupling_of_the_threshold_kept():
    net = reduced("C1 a b 1f")
    assert caps(net) == {("a", "b"): pytest.approx(1e-15)}


def test_coupling_under_the_threshold_grounded_on_both_sides():
    net = reduced("C1 a b 0.999f\nC2 a vss 2f")
    assert caps(net) == {("a", "vss"): pytest.approx(2.999e-15),
                         ("b", "vss"): pytest.approx(0.999e-15)}


# ---- (c) series units ----------------------------------------------------------------

def test_series_chain_keeps_the_tap():
    body = "\n".join([f"X1 a n1 {UNIT}", f"X2 n1 n2 {UNIT}", f"X3 n2 t {UNIT}",
                      f"X4 t n3 {UNIT}", f"X5 n3 b {UNIT}"])
    res = resistors(reduced(body, ports="a t b vss"))
    assert set(res) == {("a", "t"), ("b", "t")}
    assert res[("a", "t")]["l"] == "183u" and r.value(res[("a", "t")]["rzspec"]) == pytest.approx(240e-6)
    assert res[("b", "t")]["l"] == "122u" and r.value(res[("b", "t")]["rzspec"]) == pytest.approx(160e-6)
    assert res[("a", "t")]["rzspec"] == "0.00024"


def test_series_rzspec_is_the_units_sum():
    net = reduced(f"X1 a n1 {UNIT} rzspec=100e-6\nX2 n1 b {UNIT} rzspec=100e-6")
    assert r.value(resistors(net)[("a", "b")]["rzspec"]) == pytest.approx(200e-6)


def test_inner_capacitance_split_in_halves_to_the_ends():
    net = reduced(f"X1 a n {UNIT}\nX2 n b {UNIT}\nC0 n vss 2f\nC1 a vss 3f\nC2 b vss 5f")
    assert len(net.devices) == 1
    # the whole 2 fF on each end would give 5 / 7 fF, a quarter 3.5 / 5.5 fF
    assert caps(net) == {("a", "vss"): pytest.approx(4e-15, abs=1e-20),
                         ("b", "vss"): pytest.approx(6e-15, abs=1e-20)}


def test_capacitance_kept_with_couplings_chain_and_floating_net():
    body = "\n".join([
        f"X1 vss n1 {UNIT}", f"X2 n1 n2 {UNIT}", f"X3 n2 a {UNIT}",     # a chain, one end on vss
        "C0 n1 vss 2f", "C1 n1 n2 1.5f", "C2 n2 b 3f", "C3 n1 a 0.4f",  # inner couplings
        "C4 a b 0.7f", "C5 a b 1.2f", "C6 b vss 2.5f",                  # under and over 1 fF
        "C7 fl vss 1.1f", "C8 fl a 0.3f", "Rfloat0 fl 0 1e15"])         # a floating net
    net = netlist(body)
    before = node_total(net.caps)
    r.reduce(net, heads=HEADS)
    assert net.shorted > 0
    assert node_total(net.caps) + net.shorted == pytest.approx(before, rel=1e-12)
    assert len(resistors(net)) == 1 and "fl" in {n for _, a, b, _ in net.caps for n in (a, b)}
    assert net.others == ["Rfloat0 fl 0 1e15"]


# ---- errors --------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    ".subckt bg_core a vss\nC1 a vss\n.ends\n",                   # a capacitor without a value
    ".subckt bg_core a vss\nX1 a l=1u vss rhigh\n.ends\n",        # a parameter among the nodes
    ".subckt bg_core a vss\nQ1 a vss vss npn\n.ends\n",           # an element it does not know
    ".subckt bg_core a vss\nX1 a vss vss rhigh l=61u\n",          # no .ends
    ".subckt bg_core a vss\nC1 a vss 1.2.3f\n.ends\n",            # not a number
    ".subckt bg_core a vss\nX1 a vss vss rhigh l=long\n.ends\n",  # not a number
])
def test_parse_fails(text):
    with pytest.raises(r.NetlistError):
        r.parse(text)


def test_main_writes_a_reduced_netlist(tmp_path, capsys):
    out = tmp_path / "reduced" / "bg_core.spice"
    assert r.main([os.path.join(CASES, "reduce_small.spice"), "-o", str(out),
                   "--kit-resistors", os.path.join(CASES, "reduce_models.lib")]) == 0
    net = r.parse(out.read_text())
    res = resistors(net)
    assert set(res) == {("ra", "t85")} and res[("ra", "t85")]["rzspec"] == "0.00024"
    assert [d.m for d in net.devices if d.model == "sg13_hv_pmos"] == [2]
    assert "wrote" in capsys.readouterr().out


@pytest.mark.parametrize("source", ["reduce_garbled.spice", "no_such_extraction.spice"])
def test_main_fails_without_output(tmp_path, source):
    out = tmp_path / "bg_core.spice"
    assert r.main([os.path.join(CASES, source), "-o", str(out),
                   "--kit-resistors", os.path.join(CASES, "reduce_models.lib")]) != 0
    assert not out.exists()


def test_unit_without_length_fails_cleanly():
    # a unit with the kit's default length can't be summed: an error, not a traceback
    with pytest.raises(r.NetlistError):
        reduced("X1 a n vss rhigh w=0.5u b=0 l=61u\nX2 n b vss rhigh w=0.5u b=0")


# ---- the kit's default ---------------------------------------------------------------

def test_kit_default_reads_the_subcircuits_parameter():
    assert r.kit_default(os.path.join(CASES, "reduce_models.lib"), "rhigh", "rzspec") == \
        pytest.approx(80e-6)


def test_kit_default_missing_fails():
    with pytest.raises(r.NetlistError):
        r.kit_default(os.path.join(CASES, "reduce_models_no_rzspec.lib"), "rhigh", "rzspec")
    with pytest.raises(r.NetlistError):
        r.kit_default(os.path.join(CASES, "no_such_models.lib"), "rhigh", "rzspec")


# ---- (e) the schematic's settings --------------------------------------------------------

SCHEMATIC = """.subckt bg_core a b vss
xq1 a b vss vss npn13G2 Nx=1 selft=0
+ dtemp=0
xq2 a b vss vss npn13G2 Nx=4 selft=0
xr a b vss rhigh w=0.5u l=61u
.ends bg_core
"""


def test_schematic_setting_carried_to_that_model_only():
    settings, counts = r.schematic_settings(SCHEMATIC, ["selft"])
    assert settings == {"npn13g2": {"selft": "0"}} and counts["npn13g2"] == 2
    net = netlist(f"X1 a b vss vss npn13g2 nx=4\nX2 a b vss vss npn13g2 nx=1\nX3 a b {UNIT}")
    r.reduce(net, heads=HEADS, settings=settings)
    assert [d.params.get("selft") for d in net.devices] == ["0", "0", None]


def test_schematic_setting_that_disagrees_fails():
    with pytest.raises(r.NetlistError):
        r.schematic_settings(SCHEMATIC.replace("Nx=4 selft=0", "Nx=4 selft=1"), ["selft"])


def test_main_carry_needs_a_schematic_that_sets_it(tmp_path):
    out = tmp_path / "bg_core.spice"
    common = [os.path.join(CASES, "reduce_small.spice"), "-o", str(out),
              "--kit-resistors", os.path.join(CASES, "reduce_models.lib"), "--carry", "selft"]
    assert r.main(common) != 0 and not out.exists()
    plain = tmp_path / "plain.spice"
    plain.write_text(SCHEMATIC.replace(" selft=0", ""))
    assert r.main(common + ["--schematic", str(plain)]) != 0 and not out.exists()


def test_bent_units_not_merged_in_series():
    # the kit's rhigh adds a bend's length for b > 0: summing l would be wrong
    net = reduced("X1 a n vss rhigh l=61u w=0.5u b=1\nX2 n b vss rhigh l=61u w=0.5u b=1")
    assert len([d for d in net.devices if d.model == "rhigh"]) == 2


def test_unit_shorted_on_itself_left_alone():
    net = reduced(f"X1 a a {UNIT}\nX2 a n {UNIT}\nX3 n b {UNIT}")
    assert sorted(tuple(d.nodes[:2]) for d in net.devices) == [("a", "a"), ("a", "b")]


def test_devices_on_a_separate_net_keep_their_instances():
    # each instance on vb keeps its own mismatch draw; other parallel devices still merge
    body = ("X1 c b e vss npn13g2 nx=4\nX2 c b e vss npn13g2 nx=4\n"
            "X3 vdd ra ra vss npn13g2 nx=4\nX4 vdd ra ra vss npn13g2 nx=4")
    net = netlist(body, ports="b vdd ra vss")
    r.reduce(net, heads=HEADS, separate=("b",))
    assert sorted((tuple(d.nodes), d.m) for d in net.devices) == [
        (("c", "b", "e", "vss"), 1), (("c", "b", "e", "vss"), 1), (("vdd", "ra", "ra", "vss"), 2)]
