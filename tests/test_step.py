"""Tests of scripts/step.py."""

from __future__ import annotations

import re
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

import step
from measure_common import MeasureError, read_wrdata

T0 = 1e-6
EDGE = 1e-9


def time_axis(t_end=3e-6, seed=1):
    """Non-uniform steps, fine around the step like a simulator's."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(1e-9, 5e-9, size=2000))
    fine = T0 + np.cumsum(rng.uniform(0.01e-9, 0.1e-9, size=4000))
    t = np.unique(np.concatenate(([0.0], coarse[coarse < T0], fine[fine < T0 + 100e-9],
                                  coarse[coarse > T0 + 100e-9])))
    t = t[t < t_end]
    return np.append(t, t_end)


def second_order(t, zeta, wn, shift=0.0):
    """Unit step response of wn^2/(s^2 + 2 zeta wn s + wn^2), starting at T0 + shift."""
    x = np.clip(t - T0 - shift, 0, None)
    wd = wn * np.sqrt(1 - zeta**2)
    phi = np.arccos(zeta)
    return 1 - np.exp(-zeta * wn * x) * np.sin(wd * x + phi) / np.sqrt(1 - zeta**2)


def first_order(t, tau, shift=0.0):
    x = np.clip(t - T0 - shift, 0, None)
    return 1 - np.exp(-x / tau)


def test_second_order_zeta_half_overshoot():
    t = time_axis()
    wn = 2 * np.pi * 20e6
    y = 0.8 + 0.1 * second_order(t, 0.5, wn)
    r = step.step_from_samples(t, y, T0, EDGE)
    expected = 100 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.25))      # 16.303 %
    assert expected == pytest.approx(16.303, abs=1e-3)
    assert r.overshoot_pct == pytest.approx(expected, abs=0.05)
    # the 50 % point of the analytic response, less the input's midpoint
    t50 = brentq(lambda x: second_order(np.array([T0 + x]), 0.5, wn)[0] - 0.5, 1e-12, 50e-9)
    assert r.delay50_ns == pytest.approx((t50 - EDGE / 2) * 1e9, abs=0.01)
    assert r.initial == pytest.approx(0.8, abs=1e-6)
    assert r.final == pytest.approx(0.9, abs=1e-6)


def test_first_order_no_overshoot_and_known_delay():
    tau, shift = 10e-9, 2e-9
    t = time_axis(seed=2)
    y = 0.6 + 0.1 * first_order(t, tau, shift)
    r = step.step_from_samples(t, y, T0, EDGE)
    assert r.overshoot_pct == 0.0
    # 50 % at t0 + shift + tau ln 2; the input's 50 % point is t0 + edge/2
    assert r.delay50_ns == pytest.approx((shift + tau * np.log(2) - EDGE / 2) * 1e9, abs=0.005)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_falling_step_mirrors_rising(zeta):
    t = time_axis(seed=3)
    wn = 2 * np.pi * 30e6
    up = step.step_from_samples(t, 1.0 + 0.1 * second_order(t, zeta, wn), T0, EDGE)
    dn = step.step_from_samples(t, 1.0 - 0.1 * second_order(t, zeta, wn), T0, EDGE)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert dn.overshoot_pct == pytest.approx(expected, abs=0.05)
    assert dn.overshoot_pct == pytest.approx(up.overshoot_pct, abs=1e-9)
    assert dn.delay50_ns == pytest.approx(up.delay50_ns, abs=1e-9)
    assert dn.step == pytest.approx(-0.1, abs=1e-6)


def test_falling_first_order_has_no_overshoot():
    t = time_axis(seed=4)
    r = step.step_from_samples(t, 0.7 - 0.1 * first_order(t, 20e-9), T0, EDGE)
    assert r.overshoot_pct == 0.0
    assert r.delay50_ns == pytest.approx((20e-9 * np.log(2) - EDGE / 2) * 1e9, abs=0.005)


def test_step_below_the_floor_fails():
    t = time_axis(seed=5)
    y = 0.9 + 0.5e-3 * first_order(t, 10e-9)
    with pytest.raises(MeasureError, match="below the 1 mV floor"):
        step.step_from_samples(t, y, T0, EDGE)
    # the floor is an option
    r = step.step_from_samples(t, y, T0, EDGE, min_step=0.1e-3)
    assert r.overshoot_pct == 0.0


def test_t0_outside_the_record_fails():
    t = time_axis(seed=6)
    y = 0.9 + 0.1 * first_order(t, 10e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        step.step_from_samples(t, y, 0.0, EDGE)
    with pytest.raises(MeasureError, match="not inside the record"):
        step.step_from_samples(t, y, 5e-6, EDGE)


def test_record_too_short_after_the_step_fails():
    t = np.linspace(0, 1.05e-6, 2001)
    y = 0.9 + 0.1 * first_order(t, 10e-9)
    with pytest.raises(MeasureError, match="too short after t0"):
        step.step_from_samples(t, y, T0, EDGE)


# ---- the CLI ----

def test_cli_prints_the_two_figures(tmp_path, tools):
    t = time_axis(seed=7)
    tools.write_wrdata(tmp_path / "step_out.txt", [t, 0.8 + 0.1 * second_order(t, 0.5, 2 * np.pi * 20e6)])
    res = tools.run_script("step.py", ["--t0", "1e-6"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = tools.figures(res.stdout)
    assert [n for n, _ in figs] == ["overshoot_pct", "delay50_ns"]
    assert dict(figs)["overshoot_pct"] == pytest.approx(16.303, abs=0.05)


def test_cli_edge_option_shifts_the_delay(tmp_path, tools):
    t = time_axis(seed=8)
    tools.write_wrdata(tmp_path / "step_out.txt", [t, 0.8 + 0.1 * first_order(t, 10e-9, 3e-9)])
    d1 = dict(tools.figures(tools.run_script("step.py", ["--t0", "1e-6"], tmp_path).stdout))["delay50_ns"]
    d5 = dict(tools.figures(tools.run_script("step.py", ["--t0", "1e-6", "--edge", "5e-9"], tmp_path).stdout))["delay50_ns"]
    assert d1 == pytest.approx((3e-9 + 10e-9 * np.log(2) - 0.5e-9) * 1e9, abs=0.01)
    assert d1 - d5 == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_unequal_pair_reports_the_worst_in_either_order(tmp_path, tools, order):
    t = time_axis(seed=9)
    a = 0.8 + 0.1 * second_order(t, 0.5, 2 * np.pi * 40e6)             # 16.3 %, fast
    b = 0.9 - 0.1 * first_order(t, 30e-9)                              # 0 %, slow, falling
    tools.write_wrdata(tmp_path / "a.txt", [t, a])
    tools.write_wrdata(tmp_path / "b.txt", [t, b])
    files = ["a.txt", "b.txt"] if order == "ab" else ["b.txt", "a.txt"]
    res = tools.run_script("step.py", ["--t0", "1e-6", "--file", files[0], "--file", files[1]], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = dict(tools.figures(res.stdout))
    assert figs["overshoot_pct"] == pytest.approx(16.303, abs=0.05)
    assert figs["delay50_ns"] == pytest.approx((30e-9 * np.log(2) - 0.5e-9) * 1e9, abs=0.01)
    ra = step.step_from_file(tmp_path / "a.txt", T0)
    rb = step.step_from_file(tmp_path / "b.txt", T0)
    assert step.worst([ra, rb]) == step.worst([rb, ra])


def test_cli_small_step_fails_and_says_so(tmp_path, tools):
    t = time_axis(seed=10)
    tools.write_wrdata(tmp_path / "step_out.txt", [t, 0.9 + 0.2e-3 * first_order(t, 10e-9)])
    res = tools.run_script("step.py", ["--t0", "1e-6"], tmp_path)
    assert res.returncode != 0
    assert "floor" in res.stderr
    assert tools.figures(res.stdout) == []


def test_cli_needs_t0(tmp_path, tools):
    res = tools.run_script("step.py", [], tmp_path)
    assert res.returncode != 0
    assert "--t0" in res.stderr


@pytest.mark.parametrize(
    "content, message",
    [
        ("", "empty"),
        (" 0 0.9\n 1e-6 0.9\n 2e-6 x\n", "not a number"),
        (" 0 0.9\n 1e-6 0.9 0.9\n 2e-6 1.0\n", "ragged row"),
        (" 0 0.9\n 1e-6 NaN\n 2e-6 1.0\n", "NaN"),
        (" 0 0.9\n 2e-6 1.0\n 1e-6 0.9\n", "time goes backwards"),
    ],
)
def test_garbled_files_fail(tmp_path, tools, content, message):
    (tmp_path / "step_out.txt").write_text(content)
    res = tools.run_script("step.py", ["--t0", "1e-6"], tmp_path)
    assert res.returncode != 0
    assert message in res.stderr
    assert tools.figures(res.stdout) == []


def test_missing_file_fails(tmp_path, tools):
    res = tools.run_script("step.py", ["--t0", "1e-6"], tmp_path)
    assert res.returncode != 0
    assert "not found" in res.stderr


def test_one_missing_file_of_a_pair_fails(tmp_path, tools):
    t = time_axis(seed=11)
    tools.write_wrdata(tmp_path / "a.txt", [t, 0.8 + 0.1 * first_order(t, 10e-9)])
    res = tools.run_script("step.py", ["--t0", "1e-6", "--file", "a.txt", "--file", "b.txt"], tmp_path)
    assert res.returncode != 0
    assert "not found" in res.stderr
    assert tools.figures(res.stdout) == []


# ---- a real ngspice record ----

def test_ngspice_rc_ramp_responses(tmp_path, tools):
    tools.run_ngspice(tools.cases / "step_rc.cir", tmp_path)

    def ramp_delay(tau, te=1e-9):   # first-order lag driven by a linear ramp of length te
        return tau * np.log(2 * tau * (np.exp(te / tau) - 1) / te) - te / 2

    up = step.step_from_file(tmp_path / "step_up.txt", 200e-9)
    dn = step.step_from_file(tmp_path / "step_dn.txt", 200e-9)
    assert up.step == pytest.approx(0.1, abs=1e-5) and dn.step == pytest.approx(-0.1, abs=1e-5)
    assert up.overshoot_pct < 0.01 and dn.overshoot_pct < 0.01
    assert up.delay50_ns == pytest.approx(ramp_delay(10e-9) * 1e9, abs=0.02)
    assert dn.delay50_ns == pytest.approx(ramp_delay(20e-9) * 1e9, abs=0.02)
    for files in (["step_up.txt", "step_dn.txt"], ["step_dn.txt", "step_up.txt"]):
        args = ["--t0", "200e-9"] + [x for f in files for x in ("--file", f)]
        res = tools.run_script("step.py", args, tmp_path)
        assert res.returncode == 0, res.stderr
        assert dict(tools.figures(res.stdout))["delay50_ns"] == pytest.approx(ramp_delay(20e-9) * 1e9, abs=0.02)


# ---- both ways: one record that rises at T_RISE and falls back at T_FALL (the step bench) ----

T_RISE, T_FALL = 300e-9, 1.5e-6


def both_ways_axis(t_end=2.7e-6, seed=20):
    """Non-uniform steps, fine after each edge and a point on each edge, like a simulator's
    (which keeps a breakpoint at every corner of a pwl source)."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(1e-9, 5e-9, size=3000))
    fine = np.concatenate([t0 + np.cumsum(rng.uniform(0.01e-9, 0.1e-9, size=3000)) for t0 in (T_RISE, T_FALL)])
    t = np.unique(np.concatenate(([0.0, T_RISE, T_FALL], coarse, fine)))
    t = t[t < t_end]
    return np.append(t, t_end)


def shifted(resp, t, t0):
    """A unit response written for a step at T0, moved to start at t0."""
    return resp(t - (t0 - T0))


def up_and_down(t, up, down, base=0.3, size=0.1):
    """The output of the bench: base, +size from T_RISE with the unit response up, back by size from
    T_FALL with the unit response down."""
    return base + size * shifted(up, t, T_RISE) - size * shifted(down, t, T_FALL)


UNDERDAMPED = lambda zeta, wn: (lambda t: second_order(t, zeta, wn))
LAG = lambda tau: (lambda t: first_order(t, tau))


def os_of(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


def delay_of_second_order(zeta, wn):
    t50 = brentq(lambda x: second_order(np.array([T0 + x]), zeta, wn)[0] - 0.5, 1e-12, 50e-9)
    return (t50 - EDGE / 2) * 1e9


@pytest.mark.parametrize("rising_rings", [True, False])
def test_both_ways_known_answers_in_either_direction(rising_rings):
    """Unequal responses each way, and each swapped over: the rising figures must be the rising
    step's, the falling ones the falling step's."""
    wn, tau = 2 * np.pi * 25e6, 15e-9
    ring, lag = UNDERDAMPED(0.5, wn), LAG(tau)
    t = both_ways_axis()
    y = up_and_down(t, ring, lag) if rising_rings else up_and_down(t, lag, ring)
    rise, fall = step.both_ways_from_samples(t, y, T_RISE, T_FALL, EDGE)
    ring_os, ring_delay = os_of(0.5), delay_of_second_order(0.5, wn)
    lag_delay = (tau * np.log(2) - EDGE / 2) * 1e9
    r_os, r_d, f_os, f_d = ((ring_os, ring_delay, 0.0, lag_delay) if rising_rings
                            else (0.0, lag_delay, ring_os, ring_delay))
    assert rise.step == pytest.approx(0.1, abs=1e-6) and fall.step == pytest.approx(-0.1, abs=1e-6)
    assert rise.overshoot_pct == pytest.approx(r_os, abs=0.05)
    assert fall.overshoot_pct == pytest.approx(f_os, abs=0.05)
    assert rise.delay50_ns == pytest.approx(r_d, abs=0.01)
    assert fall.delay50_ns == pytest.approx(f_d, abs=0.01)


@pytest.mark.parametrize("which", ["both", "first", "second"])
def test_swapped_edge_is_caught(which):
    t = both_ways_axis(seed=21)
    lag = LAG(10e-9)
    up = 0.3 + 0.1 * shifted(lag, t, T_RISE)
    if which == "both":          # falls at T_RISE and rises back at T_FALL
        y = 0.4 - 0.1 * shifted(lag, t, T_RISE) + 0.1 * shifted(lag, t, T_FALL)
        match = "falls by 100 mV at 3e-07 s"
    elif which == "first":       # falls at T_RISE and again at T_FALL
        y = 0.4 - 0.1 * shifted(lag, t, T_RISE) - 0.1 * shifted(lag, t, T_FALL)
        match = "falls by 100 mV at 3e-07 s"
    else:                        # rises at T_RISE and again at T_FALL
        y = up + 0.1 * shifted(lag, t, T_FALL)
        match = "rises by 100 mV at 1.5e-06 s"
    with pytest.raises(MeasureError, match=match):
        step.both_ways_from_samples(t, y, T_RISE, T_FALL, EDGE)


def test_both_ways_needs_time_to_settle_after_the_fall():
    t = both_ways_axis(t_end=2.2e-6, seed=22)
    y = up_and_down(t, LAG(10e-9), LAG(10e-9))
    with pytest.raises(MeasureError, match="before the falling step has had as long to settle"):
        step.both_ways_from_samples(t, y, T_RISE, T_FALL, EDGE)


def test_both_ways_edges_in_order():
    t = both_ways_axis(seed=23)
    y = up_and_down(t, LAG(10e-9), LAG(10e-9))
    with pytest.raises(MeasureError, match="need record start < rise"):
        step.both_ways_from_samples(t, y, T_FALL, T_RISE, EDGE)


def test_both_ways_return_too_small_fails():
    t = both_ways_axis(seed=24)
    y = 0.3 + 0.1 * shifted(LAG(10e-9), t, T_RISE) - 0.5e-3 * shifted(LAG(10e-9), t, T_FALL)
    with pytest.raises(MeasureError, match="below the 1 mV floor"):
        step.both_ways_from_samples(t, y, T_RISE, T_FALL, EDGE)


@pytest.mark.parametrize("rising_rings", [True, False])
def test_cli_both_ways_prints_rising_then_falling(tmp_path, tools, rising_rings):
    wn, tau = 2 * np.pi * 25e6, 15e-9
    t = both_ways_axis(seed=25)
    ring, lag = UNDERDAMPED(0.5, wn), LAG(tau)
    y = up_and_down(t, ring, lag) if rising_rings else up_and_down(t, lag, ring)
    tools.write_wrdata(tmp_path / "step_out.txt", [t, y])
    res = tools.run_script("step.py", ["--rise-at", "300e-9", "--fall-at", "1.5e-6"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = tools.figures(res.stdout)
    assert [n for n, _ in figs] == ["overshoot_pct", "delay50_ns", "reach_mv"] * 2
    os_rise, os_fall = figs[0][1], figs[3][1]
    expected = (os_of(0.5), 0.0) if rising_rings else (0.0, os_of(0.5))
    assert (os_rise, os_fall) == pytest.approx(expected, abs=0.05)
    assert (figs[2][1], figs[5][1]) == pytest.approx((100.0, 100.0), abs=1e-3)
    lines = res.stdout.splitlines()
    assert lines[0].startswith("# rising step (photocurrent up at 300 ns)")
    assert lines[1].startswith("# step: step_out.txt: rising 100 mV")
    assert lines[5].startswith("# falling step (photocurrent down at 1500 ns)")
    assert lines[6].startswith("# step: step_out.txt: falling -100 mV")


@pytest.mark.parametrize("args, message", [
    (["--rise-at", "300e-9"], "together"),
    (["--fall-at", "1.5e-6"], "together"),
    (["--t0", "300e-9", "--rise-at", "300e-9", "--fall-at", "1.5e-6"], "together"),
    (["--rise-at", "300e-9", "--fall-at", "1.5e-6", "--file", "a.txt", "--file", "b.txt"], "one record"),
    ([], "give --t0"),
])
def test_cli_both_ways_option_errors(tmp_path, tools, args, message):
    t = both_ways_axis(seed=26)
    tools.write_wrdata(tmp_path / "step_out.txt", [t, up_and_down(t, LAG(10e-9), LAG(10e-9))])
    res = tools.run_script("step.py", args, tmp_path)
    assert res.returncode != 0
    assert message in res.stderr
    assert tools.figures(res.stdout) == []


def test_cli_both_ways_swapped_record_prints_nothing(tmp_path, tools):
    t = both_ways_axis(seed=27)
    lag = LAG(10e-9)
    tools.write_wrdata(tmp_path / "step_out.txt",
                       [t, 0.4 - 0.1 * shifted(lag, t, T_RISE) + 0.1 * shifted(lag, t, T_FALL)])
    res = tools.run_script("step.py", ["--rise-at", "300e-9", "--fall-at", "1.5e-6"], tmp_path)
    assert res.returncode != 0
    assert "swapped edge" in res.stderr
    assert tools.figures(res.stdout) == []


def test_ngspice_record_both_ways(tmp_path, tools):
    tools.run_ngspice(tools.cases / "step_both.cir", tmp_path)

    def ramp_delay(tau, te=1e-9):
        return (tau * np.log(2 * tau * (np.exp(te / tau) - 1) / te) - te / 2) * 1e9

    d = read_wrdata(tmp_path / "step_both.txt", ncols=2)
    rise, fall = step.both_ways_from_samples(d.column(0), d.column(1), 200e-9, 800e-9, EDGE)
    assert rise.delay50_ns == pytest.approx(ramp_delay(10e-9), abs=0.02)
    assert fall.delay50_ns == pytest.approx(ramp_delay(20e-9), abs=0.02)
    assert rise.overshoot_pct < 0.01 and fall.overshoot_pct < 0.01
    res = tools.run_script("step.py", ["--rise-at", "200e-9", "--fall-at", "800e-9", "--file", "step_both.txt"],
                           tmp_path)
    assert res.returncode == 0, res.stderr
    delays = [v for n, v in tools.figures(res.stdout) if n == "delay50_ns"]
    assert delays == pytest.approx([ramp_delay(10e-9), ramp_delay(20e-9)], abs=0.02)
    res = tools.run_script("step.py", ["--rise-at", "200e-9", "--fall-at", "800e-9", "--file", "step_swapped.txt"],
                           tmp_path)
    assert res.returncode != 0
    assert "swapped edge" in res.stderr


# ---- reach: the settled change of OUT at each edge, mV, positive ----

def reach_figures(stdout: str, tools) -> tuple[float, float]:
    figs = tools.figures(stdout)
    assert [n for n, _ in figs] == ["overshoot_pct", "delay50_ns", "reach_mv"] * 2
    return figs[2][1], figs[5][1]


@pytest.mark.parametrize("sizes", [(0.1, 0.08), (0.08, 0.1)])
def test_reach_unequal_between_edges_in_either_order(tmp_path, tools, sizes):
    """A falling step that comes back short (or long) of the rise: each reach is its own edge's."""
    up, down = sizes
    t = both_ways_axis(seed=40)
    y = 0.3 + up * shifted(LAG(12e-9), t, T_RISE) - down * shifted(LAG(12e-9), t, T_FALL)
    rise, fall = step.both_ways_from_samples(t, y, T_RISE, T_FALL, EDGE)
    assert (rise.reach_mv, fall.reach_mv) == pytest.approx((1e3 * up, 1e3 * down), abs=1e-3)
    tools.write_wrdata(tmp_path / "step_out.txt", [t, y])
    res = tools.run_script("step.py", ["--rise-at", "300e-9", "--fall-at", "1.5e-6"], tmp_path)
    assert res.returncode == 0, res.stderr
    assert reach_figures(res.stdout, tools) == pytest.approx((1e3 * up, 1e3 * down), abs=1e-3)


def test_reach_is_the_settled_level_not_the_peak():
    """A ringing step (16 % overshoot) reaches its final level, not its peak."""
    t = both_ways_axis(seed=41)
    ring = UNDERDAMPED(0.5, 2 * np.pi * 25e6)
    rise, fall = step.both_ways_from_samples(t, up_and_down(t, ring, ring, size=0.06), T_RISE, T_FALL, EDGE)
    assert rise.overshoot_pct == pytest.approx(os_of(0.5), abs=0.05)
    assert (rise.reach_mv, fall.reach_mv) == pytest.approx((60.0, 60.0), abs=1e-3)


@pytest.mark.parametrize("record, expected", [
    ("reach_even.txt", (80.0, 80.0)),      # 80 mV each way: prints 80, not 40 or 160
    ("reach_short.txt", (100.0, 80.0)),    # the falling step compressed
    ("reach_long.txt", (80.0, 100.0)),     # the same, the other way round
])
def test_ngspice_rc_reach(tmp_path, tools, record, expected):
    tools.run_ngspice(tools.cases / "step_reach.cir", tmp_path)
    res = tools.run_script("step.py", ["--rise-at", "200e-9", "--fall-at", "800e-9", "--file", record], tmp_path)
    assert res.returncode == 0, res.stderr
    assert reach_figures(res.stdout, tools) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("content, message", [
    (None, "not found"),
    ("", "empty"),
    (" 0 0.3\n 1e-6 0.4\n 2e-6 x\n", "not a number"),
    (" 0 0.3\n 1e-6 0.4 0.4\n 2.7e-6 0.3\n", "ragged row"),
])
def test_reach_missing_or_garbled_record_fails(tmp_path, tools, content, message):
    if content is not None:
        (tmp_path / "step_out.txt").write_text(content)
    res = tools.run_script("step.py", ["--rise-at", "300e-9", "--fall-at", "1.5e-6"], tmp_path)
    assert res.returncode != 0
    assert message in res.stderr
    assert tools.figures(res.stdout) == []


def test_step_bench_and_its_post_agree(tools):
    """The step bench's photocurrent edges are where its post line looks, and the record runs long
    enough for the falling step to settle as long as the rising one."""
    cfg = tomllib.loads((tools.root / "signoff" / "dahtia.toml").read_text())
    post = next(b for b in cfg["bench"] if b["name"] == "step")["post"].split()
    assert post[1] == "scripts/step.py"
    rise = float(post[post.index("--rise-at") + 1])
    fall = float(post[post.index("--fall-at") + 1])
    deck = (tools.root / "benches" / "step.sp").read_text()
    m = re.search(r"^Ipd\s+IN\s+0\s.*pwl\(0 0 (\S+) 0 (\S+) \{istep\} (\S+) \{istep\} (\S+) 0\)", deck, re.M)
    assert m, "the step bench's photocurrent is not the rise-and-fall pwl"

    def si(x):
        scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
        return float(x[:-1]) * scale[x[-1]] if x[-1] in scale else float(x)

    r0, r1, f0, f1 = (si(x) for x in m.groups())
    assert (r0, f0) == pytest.approx((rise, fall), rel=1e-9)
    assert r1 - r0 == pytest.approx(1e-9, rel=1e-6) and f1 - f0 == pytest.approx(1e-9, rel=1e-6)
    tend = si(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    assert tend >= fall + (fall - 0.0) - rise - 1e-12


# ---- 1 % settling (the datasheet's figure, read from the step bench's records) ----

def analytic_settle_ns(resp, band=0.01, t_max=3e-6):
    """The last time the analytic unit response resp(x) (x from the step's start) is outside
    1 +- band, found on a 1 ps grid and refined with brentq, less the input's 50 % point."""
    x = np.arange(0, t_max, 1e-12 * 100)
    e = np.abs(resp(x) - 1) - band
    k = np.nonzero(e > 0)[0][-1]
    xs = brentq(lambda u: abs(resp(np.array([u]))[0] - 1) - band, x[k], x[k + 1])
    return (xs - EDGE / 2) * 1e9


def test_first_order_settles_in_tau_ln_100():
    tau, shift = 10e-9, 2e-9
    t = time_axis(seed=30)
    y = 0.6 + 0.1 * first_order(t, tau, shift)
    r = step.step_from_samples(t, y, T0, EDGE)
    ts = step.settling_from_samples(t, y, T0, r.initial, r.final, EDGE)
    # 1 - exp(-x/tau) enters 0.99 at x = tau ln 100 = 46.05 ns
    assert ts == pytest.approx((shift + tau * np.log(100) - EDGE / 2) * 1e9, abs=0.05)
    # a 2 % band: tau ln 50, 6.9 ns earlier
    ts2 = step.settling_from_samples(t, y, T0, r.initial, r.final, EDGE, band=0.02)
    assert ts2 == pytest.approx((shift + tau * np.log(50) - EDGE / 2) * 1e9, abs=0.05)


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_underdamped_settling_rising_and_falling(zeta):
    wn = 2 * np.pi * 20e6
    t = time_axis(seed=31)
    expected = analytic_settle_ns(lambda x: second_order(x + T0, zeta, wn))
    for sign in (1, -1):
        y = 0.9 + sign * 0.1 * second_order(t, zeta, wn)
        r = step.step_from_samples(t, y, T0, EDGE)
        ts = step.settling_from_samples(t, y, T0, r.initial, r.final, EDGE)
        assert ts == pytest.approx(expected, abs=0.3)
    # the ringing takes longer than the 50 % delay by far, and longer at the lower damping
    assert expected > 3 * r.delay50_ns


def test_slow_tail_sets_the_settling_time():
    """A fast main response with a 2 % tail of 200 ns: the tail, not the edge, sets the 1 % time."""
    t = time_axis(seed=32)
    y = 0.5 + 0.1 * (0.98 * first_order(t, 5e-9) + 0.02 * first_order(t, 200e-9))
    r = step.step_from_samples(t, y, T0, EDGE)
    ts = step.settling_from_samples(t, y, T0, r.initial, r.final, EDGE)
    # 0.02 exp(-x/200n) = 0.01 at x = 200n ln 2 = 138.6 ns (the fast part long gone)
    assert ts == pytest.approx((200e-9 * np.log(2) - EDGE / 2) * 1e9, abs=0.3)


def test_record_that_does_not_settle_fails():
    t = time_axis(seed=33)
    y = 0.5 + 0.1 * first_order(t, 1e-6)        # still rising 1.5 % across the final window
    r = step.step_from_samples(t, y, T0, EDGE)
    with pytest.raises(MeasureError, match="does not settle within the record"):
        step.settling_from_samples(t, y, T0, r.initial, r.final, EDGE)


def test_settling_bad_inputs_fail():
    t = time_axis(seed=34)
    y = 0.5 + 0.1 * first_order(t, 10e-9)
    with pytest.raises(MeasureError, match="no step"):
        step.settling_from_samples(t, y, T0, 0.5, 0.5, EDGE)
    with pytest.raises(MeasureError, match="band"):
        step.settling_from_samples(t, y, T0, 0.5, 0.6, EDGE, band=0.0)
    with pytest.raises(MeasureError, match="not inside the record"):
        step.settling_from_samples(t, y, 5e-6, 0.5, 0.6, EDGE)
    with pytest.raises(MeasureError, match="NaN"):
        step.settling_from_samples(t, np.where(t > 2e-6, np.nan, y), T0, 0.5, 0.6, EDGE)


@pytest.mark.parametrize("rising_slow", [True, False])
def test_both_ways_settling_known_answers_in_either_direction(rising_slow):
    """Unequal settling each way, and swapped over: each figure must be its own direction's."""
    slow, fast = LAG(40e-9), LAG(8e-9)
    t = both_ways_axis(seed=35)
    y = up_and_down(t, slow, fast) if rising_slow else up_and_down(t, fast, slow)
    ts_rise, ts_fall = step.both_ways_settling(t, y, T_RISE, T_FALL, EDGE)
    slow_ns = (40e-9 * np.log(100) - EDGE / 2) * 1e9        # 183.7 ns
    fast_ns = (8e-9 * np.log(100) - EDGE / 2) * 1e9         # 36.3 ns
    expected = (slow_ns, fast_ns) if rising_slow else (fast_ns, slow_ns)
    assert (ts_rise, ts_fall) == pytest.approx(expected, abs=0.1)


def test_both_ways_settling_keeps_the_record_checks():
    t = both_ways_axis(seed=36)
    lag = LAG(10e-9)
    y = 0.4 - 0.1 * shifted(lag, t, T_RISE) + 0.1 * shifted(lag, t, T_FALL)
    with pytest.raises(MeasureError, match="swapped edge"):
        step.both_ways_settling(t, y, T_RISE, T_FALL, EDGE)
