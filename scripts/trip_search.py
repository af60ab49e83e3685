#!/usr/bin/env python3
"""witness-therm trip bench: the temperature at which FLAG switches, per setting.

Run by signoff as a command bench, once a corner. For each setting (85 C, 105 C):
  1. predict the crossing from DC operating points of v(inp) - v(inn) at two
     temperatures around the setting (more only where they do not bracket it), with the selected tap on and the comparator idle
     (the prediction only places the runs);
  2. run the whole circuit (power-up, calibration by the controller, three decisions)
     at two temperatures RESOLUTION apart, 0.3 and 0.1 C below the prediction, widening by two runs at a
     time only when both give the same FLAG, until a bracket of at most 0.2 C.
A run fails the bench (design review R9, R10, L6) when READY never rises, FLAG is between
the rails at a sample, its three decisions after READY disagree, or the comparator's input
v(inp) - v(inn) at those decisions (as tracked just before each evaluation, the value the
input switches then hold) moves by more than MOVE_LIMIT: such a run decided on an input that
had not settled.

Prints t85_c, t105_c (bracket midpoints), err85_c, err105_c, err_c (the worse), the
predictions, bracket widths, the runs made, and the largest movement of the input across
a run's decisions. Everything here is from the schematic.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from wtsim import PERIOD, BenchError, Sim, first_rise, logic_level, value_at

SETTINGS = (85, 105)
TSTOP = 1.8e-3           # READY at about 1.5 ms, then three decisions
RESOLUTION = 0.2         # C, the bracket width that ends the search
# First round: two runs RESOLUTION apart, 0.3 and 0.1 C below the prediction (DC,
# comparator idle). The comparator's input switches hold its kickback away from the core,
# so the clocked core sits where the idle one does, and the trip differs from the
# prediction by the comparator's residual after trim: at typical and fast the trips stood
# 0.2 C below the prediction at both settings (design note 67). A trip outside the first
# bracket widens the search two runs a round, so the placement costs runs, never the result.
FIRST_OFFSETS = (-0.3, -0.1)
MAX_ROUNDS = 8
PREDICT_OFFSETS = (-2.0, 2.0)  # C, DC operating points for the prediction (the crossing
# is interpolated between the two that bracket it, so points beyond a bracketing pair add
# nothing). Where the crossing lies outside them (the passives' corners against the HBTs'
# move it by 5 to 7 C, design review R8), the prediction widens by these, both ways, until
# it has one: +-6, +-10, +-14 C.
PREDICT_WIDEN = (4.0, 8.0, 12.0)
MOVE_LIMIT = 0.3e-3      # V: the input may move this much across a run's decisions (0.1 C)
EVAL_LEAD = 51e-6        # the input is read this long before each decision's sampling edge:
                         # 1 us before the clock rises and the switches hold it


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


def decisions(times, ready, flag, vdiff, vddl, period=PERIOD, count=3):
    """FLAG at the end of each of the first `count` cycles after READY rises, and the
    comparator's input at each of those decisions.

    READY must rise and stay high at every sample; the decisions must agree, and the input
    v(inp) - v(inn) (vdiff, read EVAL_LEAD before each decision's sampling edge) must not
    move by more than MOVE_LIMIT across them. Returns the decision (0 or 1), the time READY
    rose and the input's movement (max - min, V).
    """
    t_ready = first_rise(times, ready, vddl / 2)
    got, inputs = [], []
    for k in range(count):
        t = t_ready + (k + 0.9) * period
        if logic_level(value_at(times, ready, t), vddl) != 1:
            raise BenchError(f"READY fell again before {t * 1e6:.0f} us")
        got.append(logic_level(value_at(times, flag, t), vddl))
        inputs.append(value_at(times, vdiff, t_ready + k * period - EVAL_LEAD))
    move = max(inputs) - min(inputs)
    shown = ", ".join(f"{v * 1e3:+.3f}" for v in inputs)
    if len(set(got)) > 1:
        raise BenchError(f"the decisions after READY disagree: {got} (input {shown} mV)")
    if move > MOVE_LIMIT:
        raise BenchError(f"the input moved {move * 1e3:.3f} mV across the decisions ({shown} mV): not settled")
    return got[0], t_ready, move


def all_one_side(points):
    """True when v(inp) - v(inn) has one sign at every temperature of points (no crossing
    among them: the prediction must widen)."""
    values = list(points.values())
    return all(v < 0 for v in values) or all(v >= 0 for v in values)


def next_points(results, resolution=RESOLUTION, most=2):
    """Temperatures for the next round, or None once the bracket is narrow enough.

    results maps temperature to FLAG. FLAG must not fall as temperature rises. All hot:
    `most` runs below the lowest, spaced by the span searched so far (at least
    `resolution`), so the reach doubles or more each round; all cool: above the highest; a
    bracket wider than `resolution`: up to `most` runs dividing it.
    """
    ordered = sorted(results.items())
    flags = [flag for _, flag in ordered]
    if any(a > b for a, b in zip(flags, flags[1:])):
        raise BenchError(f"FLAG falls as temperature rises: {ordered}")
    temps = [t for t, _ in ordered]
    reach = max(resolution, temps[-1] - temps[0])
    if all(flags):            # all hot: widen downwards
        return [temps[0] - reach * (k + 1) for k in range(most)]
    if not any(flags):        # all cool: widen upwards
        return [temps[-1] + reach * (k + 1) for k in range(most)]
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
        # Both settings' rounds at once (four runs): a round lasts one run.
        self.workers = int(env.get("TRIP_WORKERS", str(len(SETTINGS) * len(FIRST_OFFSETS))))
        self.moves = {s: 0.0 for s in SETTINGS}   # largest input movement across a run's decisions
        self.runs = {s: 0 for s in SETTINGS}

    def predict(self, setting, pool):
        """v(inp) - v(inn) at DC operating points around the setting, the tap of this
        setting on and the comparator idle; the zero crossing, interpolated."""
        high = {"en85"} if setting == 85 else {"en105"}
        points = {}

        def add(temps):
            ops = pool.map(lambda t: self.operating_point(f"op{setting}_{t:.0f}", t, high, ["inp", "inn"]), temps)
            points.update({t: op["inp"] - op["inn"] for t, op in zip(temps, ops)})

        add([setting + offset for offset in PREDICT_OFFSETS])
        for extra in PREDICT_WIDEN:
            if not all_one_side(points):
                break
            add([setting + PREDICT_OFFSETS[0] - extra, setting + PREDICT_OFFSETS[-1] + extra])
        temps = sorted(points)
        return rising_crossing(temps, [points[t] for t in temps])

    def full_run(self, setting, temp):
        """The whole circuit with its controller at one temperature: FLAG after calibration."""
        name = f"run{setting}_{temp:.3f}".replace("-", "m").replace(".", "p")
        times, ready, flag, inp, inn = self.whole(name, temp, 0 if setting == 85 else 1, TSTOP,
                                                  ["v(ready)", "v(flag)", "v(xtop.inp)", "v(xtop.inn)"])
        vdiff = [p - n for p, n in zip(inp, inn)]
        try:
            decision, _, move = decisions(times, ready, flag, vdiff, self.vddl)
        except BenchError as error:
            raise BenchError(f"run at {temp:.3f} C ({setting} C setting): {error}") from None
        self.moves[setting] = max(self.moves[setting], move)
        self.runs[setting] += 1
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
        print(f"runs{s} = {bench.runs[s]}")
        print(f"move{s}_mv = {bench.moves[s] * 1e3:.4f}")
    print(f"err_c = {worst:.3f}")
    print("note: trip temperatures from the schematic, whole circuit with the controller's RTL in Icarus")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trip bench failed: {error}", file=sys.stderr)
        sys.exit(1)
