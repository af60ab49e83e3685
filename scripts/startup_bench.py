#!/usr/bin/env python3
"""witness-therm start-up bench: 10 us ramps on both rails, the whole IP and its controller.

Run by signoff as a command bench, once a corner. One simulation: the whole circuit from
all nodes at zero, both rails ramped in 10 us, the controller's RTL in Icarus behind kit
buffers (top/wt_ctrl_cosim.spice), the 85 C setting, to TSTOP: the power-up, the
calibration, the tap's connection at its end, trip decisions, and at SEL_CHANGE a change of
SEL to the 105 C setting (the controller drops READY, moves the tap and measures again).
VREF's band is judged against the same run's final value, the mean of VREF over its last
FINAL_CYCLES whole clock cycles, in the state the IP works in (a tap on, the comparator
clocked); a run whose VREF still drifts at its end (the means of its last two cycles apart
by more than DRIFT_LIMIT of the final value) fails.
Prints, from the schematic:
  vref_settle_us     time from the start of the supply ramp after which VREF stays
                     within 1% of its final value, to the end of the run
  vref_overshoot_pct largest excursion above the final value, in % of it
  cal_done_us        time from the start of the ramp until READY rises
  vref_final_v       the final value
  vref_drift_mv      the mean of the last cycle minus that of the one before
  sel_vref_dev_pct   VREF's largest distance from its final value after the SEL change, in %
                     of it (review of the first landing, L1: within 1%)
A failed simulation, a missing or unreadable waveform, a core that did not start, a READY
that never rose, or a VREF still drifting at the end fails (exit 1).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wtsim import PERIOD, BenchError, Sim, first_rise, mean_between  # noqa: E402

SETTLE_BAND = 0.01
TSTOP = 2.2e-3           # READY at about 1.5 ms; SEL changes at 1.65 ms; 5.5 cycles after it
SEL_CHANGE = 1.65e-3
FINAL_CYCLES = 2         # the final value: VREF's mean over the run's last two cycles
DRIFT_LIMIT = 1e-3       # 0.1% (about 1 mV) between the last two cycles' means: drifting


def final_value(times, values, period=PERIOD, cycles=FINAL_CYCLES):
    """VREF's final value (the mean over the last `cycles` whole cycles) and its drift (the
    last cycle's mean minus the one before). Fails on a core that did not start or a VREF
    that still drifts."""
    end = times[-1]
    if end - times[0] < cycles * period:
        raise BenchError(f"the run ends at {end * 1e6:.0f} us: shorter than {cycles} cycles")
    final = mean_between(times, values, end - cycles * period, end)
    if not 0.5 < final < 1.6:
        raise BenchError(f"VREF ends at {final:g} V: the core did not start")
    drift = mean_between(times, values, end - period, end) - mean_between(times, values, end - 2 * period, end - period)
    if abs(drift) > DRIFT_LIMIT * final:
        raise BenchError(f"VREF still drifts at the end of the run: {drift * 1e3:+.3f} mV in its last cycle")
    return final, drift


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


def deviation_pct(times, values, target, t0):
    """Largest distance of the waveform from target from t0 on, in % of target."""
    after = [v for t, v in zip(times, values) if t >= t0]
    if not after:
        raise BenchError(f"no waveform after {t0 * 1e6:.0f} us")
    return max(abs(v - target) for v in after) / abs(target) * 100


def figures(times, vb, ready, vddl, sel_change=SEL_CHANGE):
    """The bench's figures from the waveforms."""
    final, drift = final_value(times, vb)
    return {"vref_settle_us": settle_time(times, vb, final) * 1e6,
            "sel_vref_dev_pct": deviation_pct(times, vb, final, sel_change),
            "vref_overshoot_pct": overshoot_pct(vb, final),
            "cal_done_us": first_rise(times, ready, vddl / 2) * 1e6,
            "vref_final_v": final,
            "vref_drift_mv": drift * 1e3}


def main():
    sim = Sim(os.environ)
    times, vb, ready = sim.whole("startup", sim.temp, 0, TSTOP, ["v(xtop.vb)", "v(ready)"],
                                 sel_change=SEL_CHANGE)
    for name, value in figures(times, vb, ready, sim.vddl).items():
        print(f"{name} = {value:.4f}")
    print("note: start-up figures from the schematic, whole circuit with the controller's RTL in Icarus")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
