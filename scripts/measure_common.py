"""Shared, strict reading of ngspice ``wrdata`` files for the dahtia post scripts.

What ngspice 45 ``wrdata FILE vec1 vec2 ...`` writes (checked with ngspice 45):

* one line per point, numbers in ``%e`` form separated by blanks;
* for every vector, by default, its own scale column then its value: a real vector
  takes 2 columns (scale, value), a complex one 3 (scale, real, imaginary);
* with ``set wr_singlescale`` the scale is written once, first: 1 + 1 (real) or
  1 + 2 (complex) columns per vector;
* with ``set wr_vecnames`` a first line of names (one per column) comes before the data.

The reader here accepts exactly that and nothing looser: a missing or empty file, a
token that is not a plain decimal number, a NaN or an infinity, a row whose length
differs from the others, a blank line inside the data, or a second header (several
records appended with ``set appendwrite``) raises :class:`MeasureError` with the file
and the line.  The post scripts turn that into a message on stderr and a non-zero
exit: a check that can't run fails.

Figures are printed as ``name = number`` lines; informational lines start with ``#``.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import Callable, Iterable, Sequence

import numpy as np

__all__ = [
    "MeasureError",
    "WrData",
    "read_wrdata",
    "signoff_dir",
    "resolve",
    "check_time_axis",
    "window_mean",
    "format_figure",
    "print_figure",
    "print_info",
    "run_cli",
]

# A plain decimal number as ngspice prints it (and as a test writes it): optional sign,
# digits with an optional fraction, optional exponent.  Python's float() is looser
# (it takes "nan", "inf", "1_0", "0x..."-free forms with underscores): not used alone.
_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
_NONFINITE = re.compile(r"^[+-]?(?:nan|inf|infinity)(?:\(.*\))?$", re.IGNORECASE)
# A column name as wr_vecnames writes it: starts with a letter (v(out), i(vprobe),
# frequency, ac1.v(x), vprobe_x#branch, ...).
_NAME = re.compile(r"^[A-Za-z_@][^\s]*$")


class MeasureError(Exception):
    """A measurement that cannot be made: the reason is the message."""


class WrData:
    """The numbers of one wrdata file: ``data`` (rows x columns), ``names`` or None."""

    def __init__(self, path: Path, data: np.ndarray, names: list[str] | None):
        self.path = path
        self.data = data
        self.names = names

    @property
    def ncols(self) -> int:
        return int(self.data.shape[1])

    @property
    def nrows(self) -> int:
        return int(self.data.shape[0])

    def column(self, index: int) -> np.ndarray:
        return self.data[:, index]


def read_wrdata(
    path: str | os.PathLike,
    ncols: int | Sequence[int] | None = None,
    min_rows: int = 2,
) -> WrData:
    """Read a wrdata file strictly.

    ``ncols``: the allowed column count(s); ``min_rows``: the fewest data rows accepted.
    Raises MeasureError for anything that is not a clean rectangular table of finite
    numbers (see the module docstring).
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: file not found (did the deck's wrdata run?)")
    if not path.is_file():
        raise MeasureError(f"{path}: not a regular file")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as exc:
        raise MeasureError(f"{path}: not an ASCII wrdata file ({exc})") from None
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: file is empty")

    names: list[str] | None = None
    rows: list[list[float]] = []
    width: int | None = None
    blank_at: int | None = None
    for lineno, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            if rows or names is not None:
                blank_at = blank_at or lineno
            continue
        if blank_at is not None:
            raise MeasureError(
                f"{path}:{blank_at}: blank line inside the data "
                "(several segments or appended records are not accepted)"
            )
        if not rows and names is None and all(_NAME.match(t) and not _NONFINITE.match(t) for t in tokens):
            names = tokens  # the wr_vecnames header, first line only
            continue
        values = []
        for col, tok in enumerate(tokens, start=1):
            if _NUMBER.match(tok):
                values.append(float(tok))
            elif _NONFINITE.match(tok):
                raise MeasureError(f"{path}:{lineno}: column {col} is {tok!r} (NaN or infinite value)")
            else:
                raise MeasureError(f"{path}:{lineno}: column {col}: {tok!r} is not a number")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise MeasureError(
                f"{path}:{lineno}: ragged row: {len(values)} columns where the rows before have {width}"
            )
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):  # e.g. 1e999 overflows to inf
        bad = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}: data row {bad[0] + 1}, column {bad[1] + 1} is not finite")
    if names is not None and len(names) != data.shape[1]:
        raise MeasureError(
            f"{path}: header has {len(names)} names but the data has {data.shape[1]} columns"
        )
    if ncols is not None:
        allowed = (ncols,) if isinstance(ncols, int) else tuple(ncols)
        if data.shape[1] not in allowed:
            want = " or ".join(str(n) for n in allowed)
            raise MeasureError(f"{path}: {data.shape[1]} columns, expected {want}")
    if data.shape[0] < min_rows:
        raise MeasureError(f"{path}: only {data.shape[0]} data rows, need at least {min_rows}")
    return WrData(path, data, names)


def signoff_dir(explicit: str | None = None) -> Path:
    """The run folder: ``explicit`` (a --dir option) or $SIGNOFF_DIR; it must exist."""
    value = explicit if explicit else os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasureError("SIGNOFF_DIR is not set (and no --dir given): no run folder to read")
    path = Path(value)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def resolve(folder: Path, name: str) -> Path:
    """``name`` inside the run folder unless it is absolute."""
    p = Path(name)
    return p if p.is_absolute() else folder / p


def check_time_axis(t: np.ndarray, y: np.ndarray, path: Path | str = "data") -> tuple[np.ndarray, np.ndarray]:
    """Check a transient scale: it must not decrease (a decrease means records were
    appended, e.g. with ``set appendwrite``).  Repeated time values, which wrdata's
    9-digit printing can produce for very close points, are merged keeping the later
    sample.  Returns the (possibly shortened) arrays."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    dt = np.diff(t)
    if np.any(dt < 0):
        i = int(np.argmax(dt < 0))
        raise MeasureError(
            f"{path}: time goes backwards at data row {i + 2} ({t[i]:.9g} s -> {t[i + 1]:.9g} s): "
            "several runs appended in one file?"
        )
    if np.any(dt == 0):
        keep = np.append(dt != 0, True)
        t, y = t[keep], y[keep]
    if t.size < 2:
        raise MeasureError(f"{path}: fewer than two distinct time points")
    return t, y


def window_mean(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Time-weighted mean of the piecewise-linear waveform (t, y) over [a, b]
    (the steps are not uniform, so a plain average of the samples would be biased)."""
    if not (b > a):
        raise MeasureError(f"empty averaging window [{a:.6g}, {b:.6g}] s")
    if a < t[0] - 1e-15 * max(1.0, abs(t[0])) or b > t[-1] + 1e-15 * max(1.0, abs(t[-1])):
        raise MeasureError(f"averaging window [{a:.6g}, {b:.6g}] s lies outside the record")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (b - a))


def format_figure(name: str, value: float) -> str:
    """``name = number``; a figure that is not a finite number is an error, never printed."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a finite number ({value})")
    return f"{name} = {value:.6g}"


def print_figure(name: str, value: float) -> None:
    print(format_figure(name, value))


def print_info(text: str) -> None:
    for line in str(text).splitlines() or [""]:
        print(f"# {line}")


def run_cli(main: Callable[[Iterable[str] | None], int], argv: Iterable[str] | None = None) -> None:
    """Run a post script's main(); a MeasureError becomes 'error: ...' on stderr and exit 2."""
    try:
        code = main(argv)
    except MeasureError as exc:
        sys.stdout.flush()
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
    sys.exit(code or 0)


# What marks a failed ngspice run in its output, besides a non-zero exit: both benches that run
# their own decks (model, headroom) share it, so neither passes a run that the other would refuse.
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|could not|"
                           r"unknown (model|subckt)|no such|not available|can't|cannot",
                           re.IGNORECASE | re.MULTILINE)


def run_ngspice(deck: Path, timeout: float = 300) -> str:
    """Run a deck in batch mode in its folder, its output kept in DECK.log; returns stdout.
    A missing ngspice, a time-out, a non-zero exit or an error line is a MeasureError."""
    exe = shutil.which("ngspice")
    if not exe:
        raise MeasureError("ngspice is not on PATH")
    try:
        res = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice timed out after {timeout} s") from None
    text = res.stdout + res.stderr
    (deck.parent / (deck.stem + ".log")).write_text(text)
    m = NGSPICE_ERROR.search(text)
    if res.returncode != 0 or m:
        why = m.group(0) if m else f"exit {res.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({why}); see {deck.stem}.log")
    return res.stdout


def git_commit_label(root: Path) -> str:
    """The work tree's commit for a record's header, "HASH with uncommitted changes" when tracked
    files differ from it; a MeasureError when git cannot tell."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise MeasureError(f"cannot read the commit: {exc}") from None
    return f"{head} with uncommitted changes" if dirty else head
