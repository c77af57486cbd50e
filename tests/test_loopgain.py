"""Tests of scripts/loopgain.py (Tian's method, DC gain floor, open-loop RHP poles, phase margin)."""

from __future__ import annotations

import re
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

import loopgain
from measure_common import MeasureError

FREQ = np.logspace(0, 9, 9 * 40 + 1)        # 1 Hz .. 1 GHz, 40 points a decade
FLOOR = 20.0                                 # the loop_alive row's floor, as the stab post passes it


def run_lg(tools, args, folder, floor=FLOOR):
    return tools.run_script("loopgain.py", ["--min-dc-db", f"{floor:g}", *args], folder)


def pm_figures(stdout, tools):
    return [v for n, v in tools.figures(stdout) if n == "pm_deg"]


def dc_figures(stdout, tools):
    return [v for n, v in tools.figures(stdout) if n == "loop_dc_db"]


def probe_runs(y):
    """Solve the probe's two AC runs numerically for a cut whose two sides are described
    by the 2x2 admittances y (y[0] at NAME_g, y[1] at NAME_d; currents taken by the
    circuit from the cut), independently of the closed form in loopgain's docstring.

    Unknowns v_g, v_d, i (I(Vprobe), from NAME_g to NAME_d):
      v_g - v_d = Vi;  Ii = j_g + i;  i = j_d.
    Returns v1, i1, v2, i2 (arrays over frequency)."""
    n = y.shape[-1]
    out = []
    for vi, ii in ((1.0, 0.0), (0.0, 1.0)):
        v = np.empty(n, complex)
        cur = np.empty(n, complex)
        for k in range(n):
            a = np.array([[1, -1, 0],
                          [y[0, 0, k], y[0, 1, k], 1],
                          [y[1, 0, k], y[1, 1, k], -1]], complex)
            vg, vd, i = np.linalg.solve(a, np.array([vi, ii, 0], complex))
            v[k], cur[k] = vg, i
        out += [v, cur]
    return out


def unilateral_cut(t_of_s, g_load=1e-3, g_out=2e-3, c_load=0.0):
    """A cut whose driver has transadmittance chosen so the return ratio is t_of_s(s):
    y_dg = T (y_gg + y_dd), y_gd = 0."""
    s = 2j * np.pi * FREQ
    ygg = g_load + s * c_load
    ydd = np.full_like(s, g_out)
    y = np.zeros((2, 2, FREQ.size), complex)
    y[0, 0], y[1, 1] = ygg, ydd
    y[1, 0] = t_of_s(s) * (ygg + ydd)
    return y


def write_stab(path, tools, freq, v1, i1, v2, i2, layout=12, header=False):
    if layout == 12:
        cols = [freq, v1.real, v1.imag, freq, i1.real, i1.imag, freq, v2.real, v2.imag, freq, i2.real, i2.imag]
        names = ["frequency", "v(x_g)", "v(x_g)", "frequency", "i(vprobe_x)", "i(vprobe_x)",
                 "frequency", "v(x_g)", "v(x_g)", "frequency", "i(vprobe_x)", "i(vprobe_x)"]
    else:
        cols = [freq, v1.real, v1.imag, i1.real, i1.imag, v2.real, v2.imag, i2.real, i2.imag]
        names = ["frequency"] + ["v(x_g)", "v(x_g)", "i(vprobe_x)", "i(vprobe_x)"] * 2
    return tools.write_wrdata(path, cols, header=names if header else None)


def stab_file(path, tools, t_of_s, layout=12, header=False, **kw):
    v1, i1, v2, i2 = probe_runs(unilateral_cut(t_of_s, **kw))
    return write_stab(path, tools, FREQ, v1, i1, v2, i2, layout=layout, header=header)


def one_pole(a0, f1):
    return lambda s: a0 / (1 + s / (2 * np.pi * f1))


def two_pole(a0, f1, f2):
    return lambda s: a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_for_margin(pm_deg, f1, f2):
    """A0 giving phase margin pm_deg to a0/((1+s/w1)(1+s/w2)), in closed form:
    atan(a) + atan(b) = 180 - pm with a = fu/f1, b = fu/f2."""
    k = np.tan(np.radians(180 - pm_deg))        # (a + b)/(1 - a b) = k
    # k a b + (a + b) - k = 0 with a = x/f1, b = x/f2: quadratic in x = fu, whose root
    # with a b > 1 (the sum of the two angles beyond 90 degrees) is the one wanted
    roots = np.roots([k / (f1 * f2), 1 / f1 + 1 / f2, -k]).real
    fu = float(roots[roots ** 2 > f1 * f2][0])
    return float(np.sqrt((1 + (fu / f1) ** 2) * (1 + (fu / f2) ** 2))), float(fu)


# ---- (a) synthetic data from known T(s) ----

def test_tian_formula_recovers_the_return_ratio():
    t_true = two_pole(300, 1e3, 5e6)
    v1, i1, v2, i2 = probe_runs(unilateral_cut(t_true, c_load=1e-12))
    t = loopgain.tian_loop_gain(v1, i1, v2, i2)
    np.testing.assert_allclose(t, t_true(2j * np.pi * FREQ), rtol=1e-9)


def test_probe_orientation_does_not_matter():
    # swap the sides: same T (Tian's expression is symmetric in y_gd and y_dg)
    y = unilateral_cut(two_pole(300, 1e3, 5e6), c_load=1e-12)
    ys = y[::-1, ::-1]
    t1 = loopgain.tian_loop_gain(*probe_runs(y))
    t2 = loopgain.tian_loop_gain(*probe_runs(ys))
    np.testing.assert_allclose(t1, t2, rtol=1e-9)


def test_one_pole_margin_is_90(tmp_path, tools):
    p = stab_file(tmp_path / "stab_one.txt", tools, one_pole(1000, 1e3))
    r = loopgain.loop_from_file(p)
    assert r.name == "one"
    assert r.pm_deg == pytest.approx(90.0, abs=0.5)
    assert r.fu_hz == pytest.approx(1e6, rel=0.01)
    assert r.dc_gain_db == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("pm", [45.0, 60.0, 30.0])
def test_two_pole_known_margin(tmp_path, tools, pm):
    a0, fu = two_pole_for_margin(pm, 1e3, 1e6)
    p = stab_file(tmp_path / "stab_two.txt", tools, two_pole(a0, 1e3, 1e6))
    r = loopgain.loop_from_file(p)
    assert r.pm_deg == pytest.approx(pm, abs=0.5)
    assert r.fu_hz == pytest.approx(fu, rel=0.01)


def test_three_pole_negative_margin_is_reported(tmp_path, tools):
    t3 = lambda s: 1e4 / ((1 + s / 6.283e3) * (1 + s / 6.283e6) ** 2)
    p = stab_file(tmp_path / "stab_three.txt", tools, t3)
    r = loopgain.loop_from_file(p)
    s = 2j * np.pi * FREQ
    mag = np.abs(t3(s))
    k = np.nonzero(mag < 1)[0][0]
    assert r.pm_deg < 0
    assert r.pm_deg == pytest.approx(180 + np.degrees(np.unwrap(np.angle(t3(s))))[k], abs=3)


@pytest.mark.parametrize("layout, header", [(12, False), (9, False), (12, True), (9, True)])
def test_both_wrdata_layouts(tmp_path, tools, layout, header):
    a0, _ = two_pole_for_margin(45.0, 1e3, 1e6)
    p = stab_file(tmp_path / "stab_x.txt", tools, two_pole(a0, 1e3, 1e6), layout=layout, header=header)
    assert loopgain.loop_from_file(p).pm_deg == pytest.approx(45.0, abs=0.5)


def test_cli_prints_one_figure_per_loop_in_the_order_given(tmp_path, tools):
    a0, _ = two_pole_for_margin(45.0, 1e3, 1e6)
    stab_file(tmp_path / "stab_core.txt", tools, two_pole(a0, 1e3, 1e6))
    stab_file(tmp_path / "stab_cci1.txt", tools, one_pole(1000, 1e3))
    res = run_lg(tools, ["cci1", "core"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = tools.figures(res.stdout)
    assert [n for n, _ in figs] == ["pm_deg", "loop_dc_db", "pm_deg", "loop_dc_db"]
    assert figs[0][1] == pytest.approx(90.0, abs=0.5)
    assert figs[1][1] == pytest.approx(60.0, abs=0.01)
    assert figs[2][1] == pytest.approx(45.0, abs=0.5)
    a0, _ = two_pole_for_margin(45.0, 1e3, 1e6)
    assert figs[3][1] == pytest.approx(20 * np.log10(a0), abs=0.01)
    lines = res.stdout.splitlines()
    assert lines[0].startswith("# cci1: pm ") and "deg at fu" in lines[0] and "dc gain" in lines[0]
    assert lines[3].startswith("# core: pm ")      # each loop's figures follow its own comment
    # reversed order, and a glob (sorted by file name)
    res = run_lg(tools, ["core", "cci1"], tmp_path)
    assert pm_figures(res.stdout, tools) == pytest.approx([45.0, 90.0], abs=0.5)
    assert dc_figures(res.stdout, tools) == pytest.approx([20 * np.log10(a0), 60.0], abs=0.01)
    res = run_lg(tools, ["stab_*.txt"], tmp_path)
    assert res.returncode == 0, res.stderr
    assert pm_figures(res.stdout, tools) == pytest.approx([90.0, 45.0], abs=0.5)


# ---- (c) wrong sign: positive feedback must not pass ----

def test_positive_feedback_is_not_given_a_margin(tmp_path, tools):
    p = stab_file(tmp_path / "stab_pos.txt", tools, one_pole(-1000, 1e3))
    with pytest.raises(MeasureError, match="positive feedback"):
        loopgain.loop_from_file(p)
    res = run_lg(tools, ["pos"], tmp_path)
    assert res.returncode != 0
    assert "positive feedback" in res.stderr
    assert tools.figures(res.stdout) == []


def test_one_bad_loop_withholds_every_figure(tmp_path, tools):
    stab_file(tmp_path / "stab_good.txt", tools, one_pole(1000, 1e3))
    stab_file(tmp_path / "stab_pos.txt", tools, two_pole(-1000, 1e3, 1e6))
    res = run_lg(tools, ["good", "pos"], tmp_path)
    assert res.returncode != 0
    assert tools.figures(res.stdout) == []
    assert "# pos: FAILED" in res.stdout
    assert "pos:" in res.stderr


def test_no_crossing_without_a_floor_fails():
    t = one_pole(0.5, 1e3)(2j * np.pi * FREQ)
    with pytest.raises(MeasureError, match="never reaches 1"):
        loopgain.phase_margin(FREQ, t)


def test_sweep_ending_above_unity_fails(tmp_path, tools):
    stab_file(tmp_path / "stab_high.txt", tools, one_pole(1e9, 1e3))    # fu = 1e12 Hz
    res = run_lg(tools, ["high"], tmp_path)
    assert res.returncode != 0
    assert "extend the sweep" in res.stderr


# ---- (d) missing and garbled files ----

def test_missing_loop_file_fails(tmp_path, tools):
    stab_file(tmp_path / "stab_a.txt", tools, one_pole(1000, 1e3))
    res = run_lg(tools, ["a", "b"], tmp_path)
    assert res.returncode != 0
    assert "stab_b.txt: file not found" in res.stderr
    assert tools.figures(res.stdout) == []


def test_glob_matching_nothing_fails(tmp_path, tools):
    res = run_lg(tools, ["stab_*.txt"], tmp_path)
    assert res.returncode != 0
    assert "no file matches" in res.stderr


def test_no_loop_named_fails(tmp_path, tools):
    res = run_lg(tools, [], tmp_path)
    assert res.returncode != 0


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows[:3] + [rows[3].replace(rows[3].split()[2], "nan", 1)] + rows[4:], "NaN"),
    (lambda rows: rows[:3] + [rows[3].replace(rows[3].split()[2], "garbage", 1)] + rows[4:], "not a number"),
    (lambda rows: rows[:3] + [" ".join(rows[3].split()[:-1])] + rows[4:], "ragged row"),
    (lambda rows: [" ".join(r.split()[:6]) for r in rows], "columns, expected 12 or 9"),
    (lambda rows: [], "empty"),
    (lambda rows: rows[:3], "only 3 data rows"),
    (lambda rows: rows + rows, "frequencies do not increase"),
])
def test_garbled_files_fail(tmp_path, tools, damage, message):
    p = stab_file(tmp_path / "stab_g.txt", tools, one_pole(1000, 1e3))
    rows = p.read_text().splitlines()
    p.write_text("\n".join(damage(rows)) + "\n")
    res = run_lg(tools, ["g"], tmp_path)
    assert res.returncode != 0
    assert message in res.stderr
    assert tools.figures(res.stdout) == []


def test_mismatched_scales_fail(tmp_path, tools):
    v1, i1, v2, i2 = probe_runs(unilateral_cut(one_pole(1000, 1e3)))
    p = tmp_path / "stab_m.txt"
    tools.write_wrdata(p, [FREQ, v1.real, v1.imag, FREQ, i1.real, i1.imag,
                           FREQ * 1.01, v2.real, v2.imag, FREQ, i2.real, i2.imag])
    with pytest.raises(MeasureError, match="not from sweeps over the same frequencies"):
        loopgain.read_stab(p)


# ---- (b) a real ngspice run of behavioural loops with the benches' probe ----

def test_ngspice_tian_probe_on_known_loops(tmp_path, tools):
    tools.run_ngspice(tools.cases / "loop_tian.cir", tmp_path)

    def analytic_pm(t0, f1, f2=None):
        # |T| = 1: (1 + u/f1^2)(1 + u/f2^2) = t0^2 with u = f^2
        if f2 is None:
            fu = f1 * np.sqrt(t0**2 - 1)
            return 180 - np.degrees(np.arctan(fu / f1)), fu
        a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - t0**2
        fu = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
        return 180 - np.degrees(np.arctan(fu / f1) + np.arctan(fu / f2)), fu

    # see the deck's header: T(0) = 1000 * 1k/(1k + 1k) = 500, f1 = 1 kHz, f2 = 500 kHz
    f1 = 1 / (2 * np.pi * 1e3 * 159.1549e-9)
    f2 = 1 / (2 * np.pi * 500 * 636.6198e-12)
    pm_lp, fu_lp = analytic_pm(500, f1, f2)
    pm_one, fu_one = analytic_pm(500, f1)
    assert 50 < pm_lp < 54

    lp = loopgain.loop_from_file(tmp_path / "stab_lp.txt")
    one = loopgain.loop_from_file(tmp_path / "stab_one.txt")
    assert lp.pm_deg == pytest.approx(pm_lp, abs=2.0)
    assert lp.pm_deg == pytest.approx(pm_lp, abs=0.1)           # in fact much closer
    assert lp.fu_hz == pytest.approx(fu_lp, rel=0.01)
    assert lp.dc_gain_db == pytest.approx(20 * np.log10(500), abs=0.01)
    assert one.pm_deg == pytest.approx(pm_one, abs=2.0)
    assert one.fu_hz == pytest.approx(fu_one, rel=0.01)

    # the full T(f) against the analytic one
    s = loopgain.read_stab(tmp_path / "stab_lp.txt")
    t = loopgain.tian_loop_gain(s.v1, s.i1, s.v2, s.i2)
    w = 2j * np.pi * s.freq
    np.testing.assert_allclose(t, 500 / ((1 + w / (2 * np.pi * f1)) * (1 + w / (2 * np.pi * f2))), rtol=1e-3)

    res = run_lg(tools, ["lp", "one"], tmp_path)
    assert res.returncode == 0, res.stderr
    assert pm_figures(res.stdout, tools) == pytest.approx([pm_lp, pm_one], abs=2.0)
    assert dc_figures(res.stdout, tools) == pytest.approx([20 * np.log10(500)] * 2, abs=0.01)

    # (c) with ngspice: the positive-feedback loop fails, and so does the set holding it
    with pytest.raises(MeasureError, match="positive feedback"):
        loopgain.loop_from_file(tmp_path / "stab_pos.txt")
    res = run_lg(tools, ["stab_*.txt"], tmp_path)
    assert res.returncode != 0
    assert tools.figures(res.stdout) == []


def test_phase_slip_between_sparse_points_is_wrapped():
    """True phase falls from -10 to -200 deg between two points: np.unwrap reads +160, and the
    margin must still come out as 180 - 205 = -25 deg (unstable), not 335."""
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    mag = np.array([100.0, 50.0, 5.0, 0.1])
    ph = np.radians([0.0, -10.0, -200.0, -210.0])
    r = loopgain.phase_margin(freq, mag * np.exp(1j * ph))
    assert r.pm_deg == pytest.approx(-25.0, abs=5.0)


def test_wrap_keeps_an_ordinary_margin():
    freq = np.logspace(0, 6, 121)
    t = 1e3 / (1 + 1j * freq / 10.0)
    r = loopgain.phase_margin(freq, t)
    assert r.pm_deg == pytest.approx(90.0, abs=0.6)


# ---- (e) the DC gain floor: a dead loop gets a figure that fails, never a margin ----

def test_dead_loop_prints_its_dc_gain_and_no_margin(tmp_path, tools):
    stab_file(tmp_path / "stab_dead.txt", tools, one_pole(0.5, 1e3))      # |T| never reaches 1
    stab_file(tmp_path / "stab_live.txt", tools, one_pole(1000, 1e3))
    res = run_lg(tools, ["dead", "live"], tmp_path)
    assert res.returncode == 0, res.stderr
    figs = tools.figures(res.stdout)
    assert [n for n, _ in figs] == ["loop_dc_db", "pm_deg", "loop_dc_db"]
    assert figs[0][1] == pytest.approx(20 * np.log10(0.5), abs=0.01)      # -6.02 dB: fails a 20 dB floor
    assert figs[1][1] == pytest.approx(90.0, abs=0.5)
    lines = res.stdout.splitlines()
    assert lines[0].startswith("# dead: dc gain -6.02 dB, below the floor of 20 dB")
    assert "no margin" in lines[0]


@pytest.mark.parametrize("floor, margin_read", [(20.0, False), (10.0, True)])
def test_floor_decides_whether_a_crossing_is_read(tmp_path, tools, floor, margin_read):
    # T(0) = 5 (14 dB) still crosses unity with a 90 degree margin: below a 20 dB floor that margin
    # must not be printed, above a 10 dB floor it is
    stab_file(tmp_path / "stab_weak.txt", tools, one_pole(5, 1e3))
    res = run_lg(tools, ["weak"], tmp_path, floor=floor)
    assert res.returncode == 0, res.stderr
    assert dc_figures(res.stdout, tools) == pytest.approx([20 * np.log10(5)], abs=0.01)
    if margin_read:
        assert pm_figures(res.stdout, tools) == pytest.approx([180 - np.degrees(np.arctan(np.sqrt(24)))], abs=0.5)
    else:
        assert pm_figures(res.stdout, tools) == []
        assert "below the floor of 20 dB" in res.stdout


def test_dead_loop_of_either_sign_still_gets_its_figure(tmp_path, tools):
    # a loop too weak to hold anything: its phase means nothing, its figure fails the floor
    stab_file(tmp_path / "stab_tiny.txt", tools, one_pole(-1e-3, 1e3))
    res = run_lg(tools, ["tiny"], tmp_path)
    assert res.returncode == 0, res.stderr
    assert tools.figures(res.stdout) == [("loop_dc_db", pytest.approx(-60.0, abs=0.01))]


@pytest.mark.parametrize("args", [["--min-dc-db", "0", "x"], ["--min-dc-db", "-20", "x"], ["x"]])
def test_floor_is_required_and_positive(tmp_path, tools, args):
    stab_file(tmp_path / "stab_x.txt", tools, one_pole(1000, 1e3))
    res = tools.run_script("loopgain.py", args, tmp_path)
    assert res.returncode != 0
    assert tools.figures(res.stdout) == []


def test_sweep_not_at_dc_fails(tmp_path, tools):
    # the dominant pole at 0.1 Hz lies below the sweep's 1 Hz start: T(1 Hz) is at -84 deg and
    # 20 dB short of its DC value, which must not be taken as the DC gain
    stab_file(tmp_path / "stab_late.txt", tools, one_pole(1e4, 0.1))
    res = run_lg(tools, ["late"], tmp_path)
    assert res.returncode != 0
    assert "sweep starts above the loop's DC range" in res.stderr


# ---- (f) right-half-plane poles of the opened loop ----

def test_minimum_phase_of_known_magnitudes():
    s = 2j * np.pi * FREQ
    for t in (one_pole(1000, 1e3)(s), two_pole(300, 1e3, 5e6)(s),
              1e3 * (1 + s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)) ** 2)):
        mp = loopgain.minimum_phase_deg(FREQ, np.abs(t))
        ph = np.degrees(np.unwrap(np.angle(t)))
        inner = (FREQ > 10) & (FREQ < 1e8)           # away from the ends of the sweep
        np.testing.assert_allclose(mp[inner], ph[inner], atol=1.0)


def test_right_half_plane_pole_is_refused(tmp_path, tools):
    t_rhp = lambda s: 1000 / (1 - s / (2 * np.pi * 1e3))       # stable magnitude, phase leads to +90
    p = stab_file(tmp_path / "stab_rhp.txt", tools, t_rhp)
    with pytest.raises(MeasureError, match="right-half-plane pole"):
        loopgain.loop_from_file(p, floor_db=FLOOR)
    res = run_lg(tools, ["rhp"], tmp_path)
    assert res.returncode != 0
    assert "right-half-plane pole" in res.stderr
    assert tools.figures(res.stdout) == []


def test_left_half_plane_zero_and_right_half_plane_zero_are_not_refused():
    s = 2j * np.pi * FREQ
    lead_zero = 1e3 * (1 + s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)) ** 2)
    rhp_zero = 1e3 * (1 - s / (2 * np.pi * 1e8)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 3e6)))
    for t in (lead_zero, rhp_zero):
        assert loopgain.rhp_pole_check(FREQ, t) < 5.0
        r = loopgain.read_loop(FREQ, t, floor_db=FLOOR)
        assert r.pm_deg == pytest.approx(180 + np.degrees(np.unwrap(np.angle(t)))[np.argmax(np.abs(t) < 1)], abs=3)


MILLER = dict(gm=100e-6, rx=10e6, cx=1e-12, gm2=10e-6, ro=10e6, co=10e-15, cc=3e-12)


def miller_cut(freq, cc_side, gm, rx, cx, gm2, ro, co, cc):
    """The admittances of tests/cases/loop_rhp.cir seen at its cut (y[0]: NAME_g, y[1]: NAME_d;
    currents taken by the circuit), with the Miller capacitor on the driving side ("d") or on
    the driven side ("g"), from the element values: X is eliminated by its node equation."""
    s = 2j * np.pi * np.asarray(freq)
    yx = 1 / rx + s * (cx + cc)

    def currents(vg, vd):
        vcc = vd if cc_side == "d" else vg
        vx = (s * cc * vcc - gm * vg) / yx
        jd = (1 / ro + s * co) * vd - gm2 * vx + (s * cc * (vd - vx) if cc_side == "d" else 0)
        jg = s * cc * (vg - vx) if cc_side == "g" else 0 * s
        return jg, jd

    y = np.zeros((2, 2, s.size), complex)
    y[0, 0], y[1, 0] = currents(1.0, 0.0)
    y[0, 1], y[1, 1] = currents(0.0, 1.0)
    return y


def test_miller_loop_inside_the_break_reads_a_false_margin_and_is_refused():
    """The shape of the first conveyor's old break: both cuts close into the same circuit, but the
    one with the Miller capacitor on the driving side has open-loop RHP poles; read at its crossing
    it looks like a fine margin at the wrong frequency. The script must refuse it, and read the
    other cut."""
    f = np.logspace(-3, 10, 13 * 40 + 1)
    y_d, y_g = (miller_cut(f, side, **MILLER) for side in "dg")
    # the same closed loop: S = y_gg + y_gd + y_dg + y_dd is the node equation of the joined node
    np.testing.assert_allclose(y_d.sum(axis=(0, 1)), y_g.sum(axis=(0, 1)), rtol=1e-12)
    t_d = loopgain.tian_loop_gain(*probe_runs(y_d))
    t_g = loopgain.tian_loop_gain(*probe_runs(y_g))
    false = loopgain.phase_margin(f, t_d)                         # the old reading, without the check
    assert false.pm_deg > 70 and false.fu_hz > 10e6               # reassuring, and wrong
    with pytest.raises(MeasureError, match="right-half-plane pole"):
        loopgain.read_loop(f, t_d, floor_db=FLOOR)
    r = loopgain.read_loop(f, t_g, floor_db=FLOOR)
    assert r.dc_gain_db == pytest.approx(100.0, abs=0.01)        # gm*rx*gm2*ro = 1e5
    assert 0.4e6 < r.fu_hz < 0.7e6
    assert r.pm_deg == pytest.approx(82.3, abs=1.0)


def test_ngspice_miller_loop_cut_inside_and_outside(tmp_path, tools):
    tools.run_ngspice(tools.cases / "loop_rhp.cir", tmp_path)
    with pytest.raises(MeasureError, match="right-half-plane pole"):
        loopgain.loop_from_file(tmp_path / "stab_rhp.txt", floor_db=FLOOR)
    s = loopgain.read_stab(tmp_path / "stab_rhpfix.txt")
    t = loopgain.tian_loop_gain(s.v1, s.i1, s.v2, s.i2)
    t_known = loopgain.tian_loop_gain(*probe_runs(miller_cut(s.freq, "g", **MILLER)))
    np.testing.assert_allclose(t[s.freq < 1e8], t_known[s.freq < 1e8], rtol=1e-3)
    known = loopgain.phase_margin(s.freq, t_known)
    r = loopgain.loop_from_file(tmp_path / "stab_rhpfix.txt", floor_db=FLOOR)
    assert r.pm_deg == pytest.approx(known.pm_deg, abs=0.2)
    assert r.fu_hz == pytest.approx(known.fu_hz, rel=0.01)
    res = run_lg(tools, ["rhpfix", "rhp"], tmp_path)
    assert res.returncode != 0
    assert "# rhp: FAILED" in res.stdout and "right-half-plane pole" in res.stderr
    assert tools.figures(res.stdout) == []


# ---- (g) dark, step and full scale, as the stab bench reads every loop ----

def limiter_loop_t0(frac: float, a0=1000.0, vsat=0.3, r2=1e3, rg=1e3) -> float:
    """T(0) of tests/cases/loop_states.cir at the photocurrent frac/TZ (TZ from the dark small
    signal): the operating point solved from KCL at the joined node, the driver's gain sech^2."""
    tz = a0 / (1 / rg + (1 + a0) / r2)
    ipd = frac / tz
    v = brentq(lambda v: ipd + (-vsat * np.tanh(a0 * v / vsat) - v) / r2 - v / rg, -1, 1, xtol=1e-15)
    return a0 / np.cosh(a0 * v / vsat) ** 2 * rg / (r2 + rg)


def test_ngspice_loop_read_dark_at_the_step_and_at_full_scale(tmp_path, tools):
    tools.run_ngspice(tools.cases / "loop_states.cir", tmp_path)
    dark = loopgain.loop_from_file(tmp_path / "stab_st.txt", floor_db=FLOOR)
    step = loopgain.loop_from_file(tmp_path / "stab_st_step.txt", floor_db=FLOOR)
    fs = loopgain.loop_from_file(tmp_path / "stab_st_fs.txt", floor_db=FLOOR)
    assert dark.dc_gain_db == pytest.approx(20 * np.log10(500), abs=0.01)
    assert step.dc_gain_db == pytest.approx(20 * np.log10(limiter_loop_t0(0.1)), abs=0.05)
    t0_fs = limiter_loop_t0(0.3)
    assert 2 < t0_fs < 8                                          # crosses unity, below the floor
    assert fs.dc_gain_db == pytest.approx(20 * np.log10(t0_fs), abs=1.0)
    assert dark.alive and step.alive and not fs.alive
    res = run_lg(tools, ["st", "st_step", "st_fs"], tmp_path)
    assert res.returncode == 0, res.stderr
    assert [n for n, _ in tools.figures(res.stdout)] == ["pm_deg", "loop_dc_db", "pm_deg", "loop_dc_db", "loop_dc_db"]
    assert "# st_fs: dc gain" in res.stdout and "below the floor" in res.stdout
    # a full-scale file missing is a failure, not a loop left out
    (tmp_path / "stab_st_fs.txt").unlink()
    res = run_lg(tools, ["st", "st_step", "st_fs"], tmp_path)
    assert res.returncode != 0
    assert "stab_st_fs.txt: file not found" in res.stderr
    assert tools.figures(res.stdout) == []


def test_stab_post_reads_every_loop_of_the_bench_in_all_three_states(tools):
    """The post line of the stab bench names every loop of benches/stab.sp in the dark, at the step
    and at full scale, and passes the loop_alive row's floor; the deck writes each of those files."""
    cfg = tomllib.loads((tools.root / "signoff" / "dahtia.toml").read_text())
    limits = tomllib.loads((tools.root / "signoff" / "dahtia.limits.toml").read_text())
    post = next(b for b in cfg["bench"] if b["name"] == "stab")["post"].split()
    assert post[1] == "scripts/loopgain.py"
    floor = float(post[post.index("--min-dc-db") + 1])
    alive = next(r for r in cfg["spec"] if r["name"] == "loop_alive")
    stability = next(r for r in limits["spec"] if r["name"] == "stability")
    assert alive["figure"] == "stab.loop_dc_db"
    assert alive["min"] == floor > 0
    assert alive["at"] == stability["at"]
    names = [a for a in post[2:] if not a.startswith("--") and a != post[post.index("--min-dc-db") + 1]]
    deck = (tools.root / "benches" / "stab.sp").read_text()
    loop_lists = re.findall(r"^foreach loop (.+)$", deck, re.M)
    sfxs = re.findall(r'^set sfx = "(.*)"$', deck, re.M)
    assert sfxs == ["", "_step", "_fs"]
    assert len(loop_lists) == 3 and len(set(loop_lists)) == 1
    loops = loop_lists[0].split()
    assert names == [lp + sfx for sfx in sfxs for lp in loops]
    assert re.search(r"^let is = 0\.1/tzm$", deck, re.M) and re.search(r"^let ifs = 0\.3/tzm$", deck, re.M)
    assert re.search(r"^alterparam ipd = \$i_fs$", deck, re.M)
