"""Tests of scripts/thd.py and the strict wrdata reader it uses."""

from __future__ import annotations

import numpy as np
import pytest

import thd
from measure_common import MeasureError, read_wrdata

F0 = 1e6


def nonuniform_time(t_end: float, h_min: float, h_max: float, seed: int = 1) -> np.ndarray:
    """Time points with random steps in [h_min, h_max], from 0 to exactly t_end."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(h_min, h_max, size=int(2 * t_end / h_min))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end]
    return np.append(t, t_end)


def signal(t, amp=0.15, offset=0.9, h2=0.0, h3=0.0, ph2=0.7, ph3=-1.9):
    w = 2 * np.pi * F0 * t
    return offset + amp * (np.sin(w) + h2 * np.sin(2 * w + ph2) + h3 * np.sin(3 * w + ph3))


def test_pure_sine_has_very_low_thd():
    t = nonuniform_time(10e-6, 0.5e-9, 5e-9)
    r = thd.thd_from_samples(t, signal(t), F0, 4)
    assert r.thd_db < -100
    assert r.fundamental_v == pytest.approx(0.15, rel=1e-5)


def test_known_second_and_third_harmonic_gives_minus_30_db():
    # 3 % 2nd and 1 % 3rd: THD = 10 log10(0.03^2 + 0.01^2) = -30.0 dB
    t = nonuniform_time(10e-6, 0.5e-9, 5e-9, seed=7)
    r = thd.thd_from_samples(t, signal(t, h2=0.03, h3=0.01), F0, 4)
    assert r.thd_db == pytest.approx(-30.0, abs=0.1)
    assert r.thd_db == pytest.approx(-30.0, abs=0.01)   # in fact much better than asked
    assert r.harmonics_dbc[0] == pytest.approx(20 * np.log10(0.03), abs=0.01)
    assert r.harmonics_dbc[1] == pytest.approx(20 * np.log10(0.01), abs=0.01)


def test_known_peak_to_peak():
    t = nonuniform_time(8e-6, 0.5e-9, 5e-9, seed=3)
    r = thd.thd_from_samples(t, signal(t, amp=0.15), F0, 4)
    assert r.out_pp_mv == pytest.approx(300.0, abs=0.05)


def test_nonuniform_steps_agree_with_uniform_ones():
    tu = np.linspace(0, 10e-6, 10001)
    tn = nonuniform_time(10e-6, 0.2e-9, 8e-9, seed=11)
    ru = thd.thd_from_samples(tu, signal(tu, h2=0.02, h3=0.005), F0, 4)
    rn = thd.thd_from_samples(tn, signal(tn, h2=0.02, h3=0.005), F0, 4)
    assert rn.thd_db == pytest.approx(ru.thd_db, abs=0.01)
    assert rn.out_pp_mv == pytest.approx(ru.out_pp_mv, abs=0.05)


def test_only_the_last_whole_periods_count():
    # a start-up transient (decaying, with strong distortion) before the last 4 periods
    t = nonuniform_time(12e-6, 0.5e-9, 4e-9, seed=5)
    y = signal(t, h2=0.03, h3=0.01)
    early = t < 7.5e-6
    y[early] += 0.3 * np.sin(2 * np.pi * 3.3e6 * t[early]) * np.exp(-t[early] / 1e-6)
    r = thd.thd_from_samples(t, y, F0, 4)
    assert r.thd_db == pytest.approx(-30.0, abs=0.05)
    assert r.t_start == pytest.approx(8e-6)


def test_record_shorter_than_the_periods_fails():
    t = nonuniform_time(3.5e-6, 0.5e-9, 4e-9)
    with pytest.raises(MeasureError, match="shorter than 4 periods"):
        thd.thd_from_samples(t, signal(t), F0, 4)


def test_too_few_points_a_period_fails():
    t = np.linspace(0, 10e-6, 101)          # 10 points a period
    with pytest.raises(MeasureError, match="points in the last"):
        thd.thd_from_samples(t, signal(t), F0, 4)


def test_no_fundamental_fails():
    t = np.linspace(0, 10e-6, 5001)
    with pytest.raises(MeasureError, match="no fundamental"):
        thd.thd_from_samples(t, np.full_like(t, 0.9), F0, 4)


# ---- the CLI, as signoff runs it ----

def test_cli_prints_the_two_figures(tmp_path, tools):
    t = nonuniform_time(10e-6, 0.5e-9, 5e-9, seed=2)
    tools.write_wrdata(tmp_path / "thd_out.txt", [t, signal(t, amp=0.15, h2=0.03, h3=0.01)])
    res = tools.run_script("thd.py", [], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = dict(tools.figures(res.stdout))
    assert list(dict(tools.figures(res.stdout))) == ["thd_db", "out_pp_mv"]
    assert figs["thd_db"] == pytest.approx(-30.0, abs=0.1)
    assert figs["out_pp_mv"] > 250


def test_cli_options_and_vecnames_header(tmp_path, tools):
    f = 2e6
    t = nonuniform_time(5e-6, 0.25e-9, 2e-9, seed=4)
    y = 0.5 + 0.05 * np.sin(2 * np.pi * f * t) + 0.0005 * np.sin(4 * np.pi * f * t)
    tools.write_wrdata(tmp_path / "other.txt", [t, y], header=["time", "v(out)"])
    res = tools.run_script("thd.py", ["--f0", "2e6", "--file", "other.txt", "--periods", "6"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = dict(tools.figures(res.stdout))
    assert figs["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert figs["out_pp_mv"] == pytest.approx(100.0, abs=0.2)


@pytest.mark.parametrize(
    "content, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" 0.0 0.9\n 1e-9 abc\n", "not a number"),
        (" 0.0 0.9\n 1e-9 0.91 0.3\n", "ragged row"),
        (" 0.0 0.9\n 1e-9 nan\n", "NaN"),
        (" 0.0 0.9\n 1e-9 -inf\n", "NaN or infinite"),
        (" 0.0 0.9 1.0\n 1e-9 0.91 2.0\n", "expected 2"),
        (" 0.0 0.9\n\n 1e-9 0.91\n", "blank line"),
        (" 0.0 0.9\n 1e-9 0.91\n 0.0 0.9\n 1e-9 0.91\n", "time goes backwards"),
        (" 0.0 0.9\n 1e-9 0x1p3\n", "not a number"),
    ],
)
def test_garbled_files_fail(tmp_path, tools, content, message):
    (tmp_path / "thd_out.txt").write_text(content)
    res = tools.run_script("thd.py", [], tmp_path)
    assert res.returncode != 0
    assert message in res.stderr
    assert tools.figures(res.stdout) == []


def test_missing_file_fails(tmp_path, tools):
    res = tools.run_script("thd.py", [], tmp_path)
    assert res.returncode != 0
    assert "not found" in res.stderr
    assert tools.figures(res.stdout) == []


def test_missing_signoff_dir_fails(tools):
    res = tools.run_script("thd.py", [], None)
    assert res.returncode != 0
    assert "SIGNOFF_DIR" in res.stderr


def test_short_record_fails_from_the_cli(tmp_path, tools):
    t = nonuniform_time(2e-6, 0.5e-9, 4e-9)
    tools.write_wrdata(tmp_path / "thd_out.txt", [t, signal(t)])
    res = tools.run_script("thd.py", [], tmp_path)
    assert res.returncode != 0
    assert "shorter than 4 periods" in res.stderr


def test_reader_accepts_a_header_only_on_the_first_line(tmp_path, tools):
    p = tools.write_wrdata(tmp_path / "a.txt", [[0, 1, 2], [3, 4, 5]], header=["time", "v(out)"])
    wd = read_wrdata(p, ncols=2)
    assert wd.names == ["time", "v(out)"] and wd.nrows == 3
    p.write_text(p.read_text() + " time v(out)\n 3 6\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(p, ncols=2)


# ---- a real ngspice record ----

def test_ngspice_polynomial_distortion(tmp_path, tools):
    tools.run_ngspice(tools.cases / "thd_poly.cir", tmp_path)
    r = thd.thd_from_file(tmp_path / "thd_out.txt", F0, 4)
    expected = 10 * np.log10((3.0**2 + 1.0**2) / 103.0**2)       # see the deck's header
    assert r.thd_db == pytest.approx(expected, abs=0.05)
    tt = np.linspace(0, 1e-6, 200001)
    x = 0.1 * np.sin(2 * np.pi * F0 * tt)
    y = 0.9 + x + 0.6 * x**2 + 4 * x**3
    assert r.out_pp_mv == pytest.approx(1e3 * (y.max() - y.min()), abs=0.1)
    res = tools.run_script("thd.py", [], tmp_path)
    assert res.returncode == 0, res.stderr
    assert dict(tools.figures(res.stdout))["thd_db"] == pytest.approx(expected, abs=0.05)


# ---- the thd bench's sizing: vpp peak-to-peak at OUT ----

def thd_bench_on_a_linear_dut(tmp_path, tools, extra_param: str | None) -> dict:
    """benches/thd.sp with subckt dahtia replaced by a linear 10 kOhm stand-in; extra_param, as signoff
    adds a row's parameter, comes after the deck's own .param line."""
    deck = (tools.root / "benches" / "thd.sp").read_text()
    include = ".include ../netlist/dahtia.spice\n"
    assert deck.count(include) == 1
    deck = deck.replace(include, f".include {tools.cases / 'thd_linear_dut.spice'}\n")
    if extra_param:
        deck = deck.replace(".control\n", extra_param + "\n.control\n", 1)
    (tmp_path / "thd.sp").write_text(deck)
    tools.run_ngspice(tmp_path / "thd.sp", tmp_path)
    res = tools.run_script("thd.py", [], tmp_path)
    assert res.returncode == 0, res.stderr
    return dict(tools.figures(res.stdout))


@pytest.mark.parametrize("extra_param, pp_mv", [(None, 300.0), (".param vpp=0.15", 150.0)])
def test_thd_bench_sizes_for_vpp(tmp_path, tools, extra_param, pp_mv):
    """The deck's default is the locked row's 300 mV; a vpp set after it (the bottom row's 150 mV) wins."""
    figs = thd_bench_on_a_linear_dut(tmp_path, tools, extra_param)
    assert figs["out_pp_mv"] == pytest.approx(pp_mv, rel=2e-3)
    assert figs["thd_db"] < -80
