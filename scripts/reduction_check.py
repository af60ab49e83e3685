#!/usr/bin/env python3
"""The reduced extraction of bg_core against Magic's full one, side by side in tempco's DC walk.

A command bench (signoff/witness_therm_full_core.toml, bench `reduction`): signoff gives it
the corner's models ($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST) with bg_core as Magic
extracts it, every unit its own instance. The bench runs benches/tempco.sp twice at that
corner, once on those cells and once with bg_core's subcircuit swapped for the reduced netlist
that both models configurations simulate (layout/reduce_extraction.py; the path is the first
argument), and prints:

    reduction_vref_mv    the largest |VREF(reduced) - VREF(full)| over 0 to 125 C (1 C grid), mV
    reduction_trip_c     the larger of the two taps' crossing differences, |reduced - full|, C
    reduction_cross85_c, reduction_cross105_c    each crossing's signed difference, C
    reduction_vref_signed_mv                     the VREF difference of largest size, signed

Each run's own checks (tempco_grid.inc: a true DC point, no jump, DC against the settled
transients) must pass; a run that prints an error or no crossing, a walk that does not cover 0
to 125 C on a 1 C grid, or two netlists that are the same fails the bench (exit 1).

    python3 scripts/reduction_check.py build/reduced/bg_core.spice
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import trip_mismatch

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ("v_tap85_zero_c", "v_tap105_zero_c")
SUBCKT = re.compile(r"(?ims)^\.subckt\s+bg_core\b.*?^\.ends\b[^\n]*\n?")


class CheckError(Exception):
    """A run or an input that can't be decided: the bench fails."""


def swap_core(cells, reduced):
    """The cells' text with its one bg_core subcircuit replaced by the reduced one's."""
    found = SUBCKT.findall(cells)
    if len(found) != 1:
        raise CheckError(f"the cells hold {len(found)} bg_core subcircuits, expected 1")
    new = SUBCKT.findall(reduced)
    if len(new) != 1:
        raise CheckError(f"the reduced netlist holds {len(new)} bg_core subcircuits, expected 1")
    devices = lambda text: len(re.findall(r"(?m)^\s*x", text, re.IGNORECASE))
    if devices(found[0]) <= devices(new[0]):
        raise CheckError(f"the cells' bg_core has {devices(found[0])} devices, the reduced one "
                         f"{devices(new[0])}: the cells do not hold the full extraction")
    return SUBCKT.sub(lambda _: new[0].rstrip("\n") + "\n", cells, count=1)


def read_walk(path):
    """wrdata of v(vb) over the dc temp walk: temperatures and VREF, 0 to 125 C by 1 C."""
    temps, vref = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise CheckError(f"{path}: a line with {len(words)} fields, expected 2")
        try:
            t, v = float(words[0]), float(words[1])
        except ValueError:
            raise CheckError(f"{path}: unreadable line {line.strip()!r}") from None
        temps.append(t)
        vref.append(v)
    if temps != [float(k) for k in range(126)]:
        raise CheckError(f"{path}: the walk is not 0 to 125 C on a 1 C grid")
    return vref


def read_figures(log, source):
    """The two crossings from a tempco log, read as make trip-mismatch reads them
    (trip_mismatch.read_tempco): an error line, a figure missing, printed twice or not a
    number, a crossing outside 0 to 125 C or a slope that is not positive fails."""
    try:
        figures = trip_mismatch.read_tempco(log, source)
    except trip_mismatch.TripError as error:
        raise CheckError(str(error)) from None
    return {name: figures[name] for name in CROSSINGS}


def compare(vref_full, vref_red, cross_full, cross_red):
    """The figures: largest VREF difference (mV, and signed), the crossings' differences (C)."""
    if len(vref_full) != len(vref_red) or not vref_full:
        raise CheckError("the two walks differ in length")
    diffs = [(r - f) * 1e3 for f, r in zip(vref_full, vref_red)]
    if not all(math.isfinite(d) for d in diffs):
        raise CheckError("a VREF value is not finite")
    worst = max(diffs, key=abs)
    d85 = cross_red["v_tap85_zero_c"] - cross_full["v_tap85_zero_c"]
    d105 = cross_red["v_tap105_zero_c"] - cross_full["v_tap105_zero_c"]
    return {
        "reduction_vref_mv": abs(worst),
        "reduction_vref_signed_mv": worst,
        "reduction_cross85_c": d85,
        "reduction_cross105_c": d105,
        "reduction_trip_c": max(abs(d85), abs(d105)),
    }


def deck(name, header, cells_path):
    """benches/tempco.sp on the given cells, with a wrdata of VREF over the walk."""
    body = (ROOT / "benches/tempco.sp").read_text()
    title, _, rest = body.partition("\n")
    rest = re.sub(r"(?m)^\.include\s+benches/", f".include {ROOT}/benches/", rest)
    rest = re.sub(r"(?m)^\.end\s*$", "", rest)
    return (f"{title} ({name})\n{header}\n.include {cells_path}\n{rest}\n"
            f".control\nwrdata {name}.txt v(vb)\n.endc\n.end\n")


def run(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as stream:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=workdir, stdout=stream,
                               stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    if code != 0 or re.search(r"(?im)^\s*fatal\b|timestep too small|simulation\(s\) aborted", out):
        raise CheckError(f"ngspice failed in {name}; see {log}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise CheckError("usage: reduction_check.py REDUCED_NETLIST")
        try:
            workdir = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except KeyError as missing:
            raise CheckError(f"{missing} is not set: run this through signoff") from None
        except OSError as error:
            raise CheckError(f"cannot read {error.filename}: {error.strerror}") from None
        try:
            reduced = Path(argv[0]).read_text()
        except OSError as error:
            raise CheckError(f"cannot read {argv[0]}: {error.strerror}") from None
        (workdir / "cells_reduced.spice").write_text(swap_core(cells, reduced))
        full_log = run(workdir, "full", deck("full", header, os.environ["SIGNOFF_NETLIST"]))
        red_log = run(workdir, "reduced", deck("reduced", header, workdir / "cells_reduced.spice"))
        figures = compare(read_walk(workdir / "full.txt"), read_walk(workdir / "reduced.txt"),
                          read_figures(full_log, "full"), read_figures(red_log, "reduced"))
    except CheckError as error:
        print(f"Error: reduction_check: {error}")
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
