"""scripts/verilog_to_spice.py: gate-level Verilog of kit cells -> a SPICE subcircuit."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import verilog_to_spice as v2s  # noqa: E402

CELLS = v2s.read_cell_pins((CASES / "v2s_cells.spice").read_text())
SMALL = (CASES / "v2s_small.v").read_text()
PORTS = ["clk", "rst_n", "a", "q0", "q1"]


def convert(text=SMALL, cells=CELLS, ports=PORTS, **kw):
    return v2s.convert(text, cells, ports, "small_cells", top="small", **kw)


def test_known_netlist():
    lines = convert()
    assert "GENERATED" in lines[0] and "verilog_to_spice" in lines[0]
    body = [l for l in lines if not l.startswith("*")]
    assert body == [
        ".subckt small_cells clk rst_n a q0 q1 vddl vss",
        "Xn_1_ s_1 vddl vss sg13g2_tiehi",
        "Xn_2_ n_0_ a s_1 vddl vss sg13g2_nand2_1",
        "Xn_3_ q0 clk n_0_ rst_n vddl vss sg13g2_dfrbpq_1",
        "Xr_reg_1_ q1 nc_r_reg_1__Q_N clk q0 rst_n vddl vss sg13g2_dfrbp_1",
        ".ends small_cells",
    ]


def test_pin_order_follows_the_library():
    """Swapping the library's order of A and B swaps the nets on the line."""
    cells = dict(CELLS)
    cells["sg13g2_nand2_1"] = ["Y", "B", "A", "VDD", "VSS"]
    line = [l for l in convert(cells=cells) if "nand2" in l][0]
    assert line == "Xn_2_ n_0_ s_1 a vddl vss sg13g2_nand2_1"


def test_supply_names():
    line = [l for l in convert(supply="vd", ground="gnd") if "tiehi" in l][0]
    assert line == "Xn_1_ s_1 vd gnd sg13g2_tiehi"


def test_unknown_cell_fails():
    with pytest.raises(v2s.NetlistError, match="unknown cell"):
        convert(SMALL.replace("sg13g2_nand2_1", "sg13g2_nand9_1"))


def test_unknown_pin_fails():
    with pytest.raises(v2s.NetlistError, match="no signal pin"):
        convert(SMALL.replace(".B(s[1])", ".C(s[1])"))


def test_garbled_line_fails():
    with pytest.raises(v2s.NetlistError):
        convert(SMALL.replace(".A(a),", ".A(a) .B,"))
    with pytest.raises(v2s.NetlistError):
        convert(SMALL.replace("sg13g2_nand2_1 _2_ (", "sg13g2_nand2_1 _2_ (("))
    with pytest.raises(v2s.NetlistError, match="cannot read"):
        convert(SMALL.replace("wire _0_;", "wire _0_ = ;"))


def test_constant_and_assign_fail():
    with pytest.raises(v2s.NetlistError, match="constant"):
        convert(SMALL.replace(".B(s[1])", ".B(1'b1)"))
    with pytest.raises(v2s.NetlistError, match="assign"):
        convert(SMALL.replace("endmodule", "assign q[1] = a;\nendmodule"))


def test_ports_must_match():
    with pytest.raises(v2s.NetlistError, match="ports differ"):
        convert(ports=["clk", "rst_n", "a", "q0"])


def test_open_input_fails_with_models():
    ins = {"sg13g2_nand2_1": {"A", "B"}, "sg13g2_dfrbpq_1": {"CLK", "D", "RESET_B"},
           "sg13g2_dfrbp_1": {"CLK", "D", "RESET_B"}, "sg13g2_tiehi": set()}
    convert(inputs_of=ins)
    with pytest.raises(v2s.NetlistError, match="not connected"):
        convert(SMALL.replace("    .B(s[1]),\n", ""), inputs_of=ins)


def test_command_line(tmp_path):
    out = tmp_path / "small.spice"
    args = [sys.executable, str(ROOT / "scripts" / "verilog_to_spice.py"), str(CASES / "v2s_small.v"),
            "--cells", str(CASES / "v2s_cells.spice"), "--top", "small", "--subckt", "small_cells",
            "--ports", " ".join(PORTS), "-o", str(out)]
    assert subprocess.run(args).returncode == 0
    assert "Xn_3_ q0 clk n_0_ rst_n vddl vss sg13g2_dfrbpq_1" in out.read_text()
    bad = tmp_path / "bad.v"
    bad.write_text(SMALL.replace("sg13g2_inv_1", "x").replace("sg13g2_tiehi", "sg13g2_nope"))
    args[2] = str(bad)
    r = subprocess.run(args, capture_output=True, text=True)
    assert r.returncode != 0 and "unknown cell" in r.stderr


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@pytest.mark.skipif(not KIT.is_file(), reason="kit standard cells missing")
def test_kit_library_reads():
    cells = v2s.read_cell_pins(KIT.read_text())
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_buf_1"] == ["X", "A", "VDD", "VSS"]
