#!/usr/bin/env python3
"""witness-therm trip bench: the temperature at which FLAG switches, per setting.

Run by signoff as a command bench, once a corner. For each setting (85 C, 105 C):
  1. predict the crossing from DC operating points of v(inp) - v(inn) at four
     temperatures around the setting, with the selected tap on and the comparator idle
     (the prediction only places the runs);
  2. run the whole circuit (power-up, calibration by the controller, three decisions)
     at temperatures around the prediction, several at once, widening until FLAG differs
     and narrowing until the bracket is at most 0.2 C wide.
A run whose READY never rises, whose FLAG is between the rails at a sample, or whose
three decisions change back and forth fails the bench (design review R9, R10); decisions
that change once count by the last one (design note 63).

Prints t85_c, t105_c (bracket midpoints), err85_c, err105_c, err_c (the worse), and
the predictions and bracket widths. Everything here is from the schematic.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from wtsim import BenchError, Sim, first_rise, logic_level, value_at

SETTINGS = (85, 105)
PERIOD = 100e-6          # 10 kHz controller clock
TSTOP = 2.1e-3           # READY at about 1.7 ms, then three decisions
RESOLUTION = 0.2         # C, the bracket width that ends the search
# First round: six runs 0.2 C apart, from the prediction to 1.0 C below it. The prediction
# (DC, comparator idle) has stood 0.2 to 0.8 C above the trip at every corner and setting
# so far: the clocked comparator's load on the core (design note 62). A trip in that span
# is bracketed to 0.2 C by the first round alone; one outside it widens the search.
FIRST_OFFSETS = (-1.0, -0.8, -0.6, -0.4, -0.2, 0.0)
MAX_ROUNDS = 8
PREDICT_OFFSETS = (-6.0, -2.0, 2.0, 6.0)  # C, DC operating points for the prediction


def rising_crossing(xs, ys):
    """x where y crosses zero going up, by linear interpolation; exactly one crossing."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError("crossing: need two equal-length columns of at least two points")
    found = []
    for i in range(1, len(xs)):
        y0, y1 = ys[i - 1], ys[i]
        if y0 < 0 <= y1:
            found.append(xs[i - 1] + (xs[i] - xs[i - 1]) * (-y0) / (y1 - y0))
        elif y0 >= 0 > y1:
            raise BenchError(f"crossing: v(inp) - v(inn) falls through zero near {xs[i]:g}: wrong polarity")
    if len(found) != 1:
        raise BenchError(f"crossing: {len(found)} rising zero crossings, expected one")
    return found[0]


def decisions(times, ready, flag, vddl, period=PERIOD, count=3):
    """FLAG at the end of each of the first `count` cycles after READY rises.

    READY must rise and stay high at every sample. The decisions may change once (a run
    within a fraction of a degree of the trip, while the comparator's input still drifts
    after READY: design note 63) but never back (chatter fails the run).
    Returns the last decision (0 or 1), the time READY rose and whether they changed.
    """
    t_ready = first_rise(times, ready, vddl / 2)
    got = []
    for k in range(count):
        t = t_ready + (k + 0.9) * period
        if logic_level(value_at(times, ready, t), vddl) != 1:
            raise BenchError(f"READY fell again before {t * 1e6:.0f} us")
        got.append(logic_level(value_at(times, flag, t), vddl))
    changes = sum(a != b for a, b in zip(got, got[1:]))
    if changes > 1:
        raise BenchError(f"the decisions after READY disagree back and forth: {got}")
    return got[-1], t_ready, changes == 1


def next_points(results, resolution=RESOLUTION, most=4):
    """Temperatures for the next round, or None once the bracket is narrow enough.

    results maps temperature to FLAG. FLAG must not fall as temperature rises.
    """
    ordered = sorted(results.items())
    flags = [flag for _, flag in ordered]
    if any(a > b for a, b in zip(flags, flags[1:])):
        raise BenchError(f"FLAG falls as temperature rises: {ordered}")
    temps = [t for t, _ in ordered]
    if all(flags):            # all hot: widen downwards, doubling the reach
        reach = max(1.0, 2 * (temps[-1] - temps[0]))
        return [temps[0] - reach * (k + 1) / most for k in range(most)]
    if not any(flags):        # all cool: widen upwards
        reach = max(1.0, 2 * (temps[-1] - temps[0]))
        return [temps[-1] + reach * (k + 1) / most for k in range(most)]
    lo = max(t for t, f in ordered if f == 0)
    hi = min(t for t, f in ordered if f == 1)
    if hi - lo <= resolution + 1e-9:
        return None
    parts = min(most, math.ceil((hi - lo) / resolution - 1e-9) - 1)
    return [lo + (hi - lo) * (k + 1) / (parts + 1) for k in range(parts)]


def bracket(results):
    ordered = sorted(results.items())
    lo = max(t for t, f in ordered if f == 0)
    hi = min(t for t, f in ordered if f == 1)
    return lo, hi


def worst_error(trips):
    """trips maps setting to measured trip temperature; returns each error and the worse one."""
    errors = {setting: abs(t - setting) for setting, t in trips.items()}
    return errors, max(errors.values())


# ---------------------------------------------------------------- the simulations

class Bench(Sim):
    def __init__(self, env):
        super().__init__(env)
        # Every run of a round at once (both settings' first rounds: twelve runs): a round then
        # lasts one run, whatever the cores; more runs than cores only share them.
        self.workers = int(env.get("TRIP_WORKERS", str(len(SETTINGS) * len(FIRST_OFFSETS))))
        self.changed = []     # (setting, temperature) of runs whose decisions changed once

    def predict(self, setting, pool):
        """v(inp) - v(inn) at DC operating points around the setting, the tap of this
        setting on and the comparator idle; the zero crossing, interpolated."""
        high = {"en85"} if setting == 85 else {"en105"}
        temps = [setting + offset for offset in PREDICT_OFFSETS]
        ops = pool.map(lambda t: self.operating_point(f"op{setting}_{t:.0f}", t, high, ["inp", "inn"]), temps)
        return rising_crossing(temps, [op["inp"] - op["inn"] for op in ops])

    def full_run(self, setting, temp):
        """The whole circuit with its controller at one temperature: FLAG after calibration."""
        name = f"run{setting}_{temp:.3f}".replace("-", "m").replace(".", "p")
        times, ready, flag = self.whole(name, temp, 0 if setting == 85 else 1, TSTOP, ["v(ready)", "v(flag)"])
        decision, _, changed = decisions(times, ready, flag, self.vddl)
        if changed:
            self.changed.append((setting, temp))
        return decision

    def search(self, setting, pool):
        predicted = self.predict(setting, pool)
        results, points = {}, [predicted + offset for offset in FIRST_OFFSETS]
        for _ in range(MAX_ROUNDS):
            flags = list(pool.map(lambda t: self.full_run(setting, t), points))
            results.update(zip(points, flags))
            points = next_points(results)
            if points is None:
                lo, hi = bracket(results)
                return predicted, lo, hi
        raise BenchError(f"setting {setting}: no 0.2 C bracket after {MAX_ROUNDS} rounds: {sorted(results.items())}")


def main():
    bench = Bench(os.environ)
    with ThreadPoolExecutor(bench.workers) as pool, ThreadPoolExecutor(len(SETTINGS)) as outer:
        found = dict(zip(SETTINGS, outer.map(lambda s: bench.search(s, pool), SETTINGS)))
    trips = {s: (lo + hi) / 2 for s, (_, lo, hi) in found.items()}
    errors, worst = worst_error(trips)
    for s, (predicted, lo, hi) in found.items():
        print(f"pred{s}_c = {predicted:.3f}")
        print(f"t{s}_c = {trips[s]:.3f}")
        print(f"bracket{s}_c = {hi - lo:.3f}")
        print(f"err{s}_c = {errors[s]:.3f}")
    print(f"err_c = {worst:.3f}")
    for setting, temp in sorted(bench.changed):
        print(f"note: at {temp:.3f} C (the {setting} C setting) FLAG changed once in the three "
              "decisions after READY; the last one counts (design note 63)")
    print("note: trip temperatures from the schematic, whole circuit with the controller's RTL in Icarus")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trip bench failed: {error}", file=sys.stderr)
        sys.exit(1)
