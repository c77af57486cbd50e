"""Tests of the model: each block fit on a response with a known answer (model/fit.py), the
bench's readers and its worst-pick (benches/model.py), its failures, and model/dahtia.va
against the equations that the fitter fits.

Cases in tests/cases/: model_rc.txt is Z = 40 kOhm || 30 fF (10 Hz to 1 GHz, 20 points a decade,
the columns of an ac wrdata of one complex vector); model_ac_garbled.txt and model_ac_ragged.txt
are its first rows with one number spoiled and one row cut short; model_ops_*.log are a ctrl
run's printout, whole and with a line missing, a NaN, and a line twice.
"""

from __future__ import annotations

import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)
MeasureError = mb.MeasureError

F = np.logspace(1, 9, 161)          # the block runs' sweep: ac dec 20 10 1g
S = 2j * np.pi * F

LAW = {"gk": 0.95, "v2os": 0.2e-3, "vsat": 0.38, "nsat": 4.0}
DYN = {"td": 1.2e-6, "kd": 1.0e-3, "kz": 1.0e-10, "ta": 3.0e-9, "kb": 2.0e-10, "vb": 0.02}
CCI1 = {"gx": 156e-6, "ga": 7.9e-6, "go": 0.134e-6, "cg": 0.1e-12, "cc": 3.5e-12, "cx": 0.05e-12,
        "k1": 1.003, "k0": 0.2009, "tzc": 0.5e-9}
VDS6 = 0.1505


# ---------------------------------------------------------------- ctrl

def test_ctrl_gives_the_divider_and_r1():
    vpin = np.array([0.25, 0.95])
    i1 = np.array(mb.I_VC1)
    p = fit.ctrl(vpin, 0.3 * vpin, vpin / 1.2e6, i1, 16.5e3 * i1)
    assert p["kdiv"] == pytest.approx(0.3, rel=1e-9)
    assert p["rctrl"] == pytest.approx(1.2e6, rel=1e-9)
    assert p["r1"] == pytest.approx(16.5e3, rel=1e-9)
    assert fit.ctrl(vpin, 0.6 * vpin, vpin / 1.2e6, i1, 16.5e3 * i1)["kdiv"] == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        fit.ctrl(vpin, 0.3 * vpin, vpin / 1.2e6, i1, -16.5e3 * i1)       # VC1 falling with its current
    with pytest.raises(MeasureError):
        fit.ctrl(vpin, 0.3 * vpin, vpin / 1.2e6, i1[:1], 16.5e3 * i1[:1])  # one current only


# ---------------------------------------------------------------- the gain law

def synthetic_law(p=LAW, scale=1.0):
    vc2 = np.array(mb.VC2_BLOCK)
    return vc2, scale * fit.gain_law(p, vc2, VDS6)


def test_law_recovers_gain_offset_and_compression():
    vc2, g0 = synthetic_law()
    p = fit.law(vc2, g0, VDS6)
    assert p["gk"] == pytest.approx(LAW["gk"], rel=2e-3)
    assert p["v2os"] == pytest.approx(LAW["v2os"], abs=2e-5)
    assert p["law_err_db"] < 1e-3
    # the compression at the top of the range is the true one (0.7 dB here)
    top = lambda q: fit.gain_law(q, 0.3, VDS6) / (q["gk"] * (0.3 + q["v2os"]) / VDS6)
    assert 20 * np.log10(top(p)) == pytest.approx(20 * np.log10(top(LAW)), abs=0.02)
    assert 20 * np.log10(top(LAW)) < -0.5


def test_law_sees_a_factor_of_two_and_refuses_a_wrong_sign():
    vc2, g0 = synthetic_law()
    assert fit.law(vc2, 2 * g0, VDS6)["gk"] == pytest.approx(2 * LAW["gk"], rel=2e-3)
    with pytest.raises(MeasureError):
        fit.law(vc2, -g0, VDS6)                   # an output that falls with the input
    with pytest.raises(MeasureError):
        fit.law(vc2[:3], g0[:3], VDS6)            # too few points for four parameters
    bad = g0.copy()
    bad[2] = np.nan
    with pytest.raises(MeasureError):
        fit.law(vc2, bad, VDS6)


# ---------------------------------------------------------------- the core's dynamics

def test_core_dynamics_recovers_the_poles_zero_and_doublet():
    vc2 = np.array(mb.VC2_BLOCK)
    g = [0.7 * v / VDS6 * fit.core_response(DYN, v, S) for v in vc2]      # any gain: each is normalised
    p = fit.core_dynamics(F, vc2, g)
    for k in fit.CORE_DYN:
        assert p[k] == pytest.approx(DYN[k], rel=0.02), k
    assert p["dyn_err_deg"] < 0.1


def test_core_dynamics_tells_the_zero_s_half_plane():
    """The same responses with M7's zero in the left half-plane fit badly: the sign is seen."""
    vc2 = np.array(mb.VC2_BLOCK)
    right = fit.core_dynamics(F, vc2, [fit.core_response(DYN, v, S) for v in vc2])
    g = [fit.core_response(DYN, v, S) * (1 + S * DYN["kz"] / v) / (1 - S * DYN["kz"] / v) for v in vc2]
    left = fit.core_dynamics(F, vc2, g)
    assert left["kz"] < 0.1 * DYN["kz"]
    assert left["dyn_err_deg"] > 3 and left["dyn_err_deg"] > 100 * right["dyn_err_deg"]


def test_core_dynamics_refuses_a_falling_or_broken_response():
    vc2 = np.array(mb.VC2_BLOCK)
    g = [fit.core_response(DYN, v, S) for v in vc2]
    with pytest.raises(MeasureError):
        fit.core_dynamics(F, vc2, [-h for h in g])
    g[3] = g[3].copy()
    g[3][40] = np.nan
    with pytest.raises(MeasureError):
        fit.core_dynamics(F, vc2, g)


def test_z_output_and_quadratic():
    q = fit.z_output(F, 0.5e-6 + S * 4e-15)
    assert q["gz"] == pytest.approx(0.5e-6, rel=1e-6)
    assert q["cz"] == pytest.approx(4e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.z_output(F, -0.5e-6 + S * 4e-15)
    x = np.array(mb.VC2_BLOCK)
    assert fit.quadratic(x, 3e-6 + 5e-6 * x - 8e-6 * x * x) == pytest.approx((3e-6, 5e-6, -8e-6), rel=1e-6)


# ---------------------------------------------------------------- cvc and fvf

def test_converter_from_a_known_rc_and_line():
    f, (z,) = mb.read_ac(CASES / "model_rc.txt")
    i = np.array(mb.I_CONV)
    p = fit.converter(i, 40e3 * (15e-6 + i), f, z)
    assert p["rconv"] == pytest.approx(40e3, rel=1e-6)
    assert p["i0"] == pytest.approx(15e-6, rel=1e-6)
    assert p["cconv"] == pytest.approx(30e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.converter(i, 40e3 * (15e-6 - i), f, z)          # V(C) falling as current goes in


def test_output_stage_from_a_known_follower():
    q = {"rout": 200.0, "lout": 16e-6, "rhf": 8e3}
    z_o = fit.z_out_model(q, S)
    h_f = 0.85 / (1 + S * mb.CL * z_o)
    v_c = np.array([0.65, 0.73, 0.82, 0.9])
    p = fit.output_stage(v_c, -0.43 + 0.85 * v_c, F, h_f, z_o)
    assert p["gf"] == pytest.approx(0.85, rel=1e-4)
    assert p["vfo"] == pytest.approx(-0.43, abs=1e-4)
    for k in q:
        assert p[k] == pytest.approx(q[k], rel=0.01), k
    with pytest.raises(MeasureError):
        fit.output_stage(v_c, -0.43 + 0.85 * v_c, F, -h_f, z_o)     # an inverting stage


# ---------------------------------------------------------------- cci1

def test_input_conveyor_recovers_its_circuit():
    z, a, b = fit.cci1_response(CCI1, S)
    p = fit.input_conveyor(F, z, a, b)
    assert p["k1"] == pytest.approx(CCI1["k1"], rel=2e-3)
    assert p["k0"] == pytest.approx(CCI1["k0"], rel=2e-3)
    rdc = lambda q: q["go"] / (q["gx"] * q["ga"])
    rmid = lambda q: (q["cg"] + q["cc"]) / (q["gx"] * q["cc"])
    assert rdc(p) == pytest.approx(rdc(CCI1), rel=0.01)
    assert rmid(p) == pytest.approx(rmid(CCI1), rel=0.01)
    assert p["cci1_err_db"] < 0.01
    # the ranges swapped: so are the copy ratios
    q = fit.input_conveyor(F, z, b, a)
    assert q["k1"] == pytest.approx(CCI1["k0"], rel=2e-3)
    assert q["k0"] == pytest.approx(CCI1["k1"], rel=2e-3)


def test_input_conveyor_refuses_a_copy_of_the_wrong_sign():
    z, a, b = fit.cci1_response(CCI1, S)
    with pytest.raises(MeasureError):
        fit.input_conveyor(F, z, -a, b)


# ---------------------------------------------------------------- the bench's readers and figures

def test_tz_and_bandwidth_of_a_known_pole():
    f, (z,) = mb.read_ac(CASES / "model_rc.txt")
    assert mb.tz_db(f, z) == pytest.approx(20 * np.log10(40e3), abs=1e-3)
    assert mb.bandwidth(f, z) == pytest.approx(1 / (2 * np.pi * 40e3 * 30e-15), rel=0.01)
    with pytest.raises(MeasureError):
        mb.bandwidth(f, np.full_like(z, 4e4))        # never falls 3 dB


def test_tz_error_picks_the_largest_whichever_order_sign_and_range():
    x = {(1, 0.1): 77.0, (0, 0.1): 63.0, (1, 1.0): 97.0, (0, 1.0): 83.0}
    errs = {(1, 0.1): +0.3, (0, 0.1): -0.8, (1, 1.0): +0.5, (0, 1.0): -0.2}
    for order in (list(x), list(reversed(list(x)))):
        for sign in (1, -1):
            m = {k: x[k] + sign * errs[k] for k in order}
            xo = {k: x[k] for k in order}
            assert mb.tz_error(m, xo) == (pytest.approx(0.8), (0, 0.1))
    errs[(1, 1.0)] = +0.9                              # now the largest is high-range, positive
    assert mb.tz_error({k: x[k] + errs[k] for k in x}, x) == (pytest.approx(0.9), (1, 1.0))
    with pytest.raises(MeasureError):
        mb.tz_error({(1, 0.1): 77.0}, x)               # a setting missing
    with pytest.raises(MeasureError):
        mb.tz_error({**x, (1, 0.1): float("nan")}, x)


def test_delay_spread_is_max_minus_min_in_any_order():
    assert mb.delay_spread([21.9, 14.5, 17.3]) == pytest.approx(7.4)
    assert mb.delay_spread([14.5, 17.3, 21.9]) == pytest.approx(7.4)
    with pytest.raises(MeasureError):
        mb.delay_spread([20.0])
    with pytest.raises(MeasureError):
        mb.delay_spread([20.0, float("nan")])


def test_the_comparison_never_repeats_a_block_run():
    mb.check_settings()                                           # the bench's own settings
    with pytest.raises(MeasureError):
        mb.check_settings(vc2_block=mb.VC2_BLOCK + (0.15,))       # 0.3 * vctrl 0.5
    with pytest.raises(MeasureError):
        mb.check_settings(vc2_block=(0.05, 0.12, 0.2))            # does not bracket 0.03 to 0.3 V


def test_missing_or_garbled_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        mb.read_ac(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        mb.read_ac(CASES / "model_ac_garbled.txt")
    with pytest.raises(MeasureError):
        mb.read_ac(CASES / "model_ac_ragged.txt")
    with pytest.raises(MeasureError):
        mb.read_ac(CASES / "model_rc.txt", 2)                     # one vector where two were written
    good = mb.parse_ops((CASES / "model_ops_good.log").read_text(), "ctrl", 2, 4)
    assert good.shape == (2, 4) and good[1, 1] == pytest.approx(0.286023)
    for name in ("missing", "garbled", "twice"):
        with pytest.raises(MeasureError):
            mb.parse_ops((CASES / f"model_ops_{name}.log").read_text(), "ctrl", 2, 4)


def _run_bench(env_extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_the_bench_fails_without_its_runs(tmp_path):
    res = _run_bench({})
    assert res.returncode != 0 and "error:" in res.stderr and "SIGNOFF" in res.stderr
    res = _run_bench({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "no_header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "no_cells.spice"), "SIGNOFF_VDD": "1.8"})
    assert res.returncode != 0 and "not found" in res.stderr
    assert "tz_err_db" not in res.stdout


def test_a_failing_simulation_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nR1 a 0 1k\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        mb.run_ngspice(deck)


# ---------------------------------------------------------------- the Verilog-A model

def model_params() -> dict:
    p = {"kdiv": 0.303, "rctrl": 1.35e6, "r1": 17.2e3, "kib1": 0.86, "v1os": 2.5e-3, "ib_nom": 10e-6,
         "rbias": 73.6e3, "rconv": 43.7e3, "i0": 14.7e-6, "cconv": 25e-15, "cz": 4e-15, "gz": 0.55e-6,
         "gf": 0.855, "vfo": -0.43, "rout": 194.0, "lout": 17e-6, "rhf": 7.3e3, "vos_in": -9e-3,
         "iq0": 3.7e-6, "iq1": 4.9e-6, "iq2": -8.4e-6, "iz0_hs": 9.81e-6, "iz0_hc": 9.80e-6, "izr0": 9.79e-6,
         "idd_hs": 100e-6, "idd_hc": 108e-6, "iddq0": 48e-6, "iddq1": 300e-6, "iddq2": -340e-6}
    return {**p, **LAW, **DYN, **CCI1}


def test_model_runs_the_equations_that_the_fitter_fits(tmp_path):
    """openvaf builds model/dahtia.va; at every compared setting of one range its TZ (magnitude and
    phase, 10 kHz to 10 MHz), dark level, V(IN) and supply current are those of the block equations
    (fit.receiver_response and the DC law), and its step is sized for 100 mV."""
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = tmp_path / "dahtia.osdi"
    res = subprocess.run([openvaf, str(ROOT / "model" / "dahtia.va"), "-o", str(osdi)],
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 0 and osdi.is_file(), res.stdout + res.stderr
    (tmp_path / ".spiceinit").write_text("\n".join(mb.SPICEINIT + [f"osdi {osdi}"]) + "\n")
    p = model_params()
    hs = 0
    deck = tmp_path / "va.sp"
    deck.write_text(mb.deck_model(p, 1.8, hs))
    ops = mb.parse_ops(mb.run_ngspice(deck), "m", len(mb.VCTRL_CMP), 3)
    vds6 = p["kib1"] * p["ib_nom"] * p["r1"] + p["v1os"]
    for k, v in enumerate(mb.VCTRL_CMP):
        f, (h,) = mb.read_ac(tmp_path / f"ac_m_{hs}_{k}.txt")
        vpin = v * p["rctrl"] / (p["rctrl"] + 10e3)
        for f0 in (1e4, 1e6, 1e7):
            want = fit.receiver_response(p, 2j * np.pi * f0, vpin, hs)
            got = fit._at(f, h, f0)
            assert 20 * np.log10(abs(got / want)) == pytest.approx(0, abs=0.02), (v, f0)
            assert np.degrees(np.angle(got / want)) == pytest.approx(0, abs=0.5), (v, f0)
        vc2 = p["kdiv"] * vpin
        gain = fit.gain_law(p, vc2, vds6)
        vout, vin, idd = ops[k]
        leak = vin / mb.RPD                               # the photodiode's shunt, conveyed too
        izd = (p["iq0"] + p["iq1"] * vc2 + p["iq2"] * vc2 ** 2
               + gain * (p["iz0_hc"] - p["izr0"] + p["k0"] * leak))
        assert vout == pytest.approx(p["vfo"] + p["gf"] * p["rconv"] * (p["i0"] + izd), abs=1e-4)
        assert vin == pytest.approx(mb.VREF + p["vos_in"], abs=1e-5)
        idd_model = p["idd_hc"] + p["iddq0"] + p["iddq1"] * vc2 + p["iddq2"] * vc2 ** 2
        assert -idd == pytest.approx(mb.IBIAS + idd_model, rel=1e-4)
        wd = mb.read_wrdata(tmp_path / f"step_m_{hs}_{k}.txt", ncols=2, min_rows=3)
        st = mb.step_from_samples(wd.column(0), wd.column(1), t0=mb.T0, edge=mb.EDGE)
        assert st.step == pytest.approx(0.1, rel=0.03)
        assert 5 < st.delay50_ns < 60


# ---------------------------------------------------------------- the file's defaults

VA = ROOT / "model" / "dahtia.va"


def va_defaults(text: str) -> dict:
    """name -> default of every 'parameter real' line of a Verilog-A source."""
    out = {}
    for line in text.splitlines():
        m = fit._PARAM.match(line)
        if m:
            out[m.group(2)] = float(m.group(4))
    return out


def test_va_number_keeps_six_digits_and_the_sign():
    for v, want in ((175.178e-6, "175.178e-6"), (1.35275e6, "1.35275e6"), (-8.53602e-6, "-8.53602e-6"),
                    (0.986521, "0.986521"), (-0.469616, "-0.469616"), (194.0, "194.0"), (10e-6, "10.0e-6"),
                    (999.99996e-6, "1.0e-3"), (0.0, "0.0")):
        assert fit.va_number(v) == want
        assert float(fit.va_number(v)) == pytest.approx(v, rel=5e-6)
    with pytest.raises(MeasureError):
        fit.va_number(float("nan"))


def test_params_file_round_trip_and_refusals(tmp_path):
    p = model_params()
    path = tmp_path / "params.txt"
    fit.write_params(path, "tt", p)
    corner, q = fit.read_params(path)
    assert corner == "tt" and q == pytest.approx(p, rel=1e-8) and list(q) == list(p)
    good = path.read_text()
    for bad in (good.replace("corner tt\n", ""),                        # no corner
                good.replace("gk = ", "gk = x"),                        # not a number
                good.replace("gk = ", "gk "),                           # no '='
                good + "gk = 1.0\n",                                    # twice
                good.replace("gk = 0.95", "gk = nan")):
        path.write_text(bad)
        with pytest.raises(MeasureError):
            fit.read_params(path)
    with pytest.raises(MeasureError):
        fit.read_params(tmp_path / "absent.txt")


def test_write_defaults_sets_each_value_and_keeps_the_rest():
    src = VA.read_text()
    p = {k: 1.5 * v for k, v in model_params().items()}                 # unequal to every shipped value
    p["vfo"] = -0.25
    out = fit.write_defaults(src, p)
    got = va_defaults(out)
    for k, v in p.items():
        assert got[k] == pytest.approx(v, rel=5e-6), k
    for k in fit.NOT_FITTED:
        assert got[k] == va_defaults(src)[k]
    old, new = src.splitlines(), out.splitlines()
    assert len(old) == len(new)
    for a, b in zip(old, new):
        if fit._PARAM.match(a):
            assert a.split("//", 1)[1] == b.split("//", 1)[1]           # the comment kept
            assert a.index("//") == b.index("//")                       # at its column
        else:
            assert a == b
    assert fit.write_defaults(out, model_params()) != out
    with pytest.raises(MeasureError):
        fit.write_defaults(src, {k: v for k, v in p.items() if k != "gk"})     # one missing
    with pytest.raises(MeasureError):
        fit.write_defaults(src, {**p, "gq": 1.0})                              # one the file lacks
    with pytest.raises(MeasureError):
        fit.write_defaults(src + "    parameter real gk = 1.0;\n", p)          # declared twice


def test_the_defaults_command_refuses_another_corner(tmp_path):
    va = tmp_path / "dahtia.va"
    va.write_text(VA.read_text())
    fit.write_params(tmp_path / "params.txt", "ss_cold", model_params())
    with pytest.raises(MeasureError):
        fit.main(["defaults", str(tmp_path / "params.txt"), str(va)])
    assert va.read_text() == VA.read_text()
    fit.write_params(tmp_path / "params.txt", fit.DEFAULT_CORNER, model_params())
    assert fit.main(["defaults", str(tmp_path / "params.txt"), str(va)]) == 0
    assert va_defaults(va.read_text())["gk"] == pytest.approx(LAW["gk"])


def test_written_defaults_run_as_the_model_line_does(tmp_path):
    """The source with written defaults and nothing on its .model line gives the TZ that the shipped
    source gives with the same parameters on the line."""
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    p = {**model_params(), "gf": 0.6}                                   # 3 dB or more from any shipped gf
    assert abs(20 * np.log10(va_defaults(VA.read_text())["gf"] / p["gf"])) > 3
    va = tmp_path / "dahtia.va"
    va.write_text(fit.write_defaults(VA.read_text(), p))
    tz = {}
    for tag, src, params in (("line", VA, p), ("defaults", va, {})):
        d = tmp_path / tag
        d.mkdir()
        osdi = d / "dahtia.osdi"
        res = subprocess.run([openvaf, str(src), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
        assert res.returncode == 0 and osdi.is_file(), res.stdout + res.stderr
        (d / ".spiceinit").write_text("\n".join(mb.SPICEINIT + [f"osdi {osdi}"]) + "\n")
        deck = d / "va.sp"
        deck.write_text(mb.deck_model(params, 1.8, 1))
        mb.run_ngspice(deck)
        tz[tag] = []
        for k in range(len(mb.VCTRL_CMP)):
            f, (h,) = mb.read_ac(d / f"ac_m_1_{k}.txt")
            tz[tag].append(mb.tz_db(f, h))
    assert tz["defaults"] == pytest.approx(tz["line"], abs=1e-3)
    assert max(tz["line"]) - min(tz["line"]) > 10                      # the sweep moved the gain
