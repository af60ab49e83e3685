#!/usr/bin/env python3
"""witness-therm start-up bench: 10 us ramps on both rails, the whole IP and its controller.

Run by signoff as a command bench, once a corner. Two simulations, side by side:
  - the DC operating point of the analog top at the corner, in the state in which VREF
    settles (cal = 1, both taps open, comparator idle): VREF's reference value. Newton
    does not converge on the nanoampere core, so it is the settled end of a 1.5 ms
    transient with the inputs held (scripts/wtsim.py);
  - the whole circuit from all nodes at zero, both rails ramped in 10 us, the
    controller's RTL in Icarus behind kit buffers (top/wt_ctrl_cosim.spice).
(One ngspice run can't hold both: d_cosim's Icarus simulation runs once a process.)
Prints, from the schematic:
  vref_settle_us     time from the start of the supply ramp after which VREF stays
                     within 1% of its DC operating point
  vref_overshoot_pct largest excursion above that point, in % of it
  cal_done_us        time from the start of the ramp until READY rises
  vref_dc_v          the DC operating point
A failed simulation, a missing or unreadable waveform, a core that did not start, or a
VREF that has not settled by the end of the run fails (exit 1).
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wtsim import BenchError, Sim, first_rise  # noqa: E402

SETTLE_BAND = 0.01
TSTOP = 2.2e-3


def dc_value(value):
    """VREF's operating point, which must be the started core's."""
    if not 0.5 < value < 1.6:
        raise BenchError(f"VREF's operating point is {value:g} V: the core did not start in DC")
    return value


def settle_time(times, values, target, band=SETTLE_BAND):
    """The time after which the waveform stays within band x target of target."""
    limit = band * abs(target)
    if abs(values[-1] - target) > limit:
        raise BenchError(f"VREF ends at {values[-1]:.4f} V, not within {band:.0%} of {target:.4f} V")
    last_out = None
    for i in range(len(times) - 1, -1, -1):
        if abs(values[i] - target) > limit:
            last_out = i
            break
    if last_out is None:
        return times[0]
    # interpolate the entry into the band between samples last_out and last_out + 1
    t0, t1, v0, v1 = times[last_out], times[last_out + 1], values[last_out], values[last_out + 1]
    edge = target + limit if v0 > target else target - limit
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1


def overshoot_pct(values, target):
    return max(0.0, (max(values) - target) / target * 100)


def figures(times, vb, ready, target, vddl):
    """The bench's figures from the waveforms and VREF's operating point."""
    return {"vref_settle_us": settle_time(times, vb, target) * 1e6,
            "vref_overshoot_pct": overshoot_pct(vb, target),
            "cal_done_us": first_rise(times, ready, vddl / 2) * 1e6,
            "vref_dc_v": target}


def main():
    sim = Sim(os.environ)
    with ThreadPoolExecutor(2) as pool:
        op = pool.submit(sim.operating_point, "op", sim.temp, {"cal"}, ["vb"])
        wave = pool.submit(sim.whole, "startup", sim.temp, 0, TSTOP, ["v(xtop.vb)", "v(ready)"])
        target = dc_value(op.result()["vb"])
        times, vb, ready = wave.result()
    for name, value in figures(times, vb, ready, target, sim.vddl).items():
        print(f"{name} = {value:.4f}")
    print("note: start-up figures from the schematic, whole circuit with the controller's RTL in Icarus")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
