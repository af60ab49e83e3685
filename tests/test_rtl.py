"""The controller's self-checking bench in Icarus: RTL, gate-level netlist, and a planted slip.

Each run compiles with iverilog -g2012 and runs vvp; a run passes only with no line that
reports an error, "failures = 0", "unknown_outputs = 0" and a line reading PASS.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wt_ctrl.sv"
TB = ROOT / "tests" / "rtl" / "tb_wt_ctrl.sv"
STD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def run_bench(sources, workdir, extra=()):
    vvp = Path(workdir) / "tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", *extra, "-o", str(vvp), *map(str, sources)],
                          capture_output=True, text=True, timeout=300)
    log = comp.stdout + comp.stderr
    if comp.returncode != 0:
        return False, log
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    log += sim.stdout + sim.stderr
    return sim.returncode == 0, log


def verdict(ok, log):
    """(passed, reason) from a bench log."""
    lines = log.splitlines()
    bad = [l for l in lines if re.search(r"\berror\b", l, re.I)]
    if not ok:
        return False, "compile or run failed"
    if bad:
        return False, bad[0]
    if "failures = 0" not in lines:
        return False, "no 'failures = 0' line"
    if "unknown_outputs = 0" not in lines:
        return False, "no 'unknown_outputs = 0' line"
    if "PASS" not in lines:
        return False, "no PASS line"
    return True, ""


def test_verdict_reads_logs():
    good = "tb\nfailures = 0\nunknown_outputs = 0\nPASS\n"
    assert verdict(True, good) == (True, "")
    assert not verdict(True, "ERROR at 1 us: x\n" + good)[0]
    assert not verdict(True, "failures = 0\nunknown_outputs = 0\n")[0]      # PASS missing
    assert not verdict(True, "failures = 2\nunknown_outputs = 0\nPASS\n")[0]
    assert not verdict(False, good)[0]
    assert not verdict(True, "")[0]


def test_rtl_bench(tmp_path):
    ok, log = run_bench([RTL, TB], tmp_path)
    passed, why = verdict(ok, log)
    assert passed, why + "\n" + log[-3000:]


def test_planted_slip_fails(tmp_path):
    """The trim sign not inverted (trs = d0): the bench must catch it."""
    src = RTL.read_text()
    slip = "trs   <= ~cmp;"
    assert slip in src
    bad = tmp_path / "wt_ctrl_slip.sv"
    bad.write_text(src.replace(slip, "trs   <= cmp;"))
    ok, log = run_bench([bad, TB], tmp_path)
    assert not verdict(ok, log)[0]


@pytest.mark.skipif(shutil.which("yosys") is None or not STD.is_dir(),
                    reason="yosys or the kit's standard cells missing")
def test_gate_level_bench(tmp_path):
    """The synthesised netlist of kit cells (zero-delay models) passes the same bench."""
    b = subprocess.run(["bash", str(ROOT / "scripts" / "build_ctrl.sh")], capture_output=True,
                       text=True, timeout=600, cwd=ROOT)
    assert b.returncode == 0, b.stdout + b.stderr
    net = ROOT / "build" / "ctrl" / "wt_ctrl_cells.v"
    ok, log = run_bench([net, STD / "verilog" / "sg13g2_stdcell.v", STD / "verilog" / "sg13g2_udp.v",
                         TB], tmp_path, extra=["-gno-specify"])
    # The kit's models have specify blocks that Icarus declines ("sorry"); -gno-specify drops
    # them, and the lines it still prints about them are not errors of the design.
    log = "\n".join(l for l in log.splitlines() if "sorry:" not in l)
    passed, why = verdict(ok, log)
    assert passed, why + "\n" + log[-3000:]
