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
    # five cycles from one after READY: READY at 2.35 ms leaves 2.45 .. 2.95 ms, past the run
    times, i_src, ready = _run(lambda t: -0.3e-6, t_ready=2.35e-3)
    with pytest.raises(BenchError, match="too late"):
        sb.delivered_ua(times, i_src, ready, 1.2)
    times, i_src, ready = _run(lambda t: -0.3e-6, t_ready=9.0)
    with pytest.raises(BenchError, match="never rose"):
        sb.delivered_ua(times, i_src, ready, 1.2)


# ---- the 1.2 V current: the level shifters' share, the replay and the cells' run ----

def test_window_is_whole_cycles_after_ready():
    times, _, ready = _run(lambda t: 0.0)
    t_ready, t0, t1 = sb.window(times, ready, 1.2)
    assert t0 == pytest.approx(t_ready + 100e-6)
    assert t1 - t0 == pytest.approx(5 * 100e-6)


def test_rail_less_meter_known_answer_and_sign():
    # the rail's source delivers 1.0 uA (branch -1.0 uA), the stand-in draws 0.3 uA of it
    # (meter branch +0.3 uA): the level shifters draw 0.7 uA, not 1.3 uA
    times, i_rail, ready = _run(lambda t: -1.0e-6)
    i_meter = [0.3e-6] * len(times)
    ua, _ = sb.delivered_ua(times, sb.rail_less_meter(i_rail, i_meter), ready, 1.2)
    assert ua == pytest.approx(0.7, rel=1e-6)


def test_rail_less_meter_garbled_fails():
    with pytest.raises(BenchError):
        sb.rail_less_meter([1.0, 2.0], [1.0])


def _interp(pts, t):
    for (t_a, v_a), (t_b, v_b) in zip(pts, pts[1:]):
        if t_a <= t <= t_b:
            return v_a + (v_b - v_a) * (t - t_a) / (t_b - t_a)
    raise AssertionError(t)


def test_thin_pwl_keeps_a_ramp_as_its_ends_and_a_pulse_as_its_corners():
    times = [k * 1e-6 for k in range(101)]
    pts = sb.thin_pwl(times, [0.012 * k for k in range(101)])
    assert [round(t * 1e6) for t, _ in pts] == [0, 100] and pts[-1][1] == pytest.approx(1.2)
    # 0 until 40 us, a 1 us edge to 1.2 V, 1.2 V until 70 us, a 1 us edge back
    values = [0.0 if k < 40 else 1.2 if k < 70 else 0.0 for k in range(101)]
    pts = sb.thin_pwl(times, values)
    assert [round(t * 1e6) for t, _ in pts] == [0, 39, 40, 69, 70, 100]


def test_thin_pwl_follows_a_curve_within_its_tolerance():
    import math
    times = [k * 1e-7 for k in range(2001)]
    values = [0.6 + 0.6 * math.sin(2 * math.pi * 1e4 * t) for t in times]
    pts = sb.thin_pwl(times, values, tol=1e-3)
    assert 10 < len(pts) < len(times) / 4
    assert max(abs(_interp(pts, t) - v) for t, v in zip(times, values)) <= 1e-3 + 1e-12


def test_thin_pwl_repeated_time_keeps_the_last_value():
    pts = sb.thin_pwl([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.2, 1.2])
    assert pts == [(0.0, 0.0), (1.0, 1.2), (2.0, 1.2)]


def test_thin_pwl_garbled_fails():
    with pytest.raises(BenchError, match="goes back"):
        sb.thin_pwl([0.0, 2.0, 1.0], [0.0, 1.0, 0.0])
    with pytest.raises(BenchError):
        sb.thin_pwl([0.0], [0.0])
    with pytest.raises(BenchError):
        sb.thin_pwl([0.0, 1.0], [0.0])


def test_pwl_source_lists_every_corner():
    pts = [(k * 1e-6, 0.1 * k) for k in range(12)]
    text = sb.pwl_source("Vcmp", "cmp_s", pts)
    assert text.startswith("Vcmp cmp_s 0 PWL(") and text.endswith(")")
    words = " ".join(line.lstrip("+") for line in text.splitlines()).split("PWL(")[1].rstrip(")").split()
    back = [(float(words[k]), float(words[k + 1])) for k in range(0, len(words), 2)]
    assert [x for pair in back for x in pair] == pytest.approx([x for pair in pts for x in pair])


def test_host_lines_from_the_harness():
    text = "* a comment\nVclk  clk_s 0 PULSE(0 {vddl} 50u\n+ 100n 100n 49.9u 100u)\nRclk clk_s clk 1k\nVvdd vdd 0 1\n"
    assert sb.host_lines(text, ("Rclk", "Vclk")) == ["Rclk clk_s clk 1k",
                                                     "Vclk  clk_s 0 PULSE(0 {vddl} 50u 100n 100n 49.9u 100u)"]
    with pytest.raises(BenchError, match="no Vrst"):
        sb.host_lines(text, ("Vclk", "Vrst"))


def test_host_lines_of_the_project_harness():
    lines = sb.host_lines((sb.ROOT / "benches/harness.inc").read_text())
    assert [line.split()[0].lower() for line in lines] == [n.lower() for n in sb.HOST]


def test_trim_code_levels_and_an_undecided_output_fails():
    times = [0.0, 1.0]
    waves = {n: [1.2, 1.2] if n in ("tr4", "tr1") else [0.0, 0.0] for n in sb.TRIM}
    assert sb.trim_code(times, waves, 0.5, 1.2) == (0, 1, 0, 0, 1, 0)
    waves["tr0"] = [0.6, 0.6]
    with pytest.raises(BenchError):
        sb.trim_code(times, waves, 0.5, 1.2)


def test_check_replay_both_orders():
    code = (0, 1, 0, 1, 1, 0)
    sb.check_replay(1.7e-3, 1.7e-3 + 1e-6, code, code)
    with pytest.raises(BenchError, match="READY"):
        sb.check_replay(1.7e-3, 1.8e-3, code, code)        # cells a cycle late
    with pytest.raises(BenchError, match="READY"):
        sb.check_replay(1.8e-3, 1.7e-3, code, code)        # cells a cycle early
    with pytest.raises(BenchError, match="trim"):
        sb.check_replay(1.7e-3, 1.7e-3, code, (0, 1, 0, 1, 0, 0))


def test_check_options_needs_each_setting_in_the_log():
    log = ("Integration Method = TRAPEZOIDAL\nMaxOrder = 2\nMatrix solver:\nKLU\n"
           "reltol      (current) = 0.001\nabstol      (current) = 1e-12\nchgtol      (charge)  = 1e-16\ntrtol = 1.000000\n")
    sb.check_options(log)
    with pytest.raises(BenchError, match="options"):
        sb.check_options(log.replace("TRAPEZOIDAL", "GEAR"))
    with pytest.raises(BenchError, match="options"):
        sb.check_options(log.replace("0.001", "0.0001"))
    with pytest.raises(BenchError, match="options"):
        sb.check_options("")


def test_check_options_rejects_the_default_truncation_tolerance():
    log = ("Integration Method = TRAPEZOIDAL\nMaxOrder = 2\nMatrix solver:\nKLU\n"
           "reltol      (current) = 0.001\nabstol      (current) = 1e-12\nchgtol      (charge)  = 1e-16\ntrtol = 7.000000\n")
    with pytest.raises(BenchError, match="options"):
        sb.check_options(log)


def test_spice_number_scales():
    assert sb.spice_number("50u") == pytest.approx(50e-6)
    assert sb.spice_number("100n") == pytest.approx(100e-9)
    assert sb.spice_number("49.9u") == pytest.approx(49.9e-6)
    assert sb.spice_number("2meg") == pytest.approx(2e6)
    assert sb.spice_number("1e-3") == pytest.approx(1e-3)
    assert sb.spice_number("10ns") == pytest.approx(10e-9)
    for bad in ("", "u50", "1..2", "{vddl}"):
        with pytest.raises(BenchError):
            sb.spice_number(bad)


def _corners(text):
    words = " ".join(line.lstrip("+") for line in text.splitlines()).split("PWL(")[1].rstrip(")").split()
    return [(float(words[k]), words[k + 1]) for k in range(0, len(words), 2)]


def test_pulse_as_pwl_is_the_same_waveform():
    line = "Vclk  clk_s  0 PULSE(0 {vddl} 50u 100n 100n 49.9u 100u)"
    text = sb.pulse_as_pwl(line, 300e-6)
    assert text.startswith("Vclk clk_s 0 PWL(")
    pts = _corners(text)
    times = [t for t, _ in pts]
    assert times == sorted(set(times))
    # three periods from 50 us: rise 50-50.1 us, high to 100 us, fall to 100.1 us, ...
    want = [0.0]
    for k in range(3):
        b = 50e-6 + k * 100e-6
        want += [b, b + 100e-9, b + 50e-6, b + 50.1e-6]
    assert times == pytest.approx(want, abs=1e-15)
    assert [v for _, v in pts] == ["0"] + ["0", "{vddl}", "{vddl}", "0"] * 3


def test_pulse_as_pwl_garbled_fails():
    with pytest.raises(BenchError):
        sb.pulse_as_pwl("Vclk clk_s 0 PWL(0 0 1u 1)", 1e-3)
    with pytest.raises(BenchError):
        sb.pulse_as_pwl("Vclk clk_s 0 PULSE(0 1 50u 100n 100n 49.9u)", 1e-3)
    with pytest.raises(BenchError):
        sb.pulse_as_pwl("Vclk clk_s 0 PULSE(0 1 50u 0 100n 49.9u 100u)", 1e-3)
    with pytest.raises(BenchError):
        sb.pulse_as_pwl("Vclk clk_s 0 PULSE(0 1 50u 100n 100n 99.9u 100u)", 1e-3)


def test_the_harness_clock_becomes_pwl_in_the_cells_deck():
    lines = sb.host_lines((sb.ROOT / "benches/harness.inc").read_text())
    clk = [line for line in lines if line.lower().startswith("vclk")][0]
    pts = _corners(sb.pulse_as_pwl(clk, 2.9e-3))
    assert len(pts) == 1 + 4 * 29          # 29 clock cycles from 50 us to 2.9 ms


def test_unknown_arguments_fail():
    with pytest.raises(BenchError, match="usage"):
        sb.main(["--cell"])
    with pytest.raises(BenchError, match="usage"):
        sb.main(["--cells", "x"])
