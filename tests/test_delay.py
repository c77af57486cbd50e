"""Tests of scripts/delay.py (the delay bench's spread of the 50% step delay)."""

from __future__ import annotations

import numpy as np
import pytest

import delay
from measure_common import MeasureError

T0 = 300e-9
EDGE = 1e-9
HS = ("0", "1")
VCTRL = ("0.1", "0.2", "0.4", "0.7", "1.0")


def ramp_lag(t, tau, shift=0.0, te=EDGE):
    """A first-order lag tau driven by a 0..1 ramp of length te starting at T0 + shift."""
    x = np.clip(t - T0 - shift, 0, None)
    on = x - tau * (1 - np.exp(-x / tau))
    off = np.clip(x - te, 0, None)
    off = off - tau * (1 - np.exp(-off / tau))
    return (on - off) / te


def ramp_delay_ns(tau, shift=0.0, te=EDGE):
    """50% delay of ramp_lag against the input's midpoint (T0 + te/2), in ns."""
    return (shift + tau * np.log(2 * tau * (np.exp(te / tau) - 1) / te) - te / 2) * 1e9


def time_axis():
    t = np.concatenate((np.linspace(0, T0, 301), np.linspace(T0, T0 + 200e-9, 20001)[1:],
                        np.linspace(T0 + 200e-9, 1.5e-6, 1301)[1:]))
    return t


def write_set(folder, tools, taus_rise, taus_fall, skip=None):
    """All twenty records; taus_* map (hs, vctrl) to the lag in s."""
    t = time_axis()
    for (hs, v), tau in taus_rise.items():
        if skip != (hs, v, "rise"):
            tools.write_wrdata(folder / delay.record_name(hs, v, "rise"), [t, 0.23 + 0.1 * ramp_lag(t, tau)])
    for (hs, v), tau in taus_fall.items():
        if skip != (hs, v, "fall"):
            tools.write_wrdata(folder / delay.record_name(hs, v, "fall"), [t, 0.33 - 0.1 * ramp_lag(t, tau)])


def settings_taus(slowest, fastest, rest=10e-9):
    taus = {(h, v): rest for h in HS for v in VCTRL}
    taus[slowest[0]] = slowest[1]
    taus[fastest[0]] = fastest[1]
    return taus


def test_known_spread_both_directions(tmp_path, tools):
    rise = settings_taus((("1", "0.1"), 40e-9), (("0", "1.0"), 8e-9))
    fall = settings_taus((("0", "0.1"), 25e-9), (("1", "1.0"), 9e-9))
    write_set(tmp_path, tools, rise, fall)
    res = tools.run_script("delay.py", ["--t0", "300e-9"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = tools.figures(res.stdout)
    assert [n for n, _ in figs] == ["delay_spread_ns", "delay_spread_ns"]
    want_rise = ramp_delay_ns(40e-9) - ramp_delay_ns(8e-9)       # ~22.2 ns
    want_fall = ramp_delay_ns(25e-9) - ramp_delay_ns(9e-9)       # ~11.1 ns
    assert figs[0][1] == pytest.approx(want_rise, abs=0.02)
    assert figs[1][1] == pytest.approx(want_fall, abs=0.02)
    assert "hs 1, vctrl 0.1" in res.stdout and "hs 0, vctrl 1.0" in res.stdout


@pytest.mark.parametrize("swap", [False, True])
def test_extremes_in_either_order(tmp_path, tools, swap):
    a, b = (("0", "0.1"), 30e-9), (("1", "1.0"), 6e-9)
    if swap:
        a, b = ((a[0], b[1]), (b[0], a[1]))       # the slow and the fast setting change places
    rise = settings_taus(a, b) if a[1] > b[1] else settings_taus(b, a)
    fall = {k: 12e-9 for k in rise}
    fall[("0", "0.4")] = 14e-9
    write_set(tmp_path, tools, rise, fall)
    res = tools.run_script("delay.py", ["--t0", "300e-9"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = tools.figures(res.stdout)
    assert figs[0][1] == pytest.approx(ramp_delay_ns(30e-9) - ramp_delay_ns(6e-9), abs=0.02)
    assert figs[1][1] == pytest.approx(ramp_delay_ns(14e-9) - ramp_delay_ns(12e-9), abs=0.02)


def test_spread_picks_max_and_min_in_any_order():
    d = {("0", "0.1"): 31.0, ("0", "1.0"): 19.0, ("1", "0.1"): 35.0, ("1", "1.0"): 20.0}
    r = dict(reversed(list(d.items())))
    assert delay.spread(d) == (16.0, ("1", "0.1"), ("0", "1.0"))
    assert delay.spread(r) == delay.spread(d)


def test_a_shift_of_one_setting_moves_the_spread(tmp_path, tools):
    # a pure time shift of 4 ns on the slowest record adds 4 ns to the spread
    rise = {(h, v): 10e-9 for h in HS for v in VCTRL}
    write_set(tmp_path, tools, rise, rise)
    t = time_axis()
    tools.write_wrdata(tmp_path / delay.record_name("1", "0.4", "rise"), [t, 0.23 + 0.1 * ramp_lag(t, 10e-9, 4e-9)])
    res = tools.run_script("delay.py", ["--t0", "300e-9"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = tools.figures(res.stdout)
    assert figs[0][1] == pytest.approx(4.0, abs=0.01)
    assert figs[1][1] == pytest.approx(0.0, abs=0.01)


def test_a_missing_record_fails(tmp_path, tools):
    taus = {(h, v): 10e-9 for h in HS for v in VCTRL}
    write_set(tmp_path, tools, taus, taus, skip=("1", "0.7", "fall"))
    res = tools.run_script("delay.py", ["--t0", "300e-9"], tmp_path)
    assert res.returncode != 0
    assert "not found" in res.stderr and "delay_hs1_v0.7_fall.txt" in res.stderr
    assert tools.figures(res.stdout) == []


def test_a_record_moving_the_wrong_way_fails(tmp_path, tools):
    taus = {(h, v): 10e-9 for h in HS for v in VCTRL}
    write_set(tmp_path, tools, taus, taus)
    t = time_axis()
    # a "rise" record that falls (the deck's two steps swapped)
    tools.write_wrdata(tmp_path / delay.record_name("0", "0.2", "rise"), [t, 0.33 - 0.1 * ramp_lag(t, 10e-9)])
    res = tools.run_script("delay.py", ["--t0", "300e-9"], tmp_path)
    assert res.returncode != 0
    assert "rise record" in res.stderr
    assert tools.figures(res.stdout) == []


@pytest.mark.parametrize(
    "content, message",
    [("", "empty"), (" 0 0.2\n 1e-7 0.2\n 5e-7 zz\n", "not a number"),
     (" 0 0.2\n 1e-7 NaN\n 1.5e-6 0.3\n", "NaN"), (" 0 0.2\n 1e-7 0.2 1\n 1.5e-6 0.3\n", "ragged")],
)
def test_a_garbled_record_fails(tmp_path, tools, content, message):
    taus = {(h, v): 10e-9 for h in HS for v in VCTRL}
    write_set(tmp_path, tools, taus, taus)
    (tmp_path / delay.record_name("1", "1.0", "rise")).write_text(content)
    res = tools.run_script("delay.py", ["--t0", "300e-9"], tmp_path)
    assert res.returncode != 0
    assert message in res.stderr
    assert tools.figures(res.stdout) == []


def test_one_setting_is_no_spread(tmp_path, tools):
    taus = {(h, v): 10e-9 for h in HS for v in VCTRL}
    write_set(tmp_path, tools, taus, taus)
    res = tools.run_script("delay.py", ["--t0", "300e-9", "--hs", "1", "--vctrl", "0.1"], tmp_path)
    assert res.returncode != 0
    assert "at least two settings" in res.stderr
    with pytest.raises(MeasureError):
        delay.spread({("1", "0.1"): 3.0})


def test_no_run_folder_fails(tools):
    res = tools.run_script("delay.py", ["--t0", "300e-9"], None)
    assert res.returncode != 0
    assert "SIGNOFF_DIR" in res.stderr
