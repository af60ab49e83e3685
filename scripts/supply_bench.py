#!/usr/bin/env python3
"""witness-therm supply bench: the current from the 2.2 V rail, calibrated and running.

Run by signoff as a command bench (its rows are at the typical corner, 27 C, nominal
supplies). The whole circuit with its controller's RTL in Icarus (d_cosim) behind kit
buffers, as the trip and start-up benches run it: both rails ramped in 10 us, power-up
wait, calibration, then a trip decision every cycle. The 2.2 V rail feeds the IP's analog
blocks and the 2.2 V sides of its level shifters; the controller sits on the 1.2 V rail,
so whether it is the RTL or kit cells does not bear on this current.

Prints, from the schematic:
  ivdd_ua    mean current delivered by the 2.2 V source over the ten clock cycles that
             start one cycle after READY rises
  ready_us   when READY rose
Not printed: ivddl_na, the 1.2 V current. It has to come from the controller's
synthesised netlist of kit cells as transistors, which stops ngspice (design note 41); its
row fails for want of a figure and stands on the pending list.
A failed simulation, a READY that never rises or rises too late for the window, or a
source that takes current in instead of delivering it fails the bench (exit 1).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wtsim import BenchError, Sim, first_rise  # noqa: E402

PERIOD = 100e-6          # 10 kHz controller clock
SKIP = 1                 # cycles after READY before the window
CYCLES = 10              # cycles averaged
TSTOP = 2.9e-3           # READY at about 1.75 ms, then the window of 1.1 ms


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


def delivered_ua(times, i_source, ready, vddl, period=PERIOD, skip=SKIP, cycles=CYCLES):
    """The mean current a supply source delivers (ngspice gives a delivering source a
    negative branch current) over `cycles` clock cycles from `skip` cycles after READY
    rises; returns it in uA and READY's time in us."""
    t_ready = first_rise(times, ready, vddl / 2)
    t0 = t_ready + skip * period
    t1 = t0 + cycles * period
    if t1 > times[-1]:
        raise BenchError(f"READY rose at {t_ready * 1e6:.0f} us: too late for {cycles} cycles before {times[-1] * 1e6:.0f} us")
    current = -mean_between(times, i_source, t0, t1)
    if current <= 0:
        raise BenchError(f"the supply source takes in {-current * 1e6:.4f} uA instead of delivering it")
    return current * 1e6, t_ready * 1e6


def main():
    sim = Sim(os.environ)
    times, ready, ivdd = sim.whole("supply", sim.temp, 0, TSTOP, ["v(ready)", "i(vvdd)"])
    ivdd_ua, ready_us = delivered_ua(times, ivdd, ready, sim.vddl)
    print(f"ivdd_ua = {ivdd_ua:.5f}")
    print(f"ready_us = {ready_us:.1f}")
    print("note: 2.2 V current from the schematic, whole circuit with the controller's RTL in Icarus; "
          "ivddl_na (1.2 V, the controller as kit cells) is not measured (design note 41)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
