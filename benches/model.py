#!/usr/bin/env python3
"""model: the Verilog-A model of dahtia built from block runs at one corner, and compared.

Run by signoff as a command bench, once per corner, from the project root, with $SIGNOFF_DIR,
$SIGNOFF_HEADER (kit models at the corner), $SIGNOFF_NETLIST (the leaf cells, the core
extracted) and $SIGNOFF_VDD set::

    .venv/bin/python benches/model.py

1. Block runs (blocks/): small decks of single leaves, each with its own bench wiring and, where
   a port's load matters, its real neighbour or a source holding the port where that neighbour
   holds it. None includes netlist/dahtia.spice: no block run sees how the level above wires the
   blocks together. VDD = $SIGNOFF_VDD; IBIAS is 10 uA from a source to VDD into a bias leaf of
   the run's own; each block's VDD pin has its own ammeter.
   - ctrl: ctrl alone, VCTRL through 10 kOhm at 0.25 and 0.95 V, VC2 open (in the receiver it
     drives gates only), a test current of 8 and 11 uA into VC1: kdiv, rctrl, r1.
   - cvc: cvc with fvf as its load and 200 fF on OUT, bias as driver; a current source into
     node C at 1, 3, 5, 7 uA (DC: V(C), OUT) and at 4 uA an ac current into C (Z_C and OUT/C)
     and an ac current into OUT (the output impedance): rconv, i0, cconv; gf, vfo, rout, lout,
     rhf; rbias (V(IBIAS) at 10 uA).
   - servo: dkp on the core's replica gate, with the core, its conveyors and drivers as in the
     core run, ZIN and ZR fed by controlled copies of a device like cci1's X sink (W16 L4) on NBD
     (in the receiver cci1's Ms and MRss on NBD carry them): one op, the dark input current IB the
     servo settles at, V(DKP_G) and the servo's supply current.
   - core: core with its conveyors (core, cci2, cci2r) and its drivers (bias, ctrl, whose VC2
     port is left open): VC2 driven by a source at VC2_BLOCK; the core's input and replica
     input each fed the servo run's IB (what cci1's Z and ZR carry in the dark) from current
     sources; node C held by a voltage source at the converter's dark level
     rconv*(i0 + I_Z), I_Z the current into it (one correction step from the cvc run's line).
     Ops: VC1, the core's input (M6's VDS), D7, I_Z; ac current into the core's input, current
     into the C source: the current gain G(s) at every VC2; ac voltage on the C source: cci2's
     Z output admittance. Gives kib1, v1os, the law (gk, v2os, vsat, nsat), the dynamics (ta,
     kz, kb, vb, kd, td), iq0..iq2, gz, cz.
   - cci1 (one run per range): cci1 with bias and range_drv as drivers, Y = VREF 0.9 V through
     10 kOhm, NBD from dkp with DKP_G held at the servo run's level, X = IN with the photodiode
     (1 pF, 100 MOhm) and an ac current source out of IN, an ammeter between IN and X; Z and ZR
     held by voltage sources at the core run's input and replica-input levels. Ops in the dark: V(IN), I(Z), I(ZR); ac: X's impedance and the Z/X
     current ratio: vos_in, gx, ga, go, cg, cc, cx, k1, k0, tzc, iz0_hs, iz0_hc, izr0.
   The block runs use VC2 = VC2_BLOCK only (0.02 to 0.33 V), none of them within 3 mV of the
   VC2 of a compared VCTRL (checked before the runs with the design's 0.3 and after the ctrl fit
   with the measured divider).
2. The fit: model/fit.py, one function a block, on that block's data only. The level above's
   wire loads (Cw_* in netlist/dahtia.spice) are in no block run, so they are not in the model:
   its bandwidth reads about 1 MHz higher and its small-signal delay about 1 ns shorter than the
   receiver's, while TZ at 10 kHz, which they do not touch, agrees within hundredths of a dB.
3. Comparison (compare/): the whole receiver (netlist/dahtia.spice, subckt dahtia) and the model
   (model/dahtia.va compiled with openvaf) in benches/ac.sp's conditions (photodiode = current
   source out of IN with 1 pF and 100 MOhm; VREF 0.9 V and VCTRL through 10 kOhm; IBIAS 10 uA
   from a source to VDD; RANGE through 1 kOhm; OUT into 200 fF), one run per range and kind, at
   every VCTRL_CMP: an operating point, an ac sweep (TZ at 10 kHz), then a photocurrent step with
   a 1 ns edge at 300 ns sized for 100 mV at OUT from that run's own TZ (as benches/step.sp),
   1.5 us long. The comparison's settings are not block-run settings: the blocks ran VC2 at
   VC2_BLOCK, never at 0.3 * VCTRL_CMP.

4. The shipped defaults (compare/va_default/), at the corner whose fit they are (fit.DEFAULT_CORNER):
   the same model runs with no parameter on the .model line, so model/dahtia.va's own defaults.

Prints ``tz_err_db`` (largest |model - transistors| TZ at 10 kHz over VCTRL_CMP in both ranges)
and ``delay_var_ns`` (max - min of the model's 50 % delay of the rising step over the same
settings); at the defaults' corner also ``tz_err_default_db`` (the same TZ error with the file's
defaults); per setting, as '#' lines, both TZs, both delays, both dark levels and supply
currents, and the transistors' delay spread. Writes the fitted parameters to params.txt in
$SIGNOFF_DIR (fit.write_params), which ``model/fit.py defaults`` writes into the file. Exits
non-zero with a message when a simulation fails, a run file is missing or garbled, or a fit
cannot be made.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
from measure_common import MeasureError, print_figure, print_info, read_wrdata, run_cli  # noqa: E402
from measure_common import run_ngspice as _run_ngspice  # noqa: E402
from step import step_from_samples  # noqa: E402

VC2_BLOCK = (0.02, 0.036, 0.06, 0.12, 0.21, 0.235, 0.28, 0.33)   # the core run's VC2, V
VCTRL_CTRL = (0.25, 0.95)        # the ctrl run's VCTRL, V
I_VC1 = (8e-6, 11e-6)            # the ctrl run's test currents into VC1, A
I_CONV = (1e-6, 3e-6, 5e-6, 7e-6)   # the cvc run's DC currents into C, A
I_CONV_AC = 4e-6                 # ... and the one its ac runs at, A
SERVO_VC2 = 0.1                  # the servo run's VC2 (its dark point does not depend on it), V
VCTRL_CMP = (0.1, 0.15, 0.3, 0.5, 0.6, 0.85, 1.0)   # the comparison's settings, V
RANGES = (1, 0)
KDIV_NOMINAL = 0.3               # VC2/VCTRL by design, for the settings check only
IBIAS = 10e-6
VREF = 0.9
CPD, RPD = 1e-12, 100e6
CL = 200e-15
F_TZ = 1e4                       # TZ is read at 10 kHz, as benches/ac.sp does
T0, EDGE, STEP_V, T_STOP = 300e-9, 1e-9, 0.1, 1.5e-6
JOBS = int(os.environ.get("MODEL_JOBS", "3"))   # ngspice runs at once (MODEL_JOBS overrides it)
SIM_TIMEOUT = 900

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]

BENCH = """Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {{vctrl}}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {vrange}
Rrg   rg_s RANGE 1k
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
Ipd   IN 0 dc 0 ac 1 pwl(0 0 {t0:.6g} 0 {t1:.6g} {{istep}})
"""


def check_settings(vc2_block=VC2_BLOCK, vctrl_cmp=VCTRL_CMP, kdiv=KDIV_NOMINAL, gap=3e-3) -> None:
    """No block-run VC2 may lie within `gap` of kdiv * a compared VCTRL."""
    for v in vc2_block:
        for c in vctrl_cmp:
            if abs(v - kdiv * c) < gap:
                raise MeasureError(f"block VC2 {v:g} V lies within {gap * 1e3:g} mV of the compared "
                                   f"setting vctrl = {c:g} (VC2 {kdiv * c:g} V): the comparison would "
                                   "repeat a block run")
    lo, hi = kdiv * min(vctrl_cmp), kdiv * max(vctrl_cmp)
    if not (min(vc2_block) < lo and max(vc2_block) > hi):
        raise MeasureError("the block runs' VC2 must bracket the compared settings")


# ---------------------------------------------------------------- block decks

def _head(title: str, header: str, netlist: str) -> list[str]:
    return [f"* model, block run: {title}", f".include {header}", f".include {netlist}"]


def deck_ctrl(header: str, netlist: str, vdd: float) -> str:
    lines = _head("ctrl alone (VCTRL through 10 kOhm, VC2 open, a test current into VC1)", header, netlist)
    lines += [f"Vdd VDD 0 {vdd}", "Vctl vctl_s 0 0.5", "Rctl vctl_s VCTRL 10k", "I1 0 VC1 dc 10u",
              "xctrl VDD 0 VCTRL VC1 VC2 ctrl", ".control", "set num_threads=1"]
    for k, (v, i) in enumerate(zip(VCTRL_CTRL, I_VC1)):
        lines += [f"alter vctl dc = {v}", f"alter i1 dc = {i:g}", "op",
                  f'echo "ctrl {k} $&v(vctrl) $&v(vc2) $&i(vctl) $&v(vc1)"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def deck_cvc(header: str, netlist: str, vdd: float) -> str:
    lines = _head("cvc with fvf as its load, 200 fF on OUT, a current into C", header, netlist)
    lines += [f"Vdd VDD 0 {vdd}", "Ib VDD IBIAS 10u",
              "Vdd_bias VDD vdd_bias 0", "Vdd_cvc VDD vdd_cvc 0", "Vdd_fvf VDD vdd_fvf 0",
              "xbias vdd_bias 0 IBIAS PB PC NC bias",
              f"Iz VDD C dc {I_CONV_AC:g} ac 0", "xcvc vdd_cvc 0 C PB cvc",
              "xfvf vdd_fvf 0 C OUT PB fvf_n fvf_n fvf", "Cl OUT 0 200f", "Io 0 OUT dc 0 ac 0",
              ".control", "set num_threads=1", "set wr_singlescale"]
    for k, i in enumerate(I_CONV):
        lines += [f"alter iz dc = {i:g}", "op",
                  f'echo "cvc {k} $&v(c) $&v(out) $&v(ibias) $&i(vdd_bias) $&i(vdd_cvc) $&i(vdd_fvf)"']
    lines += [f"alter iz dc = {I_CONV_AC:g}", "alter iz ac = 1", "ac dec 20 10 1g",
              "wrdata cvc_c.txt v(c) v(out)", "alter iz ac = 0", "alter io ac = 1", "ac dec 20 10 1g",
              "wrdata cvc_o.txt v(out)", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_servo(header: str, netlist: str, vdd: float, rconv: float, i0: float) -> str:
    lines = _head("dkp on the core's replica gate, with core, cci2, cci2r, bias and ctrl; "
                  "ZIN and ZR fed by a copy of cci1's X sink on NBD", header, netlist)
    lines += [f"Vdd VDD 0 {vdd}", "Ib VDD IBIAS 10u", "Vdd_dkp VDD vdd_dkp 0",
              "xbias VDD 0 IBIAS PB PC NC bias",
              "Vctl vctl_x 0 0", "xctrl VDD 0 vctl_x VC1 vc2_open ctrl",
              f"Vvc2 VC2 0 {SERVO_VC2}",
              "xdkp vdd_dkp 0 rep_n PB NBD dkp_n dkp_n dkp",
              "* cci1's X sink Ms (W16 L4 on NBD), its drain at the cascode's level; ZIN and ZR carry its current",
              "XMs xs NBD 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1", "Vms xs 0 0.3",
              "Fin VDD ZIN Vms -1", "Finr VDD ZR Vms -1",
              "xcore VDD 0 ZIN ZR D7 D16 VC1 PB core_n core_n rep_n rep_n core",
              "xcci2 VDD 0 VC2 D7 C N7 IBIAS PB cci2_n cci2_n cci2t_n cci2t_n cci2",
              "xcci2r VDD 0 VC2 D16 N7 IBIAS PB cci2r_n cci2r_n cci2rt_n cci2rt_n cci2r",
              f"Vc C 0 dc {rconv * (i0 + 4e-6):.6g}",
              ".control", "set num_threads=1", "op",
              'echo "servo 0 $&v(rep_n) $&v(dkp_n) $&i(vms) $&i(vdd_dkp) $&v(nbd)"', ".endc", ".end", ""]
    return "\n".join(lines)


def deck_core(header: str, netlist: str, vdd: float, rconv: float, i0: float, ib: float) -> str:
    lines = _head("core with cci2, cci2r, bias and ctrl; VC2 from a source, C held", header, netlist)
    lines += [f"Vdd VDD 0 {vdd}", "Ib VDD IBIAS 10u",
              "Vdd_core VDD vdd_core 0", "Vdd_cci2 VDD vdd_cci2 0", "Vdd_cci2r VDD vdd_cci2r 0",
              "xbias VDD 0 IBIAS PB PC NC bias",
              "Vctl vctl_x 0 0", "xctrl VDD 0 vctl_x VC1 vc2_open ctrl",
              "Vvc2 VC2 0 0.1",
              f"Iin VDD ZIN dc {ib:.6g} ac 1", f"Iinr VDD ZR dc {ib:.6g}",
              "xcore vdd_core 0 ZIN ZR D7 D16 VC1 PB core_n core_n rep_n rep_n core",
              "xcci2 vdd_cci2 0 VC2 D7 C N7 IBIAS PB cci2_n cci2_n cci2t_n cci2t_n cci2",
              "xcci2r vdd_cci2r 0 VC2 D16 N7 IBIAS PB cci2r_n cci2r_n cci2rt_n cci2rt_n cci2r",
              f"Vc C 0 dc {rconv * (i0 + 4e-6):.6g} ac 0",
              ".control", "set num_threads=1", "set wr_singlescale"]
    for k, v in enumerate(VC2_BLOCK):
        lines += [f"alter vvc2 dc = {v}", f"alter vc dc = {rconv * (i0 + 4e-6):.6g}", "op",
                  f"let vch_{k} = {rconv:.8g} * ({i0:.8g} + i(vc))", f"alter vc dc = $&vch_{k}", "op",
                  f'echo "core {k} $&v(vc2) $&v(vc1) $&v(zin) $&v(zr) $&v(d7) $&i(vc) $&v(c) '
                  f'$&i(vdd_core) $&i(vdd_cci2) $&i(vdd_cci2r)"',
                  "ac dec 20 10 1g", f"wrdata core_g_{k}.txt i(vc)",
                  "alter iin ac = 0", "alter vc ac = 1", "ac dec 20 10 1g", f"wrdata core_y_{k}.txt i(vc)",
                  "alter iin ac = 1", "alter vc ac = 0", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def deck_cci1(header: str, netlist: str, vdd: float, hs: int, vz: float, vzr: float, vdkp: float) -> str:
    lines = _head(f"cci1 with bias and range_drv, RANGE {'high' if hs else 'low'}, Z and ZR held",
                  header, netlist)
    lines += [f"Vdd VDD 0 {vdd}", "Ib VDD IBIAS 10u",
              "Vdd_bias VDD vdd_bias 0", "Vdd_cci1 VDD vdd_cci1 0", "Vdd_rng VDD vdd_rng 0",
              "xbias vdd_bias 0 IBIAS PB PC NC bias",
              f"Vrg rg_s 0 {hs * vdd}", "Rrg rg_s RANGE 1k", "xrng vdd_rng 0 RANGE HS HSB range_drv",
              f"Vref vref_s 0 {VREF}", "Rref vref_s VREF 10k",
              "Ipd IN 0 dc 0 ac 1", f"Cpd IN 0 {CPD:g}", f"Rpd IN 0 {RPD:g}", "Vmx IN X 0",
              "xdkp vdd_dkp 0 0 PB NBD dkp_open DKPG dkp", f"Vdkp DKPG 0 {vdkp:.6g}", "Vdd_dkp VDD vdd_dkp 0",
              "xcci1 vdd_cci1 0 VREF X ZIN ZR HS HSB IBIAS NBD NC PB PC cci1_n cci1_n cci1",
              f"Vz ZIN 0 {vz:.6g}", f"Vzr ZR 0 {vzr:.6g}",
              ".control", "set num_threads=1", "set wr_singlescale", "op",
              f'echo "cci1 0 $&v(in) $&v(vref) $&i(vz) $&i(vzr) $&i(vdd_bias) $&i(vdd_cci1) $&i(vdd_rng)"',
              "ac dec 20 10 1g", f"wrdata cci1_{hs}.txt v(in) i(vz) i(vmx)", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- comparison decks

def _compare(lines: list[str], vdd: float, hs: int, tag: str) -> str:
    body = [BENCH.format(vdd=vdd, vrange=hs * vdd, t0=T0, t1=T0 + EDGE), ".control", "set num_threads=1",
            "set wr_singlescale"]
    for k, v in enumerate(VCTRL_CMP):
        body += [f"alterparam vctrl = {v}", "alterparam istep = 0", "reset", "op",
                 f'echo "{tag} {k} $&v(out) $&v(in) $&i(vdd)"',
                 "ac dec 20 1k 1g", f"wrdata ac_{tag}_{hs}_{k}.txt v(out)",
                 f"meas ac tzm_{k} find vm(out) at={F_TZ:g}", f"let is_{k} = {STEP_V}/tzm_{k}",
                 f"alterparam istep = $&is_{k}", "reset", f"tran 0.1n {T_STOP:g}",
                 f"wrdata step_{tag}_{hs}_{k}.txt v(out)", "destroy all"]
    return "\n".join(lines + [".param vctrl=0.1 istep=0"] + body + [".endc", ".end", ""])


def deck_transistors(header: str, netlist: str, vdd: float, hs: int) -> str:
    return _compare([f"* model, comparison: the receiver on transistors, hs={hs}", f".include {header}",
                     f".include {netlist}", f".include {ROOT / 'netlist' / 'dahtia.spice'}",
                     "xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia"], vdd, hs, "t")


def deck_model(params: dict, vdd: float, hs: int) -> str:
    plist = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    return _compare([f"* model, comparison: the Verilog-A model, hs={hs}", f".model dfit dahtia {plist}",
                     "N1 VDD 0 IN VREF VCTRL IBIAS RANGE OUT dfit"], vdd, hs, "m")


# ---------------------------------------------------------------- reading runs

def run_ngspice(deck: Path) -> str:
    """Run a deck in its folder; any error, non-zero exit or time-out is a MeasureError."""
    return _run_ngspice(deck, SIM_TIMEOUT)


def parse_ops(stdout: str, tag: str, n: int, ncols: int) -> np.ndarray:
    """The 'TAG K v1 v2 ...' lines: exactly n of them, K = 0..n-1, ncols finite numbers each."""
    rows = {}
    for line in stdout.splitlines():
        tok = line.split()
        if not tok or tok[0] != tag:
            continue
        if len(tok) != ncols + 2:
            raise MeasureError(f"garbled '{tag}' line: {line!r}")
        try:
            k = int(tok[1])
            vals = [float(t) for t in tok[2:]]
        except ValueError:
            raise MeasureError(f"garbled '{tag}' line: {line!r}") from None
        if not all(np.isfinite(vals)):
            raise MeasureError(f"'{tag}' line with a non-finite value: {line!r}")
        if k in rows:
            raise MeasureError(f"'{tag}' line {k} appears twice")
        rows[k] = vals
    if sorted(rows) != list(range(n)):
        raise MeasureError(f"'{tag}' lines {sorted(rows)} where 0..{n - 1} were expected")
    return np.array([rows[k] for k in range(n)])


def read_ac(path, nvec: int = 1) -> tuple[np.ndarray, list[np.ndarray]]:
    """An ac wrdata file of nvec complex vectors with wr_singlescale: f and the vectors."""
    wd = read_wrdata(path, ncols=1 + 2 * nvec, min_rows=10)
    f = wd.column(0)
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and increasing")
    return f, [wd.column(1 + 2 * i) + 1j * wd.column(2 + 2 * i) for i in range(nvec)]


def tz_db(f, h, f0: float = F_TZ) -> float:
    """|H| in dB at f0 (interpolated in log f); f0 must lie inside the sweep."""
    f = np.asarray(f, float)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz lies outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.interp(np.log10(f0), np.log10(f), 20 * np.log10(np.abs(h))))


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
    """Largest |model - transistors| over the settings (keys), which both must hold alike."""
    if not xtor or set(model) != set(xtor):
        raise MeasureError(f"model settings {sorted(model)} differ from the transistors' {sorted(xtor)}")
    errs = {k: abs(model[k] - xtor[k]) for k in xtor}
    if not all(np.isfinite(list(errs.values()))):
        raise MeasureError("a transimpedance to compare is not a finite number")
    worst = max(errs, key=errs.get)
    return float(errs[worst]), worst


# ---------------------------------------------------------------- block data to parameters

def fit_blocks(d: Path, outs: dict) -> tuple[dict, dict]:
    """Every model parameter from the block runs' outputs (stdout by run name) and files in d,
    and the fits' residuals and a few operating points for the log."""
    p: dict[str, float] = {}
    c = parse_ops(outs["ctrl"], "ctrl", len(VCTRL_CTRL), 4)
    p.update(fit.ctrl(c[:, 0], c[:, 1], -c[:, 2], np.array(I_VC1), c[:, 3]))

    v = parse_ops(outs["cvc"], "cvc", len(I_CONV), 6)
    f, (zc, vo) = read_ac(d / "cvc_c.txt", 2)
    fo, (zo_l,) = read_ac(d / "cvc_o.txt", 1)
    if len(fo) != len(f) or np.any(fo != f):
        raise MeasureError("cvc_c.txt and cvc_o.txt are not on the same frequencies")
    p.update(fit.converter(np.array(I_CONV), v[:, 0], f, zc))
    zo = 1 / (1 / zo_l - 2j * np.pi * f * CL)            # the stage's own output impedance
    p.update(fit.output_stage(v[:, 0], v[:, 1], f, vo / zc, zo))
    p["rbias"] = float(np.mean(v[:, 2])) / IBIAS
    idd_bias, idd_cvc, idd_fvf = (float(np.mean(v[:, j])) for j in (3, 4, 5))

    k = parse_ops(outs["core"], "core", len(VC2_BLOCK), 10)
    vc2, vc1, vzin, vd7, izd, vc = k[:, 0], k[:, 1], k[:, 2], k[:, 4], k[:, 5], k[:, 6]
    i_core = k[:, 7:].sum(axis=1)                         # VDD current of core, cci2 and cci2r
    if np.any(np.abs(vc2 - np.array(VC2_BLOCK)) > 1e-6):
        raise MeasureError("the core run's VC2 differs from the source's value")
    p["kib1"] = float(np.mean(vc1)) / p["r1"] / IBIAS
    vds6 = float(np.mean(vzin))
    p["v1os"] = vds6 - float(np.mean(vc1))
    g0, resp, yz = [], [], []
    fg = None
    for j in range(len(VC2_BLOCK)):
        fj, (g,) = read_ac(d / f"core_g_{j}.txt")
        fy, (y,) = read_ac(d / f"core_y_{j}.txt")
        if fg is None:
            fg = fj
        if len(fj) != len(fg) or np.any(fj != fg) or len(fy) != len(fg) or np.any(fy != fg):
            raise MeasureError(f"core_g_{j}.txt and core_y_{j}.txt are not on the core run's frequencies")
        g0.append(g[0].real)                             # the DC gain (10 Hz), as core_dynamics takes it
        resp.append(g)
        yz.append(-y)                                     # current out of C into cci2's Z, per volt
    law = fit.law(vc2, np.array(g0), vds6)
    p.update({key: law[key] for key in ("gk", "v2os", "vsat", "nsat")})
    dyn = fit.core_dynamics(fg, vc2, resp)
    p.update({key: dyn[key] for key in fit.CORE_DYN})
    zq = [fit.z_output(fg, y) for y in yz]
    p["gz"] = float(np.mean([q["gz"] for q in zq]))
    p["cz"] = float(np.mean([q["cz"] for q in zq]))
    p["iq0"], p["iq1"], p["iq2"] = fit.quadratic(vc2, izd)
    q0, q1, q2 = fit.quadratic(vc2, i_core)
    info = {"law_err_db": law["law_err_db"], "dyn_err_db": dyn["dyn_err_db"], "dyn_err_deg": dyn["dyn_err_deg"],
            "d7_os_mv": 1e3 * float(np.mean(vd7 - vc2)), "vc_hold_v": float(np.mean(vc))}

    cc = {}
    for hs in RANGES:
        cc[hs] = parse_ops(outs[f"cci1_{hs}"], "cci1", 1, 7)[0]
    fi, (vin1, iz1, ix1) = read_ac(d / "cci1_1.txt", 3)
    fi0, (vin0, iz0, ix0) = read_ac(d / "cci1_0.txt", 3)
    if len(fi0) != len(fi) or np.any(fi0 != fi):
        raise MeasureError("cci1_1.txt and cci1_0.txt are not on the same frequencies")
    # ix: current from IN into X (the ammeter); the conveyor delivers -ix into IN
    inp = fit.input_conveyor(fi, vin1 / ix1, iz1 / -ix1, iz0 / -ix0)
    p.update({key: inp[key] for key in fit.CCI1})
    info.update({"cci1_err_db": inp["cci1_err_db"], "cci1_err_deg": inp["cci1_err_deg"]})
    p["vos_in"] = float(cc[1][0] - cc[1][1])
    p["iz0_hs"], p["iz0_hc"] = float(cc[1][2]), float(cc[0][2])
    p["izr0"] = float(cc[1][3])
    sv = parse_ops(outs["servo"], "servo", 1, 5)[0]
    info["ib_dark_ua"] = -1e6 * float(sv[2])
    fixed = idd_bias + idd_cvc + idd_fvf + float(sv[3])
    p["idd_hs"] = fixed + float(cc[1][5] + cc[1][6])
    p["idd_hc"] = fixed + float(cc[0][5] + cc[0][6])
    p["iddq0"], p["iddq1"], p["iddq2"] = q0, q1, q2
    p["ib_nom"] = IBIAS
    return p, info


# ---------------------------------------------------------------- the bench

def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: run this bench through signoff")
    return value


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def main(argv=None) -> int:
    check_settings()
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: not found")
    bdir, cdir = run_dir / "blocks", run_dir / "compare"
    for folder in (bdir, cdir):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    openvaf = shutil.which("openvaf")
    if not openvaf:
        raise MeasureError("openvaf is not on PATH")

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        # the transistors' comparison runs take longest: start them first
        xruns = {hs: pool.submit(run_ngspice, write(cdir, f"xtor_{hs}.sp", deck_transistors(header, netlist, vdd, hs)))
                 for hs in RANGES}
        outs = {}
        first = {name: pool.submit(run_ngspice, write(bdir, f"{name}.sp", fn(header, netlist, vdd)))
                 for name, fn in (("ctrl", deck_ctrl), ("cvc", deck_cvc))}
        outs.update({name: fut.result() for name, fut in first.items()})
        # the converter's line V(C) = rconv (i0 + I) sets where the core run holds node C
        v = parse_ops(outs["cvc"], "cvc", len(I_CONV), 6)
        line = np.polyfit(np.array(I_CONV), v[:, 0], 1)
        rconv, i0 = float(line[0]), float(line[1] / line[0])
        outs["servo"] = pool.submit(run_ngspice, write(bdir, "servo.sp", deck_servo(header, netlist, vdd, rconv, i0))).result()
        sv = parse_ops(outs["servo"], "servo", 1, 5)[0]
        ib, vdkp = -float(sv[2]), float(sv[1])
        if not 1e-6 < ib < 40e-6:
            raise MeasureError(f"the servo run's dark input current {ib:g} A is outside 1 to 40 uA")
        outs["core"] = pool.submit(run_ngspice, write(bdir, "core.sp", deck_core(header, netlist, vdd, rconv, i0, ib))).result()
        k = parse_ops(outs["core"], "core", len(VC2_BLOCK), 10)
        vz, vzr = float(np.mean(k[:, 2])), float(np.mean(k[:, 3]))
        cruns = {hs: pool.submit(run_ngspice, write(bdir, f"cci1_{hs}.sp", deck_cci1(header, netlist, vdd, hs, vz, vzr, vdkp)))
                 for hs in RANGES}
        outs.update({f"cci1_{hs}": fut.result() for hs, fut in cruns.items()})

        params, info = fit_blocks(bdir, outs)
        # the comparison's VC2 as the divider sets it through the bench's 10 kOhm
        check_settings(kdiv=params["kdiv"] * params["rctrl"] / (params["rctrl"] + 10e3))
        for key, val in params.items():
            print_info(f"param {key} = {val:.6g}")
        print_info("block fits: law {law_err_db:.3f} dB; core dynamics {dyn_err_db:.3f} dB, {dyn_err_deg:.2f} deg; "
                   "cci1 {cci1_err_db:.3f} dB, {cci1_err_deg:.2f} deg (largest residuals); D7 - VC2 {d7_os_mv:.3f} mV; "
                   "C held at {vc_hold_v:.4f} V; servo's dark IB {ib_dark_ua:.2f} uA".format(**info))
        rin_mid = (params["cg"] + params["cc"]) / (params["gx"] * params["cc"])
        print_info(f"named poles: input {1e-6 / (2 * np.pi * rin_mid * (CPD + params['cx'])):.1f} MHz "
                   f"(R_X {rin_mid:.0f} Ohm with 1 pF + cx), core double pole {1e-6 / (2 * np.pi * params['ta']):.1f} MHz, "
                   f"second conveyor {1e-6 * (0.03 + params['vb']) / (2 * np.pi * params['kb']):.1f} to "
                   f"{1e-6 * (0.3 + params['vb']) / (2 * np.pi * params['kb']):.1f} MHz (VC2 30 to 300 mV), "
                   f"M7's zero {1e-6 * 0.03 / (2 * np.pi * params['kz']):.0f} to {1e-6 * 0.3 / (2 * np.pi * params['kz']):.0f} MHz, "
                   f"converter {1e-6 / (2 * np.pi * params['rconv'] * (params['cconv'] + params['cz'])):.1f} MHz, "
                   f"input R_X,DC {params['go'] / (params['gx'] * params['ga']):.0f} Ohm")

        osdi = cdir / "dahtia.osdi"
        res = subprocess.run([openvaf, str(ROOT / "model" / "dahtia.va"), "-o", str(osdi)],
                             capture_output=True, text=True, timeout=300)
        if res.returncode != 0 or not osdi.is_file():
            raise MeasureError(f"openvaf failed on model/dahtia.va:\n{res.stdout}{res.stderr}")
        mdir = cdir / "va"
        mdir.mkdir(exist_ok=True)
        (mdir / ".spiceinit").write_text("\n".join(SPICEINIT + [f"osdi {osdi}"]) + "\n")
        mruns = {hs: pool.submit(run_ngspice, write(mdir, f"va_{hs}.sp", deck_model(params, vdd, hs)))
                 for hs in RANGES}
        corner = env("SIGNOFF_CORNER")
        fit.write_params(run_dir / "params.txt", corner, params)
        druns = {}
        if corner == fit.DEFAULT_CORNER:
            ddir = cdir / "va_default"
            ddir.mkdir(exist_ok=True)
            (ddir / ".spiceinit").write_text((mdir / ".spiceinit").read_text())
            druns = {hs: pool.submit(run_ngspice, write(ddir, f"va_{hs}.sp", deck_model({}, vdd, hs)))
                     for hs in RANGES}
        mouts = {hs: fut.result() for hs, fut in mruns.items()}
        douts = {hs: fut.result() for hs, fut in druns.items()}
        xouts = {hs: fut.result() for hs, fut in xruns.items()}

    n = len(VCTRL_CMP)
    tz_m, tz_x, d_m, d_x = {}, {}, {}, {}
    for hs in RANGES:
        xo = parse_ops(xouts[hs], "t", n, 3)
        mo = parse_ops(mouts[hs], "m", n, 3)
        for k, v in enumerate(VCTRL_CMP):
            row = {}
            for tag, folder, ops in (("t", cdir, xo), ("m", mdir, mo)):
                f, (h,) = read_ac(folder / f"ac_{tag}_{hs}_{k}.txt")
                wd = read_wrdata(folder / f"step_{tag}_{hs}_{k}.txt", ncols=2, min_rows=3)
                st = step_from_samples(wd.column(0), wd.column(1), t0=T0, edge=EDGE, source=f"step_{tag}_{hs}_{k}.txt")
                if st.step <= 0:
                    raise MeasureError(f"step_{tag}_{hs}_{k}.txt: the output falls for a rising photocurrent")
                row[tag] = (tz_db(f, h), bandwidth(f, h), st, ops[k])
            tz_x[hs, v], tz_m[hs, v] = row["t"][0], row["m"][0]
            d_x[hs, v], d_m[hs, v] = row["t"][2].delay50_ns, row["m"][2].delay50_ns
            (tx, bx, sx, ox), (tm, bm, sm, om) = row["t"], row["m"]
            print_info(f"hs={hs} vctrl={v:<4g} TZ transistors {tx:.3f} dBOhm, model {tm:.3f} ({tm - tx:+.3f} dB); "
                       f"bw {bx / 1e6:.2f} / {bm / 1e6:.2f} MHz; 50% delay transistors {sx.delay50_ns:.2f} ns, "
                       f"model {sm.delay50_ns:.2f} ns (steps {1e3 * sx.step:.1f} / {1e3 * sm.step:.1f} mV); "
                       f"dark OUT {ox[0]:.4f} / {om[0]:.4f} V, V(IN) {ox[1]:.4f} / {om[1]:.4f} V, "
                       f"supply {-1e6 * ox[2]:.1f} / {-1e6 * om[2]:.1f} uA")
    err, worst = tz_error(tz_m, tz_x)
    print_info(f"largest TZ error at hs={worst[0]} vctrl={worst[1]:g}")
    tz_d = {}
    for hs in douts:
        parse_ops(douts[hs], "m", n, 3)
        for k, v in enumerate(VCTRL_CMP):
            f, (h,) = read_ac(ddir / f"ac_m_{hs}_{k}.txt")
            tz_d[hs, v] = tz_db(f, h)
            print_info(f"hs={hs} vctrl={v:<4g} TZ the file's defaults {tz_d[hs, v]:.3f} dBOhm "
                       f"({tz_d[hs, v] - tz_x[hs, v]:+.3f} dB against the transistors)")
    if douts:
        err_d, worst_d = tz_error(tz_d, tz_x)
        print_info(f"the file's defaults: largest TZ error at hs={worst_d[0]} vctrl={worst_d[1]:g}")
    else:
        print_info(f"the file's defaults are the {fit.DEFAULT_CORNER} fit: not compared at {corner}")
    print_info(f"the transistors' 50% delay spreads {delay_spread(d_x.values()):.2f} ns "
               f"({min(d_x.values()):.2f} to {max(d_x.values()):.2f} ns); the model's "
               f"{min(d_m.values()):.2f} to {max(d_m.values()):.2f} ns")
    print_figure("tz_err_db", err)
    print_figure("delay_var_ns", delay_spread(d_m.values()))
    if douts:
        print_figure("tz_err_default_db", err_d)
    return 0


if __name__ == "__main__":
    run_cli(main)
