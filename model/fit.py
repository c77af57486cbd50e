"""The parameters of model/dahtia.va, each fitted on the runs of the one block that sets it.

benches/model.py runs the blocks at a corner and hands each function below that block's own
numbers; no function here sees a run of the whole receiver. Each returns named parameters in
SI units, the names of model/dahtia.va. The equations are those of the model:

ctrl (the control divider and VC1's resistor)
    VC2 = kdiv * V(VCTRL), I(VCTRL) = V(VCTRL) / rctrl, V(VC1) = r1 * I(VC1)

core with its conveyors (small-signal current gain from the core's input to node C, held)
    G(s) = gk * vc2e / vds6 * D(s) * (1 - s kz/vc2) / ((1 + s ta)^2 (1 + s tb)),
    vc2e = x / (1 + (x/vsat)^nsat)^(1/nsat), x = vc2 + v2os   (M7 nearing its VDSAT)
    D(s) = 1 - (kd/vc2) s td/(1 + s td)                          (D7 above its trim loop's band)
    tb = kb / (vc2 + vb)                                          (the second conveyor's node)

cci1 (the input conveyor), a small circuit: X device of transconductance gx whose gate g is
driven by the hold amplifier (ga, go, cg) and tied to X by the Miller capacitor cc; cx on X:
    (go + s(cg + cc)) v_g = (ga + s cc) v_x
    current into X: i_c = -gx v_g + s cc (v_g - v_x) - s cx v_x
    Z current: i_z = k_r * (-gx v_g) / (1 + s tzc),  k_r = k1 (RANGE high) or k0 (RANGE low)

cvc (the converter node) and fvf (the output stage)
    V(C) = rconv (i0 + I_Z),  Y_C(s) = 1/rconv + s cconv
    OUT = vfo + gf V(C) through rout in series with lout || rhf (the stage's output impedance)

Every function raises MeasureError on data it cannot fit (too few, non-finite or wrong-signed
values), so that the bench stops rather than print a figure from a broken run.

The file's defaults are the DEFAULT_CORNER fit: the bench writes its fitted parameters to params.txt
(write_params), and ``python model/fit.py defaults PARAMS VA`` writes them into the Verilog-A source
(`make model-defaults` does both).

usage: fit.py defaults PARAMS VA
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure_common import _NUMBER, MeasureError, run_cli  # noqa: E402

DEFAULT_CORNER = "tt"     # the corner whose fit model/dahtia.va ships as its defaults
F_LOW = 1e4          # the gain of a block is read at 10 kHz, where the receiver's TZ is read
F_DC = 100.0         # ... except the core's: its DC gain, at the sweep's first point (at most this)
F_CORE_MAX = 60e6    # the core's dynamics are fitted up to here (the chain is 10 dB down)
F_CONV_BAND = (1e6, 1e7)   # the converter node's capacitance is read in this band
F_ZOUT_MAX = 50e6    # the output stage's output impedance is fitted up to here
F_CCI1 = (10.0, 100e6)     # the input conveyor is fitted over this band
CL_BENCH = 200e-15   # the comparator's load with which the output stage runs


def _finite(name: str, *arrays) -> list[np.ndarray]:
    out = []
    for a in arrays:
        a = np.asarray(a)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: empty or non-finite data")
        out.append(a)
    return out


def _at(f, h, f0: float = F_LOW) -> complex:
    """h at f0, interpolated in log f (real and imaginary parts); f0 inside the sweep."""
    f = np.asarray(f, float)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz lies outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    x = np.log10(f)
    return complex(np.interp(np.log10(f0), x, np.real(h)) + 1j * np.interp(np.log10(f0), x, np.imag(h)))


def _positive(name: str, **values) -> None:
    for k, v in values.items():
        if not (np.isfinite(v) and v > 0):
            raise MeasureError(f"{name}: {k} = {v:.6g} is not a positive number")


# ---------------------------------------------------------------- ctrl

def ctrl(vpin, vc2, ipin, i1, v1) -> dict:
    """kdiv = VC2/V(VCTRL), rctrl = V(VCTRL)/I(VCTRL) (means over the points), r1 = dV(VC1)/dI(VC1)."""
    vpin, vc2, ipin, i1, v1 = (np.asarray(a, float) for a in _finite("ctrl", vpin, vc2, ipin, i1, v1))
    if vpin.size < 2 or i1.size < 2 or np.ptp(i1) <= 0:
        raise MeasureError("ctrl: need two VCTRL points and two distinct VC1 currents")
    kdiv = float(np.mean(vc2 / vpin))
    rctrl = float(np.mean(vpin / ipin))
    r1 = float(np.polyfit(i1, v1, 1)[0])
    _positive("ctrl", kdiv=kdiv, rctrl=rctrl, r1=r1)
    return {"kdiv": kdiv, "rctrl": rctrl, "r1": r1}


# ---------------------------------------------------------------- core: the gain law

def gain_law(p: dict, vc2, vds6):
    """G = gk * vc2e / vds6, the triode pair's current gain at DC."""
    x = np.maximum(np.asarray(vc2, float) + p["v2os"], 1e-9)
    vc2e = x / (1 + (x / p["vsat"]) ** p["nsat"]) ** (1 / p["nsat"])
    return p["gk"] * vc2e / vds6


def law(vc2, g0, vds6: float) -> dict:
    """gk, v2os, vsat, nsat: least squares in dB of gain_law to the core's DC gains g0 at vc2."""
    vc2, g0 = (np.asarray(a, float) for a in _finite("law", vc2, g0))
    if vc2.size < 5 or vc2.size != g0.size:
        raise MeasureError(f"law: need at least 5 (VC2, gain) pairs, got {vc2.size} and {g0.size}")
    if np.any(g0 <= 0) or np.any(vc2 <= 0) or not vds6 > 0:
        raise MeasureError("law: gains, VC2 and M6's VDS must be positive (the output moves with the input)")
    gk0 = float(np.median(g0 * vds6 / vc2))

    def unpack(x):
        return {"gk": gk0 * np.exp(x[0]), "v2os": 1e-3 * x[1], "vsat": x[2], "nsat": x[3]}

    def res(x):
        return 20 * np.log10(gain_law(unpack(x), vc2, vds6) / g0)

    best = None
    for vsat0 in (0.3, 0.5, 1.0):
        for n0 in (2.0, 4.0, 8.0):
            r = least_squares(res, [0.0, 0.0, vsat0, n0],
                              bounds=([-1, -20, 0.05, 1.0], [1, 20, 10.0, 20.0]))
            if best is None or r.cost < best.cost:
                best = r
    p = {k: float(v) for k, v in unpack(best.x).items()}
    p["law_err_db"] = float(np.max(np.abs(res(best.x))))
    return p


# ---------------------------------------------------------------- core: the dynamics

def core_response(p: dict, vc2: float, s):
    """G(s)/G(0) of the core with its conveyors (module docstring)."""
    dl = p["kd"] / vc2
    tb = p["kb"] / (vc2 + p["vb"])
    return ((1 - dl * s * p["td"] / (1 + s * p["td"])) * (1 - s * p["kz"] / vc2)
            / ((1 + s * p["ta"]) ** 2 * (1 + s * tb)))


CORE_DYN = ("td", "kd", "kz", "ta", "kb", "vb")
CORE_START = (1e-6, 1e-3, 1e-10, 3e-9, 2e-10, 0.02)


def core_dynamics(f, vc2s, responses) -> dict:
    """td, kd, kz, ta, kb, vb: one least squares on the core's responses at every VC2 (each
    normalised to its own value at the sweep's first frequency, F_DC or below, where
    core_response is 1; log magnitude and phase, 1 kHz to F_CORE_MAX)."""
    f = np.asarray(f, float)
    vc2s = np.asarray(vc2s, float)
    if vc2s.size < 3 or len(responses) != vc2s.size:
        raise MeasureError("core dynamics: need responses at three VC2 values or more")
    if not f[0] <= F_DC:
        raise MeasureError(f"core dynamics: the sweep starts at {f[0]:g} Hz, above {F_DC:g} Hz")
    s = 2j * np.pi * f
    m = (f >= 1e3) & (f <= F_CORE_MAX)
    if m.sum() < 20:
        raise MeasureError("core dynamics: the sweep holds too few points between 1 kHz and 60 MHz")
    hn = []
    for h in responses:
        (h,) = _finite("core dynamics", h)
        if len(h) != len(f):
            raise MeasureError("core dynamics: a response and its frequencies differ in length")
        h0 = h[0]
        if not h0.real > 0:
            raise MeasureError("core dynamics: a response whose low-frequency gain is not positive")
        hn.append(h / h0)

    def res(x):
        p = dict(zip(CORE_DYN, np.exp(x)))
        e = np.concatenate([np.log(core_response(p, v, s[m]) / h[m]) for v, h in zip(vc2s, hn)])
        return np.concatenate([e.real, e.imag])

    r = least_squares(res, np.log(CORE_START), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    p = {k: float(v) for k, v in zip(CORE_DYN, np.exp(r.x))}
    e = res(r.x)
    n = e.size // 2
    p["dyn_err_db"] = float(np.max(np.abs(e[:n])) * 20 / np.log(10))
    p["dyn_err_deg"] = float(np.degrees(np.max(np.abs(e[n:]))))
    return p


def quadratic(x, y) -> tuple[float, float, float]:
    """c0, c1, c2 of y = c0 + c1 x + c2 x^2 (least squares; three points or more)."""
    x, y = (np.asarray(a, float) for a in _finite("quadratic", x, y))
    if x.size < 3 or x.size != y.size:
        raise MeasureError("quadratic: need three (x, y) pairs or more")
    c2, c1, c0 = np.polyfit(x, y, 2)
    return float(c0), float(c1), float(c2)


def z_output(f, y) -> dict:
    """gz, cz of the second conveyor's Z output, Y = gz + s cz, at node C (current out of C
    per volt): gz at 10 kHz, cz the median of Im(Y)/w over F_CONV_BAND."""
    f = np.asarray(f, float)
    (y,) = _finite("z output", y)
    gz = _at(f, y).real
    band = (f >= F_CONV_BAND[0]) & (f <= F_CONV_BAND[1])
    if band.sum() < 3:
        raise MeasureError("z output: too few points in the capacitance band")
    cz = float(np.median(y[band].imag / (2 * np.pi * f[band])))
    if not (np.isfinite(gz) and gz >= 0):
        raise MeasureError(f"z output: output conductance {gz:.4g} S is negative")
    return {"gz": float(gz), "cz": max(cz, 0.0)}


# ---------------------------------------------------------------- cvc and fvf

def converter(i_in, v_c, f, z_c) -> dict:
    """rconv, i0 from the node's DC line V(C) = rconv (i0 + I); cconv from the converter's
    impedance Z_C (with the output stage on it): the median of Im(1/Z_C)/w over F_CONV_BAND."""
    i_in, v_c = (np.asarray(a, float) for a in _finite("converter", i_in, v_c))
    f = np.asarray(f, float)
    (z_c,) = _finite("converter", z_c)
    if i_in.size < 2 or np.ptp(i_in) <= 0:
        raise MeasureError("converter: need two distinct input currents")
    slope, icpt = np.polyfit(i_in, v_c, 1)
    band = (f >= F_CONV_BAND[0]) & (f <= F_CONV_BAND[1])
    if band.sum() < 3:
        raise MeasureError("converter: too few points in the capacitance band")
    y = 1 / z_c[band]
    cconv = float(np.median(y.imag / (2 * np.pi * f[band])))
    p = {"rconv": float(slope), "i0": float(icpt / slope), "cconv": cconv}
    _positive("converter", **p)
    return p


def z_out_model(p: dict, s):
    """The output stage's output impedance: rout + (s lout || rhf)."""
    return p["rout"] + s * p["lout"] * p["rhf"] / (p["rhf"] + s * p["lout"])


def output_stage(v_c, v_out, f, h_f, z_o) -> dict:
    """gf = OUT/C at 10 kHz (ac, with the 200 fF load); vfo = mean(OUT - gf V(C)) over the DC
    points; rout, lout, rhf: least squares of z_out_model to the measured output impedance z_o
    (200 fF removed), 10 Hz to F_ZOUT_MAX."""
    v_c, v_out = (np.asarray(a, float) for a in _finite("output stage", v_c, v_out))
    f = np.asarray(f, float)
    h_f, z_o = _finite("output stage", h_f, z_o)
    gf = _at(f, h_f).real
    if not 0 < gf < 2:
        raise MeasureError(f"output stage: gain {gf:.4g} is not that of a follower")
    vfo = float(np.mean(v_out - gf * v_c))
    s = 2j * np.pi * f
    m = (f >= 10) & (f <= F_ZOUT_MAX)
    r0 = abs(_at(f, z_o, f[m][0] * 10))
    zhi = float(np.max(np.abs(z_o[m])))
    k = int(np.argmin(np.abs(f - 1e6)))
    l0 = max(z_o[k].imag, 1e-3 * r0) / (2 * np.pi * f[k])

    def res(x):
        q = {"rout": r0 * np.exp(x[0]), "lout": l0 * np.exp(x[1]), "rhf": zhi * np.exp(x[2])}
        e = np.log(z_out_model(q, s[m]) / z_o[m])
        return np.concatenate([e.real, e.imag])

    r = least_squares(res, [0.0, 0.0, 0.0])
    p = {"gf": float(gf), "vfo": vfo, "rout": r0 * float(np.exp(r.x[0])),
         "lout": l0 * float(np.exp(r.x[1])), "rhf": zhi * float(np.exp(r.x[2]))}
    _positive("output stage", rout=p["rout"], lout=p["lout"], rhf=p["rhf"])
    return p


# ---------------------------------------------------------------- cci1

CCI1 = ("gx", "ga", "go", "cg", "cc", "cx", "k1", "k0", "tzc")


def cci1_response(p: dict, s):
    """(Z_X, kr1, kr0) of the input conveyor circuit: X's impedance (V(X)/current out of X)
    and the Z/X current ratio in each range (module docstring)."""
    vg = (p["ga"] + s * p["cc"]) / (p["go"] + s * (p["cg"] + p["cc"]))
    ic = -p["gx"] * vg + s * p["cc"] * (vg - 1) - s * p["cx"]
    kr = (-p["gx"] * vg / ic) / (1 + s * p["tzc"])
    return -1 / ic, p["k1"] * kr, p["k0"] * kr


def input_conveyor(f, z_x, kr1, kr0) -> dict:
    """gx, ga, go, cg, cc, cx, k1, k0, tzc: one least squares (log magnitude and phase, over
    F_CCI1) of cci1_response to X's impedance and the Z/X current ratio of both ranges.
    Start: gx from the mid-band impedance, go/(gx ga) the DC impedance, ga/cc the frequency
    at which the impedance levels off, k1 and k0 the low-frequency ratios."""
    f = np.asarray(f, float)
    z_x, kr1, kr0 = _finite("input conveyor", z_x, kr1, kr0)
    s = 2j * np.pi * f
    m = (f >= F_CCI1[0]) & (f <= F_CCI1[1])
    if m.sum() < 20:
        raise MeasureError("input conveyor: too few points in the fitted band")
    rdc, rmid = abs(z_x[m][0]), float(np.max(np.abs(z_x[m])))
    k1, k0 = _at(f, kr1).real, _at(f, kr0).real
    if not (rdc > 0 and rmid > rdc and k1 > 0 and k0 > 0):
        raise MeasureError(f"input conveyor: X impedance {rdc:.4g} to {rmid:.4g} Ohm and copy ratios "
                           f"{k1:.4g}, {k0:.4g}: not a conveyor holding X with a loop")
    f_flat = f[m][int(np.argmax(np.abs(z_x[m]) >= 0.7 * rmid))]
    best = None
    for cc0 in (1e-12, 3e-12, 10e-12):
        cg0 = 0.05 * cc0
        gx0 = (1 + cg0 / cc0) / rmid
        ga0 = 2 * np.pi * f_flat * cc0
        start = {"gx": gx0, "ga": ga0, "go": rdc * gx0 * ga0, "cg": cg0, "cc": cc0, "cx": 50e-15,
                 "k1": k1, "k0": k0, "tzc": 0.5e-9}
        x0 = np.log([start[k] for k in CCI1])

        def res(x):
            zz, a, b = cci1_response(dict(zip(CCI1, np.exp(x))), s[m])
            e = np.concatenate([np.log(zz / z_x[m]), np.log(a / kr1[m]), np.log(b / kr0[m])])
            return np.concatenate([e.real, e.imag])

        r = least_squares(res, x0)
        if best is None or r.cost < best.cost:
            best = r
    p = {k: float(v) for k, v in zip(CCI1, np.exp(best.x))}
    e = best.fun
    n = e.size // 2
    p["cci1_err_db"] = float(np.max(np.abs(e[:n])) * 20 / np.log(10))
    p["cci1_err_deg"] = float(np.degrees(np.max(np.abs(e[n:]))))
    return p


# ---------------------------------------------------------------- the whole model, small signal

def receiver_response(p: dict, s, vctrl_pin: float, hs: int, cpd: float = 1e-12, rpd: float = 100e6,
                      cl: float = CL_BENCH):
    """V(OUT)/I_ph of model/dahtia.va at VCTRL (pin voltage) and RANGE hs, with the photodiode
    (cpd, rpd: the photocurrent is drawn out of IN) and the load cl outside the model: the
    blocks' equations chained as the Verilog-A chains them (IBIAS at ib_nom)."""
    s = np.asarray(s, complex)
    vc2 = p["kdiv"] * vctrl_pin
    vds6 = p["kib1"] * p["ib_nom"] * p["r1"] + p["v1os"]
    gain = gain_law(p, vc2, vds6)
    vg = (p["ga"] + s * p["cc"]) / (p["go"] + s * (p["cg"] + p["cc"]))     # gate per volt of X
    ic = -p["gx"] * vg + s * p["cc"] * (vg - 1) - s * p["cx"]              # delivered into IN per volt
    v_in = 1 / (ic - s * cpd - 1 / rpd)                                     # per ampere drawn from IN
    i_z = (p["k1"] if hs else p["k0"]) * (-p["gx"] * vg * v_in) / (1 + s * p["tzc"])
    i_c = gain * core_response(p, vc2, s) * i_z
    v_c = i_c / (1 / p["rconv"] + p["gz"] + s * (p["cconv"] + p["cz"]))
    return p["gf"] * v_c / (1 + s * cl * z_out_model(p, s))


# ---------------------------------------------------------------- the file's defaults

NOT_FITTED = ("vrs", "rs")   # the file's own scales, which no block run sets
_PARAM = re.compile(r"^(\s*parameter\s+real\s+)(\w+)(\s*=\s*)([^\s;]+)(\s*)(.*)$")


def write_params(path: Path, corner: str, params: dict) -> None:
    """params.txt: a 'corner NAME' line, then 'name = value' (9 digits), one a parameter."""
    lines = ["# benches/model.py: the parameters of model/dahtia.va fitted from block runs", f"corner {corner}"]
    lines += [f"{k} = {v:.9g}" for k, v in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path: Path) -> tuple[str, dict]:
    """The corner and the parameters of a params.txt; anything else in it is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not found")
    corner, params = None, {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("#"):
            continue
        if tok[0] == "corner" and len(tok) == 2 and corner is None:
            corner = tok[1]
            continue
        if len(tok) != 3 or tok[1] != "=" or not re.fullmatch(r"[a-z]\w*", tok[0]) or not _NUMBER.match(tok[2]):
            raise MeasureError(f"{path}:{n}: garbled line {line!r}")
        if tok[0] in params:
            raise MeasureError(f"{path}:{n}: {tok[0]} given twice")
        value = float(tok[2])
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{n}: {tok[0]} is not finite")
        params[tok[0]] = value
    if corner is None:
        raise MeasureError(f"{path}: no 'corner' line")
    return corner, params


def va_number(v: float) -> str:
    """A Verilog-A real of six digits: plain from 0.01 to 1000, else mantissa 1 to 999 with an exponent
    that is a multiple of 3 (155.7e-6)."""
    if not math.isfinite(v):
        raise MeasureError(f"{v} is not a finite number")
    if v == 0:
        return "0.0"
    if 0.01 <= abs(v) < 1000:
        t = f"{v:.6g}"
        return t if ("." in t or "e" in t) else t + ".0"
    e = 3 * math.floor(math.log10(abs(v)) / 3)
    m = float(f"{v / 10 ** e:.6g}")
    if abs(m) >= 1000:                                    # 999.9996e-6 rounds up to 1000
        e, m = e + 3, float(f"{m / 1000:.6g}")
    t = f"{m:.6g}"
    return (t if "." in t else t + ".0") + f"e{e}"


def write_defaults(va: str, params: dict) -> str:
    """The Verilog-A source with each fitted parameter's default replaced by its value; the text around
    each number (its range, its comment) and the columns of 'from' and '//' kept where they fit. The
    parameters must be exactly the file's own, less NOT_FITTED."""
    out, seen = [], set()
    for line in va.splitlines():
        m = _PARAM.match(line)
        if not m or m.group(2) in NOT_FITTED:
            out.append(line)
            continue
        head, name, eq, old, gap, rest = m.groups()
        if name not in params:
            raise MeasureError(f"the fit gives no value for parameter {name}")
        if name in seen:
            raise MeasureError(f"parameter {name} is declared twice in the source")
        seen.add(name)
        new = va_number(params[name])
        new_gap = " " * max(len(old) + len(gap) - len(new), 1) if gap else ""
        text = head + name + eq + new + new_gap
        col = line.find("//")
        if col > 0 and "//" in rest:
            before, comment = rest.split("//", 1)
            before = before.rstrip()
            text += before + " " * max(col - len(text) - len(before), 1) + "//" + comment
        else:
            text += rest
        out.append(text)
    missing = sorted(set(params) - seen)
    if missing:
        raise MeasureError(f"the fit gives parameters that the source does not declare: {', '.join(missing)}")
    return "\n".join(out) + ("\n" if va.endswith("\n") else "")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write a fit's parameters into the model as its defaults")
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("defaults", help="params.txt of the model bench at DEFAULT_CORNER into the source")
    d.add_argument("params", type=Path)
    d.add_argument("va", type=Path)
    args = ap.parse_args(argv)
    corner, params = read_params(args.params)
    if corner != DEFAULT_CORNER:
        raise MeasureError(f"{args.params}: a fit at {corner}; the defaults are the {DEFAULT_CORNER} fit")
    if not args.va.is_file():
        raise MeasureError(f"{args.va}: not found")
    args.va.write_text(write_defaults(args.va.read_text(), params))
    print(f"{args.va}: {len(params)} defaults from {args.params} ({corner})")
    return 0


if __name__ == "__main__":
    run_cli(main)
