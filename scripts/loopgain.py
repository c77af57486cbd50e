#!/usr/bin/env python3
"""DC gain and phase margin of each local feedback loop by Tian's method: the ``stab`` bench's post script.

Usage (run by signoff in the project root, after each deck run)::

    .venv/bin/python scripts/loopgain.py --min-dc-db F [--dir DIR] NAME [NAME ...]
    .venv/bin/python scripts/loopgain.py --min-dc-db F 'stab_*.txt'   # a glob in the run folder

For each loop NAME it reads ``$SIGNOFF_DIR/stab_NAME.txt`` and prints, in the order
given, for a loop whose DC return ratio reaches the floor F (dB)::

    # NAME: pm X deg at fu Y MHz, dc gain Z dB
    pm_deg = X
    loop_dc_db = Z

and for a loop below the floor (a dead loop, with or without a unity crossing) no margin,
only the figure that fails the floor row::

    # NAME: dc gain Z dB, below the floor of F dB: the loop does not hold its node; no margin read
    loop_dc_db = Z

(only ``name = number`` lines are figures; a loop below the floor gets its figure whatever
its phase, since it fails the floor row either way).  The figures are printed only when
every loop could be measured; otherwise the loops that failed are marked ``# NAME: FAILED``,
each reason goes to stderr and the exit code is 2 (a check that can't run fails).  A loop
that reaches the floor fails so when its data are garbled, when T(0) is not positive real
(positive feedback, or a sweep that does not start at DC), when its phase shows a
right-half-plane pole of the opened loop (below), or when |T| does not fall through 1 in
the sweep.

Bench deck: the probe
---------------------
The loop is cut in a wire through which all of its signal passes, between NAME_d (the
side that drives, e.g. an amplifier output) and NAME_g (the side that is driven, e.g.
the gates it feeds).  Two sources, both zero at DC and in every other analysis, sit in
the cut::

    * Tian probe of loop NAME: NAME_d drives, NAME_g is driven
    Vprobe_NAME NAME_g NAME_d dc 0 ac 0
    Iprobe_NAME 0 NAME_g dc 0 ac 0

and the control section runs two AC analyses and writes the four complex vectors::

    .control
    set num_threads=1
    alter Vprobe_NAME acmag=1
    alter Iprobe_NAME acmag=0
    ac dec 40 1 10g
    set stab_run1 = $curplot
    alter Vprobe_NAME acmag=0
    alter Iprobe_NAME acmag=1
    ac dec 40 1 10g
    set stab_run2 = $curplot
    alter Iprobe_NAME acmag=0
    wrdata stab_NAME.txt {$stab_run1}.v(NAME_g) {$stab_run1}.i(Vprobe_NAME) {$stab_run2}.v(NAME_g) {$stab_run2}.i(Vprobe_NAME)
    .endc

(repeat the block per loop; the sweep must start low enough that T is at its DC value,
and end above the unity-gain frequency).  Every loop of the block must pass through the
cut: a local loop left whole in the opened circuit gives T poles of its own (see below).  Inside a subcircuit instance the names are
hierarchical: ``alter v.xdut.vprobe_core acmag=1``, ``alter i.xdut.iprobe_core acmag=0``,
``v(xdut.core_g)``, ``i(v.xdut.vprobe_core)`` (checked with ngspice 45).

File layout (what ngspice 45's wrdata writes for four complex vectors of one sweep):
12 columns ``f Re(v1) Im(v1)  f Re(i1) Im(i1)  f Re(v2) Im(v2)  f Re(i2) Im(i2)`` by
default, or 9 columns ``f Re(v1) Im(v1) Re(i1) Im(i1) Re(v2) Im(v2) Re(i2) Im(i2)``
under ``set wr_singlescale``; a ``set wr_vecnames`` header line is accepted.  Here
v1, i1 = V(NAME_g), I(Vprobe_NAME) of run 1 (Vprobe ac 1, Iprobe ac 0) and v2, i2 the
same of run 2 (Vprobe ac 0, Iprobe ac 1).  ngspice's I(Vprobe_NAME) is the current
through the source from its + node (NAME_g) to its - node (NAME_d).

The formula
-----------
Tian's method: M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
small-signal stability", IEEE Circuits and Devices Magazine 17(1), 31-41, Jan. 2001,
in the form used by Frank Wiedmann's loop-gain probe (sites.google.com/site/frankwiedmann/
loopgain, the LTspice LoopGain2 example, and its ngspice translation ``tian_loop()``)::

    D = 2*(i1*v2 - v1*i2) + v1 + i2
    T = D / (1 - D)

(``tian_loop()`` there is 1/(1 - 1/D) = -T: Tian's "loop gain" is the negative return
ratio; here T is the return ratio, so that a stable negative-feedback loop has T(0) real
and positive, and the phase margin is 180 + the phase of T at |T| = 1.)

Derivation, to fix the signs for this probe: let the rest of the circuit take the
currents j_g = y_gg v_g + y_gd v_d and j_d = y_dg v_g + y_dd v_d from the cut at NAME_g
and NAME_d.  With v_g - v_d = Vi, Ii into NAME_g, and i = I(Vprobe) from NAME_g to
NAME_d, KCL gives Ii = j_g + i and i = j_d.  Solving, with S = y_gg + y_gd + y_dg + y_dd:

    run 1 (Vi=1, Ii=0):  v1 = (y_gd + y_dd)/S,  i1 = (y_gd y_dg - y_gg y_dd)/S
    run 2 (Vi=0, Ii=1):  v2 = 1/S,              i2 = (y_dg + y_dd)/S

so D = (y_gd + y_dg)/S and T = (y_gd + y_dg)/(y_gg + y_dd), 1 + T = S/(y_gg + y_dd):
the zeros of 1 + T are the natural frequencies of the closed loop (S = 0 is the node
equation of the joined node).  For a unilateral loop (y_gd = 0), T = y_dg/(y_gg + y_dd):
the driver's transadmittance over the real loading of both sides, positive when a rise
at NAME_g makes the driver pull NAME_d down (negative feedback).  T does not depend on
which way round the probe is put, as long as Iprobe and the measured voltage are at the
+ node of Vprobe.  The test tests/test_loopgain.py checks this against ngspice runs of
loops of known T(s).

DC gain: |T| at the lowest frequency, where T must lie within 10 degrees of the positive
real axis (at most 0.15 dB short of its DC value); beyond 90 degrees the loop is positive
feedback, in between the sweep starts above the loop's DC range: either way the script
fails rather than report a figure.

Phase margin: the unity-gain frequency fu is the first crossing of |T| = 1 from above
(log-log interpolation between points); the phase of T is unwrapped from the lowest
frequency; pm = 180 + phase(T(fu)), the phase at the crossing taken into (-360, 0].

Right-half-plane poles of the opened loop
-----------------------------------------
Read so, the margin means something only if T itself is stable (Nyquist: with P open-loop
poles in the right half plane the closed loop needs P counter-clockwise turns about -1,
which no margin at one crossing shows).  A break placed inside a local loop (e.g. a Miller
capacitor left on the driving side, closing a positive-feedback loop of its own through
the amplifier) gives such poles, and its T can show a reassuring-looking margin at a
crossing that means nothing.  Such a pole shows in the data: its magnitude falls like a
pole's while its phase leads, by 2*atan(f/p) (up to 180 degrees each).  For a stable T the
phase never leads the minimum phase that Bode's gain-phase relation gives for |T|

    phi_min(w0) = (1/pi) * integral of d(ln|T|)/du * ln(coth(|u|/2)) du,   u = ln(w/w0)

(zeros in the right half plane and delays only add lag).  The script evaluates it from
the sampled |T| (ln|T| linear in u between points; the end slopes carried on beyond the
sweep) and fails a loop whose unwrapped phase leads it by more than 45 degrees anywhere
from DC up to where |T| first falls below 0.1.  The fix is then in the circuit: break the
loop where the opened loop holds no loop of its own.
"""

from __future__ import annotations

import argparse
import glob as globmod
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import spence

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_common import (  # noqa: E402
    MeasureError,
    format_figure,
    print_info,
    read_wrdata,
    resolve,
    run_cli,
    signoff_dir,
)

MAX_DC_PHASE_DEG = 10.0     # T(lowest f) this close to the positive real axis: at DC
POSITIVE_FEEDBACK_DEG = 90.0
MAX_LEAD_DEG = 45.0         # phase lead over the minimum phase that shows an open-loop RHP pole
LEAD_BAND = 0.1             # ... checked from DC up to where |T| first falls below this
MIN_POINTS = 5
SCALE_RTOL = 1e-6


@dataclass
class StabData:
    freq: np.ndarray
    v1: np.ndarray
    i1: np.ndarray
    v2: np.ndarray
    i2: np.ndarray


@dataclass
class LoopResult:
    name: str
    pm_deg: float            # NaN for a loop below the floor: no margin is read
    fu_hz: float
    dc_gain_db: float
    dc_phase_deg: float
    floor_db: float | None = None

    @property
    def alive(self) -> bool:
        return self.floor_db is None or self.dc_gain_db >= self.floor_db

    def info(self) -> str:
        if not self.alive:
            return (f"{self.name}: dc gain {self.dc_gain_db:.2f} dB, below the floor of {self.floor_db:g} dB: "
                    "the loop does not hold its node; no margin read")
        return (f"{self.name}: pm {self.pm_deg:.2f} deg at fu {self.fu_hz / 1e6:.4g} MHz, "
                f"dc gain {self.dc_gain_db:.2f} dB")

    def figures(self) -> list[str]:
        if not self.alive:
            return [format_figure("loop_dc_db", self.dc_gain_db)]
        return [format_figure("pm_deg", self.pm_deg), format_figure("loop_dc_db", self.dc_gain_db)]


def read_stab(path) -> StabData:
    """Read a stab_NAME.txt file (12- or 9-column layout, see the module docstring)."""
    wd = read_wrdata(path, ncols=(12, 9), min_rows=MIN_POINTS)
    d = wd.data
    if wd.ncols == 12:
        freq = d[:, 0]
        for k in (3, 6, 9):
            if not np.allclose(d[:, k], freq, rtol=SCALE_RTOL, atol=0):
                raise MeasureError(
                    f"{path}: the frequency column {k + 1} differs from column 1: the four vectors "
                    "are not from sweeps over the same frequencies"
                )
        re_im = [(1, 2), (4, 5), (7, 8), (10, 11)]
    else:
        freq = d[:, 0]
        re_im = [(1, 2), (3, 4), (5, 6), (7, 8)]
    if np.any(freq <= 0):
        raise MeasureError(f"{path}: frequency column has values <= 0: not an AC sweep")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies do not increase: not a single AC sweep")
    v1, i1, v2, i2 = (d[:, r] + 1j * d[:, i] for r, i in re_im)
    return StabData(freq=freq, v1=v1, i1=i1, v2=v2, i2=i2)


def tian_loop_gain(v1, i1, v2, i2) -> np.ndarray:
    """Return ratio T from the two Tian runs (formula and derivation: module docstring)."""
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    d = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        t = d / (1.0 - d)
    return t


def _checked(freq, t, name: str) -> tuple[np.ndarray, np.ndarray]:
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.shape != t.shape or freq.ndim != 1 or freq.size < 2:
        raise MeasureError(f"{name}: need matching 1-D frequency and loop-gain arrays")
    if not np.all(np.isfinite(t)):
        k = int(np.argmax(~np.isfinite(t)))
        raise MeasureError(f"{name}: loop gain is not finite at {freq[k]:.6g} Hz (1 - D = 0)")
    if np.any(np.abs(t) == 0):
        k = int(np.argmax(np.abs(t) == 0))
        raise MeasureError(f"{name}: loop gain is exactly zero at {freq[k]:.6g} Hz: is the probe in the loop?")
    return freq, t


def dc_gain(freq, t, name: str = "loop", max_dc_phase: float = MAX_DC_PHASE_DEG) -> tuple[float, float]:
    """(|T| in dB, phase of T in degrees) at the lowest frequency, which must be at DC: T real
    and positive there (module docstring)."""
    freq, t = _checked(freq, t, name)
    phase0 = float(np.degrees(np.angle(t[0])))
    mag0 = float(np.abs(t[0]))
    if abs(phase0) > POSITIVE_FEEDBACK_DEG:
        raise MeasureError(
            f"{name}: at the lowest frequency ({freq[0]:.6g} Hz) T = {mag0:.4g} at {phase0:.1f} deg: "
            "positive feedback (T(0) is not positive): no figure reported"
        )
    if abs(phase0) > max_dc_phase:
        raise MeasureError(
            f"{name}: at the lowest frequency ({freq[0]:.6g} Hz) T = {mag0:.4g} at {phase0:.1f} deg, "
            f"not within {max_dc_phase:g} deg of the positive real axis: the sweep starts above the "
            "loop's DC range (start it lower): no figure reported"
        )
    return float(20 * np.log10(mag0)), phase0


def _weight_integral(x: np.ndarray) -> np.ndarray:
    """Integral from 0 to x of ln(coth(|u|/2)) du (odd in x):
    sign(x) * (pi^2/4 + Li2(-exp(-|x|)) - Li2(exp(-|x|))), with Li2(z) = spence(1 - z)."""
    e = np.exp(-np.abs(x))
    return np.sign(x) * (np.pi ** 2 / 4 + spence(1.0 + e) - spence(1.0 - e))


def minimum_phase_deg(freq, mag) -> np.ndarray:
    """The phase (degrees) that Bode's gain-phase relation gives for the magnitude |T| sampled
    at increasing frequencies freq: ln|T| taken linear in ln f between points, and the first
    and last slopes carried on beyond the sweep (module docstring)."""
    u = np.log(np.asarray(freq, dtype=float))
    a = np.log(np.asarray(mag, dtype=float))
    slope = np.diff(a) / np.diff(u)
    g = _weight_integral(u[None, :] - u[:, None])     # row: w0, column: sample
    half = np.pi ** 2 / 4
    phi = (g[:, 1:] - g[:, :-1]) @ slope
    phi += slope[0] * (g[:, 0] + half) + slope[-1] * (half - g[:, -1])
    return np.degrees(phi / np.pi)


def rhp_pole_check(freq, t, name: str = "loop", max_lead: float = MAX_LEAD_DEG) -> float:
    """Fail a loop whose opened loop shows a right-half-plane pole: its unwrapped phase leads
    the minimum phase of |T| by more than max_lead degrees from DC up to where |T| first falls
    below LEAD_BAND (module docstring).  Returns the largest lead there (degrees)."""
    freq, t = _checked(freq, t, name)
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    lead = phase - minimum_phase_deg(freq, mag)
    low = np.nonzero(mag < LEAD_BAND)[0]
    end = int(low[0]) if low.size else freq.size
    if end == 0:
        return 0.0
    k = int(np.argmax(lead[:end]))
    if lead[k] > max_lead:
        raise MeasureError(
            f"{name}: the phase of T leads the minimum phase of |T| by {lead[k]:.0f} deg at "
            f"{freq[k]:.4g} Hz (|T| {20 * np.log10(mag[k]):.1f} dB): the opened loop has a "
            "right-half-plane pole (a loop of its own left inside the break), so no margin read "
            "at a crossing is a margin: break the loop where the opened loop holds no loop"
        )
    return float(lead[k])


def phase_margin(freq, t, name: str = "loop", max_dc_phase: float = MAX_DC_PHASE_DEG) -> LoopResult:
    """Phase margin of loop gain T(freq): see the module docstring for the definition."""
    freq, t = _checked(freq, t, name)
    dc_gain_db, phase0 = dc_gain(freq, t, name, max_dc_phase)
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    above = mag >= 1.0
    down = np.nonzero(above[:-1] & ~above[1:])[0]
    if down.size == 0:
        if not np.any(above):
            raise MeasureError(
                f"{name}: |T| never reaches 1 (largest {20 * np.log10(mag.max()):.2f} dB): "
                "no unity-gain crossing, no phase margin"
            )
        raise MeasureError(
            f"{name}: |T| does not fall through 1 within the sweep ({20 * np.log10(mag[-1]):.2f} dB at "
            f"{freq[-1]:.6g} Hz): extend the sweep"
        )
    k = int(down[0])
    x0, x1 = np.log10(freq[k]), np.log10(freq[k + 1])
    y0, y1 = np.log10(mag[k]), np.log10(mag[k + 1])
    frac = (0.0 - y0) / (y1 - y0)
    fu = float(10 ** (x0 + frac * (x1 - x0)))
    ph_u = float(phase[k] + frac * (phase[k + 1] - phase[k]))
    # The unwrapped phase can slip by a whole turn where T passes near a notch between two
    # sweep points (a feed-forward path cancelling the main one). The margin is read from the
    # phase at the crossing taken into (-360, 0]: 0 deg lag is a margin of 180 deg.
    ph_w = ph_u % 360.0
    ph_w = ph_w - 360.0 if ph_w > 0.0 else 0.0
    return LoopResult(name=name, pm_deg=180.0 + ph_w, fu_hz=fu, dc_gain_db=dc_gain_db, dc_phase_deg=phase0)


def read_loop(freq, t, name: str = "loop", floor_db: float | None = None) -> LoopResult:
    """A loop below floor_db (dB; None: no floor) gets its DC gain and no margin (pm_deg NaN),
    whatever its phase: it fails the floor row either way, and a dead loop's T can be too small
    for its phase to mean anything.  Any other loop gets the DC checks, the open-loop RHP check
    and its phase margin."""
    freq, t = _checked(freq, t, name)
    dc_db = float(20 * np.log10(np.abs(t[0])))
    if floor_db is not None and dc_db < floor_db:
        return LoopResult(name=name, pm_deg=float("nan"), fu_hz=float("nan"), dc_gain_db=dc_db,
                          dc_phase_deg=float(np.degrees(np.angle(t[0]))), floor_db=floor_db)
    dc_gain(freq, t, name)
    rhp_pole_check(freq, t, name)
    r = phase_margin(freq, t, name=name)
    r.floor_db = floor_db
    return r


def loop_from_file(path, name: str | None = None, floor_db: float | None = None) -> LoopResult:
    path = Path(path)
    name = name or loop_name(path)
    s = read_stab(path)
    t = tian_loop_gain(s.v1, s.i1, s.v2, s.i2)
    try:
        return read_loop(s.freq, t, name=name, floor_db=floor_db)
    except MeasureError as exc:
        raise MeasureError(f"{exc} [{path}]") from None


def loop_name(path: Path) -> str:
    stem = Path(path).stem
    return stem[5:] if stem.startswith("stab_") else stem


def expand(folder: Path, args: list[str]) -> list[tuple[str, Path]]:
    """Loop names, file names or globs -> ordered, de-duplicated (name, path) pairs."""
    out: list[tuple[str, Path]] = []
    seen: set[Path] = set()
    for arg in args:
        if any(c in arg for c in "*?["):
            pattern = str(resolve(folder, arg))
            matches = sorted(Path(p) for p in globmod.glob(pattern))
            if not matches:
                raise MeasureError(f"no file matches {arg!r} in {folder}")
            items = [(loop_name(p), p) for p in matches]
        elif arg.endswith(".txt") or "/" in arg:
            p = resolve(folder, arg)
            items = [(loop_name(p), p)]
        else:
            items = [(arg, folder / f"stab_{arg}.txt")]
        for name, p in items:
            if p not in seen:
                seen.add(p)
                out.append((name, p))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="DC gain and phase margin of local loops from Tian-probe wrdata files (stab_NAME.txt)")
    ap.add_argument("loops", nargs="*", help="loop names (reads stab_NAME.txt), file names, or globs such as 'stab_*.txt'")
    ap.add_argument("--min-dc-db", type=float, required=True,
                    help="the floor of the DC return ratio in dB (the loop_alive row's min): a loop "
                         "below it gets its loop_dc_db figure and no margin")
    ap.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    if not args.loops:
        raise MeasureError("no loop given: name the loops (e.g. cci1 core) or a glob such as 'stab_*.txt'")
    if not (np.isfinite(args.min_dc_db) and args.min_dc_db > 0):
        raise MeasureError(f"--min-dc-db {args.min_dc_db:g}: a floor at or below 0 dB cannot tell a live loop")
    folder = signoff_dir(args.dir)
    names: list[str] = []
    results: list[LoopResult | None] = []
    errors: list[str] = []
    for name, path in expand(folder, args.loops):
        names.append(name)
        try:
            results.append(loop_from_file(path, name=name, floor_db=args.min_dc_db))
        except MeasureError as exc:
            errors.append(str(exc))
            results.append(None)
    if errors:
        # No figure at all when a loop can't be measured: a partial set must not pass.
        for name, r in zip(names, results):
            print_info(r.info() if r is not None else f"{name}: FAILED")
        raise MeasureError(f"{len(errors)} loop(s) could not be measured:\n  " + "\n  ".join(errors))
    lines = []
    for r in results:
        lines.append(f"# {r.info()}")
        lines.extend(r.figures())
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    run_cli(main)
