"""ctrl_bench: the controller's sign-off bench around the real-number model (row logic_bench).

Runs benches/ctrl_bench.sv through scripts/icarus_bench.sh as signoff does (its output in a
temporary folder) and requires failures = 0 and PASS; then applies the planted logic fault
(tests/faults/ctrl_keep_wrong_decision.patch) to a copy of the files the bench compiles and
requires failures > 0. Each run takes about 7 s of Icarus.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "ctrl_keep_wrong_decision.patch"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def run_bench(root, out):
    """(return code, output of the bench, figures printed by the script) of one run."""
    env = dict(os.environ, SIGNOFF_DIR=str(out))
    run = subprocess.run(["bash", str(root / "scripts" / "icarus_bench.sh"), "ctrl_bench",
                          "failures", "checks", "calibrations", "unknown_outputs"],
                         capture_output=True, text=True, env=env, timeout=300)
    log = out / "ctrl_bench.out"
    text = log.read_text() if log.exists() else ""
    figures = dict((m.group(1), int(m.group(2)))
                   for m in re.finditer(r"^(\w+) = (-?\d+)$", run.stdout, re.M))
    return run.returncode, text, figures, run.stderr


def test_ctrl_bench_passes(tmp_path):
    rc, text, fig, err = run_bench(ROOT, tmp_path)
    assert rc == 0, err + text[-3000:]
    assert fig.get("failures") == 0, text[-3000:]
    assert fig.get("unknown_outputs") == 0
    assert fig.get("calibrations", 0) >= 15 and fig.get("checks", 0) > 100_000
    assert "PASS" in text.splitlines()


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    for rel in ("rtl/wt_ctrl.sv", "model/wt_model.sv", "benches/ctrl_bench.sv",
                "scripts/icarus_bench.sh"):
        (copy / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, copy / rel)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    assert (copy / "rtl" / "wt_ctrl.sv").read_text() != (ROOT / "rtl" / "wt_ctrl.sv").read_text()
    out = tmp_path / "out"
    rc, text, fig, err = run_bench(copy, out)
    assert rc == 0, err + text[-3000:]      # the bench ran and printed its figures
    assert fig.get("failures", 0) > 0, text[-3000:]
    assert "PASS" not in text.splitlines()
