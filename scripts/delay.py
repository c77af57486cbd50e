#!/usr/bin/env python3
"""Spread of the 50% step delay over the settings: the post script of the ``delay`` bench.

Usage (run by signoff in the project root, after the deck)::

    .venv/bin/python scripts/delay.py --t0 300e-9 [--edge 1e-9] [--hs 0 1] [--vctrl 0.1 0.2 0.4 0.7 1.0]
                             [--dir DIR]

Input: for every hs in ``--hs`` and every vctrl in ``--vctrl``, the two wrdata records
``delay_hs{hs}_v{vctrl}_rise.txt`` and ``delay_hs{hs}_v{vctrl}_fall.txt`` in $SIGNOFF_DIR
(``--dir`` overrides it), each two columns (time, v(out)) of a photocurrent step with a
``--edge`` ramp starting at ``--t0``; vctrl is written as the deck writes it (0.1, 1.0).

Each record's 50% delay is that of scripts/step.py (the input's 50% point to the output's
first crossing of its midpoint). The rising records must rise and the falling ones fall.
Prints, for the rising and then the falling steps, a comment naming the direction and the
settings of the extremes, then ``delay_spread_ns`` = max - min of the delays over all the
settings, in ns: two figures of one name, both judged.

Fails (non-zero exit, reason on stderr, no figure) when any record is missing, garbled,
too small a step, or moves the wrong way, or when fewer than two settings are given.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_common import MeasureError, print_figure, print_info, resolve, run_cli, signoff_dir  # noqa: E402
from step import step_from_file  # noqa: E402

DIRECTIONS = ("rise", "fall")


def record_name(hs: str, vctrl: str, direction: str) -> str:
    return f"delay_hs{hs}_v{vctrl}_{direction}.txt"


def spread(delays: dict[tuple[str, str], float]) -> tuple[float, tuple[str, str], tuple[str, str]]:
    """max - min of the delays, with the settings of the largest and the smallest."""
    if len(delays) < 2:
        raise MeasureError(f"a spread needs at least two settings, got {len(delays)}")
    slow = max(delays, key=delays.get)
    fast = min(delays, key=delays.get)
    return delays[slow] - delays[fast], slow, fast


def measure(folder: Path, hs_list, vctrl_list, t0: float, edge: float) -> dict[str, dict]:
    """{direction: {(hs, vctrl): delay_ns}} for every record; any fault is a MeasureError."""
    out: dict[str, dict] = {}
    for direction in DIRECTIONS:
        delays = {}
        for hs in hs_list:
            for vctrl in vctrl_list:
                path = resolve(folder, record_name(hs, vctrl, direction))
                r = step_from_file(path, t0=t0, edge=edge)
                if (r.step > 0) != (direction == "rise"):
                    raise MeasureError(
                        f"{path}: a {direction} record whose output moves by {1e3 * r.step:.4g} mV"
                    )
                delays[(hs, vctrl)] = r.delay50_ns
        out[direction] = delays
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="spread of the 50%% step delay over the settings")
    ap.add_argument("--t0", type=float, required=True, help="time the input step starts, s")
    ap.add_argument("--edge", type=float, default=1e-9, help="input edge, s (default 1e-9)")
    ap.add_argument("--hs", nargs="+", default=["0", "1"], help="ranges, as in the file names")
    ap.add_argument("--vctrl", nargs="+", default=["0.1", "0.2", "0.4", "0.7", "1.0"],
                    help="control voltages, as written in the file names")
    ap.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    folder = signoff_dir(args.dir)
    result = measure(folder, args.hs, args.vctrl, args.t0, args.edge)
    lines = []
    for direction in DIRECTIONS:
        delays = result[direction]
        value, slow, fast = spread(delays)
        table = ", ".join(f"hs {h} vctrl {v}: {d:.4g}" for (h, v), d in delays.items())
        lines.append((
            f"{direction}: 50 % delay in ns, {table}\n"
            f"{direction}: spread {value:.4g} ns, from {delays[fast]:.4g} ns (hs {fast[0]}, vctrl {fast[1]}) "
            f"to {delays[slow]:.4g} ns (hs {slow[0]}, vctrl {slow[1]})",
            value))
    for info, value in lines:   # every record measured before any figure is printed
        print_info(info)
        print_figure("delay_spread_ns", value)
    return 0


if __name__ == "__main__":
    run_cli(main)
