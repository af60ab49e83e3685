"""Tests of the supply bench's measurement code (scripts/supply_bench.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import supply_bench as sb  # noqa: E402
from wtsim import BenchError  # noqa: E402


def test_mean_of_a_ramp_is_its_midpoint():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert sb.mean_between(times, values, 0.5, 1.5) == pytest.approx(1.0)
    assert sb.mean_between(times, values, 0.0, 2.0) == pytest.approx(1.0)
    assert sb.mean_between(times, values, 1.0, 2.0) == pytest.approx(1.5)


def test_mean_of_a_pulse_train_is_its_duty():
    # 1 for the first quarter of each 100 us cycle, 0 otherwise, 10 ns edges
    times, values = [], []
    for k in range(30):
        t = k * 100e-6
        times += [t, t + 10e-9, t + 25e-6, t + 25e-6 + 10e-9]
        values += [0.0, 1.0, 1.0, 0.0]
    assert sb.mean_between(times, values, 100e-6, 1100e-6) == pytest.approx(0.25, rel=1e-3)


def test_empty_or_uncovered_window_fails():
    times, values = [0.0, 1.0], [1.0, 1.0]
    with pytest.raises(BenchError):
        sb.mean_between(times, values, 0.5, 0.5)
    with pytest.raises(BenchError):
        sb.mean_between(times, values, 0.5, 1.5)
    with pytest.raises(BenchError):
        sb.mean_between(times, values[:1], 0.0, 1.0)


def _run(current, t_ready=1.75e-3, tstop=2.9e-3, vddl=1.2, dt=1e-6):
    times = [k * dt for k in range(int(round(tstop / dt)) + 1)]
    ready = [vddl if t >= t_ready else 0.0 for t in times]
    return times, [current(t) for t in times], ready


def test_delivered_current_known_answer_and_sign():
    # ngspice: a source that delivers 0.3 uA has a branch current of -0.3 uA
    times, i_src, ready = _run(lambda t: -0.3e-6)
    ua, ready_us = sb.delivered_ua(times, i_src, ready, 1.2)
    assert ua == pytest.approx(0.3, rel=1e-6)
    assert ready_us == pytest.approx(1749.5, abs=1.0)


def test_window_starts_one_cycle_after_ready():
    # 1 uA until one cycle after READY, 0.2 uA from there: only the 0.2 uA counts
    t_ready = 1.75e-3
    times, i_src, ready = _run(lambda t: -1e-6 if t < t_ready + 100e-6 else -0.2e-6)
    ua, _ = sb.delivered_ua(times, i_src, ready, 1.2)
    assert ua == pytest.approx(0.2, rel=0.01)


def test_source_taking_current_in_fails():
    times, i_src, ready = _run(lambda t: +0.3e-6)
    with pytest.raises(BenchError, match="takes in"):
        sb.delivered_ua(times, i_src, ready, 1.2)


def test_late_or_missing_ready_fails():
    times, i_src, ready = _run(lambda t: -0.3e-6, t_ready=2.0e-3)
    with pytest.raises(BenchError, match="too late"):
        sb.delivered_ua(times, i_src, ready, 1.2)
    times, i_src, ready = _run(lambda t: -0.3e-6, t_ready=9.0)
    with pytest.raises(BenchError, match="never rose"):
        sb.delivered_ua(times, i_src, ready, 1.2)
