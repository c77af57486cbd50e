#!/usr/bin/env python3
"""model: the Verilog-A model of dahtia fitted to the transistors at one corner, and compared.

Run by signoff as a command bench, once per corner, from the project root, with $SIGNOFF_DIR,
$SIGNOFF_HEADER (kit models at the corner), $SIGNOFF_NETLIST (the leaf cells) and
$SIGNOFF_VDD set::

    python3 benches/model.py

1. Transistors: the whole receiver (netlist/dahtia.spice on the leaf cells) in the ac bench's
   conditions (photodiode = current source out of IN with 1 pF and 100 MOhm, VREF 0.9 V and
   VCTRL through 10 kOhm, IBIAS 10 uA from VDD, RANGE through 1 kOhm, OUT into 200 fF), one
   ngspice run per range (hs = 1, 0), each an operating point and an ac sweep at every vctrl of
   VCTRL_CMP: TZ(10 kHz), -3 dB bandwidth, dark level, supply current, input impedance.
2. Fit, on the VCTRL_FIT points only: the law TZ = z_r (vc2e + v2os)/vc1 (z_hs, z_hc, v2os,
   vsat, nsat), the input (rin, ahold, tauh, cin from the input impedance), the dynamics (doublet,
   right-half-plane zero, cubic denominator quadratic in vctrl), dark level and supply current.
3. Model: model/dahtia.va compiled with openvaf into $SIGNOFF_DIR, loaded in ngspice, run in the
   same bench at every vctrl of VCTRL_CMP in both ranges: an ac sweep, then a photocurrent step
   with a 1 ns edge sized for 100 mV at OUT (from the model's own TZ, as benches/step.sp does).

Prints ``tz_err_db`` (largest |model - transistors| TZ(10 kHz) over VCTRL_CMP, both ranges; the
fit sees only VCTRL_FIT) and ``delay_var_ns`` (max - min of the model's 50 % step delay over the
same settings). Exits non-zero with a message when a simulation fails or a figure can't be made.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from measure_common import MeasureError, print_figure, print_info, read_wrdata, run_cli  # noqa: E402
from measure_common import run_ngspice as _run_ngspice  # noqa: E402
from step import step_from_samples  # noqa: E402

VCTRL_FIT = (0.1, 0.2, 0.4, 0.7, 1.0)
VCTRL_CMP = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0)
RANGES = (1, 0)
F_TZ = 1e4            # TZ is read at 10 kHz, as benches/ac.sp does
F_FIT_MAX = 30e6      # dynamics fitted up to here (the response is ~ -12 dB there)
CPD, RPD = 1e-12, 100e6
IBIAS = 10e-6
T0, EDGE, STEP_V = 300e-9, 1e-9, 0.1
TN = 1.0 / (2 * np.pi * 10e6)
JOBS = 3              # at most 3 simulations at once
SIM_TIMEOUT = 300

BENCH = """Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {vrange}
Rrg   rg_s RANGE 1k
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
"""

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


# ---------------------------------------------------------------- decks and runs

def transistor_deck(header: str, netlist: str, vdd: float, hs: int, vctrls) -> str:
    """One range, every vctrl: op (dark level, supply, nodes) then ac into ac_t_{hs}_{k}.txt."""
    loop = []
    for k, v in enumerate(vctrls):
        loop += [
            f"alter vctl dc = {v}",
            "op",
            f'echo "op {k} $&v(out) $&v(in) $&i(vdd) $&v(vctrl) $&v(xdut.xo.vc1) $&v(xdut.xo.vc2) $&v(ibias)"',
            "ac dec 20 1k 1g",
            f"wrdata ac_t_{hs}_{k}.txt v(out) v(in)",
        ]
    return "\n".join([
        f"* model: transistors, hs={hs}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist' / 'dahtia.spice'}",
        BENCH.format(vdd=vdd, vctrl=vctrls[0], vrange=hs * vdd),
        "Ipd   IN 0 dc 0 ac 1",
        "xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia",
        ".control", "set num_threads=1", "set wr_singlescale", *loop, ".endc", ".end", ""])


def model_deck(params: dict, vdd: float, hs: int, vctrl: float, tag: str) -> str:
    """One setting on the model: ac into ac_{tag}.txt, then the step into step_{tag}.txt."""
    plist = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    return "\n".join([
        f"* model: Verilog-A, hs={hs} vctrl={vctrl}",
        ".param istep=1u",
        BENCH.format(vdd=vdd, vctrl=vctrl, vrange=hs * vdd),
        f"Ipd   IN 0 dc 0 ac 1 pwl(0 0 {T0:.6g} 0 {T0 + EDGE:.6g} {{istep}})",
        f".model dfit dahtia {plist}",
        "N1 VDD 0 IN VREF VCTRL IBIAS RANGE OUT dfit",
        ".control", "set num_threads=1", "set wr_singlescale",
        "op",
        f'echo "op 0 $&v(out) $&v(in) $&i(vdd)"',
        "ac dec 20 1k 1g",
        f"wrdata ac_{tag}.txt v(out) v(in)",
        f"meas ac tzm_{tag} find vm(out) at={F_TZ:g}",
        f"let is = {STEP_V}/tzm_{tag}",
        "alterparam istep = $&is",
        "reset",
        "tran 0.1n 1.5u",
        f"wrdata step_{tag}.txt v(out)",
        ".endc", ".end", ""])


def run_ngspice(deck: Path) -> str:
    """Run a deck in its folder; any error, non-zero exit or time-out is a MeasureError."""
    return _run_ngspice(deck, SIM_TIMEOUT)


def parse_ops(stdout: str, n: int, ncols: int) -> np.ndarray:
    """The 'op K v1 v2 ...' lines: exactly n of them, K = 0..n-1, ncols finite numbers each."""
    rows = {}
    for line in stdout.splitlines():
        if not line.startswith("op "):
            continue
        tok = line.split()
        if len(tok) != ncols + 2:
            raise MeasureError(f"garbled operating-point line: {line!r}")
        try:
            k = int(tok[1])
            vals = [float(t) for t in tok[2:]]
        except ValueError:
            raise MeasureError(f"garbled operating-point line: {line!r}") from None
        if not all(np.isfinite(vals)):
            raise MeasureError(f"operating-point line with a non-finite value: {line!r}")
        rows[k] = vals
    if sorted(rows) != list(range(n)):
        raise MeasureError(f"operating points {sorted(rows)} where 0..{n - 1} were expected")
    return np.array([rows[k] for k in range(n)])


# ---------------------------------------------------------------- measurements

def read_ac(path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """An ac wrdata file of v(out) v(in) with wr_singlescale: f, V(OUT), V(IN) (complex)."""
    wd = read_wrdata(path, ncols=5, min_rows=10)
    f = wd.column(0)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and increasing")
    return f, wd.column(1) + 1j * wd.column(2), wd.column(3) + 1j * wd.column(4)


def tz_db(f, h, f0: float = F_TZ) -> float:
    """|H| in dB at f0 (interpolated in log f); f0 must lie inside the sweep."""
    f = np.asarray(f, float)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz lies outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    mag = 20 * np.log10(np.abs(h))
    return float(np.interp(np.log10(f0), np.log10(f), mag))


def bandwidth(f, h, f0: float = F_TZ) -> float:
    """First frequency above f0 where |H| falls 3 dB below |H(f0)| (log interpolation), Hz."""
    f = np.asarray(f, float)
    mag = 20 * np.log10(np.abs(h)) - tz_db(f, h, f0)
    idx = np.nonzero((f > f0) & (mag <= -3.0))[0]
    if idx.size == 0:
        raise MeasureError("the response never falls 3 dB below its 10 kHz level")
    k = int(idx[0])
    x = np.log10(f[k - 1]) + (-3.0 - mag[k - 1]) * (np.log10(f[k]) - np.log10(f[k - 1])) / (mag[k] - mag[k - 1])
    return float(10 ** x)


def delay_spread(delays) -> float:
    """max - min of the 50 % delays of all the settings; at least two finite values."""
    d = np.asarray(list(delays), float)
    if d.size < 2:
        raise MeasureError(f"a delay spread needs at least two settings, got {d.size}")
    if not np.all(np.isfinite(d)):
        raise MeasureError("a step delay is not a finite number")
    return float(d.max() - d.min())


def tz_error(model: dict, xtor: dict) -> tuple[float, tuple]:
    """Largest |model - transistors| over the settings (keys) that both must hold alike."""
    if not xtor or set(model) != set(xtor):
        raise MeasureError(f"model settings {sorted(model)} differ from the transistors' {sorted(xtor)}")
    errs = {k: abs(model[k] - xtor[k]) for k in xtor}
    worst = max(errs, key=errs.get)
    return float(errs[worst]), worst


# ---------------------------------------------------------------- the fit

def law(p: dict, vc2, hs):
    """TZ in Ohm: z_r (vc2e + v2os)/vc1 with the triode pair's compression in vc2e."""
    vc2 = np.asarray(vc2, float)
    vc2e = vc2 / (1 + (np.abs(vc2) / p["vsat"]) ** p["nsat"]) ** (1 / p["nsat"])
    z = np.where(np.asarray(hs) > 0.5, p["z_hs"], p["z_hc"])
    return z * (vc2e + p["v2os"]) / p["vc1"]


def fit_law(vc2, hs, tz_ohm, vc1: float) -> dict:
    """Least squares in dB of the law to TZ points (both ranges); vc1 is the corner's VC1."""
    vc2, hs, tz_ohm = (np.asarray(a, float) for a in (vc2, hs, tz_ohm))
    if not (np.any(hs > 0.5) and np.any(hs < 0.5)):
        raise MeasureError("the law needs points in both ranges")
    if np.any(tz_ohm <= 0) or not np.all(np.isfinite(tz_ohm)):
        raise MeasureError("a transimpedance to fit is not a positive number")
    i1, i0 = np.argmax(np.where(hs > 0.5, vc2, -1)), np.argmax(np.where(hs < 0.5, vc2, -1))
    z1, z0 = tz_ohm[i1] * vc1 / vc2[i1], tz_ohm[i0] * vc1 / vc2[i0]

    def unpack(x):
        return {"z_hs": z1 * np.exp(x[0]), "z_hc": z0 * np.exp(x[1]), "v2os": x[2] * 1e-3,
                "vsat": x[3], "nsat": x[4], "vc1": vc1}

    def res(x):
        return 20 * np.log10(law(unpack(x), vc2, hs) / tz_ohm)

    best = None
    for vsat0 in (0.35, 0.6, 1.5):
        r = least_squares(res, [0.0, 0.0, 0.0, vsat0, 4.0],
                          bounds=([-2, -2, -20, 0.05, 1.0], [2, 2, 20, 10.0, 20.0]))
        if best is None or r.cost < best.cost:
            best = r
    p = unpack(best.x)
    return {k: float(v) for k, v in p.items()}


def input_admittance(p: dict, s):
    """Model input: (1 + ahold/(1 + s tauh))/rin + s cin."""
    return (1 + p["ahold"] / (1 + s * p["tauh"])) / p["rin"] + s * p["cin"]


def fit_input(f, zin_list) -> dict:
    """rin, ahold, tauh, cin from the receiver's own input impedance (bench parts removed)."""
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    m = f <= 200e6
    zdc = float(np.median([abs(z[0]) for z in zin_list]))
    zhf = float(np.median([abs(z[np.argmin(abs(f - 3e6))]) for z in zin_list]))

    def unpack(x):
        return {"rin": zhf * np.exp(x[0]), "ahold": zhf / zdc * np.exp(x[1]),
                "tauh": 1e-5 * np.exp(x[2]), "cin": 1e-13 * np.exp(x[3])}

    def res(x):
        p = unpack(x)
        e = np.concatenate([np.log(1 / input_admittance(p, s[m]) / z[m]) for z in zin_list])
        return np.concatenate([e.real, e.imag])

    r = least_squares(res, [0.0, 0.0, 0.0, 0.0], bounds=([-3, -5, -8, -8], [3, 5, 8, 5]))
    return {k: float(v) for k, v in unpack(r.x).items()}


def dynamics(q: dict, v: float, s):
    """Doublet * RHP zero / cubic, the model's internal response (1 at DC)."""
    a = [q[f"a{i}0"] + q[f"a{i}1"] * v + q[f"a{i}2"] * v * v for i in (1, 2, 3)]
    sn = s * TN
    return ((1 + s / (2 * np.pi * q["fz"])) / (1 + s / (2 * np.pi * q["fp"])) * (1 - s * q["tzr"])
            / (1 + a[0] * sn + a[1] * sn ** 2 + a[2] * sn ** 3))


def hurwitz(q: dict, vs) -> None:
    """The cubic must be stable at every vctrl: a1, a2, a3 > 0 and a1 a2 > a3."""
    for v in vs:
        a1, a2, a3 = (q[f"a{i}0"] + q[f"a{i}1"] * v + q[f"a{i}2"] * v * v for i in (1, 2, 3))
        if not (a1 > 0 and a2 > 0 and a3 > 0 and a1 * a2 > a3):
            raise MeasureError(f"fitted dynamics unstable at vctrl = {v:g} (a1 {a1:.4g}, a2 {a2:.4g}, a3 {a3:.4g})")


def fit_dynamics(f, vctrls, h_list) -> dict:
    """Fit the doublet, RHP zero and the cubic (quadratic in vctrl) to normalised responses."""
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    sn = s * TN
    m = (f >= 3e3) & (f <= F_FIT_MAX)
    vctrls = np.asarray(vctrls, float)

    def one(x):
        return (1 + sn[m] / x[0]) / (1 + sn[m] / x[1]) * (1 - x[2] * sn[m]) / (
            1 + x[3] * sn[m] + x[4] * sn[m] ** 2 + x[5] * sn[m] ** 3)

    per = []
    for h in h_list:
        r = least_squares(lambda x: np.concatenate([(e := np.log(one(x) / h[m])).real, e.imag]),
                          [0.035, 0.037, 0.12, 1.5, 0.5, 0.05])
        per.append(r.x)
    per = np.array(per)
    x0 = list(np.median(per[:, :3], axis=0))
    for i in range(3):
        x0 += list(np.polyfit(vctrls, per[:, 3 + i], 2)[::-1])

    def unpack(x):
        q = {"fz": x[0] / (2 * np.pi * TN), "fp": x[1] / (2 * np.pi * TN), "tzr": x[2] * TN}
        for i in range(3):
            for j in range(3):
                q[f"a{i + 1}{j}"] = x[3 + 3 * i + j]
        return q

    def res(x):
        q = unpack(x)
        e = np.concatenate([np.log(dynamics(q, v, s[m]) / h[m]) for v, h in zip(vctrls, h_list)])
        return np.concatenate([e.real, e.imag])

    r = least_squares(res, x0)
    q = {k: float(v) for k, v in unpack(r.x).items()}
    hurwitz(q, np.linspace(min(VCTRL_CMP), max(VCTRL_CMP), 91))
    return q


# ---------------------------------------------------------------- the bench

def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: run this bench through signoff")
    return value


def parallel(fn, items):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(fn, items))


def main(argv=None) -> int:
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    for p in (header, netlist):
        if not Path(p).is_file():
            raise MeasureError(f"{p}: not found")
    xdir, vdir = run_dir / "transistors", run_dir / "model"
    for d in (xdir, vdir):
        d.mkdir(parents=True, exist_ok=True)
    (xdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # 1. transistors
    decks = []
    for hs in RANGES:
        deck = xdir / f"xtor_{hs}.sp"
        deck.write_text(transistor_deck(header, netlist, vdd, hs, VCTRL_CMP))
        decks.append(deck)
    outs = parallel(run_ngspice, decks)
    n = len(VCTRL_CMP)
    x = {}   # (hs, k) -> dict
    for hs, out in zip(RANGES, outs):
        ops = parse_ops(out, n, 7)
        for k in range(n):
            f, h, vin = read_ac(xdir / f"ac_t_{hs}_{k}.txt")
            vout, vinop, idd, vct, vc1, vc2, vib = ops[k]
            x[hs, k] = {"f": f, "h": h, "zin": 1 / (-1 / vin - 2j * np.pi * f * CPD - 1 / RPD),
                        "tz": tz_db(f, h), "bw": bandwidth(f, h), "vout": vout, "vin": vinop,
                        "idd": -idd - IBIAS, "vctrl_pin": vct, "vc1": vc1, "vc2": vc2, "vibias": vib}
    fit_k = [VCTRL_CMP.index(v) for v in VCTRL_FIT]
    fit_keys = [(hs, k) for hs in RANGES for k in fit_k]

    # 2. fit
    vc1 = float(np.mean([x[key]["vc1"] for key in fit_keys]))
    lawp = fit_law([x[key]["vc2"] for key in fit_keys], [key[0] for key in fit_keys],
                   [10 ** (x[key]["tz"] / 20) for key in fit_keys], vc1)
    kdiv = float(np.mean([x[key]["vc2"] / x[key]["vctrl_pin"] for key in fit_keys]))
    rctrl = float(np.mean([x[key]["vctrl_pin"] * 10e3 / (VCTRL_CMP[key[1]] - x[key]["vctrl_pin"]) for key in fit_keys]))
    f = x[1, 0]["f"]
    s = 2j * np.pi * f
    inp = fit_input(f, [x[1, k]["zin"] for k in fit_k])

    def fin(sv):
        y = input_admittance(inp, sv)
        return y / (y + sv * CPD + 1 / RPD)

    norm = fin(s) / fin(2j * np.pi * F_TZ)
    hn = [x[1, k]["h"] / 10 ** (x[1, k]["tz"] / 20) / norm for k in fit_k]
    dyn = fit_dynamics(f, VCTRL_FIT, hn)
    vfit = np.array([VCTRL_CMP[k] for _, k in fit_keys])
    dark = np.array([x[key]["vout"] - 10 ** (x[key]["tz"] / 20) * x[key]["vin"] / RPD for key in fit_keys])
    vd = np.polyfit(vfit, dark, 2)[::-1]
    idd = np.polyfit(vfit, [x[key]["idd"] for key in fit_keys], 2)[::-1]
    params = {
        "rin": inp["rin"], "ahold": inp["ahold"], "tauh": inp["tauh"], "cin": inp["cin"],
        "vos_in": float(np.mean([x[key]["vin"] for key in fit_keys])) - 0.9,
        "z_hs": lawp["z_hs"], "z_hc": lawp["z_hc"], "vc1": vc1, "v2os": lawp["v2os"],
        "vsat": lawp["vsat"], "nsat": lawp["nsat"], "kdiv": kdiv, "rctrl": rctrl,
        "ib_nom": IBIAS, "rbias": float(np.mean([x[key]["vibias"] for key in fit_keys])) / IBIAS,
        **dyn, "tn": TN,
        "vd0": vd[0], "vd1": vd[1], "vd2": vd[2], "idd0": idd[0], "idd1": idd[1], "idd2": idd[2],
    }
    for k, v in params.items():
        print_info(f"fit {k} = {v:.6g}")

    # 3. the model
    openvaf = shutil.which("openvaf")
    if not openvaf:
        raise MeasureError("openvaf is not on PATH")
    osdi = vdir / "dahtia.osdi"
    res = subprocess.run([openvaf, str(ROOT / "model" / "dahtia.va"), "-o", str(osdi)],
                         capture_output=True, text=True, timeout=300)
    if res.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on model/dahtia.va:\n{res.stdout}{res.stderr}")
    (vdir / ".spiceinit").write_text("\n".join(SPICEINIT + [f"osdi {osdi}"]) + "\n")
    decks = []
    for hs in RANGES:
        for k, v in enumerate(VCTRL_CMP):
            deck = vdir / f"va_{hs}_{k}.sp"
            deck.write_text(model_deck(params, vdd, hs, v, f"{hs}_{k}"))
            decks.append(deck)
    parallel(run_ngspice, decks)
    tz_m, tz_x, delays = {}, {}, {}
    for hs in RANGES:
        for k, v in enumerate(VCTRL_CMP):
            fm, hm, _ = read_ac(vdir / f"ac_{hs}_{k}.txt")
            tz_m[hs, v], tz_x[hs, v] = tz_db(fm, hm), x[hs, k]["tz"]
            wd = read_wrdata(vdir / f"step_{hs}_{k}.txt", ncols=2, min_rows=3)
            st = step_from_samples(wd.column(0), wd.column(1), t0=T0, edge=EDGE,
                                   source=f"step_{hs}_{k}.txt")
            delays[hs, v] = st.delay50_ns
            print_info(f"hs={hs} vctrl={v:<4g} TZ transistors {tz_x[hs, v]:.3f} dBOhm, model "
                       f"{tz_m[hs, v]:.3f} ({tz_m[hs, v] - tz_x[hs, v]:+.3f} dB); bw transistors "
                       f"{x[hs, k]['bw'] / 1e6:.2f} MHz, model {bandwidth(fm, hm) / 1e6:.2f} MHz; "
                       f"model step {1e3 * st.step:.1f} mV, overshoot {st.overshoot_pct:.2f} %, "
                       f"delay {st.delay50_ns:.2f} ns{'  (fit point)' if v in VCTRL_FIT else ''}")
    err, worst = tz_error(tz_m, tz_x)
    print_info(f"largest TZ error at hs={worst[0]} vctrl={worst[1]:g}")
    print_figure("tz_err_db", err)
    print_figure("delay_var_ns", delay_spread(delays.values()))
    return 0


if __name__ == "__main__":
    run_cli(main)
