"""witness-therm: what the command benches share.

Reading ngspice's wrdata files, logic levels and waveform sampling (pure, tested in
tests/), and `Sim`, which writes and runs the whole-circuit decks of a command bench in
the folder signoff gives it ($SIGNOFF_DIR), from the models and corner ($SIGNOFF_HEADER)
and the cells ($SIGNOFF_NETLIST) of that run.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CONTROLS = ("clk_cmp", "cal", "en85", "en105", "tr0", "tr1", "tr2", "tr3", "tr4", "trs")
# The DC operating point of the nanoampere core does not converge by Newton from zero (the
# bandgap's design notes), and ngspice's transient operating point, whose sources step to
# their values at once, stops on 'timestep too small': every operating point here is the
# end of a transient with the rails ramped in 10 us and the inputs held, long enough that
# VREF has settled to well under 0.1 mV (it is within 1% by about 250 us at typical).
SETTLE = 1.5e-3
PERIOD = 100e-6          # the controller's clock: 10 kHz


class BenchError(RuntimeError):
    """A simulation or a measurement that can't be decided: the bench fails."""


def logic_level(volts, vddl):
    """1 above 80% of vddl, 0 below 20%, otherwise undecided (an error)."""
    if volts > 0.8 * vddl:
        return 1
    if volts < 0.2 * vddl:
        return 0
    raise BenchError(f"a logic output at {volts:.3f} V is between the rails ({vddl:g} V)")


def value_at(times, values, t):
    """Linear interpolation of a waveform at time t."""
    if not times or t < times[0] or t > times[-1]:
        raise BenchError(f"no waveform at {t:g} s")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    if times[hi] == times[lo]:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / (times[hi] - times[lo])


def mean_between(times, values, t0, t1):
    """Time average of a piecewise-linear waveform from t0 to t1 (trapezoids, with the
    ends interpolated)."""
    if not t0 < t1:
        raise BenchError(f"averaging window {t0:g} to {t1:g} s is empty")
    if len(times) != len(values) or len(times) < 2 or t0 < times[0] or t1 > times[-1]:
        raise BenchError(f"no waveform over {t0:g} to {t1:g} s")

    def at(t, i):       # value at t, within the segment that starts at sample i
        t_a, t_b, v_a, v_b = times[i], times[i + 1], values[i], values[i + 1]
        return v_a if t_b == t_a else v_a + (v_b - v_a) * (t - t_a) / (t_b - t_a)

    area = 0.0
    for i in range(len(times) - 1):
        lo, hi = max(times[i], t0), min(times[i + 1], t1)
        if hi > lo:
            area += (at(lo, i) + at(hi, i)) / 2 * (hi - lo)
    return area / (t1 - t0)


def first_rise(times, values, level, what="READY"):
    """Time of the first upward crossing of level, interpolated."""
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            return times[i - 1] + (times[i] - times[i - 1]) * (level - values[i - 1]) / (values[i] - values[i - 1])
    raise BenchError(f"{what} never rose")


def read_wrdata(path, columns, least=2):
    """ngspice wrdata: pairs of (x, value) columns; returns x and each value column."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * columns:
            raise BenchError(f"{path}: a line with {len(words)} fields, expected {2 * columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}: unreadable line {line.strip()!r}") from None
    if len(rows) < least:
        raise BenchError(f"{path}: {len(rows)} rows, expected at least {least}")
    return [row[0] for row in rows], *[[row[2 * c + 1] for row in rows] for c in range(columns)]


class Sim:
    """The decks of one command-bench run, in signoff's folder for it."""

    def __init__(self, env):
        try:
            self.dir = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.netlist = env["SIGNOFF_NETLIST"]
            self.vddl = float(env["SIGNOFF_VDDL"])
            self.vdd = float(env["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this through signoff") from None
        if not re.search(r"(?m)^\.temp\s", self.header):
            raise BenchError("the header has no .temp line")
        self.temp = float(re.search(r"(?m)^\.temp\s+(\S+)", self.header)[1])
        vvp = ROOT / "build/ctrl/wt_ctrl.vvp"
        if not vvp.is_file():
            raise BenchError(f"{vvp} is missing: run scripts/build_ctrl.sh first")
        cosim = (ROOT / "top/wt_ctrl_cosim.spice").read_text()
        (self.dir / "wt_ctrl_cosim.spice").write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), cosim))

    def header_at(self, temp):
        return re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:.4f}", self.header)

    def ngspice(self, name, deck):
        path = self.dir / f"{name}.sp"
        path.write_text(deck)
        log = self.dir / f"{name}.log"
        with open(log, "w") as stream:
            code = subprocess.call(["ngspice", "-b", path.name], cwd=self.dir, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if code != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
            raise BenchError(f"ngspice failed in {name}; see {log}")
        return text

    def cells(self):
        return (f".include {self.netlist}\n.include {ROOT}/top/wt_analog.spice\n"
                f"* the kit's standard cells: the controller's output buffers\n.include {STDCELLS}\n")

    def operating_point(self, name, temp, high, nodes):
        """DC operating point of the analog top, rails up, its 1.2 V control inputs held by
        the host's levels through 1 kOhm (those named in `high` at vddl, the rest at 0);
        returns the voltages of `nodes` (names inside the top, e.g. 'vb')."""
        lines = [f"Vhi hi 0 PWL(0 0 10u {self.vddl})", "Vlo lo 0 DC 0"]
        lines += [f"Rc_{c} {'hi' if c in high else 'lo'} {c} 1k" for c in CONTROLS]
        probes = " ".join(f"v(xtop.{n})" for n in nodes)
        deck = f"""* {name}: DC operating point of the analog top at {temp:.3f} C, inputs {sorted(high)} high
{self.header_at(temp)}
{self.cells()}
Vvdd vdd 0 PWL(0 0 10u {{vdd}})
Vvddl vddl 0 PWL(0 0 10u {{vddl}})
{chr(10).join(lines)}
xtop vdd vddl 0 {' '.join(CONTROLS)} cmp vld wt_analog
.save {probes}
.control
tran 1u {SETTLE}
wrdata {name}.txt {probes}
.endc
.end
"""
        self.ngspice(name, deck)
        columns = read_wrdata(self.dir / f"{name}.txt", len(nodes))
        return {n: columns[k + 1][-1] for k, n in enumerate(nodes)}

    def whole(self, name, temp, selv, tstop, probes, sel_change=None):
        """The whole circuit with its controller's RTL (d_cosim) and the host's harness:
        rails ramped in 10 us at time zero; SEL = selv, or changed to its other value at
        the time sel_change. Returns time and each probed waveform."""
        tsel = 1.0 if sel_change is None else sel_change
        deck = f"""* {name}: the whole circuit with its controller at {temp:.3f} C, SEL = {selv}
{self.header_at(temp)}
{self.cells()}
.include {self.dir}/wt_ctrl_cosim.spice
.param selv={selv} tsel={tsel:g} sel2={selv if sel_change is None else 1 - selv}
.include {ROOT}/benches/harness.inc
xctrl clk rst_n sel cmp vld clk_cmp cal en85 en105 tr0 tr1 tr2 tr3 tr4 trs flag ready vddl 0 wt_ctrl_cosim
.save {' '.join(probes)}
.control
tran 1u {tstop}
wrdata {name}.txt {' '.join(probes)}
.endc
.end
"""
        self.ngspice(name, deck)
        return read_wrdata(self.dir / f"{name}.txt", len(probes))
