#!/usr/bin/env python3
"""Overshoot, 50% delay and reach of a step response: the post script of the ``step`` bench.

Usage (run by signoff in the project root, after each deck run)::

    .venv/bin/python scripts/step.py --rise-at T_RISE --fall-at T_FALL [--edge 1e-9]
                                     [--file step_out.txt] [--min-step 1e-3] [--dir DIR]
    .venv/bin/python scripts/step.py --t0 T0 [--edge 1e-9] [--file step_out.txt ...]
                                     [--min-step 1e-3] [--pre SECONDS] [--dir DIR]

Input: ``$SIGNOFF_DIR/step_out.txt`` (``--dir`` overrides $SIGNOFF_DIR), written by the
deck with::

    * photocurrent step at t0 = 2u with a 1 ns edge, e.g.
    * Iph 0 in pwl(0 {i0} 2u {i0} 2.001u {i1})
    tran 0.1n 6u
    wrdata step_out.txt v(out)        $ exactly one real vector: columns time, v(out)

Both ways (``--rise-at``, ``--fall-at``; the ``step`` bench): one record in which the
photocurrent rises at T_RISE and falls back at T_FALL, e.g.
``pwl(0 0 300n 0 301n {istep} 1.5u {istep} 1.501u 0)``.  The output rises with the
photocurrent, so the edge at T_RISE must move it up and the one at T_FALL down: a record
that moves the other way at either edge (a swapped edge, an inverted output) fails.  The
record is cut in two pieces of the same shape: the rising piece runs from the record's
start to T_FALL, and the falling piece is as long and starts as far before T_FALL as the
record starts before T_RISE; each is measured as a single step (below).  Printed, the
rising step first::

    # rising step (photocurrent up at T_RISE): the three figures below
    # step: step_out.txt: rising ... mV (...), overshoot ... %, 50 % delay ... ns
    overshoot_pct = X
    delay50_ns = Y
    reach_mv = Z
    # falling step (photocurrent down at T_FALL): the three figures below
    # step: step_out.txt: falling ... mV (...), overshoot ... %, 50 % delay ... ns
    overshoot_pct = X
    delay50_ns = Y
    reach_mv = Z

Before t0 the output sits settled at its initial level; the record must end settled at
its final level.  Definitions:

* initial level: time-weighted mean over a short window just before t0: ``--pre``
  seconds, by default the last 10 % of the time before t0;
* final level: time-weighted mean over the last 10 % of the record;
* ``overshoot_pct`` = 100 * (peak beyond the final level, in the direction of the step,
  over t >= t0) / |final - initial|; 0 when the output never passes the final level
  (by more than 1 ppm of the step, the numerical noise of the final level).
  Rising and falling steps are both handled;
* ``delay50_ns`` = time from the input's 50 % point (t0 + edge/2) to the output's first
  crossing of (initial + final)/2 after t0, in ns (linear interpolation between points).
* ``reach_mv`` (both ways only) = |final - initial| in mV, positive for either step: how far
  the step settles from where it started (the bench sizes it for 100 mV).

The 1 % settling time (``settling_from_samples``, ``both_ways_settling``; the datasheet reads it
from the step bench's records, the post does not print it): from the input's 50 % point to the
output's last entry into final +- 1 % of |final - initial|, in ns.  It fails when the output
is still outside that band inside the window that sets the final level: such a record is too
short to show where the output settles.

With ``--t0`` (a single step a record), several ``--file`` options (e.g. a rising and a
falling record of the same setting) are measured each, and the worst is printed: the
largest overshoot and the largest delay.

Fails (non-zero exit, reason on stderr) when a file is missing, empty or garbled, when
there is no record before t0, or when |final - initial| is below ``--min-step``
(default 1 mV: a step that small cannot be told from the settling noise; the bench's
step moves the output by about 100 mV).
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_common import (  # noqa: E402
    MeasureError,
    check_time_axis,
    format_figure,
    print_figure,
    print_info,
    read_wrdata,
    resolve,
    run_cli,
    signoff_dir,
    window_mean,
)

DEFAULT_MIN_STEP_V = 1e-3
FINAL_FRACTION = 0.10     # the last 10 % of the record gives the final level
PRE_FRACTION = 0.10       # default pre-t0 window: the last 10 % of the time before t0
OVERSHOOT_NOISE = 1e-6    # exceedance below 1 ppm of the step counts as none
SETTLE_BAND = 0.01        # settling band: +-1 % of the step around the final level


@dataclass
class StepResult:
    overshoot_pct: float
    delay50_ns: float
    initial: float
    final: float
    t_cross: float
    source: str = "data"

    @property
    def step(self) -> float:
        return self.final - self.initial

    @property
    def reach_mv(self) -> float:
        """The settled change of the output, mV, positive either way."""
        return abs(self.step) * 1e3


def step_from_samples(t, y, t0: float, edge: float = 1e-9, min_step: float = DEFAULT_MIN_STEP_V,
                      pre: float | None = None, source: str = "data") -> StepResult:
    t, y = check_time_axis(np.asarray(t, float), np.asarray(y, float), source)
    if not (edge >= 0):
        raise MeasureError(f"--edge must be >= 0, got {edge}")
    if not (min_step > 0):
        raise MeasureError(f"--min-step must be positive, got {min_step}")
    t_first, t_last = float(t[0]), float(t[-1])
    if not (t_first < t0 < t_last):
        raise MeasureError(
            f"{source}: t0 = {t0:.6g} s is not inside the record ({t_first:.6g} s to {t_last:.6g} s): "
            "no output before and after the step"
        )
    pre_len = PRE_FRACTION * (t0 - t_first) if pre is None else float(pre)
    if not (0 < pre_len <= (t0 - t_first) * (1 + 1e-9)):
        raise MeasureError(
            f"{source}: pre-step window of {pre_len:.6g} s does not fit before t0 "
            f"({t0 - t_first:.6g} s of record before the step)"
        )
    initial = window_mean(t, y, max(t0 - pre_len, t_first), t0)
    final_start = t_last - FINAL_FRACTION * (t_last - t_first)
    if final_start <= t0 + edge:
        raise MeasureError(
            f"{source}: the last 10 % of the record ({final_start:.6g} s on) starts before the "
            f"step has ended (t0 + edge = {t0 + edge:.6g} s): the record is too short after t0"
        )
    final = window_mean(t, y, final_start, t_last)
    step = final - initial
    if not (abs(step) >= min_step):
        raise MeasureError(
            f"{source}: the output moves by {1e3 * step:.4g} mV (initial {initial:.6g} V, final "
            f"{final:.6g} V), below the {1e3 * min_step:.4g} mV floor: no step to measure"
        )
    # Normalised response: 0 at the initial level, 1 at the final one, whatever the sign.
    after = t > t0
    tn = np.concatenate(([t0], t[after]))
    yn = (np.concatenate(([np.interp(t0, t, y)], y[after])) - initial) / step
    peak = float(np.max(yn))
    # Passing the final level by less than 1 ppm of the step is numerical noise (the
    # final level is itself a mean of the record's tail): no overshoot.
    overshoot = (peak - 1.0) * 100.0 if peak - 1.0 > OVERSHOOT_NOISE else 0.0
    if yn[0] >= 0.5:
        raise MeasureError(f"{source}: the output is already past its 50 % level at t0 = {t0:.6g} s")
    above = np.nonzero(yn >= 0.5)[0]
    if above.size == 0:
        raise MeasureError(f"{source}: the output never crosses its 50 % level after t0")
    k = int(above[0])
    ta, tb, ya, yb = tn[k - 1], tn[k], yn[k - 1], yn[k]
    t_cross = float(ta + (0.5 - ya) * (tb - ta) / (yb - ya))
    delay = t_cross - (t0 + edge / 2.0)
    return StepResult(overshoot_pct=overshoot, delay50_ns=delay * 1e9, initial=initial,
                      final=final, t_cross=t_cross, source=source)


def step_from_file(path, t0: float, edge: float = 1e-9, min_step: float = DEFAULT_MIN_STEP_V,
                   pre: float | None = None) -> StepResult:
    wd = read_wrdata(path, ncols=2, min_rows=3)
    return step_from_samples(wd.column(0), wd.column(1), t0=t0, edge=edge, min_step=min_step,
                             pre=pre, source=str(path))


def settling_from_samples(t, y, t0: float, initial: float, final: float, edge: float = 1e-9,
                          band: float = SETTLE_BAND, source: str = "data") -> float:
    """Settling time in ns of a step from ``initial`` to ``final`` (the levels that
    step_from_samples found on the same record): from the input's 50 % point (t0 + edge/2) to
    the output's last entry into final +- band*|final - initial| (linear interpolation between
    points).  Fails when the output is outside the band anywhere in the last 10 % of the record,
    the window that sets the final level."""
    t, y = check_time_axis(np.asarray(t, float), np.asarray(y, float), source)
    if not (np.all(np.isfinite(y)) and np.isfinite(initial) and np.isfinite(final)):
        raise MeasureError(f"{source}: NaN or infinite values in the record or its levels")
    if not (0 < band < 0.5):
        raise MeasureError(f"settling band must lie between 0 and 0.5 of the step, got {band}")
    step = final - initial
    if not (abs(step) > 0):
        raise MeasureError(f"{source}: no step to settle (initial = final = {initial:.6g} V)")
    t_first, t_last = float(t[0]), float(t[-1])
    if not (t_first < t0 < t_last):
        raise MeasureError(f"{source}: t0 = {t0:.6g} s is not inside the record ({t_first:.6g} s to {t_last:.6g} s)")
    after = t > t0
    tn = np.concatenate(([t0], t[after]))
    err = np.abs((np.concatenate(([np.interp(t0, t, y)], y[after])) - initial) / step - 1.0) - band
    outside = np.nonzero(err > 0)[0]
    if outside.size == 0:
        raise MeasureError(f"{source}: the output is already inside its {100 * band:g} % band at t0 = {t0:.6g} s")
    k = int(outside[-1])
    final_start = t_last - FINAL_FRACTION * (t_last - t_first)
    if k == tn.size - 1 or tn[k] >= final_start:
        raise MeasureError(
            f"{source}: the output is still outside {100 * band:g} % of its step at {tn[k]:.6g} s, inside the "
            f"last 10 % of the record ({final_start:.6g} s on) that sets the final level: it does not settle "
            "within the record")
    ta, tb, ea, eb = tn[k], tn[k + 1], err[k], err[k + 1]
    t_in = float(ta + ea * (tb - ta) / (ea - eb))
    return (t_in - (t0 + edge / 2.0)) * 1e9


def _both_ways_pieces(t, y, t_rise: float, t_fall: float, edge: float, source: str):
    """The checked record and the masks of its rising and falling pieces (module docstring)."""
    t, y = check_time_axis(np.asarray(t, float), np.asarray(y, float), source)
    t_first, t_last = float(t[0]), float(t[-1])
    if not (t_first < t_rise and t_rise + edge < t_fall and t_fall + edge < t_last):
        raise MeasureError(
            f"{source}: need record start < rise ({t_rise:.6g} s) < rise + edge < fall ({t_fall:.6g} s) "
            f"< fall + edge < record end; the record runs {t_first:.6g} s to {t_last:.6g} s"
        )
    lead = t_rise - t_first
    span = t_fall - t_first
    b0 = t_fall - lead
    if b0 + span > t_last * (1 + 1e-12):
        raise MeasureError(
            f"{source}: the record ends at {t_last:.6g} s, before the falling step has had as long to "
            f"settle as the rising one ({t_fall - t_rise:.6g} s after its edge: to {b0 + span:.6g} s)"
        )
    return t, y, t <= t_fall, t >= b0


def both_ways_from_samples(t, y, t_rise: float, t_fall: float, edge: float = 1e-9,
                           min_step: float = DEFAULT_MIN_STEP_V,
                           source: str = "data") -> tuple[StepResult, StepResult]:
    """The rising and the falling step of one record in which the photocurrent rises at
    t_rise and falls back at t_fall (module docstring): (rising, falling).  The output must
    rise at t_rise and fall at t_fall."""
    t, y, a, b = _both_ways_pieces(t, y, t_rise, t_fall, edge, source)
    rise = step_from_samples(t[a], y[a], t0=t_rise, edge=edge, min_step=min_step,
                             source=f"{source} (rising step at {t_rise:.6g} s)")
    fall = step_from_samples(t[b], y[b], t0=t_fall, edge=edge, min_step=min_step,
                             source=f"{source} (falling step at {t_fall:.6g} s)")
    if rise.step <= 0:
        raise MeasureError(
            f"{source}: the output falls by {-1e3 * rise.step:.4g} mV at {t_rise:.6g} s, where the "
            "photocurrent rises and the output must rise: a swapped edge or an inverted output"
        )
    if fall.step >= 0:
        raise MeasureError(
            f"{source}: the output rises by {1e3 * fall.step:.4g} mV at {t_fall:.6g} s, where the "
            "photocurrent falls back and the output must fall: a swapped edge or an inverted output"
        )
    return rise, fall


def both_ways_settling(t, y, t_rise: float, t_fall: float, edge: float = 1e-9,
                       min_step: float = DEFAULT_MIN_STEP_V, band: float = SETTLE_BAND,
                       source: str = "data") -> tuple[float, float]:
    """The settling times in ns (settling_from_samples) of the rising and of the falling step of a
    both-ways record, each on the same piece and levels as both_ways_from_samples: (rising, falling)."""
    rise, fall = both_ways_from_samples(t, y, t_rise, t_fall, edge=edge, min_step=min_step, source=source)
    t, y, a, b = _both_ways_pieces(t, y, t_rise, t_fall, edge, source)
    return (settling_from_samples(t[a], y[a], t_rise, rise.initial, rise.final, edge=edge, band=band,
                                  source=f"{source} (rising step at {t_rise:.6g} s)"),
            settling_from_samples(t[b], y[b], t_fall, fall.initial, fall.final, edge=edge, band=band,
                                  source=f"{source} (falling step at {t_fall:.6g} s)"))


def worst(results: list[StepResult]) -> tuple[float, float]:
    """The worst of several records: the largest overshoot and the largest delay."""
    if not results:
        raise MeasureError("no step record to measure")
    return max(r.overshoot_pct for r in results), max(r.delay50_ns for r in results)


def describe(r: StepResult, name: str) -> str:
    return (f"step: {name}: {'rising' if r.step > 0 else 'falling'} {1e3 * r.step:.4g} mV "
            f"({r.initial:.6g} V -> {r.final:.6g} V), overshoot {r.overshoot_pct:.3f} %, "
            f"50 % delay {r.delay50_ns:.4g} ns")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="overshoot and 50%% delay of a wrdata step record")
    ap.add_argument("--t0", type=float, default=None, help="time the input step starts, s (a single step a record)")
    ap.add_argument("--rise-at", type=float, default=None,
                    help="both ways: time the photocurrent rises, s (the output must rise)")
    ap.add_argument("--fall-at", type=float, default=None,
                    help="both ways: time the photocurrent falls back, s (the output must fall)")
    ap.add_argument("--edge", type=float, default=1e-9, help="input edge: full 0..100 %% ramp time of the input, s (default 1e-9)")
    ap.add_argument("--file", action="append", default=None,
                    help="wrdata file in the run folder (default step_out.txt); repeat for several records: the worst is printed")
    ap.add_argument("--min-step", type=float, default=DEFAULT_MIN_STEP_V, help="smallest output step accepted, V (default 1e-3)")
    ap.add_argument("--pre", type=float, default=None, help="length of the pre-t0 averaging window, s (default: last 10%% of the time before t0)")
    ap.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    both = args.rise_at is not None or args.fall_at is not None
    if both:
        if args.t0 is not None or args.rise_at is None or args.fall_at is None:
            raise MeasureError("give --rise-at and --fall-at together (both ways), or --t0 alone (one step)")
        if args.pre is not None:
            raise MeasureError("--pre applies to --t0 only")
        if args.file is not None and len(args.file) != 1:
            raise MeasureError("both ways reads one record: give at most one --file")
    elif args.t0 is None:
        raise MeasureError("give --t0 (one step a record) or --rise-at and --fall-at (both ways)")
    folder = signoff_dir(args.dir)
    files = args.file or ["step_out.txt"]
    if both:
        path = resolve(folder, files[0])
        wd = read_wrdata(path, ncols=2, min_rows=3)
        rise, fall = both_ways_from_samples(wd.column(0), wd.column(1), args.rise_at, args.fall_at,
                                            edge=args.edge, min_step=args.min_step, source=str(path))
        lines = [f"# rising step (photocurrent up at {args.rise_at * 1e9:.6g} ns): the three figures below",
                 f"# {describe(rise, path.name)}",
                 format_figure("overshoot_pct", rise.overshoot_pct),
                 format_figure("delay50_ns", rise.delay50_ns),
                 format_figure("reach_mv", rise.reach_mv),
                 f"# falling step (photocurrent down at {args.fall_at * 1e9:.6g} ns): the three figures below",
                 f"# {describe(fall, path.name)}",
                 format_figure("overshoot_pct", fall.overshoot_pct),
                 format_figure("delay50_ns", fall.delay50_ns),
                 format_figure("reach_mv", fall.reach_mv)]
        print("\n".join(lines))
        return 0
    results = []
    for name in files:
        path = resolve(folder, name)
        r = step_from_file(path, t0=args.t0, edge=args.edge, min_step=args.min_step, pre=args.pre)
        results.append(r)
        print_info(describe(r, path.name))
    overshoot, delay = worst(results)
    print_figure("overshoot_pct", overshoot)
    print_figure("delay50_ns", delay)
    return 0


if __name__ == "__main__":
    run_cli(main)
