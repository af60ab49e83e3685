"""Tests of the start-up bench's measurement code (scripts/startup_bench.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import startup_bench as sp  # noqa: E402
from wtsim import BenchError, first_rise  # noqa: E402


def _exp(tau, target=1.07, tstop=2e-3, dt=1e-6):
    times = [i * dt for i in range(int(tstop / dt) + 1)]
    return times, [target * (1 - math.exp(-t / tau)) for t in times]


def test_settle_of_first_order_rise():
    # within 1% after tau * ln(100) = 4.605 tau: 46.05 us for tau = 10 us
    times, values = _exp(10e-6)
    assert sp.settle_time(times, values, 1.07) == pytest.approx(46.05e-6, rel=0.01)


def test_settle_from_above_and_overshoot():
    times = [i * 1e-6 for i in range(2001)]
    values = [1.07 * (1 + 0.05 * math.exp(-t / 20e-6)) for t in times]
    # from 5% above to 1%: 20 us * ln 5 = 32.2 us
    assert sp.settle_time(times, values, 1.07) == pytest.approx(32.19e-6, rel=0.01)
    assert sp.overshoot_pct(values, 1.07) == pytest.approx(5.0, rel=1e-3)
    assert sp.overshoot_pct([0.0, 1.0, 1.06], 1.07) == 0.0


def test_not_settled_fails():
    times, values = _exp(1e-3)
    with pytest.raises(BenchError):
        sp.settle_time(times, values, 1.07)


def test_dc_value():
    assert sp.dc_value(1.0229) == pytest.approx(1.0229)
    with pytest.raises(BenchError):
        sp.dc_value(1.2e-3)   # the core stuck off
    with pytest.raises(BenchError):
        sp.dc_value(2.2)      # VB pulled to the rail


def test_first_rise():
    times = [0.0, 1.0, 2.0, 3.0]
    assert first_rise(times, [0.0, 0.0, 1.2, 1.2], 0.6) == pytest.approx(1.5)
    with pytest.raises(BenchError):
        first_rise(times, [0.0, 0.0, 0.0, 0.0], 0.6)


def test_figures_of_a_known_start():
    times, vb = _exp(10e-6)
    ready = [1.2 if t >= 1.75e-3 else 0.0 for t in times]
    got = sp.figures(times, vb, ready, 1.07, 1.2)
    assert got["vref_settle_us"] == pytest.approx(46.05, rel=0.01)
    assert got["cal_done_us"] == pytest.approx(1750, abs=1.1)
    assert got["vref_overshoot_pct"] == 0.0


def test_outside_signoff_fails():
    with pytest.raises(BenchError):
        sp.Sim({})
